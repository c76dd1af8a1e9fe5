eskewsampler drawn core offset testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply = 1.2
.option trtol=1

* The schematic core runs in the same bench with the include below on build/core/esk_pair.spice and
* extracted set to 0, which picks the hold nodes' schematic names.
.param extracted = 1
.include ../../../build/core/esk_pair.merged.spice
.include ../../../build/netlist/esk_bias.spice

.param vdd = vsupply
.param tpd=5n tclk=1n tedge=40p rdrive=100 rtrim=10k vcm=0.25 turns=6
.csparam tpd={tpd} turns={turns}

* supply, reference and power-down
vdd vdd 0 {vdd}
iiref vdd iref 2u
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+50p} 0)
rpd pd_src pd {rdrive}
xbias iref pd vbp vbu vbn en vdd 0 esk_bias

* clock as the receiver's inverters give it, rising at tpd plus whole periods
vck ck_src 0 pulse({vdd} 0 {tpd+0.5n} {tedge} {tedge} {tclk/2-tedge} {tclk})
vckb ckb_src 0 pulse(0 {vdd} {tpd+0.5n} {tedge} {tedge} {tclk/2-tedge} {tclk})
rck ck_src ck {rdrive}
rckb ckb_src ckb {rdrive}

* ring released with power-down
vrst rst_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+50p} 0)
vrstb rstb_src 0 pwl(0 0 {tpd} 0 {tpd+50p} {vdd})
rrst rst_src rst {rdrive}
rrstb rstb_src rstb {rdrive}

* Feed the token of the cell before the pair once a turn, as its flip-flop gives it. TPREV is the
* same net in the ring, so channel A samples at tpd + 5 ns and channel B a period later.
vtin tin_src 0 pulse(0 {vdd} {tpd+2.1n} {tedge} {tedge} {tclk-tedge} {8*tclk})
rtin tin_src tin {rdrive}
rtprev tin tprev 1
rclra clra rst 1

* trim code 64 in both channels, as the trim's first read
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

* Short the inputs at the common mode through 100 ohm a side. In the macro the four pairs share the
* pins' 25 ohm, and every pair's clock feeds couple into the inputs at the same edges.
vincm incm 0 {vcm}
rinp incm inp 100
rinn incm inn 100

* the core
xdut inp inn ck ckb tin tprev clra rst rstb ta tb outpa outna outpb outnb
+ trima0 trima1 trima2 trima3 trima4 trima5 trima6 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6
+ vbp vbu en vdd 0 esk_pair

* each output drives a 0.5 pF ADC input
xlpa outpa 0 cap_cmim w=18.1u l=18.1u
xlna outna 0 cap_cmim w=18.1u l=18.1u
xlpb outpb 0 cap_cmim w=18.1u l=18.1u
xlnb outnb 0 cap_cmim w=18.1u l=18.1u

* differential outputs and hold nodes
eouta outa 0 outpa outna 1
eoutb outb 0 outpb outnb 1
.if (extracted == 1)
eholda holda 0 xdut.xcha_hp xdut.xcha_hn 1
eholdb holdb 0 xdut.xchb_hp xdut.xchb_hn 1
.else
eholda holda 0 xdut.xcha.hp xdut.xcha.hn 1
eholdb holdb 0 xdut.xchb.hp xdut.xchb.hn 1
.endif

.save v(outa) v(outb) v(holda) v(holdb) v(inp) v(inn)
.tran 50p {tpd+6n+turns*8n}

.control
set num_threads=1
run
rusage all

* read each turn 5.5 ns after the sampling edges of channels A and B
let turn = 1
while turn < turns
  let reada = tpd + 10.5n + turn * 8n
  let readb = reada + 1n
  meas tran helda find v(holda) at=$&reada
  meas tran outputa find v(outa) at=$&reada
  meas tran heldb find v(holdb) at=$&readb
  meas tran outputb find v(outb) at=$&readb
  echo turn $&turn: A held $&helda V, output $&outputa V; B held $&heldb V, output $&outputb V
  let turn = turn + 1
end

* report the last turn and the input kick at the sampling edges
let offset_a_mv = outputa * 1000
let offset_b_mv = outputb * 1000
let held_a_mv = helda * 1000
let held_b_mv = heldb * 1000
let kick = v(inp) - v(inn)
meas tran kickmax max kick from=$&reada to=$&readb
meas tran kickmin min kick from=$&reada to=$&readb
let input_kick_mv = (kickmax - kickmin) * 1000
print offset_a_mv
print offset_b_mv
print held_a_mv
print held_b_mv
print input_kick_mv
.endc

.end
