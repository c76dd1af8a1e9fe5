* ring_recover: token repair from an empty and a two-hot ring

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../../build/netlist/esk_drv.spice
.include ../../../build/netlist/esk_tokfix.spice

.param supply=1.2
.temp 27

vdd VDD 0 {supply}

* hold RST low from a kit tie cell: both rings run free
xtie RST VDD 0 sg13g2_tielo
xtieb RSTB VDD 0 sg13g2_tiehi

* drive a 1 GHz clock from 50 ohm sources with 40 ps ramps, first rising edge near 1 ns
vck CKS 0 PULSE(0 {supply} 1n 40p 40p 460p 1n)
vckb CKBS 0 PULSE({supply} 0 1n 40p 40p 460p 1n)
rck CKS CK 50
rckb CKBS CKB 50
xwck CK 0 cparasitic C=100f
xwckb CKB 0 cparasitic C=100f

* start ring A empty, every switch open
xatokfix aT0 aT1 aT2 aT3 aT4 aT5 aT6 aT7 RSTB aTIN0 VDD 0 esk_tokfix
xadrv0 CK CKB aTIN0 aT7 0 RST RSTB aT0 aS0 VDD 0 esk_drv
xadrv1 CK CKB aT0 aT0 RST RST RSTB aT1 aS1 VDD 0 esk_drv
xadrv2 CK CKB aT1 aT1 RST RST RSTB aT2 aS2 VDD 0 esk_drv
xadrv3 CK CKB aT2 aT2 RST RST RSTB aT3 aS3 VDD 0 esk_drv
xadrv4 CK CKB aT3 aT3 RST RST RSTB aT4 aS4 VDD 0 esk_drv
xadrv5 CK CKB aT4 aT4 RST RST RSTB aT5 aS5 VDD 0 esk_drv
xadrv6 CK CKB aT5 aT5 RST RST RSTB aT6 aS6 VDD 0 esk_drv
xadrv7 CK CKB aT6 aT6 RST RST RSTB aT7 aS7 VDD 0 esk_drv
xawt0 aT0 0 cparasitic C=20f
xawt1 aT1 0 cparasitic C=20f
xawt2 aT2 0 cparasitic C=20f
xawt3 aT3 0 cparasitic C=20f
xawt4 aT4 0 cparasitic C=20f
xawt5 aT5 0 cparasitic C=20f
xawt6 aT6 0 cparasitic C=20f
xawt7 aT7 0 cparasitic C=20f
xals0 aS0 0 cparasitic C=100f
xals1 aS1 0 cparasitic C=100f
xals2 aS2 0 cparasitic C=100f
xals3 aS3 0 cparasitic C=100f
xals4 aS4 0 cparasitic C=100f
xals5 aS5 0 cparasitic C=100f
xals6 aS6 0 cparasitic C=100f
xals7 aS7 0 cparasitic C=100f
.ic v(at0)=0 v(xadrv0.tsb)={supply} v(xadrv0.ds)=0 v(xadrv0.sb)={supply} v(as0)=0
.ic v(at1)=0 v(xadrv1.tsb)={supply} v(xadrv1.ds)=0 v(xadrv1.sb)={supply} v(as1)=0
.ic v(at2)=0 v(xadrv2.tsb)={supply} v(xadrv2.ds)=0 v(xadrv2.sb)={supply} v(as2)=0
.ic v(at3)=0 v(xadrv3.tsb)={supply} v(xadrv3.ds)=0 v(xadrv3.sb)={supply} v(as3)=0
.ic v(at4)=0 v(xadrv4.tsb)={supply} v(xadrv4.ds)=0 v(xadrv4.sb)={supply} v(as4)=0
.ic v(at5)=0 v(xadrv5.tsb)={supply} v(xadrv5.ds)=0 v(xadrv5.sb)={supply} v(as5)=0
.ic v(at6)=0 v(xadrv6.tsb)={supply} v(xadrv6.ds)=0 v(xadrv6.sb)={supply} v(as6)=0
.ic v(at7)=0 v(xadrv7.tsb)={supply} v(xadrv7.ds)=0 v(xadrv7.sb)={supply} v(as7)=0

* start ring B with tokens in cells 0 and 1, the slowest two-hot state to repair
xbtokfix bT0 bT1 bT2 bT3 bT4 bT5 bT6 bT7 RSTB bTIN0 VDD 0 esk_tokfix
xbdrv0 CK CKB bTIN0 bT7 0 RST RSTB bT0 bS0 VDD 0 esk_drv
xbdrv1 CK CKB bT0 bT0 RST RST RSTB bT1 bS1 VDD 0 esk_drv
xbdrv2 CK CKB bT1 bT1 RST RST RSTB bT2 bS2 VDD 0 esk_drv
xbdrv3 CK CKB bT2 bT2 RST RST RSTB bT3 bS3 VDD 0 esk_drv
xbdrv4 CK CKB bT3 bT3 RST RST RSTB bT4 bS4 VDD 0 esk_drv
xbdrv5 CK CKB bT4 bT4 RST RST RSTB bT5 bS5 VDD 0 esk_drv
xbdrv6 CK CKB bT5 bT5 RST RST RSTB bT6 bS6 VDD 0 esk_drv
xbdrv7 CK CKB bT6 bT6 RST RST RSTB bT7 bS7 VDD 0 esk_drv
xbwt0 bT0 0 cparasitic C=20f
xbwt1 bT1 0 cparasitic C=20f
xbwt2 bT2 0 cparasitic C=20f
xbwt3 bT3 0 cparasitic C=20f
xbwt4 bT4 0 cparasitic C=20f
xbwt5 bT5 0 cparasitic C=20f
xbwt6 bT6 0 cparasitic C=20f
xbwt7 bT7 0 cparasitic C=20f
xbls0 bS0 0 cparasitic C=100f
xbls1 bS1 0 cparasitic C=100f
xbls2 bS2 0 cparasitic C=100f
xbls3 bS3 0 cparasitic C=100f
xbls4 bS4 0 cparasitic C=100f
xbls5 bS5 0 cparasitic C=100f
xbls6 bS6 0 cparasitic C=100f
xbls7 bS7 0 cparasitic C=100f
.ic v(bt0)={supply} v(xbdrv0.tsb)=0 v(xbdrv0.ds)=0 v(xbdrv0.sb)={supply} v(bs0)=0
.ic v(bt1)={supply} v(xbdrv1.tsb)=0 v(xbdrv1.ds)=0 v(xbdrv1.sb)={supply} v(bs1)=0
.ic v(bt2)=0 v(xbdrv2.tsb)={supply} v(xbdrv2.ds)=0 v(xbdrv2.sb)={supply} v(bs2)=0
.ic v(bt3)=0 v(xbdrv3.tsb)={supply} v(xbdrv3.ds)=0 v(xbdrv3.sb)={supply} v(bs3)=0
.ic v(bt4)=0 v(xbdrv4.tsb)={supply} v(xbdrv4.ds)=0 v(xbdrv4.sb)={supply} v(bs4)=0
.ic v(bt5)=0 v(xbdrv5.tsb)={supply} v(xbdrv5.ds)=0 v(xbdrv5.sb)={supply} v(bs5)=0
.ic v(bt6)=0 v(xbdrv6.tsb)={supply} v(xbdrv6.ds)=0 v(xbdrv6.sb)={supply} v(bs6)=0
.ic v(bt7)=0 v(xbdrv7.tsb)={supply} v(xbdrv7.ds)=0 v(xbdrv7.sb)={supply} v(bs7)=0

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(ck) v(at0) v(at1) v(at2) v(at3) v(at4) v(at5) v(at6) v(at7) v(bt0) v(bt1) v(bt2) v(bt3) v(bt4) v(bt5) v(bt6) v(bt7)
+ v(as0) v(as1) v(as2) v(as3) v(as4) v(as5) v(as6) v(as7) v(bs0) v(bs1) v(bs2) v(bs3) v(bs4) v(bs5) v(bs6) v(bs7)
echo "ring_recover: transient to 14 ns"
tran 20p 14n

* take thresholds from the supply
let vsup = v(vdd)[0]
let half = vsup/2
let tstop = 14e-9

* count edges until the token stays one-hot, then until two S stay high
let results = vector(4)
let slot = 0
foreach ring a b
  let last_token = 0
  let last_switch = 0
  let edge = 0
  let tx = 0
  while tx + 1.7e-9 lt tstop
    let edge = edge + 1
    meas tran tx when v(ck)=$&half rise=$&edge > /dev/null
    let tafter = tx + 0.7e-9
    let tokens = 0
    let tracking = 0
    let k = 0
    while k lt 8
      meas tran level find v({$ring}t$&k) at=$&tafter > /dev/null
      let tokens = tokens + (level gt half)
      meas tran level find v({$ring}s$&k) at=$&tafter > /dev/null
      let tracking = tracking + (level gt half)
      let k = k + 1
    end
    if tokens ne 1
      let last_token = edge
    end
    if tracking ne 2
      let last_switch = edge
    end
  end
  echo "ring_recover: ring $ring checked over $&edge edges"
  let results[slot] = last_token + 1
  let results[slot + 1] = last_switch + 1
  let slot = slot + 2
end
* report the edges each ring took
let recover_empty_edges = results[0]
let recover_empty_s_edges = results[1]
let recover_twohot_edges = results[2]
let recover_twohot_s_edges = results[3]
echo "recover_empty_edges = $&recover_empty_edges"
echo "recover_empty_s_edges = $&recover_empty_s_edges"
echo "recover_twohot_edges = $&recover_twohot_edges"
echo "recover_twohot_s_edges = $&recover_twohot_s_edges"
.endc

.end
