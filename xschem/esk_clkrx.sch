v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock receiver} -200 -220 0 0 0.6 0.6 {}
C {ipin.sym} -200 -100 0 0 {name=p0 lab=CLKP}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=CLKN}
C {ipin.sym} -200 -20 0 0 {name=p2 lab=VBN}
C {ipin.sym} -200 20 0 0 {name=p3 lab=PD}
C {opin.sym} -200 60 0 0 {name=p4 lab=CK}
C {opin.sym} -200 100 0 0 {name=p5 lab=CKB}
C {iopin.sym} -200 140 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 180 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=Mclkn l=0.26u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p8 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 180 -100 0 0 {name=p9 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 220 -70 0 1 {name=p10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -100 0 1 {name=p11 sig_type=std_logic lab=VSS}
T {12u/0.26u, small so its load on TAIL does not slow AMP} 140 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 0 {name=Mclkp l=0.26u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=p12 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 600 -100 0 0 {name=p13 sig_type=std_logic lab=CLKP}
C {lab_pin.sym} 640 -70 0 1 {name=p14 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 640 -100 0 1 {name=p15 sig_type=std_logic lab=VSS}
T {matches Mclkn, AMP is the inverse of CLKP} 560 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 0 {name=Mmirror l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=p16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -100 0 0 {name=p17 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1060 -70 0 1 {name=p18 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1060 -100 0 1 {name=p19 sig_type=std_logic lab=VDD}
T {about 0.8 V VSG at 300 uA at ss_cold, leaves the pair its headroom} 980 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -100 0 0 {name=Mload l=0.13u w=6.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=p20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 -100 0 0 {name=p21 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1480 -70 0 1 {name=p22 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 1480 -100 0 1 {name=p23 sig_type=std_logic lab=VDD}
T {0.62 of Mmirror, slows AMP's rise to match its fall (duty 48 to 53 %)} 1400 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=Mtail l=0.26u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=p24 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 160 0 0 {name=p25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 190 0 1 {name=p26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=p27 sig_type=std_logic lab=VSS}
T {8x the VBN diode, 300 uA, same 4 um fingers} 140 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 160 0 0 {name=Mpdvbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 1 {name=p28 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 160 0 0 {name=p29 sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 190 0 1 {name=p30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 160 0 1 {name=p31 sig_type=std_logic lab=VSS}
T {small, holds the tail off} 560 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=Mnorn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=p32 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1020 160 0 0 {name=p33 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 1060 190 0 1 {name=p34 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1060 160 0 1 {name=p35 sig_type=std_logic lab=VSS}
T {first gate, light load on AMP; in series with Mpdfoot} 980 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 160 0 0 {name=Mnorp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 130 0 1 {name=p36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 160 0 0 {name=p37 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 1480 190 0 1 {name=p38 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1480 160 0 1 {name=p39 sig_type=std_logic lab=VDD}
T {2.7x NMOS} 1400 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=Mpdfoot l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=p40 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 180 420 0 0 {name=p41 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 220 450 0 1 {name=p42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 420 0 1 {name=p43 sig_type=std_logic lab=VSS}
T {2x Mnorn; cuts the first gate's pull-down so that Mpdout holds A0 high without a fight} 140 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 420 0 0 {name=Mpdout l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=p44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 420 0 0 {name=p45 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 640 450 0 1 {name=p46 sig_type=std_logic lab=A0}
C {lab_pin.sym} 640 420 0 1 {name=p47 sig_type=std_logic lab=VDD}
T {small, holds A0 high so CK stays high and CKB low: the ring's masters are closed in power-down} 560 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 420 0 0 {name=Ma1n l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=p48 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1020 420 0 0 {name=p49 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1060 450 0 1 {name=p50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 420 0 1 {name=p51 sig_type=std_logic lab=VSS}
T {split point for A2, the pass gate and B1} 980 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 420 0 0 {name=Ma1p l=0.13u w=22u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 390 0 1 {name=p52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 420 0 0 {name=p53 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1480 450 0 1 {name=p54 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1480 420 0 1 {name=p55 sig_type=std_logic lab=VDD}
T {2.2x NMOS} 1400 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 680 0 0 {name=Ma2n l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=p56 sig_type=std_logic lab=A2}
C {lab_pin.sym} 180 680 0 0 {name=p57 sig_type=std_logic lab=A1}
C {lab_pin.sym} 220 710 0 1 {name=p58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 680 0 1 {name=p59 sig_type=std_logic lab=VSS}
T {small, the CK path's extra stage} 140 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 680 0 0 {name=Ma2p l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 650 0 1 {name=p60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 680 0 0 {name=p61 sig_type=std_logic lab=A1}
C {lab_pin.sym} 640 710 0 1 {name=p62 sig_type=std_logic lab=A2}
C {lab_pin.sym} 640 680 0 1 {name=p63 sig_type=std_logic lab=VDD}
T {2.2x NMOS} 560 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 680 0 0 {name=Ma3n l=0.13u w=22u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 650 0 1 {name=p64 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1020 680 0 0 {name=p65 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1060 710 0 1 {name=p66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 680 0 1 {name=p67 sig_type=std_logic lab=VSS}
T {CK predriver} 980 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 680 0 0 {name=Ma3p l=0.13u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 650 0 1 {name=p68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 680 0 0 {name=p69 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1480 710 0 1 {name=p70 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1480 680 0 1 {name=p71 sig_type=std_logic lab=VDD}
T {2.2x NMOS} 1400 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 940 0 0 {name=Mckn l=0.13u w=46u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 910 0 1 {name=p72 sig_type=std_logic lab=CK}
C {lab_pin.sym} 180 940 0 0 {name=p73 sig_type=std_logic lab=A3}
C {lab_pin.sym} 220 970 0 1 {name=p74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 940 0 1 {name=p75 sig_type=std_logic lab=VSS}
T {38 ps fall into 360 fF at tt} 140 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 940 0 0 {name=Mckp l=0.13u w=116u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 910 0 1 {name=p76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 940 0 0 {name=p77 sig_type=std_logic lab=A3}
C {lab_pin.sym} 640 970 0 1 {name=p78 sig_type=std_logic lab=CK}
C {lab_pin.sym} 640 940 0 1 {name=p79 sig_type=std_logic lab=VDD}
T {39 ps rise into 360 fF at tt} 560 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 940 0 0 {name=Mpassn l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 910 0 1 {name=p80 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1020 940 0 0 {name=p81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 970 0 1 {name=p82 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1060 940 0 1 {name=p83 sig_type=std_logic lab=VSS}
T {always on, stands for A2 in the CKB path} 980 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 940 0 0 {name=Mpassp l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 910 0 1 {name=p84 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1440 940 0 0 {name=p85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 970 0 1 {name=p86 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1480 940 0 1 {name=p87 sig_type=std_logic lab=VDD}
T {2.4x NMOS for equal rise and fall delay at every corner} 1400 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=Mb1n l=0.13u w=34u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=p88 sig_type=std_logic lab=B1}
C {lab_pin.sym} 180 1200 0 0 {name=p89 sig_type=std_logic lab=B0}
C {lab_pin.sym} 220 1230 0 1 {name=p90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=p91 sig_type=std_logic lab=VSS}
T {CKB predriver, larger than A3 to sharpen the pass gate's edge} 140 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1200 0 0 {name=Mb1p l=0.13u w=68u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=p92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1200 0 0 {name=p93 sig_type=std_logic lab=B0}
C {lab_pin.sym} 640 1230 0 1 {name=p94 sig_type=std_logic lab=B1}
C {lab_pin.sym} 640 1200 0 1 {name=p95 sig_type=std_logic lab=VDD}
T {2x NMOS} 560 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=Mckbn l=0.13u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=p96 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1020 1200 0 0 {name=p97 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1060 1230 0 1 {name=p98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1200 0 1 {name=p99 sig_type=std_logic lab=VSS}
T {37 ps fall into 360 fF at tt, wider than Mckn for the slower B1} 980 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1200 0 0 {name=Mckbp l=0.13u w=132u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 1 {name=p100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1200 0 0 {name=p101 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1480 1230 0 1 {name=p102 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1480 1200 0 1 {name=p103 sig_type=std_logic lab=VDD}
T {39.5 ps rise into 360 fF at tt} 1400 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 1460 0 0 {name=Cwclkp model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 1430 0 0 {name=p104 sig_type=std_logic lab=CLKP}
C {lab_pin.sym} 200 1490 0 0 {name=p105 sig_type=std_logic lab=VSS}
T {input feed from the pads} 140 1510 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 620 1460 0 0 {name=Cwclkn model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 620 1430 0 0 {name=p106 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 620 1490 0 0 {name=p107 sig_type=std_logic lab=VSS}
T {input feed from the pads} 560 1510 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1460 0 0 {name=Cwck model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 1430 0 0 {name=p108 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1040 1490 0 0 {name=p109 sig_type=std_logic lab=VSS}
T {driver to the trunk} 980 1510 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1460 1460 0 0 {name=Cwckb model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1460 1430 0 0 {name=p110 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1460 1490 0 0 {name=p111 sig_type=std_logic lab=VSS}
T {driver to the trunk} 1400 1510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2000 0 0 {name=Mpdin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=p300 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1020 2000 0 0 {name=p301 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 2030 0 1 {name=p302 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2000 0 1 {name=p303 sig_type=std_logic lab=VSS}
T {inverse of PD for the first gate} 980 2050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2000 0 0 {name=Mpdip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1970 0 1 {name=p304 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 2000 0 0 {name=p305 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1480 2030 0 1 {name=p306 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1480 2000 0 1 {name=p307 sig_type=std_logic lab=VDD}
T {inverse of PD for the first gate} 1400 2050 0 0 0.25 0.25 {}
