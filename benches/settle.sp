* eskewsampler output settling: a full-scale square wave steps every channel at each sample

.param tpd=5n pdop=1 vd=0 ain=0 fin=242.1875meg ttone=0 clkrun=1 clkdc=0 clkpulses=1e6 tstep=1 vstep=0
* The ends of the range on alternate channels, because the DAC's own node behind the follower source
* that carries every unit settles most slowly there
.param code0=0 code1=127 code2=0 code3=127 code4=0 code5=127 code6=0 code7=127

.include ../spice/eskewsampler.spice
.include fixture.spice

* Square wave of 0.5 V differential at 62.5 MHz, so that every channel alternates between -FS and +FS
* from one sample to the next. A switch opens 0.3 to 0.6 ns after the clock's rising crossing at the
* pins (0.24 ns into each period), so edges that cross 0.1 ns after it reach the channel about to sample
* 0.2 to 0.5 ns before it opens, and the channel that sampled 5.1 ns earlier inside its settling window.
.param asq=0.125 fsq=62.5meg tsq=0.315n tsqedge=50p

.save v(clkp) v(clkn) v(inp_emf) v(inn_emf)
+ v(outp0) v(outn0) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3)
+ v(outp4) v(outn4) v(outp5) v(outn5) v(outp6) v(outn6) v(outp7) v(outn7)
+ v(xdut.xpair0.sa) v(xdut.xpair0.sb) v(xdut.xpair1.sa) v(xdut.xpair1.sb)
+ v(xdut.xpair2.sa) v(xdut.xpair2.sb) v(xdut.xpair3.sa) v(xdut.xpair3.sb)
+ v(xdut.xpair0.xcha_hp) v(xdut.xpair0.xcha_hn) v(xdut.xpair0.xchb_hp) v(xdut.xpair0.xchb_hn)
+ v(xdut.xpair1.xcha_hp) v(xdut.xpair1.xcha_hn) v(xdut.xpair1.xchb_hp) v(xdut.xpair1.xchb_hn)
+ v(xdut.xpair2.xcha_hp) v(xdut.xpair2.xcha_hn) v(xdut.xpair2.xchb_hp) v(xdut.xpair2.xchb_hn)
+ v(xdut.xpair3.xcha_hp) v(xdut.xpair3.xcha_hn) v(xdut.xpair3.xchb_hp) v(xdut.xpair3.xchb_hn)

* One sample a channel in the turn before the first usable one sets its first step, and two samples
* a channel from the first usable one on give a step of each direction, read out to 6 ns after the edge
.tran 50p {tfirst+22n}

.control
set num_threads=1
run

* name the record's columns
let clk = v(clkp) - v(clkn)
let emf = v(inp_emf) - v(inn_emf)
let s0 = v(xdut.xpair0.sa)
let s1 = v(xdut.xpair0.sb)
let s2 = v(xdut.xpair1.sa)
let s3 = v(xdut.xpair1.sb)
let s4 = v(xdut.xpair2.sa)
let s5 = v(xdut.xpair2.sb)
let s6 = v(xdut.xpair3.sa)
let s7 = v(xdut.xpair3.sb)
let out0 = v(outp0) - v(outn0)
let out1 = v(outp1) - v(outn1)
let out2 = v(outp2) - v(outn2)
let out3 = v(outp3) - v(outn3)
let out4 = v(outp4) - v(outn4)
let out5 = v(outp5) - v(outn5)
let out6 = v(outp6) - v(outn6)
let out7 = v(outp7) - v(outn7)
let hold0 = v(xdut.xpair0.xcha_hp) - v(xdut.xpair0.xcha_hn)
let hold1 = v(xdut.xpair0.xchb_hp) - v(xdut.xpair0.xchb_hn)
let hold2 = v(xdut.xpair1.xcha_hp) - v(xdut.xpair1.xcha_hn)
let hold3 = v(xdut.xpair1.xchb_hp) - v(xdut.xpair1.xchb_hn)
let hold4 = v(xdut.xpair2.xcha_hp) - v(xdut.xpair2.xcha_hn)
let hold5 = v(xdut.xpair2.xchb_hp) - v(xdut.xpair2.xchb_hn)
let hold6 = v(xdut.xpair3.xcha_hp) - v(xdut.xpair3.xcha_hn)
let hold7 = v(xdut.xpair3.xchb_hp) - v(xdut.xpair3.xchb_hn)

* write the record for the post script
set wr_singlescale
set wr_vecnames
wrdata settle.txt clk emf s0 s1 s2 s3 s4 s5 s6 s7 out0 out1 out2 out3 out4 out5 out6 out7 hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7
* CPU time, time points and iterations of the run
rusage all
.endc

.end
