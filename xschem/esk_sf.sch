v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS source follower with series resistor} -200 -220 0 0 0.6 0.6 {}
C {ipin.sym} -200 -100 0 0 {name=p0 lab=IN}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=SRC}
C {opin.sym} -200 -20 0 0 {name=p2 lab=OUT}
C {ipin.sym} -200 20 0 0 {name=p3 lab=VBP}
C {ipin.sym} -200 60 0 0 {name=p4 lab=EN}
C {iopin.sym} -200 100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 140 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MSF l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p7 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 180 -100 0 0 {name=p8 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -70 0 1 {name=p9 sig_type=std_logic lab=drain}
C {lab_pin.sym} 220 -100 0 1 {name=p10 sig_type=std_logic lab=SRC}
T {bulk on SRC, VSG 0.57 V at full current at ss_cold, L 0.13 um for the least overlap} 140 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -100 0 0 {name=MCS l=0.5u w=120u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=p11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -100 0 0 {name=p12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 640 -70 0 1 {name=p13 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 640 -100 0 1 {name=p14 sig_type=std_logic lab=VDD}
T {30 VBP units (187.5 uA) for the follower and half the DAC, slew 0.25 V/ns, VSD 132 mV at +FS with full current at ss_cold} 560 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=MPD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=p15 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1020 -100 0 0 {name=p16 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 -70 0 1 {name=p17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -100 0 1 {name=p18 sig_type=std_logic lab=VSS}
T {power-down in the drain, off the headroom path} 980 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1460 -100 0 0 {name=RS w=1u l=0.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 -130 0 0 {name=p19 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 1460 -70 0 0 {name=p20 sig_type=std_logic lab=OUT}
T {276 ohm (296 at wcs), Rs + 1/gm 0.68 kohm at wcs: a full-scale step moves the output 0.35 mV from 5 to 6 ns at ss, 1.08 V, 85 C} 1400 -50 0 0 0.25 0.25 {}
