v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {esk_drv ring cell} -200 -220 0 0 0.6 0.6 {}
C {ipin.sym} -200 -100 0 0 {name=p0 lab=CK}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=CKB}
C {ipin.sym} -200 -20 0 0 {name=p2 lab=TIN}
C {ipin.sym} -200 20 0 0 {name=p3 lab=TPREV}
C {ipin.sym} -200 100 0 0 {name=p5 lab=TCLR}
C {ipin.sym} -200 140 0 0 {name=p6 lab=RST}
C {ipin.sym} -200 340 0 0 {name=p410 lab=RSTB}
C {opin.sym} -200 180 0 0 {name=p7 lab=T}
C {opin.sym} -200 220 0 0 {name=p8 lab=S}
C {iopin.sym} -200 260 0 0 {name=p9 lab=VDD}
C {iopin.sym} -200 300 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MTG1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p11 sig_type=std_logic lab=TM}
C {lab_pin.sym} 180 -100 0 0 {name=p12 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 220 -70 0 1 {name=p13 sig_type=std_logic lab=TIN}
C {lab_pin.sym} 220 -100 0 1 {name=p14 sig_type=std_logic lab=VSS}
T {token master in: 1.5 um for TM's 12 fF of drawn wire at ss_cold} 140 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -100 0 0 {name=MTG1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=p15 sig_type=std_logic lab=TIN}
C {lab_pin.sym} 600 -100 0 0 {name=p16 sig_type=std_logic lab=CK}
C {lab_pin.sym} 640 -70 0 1 {name=p17 sig_type=std_logic lab=TM}
C {lab_pin.sym} 640 -100 0 1 {name=p18 sig_type=std_logic lab=VDD}
T {token master in: 1.5 um for TM's 12 fF of drawn wire at ss_cold} 560 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=MTMBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=p19 sig_type=std_logic lab=TMB}
C {lab_pin.sym} 1020 -100 0 0 {name=p20 sig_type=std_logic lab=TM}
C {lab_pin.sym} 1060 -70 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -100 0 1 {name=p22 sig_type=std_logic lab=VSS}
T {pulls TSB low through TG2 against the keeper; drives TG2 and 14 fF of wire} 980 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -100 0 0 {name=MTMBP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=p23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 -100 0 0 {name=p24 sig_type=std_logic lab=TM}
C {lab_pin.sym} 1480 -70 0 1 {name=p25 sig_type=std_logic lab=TMB}
C {lab_pin.sym} 1480 -100 0 1 {name=p26 sig_type=std_logic lab=VDD}
T {pulls TSB high through TG2 against MTKN} 1400 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MTMKN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=p27 sig_type=std_logic lab=TM}
C {lab_pin.sym} 180 160 0 0 {name=p28 sig_type=std_logic lab=TMB}
C {lab_pin.sym} 220 190 0 1 {name=p29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=p30 sig_type=std_logic lab=VSS}
T {keeper, L 1 um: 20 uA, TG1 overrides it} 140 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 160 0 0 {name=MTMKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 1 {name=p31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 160 0 0 {name=p32 sig_type=std_logic lab=TMB}
C {lab_pin.sym} 640 190 0 1 {name=p33 sig_type=std_logic lab=TM}
C {lab_pin.sym} 640 160 0 1 {name=p34 sig_type=std_logic lab=VDD}
T {keeper, L 1 um: 6 uA, TG1 overrides it} 560 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MTG2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=p35 sig_type=std_logic lab=TSB}
C {lab_pin.sym} 1020 160 0 0 {name=p36 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1060 190 0 1 {name=p37 sig_type=std_logic lab=TMB}
C {lab_pin.sym} 1060 160 0 1 {name=p38 sig_type=std_logic lab=VSS}
T {token slave in: 1.5 um for TSB's 15 fF of drawn wire} 980 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 160 0 0 {name=MTG2P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 130 0 1 {name=p39 sig_type=std_logic lab=TMB}
C {lab_pin.sym} 1440 160 0 0 {name=p40 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1480 190 0 1 {name=p41 sig_type=std_logic lab=TSB}
C {lab_pin.sym} 1480 160 0 1 {name=p42 sig_type=std_logic lab=VDD}
T {token slave in: 1.5 um for TSB's 15 fF of drawn wire} 1400 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MTN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=p43 sig_type=std_logic lab=T}
C {lab_pin.sym} 180 420 0 0 {name=p44 sig_type=std_logic lab=TSB}
C {lab_pin.sym} 220 450 0 1 {name=p45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 420 0 1 {name=p46 sig_type=std_logic lab=VSS}
T {T fall into about 80 fF: the drawn pair's wire and the top level's to the token repair} 140 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 420 0 0 {name=MTP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=p47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 420 0 0 {name=p48 sig_type=std_logic lab=TSB}
C {lab_pin.sym} 640 450 0 1 {name=p49 sig_type=std_logic lab=T}
C {lab_pin.sym} 640 420 0 1 {name=p50 sig_type=std_logic lab=VDD}
T {T rise into about 80 fF} 560 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 420 0 0 {name=MTKN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=p51 sig_type=std_logic lab=TSB}
C {lab_pin.sym} 1020 420 0 0 {name=p52 sig_type=std_logic lab=T}
C {lab_pin.sym} 1060 450 0 1 {name=p53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 420 0 1 {name=p54 sig_type=std_logic lab=VSS}
T {keeper, L 1 um: 20 uA, little gate load on T} 980 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 420 0 0 {name=MTKP l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 390 0 1 {name=p55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 420 0 0 {name=p56 sig_type=std_logic lab=T}
C {lab_pin.sym} 1480 450 0 1 {name=p57 sig_type=std_logic lab=TSB}
C {lab_pin.sym} 1480 420 0 1 {name=p58 sig_type=std_logic lab=VDD}
T {keeper, L 4 um: 1.4 uA} 1400 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 680 0 0 {name=MCLR l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 650 0 1 {name=p63 sig_type=std_logic lab=TM}
C {lab_pin.sym} 600 680 0 0 {name=p64 sig_type=std_logic lab=TCLR}
C {lab_pin.sym} 640 710 0 1 {name=p65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 680 0 1 {name=p66 sig_type=std_logic lab=VSS}
T {clear under RST on the token master: 2x TG1, so cell 1 stays empty while cell 0 takes the token} 560 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 680 0 0 {name=MNOR1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 650 0 1 {name=p67 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1020 680 0 0 {name=p68 sig_type=std_logic lab=T}
C {lab_pin.sym} 1060 710 0 1 {name=p69 sig_type=std_logic lab=NFOOT}
C {lab_pin.sym} 1060 680 0 1 {name=p70 sig_type=std_logic lab=VSS}
T {NOR of T and TPREV into the driver master: DN carries about 15 fF of drawn wire} 980 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 680 0 0 {name=MNOR2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 650 0 1 {name=p71 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1440 680 0 0 {name=p72 sig_type=std_logic lab=TPREV}
C {lab_pin.sym} 1480 710 0 1 {name=p73 sig_type=std_logic lab=NFOOT}
C {lab_pin.sym} 1480 680 0 1 {name=p74 sig_type=std_logic lab=VSS}
T {NOR of T and TPREV into the driver master} 1400 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 940 0 0 {name=MNOR3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 910 0 1 {name=p75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 940 0 0 {name=p76 sig_type=std_logic lab=TPREV}
C {lab_pin.sym} 220 970 0 1 {name=p77 sig_type=std_logic lab=NORX}
C {lab_pin.sym} 220 940 0 1 {name=p78 sig_type=std_logic lab=VDD}
T {series pair, 6 um: at 2 um the master still moved at the edge at ss_cold} 140 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 940 0 0 {name=MNOR4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 910 0 1 {name=p79 sig_type=std_logic lab=NORX}
C {lab_pin.sym} 600 940 0 0 {name=p80 sig_type=std_logic lab=T}
C {lab_pin.sym} 640 970 0 1 {name=p81 sig_type=std_logic lab=DN}
C {lab_pin.sym} 640 940 0 1 {name=p82 sig_type=std_logic lab=VDD}
T {series pair, 6 um: at 2 um the master still moved at the edge at ss_cold} 560 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 940 0 0 {name=MTG3N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 910 0 1 {name=p83 sig_type=std_logic lab=DMB}
C {lab_pin.sym} 1020 940 0 0 {name=p84 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1060 970 0 1 {name=p85 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1060 940 0 1 {name=p86 sig_type=std_logic lab=VSS}
T {driver master in: 5 um for DN's and DMB's 30 fF of drawn wire} 980 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 940 0 0 {name=MTG3P l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 910 0 1 {name=p87 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1440 940 0 0 {name=p88 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1480 970 0 1 {name=p89 sig_type=std_logic lab=DMB}
C {lab_pin.sym} 1480 940 0 1 {name=p90 sig_type=std_logic lab=VDD}
T {driver master in: 5 um for DN's and DMB's 30 fF of drawn wire} 1400 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MDMN l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=p91 sig_type=std_logic lab=DM}
C {lab_pin.sym} 180 1200 0 0 {name=p92 sig_type=std_logic lab=DMB}
C {lab_pin.sym} 220 1230 0 1 {name=p93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=p94 sig_type=std_logic lab=VSS}
T {pulls DS low through TG4, first stage of the S fall} 140 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1200 0 0 {name=MDMP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=p95 sig_type=std_logic lab=DMU}
C {lab_pin.sym} 600 1200 0 0 {name=p96 sig_type=std_logic lab=DMB}
C {lab_pin.sym} 640 1230 0 1 {name=p97 sig_type=std_logic lab=DM}
C {lab_pin.sym} 640 1200 0 1 {name=p98 sig_type=std_logic lab=VDD}
T {DM rise: at the release it starts from RSTB, half a period late at ss_cold, so 4 um} 560 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MDMKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=p99 sig_type=std_logic lab=DMB}
C {lab_pin.sym} 1020 1200 0 0 {name=p100 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1060 1230 0 1 {name=p101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1200 0 1 {name=p102 sig_type=std_logic lab=VSS}
T {keeper, L 2 um: 11 uA, TG3 overrides it} 980 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1200 0 0 {name=MDMKP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 1 {name=p103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1200 0 0 {name=p104 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1480 1230 0 1 {name=p105 sig_type=std_logic lab=DMB}
C {lab_pin.sym} 1480 1200 0 1 {name=p106 sig_type=std_logic lab=VDD}
T {keeper, L 2 um: 3 uA, TG3 overrides it; fed from VDD, so DMB is defined while CK stands high in power-down} 1400 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1460 0 0 {name=MTG4N l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=p107 sig_type=std_logic lab=DS}
C {lab_pin.sym} 180 1460 0 0 {name=p108 sig_type=std_logic lab=CK}
C {lab_pin.sym} 220 1490 0 1 {name=p109 sig_type=std_logic lab=DM}
C {lab_pin.sym} 220 1460 0 1 {name=p110 sig_type=std_logic lab=VSS}
T {sampling edge: CK opens it; 6 um brings CK to S under 120 ps at ss_cold} 140 1510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1460 0 0 {name=MTG4P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1430 0 1 {name=p111 sig_type=std_logic lab=DM}
C {lab_pin.sym} 600 1460 0 0 {name=p112 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 640 1490 0 1 {name=p113 sig_type=std_logic lab=DS}
C {lab_pin.sym} 640 1460 0 1 {name=p114 sig_type=std_logic lab=VDD}
T {completes the DS rise above VDD - VT} 560 1510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1460 0 0 {name=MAN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 1 {name=p115 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1020 1460 0 0 {name=p116 sig_type=std_logic lab=DS}
C {lab_pin.sym} 1060 1490 0 1 {name=p117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1460 0 1 {name=p118 sig_type=std_logic lab=VSS}
T {weak: high threshold starts SB early, delays the S rise} 980 1510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1460 0 0 {name=MAP l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1430 0 1 {name=p119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1460 0 0 {name=p120 sig_type=std_logic lab=DS}
C {lab_pin.sym} 1480 1490 0 1 {name=p121 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1480 1460 0 1 {name=p122 sig_type=std_logic lab=VDD}
T {SB rise into 40 fF of MBN gate, 55 ps after CK} 1400 1510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1720 0 0 {name=MDSKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1690 0 1 {name=p123 sig_type=std_logic lab=DS}
C {lab_pin.sym} 180 1720 0 0 {name=p124 sig_type=std_logic lab=SB}
C {lab_pin.sym} 220 1750 0 1 {name=p125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1720 0 1 {name=p126 sig_type=std_logic lab=VSS}
T {keeper, L 2 um: 11 uA, TG4 overrides it} 140 1770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1720 0 0 {name=MDSKP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1690 0 1 {name=p127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1720 0 0 {name=p128 sig_type=std_logic lab=SB}
C {lab_pin.sym} 640 1750 0 1 {name=p129 sig_type=std_logic lab=DS}
C {lab_pin.sym} 640 1720 0 1 {name=p130 sig_type=std_logic lab=VDD}
T {keeper, L 2 um: 3 uA, TG4 overrides it} 560 1770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1720 0 0 {name=MBN l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1690 0 1 {name=p131 sig_type=std_logic lab=S}
C {lab_pin.sym} 1020 1720 0 0 {name=p132 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1060 1750 0 1 {name=p133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1720 0 1 {name=p134 sig_type=std_logic lab=VSS}
T {S fall 90-10 28 ps into 100 fF} 980 1770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1720 0 0 {name=MBP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1690 0 1 {name=p135 sig_type=std_logic lab=SPU}
C {lab_pin.sym} 1440 1720 0 0 {name=p136 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1480 1750 0 1 {name=p137 sig_type=std_logic lab=S}
C {lab_pin.sym} 1480 1720 0 1 {name=p138 sig_type=std_logic lab=VDD}
T {series pull-up as weak as 4 um: 250 ps break before make} 1400 1770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1980 0 0 {name=MBRP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1950 0 1 {name=p139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1980 0 0 {name=p140 sig_type=std_logic lab=RST}
C {lab_pin.sym} 220 2010 0 1 {name=p141 sig_type=std_logic lab=SPU}
C {lab_pin.sym} 220 1980 0 1 {name=p142 sig_type=std_logic lab=VDD}
T {RST opens the pull-up: S stays low while the ring is held} 140 2030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1980 0 0 {name=MBRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1950 0 1 {name=p143 sig_type=std_logic lab=S}
C {lab_pin.sym} 600 1980 0 0 {name=p144 sig_type=std_logic lab=RST}
C {lab_pin.sym} 640 2010 0 1 {name=p145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1980 0 1 {name=p146 sig_type=std_logic lab=VSS}
T {pulls a tracking S below 10 % 1.8 ns after PD at ss_cold} 560 2030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2240 0 0 {name=MDMR l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2210 0 1 {name=p160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 2240 0 0 {name=p161 sig_type=std_logic lab=RST}
C {lab_pin.sym} 640 2270 0 1 {name=p162 sig_type=std_logic lab=DMU}
C {lab_pin.sym} 640 2240 0 1 {name=p163 sig_type=std_logic lab=VDD}
T {RST opens the DM pull-up; twice MDMP} 560 2290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2240 0 0 {name=MDMRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2210 0 1 {name=p164 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1020 2240 0 0 {name=p165 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1060 2270 0 1 {name=p166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2240 0 1 {name=p167 sig_type=std_logic lab=VSS}
T {RST holds DM low, so each CK-high phase clears the slave and no S can follow the release} 980 2290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2500 0 0 {name=MNORR l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2470 0 1 {name=p411 sig_type=std_logic lab=NFOOT}
C {lab_pin.sym} 1020 2500 0 0 {name=p412 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1060 2530 0 1 {name=p413 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2500 0 1 {name=p414 sig_type=std_logic lab=VSS}
T {footer of the NOR, off under RST: about 3x MNOR1, so DN falls within 150 ps at ss_cold} 980 2550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2500 0 0 {name=MNORP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2470 0 1 {name=p415 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 2500 0 0 {name=p416 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1480 2530 0 1 {name=p417 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1480 2500 0 1 {name=p418 sig_type=std_logic lab=VDD}
T {holds DN high under RST, so the driver master stores a hold that a release in a CK-high phase keeps until the next edge} 1400 2550 0 0 0.25 0.25 {}
