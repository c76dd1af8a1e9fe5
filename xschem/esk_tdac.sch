v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Seven-bit trim DAC in the follower bias} -200 -220 0 0 0.6 0.6 {}
C {ipin.sym} -200 -100 0 0 {name=p0 lab=TRIM0}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=TRIM1}
C {ipin.sym} -200 -20 0 0 {name=p2 lab=TRIM2}
C {ipin.sym} -200 20 0 0 {name=p3 lab=TRIM3}
C {ipin.sym} -200 60 0 0 {name=p4 lab=TRIM4}
C {ipin.sym} -200 100 0 0 {name=p5 lab=TRIM5}
C {ipin.sym} -200 140 0 0 {name=p6 lab=TRIM6}
C {iopin.sym} -200 180 0 0 {name=p7 lab=SP}
C {iopin.sym} -200 220 0 0 {name=p8 lab=SN}
C {ipin.sym} -200 260 0 0 {name=p9 lab=VBU}
C {ipin.sym} -200 300 0 0 {name=p10 lab=EN}
C {iopin.sym} -200 340 0 0 {name=p11 lab=VDD}
C {iopin.sym} -200 380 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MENP l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p13 sig_type=std_logic lab=SP}
C {lab_pin.sym} 180 -100 0 0 {name=p14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 -70 0 1 {name=p15 sig_type=std_logic lab=sidep}
C {lab_pin.sym} 220 -100 0 1 {name=p16 sig_type=std_logic lab=VSS}
T {power-down, 16/0.5 holds sidep high enough for the PMOS steering at ss_cold} 140 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 0 {name=MENN l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=p17 sig_type=std_logic lab=SN}
C {lab_pin.sym} 600 -100 0 0 {name=p18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 -70 0 1 {name=p19 sig_type=std_logic lab=siden}
C {lab_pin.sym} 640 -100 0 1 {name=p20 sig_type=std_logic lab=VSS}
T {power-down, matches MENP} 560 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=MU0 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=p21 sig_type=std_logic lab=unit0}
C {lab_pin.sym} 1020 -100 0 0 {name=p22 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1060 -70 0 1 {name=p23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -100 0 1 {name=p24 sig_type=std_logic lab=VSS}
T {1 unit of 0.4 uA} 980 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -100 0 0 {name=MN0 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=p25 sig_type=std_logic lab=siden}
C {lab_pin.sym} 1440 -100 0 0 {name=p26 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1480 -70 0 1 {name=p27 sig_type=std_logic lab=unit0}
C {lab_pin.sym} 1480 -100 0 1 {name=p28 sig_type=std_logic lab=VSS}
T {to SN when TRIM0 is high} 1400 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MP0 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=p29 sig_type=std_logic lab=sidep}
C {lab_pin.sym} 180 160 0 0 {name=p30 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 220 190 0 1 {name=p31 sig_type=std_logic lab=unit0}
C {lab_pin.sym} 220 160 0 1 {name=p32 sig_type=std_logic lab=sidep}
T {to SP when TRIM0 is low, n-well on sidep against body effect} 140 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 160 0 0 {name=MU1 l=4u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 1 {name=p33 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 600 160 0 0 {name=p34 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 640 190 0 1 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 160 0 1 {name=p36 sig_type=std_logic lab=VSS}
T {2 units of 0.4 uA} 560 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MN1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=p37 sig_type=std_logic lab=siden}
C {lab_pin.sym} 1020 160 0 0 {name=p38 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1060 190 0 1 {name=p39 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 1060 160 0 1 {name=p40 sig_type=std_logic lab=VSS}
T {to SN when TRIM1 is high} 980 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 160 0 0 {name=MP1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 130 0 1 {name=p41 sig_type=std_logic lab=sidep}
C {lab_pin.sym} 1440 160 0 0 {name=p42 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1480 190 0 1 {name=p43 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 1480 160 0 1 {name=p44 sig_type=std_logic lab=sidep}
T {to SP when TRIM1 is low, n-well on sidep against body effect} 1400 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MU2 l=4u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=p45 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 180 420 0 0 {name=p46 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 220 450 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 420 0 1 {name=p48 sig_type=std_logic lab=VSS}
T {4 units of 0.4 uA} 140 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 420 0 0 {name=MN2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=p49 sig_type=std_logic lab=siden}
C {lab_pin.sym} 600 420 0 0 {name=p50 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 640 450 0 1 {name=p51 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 640 420 0 1 {name=p52 sig_type=std_logic lab=VSS}
T {to SN when TRIM2 is high} 560 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 420 0 0 {name=MP2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=p53 sig_type=std_logic lab=sidep}
C {lab_pin.sym} 1020 420 0 0 {name=p54 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1060 450 0 1 {name=p55 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1060 420 0 1 {name=p56 sig_type=std_logic lab=sidep}
T {to SP when TRIM2 is low, n-well on sidep against body effect} 980 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 420 0 0 {name=MU3 l=4u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 390 0 1 {name=p57 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1440 420 0 0 {name=p58 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1480 450 0 1 {name=p59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 420 0 1 {name=p60 sig_type=std_logic lab=VSS}
T {8 units of 0.4 uA} 1400 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 680 0 0 {name=MN3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=p61 sig_type=std_logic lab=siden}
C {lab_pin.sym} 180 680 0 0 {name=p62 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 220 710 0 1 {name=p63 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 220 680 0 1 {name=p64 sig_type=std_logic lab=VSS}
T {to SN when TRIM3 is high} 140 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 680 0 0 {name=MP3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 650 0 1 {name=p65 sig_type=std_logic lab=sidep}
C {lab_pin.sym} 600 680 0 0 {name=p66 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 640 710 0 1 {name=p67 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 640 680 0 1 {name=p68 sig_type=std_logic lab=sidep}
T {to SP when TRIM3 is low, n-well on sidep against body effect} 560 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 680 0 0 {name=MU4 l=4u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 650 0 1 {name=p69 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 1020 680 0 0 {name=p70 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1060 710 0 1 {name=p71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 680 0 1 {name=p72 sig_type=std_logic lab=VSS}
T {16 units of 0.4 uA} 980 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 680 0 0 {name=MN4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 650 0 1 {name=p73 sig_type=std_logic lab=siden}
C {lab_pin.sym} 1440 680 0 0 {name=p74 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1480 710 0 1 {name=p75 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 1480 680 0 1 {name=p76 sig_type=std_logic lab=VSS}
T {to SN when TRIM4 is high} 1400 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 940 0 0 {name=MP4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 910 0 1 {name=p77 sig_type=std_logic lab=sidep}
C {lab_pin.sym} 180 940 0 0 {name=p78 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 220 970 0 1 {name=p79 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 220 940 0 1 {name=p80 sig_type=std_logic lab=sidep}
T {to SP when TRIM4 is low, n-well on sidep against body effect} 140 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 940 0 0 {name=MU5 l=4u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 910 0 1 {name=p81 sig_type=std_logic lab=unit5}
C {lab_pin.sym} 600 940 0 0 {name=p82 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 640 970 0 1 {name=p83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 940 0 1 {name=p84 sig_type=std_logic lab=VSS}
T {32 units of 0.4 uA} 560 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 940 0 0 {name=MN5 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 910 0 1 {name=p85 sig_type=std_logic lab=siden}
C {lab_pin.sym} 1020 940 0 0 {name=p86 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 1060 970 0 1 {name=p87 sig_type=std_logic lab=unit5}
C {lab_pin.sym} 1060 940 0 1 {name=p88 sig_type=std_logic lab=VSS}
T {to SN when TRIM5 is high} 980 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 940 0 0 {name=MP5 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 910 0 1 {name=p89 sig_type=std_logic lab=sidep}
C {lab_pin.sym} 1440 940 0 0 {name=p90 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 1480 970 0 1 {name=p91 sig_type=std_logic lab=unit5}
C {lab_pin.sym} 1480 940 0 1 {name=p92 sig_type=std_logic lab=sidep}
T {to SP when TRIM5 is low, n-well on sidep against body effect} 1400 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MU6 l=4u w=19.2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=p93 sig_type=std_logic lab=unit6}
C {lab_pin.sym} 180 1200 0 0 {name=p94 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 220 1230 0 1 {name=p95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=p96 sig_type=std_logic lab=VSS}
T {64 units of 0.4 uA} 140 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1200 0 0 {name=MN6 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=p97 sig_type=std_logic lab=siden}
C {lab_pin.sym} 600 1200 0 0 {name=p98 sig_type=std_logic lab=TRIM6}
C {lab_pin.sym} 640 1230 0 1 {name=p99 sig_type=std_logic lab=unit6}
C {lab_pin.sym} 640 1200 0 1 {name=p100 sig_type=std_logic lab=VSS}
T {to SN when TRIM6 is high} 560 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MP6 l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=p101 sig_type=std_logic lab=sidep}
C {lab_pin.sym} 1020 1200 0 0 {name=p102 sig_type=std_logic lab=TRIM6}
C {lab_pin.sym} 1060 1230 0 1 {name=p103 sig_type=std_logic lab=unit6}
C {lab_pin.sym} 1060 1200 0 1 {name=p104 sig_type=std_logic lab=sidep}
T {to SP when TRIM6 is low, passes 25.6 uA at -FS and ss_cold} 980 1250 0 0 0.25 0.25 {}
