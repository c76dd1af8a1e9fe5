* Bench fixture around the macro
* Decks set tpd (power-down release), pdop (1 holds power-down at the operating point), vd (differential
* input, V), ain (tone amplitude a side, V), fin (tone frequency), ttone (tone start), clkrun (1 runs the
* clock), clkdc (differential clock offset, V), clkpulses (clock periods before the clock stops high),
* tstep and vstep (a differential input step and its time) and code0 to code7.

* A square wave of asq a side at the pins (V), fsq, first edge starting at tsq with edges of tsqedge, rides
* on the input. Decks that use it set these after including this file, because the last definition wins.
.param asq=0 fsq=62.5meg tsq=0 tsqedge=50p

.param vcm=0.25 vclkcm=0.7 vclkamp=0.3 iref=2u
.param tclk=1n tclkedge=80p

* First usable sample after a release at 5 ns. From here on the bias moves no held sample by 0.05 mV
* or more at any corner (make first-sample measures it again).
.param tfirst=28n

* trim code to seven static bits, each through 10 kohm so that a code written mid-run has real edges
.subckt trim_code B0 B1 B2 B3 B4 B5 B6 VSS code=64
vb0 D0 VSS {vdd*(floor(code/1)-2*floor(code/2))}
rb0 D0 B0 10k
vb1 D1 VSS {vdd*(floor(code/2)-2*floor(code/4))}
rb1 D1 B1 10k
vb2 D2 VSS {vdd*(floor(code/4)-2*floor(code/8))}
rb2 D2 B2 10k
vb3 D3 VSS {vdd*(floor(code/8)-2*floor(code/16))}
rb3 D3 B3 10k
vb4 D4 VSS {vdd*(floor(code/16)-2*floor(code/32))}
rb4 D4 B4 10k
vb5 D5 VSS {vdd*(floor(code/32)-2*floor(code/64))}
rb5 D5 B5 10k
vb6 D6 VSS {vdd*(floor(code/64)-2*floor(code/128))}
rb6 D6 B6 10k
.ends trim_code

* supply and reference
vdd vdd 0 {vdd}
iiref vdd iref {iref}

* power-down, a CMOS edge; pdop sets its level at the operating point
vpd pd 0 dc {pdop*vdd} pwl(0 {vdd} {tpd} {vdd} {tpd+50p} 0)

* clock: 50 ohm sources terminated at the pins to their common mode
vclkcm clkcm 0 {vclkcm}
* Each source idles high, so that a clock that stops after clkpulses periods holds CK high.
vclkp clkp_emf 0 pulse({vclkcm+clkdc+2*vclkamp*clkrun} {vclkcm+clkdc-2*vclkamp*clkrun} 700p {tclkedge} {tclkedge} {tclk/2-tclkedge} {tclk} {clkpulses})
vclkn clkn_emf 0 pulse({vclkcm-clkdc-2*vclkamp*clkrun} {vclkcm-clkdc+2*vclkamp*clkrun} 700p {tclkedge} {tclkedge} {tclk/2-tclkedge} {tclk} {clkpulses})
rclkp clkp_emf clkp 50
rclkn clkn_emf clkn 50
rtclkp clkp clkcm 50
rtclkn clkn clkcm 50

* input: 50 ohm sources terminated at the pins to the input common mode
vincm incm 0 {vcm}
vinp inp_tone 0 dc {vcm+vd} sin({vcm+vd} {2*ain} {fin} {ttone} 0 0)
vinn inn_tone 0 dc {vcm-vd} sin({vcm-vd} {2*ain} {fin} {ttone} 0 180)
vsquarep inp_square inp_tone pulse({-2*asq} {2*asq} {tsq} {tsqedge} {tsqedge} {0.5/fsq-tsqedge} {1/fsq})
vsquaren inn_square inn_tone pulse({2*asq} {-2*asq} {tsq} {tsqedge} {tsqedge} {0.5/fsq-tsqedge} {1/fsq})
vstepp inp_emf inp_square pwl(0 0 {tstep} 0 {tstep+1p} {vstep})
vstepn inn_emf inn_square pwl(0 0 {tstep} 0 {tstep+1p} {-vstep})
rinp inp_emf inp 50
rinn inn_emf inn 50
rtinp inp incm 50
rtinn inn incm 50

* trim codes
xcode0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 trim_code code={code0}
xcode1 trim7 trim8 trim9 trim10 trim11 trim12 trim13 0 trim_code code={code1}
xcode2 trim14 trim15 trim16 trim17 trim18 trim19 trim20 0 trim_code code={code2}
xcode3 trim21 trim22 trim23 trim24 trim25 trim26 trim27 0 trim_code code={code3}
xcode4 trim28 trim29 trim30 trim31 trim32 trim33 trim34 0 trim_code code={code4}
xcode5 trim35 trim36 trim37 trim38 trim39 trim40 trim41 0 trim_code code={code5}
xcode6 trim42 trim43 trim44 trim45 trim46 trim47 trim48 0 trim_code code={code6}
xcode7 trim49 trim50 trim51 trim52 trim53 trim54 trim55 0 trim_code code={code7}

* the macro
xdut vdd 0 inp inn clkp clkn pd iref
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13
+ trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27
+ trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41
+ trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55
+ outp0 outp1 outp2 outp3 outp4 outp5 outp6 outp7
+ outn0 outn1 outn2 outn3 outn4 outn5 outn6 outn7
+ eskewsampler

* next stage: each output drives a 0.5 pF ADC input
xlp0 outp0 0 cap_cmim w=18.1u l=18.1u
xln0 outn0 0 cap_cmim w=18.1u l=18.1u
xlp1 outp1 0 cap_cmim w=18.1u l=18.1u
xln1 outn1 0 cap_cmim w=18.1u l=18.1u
xlp2 outp2 0 cap_cmim w=18.1u l=18.1u
xln2 outn2 0 cap_cmim w=18.1u l=18.1u
xlp3 outp3 0 cap_cmim w=18.1u l=18.1u
xln3 outn3 0 cap_cmim w=18.1u l=18.1u
xlp4 outp4 0 cap_cmim w=18.1u l=18.1u
xln4 outn4 0 cap_cmim w=18.1u l=18.1u
xlp5 outp5 0 cap_cmim w=18.1u l=18.1u
xln5 outn5 0 cap_cmim w=18.1u l=18.1u
xlp6 outp6 0 cap_cmim w=18.1u l=18.1u
xln6 outn6 0 cap_cmim w=18.1u l=18.1u
xlp7 outp7 0 cap_cmim w=18.1u l=18.1u
xln7 outn7 0 cap_cmim w=18.1u l=18.1u
