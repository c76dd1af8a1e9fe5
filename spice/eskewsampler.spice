* eskewsampler: 8-way interleaved track and hold

.include esk_rstsync.spice
.include esk_feed.spice

.subckt eskewsampler VDD VSS INP INN CLKP CLKN PD IREF
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27
+ TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55
+ OUTP0 OUTP1 OUTP2 OUTP3 OUTP4 OUTP5 OUTP6 OUTP7
+ OUTN0 OUTN1 OUTN2 OUTN3 OUTN4 OUTN5 OUTN6 OUTN7

* bias, clock and ring hold
xbias IREF PD VBP VBU VBN EN VDD VSS esk_bias
xclkrx CLKP CLKN VBN PD CK CKB VDD VSS esk_clkrx
xrstsync CK PD RST RSTB VDD VSS esk_rstsync
xtokfix T0 T1 T2 T3 T4 T5 T6 T7 RSTB TIN0 VDD VSS esk_tokfix

* four pairs; RST clears the token masters of cells 1 to 7 and PD that of cell 0, so every latch
* is defined in power-down, and the token repair feeds cell 0 a token under RST
xpair0 INP0 INN0 CK0 CKB0 TIN0 T7 PD RST RSTB T0 T1 OUTP0 OUTN0 OUTP1 OUTN1
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 VBP VBU EN VDD VSS esk_pair
xpair1 INP1 INN1 CK1 CKB1 T1 T1 RST RST RSTB T2 T3 OUTP2 OUTN2 OUTP3 OUTN3
+ TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 VBP VBU EN VDD VSS esk_pair
xpair2 INP2 INN2 CK2 CKB2 T3 T3 RST RST RSTB T4 T5 OUTP4 OUTN4 OUTP5 OUTN5
+ TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 VBP VBU EN VDD VSS esk_pair
xpair3 INP3 INN3 CK3 CKB3 T5 T5 RST RST RSTB T6 T7 OUTP6 OUTN6 OUTP7 OUTN7
+ TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 VBP VBU EN VDD VSS esk_pair

* token wires of the top level, estimated at 0.1 fF/um on Metal3: pairs abut in a row at a 136 um
* pitch, so each pair's B token meets the next pair's TIN and TPREV at its edge, the token repair
* sits at the macro's centre, and T7 returns 545 um from pair 3 to pair 0 on Metal5 (0.08 fF/um)
xwt0 T0 VSS cparasitic C=26f
xwt1 T1 VSS cparasitic C=14f
xwt2 T2 VSS cparasitic C=12f
xwt3 T3 VSS cparasitic C=1f
xwt4 T4 VSS cparasitic C=2f
xwt5 T5 VSS cparasitic C=14f
xwt6 T6 VSS cparasitic C=15f
xwt7 T7 VSS cparasitic C=44f

* feed trees to the four pairs, equal by construction
* The input trunks start at the macro's pins, whose place the chip sets, so their resistance is
* given here (0.9 ohm for 100 um); the clock trunks start at the receiver.
xfinp INP INP0 INP1 INP2 INP3 VSS esk_feed rtrunk=0.9
xfinn INN INN0 INN1 INN2 INN3 VSS esk_feed rtrunk=0.9
xfck CK CK0 CK1 CK2 CK3 VSS esk_feed
xfckb CKB CKB0 CKB1 CKB2 CKB3 VSS esk_feed

.ends eskewsampler
