v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {esk_tokfix token repair} -200 -220 0 0 0.6 0.6 {}
C {ipin.sym} -200 -100 0 0 {name=p0 lab=T0}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=T1}
C {ipin.sym} -200 -20 0 0 {name=p2 lab=T2}
C {ipin.sym} -200 20 0 0 {name=p3 lab=T3}
C {ipin.sym} -200 60 0 0 {name=p4 lab=T4}
C {ipin.sym} -200 100 0 0 {name=p5 lab=T5}
C {ipin.sym} -200 140 0 0 {name=p6 lab=T6}
C {ipin.sym} -200 180 0 0 {name=p7 lab=T7}
C {ipin.sym} -200 340 0 0 {name=p300 lab=RSTB}
C {opin.sym} -200 220 0 0 {name=p8 lab=TIN0}
C {iopin.sym} -200 260 0 0 {name=p9 lab=VDD}
C {iopin.sym} -200 300 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MA1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p11 sig_type=std_logic lab=EMPTYA}
C {lab_pin.sym} 180 -100 0 0 {name=p12 sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 -70 0 1 {name=p13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -100 0 1 {name=p14 sig_type=std_logic lab=VSS}
T {NOR of T1 to T3, 4x min} 140 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 0 {name=MA2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=p15 sig_type=std_logic lab=EMPTYA}
C {lab_pin.sym} 600 -100 0 0 {name=p16 sig_type=std_logic lab=T2}
C {lab_pin.sym} 640 -70 0 1 {name=p17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -100 0 1 {name=p18 sig_type=std_logic lab=VSS}
T {NOR of T1 to T3, 4x min} 560 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=MA3N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=p19 sig_type=std_logic lab=EMPTYA}
C {lab_pin.sym} 1020 -100 0 0 {name=p20 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1060 -70 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -100 0 1 {name=p22 sig_type=std_logic lab=VSS}
T {NOR of T1 to T3, 4x min} 980 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -100 0 0 {name=MA1P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=p23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 -100 0 0 {name=p24 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1480 -70 0 1 {name=p25 sig_type=std_logic lab=STACKA1}
C {lab_pin.sym} 1480 -100 0 1 {name=p26 sig_type=std_logic lab=VDD}
T {stack of three, 4x the NMOS} 1400 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MA2P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=p27 sig_type=std_logic lab=STACKA1}
C {lab_pin.sym} 180 160 0 0 {name=p28 sig_type=std_logic lab=T2}
C {lab_pin.sym} 220 190 0 1 {name=p29 sig_type=std_logic lab=STACKA2}
C {lab_pin.sym} 220 160 0 1 {name=p30 sig_type=std_logic lab=VDD}
T {stack of three, 4x the NMOS} 140 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 160 0 0 {name=MA3P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 1 {name=p31 sig_type=std_logic lab=STACKA2}
C {lab_pin.sym} 600 160 0 0 {name=p32 sig_type=std_logic lab=T3}
C {lab_pin.sym} 640 190 0 1 {name=p33 sig_type=std_logic lab=EMPTYA}
C {lab_pin.sym} 640 160 0 1 {name=p34 sig_type=std_logic lab=VDD}
T {stack of three, 4x the NMOS} 560 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MB4N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=p35 sig_type=std_logic lab=EMPTYB}
C {lab_pin.sym} 1020 160 0 0 {name=p36 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1060 190 0 1 {name=p37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 160 0 1 {name=p38 sig_type=std_logic lab=VSS}
T {NOR of T4 and T5, as MA1N} 980 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 160 0 0 {name=MB5N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 130 0 1 {name=p39 sig_type=std_logic lab=EMPTYB}
C {lab_pin.sym} 1440 160 0 0 {name=p40 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1480 190 0 1 {name=p41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 160 0 1 {name=p42 sig_type=std_logic lab=VSS}
T {NOR of T4 and T5, as MA1N} 1400 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 420 0 0 {name=MB4P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=p43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 420 0 0 {name=p44 sig_type=std_logic lab=T4}
C {lab_pin.sym} 220 450 0 1 {name=p45 sig_type=std_logic lab=STACKB}
C {lab_pin.sym} 220 420 0 1 {name=p46 sig_type=std_logic lab=VDD}
T {as MA1P} 140 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 420 0 0 {name=MB5P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=p47 sig_type=std_logic lab=STACKB}
C {lab_pin.sym} 600 420 0 0 {name=p48 sig_type=std_logic lab=T5}
C {lab_pin.sym} 640 450 0 1 {name=p49 sig_type=std_logic lab=EMPTYB}
C {lab_pin.sym} 640 420 0 1 {name=p50 sig_type=std_logic lab=VDD}
T {as MA1P} 560 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 420 0 0 {name=MC7N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=p51 sig_type=std_logic lab=T7LOAD}
C {lab_pin.sym} 1020 420 0 0 {name=p52 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1060 450 0 1 {name=p53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 420 0 1 {name=p54 sig_type=std_logic lab=VSS}
T {dummy input: T7 loaded like T1 to T5} 980 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 420 0 0 {name=MC7P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 390 0 1 {name=p55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 420 0 0 {name=p56 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1480 450 0 1 {name=p57 sig_type=std_logic lab=T7LOAD}
C {lab_pin.sym} 1480 420 0 1 {name=p58 sig_type=std_logic lab=VDD}
T {dummy input: T7 loaded like T1 to T5} 1400 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 680 0 0 {name=MDN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=p59 sig_type=std_logic lab=BUSY}
C {lab_pin.sym} 180 680 0 0 {name=p60 sig_type=std_logic lab=EMPTYA}
C {lab_pin.sym} 220 710 0 1 {name=p61 sig_type=std_logic lab=STACKD}
C {lab_pin.sym} 220 680 0 1 {name=p62 sig_type=std_logic lab=VSS}
T {NAND: BUSY rises when T1 to T5 take the token} 140 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 680 0 0 {name=MDN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 650 0 1 {name=p63 sig_type=std_logic lab=STACKD}
C {lab_pin.sym} 600 680 0 0 {name=p64 sig_type=std_logic lab=EMPTYB}
C {lab_pin.sym} 640 710 0 1 {name=p65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 680 0 1 {name=p66 sig_type=std_logic lab=VSS}
T {NAND stack of two} 560 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 680 0 0 {name=MDP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 650 0 1 {name=p67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 680 0 0 {name=p68 sig_type=std_logic lab=EMPTYA}
C {lab_pin.sym} 1060 710 0 1 {name=p69 sig_type=std_logic lab=BUSY}
C {lab_pin.sym} 1060 680 0 1 {name=p70 sig_type=std_logic lab=VDD}
T {NAND pull-up} 980 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 680 0 0 {name=MDP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 650 0 1 {name=p71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 680 0 0 {name=p72 sig_type=std_logic lab=EMPTYB}
C {lab_pin.sym} 1480 710 0 1 {name=p73 sig_type=std_logic lab=BUSY}
C {lab_pin.sym} 1480 680 0 1 {name=p74 sig_type=std_logic lab=VDD}
T {NAND pull-up} 1400 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 940 0 0 {name=ME0N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 910 0 1 {name=p75 sig_type=std_logic lab=TIN0}
C {lab_pin.sym} 180 940 0 0 {name=p76 sig_type=std_logic lab=T0}
C {lab_pin.sym} 220 970 0 1 {name=p77 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 220 940 0 1 {name=p78 sig_type=std_logic lab=VSS}
T {T0 rise pulls TIN0 low in one stage, also at the release} 140 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 940 0 0 {name=ME6N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 910 0 1 {name=p79 sig_type=std_logic lab=TIN0}
C {lab_pin.sym} 600 940 0 0 {name=p80 sig_type=std_logic lab=T6}
C {lab_pin.sym} 640 970 0 1 {name=p81 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 640 940 0 1 {name=p82 sig_type=std_logic lab=VSS}
T {T6 rise, one stage} 560 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 940 0 0 {name=MEBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 910 0 1 {name=p83 sig_type=std_logic lab=TIN0}
C {lab_pin.sym} 1020 940 0 0 {name=p84 sig_type=std_logic lab=BUSY}
C {lab_pin.sym} 1060 970 0 1 {name=p85 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1060 940 0 1 {name=p86 sig_type=std_logic lab=VSS}
T {T1 to T5 hold TIN0 low through BUSY} 980 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 940 0 0 {name=MEBP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 910 0 1 {name=p87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 940 0 0 {name=p88 sig_type=std_logic lab=BUSY}
C {lab_pin.sym} 1480 970 0 1 {name=p89 sig_type=std_logic lab=STACKE1}
C {lab_pin.sym} 1480 940 0 1 {name=p90 sig_type=std_logic lab=VDD}
T {stack of three; BUSY, the early input, next to VDD} 1400 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=ME0P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=p91 sig_type=std_logic lab=STACKE1}
C {lab_pin.sym} 180 1200 0 0 {name=p92 sig_type=std_logic lab=T0}
C {lab_pin.sym} 220 1230 0 1 {name=p93 sig_type=std_logic lab=STACKE2}
C {lab_pin.sym} 220 1200 0 1 {name=p94 sig_type=std_logic lab=VDD}
T {T0 fall lifts TIN0 in one stage while cell 0 toggles under RST} 140 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1200 0 0 {name=ME6P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=p95 sig_type=std_logic lab=STACKE2}
C {lab_pin.sym} 600 1200 0 0 {name=p96 sig_type=std_logic lab=T6}
C {lab_pin.sym} 640 1230 0 1 {name=p97 sig_type=std_logic lab=TIN0}
C {lab_pin.sym} 640 1200 0 1 {name=p98 sig_type=std_logic lab=VDD}
T {T6 fall lifts TIN0 in one stage when the token reaches T7} 560 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 1460 0 0 {name=CWTIN0 model=cparasitic C=27f spiceprefix=X}
C {lab_pin.sym} 200 1430 0 0 {name=p99 sig_type=std_logic lab=TIN0}
C {lab_pin.sym} 200 1490 0 0 {name=p100 sig_type=std_logic lab=VSS}
T {TIN0 wire from the macro's centre to cell 0, about 270 um} 140 1510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1720 0 0 {name=MERN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1690 0 1 {name=p301 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1020 1720 0 0 {name=p302 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1060 1750 0 1 {name=p303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1720 0 1 {name=p304 sig_type=std_logic lab=VSS}
T {footer of the NOR's pull-downs, off under RST; 2x ME0N, so T0 still pulls TIN0 low in one stage} 980 1770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1720 0 0 {name=MERP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1690 0 1 {name=p305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1720 0 0 {name=p306 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1480 1750 0 1 {name=p307 sig_type=std_logic lab=TIN0}
C {lab_pin.sym} 1480 1720 0 1 {name=p308 sig_type=std_logic lab=VDD}
T {holds TIN0 high under RST, so cell 0 takes the token on every edge of the release} 1400 1770 0 0 0.25 0.25 {}
