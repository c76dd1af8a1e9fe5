Clock receiver testbench

* corner and clock input
.param vsupply=1.2
.param clkcm=0.6 clkamp=0.3
.temp 27
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice

.include ../../../build/netlist/esk_clkrx.spice
.include ../../../build/netlist/esk_bias.spice

* supplies, one for each current counted apart
vrx vddrx 0 {vsupply}
vdd vdd 0 {vsupply}
vlogic vddlogic 0 {vsupply}
vref vref 0 {vsupply}
iref vref iref 2u

* PD from a kit buffer. Its DC value is the active state for the small-signal run.
vpdin pdin 0 dc 0 pwl(0 {vsupply} 10n {vsupply} 10.1n 0)
xpdbuf pdbuf pdin vddlogic 0 sg13g2_buf_4
vpdac pdbuf pd dc 0 ac 0

* 1 GHz clock from 50 ohm sources. The DC values hold CLKP 0.3 V above CLKN.
vclkp clkpe 0 dc {clkcm+clkamp/2} ac 0 sin({clkcm} {clkamp} 1G 0 0 0)
vclkn clkne 0 dc {clkcm-clkamp/2} sin({clkcm} {-clkamp} 1G 0 0 0)
rclkp clkpe clkp 50
rclkn clkne clkn 50

* VBN from the bias, through vvbnac for the input capacitance
xbias iref pdbuf vbp vbu vbnbias en vdd 0 esk_bias
xcen en 0 cparasitic C=1.4p
vvbnac vbnbias vbn dc 0 ac 0

* Load VBP and VBU as in the macro. The tail starts only as fast as the bias,
* and these gates (448 follower units, 1016 DAC units) damp its release kick.
* Their drains step as the channels start.
vload vddload 0 {vsupply}
xloadp drainp vbp vddload vddload sg13_lv_pmos w=1792u l=0.5u ng=448
vdrainp drainp 0 pwl(0 {vsupply} 10.3n {vsupply} 10.8n {vsupply-0.4})
xloadu drainu vbu 0 0 sg13_lv_nmos w=304.8u l=4u ng=1016
vdrainu drainu 0 pwl(0 0 10.3n 0 10.8n 0.6)

xrx clkp clkn vbn pd ck ckb vddrx 0 esk_clkrx

* ring load on each clock phase, wire included
xcck ck 0 cparasitic C=350f
xcckb ckb 0 cparasitic C=350f

.option method=gear reltol=1e-4
.tran 20p 45n

.control
set num_threads=1
save v(pd) v(ck) v(ckb) v(clkp) v(clkn) i(vrx) i(vvbnac) i(vpdac) i(vclkp)

* Run each input common mode. Every figure carries the common mode in mV.
foreach cm 600 800
  echo "clkrx: transient at $cm mV common mode, PD released at 10 ns"
  let cmvolt = $cm/1000
  alterparam clkcm = $&cmvolt
  reset
  run
  let vs = v(pd)[0]
  let half = vs/2
  let lo = 0.1*vs
  let hi = 0.9*vs
  meas tran tpd when v(pd)=half fall=1

  * check power-down with the clock running
  meas tran ckpd max v(ck) from=2n to=10n
  meas tran ckbpd min v(ckb) from=2n to=10n
  meas tran ipdrx avg i(vrx) from=2n to=10n
  let ck_pd_max_mv_$cm = 1e3*ckpd
  let ckb_pd_min_mv_$cm = 1e3*ckbpd
  let rx_pd_current_ua_$cm = -1e6*ipdrx
  print ck_pd_max_mv_$cm ckb_pd_min_mv_$cm rx_pd_current_ua_$cm

  * measure edges, 10 to 90 %, after start-up
  meas tran ckr10 when v(ck)=lo rise=1 td=35n
  meas tran ckr90 when v(ck)=hi rise=1 td=$&ckr10
  meas tran ckf90 when v(ck)=hi fall=1 td=35n
  meas tran ckf10 when v(ck)=lo fall=1 td=$&ckf90
  meas tran ckbr10 when v(ckb)=lo rise=1 td=35n
  meas tran ckbr90 when v(ckb)=hi rise=1 td=$&ckbr10
  meas tran ckbf90 when v(ckb)=hi fall=1 td=35n
  meas tran ckbf10 when v(ckb)=lo fall=1 td=$&ckbf90
  let ck_rise_ps_$cm = 1e12*(ckr90 - ckr10)
  let ck_fall_ps_$cm = 1e12*(ckf10 - ckf90)
  let ckb_rise_ps_$cm = 1e12*(ckbr90 - ckbr10)
  let ckb_fall_ps_$cm = 1e12*(ckbf10 - ckbf90)
  print ck_rise_ps_$cm ck_fall_ps_$cm ckb_rise_ps_$cm ckb_fall_ps_$cm

  * measure delay, duty cycle and CK/CKB crossing skew
  meas tran tclk when v(clkp)=v(clkn) rise=1 td=35n
  meas tran tckr when v(ck)=half rise=1 td=$&tclk
  meas tran tckf when v(ck)=half fall=1 td=$&tckr
  meas tran tckr2 when v(ck)=half rise=1 td=$&tckf
  meas tran tckbf when v(ckb)=half fall=1 td=$&tclk
  meas tran tckbr when v(ckb)=half rise=1 td=$&tckbf
  let ck_delay_ps_$cm = 1e12*(tckr - tclk)
  let ck_duty_pct_$cm = 100*(tckf - tckr)/(tckr2 - tckr)
  let skew_rise_ps_$cm = 1e12*(tckr - tckbf)
  let skew_fall_ps_$cm = 1e12*(tckf - tckbr)
  print ck_delay_ps_$cm ck_duty_pct_$cm skew_rise_ps_$cm skew_fall_ps_$cm

  * measure supply current with the 350 fF loads
  meas tran iactrx avg i(vrx) from=35n to=45n
  let rx_current_ma_$cm = -1e3*iactrx
  let rx_power_mw_$cm = -1e3*iactrx*vs
  print rx_current_ma_$cm rx_power_mw_$cm

  * Start-up ends at the first CK rise (CKB fall) after which every period
  * is 1 ns +-50 ps and every cycle swings past 10 % and 90 % of the supply.
  let tclean = vector(2)
  let phase = 0
  foreach node ck ckb
    if phase = 0
      set edge = rise
    else
      set edge = fall
    end
    let nedge = 30
    let edges = vector(nedge)
    let k = 0
    dowhile k < nedge
      let kk = k + 1
      meas tran tedge when v($node)=half $edge=$&kk
      let edges[k] = tedge
      let k = k + 1
    end
    let tclean[phase] = edges[0]
    let j = nedge - 2
    dowhile j >= 0
      let ta = edges[j]
      let tb = edges[j+1]
      meas tran cyclemax max v($node) from=$&ta to=$&tb
      meas tran cyclemin min v($node) from=$&ta to=$&tb
      let period = tb - ta
      if (abs(period - 1n) > 50p) | (cyclemax < hi) | (cyclemin > lo)
        let tclean[phase] = tb
        let j = -1
      end
      let j = j - 1
    end
    let phase = phase + 1
  end
  let ck_startup_ns_$cm = 1e9*(tclean[0] - tpd)
  let ckb_startup_ns_$cm = 1e9*(tclean[1] - tpd)
  print ck_startup_ns_$cm ckb_startup_ns_$cm
end

echo "clkrx: small signal, active, CLKP held 0.3 V above CLKN"
alter vvbnac ac = 1
op
ac lin 1 10meg 10meg
let vbn_cin_ff = 1e15*abs(imag(i(vvbnac)))/(2*pi*10e6)
print vbn_cin_ff
alter vvbnac ac = 0
alter vpdac ac = 1
ac lin 1 10meg 10meg
let rx_pd_cin_ff = 1e15*abs(imag(i(vpdac)))/(2*pi*10e6)
print rx_pd_cin_ff
alter vpdac ac = 0
alter vclkp ac = 1
ac lin 1 10meg 10meg
let clkp_cin_ff = 1e15*abs(imag(i(vclkp)))/(2*pi*10e6)
print clkp_cin_ff
.endc

.end
