* ring_static: clear and stopped-clock hold of the ring cell

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../../build/netlist/esk_drv.spice

.param supply=1.2
.temp 27

vdd VDD 0 {supply}

* stop the clock high in cell A, holding the token, and assert the clear at 1 ns
vclrsrc CLRS 0 PWL(0 0 1n 0 1.05n {supply})
rclr CLRS TCLRA 50
vcka CKA 0 {supply}
vckba CKBA 0 0
vrstb RSTB 0 {supply}
xcella CKA CKBA 0 0 TCLRA 0 RSTB TA SA VDD 0 esk_drv
xlsa SA 0 cparasitic C=100f

* run cell B at 1 GHz with the clear held and the token input high
vtclrb TCLRB 0 {supply}
vtinb TINB 0 {supply}
vck CKS 0 PULSE(0 {supply} 1n 40p 40p 460p 1n)
vckb CKBS 0 PULSE({supply} 0 1n 40p 40p 460p 1n)
rck CKS CKR 50
rckb CKBS CKBR 50
xcellb CKR CKBR TINB 0 TCLRB 0 RSTB TB SB VDD 0 esk_drv
xlsb SB 0 cparasitic C=100f

* stop the clock high in cell C and low in cell D, latches set for S high by .nodeset
vckc CKC 0 {supply}
vckbc CKBC 0 0
xcellc CKC CKBC 0 0 0 0 RSTB TC SC VDD 0 esk_drv
xlsc SC 0 cparasitic C=100f
vckd CKD 0 0
vckbd CKBD 0 {supply}
xcelld CKD CKBD 0 0 0 0 RSTB TD SD VDD 0 esk_drv
xlsd SD 0 cparasitic C=100f
.nodeset v(xcellc.dmb)=0 v(xcellc.dm)={supply} v(xcellc.ds)={supply} v(xcellc.sb)=0 v(sc)={supply}
.nodeset v(xcellc.tm)={supply} v(xcellc.tmb)=0 v(xcellc.tsb)=0 v(tc)={supply}
.nodeset v(xcelld.ds)={supply} v(xcelld.sb)=0 v(sd)={supply} v(xcelld.tsb)=0 v(td)={supply}

* start cell A with the token and cell B without it
.ic v(ta)={supply} v(xcella.tsb)=0 v(xcella.tm)={supply} v(xcella.tmb)=0 v(tb)=0 v(xcellb.tsb)={supply}

.option method=gear reltol=1e-4

.control
set num_threads=1
echo "ring_static: transient to 12 ns"
tran 20p 12n
let vsup = v(vdd)[0]
let half = vsup/2

* time the clear in cell A
meas tran tclrrise when v(tclra)=$&half rise=1 > /dev/null
let tx = 20e-9
meas tran tx when v(ta)=$&half fall=1 > /dev/null
let clear_ns = (tx - tclrrise)*1e9
echo "clear_ns = $&clear_ns"

* check that cell B follows its clock and keeps its token output low
meas tran tbmax max v(tb) from=2n to=12n > /dev/null
let clocked_t_mv = tbmax*1e3
echo "clocked_t_mv = $&clocked_t_mv"

* check that cells C and D keep S and T high with the clock stopped
meas tran scmin min v(sc) from=0 to=12n > /dev/null
meas tran sdmin min v(sd) from=0 to=12n > /dev/null
meas tran tcmin min v(tc) from=0 to=12n > /dev/null
meas tran tdmin min v(td) from=0 to=12n > /dev/null
let hold_ckhigh_mv = (vsup - min(scmin, tcmin))*1e3
let hold_cklow_mv = (vsup - min(sdmin, tdmin))*1e3
echo "hold_ckhigh_mv = $&hold_ckhigh_mv"
echo "hold_cklow_mv = $&hold_cklow_mv"
.endc

.end
