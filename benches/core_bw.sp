* esk_pair track bandwidth: the drawn core alone, a token clocked in, the clock stopped high and an input step from a 50 ohm source

.param vcm=0.25 vstep=10m tpd=1n tclk=1n tedge=40p clkpulses=8 tstep=11n
.param rdrive=100 rtrim=10k

.include ../build/netlist/esk_bias.spice

* supply, reference and power-down
vdd vdd 0 {vdd}
iiref vdd iref 2u
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+50p} 0)
rpd pd_src pd {rdrive}
xbias iref pd vbp vbu vbn en vdd 0 esk_bias

* CK and CKB as the receiver's inverters give them, idling with CK high after clkpulses periods
vck ck_src 0 pulse({vdd} 0 {tpd+0.5n} {tedge} {tedge} {tclk/2-tedge} {tclk} {clkpulses})
vckb ckb_src 0 pulse(0 {vdd} {tpd+0.5n} {tedge} {tedge} {tclk/2-tedge} {tclk} {clkpulses})
rck ck_src ck {rdrive}
rckb ckb_src ckb {rdrive}

* ring held until power-down is released, then a token enters channel A and stays
vrst rst_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+50p} 0)
vrstb rstb_src 0 pwl(0 0 {tpd} 0 {tpd+50p} {vdd})
rrst rst_src rst {rdrive}
rrstb rstb_src rstb {rdrive}
vtin tin_src 0 pwl(0 0 {tpd} 0 {tpd+50p} {vdd})
rtin tin_src tin {rdrive}
rtprev tprev 0 {rdrive}
rclra clra 0 {rdrive}

* trim code 64 in both channels, each bit through its resistor
vtrimhigh trimhigh 0 {vdd}
rta0 trima0 0 {rtrim}
rta1 trima1 0 {rtrim}
rta2 trima2 0 {rtrim}
rta3 trima3 0 {rtrim}
rta4 trima4 0 {rtrim}
rta5 trima5 0 {rtrim}
rta6 trima6 trimhigh {rtrim}
rtb0 trimb0 0 {rtrim}
rtb1 trimb1 0 {rtrim}
rtb2 trimb2 0 {rtrim}
rtb3 trimb3 0 {rtrim}
rtb4 trimb4 0 {rtrim}
rtb5 trimb5 0 {rtrim}
rtb6 trimb6 trimhigh {rtrim}

* input: 50 ohm sources terminated at the pins to the common mode, a 1 ps differential step
vincm incm 0 {vcm}
vinp inp_emf 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1p} {vcm+vstep})
vinn inn_emf 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1p} {vcm-vstep})
rinp inp_emf inp 50
rinn inn_emf inn 50
rtinp inp incm 50
rtinn inn incm 50

* the core
xdut inp inn ck ckb tin tprev clra rst rstb ta tb outpa outna outpb outnb
+ trima0 trima1 trima2 trima3 trima4 trima5 trima6 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6
+ vbp vbu en vdd 0 esk_pair

* each output drives a 0.5 pF ADC input
xlpa outpa 0 cap_cmim w=18.1u l=18.1u
xlna outna 0 cap_cmim w=18.1u l=18.1u
xlpb outpb 0 cap_cmim w=18.1u l=18.1u
xlnb outnb 0 cap_cmim w=18.1u l=18.1u

.save v(vdd) v(ck) v(inp_emf) v(inn_emf) v(xdut.sa) v(xdut.sb)
+ v(xdut.xcha.hp) v(xdut.xcha.hn) v(xdut.xchb.hp) v(xdut.xchb.hn)

* The clock stops high 1.5 ns before the step, so that both channels of the pair track.
.tran 20p {tstep+1.2n}

.control
set num_threads=1
run

* name the record's columns
let supply = v(vdd)
let ck = v(ck)
let emf = v(inp_emf) - v(inn_emf)
let sa = v(xdut.sa)
let sb = v(xdut.sb)
let holda = v(xdut.xcha.hp) - v(xdut.xcha.hn)
let holdb = v(xdut.xchb.hp) - v(xdut.xchb.hn)

* write the record for the post script
set wr_singlescale
set wr_vecnames
wrdata core_bw.txt supply ck emf sa sb holda holdb
.endc

.end
