eskewsampler trim codes at both ends of the input swing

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
* The EMF swings twice the pin voltage around 0.25 V.
VEMFP emfp 0 dc 0.25
VEMFN emfn 0 dc 0.25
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

* switch driver, held in track
VDRV drive 0 0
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
let lsb_min = 1e3
let lsb_max = 0
let step_min = 1e3
let range_min = 1e3

* codes 0, 1, 63, 64, 126 and 127 at +FS (side 1) and -FS (side -1), so each input visits 0.125 and 0.375 V
foreach side 1 -1
  let emfp = 0.25 + 0.25 * $side
  let emfn = 0.25 - 0.25 * $side
  alter vemfp dc = $&emfp
  alter vemfn dc = $&emfn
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
    echo "side $side full scale, code $code: outp - outn = $&vdiff V"
  end

  * LSB, end steps and range about mid code
  let lsb = 1e3 * ($out127 - $out0) / 127
  let step_low = 1e3 * ($out1 - $out0)
  let step_mid = 1e3 * ($out64 - $out63)
  let step_high = 1e3 * ($out127 - $out126)
  let centre = ($out63 + $out64) / 2
  let range_neg = 1e3 * (centre - $out0)
  let range_pos = 1e3 * ($out127 - centre)
  echo "side $side full scale: lsb $&lsb mV, steps $&step_low $&step_mid $&step_high mV, range -$&range_neg +$&range_pos mV"
  let lsb_min = min(lsb_min, lsb)
  let lsb_max = max(lsb_max, lsb)
  let step_min = min(step_min, min(step_low, min(step_mid, step_high)))
  let range_min = min(range_min, min(range_neg, range_pos))
end

echo "lsb_min_mv = $&lsb_min"
echo "lsb_max_mv = $&lsb_max"
echo "step_min_mv = $&step_min"
echo "range_min_mv = $&range_min"
.endc

.end
