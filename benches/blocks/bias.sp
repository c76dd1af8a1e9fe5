Bias block testbench

* corner
.param vsupply=1.2
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice

.include ../../../build/netlist/esk_bias.spice
.include ../../../build/netlist/esk_clkrx.spice

* supplies, one for each current counted apart
vdd vdd 0 {vsupply}
vref vref 0 {vsupply}
vrx vddrx 0 {vsupply}
vload vddload 0 {vsupply}
vlogic vddlogic 0 {vsupply}

* reference current from the chip, sunk by the macro
iref vref iref 2u

* PD from a kit buffer. Its DC value is the active state for the small-signal run.
vpdin pdin 0 dc 0 pwl(0 {vsupply} 20n {vsupply} 20.1n 0)
xpdbuf pdbuf pdin vddlogic 0 sg13g2_buf_4
vpdac pdbuf pd dc 0 ac 0

xbias iref pd vbp vbu vbn en vdd 0 esk_bias

* EN load, the power-down switches of 16 DACs (16u/0.5u) and of 16 followers
* (4u/0.13u) with their wire
xcen en 0 cparasitic C=1.4p

* VBN load, the running receiver
vclkp clkpe 0 dc 0.85 sin(0.7 0.3 1G 0 0 0)
vclkn clkne 0 dc 0.55 sin(0.7 -0.3 1G 0 0 0)
rclkp clkpe clkp 50
rclkn clkne clkn 50
xrx clkp clkn vbn pdbuf ck ckb vddrx 0 esk_clkrx
xcck ck 0 cparasitic C=350f
xcckb ckb 0 cparasitic C=350f

* VBP kick from the 16 follower sources (448 units). Their drains sit at VDD
* in power-down and fall to the operating level when the followers start.
xkickp kickp vbp vddload vddload sg13_lv_pmos w=1792u l=0.5u ng=448
vkickp kickp 0 pwl(0 {vsupply} 20.3n {vsupply} 20.8n {vsupply-0.4})

* VBU kick from the 8 trim DACs (1016 units), drains from 0 V to 0.6 V
xkicku kicku vbu 0 0 sg13_lv_nmos w=304.8u l=4u ng=1016
vkicku kicku 0 pwl(0 0 20.3n 0 20.8n 0.6)

* convention probes, one unit each at its operating drain voltage
xunitp unitp vbp vddload vddload sg13_lv_pmos w=4u l=0.5u
vunitp unitp 0 {vsupply-0.4}
xunitu unitu vbu 0 0 sg13_lv_nmos w=0.3u l=4u
vunitu unitu 0 0.6
xunitn unitn vbn 0 0 sg13_lv_nmos w=4u l=0.26u
vunitn unitn 0 0.2

.tran 50p 140n

.control
set num_threads=1
option method=gear reltol=1e-4
save v(pd) v(en) v(vbp) v(vbu) v(vbn) i(vdd) i(vref) i(vunitp) i(vunitu) i(vunitn) i(vpdac)

echo "bias: transient, PD released at 20 ns"
run
let vs = v(pd)[0]
let half = vs/2
meas tran tpd when v(pd)=half fall=1

* power-down and active currents
meas tran ipdv avg i(vdd) from=10n to=19.5n
meas tran ipdr avg i(vref) from=10n to=19.5n
meas tran iactv avg i(vdd) from=130n to=140n
let ipd_bias_ua = -1e6*(ipdv + ipdr)
let iact_bias_ua = -1e6*iactv
let bias_power_mw = -1e3*iactv*vs
print ipd_bias_ua iact_bias_ua bias_power_mw

* bias voltages and unit currents, power-down and active
meas tran vbp_pd_v find v(vbp) at=19.5n
meas tran vbu_pd_v find v(vbu) at=19.5n
meas tran unitp_pd find i(vunitp) at=19.5n
meas tran unitu_pd find i(vunitu) at=19.5n
let nlast = length(v(vbp)) - 1
let vbp_v = v(vbp)[nlast]
let vbu_v = v(vbu)[nlast]
let vbn_v = v(vbn)[nlast]
let unitp_ua = 1e6*i(vunitp)[nlast]
let unitp_pd_ua = 1e6*unitp_pd
let unitu_na = -1e9*i(vunitu)[nlast]
let unitu_pd_na = -1e9*unitu_pd
let unitn_ua = -1e6*i(vunitn)[nlast]
print vbp_v vbu_v vbn_v unitp_ua unitp_pd_ua unitu_na unitu_pd_na unitn_ua

* settling after PD falls, against the value 120 ns later
let errp = abs(v(vbp) - vbp_v)
let erru = abs(v(vbu) - vbu_v)
meas tran tsetp when errp=2m cross=last
meas tran tsetu when erru=2m cross=last
meas tran kickp max errp from=20n to=140n
meas tran kicku max erru from=20n to=140n
let t15 = tpd + 15n
meas tran errp15 find errp at=$&t15
meas tran erru15 find erru at=$&t15
let vbp_settle_ns = 1e9*(tsetp - tpd)
let vbu_settle_ns = 1e9*(tsetu - tpd)
let vbp_err15_mv = 1e3*errp15
let vbu_err15_mv = 1e3*erru15
let vbp_kick_mv = 1e3*kickp
let vbu_kick_mv = 1e3*kicku
print vbp_settle_ns vbu_settle_ns vbp_err15_mv vbu_err15_mv vbp_kick_mv vbu_kick_mv

* EN drive into 1.4 pF
let lo = 0.1*vs
let hi = 0.9*vs
meas tran ten when v(en)=half rise=1
meas tran tenlo when v(en)=lo rise=1
meas tran tenhi when v(en)=hi rise=1
let en_delay_ps = 1e12*(ten - tpd)
let en_rise_ps = 1e12*(tenhi - tenlo)
print en_delay_ps en_rise_ps

echo "bias: PD input capacitance, active"
alter vpdac ac = 1
op
ac lin 1 10meg 10meg
let bias_pd_cin_ff = 1e15*abs(imag(i(vpdac)))/(2*pi*10e6)
print bias_pd_cin_ff
.endc

.end
