eskewsampler channel tone testbench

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

* input tone, 61 cycles in 32 samples, 0.5 Vpp differential at the pins
* Each EMF swings twice the pin voltage because the 50 ohm termination halves it.
.param ftone = 238.28125meg
VEMFP emfp 0 sin(0.25 0.25 {ftone} 0 0 0)
VEMFN emfn 0 sin(0.25 0.25 {ftone} 0 0 180)
RSP emfp inp 50
RSN emfn inn 50
RTP inp cm 50
RTN inn cm 50
VCM cm 0 0.25

* trim code 64
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 0
VT6 trim6 0 {vsupply}

* switch driver: 40 ps fall, slower rise
* S tracks for 2 ns in every 8 ns and falls at 2 ns + 8 k ns.
VDDS vdds 0 {vsupply}
VDRV drive 0 pulse(0 {vsupply} 2n 30p 30p 5.97n 8n)
XMDN s drive 0 0 sg13_lv_nmos w=5u l=0.13u ng=1
XMDP s drive vdds vdds sg13_lv_pmos w=4u l=0.13u ng=1

* channel under test
XCH inp inn s outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbp vbu en vdd 0 esk_ch

* next stage
XCLP outp 0 cap_cmim w=18.1u l=18.1u
XCLN outn 0 cap_cmim w=18.1u l=18.1u

.control
set num_threads=1

* run 34 periods and skip the first two samples
echo "running 272 ns tone transient"
save v(outp) v(outn) v(s) v(xch.hp) v(xch.hn)
tran 25p 272n

* read the held outputs 5.5 ns after each sampling edge
* The 25 ps grid puts the reading of sample k at index 940 + 320 k.
echo "reading 32 held samples"
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
if abs(time[940] - 23.5n) > 1p
  echo "error: reading grid is off"
  quit 1
end
let samples = vector(32)
let k = 0
while k < 32
  let samples[k] = vdiff[940 + 320 * k]
  let k = k + 1
end

* fit offset, gain and delay at the known frequency
* Over 32 coherent samples the sine and cosine terms are orthogonal, so
* the least-squares fit reduces to three averages.
let phase = 2 * pi * 61 / 32 * vector(32)
let offset = mean(samples)
let offsetmv = 1e3 * offset
let a = 2 * mean(samples * sin(phase))
let b = 2 * mean(samples * cos(phase))
let residual = samples - offset - a * sin(phase) - b * cos(phase)
let errmax = 1e3 * vecmax(abs(residual))
let amplitude = 1e3 * sqrt(a * a + b * b)

* spectrum of the 32 samples, tone in bin 3, second harmonic in 6, third in 9
let bin = 1
let spur = 0
let tone = 0
let second = 0
let third = 0
while bin <= 16
  let re = mean(samples * cos(2 * pi * bin / 32 * vector(32)))
  let im = mean(samples * sin(2 * pi * bin / 32 * vector(32)))
  let power = re * re + im * im
  if bin = 6
    let second = power
  end
  if bin = 9
    let third = power
  end
  if bin = 3
    let tone = power
  else
    if power > spur
      let spur = power
    end
  end
  let bin = bin + 1
end
let sfdr = 10 * log10(tone / spur)
let hd2 = 10 * log10(second / tone)
let hd3 = 10 * log10(third / tone)

echo "figures"
echo "hold_error_mv = $&errmax"
echo "held_amplitude_mv = $&amplitude"
echo "held_offset_mv = $&offsetmv"
echo "sfdr_32_db = $&sfdr"
echo "hd2_db = $&hd2"
echo "hd3_db = $&hd3"
.endc

.end
