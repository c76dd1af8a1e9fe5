* eskewsampler: 8-way interleaved track and hold

.include esk_pair.spice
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
xrstsync CK PD RST VDD VSS esk_rstsync
xtokfix T0 T1 T2 T3 T4 T5 T6 T7 TIN0 VDD VSS esk_tokfix

* four pairs; pair 0 holds the token in reset
xpair0 INP0 INN0 CK0 CKB0 TIN0 T7 RST VSS RST T0 T1 OUTP0 OUTN0 OUTP1 OUTN1
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 VBP VBU EN VDD VSS esk_pair
xpair1 INP1 INN1 CK1 CKB1 T1 T1 VSS RST RST T2 T3 OUTP2 OUTN2 OUTP3 OUTN3
+ TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 VBP VBU EN VDD VSS esk_pair
xpair2 INP2 INN2 CK2 CKB2 T3 T3 VSS RST RST T4 T5 OUTP4 OUTN4 OUTP5 OUTN5
+ TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 VBP VBU EN VDD VSS esk_pair
xpair3 INP3 INN3 CK3 CKB3 T5 T5 VSS RST RST T6 T7 OUTP6 OUTN6 OUTP7 OUTN7
+ TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 VBP VBU EN VDD VSS esk_pair

* feed trees to the four pairs, equal by construction
* The input trunks start at the macro's pins, whose place the chip sets, so their resistance is
* given here (0.9 ohm for 100 um); the clock trunks start at the receiver.
xfinp INP INP0 INP1 INP2 INP3 VSS esk_feed rtrunk=0.9
xfinn INN INN0 INN1 INN2 INN3 VSS esk_feed rtrunk=0.9
xfck CK CK0 CK1 CK2 CK3 VSS esk_feed
xfckb CKB CKB0 CKB1 CKB2 CKB3 VSS esk_feed

.ends eskewsampler
