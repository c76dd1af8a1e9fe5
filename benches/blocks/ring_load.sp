* ring_load: input capacitance of one ring cell, the token repair and the reset release

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../../build/netlist/esk_drv.spice
.include ../../../build/netlist/esk_tokfix.spice
.include ../../../spice/esk_rstsync.spice

.param supply=1.2
.temp 27

vdd VDD 0 {supply}

* step each input in turn through 50 ohm with a 40 ps ramp, CK low while TIN moves
vck CKS 0 PWL(0 0 1n 0 1.04n {supply} 2n {supply} 2.04n 0)
vckb CKBS 0 PWL(0 {supply} 1n {supply} 1.04n 0 2n 0 2.04n {supply})
vtin TINS 0 PWL(0 0 2.5n 0 2.54n {supply})
vtprev TPREVS 0 PWL(0 0 3n 0 3.04n {supply})
vrst RSTS 0 PWL(0 0 3.5n 0 3.54n {supply})
vrstb RSTB 0 {supply}
vtclr TCLRS 0 PWL(0 0 4.5n 0 4.54n {supply})
rck CKS CK 50
rckb CKBS CKB 50
rtin TINS TIN 50
rtprev TPREVS TPREV 50
rrst RSTS RST 50
rtclr TCLRS TCLR 50
xdrv CK CKB TIN TPREV TCLR RST RSTB T S VDD 0 esk_drv
xls S 0 cparasitic C=100f

* step the token repair input T0 and the reset release clock pin
vt0 T0S 0 PWL(0 0 1n 0 1.04n {supply})
rt0 T0S T0 50
xtokfix T0 0 0 0 0 0 0 0 RSTB TIN0 VDD 0 esk_tokfix
vpd PD 0 0
vrck RCKS 0 PWL(0 0 1n 0 1.04n {supply} 2n {supply} 2.04n 0)
rrck RCKS RCK 50
xrstsync RCK PD RSTOUT RSTBOUT VDD 0 esk_rstsync

.option method=gear reltol=1e-4

.control
set num_threads=1
echo "ring_load: transient to 5 ns"
tran 10p 5n

* divide the charge drawn on each rising edge by the supply
let vsup = v(vdd)[0]
meas tran qck integ i(vck) from=0.95n to=1.6n > /dev/null
meas tran qckb integ i(vckb) from=1.95n to=2.6n > /dev/null
meas tran qtin integ i(vtin) from=2.45n to=2.95n > /dev/null
meas tran qtprev integ i(vtprev) from=2.95n to=3.45n > /dev/null
meas tran qrst integ i(vrst) from=3.45n to=3.95n > /dev/null
meas tran qtclr integ i(vtclr) from=4.45n to=4.95n > /dev/null
meas tran qt0 integ i(vt0) from=0.95n to=1.6n > /dev/null
meas tran qrck integ i(vrck) from=0.95n to=1.6n > /dev/null
let c_ck_ff = -qck/vsup*1e15
let c_ckb_ff = -qckb/vsup*1e15
let c_tin_ff = -qtin/vsup*1e15
let c_tprev_ff = -qtprev/vsup*1e15
let c_rst_ff = -qrst/vsup*1e15
let c_tclr_ff = -qtclr/vsup*1e15
let c_tokfix_t_ff = -qt0/vsup*1e15
let c_rstsync_ck_ff = -qrck/vsup*1e15
* report the input capacitance
echo "c_ck_ff = $&c_ck_ff"
echo "c_ckb_ff = $&c_ckb_ff"
echo "c_tin_ff = $&c_tin_ff"
echo "c_tprev_ff = $&c_tprev_ff"
echo "c_rst_ff = $&c_rst_ff"
echo "c_tclr_ff = $&c_tclr_ff"
echo "c_tokfix_t_ff = $&c_tokfix_t_ff"
echo "c_rstsync_ck_ff = $&c_rstsync_ck_ff"
.endc

.end
