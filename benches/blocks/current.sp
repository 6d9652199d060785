Numbat-Tune enabled supply current by group, at the corner's 1 MHz code
.include ../../spice/numbat.sp
.include ../harness.inc
xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat

vvdd vdd 0 {vdd}
ven enin 0 {vdd}
venir irenin 0 {vdd}

.include ../search.inc

* Each group is read from the devices that carry its current from VDD, or into VSS where that is simpler,
* at the end of a 4 us transient. The rest (divider, bit drivers, tune-mode parts, leakage) is what remains.
.control
save vvdd#branch
+ @n.xdut.xgm1.xm1.nsg13_lv_nmos[ids] @n.xdut.xgm1.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xgm2.xm1.nsg13_lv_nmos[ids] @n.xdut.xgm2.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xgm3.xm1.nsg13_lv_nmos[ids] @n.xdut.xgm3.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xgm4.xm1.nsg13_lv_nmos[ids] @n.xdut.xgm4.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xcm1.xa1.nsg13_lv_nmos[ids] @n.xdut.xcm1.xa2.nsg13_lv_nmos[ids]
+ @n.xdut.xcm1.xb1.nsg13_lv_nmos[ids] @n.xdut.xcm1.xb2.nsg13_lv_nmos[ids]
+ @n.xdut.xcm2.xa1.nsg13_lv_nmos[ids] @n.xdut.xcm2.xa2.nsg13_lv_nmos[ids]
+ @n.xdut.xcm2.xb1.nsg13_lv_nmos[ids] @n.xdut.xcm2.xb2.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xmvs.nsg13_lv_pmos[ids] @n.xdut.xbias.xmvr.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmvs1.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmp1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp2.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmd1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmd2.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xmd3.nsg13_lv_nmos[ids] @n.xdut.xbias.xmd4.nsg13_lv_nmos[ids]
+ @n.xdut.xgate.xrs.nsg13_lv_nmos[ids] @n.xdut.xbias.xmt.nsg13_lv_nmos[ids]
+ @n.xdut.xitune.xbuf.xpb.nsg13_lv_pmos[ids] @n.xdut.xitune.xbuf.xpa.nsg13_lv_pmos[ids]
+ @n.xdut.xitune.xbuf.xpc.nsg13_lv_pmos[ids] @n.xdut.xitune.xbuf.xd1.nsg13_lv_pmos[ids]
+ @n.xdut.xitune.xbuf.xd2.nsg13_lv_pmos[ids] @n.xdut.xitune.xbuf.xcp.nsg13_lv_pmos[ids]
+ @n.xdut.xitune.xbuf.xmp.nsg13_lv_pmos[ids]
tran 5n 4u 0 10n

let last = length(time) - 1
let idd = -vvdd#branch[last]
let itune = @n.xdut.xbias.xmd1.nsg13_lv_nmos[ids][last] + @n.xdut.xbias.xmd2.nsg13_lv_nmos[ids][last]
+ + @n.xdut.xbias.xmd3.nsg13_lv_nmos[ids][last] + @n.xdut.xbias.xmd4.nsg13_lv_nmos[ids][last]

* groups
let tails = @n.xdut.xgm1.xm1.nsg13_lv_nmos[ids][last] + @n.xdut.xgm1.xm2.nsg13_lv_nmos[ids][last]
+ + @n.xdut.xgm2.xm1.nsg13_lv_nmos[ids][last] + @n.xdut.xgm2.xm2.nsg13_lv_nmos[ids][last]
+ + @n.xdut.xgm3.xm1.nsg13_lv_nmos[ids][last] + @n.xdut.xgm3.xm2.nsg13_lv_nmos[ids][last]
+ + @n.xdut.xgm4.xm1.nsg13_lv_nmos[ids][last] + @n.xdut.xgm4.xm2.nsg13_lv_nmos[ids][last]
let cmfb = @n.xdut.xcm1.xa1.nsg13_lv_nmos[ids][last] + @n.xdut.xcm1.xa2.nsg13_lv_nmos[ids][last]
+ + @n.xdut.xcm1.xb1.nsg13_lv_nmos[ids][last] + @n.xdut.xcm1.xb2.nsg13_lv_nmos[ids][last]
+ + @n.xdut.xcm2.xa1.nsg13_lv_nmos[ids][last] + @n.xdut.xcm2.xa2.nsg13_lv_nmos[ids][last]
+ + @n.xdut.xcm2.xb1.nsg13_lv_nmos[ids][last] + @n.xdut.xcm2.xb2.nsg13_lv_nmos[ids][last]
let follower = abs(@n.xdut.xbias.xmvs.nsg13_lv_pmos[ids][last]) + abs(@n.xdut.xbias.xmvs1.nsg13_lv_pmos[ids][last])
let target = abs(@n.xdut.xbias.xmvr.nsg13_lv_pmos[ids][last])
let copy = abs(@n.xdut.xbias.xmp1.nsg13_lv_pmos[ids][last]) + abs(@n.xdut.xbias.xmp2.nsg13_lv_pmos[ids][last])
let vbcline = abs(@n.xdut.xbias.xmp3.nsg13_lv_pmos[ids][last])
let gatecap = @n.xdut.xgate.xrs.nsg13_lv_nmos[ids][last]
let timer = @n.xdut.xbias.xmt.nsg13_lv_nmos[ids][last]
let vgbuf = abs(@n.xdut.xitune.xbuf.xpb.nsg13_lv_pmos[ids][last]) + abs(@n.xdut.xitune.xbuf.xpa.nsg13_lv_pmos[ids][last])
+ + abs(@n.xdut.xitune.xbuf.xpc.nsg13_lv_pmos[ids][last]) + abs(@n.xdut.xitune.xbuf.xd1.nsg13_lv_pmos[ids][last])
+ + abs(@n.xdut.xitune.xbuf.xd2.nsg13_lv_pmos[ids][last]) + abs(@n.xdut.xitune.xbuf.xcp.nsg13_lv_pmos[ids][last])
+ + abs(@n.xdut.xitune.xbuf.xmp.nsg13_lv_pmos[ids][last])
let rest = idd - itune - tails - cmfb - follower - target - copy - vbcline - gatecap - timer - vgbuf

let idd_ua = 1e6 * idd
let itune_ua = 1e6 * itune
let tails_ua = 1e6 * tails
let cmfb_ua = 1e6 * cmfb
let follower_ua = 1e6 * follower
let target_ua = 1e6 * target
let copy_ua = 1e6 * copy
let vbc_ua = 1e6 * vbcline
let gatecap_ua = 1e6 * gatecap
let timer_ua = 1e6 * timer
let vgbuf_ua = 1e6 * vgbuf
let rest_ua = 1e6 * rest
echo "idd_ua = $&idd_ua"
echo "itune_ua = $&itune_ua"
echo "tails_ua = $&tails_ua"
echo "cmfb_ua = $&cmfb_ua"
echo "vcm_follower_ua = $&follower_ua"
echo "vcm_target_ua = $&target_ua"
echo "itune_copy_ua = $&copy_ua"
echo "vbc_line_ua = $&vbc_ua"
echo "gatecap_ua = $&gatecap_ua"
echo "timer_ua = $&timer_ua"
echo "vgbuf_ua = $&vgbuf_ua"
echo "rest_ua = $&rest_ua"
.endc
.end
