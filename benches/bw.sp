* eskewsampler track bandwidth: clock stopped high with two channels tracking, input step from a 50 ohm source

.param tpd=5n pdop=1 vd=0 ain=0 fin=242.1875meg ttone=0 clkrun=1 clkdc=0 clkpulses=20 tstep=22n vstep=10m
.param code0=64 code1=64 code2=64 code3=64 code4=64 code5=64 code6=64 code7=64

.include ../spice/eskewsampler.spice
.include fixture.spice

.save v(vdd) v(clkp) v(clkn) v(xdut.ck) v(inp_emf) v(inn_emf)
+ v(xdut.xpair0.sa) v(xdut.xpair0.sb) v(xdut.xpair1.sa) v(xdut.xpair1.sb)
+ v(xdut.xpair2.sa) v(xdut.xpair2.sb) v(xdut.xpair3.sa) v(xdut.xpair3.sb)
+ v(xdut.xpair0.xcha_hp) v(xdut.xpair0.xcha_hn) v(xdut.xpair0.xchb_hp) v(xdut.xpair0.xchb_hn)
+ v(xdut.xpair1.xcha_hp) v(xdut.xpair1.xcha_hn) v(xdut.xpair1.xchb_hp) v(xdut.xpair1.xchb_hn)
+ v(xdut.xpair2.xcha_hp) v(xdut.xpair2.xcha_hn) v(xdut.xpair2.xchb_hp) v(xdut.xpair2.xchb_hn)
+ v(xdut.xpair3.xcha_hp) v(xdut.xpair3.xcha_hn) v(xdut.xpair3.xchb_hp) v(xdut.xpair3.xchb_hn)

* The ring runs from the release of power-down until the clock stops high after 20 periods. Its
* static latches then hold two adjacent channels in track, and a differential step of 1 ps (10 mV at the pins)
* follows 1.8 ns later. The response from the source EMF to the tracking channel's hold capacitors
* gives the track bandwidth.
.tran 20p 23.2n

.control
set num_threads=1
run

* name the record's columns
let clk = v(clkp) - v(clkn)
let supply = v(vdd)
let ck = v(xdut.ck)
let emf = v(inp_emf) - v(inn_emf)
let s0 = v(xdut.xpair0.sa)
let s1 = v(xdut.xpair0.sb)
let s2 = v(xdut.xpair1.sa)
let s3 = v(xdut.xpair1.sb)
let s4 = v(xdut.xpair2.sa)
let s5 = v(xdut.xpair2.sb)
let s6 = v(xdut.xpair3.sa)
let s7 = v(xdut.xpair3.sb)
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
wrdata bw.txt clk supply ck emf s0 s1 s2 s3 s4 s5 s6 s7 hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7
* CPU time of the run
rusage all
.endc

.end
