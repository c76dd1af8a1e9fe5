v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias and enable} -200 -220 0 0 0.6 0.6 {}
C {ipin.sym} -200 -100 0 0 {name=p0 lab=IREF}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=PD}
C {opin.sym} -200 -20 0 0 {name=p2 lab=VBP}
C {opin.sym} -200 20 0 0 {name=p3 lab=VBU}
C {opin.sym} -200 60 0 0 {name=p4 lab=VBN}
C {opin.sym} -200 100 0 0 {name=p5 lab=EN}
C {iopin.sym} -200 140 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 180 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=Menp l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=p9 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 -70 0 1 {name=p10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 -100 0 1 {name=p11 sig_type=std_logic lab=VDD}
T {EN rises in 0.6 ns into 1.4 pF at ss_cold} 140 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 0 {name=Menn l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=p12 sig_type=std_logic lab=EN}
C {lab_pin.sym} 600 -100 0 0 {name=p13 sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 -70 0 1 {name=p14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -100 0 1 {name=p15 sig_type=std_logic lab=VSS}
T {power-down entry is not timed, 0.3x the PMOS} 560 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=Mref l=4u w=1.55u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=p16 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1020 -100 0 0 {name=p17 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1060 -70 0 1 {name=p18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -100 0 1 {name=p19 sig_type=std_logic lab=VSS}
T {IREF diode, VBU in power-down; 0.31 um fingers give 0.4 uA a unit at 0.6 V drain} 980 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -100 0 0 {name=Mrepn l=4u w=1.55u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=p20 sig_type=std_logic lab=VBPR}
C {lab_pin.sym} 1440 -100 0 0 {name=p21 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1480 -70 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -100 0 1 {name=p23 sig_type=std_logic lab=VSS}
T {copies IREF into the VBP replica} 1400 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=Mrepp l=0.5u w=1.236u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=p24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 160 0 0 {name=p25 sig_type=std_logic lab=VBPR}
C {lab_pin.sym} 220 190 0 1 {name=p26 sig_type=std_logic lab=VBPR}
C {lab_pin.sym} 220 160 0 1 {name=p27 sig_type=std_logic lab=VDD}
T {VBP replica, unit density; width trims the VDS error of Mrepn} 140 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 160 0 0 {name=Mholdu l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 1 {name=p28 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 600 160 0 0 {name=p29 sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 190 0 1 {name=p30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 640 160 0 1 {name=p31 sig_type=std_logic lab=VSS}
T {minimum: holds VBU in power-down, little charge on release} 560 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=Mholdp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=p32 sig_type=std_logic lab=VBPR}
C {lab_pin.sym} 1020 160 0 0 {name=p33 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 190 0 1 {name=p34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 160 0 1 {name=p35 sig_type=std_logic lab=VDD}
T {minimum: holds VBP in power-down} 980 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 160 0 0 {name=Mfeeda l=0.5u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 130 0 1 {name=p36 sig_type=std_logic lab=FEEDS}
C {lab_pin.sym} 1440 160 0 0 {name=p37 sig_type=std_logic lab=VBPR}
C {lab_pin.sym} 1480 190 0 1 {name=p38 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 1480 160 0 1 {name=p39 sig_type=std_logic lab=VDD}
T {half the 10 uA sink-bias feed, source switched} 1400 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 420 0 0 {name=Mfeedas l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=p40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 420 0 0 {name=p41 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 450 0 1 {name=p42 sig_type=std_logic lab=FEEDS}
C {lab_pin.sym} 220 420 0 1 {name=p43 sig_type=std_logic lab=VDD}
T {source switch lifts VBPR on release} 140 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 420 0 0 {name=Mfeedb l=0.5u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=p44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 420 0 0 {name=p45 sig_type=std_logic lab=VBPR}
C {lab_pin.sym} 640 450 0 1 {name=p46 sig_type=std_logic lab=FEEDD}
C {lab_pin.sym} 640 420 0 1 {name=p47 sig_type=std_logic lab=VDD}
T {other half, drain switched, so the two kicks on VBPR cancel} 560 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 420 0 0 {name=Mfeedbs l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=p48 sig_type=std_logic lab=FEEDD}
C {lab_pin.sym} 1020 420 0 0 {name=p49 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 450 0 1 {name=p50 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 1060 420 0 1 {name=p51 sig_type=std_logic lab=VDD}
T {drain switch pulls VBPR down on release} 980 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 420 0 0 {name=Msinkd l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 390 0 1 {name=p52 sig_type=std_logic lab=SINK0}
C {lab_pin.sym} 1440 420 0 0 {name=p53 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 1480 450 0 1 {name=p54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 420 0 1 {name=p55 sig_type=std_logic lab=VSS}
T {sink-bias diode, one unit of Msink} 1400 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 680 0 0 {name=Msinkds l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=p56 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 180 680 0 0 {name=p57 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 710 0 1 {name=p58 sig_type=std_logic lab=SINK0}
C {lab_pin.sym} 220 680 0 1 {name=p59 sig_type=std_logic lab=VSS}
T {opens the diode in power-down, so VBS can be preset} 140 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 680 0 0 {name=Mpreset l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 650 0 1 {name=p60 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 600 680 0 0 {name=p61 sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 710 0 1 {name=p62 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 640 680 0 1 {name=p63 sig_type=std_logic lab=VSS}
T {presets VBS near its level, so the sink starts at once} 560 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 680 0 0 {name=Msink l=0.5u w=33u ng=33 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 650 0 1 {name=p64 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1020 680 0 0 {name=p65 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 1060 710 0 1 {name=p66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 680 0 1 {name=p67 sig_type=std_logic lab=VSS}
T {33 units: 400 uA into Mbigp} 980 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 680 0 0 {name=Msinks l=0.13u w=33u ng=33 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 650 0 1 {name=p68 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1440 680 0 0 {name=p69 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1480 710 0 1 {name=p70 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1480 680 0 1 {name=p71 sig_type=std_logic lab=VSS}
T {sink switch, off in power-down} 1400 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 940 0 0 {name=Mbigp l=0.5u w=252u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 910 0 1 {name=p72 sig_type=std_logic lab=VDDSW}
C {lab_pin.sym} 180 940 0 0 {name=p73 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 970 0 1 {name=p74 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 940 0 1 {name=p75 sig_type=std_logic lab=VDD}
T {full-strength VBP diode, 64 units at 400 uA: 2 ns settling} 140 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 940 0 0 {name=Msupply l=0.13u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 910 0 1 {name=p76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 940 0 0 {name=p77 sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 970 0 1 {name=p78 sig_type=std_logic lab=VDDSW}
C {lab_pin.sym} 640 940 0 1 {name=p79 sig_type=std_logic lab=VDD}
T {5 mV drop at 0.8 mA, trimmed out by Mbigp width} 560 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 940 0 0 {name=Mbigu l=0.5u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 910 0 1 {name=p80 sig_type=std_logic lab=VDDSW}
C {lab_pin.sym} 1020 940 0 0 {name=p81 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 970 0 1 {name=p82 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1060 940 0 1 {name=p83 sig_type=std_logic lab=VDD}
T {400 uA into the VBU diode} 980 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 940 0 0 {name=Mdiodeu l=4u w=310.2u ng=1034 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 910 0 1 {name=p84 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1440 940 0 0 {name=p85 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1480 970 0 1 {name=p86 sig_type=std_logic lab=VBUSRC}
C {lab_pin.sym} 1480 940 0 1 {name=p87 sig_type=std_logic lab=VSS}
T {full-strength VBU diode, 1034 units; count trims the switch drop} 1400 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=Mdiodeus l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=p88 sig_type=std_logic lab=VBUSRC}
C {lab_pin.sym} 180 1200 0 0 {name=p89 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 1230 0 1 {name=p90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=p91 sig_type=std_logic lab=VSS}
T {source switch, its release pulls VBU down against the DAC kick} 140 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1200 0 0 {name=Mtailp l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=p92 sig_type=std_logic lab=VDDSW}
C {lab_pin.sym} 600 1200 0 0 {name=p93 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 640 1230 0 1 {name=p94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 1200 0 1 {name=p95 sig_type=std_logic lab=VDD}
T {37.5 uA into the VBN diode} 560 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=Mvbn l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=p96 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 1200 0 0 {name=p97 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 1230 0 1 {name=p98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1200 0 1 {name=p99 sig_type=std_logic lab=VSS}
T {VBN diode, 1/8 of the receiver tail with the same 4 um finger} 980 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1460 1200 0 0 {name=Cwen model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 0 {name=p100 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1460 1230 0 0 {name=p101 sig_type=std_logic lab=VSS}
T {local wire} 1400 1250 0 0 0.25 0.25 {}
