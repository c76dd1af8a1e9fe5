eskewsampler channel testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply = 1.2
.option method=gear reltol=1e-4

.include ../../../build/netlist/esk_sf.spice
.include ../../../build/netlist/esk_tdac.spice
.include ../../../spice/esk_ch.spice

* channel supply and enable
VDD vdd 0 {vsupply}
VEN en 0 {vsupply}

* bias diodes on their own supply
VDDB vddb 0 {vsupply}
IBP vbp 0 6.25u
XMBP vbp vbp vddb vddb sg13_lv_pmos w=4u l=0.5u
IBU vddb vbu 0.4u
XMBU vbu vbu 0 0 sg13_lv_nmos w=0.3u l=4u

* input sources, 50 ohm each, with 50 ohm terminations at the common mode
* The EMF swings twice the pin voltage around 0.25 V. The step pattern holds
* zero, steps to +0.25 V differential before the first sampling edge, and
* turns to -FS while the channel holds.
VEMFP emfp 0 dc 0.25 pwl(0 0.25 1.7n 0.25 1.75n 0.5 29.5n 0.5 29.55n 0)
VEMFN emfn 0 dc 0.25 pwl(0 0.25 1.7n 0.25 1.75n 0 29.5n 0 29.55n 0.5)
RSP emfp inp 50
RSN emfn inn 50
RTP inp cm 50
RTN inn cm 50
VCM cm 0 0.25

* trim code
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 0
VT6 trim6 0 {vsupply}

* switch driver: 40 ps fall, slower rise
* The driver input is low while the channel tracks. S falls at 2 ns and rises at 30 ns.
VDRV drive 0 pwl(0 0 2n 0 2.03n {vsupply} 30n {vsupply} 30.03n 0)
VDDS vdds 0 {vsupply}
XMDN sdrv drive 0 0 sg13_lv_nmos w=5u l=0.13u ng=1
XMDP sdrv drive vdds vdds sg13_lv_pmos w=4u l=0.13u ng=1
VSM sdrv s 0

* channel under test
XCH inp inn s outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbp vbu en vdd 0 esk_ch

* next stage
XCLP outp 0 cap_cmim w=18.1u l=18.1u
XCLN outn 0 cap_cmim w=18.1u l=18.1u

.control
set num_threads=1
let supply = @vdd[dc]
set supply = "$&supply"

* trim codes 0, 1, 63, 64, 126 and 127, inputs at common mode
echo "running trim codes"
alter vemfp dc = 0.25
alter vemfn dc = 0.25
foreach code 0 1 63 64 126 127
  let weight = 1
  foreach pin vt0 vt1 vt2 vt3 vt4 vt5 vt6
    let level = $supply * (floor($code / weight) - 2 * floor($code / (2 * weight)))
    alter $pin dc = $&level
    let weight = 2 * weight
  end
  op
  let vdiff = v(outp) - v(outn)
  set out$code = "$&vdiff"
  echo "code $code: outp - outn = $&vdiff V"
end
let lsb = 1e3 * ($out127 - $out0) / 127
let step_low = 1e3 * ($out1 - $out0)
let step_mid = 1e3 * ($out64 - $out63)
let step_high = 1e3 * ($out127 - $out126)
let step_min = min(min(step_low, step_mid), step_high)
let step_max = max(max(step_low, step_mid), step_high)
let centre = ($out63 + $out64) / 2
let range_neg = 1e3 * ($out0 - centre)
let range_pos = 1e3 * ($out127 - centre)
set trim_lsb_mv = "$&lsb"
set trim_step_min_mv = "$&step_min"
set trim_step_max_mv = "$&step_max"
set trim_range_neg_mv = "$&range_neg"
set trim_range_pos_mv = "$&range_pos"

* code 64 at +FS, the P side at the top of the swing
echo "running +FS operating point, code 64"
alter vt6 dc = $supply
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vemfp dc = 0.5
alter vemfn dc = 0
op
let ron = 1 / @n.xch.xmsp.nsg13_lv_nmos[gds]
let vov = 1e3 * (v(s) - v(inp) - @n.xch.xmsp.nsg13_lv_nmos[vth])
let isf = 1e6 * abs(@n.xch.xsfp.xmsf.nsg13_lv_pmos[ids])
let ics = 1e6 * abs(@n.xch.xsfp.xmcs.nsg13_lv_pmos[ids])
let ich = -1e6 * i(vdd)
let gm = 1e3 * @n.xch.xsfp.xmsf.nsg13_lv_pmos[gm]
let sgate = 1e15 * (@n.xch.xmsp.nsg13_lv_nmos[cgg] + @n.xch.xmsn.nsg13_lv_nmos[cgg])
let vbpload = 1e15 * (@n.xch.xsfp.xmcs.nsg13_lv_pmos[cgg] + @n.xch.xsfn.xmcs.nsg13_lv_pmos[cgg])
let enload = 1e15 * (@n.xch.xsfp.xmpd.nsg13_lv_nmos[cgg] + @n.xch.xsfn.xmpd.nsg13_lv_nmos[cgg] + @n.xch.xdac.xmenp.nsg13_lv_nmos[cgg] + @n.xch.xdac.xmenn.nsg13_lv_nmos[cgg])
let vbuload = 1e15 * (@n.xch.xdac.xmu0.nsg13_lv_nmos[cgg] + @n.xch.xdac.xmu1.nsg13_lv_nmos[cgg] + @n.xch.xdac.xmu2.nsg13_lv_nmos[cgg] + @n.xch.xdac.xmu3.nsg13_lv_nmos[cgg] + @n.xch.xdac.xmu4.nsg13_lv_nmos[cgg] + @n.xch.xdac.xmu5.nsg13_lv_nmos[cgg] + @n.xch.xdac.xmu6.nsg13_lv_nmos[cgg])
set ron_ohm = "$&ron"
set vov_switch_mv = "$&vov"
set isf_ua = "$&isf"
set ics_ua = "$&ics"
set ich_ua = "$&ich"
set gm_sf_ms = "$&gm"
set s_gate_ff = "$&sgate"
set vbp_load_ff = "$&vbpload"
set vbu_load_ff = "$&vbuload"
set en_load_ff = "$&enload"
let trim0_load = 1e15 * (@n.xch.xdac.xmn0.nsg13_lv_nmos[cgg] + @n.xch.xdac.xmp0.nsg13_lv_pmos[cgg])
set trim0_load_ff = "$&trim0_load"
let trim1_load = 1e15 * (@n.xch.xdac.xmn1.nsg13_lv_nmos[cgg] + @n.xch.xdac.xmp1.nsg13_lv_pmos[cgg])
set trim1_load_ff = "$&trim1_load"
let trim2_load = 1e15 * (@n.xch.xdac.xmn2.nsg13_lv_nmos[cgg] + @n.xch.xdac.xmp2.nsg13_lv_pmos[cgg])
set trim2_load_ff = "$&trim2_load"
let trim3_load = 1e15 * (@n.xch.xdac.xmn3.nsg13_lv_nmos[cgg] + @n.xch.xdac.xmp3.nsg13_lv_pmos[cgg])
set trim3_load_ff = "$&trim3_load"
let trim4_load = 1e15 * (@n.xch.xdac.xmn4.nsg13_lv_nmos[cgg] + @n.xch.xdac.xmp4.nsg13_lv_pmos[cgg])
set trim4_load_ff = "$&trim4_load"
let trim5_load = 1e15 * (@n.xch.xdac.xmn5.nsg13_lv_nmos[cgg] + @n.xch.xdac.xmp5.nsg13_lv_pmos[cgg])
set trim5_load_ff = "$&trim5_load"
let trim6_load = 1e15 * (@n.xch.xdac.xmn6.nsg13_lv_nmos[cgg] + @n.xch.xdac.xmp6.nsg13_lv_pmos[cgg])
set trim6_load_ff = "$&trim6_load"

* sampled-node capacitance from the switch time constant at 100 MHz
echo "running ac at +FS, code 64"
alter vemfp ac = 1
ac lin 1 100meg 100meg
let ratio = v(inp) / v(xch.hp)
let csample = 1e15 * imag(ratio) / (2 * pi * 100e6 * $ron_ohm)
let rc = (csample * 1e-3) * ($ron_ohm + 25)
let iin = (v(emfp) - v(inp)) / 50 - (v(inp) - v(cm)) / 50
let cin = 1e15 * imag(iin / v(inp)) / (2 * pi * 100e6)
set csample_ff = "$&csample"
set rc_ps = "$&rc"
set cin_track_ff = "$&cin"

* input load while the channel holds
echo "running ac at +FS in hold"
alter vdrv dc = $supply
ac lin 1 100meg 100meg
let iin = (v(emfp) - v(inp)) / 50 - (v(inp) - v(cm)) / 50
let cin = 1e15 * imag(iin / v(inp)) / (2 * pi * 100e6)
set cin_hold_ff = "$&cin"
alter vdrv dc = 0
alter vemfp ac = 0

* code 127 at +FS: all trim current on the N side, full current in the P follower
echo "running +FS operating point, code 127"
alter vt5 dc = $supply
alter vt4 dc = $supply
alter vt3 dc = $supply
alter vt2 dc = $supply
alter vt1 dc = $supply
alter vt0 dc = $supply
op
let vsg = 1e3 * (v(xch.sp) - v(xch.hp))
let vsd = 1e3 * (v(vdd) - v(xch.sp))
let isfmax = 1e6 * abs(@n.xch.xsfp.xmsf.nsg13_lv_pmos[ids])
set vsg_mv = "$&vsg"
set vsd_cs_min_mv = "$&vsd"
set isf_max_ua = "$&isfmax"

* unit saturation on the N side at its lowest source level
let margin = vector(7)
let margin[0] = @n.xch.xdac.xmu0.nsg13_lv_nmos[vds] - @n.xch.xdac.xmu0.nsg13_lv_nmos[vdss]
let margin[1] = @n.xch.xdac.xmu1.nsg13_lv_nmos[vds] - @n.xch.xdac.xmu1.nsg13_lv_nmos[vdss]
let margin[2] = @n.xch.xdac.xmu2.nsg13_lv_nmos[vds] - @n.xch.xdac.xmu2.nsg13_lv_nmos[vdss]
let margin[3] = @n.xch.xdac.xmu3.nsg13_lv_nmos[vds] - @n.xch.xdac.xmu3.nsg13_lv_nmos[vdss]
let margin[4] = @n.xch.xdac.xmu4.nsg13_lv_nmos[vds] - @n.xch.xdac.xmu4.nsg13_lv_nmos[vdss]
let margin[5] = @n.xch.xdac.xmu5.nsg13_lv_nmos[vds] - @n.xch.xdac.xmu5.nsg13_lv_nmos[vdss]
let margin[6] = @n.xch.xdac.xmu6.nsg13_lv_nmos[vds] - @n.xch.xdac.xmu6.nsg13_lv_nmos[vdss]
let marginmin = 1e3 * vecmin(margin)
let idac = 1e6 * (@n.xch.xdac.xmu0.nsg13_lv_nmos[ids] + @n.xch.xdac.xmu1.nsg13_lv_nmos[ids] + @n.xch.xdac.xmu2.nsg13_lv_nmos[ids] + @n.xch.xdac.xmu3.nsg13_lv_nmos[ids] + @n.xch.xdac.xmu4.nsg13_lv_nmos[ids] + @n.xch.xdac.xmu5.nsg13_lv_nmos[ids] + @n.xch.xdac.xmu6.nsg13_lv_nmos[ids])
set dac_margin_n_mv = "$&marginmin"
set idac_n_ua = "$&idac"

* code 0 at -FS: all trim current through the PMOS steering at the lowest P source level
echo "running -FS operating point, code 0"
alter vt6 dc = 0
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vemfp dc = 0
alter vemfn dc = 0.5
op
let margin = vector(7)
let margin[0] = @n.xch.xdac.xmu0.nsg13_lv_nmos[vds] - @n.xch.xdac.xmu0.nsg13_lv_nmos[vdss]
let margin[1] = @n.xch.xdac.xmu1.nsg13_lv_nmos[vds] - @n.xch.xdac.xmu1.nsg13_lv_nmos[vdss]
let margin[2] = @n.xch.xdac.xmu2.nsg13_lv_nmos[vds] - @n.xch.xdac.xmu2.nsg13_lv_nmos[vdss]
let margin[3] = @n.xch.xdac.xmu3.nsg13_lv_nmos[vds] - @n.xch.xdac.xmu3.nsg13_lv_nmos[vdss]
let margin[4] = @n.xch.xdac.xmu4.nsg13_lv_nmos[vds] - @n.xch.xdac.xmu4.nsg13_lv_nmos[vdss]
let margin[5] = @n.xch.xdac.xmu5.nsg13_lv_nmos[vds] - @n.xch.xdac.xmu5.nsg13_lv_nmos[vdss]
let margin[6] = @n.xch.xdac.xmu6.nsg13_lv_nmos[vds] - @n.xch.xdac.xmu6.nsg13_lv_nmos[vdss]
let marginmin = 1e3 * vecmin(margin)
let idac = 1e6 * (@n.xch.xdac.xmu0.nsg13_lv_nmos[ids] + @n.xch.xdac.xmu1.nsg13_lv_nmos[ids] + @n.xch.xdac.xmu2.nsg13_lv_nmos[ids] + @n.xch.xdac.xmu3.nsg13_lv_nmos[ids] + @n.xch.xdac.xmu4.nsg13_lv_nmos[ids] + @n.xch.xdac.xmu5.nsg13_lv_nmos[ids] + @n.xch.xdac.xmu6.nsg13_lv_nmos[ids])
set dac_margin_p_mv = "$&marginmin"
set idac_p_ua = "$&idac"
alter vemfp dc = 0.5
alter vemfn dc = 0

* power-down
echo "running power-down operating point"
alter ven dc = 0
op
let ipd = -1e9 * i(vdd)
set ipd_na = "$&ipd"
alter ven dc = $supply

* step, settling, droop and slew at code 64
echo "running step transient"
alter vt6 dc = $supply
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vemfp dc = 0.25
alter vemfn dc = 0.25
save v(outp) v(outn) v(s) i(vsm)
tran 20p 40n
let vdiff = v(outp) - v(outn)
meas tran t_sample when v(s) = 0.5 fall = 1
let t_read = t_sample + 5n
meas tran out_read find vdiff at = $&t_read
let t_final = t_sample + 15n
let t_late = t_sample + 25n
meas tran out_final find vdiff at = $&t_final
meas tran out_late find vdiff at = $&t_late
let settle = 1e3 * abs(out_read - out_final)
let droop = 1e6 * (out_late - out_final) / 10
let dout = deriv(v(outn))
meas tran slew_max max dout from = 30n to = 34n
let slew = slew_max * 1e-9
let level_high = 0.9 * $supply
let level_low = 0.1 * $supply
meas tran s_fall_early when v(s) = $&level_high fall = 1
meas tran s_fall_late when v(s) = $&level_low fall = 1
let sfall = 1e12 * (s_fall_late - s_fall_early)
meas tran s_charge integ i(vsm) from = 29.9n to = 31.5n
let sload = 1e15 * s_charge / $supply
set settle_mv = "$&settle"
set droop_uv_per_ns = "$&droop"
set slew_v_per_ns = "$&slew"
set s_fall_ps = "$&sfall"
set s_load_ff = "$&sload"

* figures
echo "figures"
echo "trim_lsb_mv = $trim_lsb_mv"
echo "trim_step_min_mv = $trim_step_min_mv"
echo "trim_step_max_mv = $trim_step_max_mv"
echo "trim_range_neg_mv = $trim_range_neg_mv"
echo "trim_range_pos_mv = $trim_range_pos_mv"
echo "ron_ohm = $ron_ohm"
echo "vov_switch_mv = $vov_switch_mv"
echo "csample_ff = $csample_ff"
echo "rc_ps = $rc_ps"
echo "cin_track_ff = $cin_track_ff"
echo "cin_hold_ff = $cin_hold_ff"
echo "isf_ua = $isf_ua"
echo "ics_ua = $ics_ua"
echo "isf_max_ua = $isf_max_ua"
echo "gm_sf_ms = $gm_sf_ms"
echo "vsg_mv = $vsg_mv"
echo "vsd_cs_min_mv = $vsd_cs_min_mv"
echo "dac_margin_n_mv = $dac_margin_n_mv"
echo "idac_n_ua = $idac_n_ua"
echo "dac_margin_p_mv = $dac_margin_p_mv"
echo "idac_p_ua = $idac_p_ua"
echo "ich_ua = $ich_ua"
echo "ipd_na = $ipd_na"
echo "settle_mv = $settle_mv"
echo "droop_uv_per_ns = $droop_uv_per_ns"
echo "slew_v_per_ns = $slew_v_per_ns"
echo "s_fall_ps = $s_fall_ps"
echo "s_load_ff = $s_load_ff"
echo "s_gate_ff = $s_gate_ff"
echo "vbp_load_ff = $vbp_load_ff"
echo "vbu_load_ff = $vbu_load_ff"
echo "en_load_ff = $en_load_ff"
echo "trim0_load_ff = $trim0_load_ff"
echo "trim1_load_ff = $trim1_load_ff"
echo "trim2_load_ff = $trim2_load_ff"
echo "trim3_load_ff = $trim3_load_ff"
echo "trim4_load_ff = $trim4_load_ff"
echo "trim5_load_ff = $trim5_load_ff"
echo "trim6_load_ff = $trim6_load_ff"
.endc

.end
