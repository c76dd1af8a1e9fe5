* eskewsampler power-down current: clock running, power-down held

.param tpd=1 pdop=1 vd=0 ain=0 fin=242.1875meg ttone=0 clkrun=1 clkdc=0 clkpulses=1e6 tstep=1 vstep=0
.param code0=64 code1=64 code2=64 code3=64 code4=64 code5=64 code6=64 code7=64

.include ../spice/eskewsampler.spice
.include fixture.spice

.save i(vdd)
* Twenty nanoseconds for the replicas to settle, then eight clock periods to average
.tran 50p 28.2n

.control
set num_threads=1
run
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata pd.txt idd
* CPU time of the run
rusage all
.endc

.end
