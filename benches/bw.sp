* eskewsampler track bandwidth: clock held with channels 0 and 1 tracking, 50 ohm source and termination

.param tpd=1 pdop=0 vd=0 ain=0 fin=238.28125meg clkrun=0 clkdc=0.3
.param code0=64 code1=64 code2=64 code3=64 code4=64 code5=64 code6=64 code7=64

.include ../spice/eskewsampler.spice
.include fixture.spice

* hold the ring with the token at cell 1, so that channels 0 and 1 track
.nodeset v(xdut.rst)=0 v(xdut.xrstsync.hold)=0 v(xdut.xrstsync.released)={vdd}
.nodeset v(xdut.xrstsync.xrelease.net4)={vdd} v(xdut.xrstsync.xrelease.net5)={vdd} v(xdut.xrstsync.xrelease.net6)=0
.nodeset v(xdut.xpair0.xdrva.tm)=0 v(xdut.xpair0.xdrva.tmb)={vdd} v(xdut.xpair0.xdrva.tsb)={vdd} v(xdut.xpair0.xdrva.dm)={vdd} v(xdut.xpair0.xdrva.dmb)=0 v(xdut.xpair0.xdrva.ds)={vdd} v(xdut.xpair0.xdrva.sb)=0
.nodeset v(xdut.xpair0.xdrvb.tm)={vdd} v(xdut.xpair0.xdrvb.tmb)=0 v(xdut.xpair0.xdrvb.tsb)=0 v(xdut.xpair0.xdrvb.dm)={vdd} v(xdut.xpair0.xdrvb.dmb)=0 v(xdut.xpair0.xdrvb.ds)={vdd} v(xdut.xpair0.xdrvb.sb)=0
.nodeset v(xdut.xpair1.xdrva.tm)=0 v(xdut.xpair1.xdrva.tmb)={vdd} v(xdut.xpair1.xdrva.tsb)={vdd} v(xdut.xpair1.xdrva.dm)=0 v(xdut.xpair1.xdrva.dmb)={vdd} v(xdut.xpair1.xdrva.ds)=0 v(xdut.xpair1.xdrva.sb)={vdd}
.nodeset v(xdut.xpair1.xdrvb.tm)=0 v(xdut.xpair1.xdrvb.tmb)={vdd} v(xdut.xpair1.xdrvb.tsb)={vdd} v(xdut.xpair1.xdrvb.dm)=0 v(xdut.xpair1.xdrvb.dmb)={vdd} v(xdut.xpair1.xdrvb.ds)=0 v(xdut.xpair1.xdrvb.sb)={vdd}
.nodeset v(xdut.xpair2.xdrva.tm)=0 v(xdut.xpair2.xdrva.tmb)={vdd} v(xdut.xpair2.xdrva.tsb)={vdd} v(xdut.xpair2.xdrva.dm)=0 v(xdut.xpair2.xdrva.dmb)={vdd} v(xdut.xpair2.xdrva.ds)=0 v(xdut.xpair2.xdrva.sb)={vdd}
.nodeset v(xdut.xpair2.xdrvb.tm)=0 v(xdut.xpair2.xdrvb.tmb)={vdd} v(xdut.xpair2.xdrvb.tsb)={vdd} v(xdut.xpair2.xdrvb.dm)=0 v(xdut.xpair2.xdrvb.dmb)={vdd} v(xdut.xpair2.xdrvb.ds)=0 v(xdut.xpair2.xdrvb.sb)={vdd}
.nodeset v(xdut.xpair3.xdrva.tm)=0 v(xdut.xpair3.xdrva.tmb)={vdd} v(xdut.xpair3.xdrva.tsb)={vdd} v(xdut.xpair3.xdrva.dm)=0 v(xdut.xpair3.xdrva.dmb)={vdd} v(xdut.xpair3.xdrva.ds)=0 v(xdut.xpair3.xdrva.sb)={vdd}
.nodeset v(xdut.xpair3.xdrvb.tm)=0 v(xdut.xpair3.xdrvb.tmb)={vdd} v(xdut.xpair3.xdrvb.tsb)={vdd} v(xdut.xpair3.xdrvb.dm)=0 v(xdut.xpair3.xdrvb.dmb)={vdd} v(xdut.xpair3.xdrvb.ds)=0 v(xdut.xpair3.xdrvb.sb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* check the held state
op
let supply = v(vdd)
let ck = v(xdut.ck)
let s0 = v(xdut.xpair0.sa)
let s1 = v(xdut.xpair0.sb)
let s2 = v(xdut.xpair1.sa)
let s3 = v(xdut.xpair1.sb)
let s4 = v(xdut.xpair2.sa)
let s5 = v(xdut.xpair2.sb)
let s6 = v(xdut.xpair3.sa)
let s7 = v(xdut.xpair3.sb)
wrdata bw_op.txt ck supply s0 s1 s2 s3 s4 s5 s6 s7

* source EMF to channel 0's hold capacitors
ac dec 40 100meg 20g
let gain = mag((v(xdut.xpair0.xcha.hp) - v(xdut.xpair0.xcha.hn)) / (v(inp_emf) - v(inn_emf)))
wrdata bw_ac.txt gain
.endc

.end
