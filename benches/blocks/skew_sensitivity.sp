* skew_sensitivity: sampling instant of one driver cell and its channel against device shifts

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../../build/netlist/esk_drv.spice
.include ../../../build/netlist/esk_clkrx.spice
.include ../../../build/netlist/esk_sf.spice
.include ../../../build/netlist/esk_tdac.spice
.include ../../../spice/esk_ch.spice

.param vsupply = 1.2
.temp 27

* input tone, its zero crossing near the first sample
* The tone has 1.5 cycles in the 4 ns between the two samples, so they see opposite slopes and a
* change of the held offset cancels in their mean.
.param ftone = 375meg
.param tzero = 7.5n

* supplies, power-down off
vdd vdd 0 {vsupply}
vpd pd 0 0
ven en 0 {vsupply}

* bias diodes in place of esk_bias, at the macro's current densities
* VBN carries the 37.5 uA that esk_bias mirrors into its 4 um diode.
vddb vddb 0 {vsupply}
ibp vbp 0 6.25u
xmbp vbp vbp vddb vddb sg13_lv_pmos w=4u l=0.5u
ibu vddb vbu 0.4u
xmbu vbu vbu 0 0 sg13_lv_nmos w=0.3u l=4u
ibn vddb vbn 37.5u
xmbn vbn vbn 0 0 sg13_lv_nmos w=4u l=0.26u

* 1 GHz clock from 50 ohm sources into the receiver
vclkp clkpe 0 sin(0.7 0.3 1G 0 0 0)
vclkn clkne 0 sin(0.7 -0.3 1G 0 0 0)
rclkp clkpe clkp 50
rclkn clkne clkn 50
xrx clkp clkn vbn pd ck ckb vdd 0 esk_clkrx

* the other six cells and the feed tree on each clock phase
xcck ck 0 cparasitic C=320f
xcckb ckb 0 cparasitic C=320f

* token into the previous cell every 4 ns, 0.3 ns after a clock edge
* The first token waits for the receiver, which starts in 2.1 ns at ss_cold. The cell under test
* then samples on the fourth edge after each token, at about 7.4 and 11.4 ns (0.2 ns later at
* ss_cold).
vtok toksrc 0 pulse(0 {vsupply} 3.65n 40p 40p 0.96n 4n)
xtokbuf tokin toksrc vdd 0 sg13g2_buf_1

* previous cell, cell under test and the next cell's load on T
xprev ck ckb tokin tokin 0 0 vdd tprev sprev vdd 0 esk_drv
xlsprev sprev 0 cparasitic C=50f
xwtprev tprev 0 cparasitic C=20f
xdut ck ckb tprev tprev 0 0 vdd tdut s vdd 0 esk_drv
xwtdut tdut 0 cparasitic C=25f

* input from 50 ohm sources with 50 ohm terminations at the common mode
vemfp emfp 0 sin(0.25 0.25 {ftone} 0 0 {-360*ftone*tzero})
vemfn emfn 0 sin(0.25 -0.25 {ftone} 0 0 {-360*ftone*tzero})
rsp emfp inp 50
rsn emfn inn 50
rtp inp cm 50
rtn inn cm 50
vcm cm 0 0.25

* trim code 64
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 0
vt6 trim6 0 {vsupply}

* channel and its next stage
xch inp inn s outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbp vbu en vdd 0 esk_ch
xclp outp 0 cap_cmim w=18.1u l=18.1u
xcln outn 0 cap_cmim w=18.1u l=18.1u

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(ck) v(s) v(vdd) v(xch.hp) v(xch.hn)

* run the nominal cell first
echo "skew_sensitivity: nominal run"
tran 1p 12.2n 0 5p
let vsup = v(vdd)[0]
let half = vsup/2
let top = 0.9*vsup
let bottom = 0.1*vsup
meas tran tck1 when v(ck)=$&half rise=7 > /dev/null
meas tran tck2 when v(ck)=$&half rise=11 > /dev/null
meas tran ts1 when v(s)=$&half fall=1 td=6n > /dev/null
meas tran ts2 when v(s)=$&half fall=1 td=10n > /dev/null
meas tran sfall90 when v(s)=$&top fall=1 td=6n > /dev/null
meas tran sfall10 when v(s)=$&bottom fall=1 td=6n > /dev/null

* read the hold nodes 0.3 ns after each S crossing, and the tracked slope over 40 ps before it
let tread1 = ts1 + 0.3e-9
let tread2 = ts2 + 0.3e-9
let ta1 = ts1 - 80e-12
let tb1 = ts1 - 40e-12
let ta2 = ts2 - 80e-12
let tb2 = ts2 - 40e-12
let vdh = v(xch.hp) - v(xch.hn)
meas tran held1 find vdh at=$&tread1 > /dev/null
meas tran held2 find vdh at=$&tread2 > /dev/null
meas tran va1 find vdh at=$&ta1 > /dev/null
meas tran vb1 find vdh at=$&tb1 > /dev/null
meas tran va2 find vdh at=$&ta2 > /dev/null
meas tran vb2 find vdh at=$&tb2 > /dev/null
let slope1 = (vb1 - va1)/40e-12
let slope2 = (vb2 - va2)/40e-12

* print the nominal edge
let delay_ps = (ts1 - tck1)*1e12
let fall_ps = (sfall10 - sfall90)*1e12
let slope1_mv_ps = slope1*1e-9
let slope2_mv_ps = slope2*1e-9
let held1_mv = held1*1e3
let held2_mv = held2*1e3
echo "delay_ps = $&delay_ps"
echo "fall_ps = $&fall_ps"
echo "slope1_mv_ps = $&slope1_mv_ps"
echo "slope2_mv_ps = $&slope2_mv_ps"
echo "held1_mv = $&held1_mv"
echo "held2_mv = $&held2_mv"

* keep the nominal figures as strings, which outlive the plots
set half = "$&half"
set tread1 = "$&tread1"
set tread2 = "$&tread2"
set t1nom = "$&ts1"
set t2nom = "$&ts2"
set k1nom = "$&tck1"
set k2nom = "$&tck2"
set h1nom = "$&held1"
set h2nom = "$&held2"
set g1 = "$&slope1"
set g2 = "$&slope2"
destroy all

* shift the token flip-flop's devices by the threshold alone
* The flip-flop sets T a clock period ahead of the sampling edge, and in a run at tt with all three
* steps none of its devices moved the instant by more than 0.0003 ps.
foreach device xdut.xmtg1n.nsg13_lv_nmos xdut.xmtg1p.nsg13_lv_pmos xdut.xmtmbn.nsg13_lv_nmos xdut.xmtmbp.nsg13_lv_pmos xdut.xmtmkn.nsg13_lv_nmos xdut.xmtmkp.nsg13_lv_pmos xdut.xmtg2n.nsg13_lv_nmos xdut.xmtg2p.nsg13_lv_pmos xdut.xmtn.nsg13_lv_nmos xdut.xmtp.nsg13_lv_pmos xdut.xmtkn.nsg13_lv_nmos xdut.xmtkp.nsg13_lv_pmos xdut.xmclr.nsg13_lv_nmos
  alter n.$device delvto = 0.01
  tran 1p 12.2n 0 5p
  meas tran ts1 when v(s)=$half fall=1 td=6n > /dev/null
  meas tran ts2 when v(s)=$half fall=1 td=10n > /dev/null
  meas tran tck1 when v(ck)=$half rise=7 > /dev/null
  meas tran tck2 when v(ck)=$half rise=11 > /dev/null
  let vdh = v(xch.hp) - v(xch.hn)
  meas tran held1 find vdh at=$tread1 > /dev/null
  meas tran held2 find vdh at=$tread2 > /dev/null

  * take the instant from the held samples, and the S crossing and the clock for comparison
  let dt_ps = ((held1 - $h1nom)/$g1 + (held2 - $h2nom)/$g2)*0.5e12
  let ds_ps = ((ts1 - $t1nom) + (ts2 - $t2nom))*0.5e12
  let dck_ps = ((tck1 - $k1nom) + (tck2 - $k2nom))*0.5e12
  let doffset_mv = ((held1 - $h1nom) + (held2 - $h2nom))*0.5e3
  echo "shift $device delvto dt_ps $&dt_ps ds_ps $&ds_ps dck_ps $&dck_ps doffset_mv $&doffset_mv"
  alter n.$device delvto = 0
  destroy all
end

* shift every other MOS of the cell and both sampling switches in turn
* Each takes three steps of the kit's mismatch parameters: the threshold up by 10 mV (delvto), the
* drawn length up by 5 nm and the mobility factor up by 1 % (factuo). The names carry the kit's inner
* device, because alter must reach the PSP instance itself.
foreach device xdut.xmnor1.nsg13_lv_nmos xdut.xmnor2.nsg13_lv_nmos xdut.xmnor3.nsg13_lv_pmos xdut.xmnor4.nsg13_lv_pmos xdut.xmnorr.nsg13_lv_nmos xdut.xmnorp.nsg13_lv_pmos xdut.xmtg3n.nsg13_lv_nmos xdut.xmtg3p.nsg13_lv_pmos xdut.xmdmn.nsg13_lv_nmos xdut.xmdmp.nsg13_lv_pmos xdut.xmdmkn.nsg13_lv_nmos xdut.xmdmkp.nsg13_lv_pmos xdut.xmdmr.nsg13_lv_pmos xdut.xmdmrn.nsg13_lv_nmos xdut.xmtg4n.nsg13_lv_nmos xdut.xmtg4p.nsg13_lv_pmos xdut.xmdskn.nsg13_lv_nmos xdut.xmdskp.nsg13_lv_pmos xdut.xman.nsg13_lv_nmos xdut.xmap.nsg13_lv_pmos xdut.xmbn.nsg13_lv_nmos xdut.xmbp.nsg13_lv_pmos xdut.xmbrp.nsg13_lv_pmos xdut.xmbrn.nsg13_lv_nmos xch.xmsp.nsg13_lv_nmos xch.xmsn.nsg13_lv_nmos
  let lnom = @n.{$device}[l]
  set lnom = "$&lnom"
  foreach step 1 2 3
    if $step = 1
      set parameter = delvto
      alter n.$device delvto = 0.01
    end
    if $step = 2
      set parameter = length
      let lnew = $lnom + 5e-9
      alter n.$device l = $&lnew
    end
    if $step = 3
      set parameter = factuo
      alter n.$device factuo = 1.01
    end
    tran 1p 12.2n 0 5p
    meas tran ts1 when v(s)=$half fall=1 td=6n > /dev/null
    meas tran ts2 when v(s)=$half fall=1 td=10n > /dev/null
    meas tran tck1 when v(ck)=$half rise=7 > /dev/null
    meas tran tck2 when v(ck)=$half rise=11 > /dev/null
    let vdh = v(xch.hp) - v(xch.hn)
    meas tran held1 find vdh at=$tread1 > /dev/null
    meas tran held2 find vdh at=$tread2 > /dev/null

    * take the instant from the held samples, and the S crossing and the clock for comparison
    let dt_ps = ((held1 - $h1nom)/$g1 + (held2 - $h2nom)/$g2)*0.5e12
    let ds_ps = ((ts1 - $t1nom) + (ts2 - $t2nom))*0.5e12
    let dck_ps = ((tck1 - $k1nom) + (tck2 - $k2nom))*0.5e12
    let doffset_mv = ((held1 - $h1nom) + (held2 - $h2nom))*0.5e3
    echo "shift $device $parameter dt_ps $&dt_ps ds_ps $&ds_ps dck_ps $&dck_ps doffset_mv $&doffset_mv"
    alter n.$device delvto = 0
    alter n.$device l = $lnom
    alter n.$device factuo = 1
    destroy all
  end
end

* scale each hold capacitor up by 1 %
foreach capacitor xch.xcp.c1 xch.xcn.c1
  alter c.$capacitor scale = 1.01
  tran 1p 12.2n 0 5p
  meas tran ts1 when v(s)=$half fall=1 td=6n > /dev/null
  meas tran ts2 when v(s)=$half fall=1 td=10n > /dev/null
  meas tran tck1 when v(ck)=$half rise=7 > /dev/null
  meas tran tck2 when v(ck)=$half rise=11 > /dev/null
  let vdh = v(xch.hp) - v(xch.hn)
  meas tran held1 find vdh at=$tread1 > /dev/null
  meas tran held2 find vdh at=$tread2 > /dev/null

  * take the instant from the held samples, and the S crossing and the clock for comparison
  let dt_ps = ((held1 - $h1nom)/$g1 + (held2 - $h2nom)/$g2)*0.5e12
  let ds_ps = ((ts1 - $t1nom) + (ts2 - $t2nom))*0.5e12
  let dck_ps = ((tck1 - $k1nom) + (tck2 - $k2nom))*0.5e12
  let doffset_mv = ((held1 - $h1nom) + (held2 - $h2nom))*0.5e3
  echo "shift $capacitor scale dt_ps $&dt_ps ds_ps $&ds_ps dck_ps $&dck_ps doffset_mv $&doffset_mv"
  alter c.$capacitor scale = 1
  destroy all
end
echo "skew_sensitivity: done"
.endc

.end
