* eskewsampler wake-up: power-down released at 30 ns, DC input at both full scales, trim codes 0 and 127

.param tpd=30n pdop=1 vd=0.25 ain=0 fin=238.28125meg clkrun=1 clkdc=0 clkpulses=1e6 tstep=1 vstep=0
* Even channels hold code 0 and odd ones code 127. The DAC's total, and so its load on VBU, is the
* same at every code, so one run covers both ends of the range.
.param code0=0 code1=127 code2=0 code3=127 code4=0 code5=127 code6=0 code7=127

.include ../spice/eskewsampler.spice
.include fixture.spice

.save v(vdd) v(pd) v(clkp) v(clkn) v(xdut.vbp) v(xdut.vbu)
+ v(outp0) v(outn0) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3)
+ v(outp4) v(outn4) v(outp5) v(outn5) v(outp6) v(outn6) v(outp7) v(outn7)
+ v(xdut.xpair0.sa) v(xdut.xpair0.sb) v(xdut.xpair1.sa) v(xdut.xpair1.sb)
+ v(xdut.xpair2.sa) v(xdut.xpair2.sb) v(xdut.xpair3.sa) v(xdut.xpair3.sb)
+ v(xdut.xpair0.xcha.sp) v(xdut.xpair0.xcha.sn) v(xdut.xpair0.xchb.sp) v(xdut.xpair0.xchb.sn)
+ v(xdut.xpair1.xcha.sp) v(xdut.xpair1.xcha.sn) v(xdut.xpair1.xchb.sp) v(xdut.xpair1.xchb.sn)
+ v(xdut.xpair2.xcha.sp) v(xdut.xpair2.xcha.sn) v(xdut.xpair2.xchb.sp) v(xdut.xpair2.xchb.sn)
+ v(xdut.xpair3.xcha.sp) v(xdut.xpair3.xcha.sn) v(xdut.xpair3.xchb.sp) v(xdut.xpair3.xchb.sn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* runs in order: +FS, -FS
foreach run 0 1
  let input = 0.25 - 0.5*$run
  alterparam vd = $&input
  reset
  tran 50p 120n

  * name the record's columns
  let clk = v(clkp) - v(clkn)
  let supply = v(vdd)
  let power_down = v(pd)
  let vbp = v(xdut.vbp)
  let vbu = v(xdut.vbu)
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
  let vsd0 = v(vdd) - v(xdut.xpair0.xcha.sp)
  let vsd1 = v(vdd) - v(xdut.xpair0.xcha.sn)
  let vsd2 = v(vdd) - v(xdut.xpair0.xchb.sp)
  let vsd3 = v(vdd) - v(xdut.xpair0.xchb.sn)
  let vsd4 = v(vdd) - v(xdut.xpair1.xcha.sp)
  let vsd5 = v(vdd) - v(xdut.xpair1.xcha.sn)
  let vsd6 = v(vdd) - v(xdut.xpair1.xchb.sp)
  let vsd7 = v(vdd) - v(xdut.xpair1.xchb.sn)
  let vsd8 = v(vdd) - v(xdut.xpair2.xcha.sp)
  let vsd9 = v(vdd) - v(xdut.xpair2.xcha.sn)
  let vsd10 = v(vdd) - v(xdut.xpair2.xchb.sp)
  let vsd11 = v(vdd) - v(xdut.xpair2.xchb.sn)
  let vsd12 = v(vdd) - v(xdut.xpair3.xcha.sp)
  let vsd13 = v(vdd) - v(xdut.xpair3.xcha.sn)
  let vsd14 = v(vdd) - v(xdut.xpair3.xchb.sp)
  let vsd15 = v(vdd) - v(xdut.xpair3.xchb.sn)

  * write this run's record
  wrdata wake_{$run}.txt clk supply power_down vbp vbu s0 s1 s2 s3 s4 s5 s6 s7 out0 out1 out2 out3 out4 out5 out6 out7 vsd0 vsd1 vsd2 vsd3 vsd4 vsd5 vsd6 vsd7 vsd8 vsd9 vsd10 vsd11 vsd12 vsd13 vsd14 vsd15
  destroy
end
.endc

.end
