* eskewsampler first usable sample: DC input at +FS from the release of power-down

.param tpd=5n pdop=1 vd=0.25 ain=0 fin=242.1875meg ttone=0 clkrun=1 clkdc=0 clkpulses=1e6 tstep=1 vstep=0
* Channels 0 to 3 sit at mid code, as every bench's first read does. Channels 4 to 7 hold the ends of
* the range, where a slow VBU would show most.
.param code0=64 code1=64 code2=64 code3=64 code4=0 code5=127 code6=0 code7=127
.param tstop=88n

.include ../spice/eskewsampler.spice
.include fixture.spice

.save v(clkp) v(clkn)
+ v(outp0) v(outn0) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3)
+ v(outp4) v(outn4) v(outp5) v(outn5) v(outp6) v(outn6) v(outp7) v(outn7)
+ v(xdut.xpair0.sa) v(xdut.xpair0.sb) v(xdut.xpair1.sa) v(xdut.xpair1.sb)
+ v(xdut.xpair2.sa) v(xdut.xpair2.sb) v(xdut.xpair3.sa) v(xdut.xpair3.sb)

.tran 50p {tstop}

.control
set num_threads=1
run

* name the record's columns
let clk = v(clkp) - v(clkn)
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

* write the record
set wr_singlescale
set wr_vecnames
wrdata first_sample.txt clk s0 s1 s2 s3 s4 s5 s6 s7 out0 out1 out2 out3 out4 out5 out6 out7
* CPU time of the run
rusage all
.endc

.end
