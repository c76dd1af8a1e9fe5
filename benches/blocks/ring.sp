* ring: eight esk_drv cells with esk_tokfix and esk_rstsync

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../../build/netlist/esk_drv.spice
.include ../../../build/netlist/esk_tokfix.spice
.include ../../../spice/esk_rstsync.spice

.param supply=1.2
.temp 27

* supply the ring alone, so its current is the ring power
vdd VDD 0 {supply}

* release power-down at 5 ns and assert it again at 40.3 ns, mid-cycle
vpd PDSRC 0 PWL(0 {supply} 5n {supply} 5.05n 0 40.3n 0 40.35n {supply})
rpd PDSRC PD 50

* drive a 1 GHz clock from 50 ohm sources with 40 ps ramps, CK high outside 6 to 41 ns as in power-down
vck CKS 0 PULSE({supply} 0 6n 40p 40p 460p 1n 35)
vckb CKBS 0 PULSE(0 {supply} 6n 40p 40p 460p 1n 35)
rck CKS CK 50
rckb CKBS CKB 50
xwck CK 0 cparasitic C=100f
xwckb CKB 0 cparasitic C=100f

* hold and repair the ring
xrstsync CK PD RST RSTB VDD 0 esk_rstsync
xtokfix T0 T1 T2 T3 T4 T5 T6 T7 RSTB TIN0 VDD 0 esk_tokfix
xwrst RST 0 cparasitic C=30f

* load each T with its wire: the drawn pair's extraction (TA 51 fF, TB 30 fF) and the top level's
* estimate to the token repair at the macro's centre, and from pair 3 back to pair 0 on T7
xwt0 T0 0 cparasitic C=77f
xwt1 T1 0 cparasitic C=44f
xwt2 T2 0 cparasitic C=63f
xwt3 T3 0 cparasitic C=31f
xwt4 T4 0 cparasitic C=53f
xwt5 T5 0 cparasitic C=44f
xwt6 T6 0 cparasitic C=66f
xwt7 T7 0 cparasitic C=74f

* wire the ring as in the macro
xdrv0 CK CKB TIN0 T7 PD RST RSTB T0 S0 VDD 0 esk_drv
xdrv1 CK CKB T0 T0 RST RST RSTB T1 S1 VDD 0 esk_drv
xdrv2 CK CKB T1 T1 RST RST RSTB T2 S2 VDD 0 esk_drv
xdrv3 CK CKB T2 T2 RST RST RSTB T3 S3 VDD 0 esk_drv
xdrv4 CK CKB T3 T3 RST RST RSTB T4 S4 VDD 0 esk_drv
xdrv5 CK CKB T4 T4 RST RST RSTB T5 S5 VDD 0 esk_drv
xdrv6 CK CKB T5 T5 RST RST RSTB T6 S6 VDD 0 esk_drv
xdrv7 CK CKB T6 T6 RST RST RSTB T7 S7 VDD 0 esk_drv

* load each S like its channel: two 10 um switch gates and the S wire, 47 fF in the channel testbench
xls0 S0 0 cparasitic C=50f
xls1 S1 0 cparasitic C=50f
xls2 S2 0 cparasitic C=50f
xls3 S3 0 cparasitic C=50f
xls4 S4 0 cparasitic C=50f
xls5 S5 0 cparasitic C=50f
xls6 S6 0 cparasitic C=50f
xls7 S7 0 cparasitic C=50f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(pd) v(ck) v(rst) v(tin0) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) i(vdd)
echo "ring: transient to 56 ns"
tran 20p 56n

* take thresholds from the supply
let vsup = v(vdd)[0]
let half = vsup/2
let top = 0.9*vsup
let bottom = 0.1*vsup
* end the checks before the second power-down
let tend = 40e-9

* find the clock edges
let tck = vector(64)
let nedge = 0
let tx = 0
while tx + 1.2e-9 lt tend
  let count = nedge + 1
  meas tran tx when v(ck)=$&half rise=$&count > /dev/null
  let tck[nedge] = tx
  let nedge = nedge + 1
end
echo "ring: $&nedge clock edges"
meas tran ckbottom when v(ck)=$&bottom rise=10 > /dev/null
meas tran cktop when v(ck)=$&top rise=10 > /dev/null
let ck_rise_ps = (cktop - ckbottom)*1e12
echo "ck_rise_ps = $&ck_rise_ps"

* count edges from PD falling to RST falling
meas tran tpd when v(pd)=$&half fall=1 > /dev/null
meas tran trel when v(rst)=$&half fall=1 > /dev/null
let release_edges = 0
let lastck = 0
let i = 0
while i lt nedge
  let tc = tck[i]
  if tc gt tpd
    if tc lt trel
      let release_edges = release_edges + 1
      let lastck = tc
    end
  end
  let i = i + 1
end
let rst_delay_ps = (trel - lastck)*1e12
echo "release_edges = $&release_edges"
echo "rst_delay_ps = $&rst_delay_ps"

* classify every S at every edge after release
let delay_ps = 0
let fall_ps = 0
let bbm_ps = 1e6
let s_dip_mv = 0
let s_pulses = 0
let onehot_errors = 0
let tin0_ps = 0
let edges = 0
let i = 0
while i lt nedge
  let tc = tck[i]
  let tbefore = tc - 0.05e-9
  let tafter = tc + 0.7e-9
  let twin = tc - 0.1e-9
  if tc gt trel
  if tafter lt tend
    let edges = edges + 1

    * time the token repair output when it moves on this edge
    let tearly = tc + 0.02e-9
    meas tran tinb find v(tin0) at=$&tearly > /dev/null
    meas tran tina find v(tin0) at=$&tafter > /dev/null
    if tinb lt half
      if tina gt half
        meas tran ttin when v(tin0)=$&half rise=1 td=$&tc > /dev/null
        let tin0_ps = max(tin0_ps, (ttin - tc)*1e12)
      end
    else
      if tina lt half
        meas tran ttin when v(tin0)=$&half fall=1 td=$&tc > /dev/null
        let tin0_ps = max(tin0_ps, (ttin - tc)*1e12)
      end
    end

    * sort each S into falling, rising or tracking through this edge
    let nhigh = 0
    let nfall = 0
    let nrise = 0
    let kfall = -1
    let krise = -1
    let k = 0
    while k lt 8
      meas tran lb find v(s$&k) at=$&tbefore > /dev/null
      meas tran la find v(s$&k) at=$&tafter > /dev/null
      if la gt half
        let nhigh = nhigh + 1
      end
      if lb gt half
        if la lt half
          let nfall = nfall + 1
          let kfall = k
          meas tran t50 when v(s$&k)=$&half fall=1 td=$&twin > /dev/null
          meas tran t90 when v(s$&k)=$&top fall=1 td=$&twin > /dev/null
          meas tran t10 when v(s$&k)=$&bottom fall=1 td=$&twin > /dev/null
          meas tran tf05 when v(s$&k)=0.5 fall=1 td=$&twin > /dev/null
          let delay_ps = max(delay_ps, (t50 - tc)*1e12)
          let fall_ps = max(fall_ps, (t10 - t90)*1e12)
        else
          meas tran vmin min v(s$&k) from=$&tbefore to=$&tafter > /dev/null
          let s_dip_mv = max(s_dip_mv, (vsup - vmin)*1e3)
        end
      else
        if la gt half
          let nrise = nrise + 1
          let krise = k
          let s_pulses = s_pulses + 1
          meas tran tr05 when v(s$&k)=0.5 rise=1 td=$&twin > /dev/null
        end
      end
      let k = k + 1
    end

    * check two S high after every edge, one falling and the one two cells on rising
    if nhigh ne 2
      let onehot_errors = onehot_errors + 1
    end
    if edges gt 1
      let pair_ok = 0
      if nfall eq 1
        if nrise eq 1
          if krise eq (kfall + 2) % 8
            let pair_ok = 1
            let bbm_ps = min(bbm_ps, (tr05 - tf05)*1e12)
          end
        end
      end
      if pair_ok eq 0
        let onehot_errors = onehot_errors + 1
      end
    end
  end
  end
  let i = i + 1
end
echo "ring: $&edges edges checked after release"

* find the first channel to sample after release
let first_sample = -1
let tfirst = tend
let k = 0
while k lt 8
  let tx = tend
  meas tran tx when v(s$&k)=$&half fall=1 td=$&trel > /dev/null
  if tx lt tfirst
    let tfirst = tx
    let first_sample = k
  end
  let k = k + 1
end
echo "first_sample = $&first_sample"

* count S rises between the release and the next clock edge, which must be none
let tnext = tend
let i = 0
while i lt nedge
  if tck[i] gt trel
    let tnext = min(tnext, tck[i])
  end
  let i = i + 1
end
let release_rises = 0
let k = 0
while k lt 8
  meas tran smax max v(s$&k) from=$&trel to=$&tnext > /dev/null
  if smax gt half
    let release_rises = release_rises + 1
  end
  let k = k + 1
end
echo "release_rises = $&release_rises"

* time channel 0's first track after the release: one clock period
meas tran s0up when v(s0)=$&half rise=1 td=$&trel > /dev/null
meas tran s0down when v(s0)=$&half fall=1 td=$&s0up > /dev/null
let s0_first_track_ps = (s0down - s0up)*1e12
echo "s0_first_track_ps = $&s0_first_track_ps"

* time the next track, two periods, for comparison
meas tran s0up2 when v(s0)=$&half rise=1 td=$&s0down > /dev/null
meas tran s0down2 when v(s0)=$&half fall=1 td=$&s0up2 > /dev/null
let s0_second_track_ps = (s0down2 - s0up2)*1e12
echo "s0_second_track_ps = $&s0_second_track_ps"

* report the edge figures
echo "tin0_ps = $&tin0_ps"
echo "delay_ps = $&delay_ps"
echo "fall_ps = $&fall_ps"
echo "bbm_ps = $&bbm_ps"
echo "s_dip_mv = $&s_dip_mv"
echo "s_pulses = $&s_pulses"
echo "onehot_errors = $&onehot_errors"

* average the supply in power-down, at start and 12 ns after the second power-down
meas tran ipd avg i(vdd) from=1n to=4.5n > /dev/null
let ipd_na = -ipd*1e9
echo "ipd_na = $&ipd_na"
meas tran ipdagain avg i(vdd) from=52n to=56n > /dev/null
let ipd_again_na = -ipdagain*1e9
echo "ipd_again_na = $&ipd_again_na"

* check every S low 4.7 ns after the second power-down
let s_high_in_pd = 0
let k = 0
while k lt 8
  meas tran smax max v(s$&k) from=45n to=56n > /dev/null
  if smax gt 0.1*vsup
    let s_high_in_pd = s_high_in_pd + 1
  end
  let k = k + 1
end
echo "s_high_in_pd = $&s_high_in_pd"

* average the supply over two turns
meas tran iring avg i(vdd) from=24n to=40n > /dev/null
let power_uw = -iring*vsup*1e6
echo "power_uw = $&power_uw"
.endc

.end
