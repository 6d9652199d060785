nt_itune output current at all 64 codes
.include ../spice/nt_itune.sp
* A configuration that lists these cells supplies them and drops the copies included here.
.include ../spice/nt_vgbuf.sp
.include ../spice/nt_bitdrv.sp

.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* enable from a kit cell
ven en_src 0 {vdd}
xen en en_src vdd 0 sg13g2_buf_1

* IREF from a bench mirror, pulled off through its gate in sleep
ibias pg 0 {iref}
xpdio pg pg vbench vbench sg13_lv_pmos w=10u l=2u
xpout iref pg vbench vbench sg13_lv_pmos w=10u l=2u
xpoff pg en vbench vbench sg13_lv_pmos w=1u l=0.5u

* code
ed5 d5 0 vdd 0 {b5}
ed4 d4 0 vdd 0 {b4}
ed3 d3 0 vdd 0 {b3}
ed2 d2 0 vdd 0 {b2}
ed1 d1 0 vdd 0 {b1}
ed0 d0 0 vdd 0 {b0}

xdut vdd 0 iref d5 d4 d3 d2 d1 d0 en itune nt_itune

* saturation voltage of each bit's conducting switch and of the termination
* The core's devices are renumbered once it is extracted, so each switch gets a bench-side unit at its own
* gate, drain and source voltages, read from labelled nets, and the margin takes that unit's VDSAT.
bgs5 gs5 0 v=max(v(xdut.t5), v(xdut.c5))
bgs4 gs4 0 v=max(v(xdut.t4), v(xdut.c4))
bgs3 gs3 0 v=max(v(xdut.t3), v(xdut.c3))
bgs2 gs2 0 v=max(v(xdut.t2), v(xdut.c2))
bgs1 gs1 0 v=max(v(xdut.t1), v(xdut.c1))
bgs0 gs0 0 v=max(v(xdut.t0), v(xdut.c0))
bds5 ds5 0 v=v(xdut.t5) > v(xdut.c5) ? v(xdut.xcore.out) : v(xdut.xcore.dump)
bds4 ds4 0 v=v(xdut.t4) > v(xdut.c4) ? v(xdut.xcore.out) : v(xdut.xcore.dump)
bds3 ds3 0 v=v(xdut.t3) > v(xdut.c3) ? v(xdut.xcore.out) : v(xdut.xcore.dump)
bds2 ds2 0 v=v(xdut.t2) > v(xdut.c2) ? v(xdut.xcore.out) : v(xdut.xcore.dump)
bds1 ds1 0 v=v(xdut.t1) > v(xdut.c1) ? v(xdut.xcore.out) : v(xdut.xcore.dump)
bds0 ds0 0 v=v(xdut.t0) > v(xdut.c0) ? v(xdut.xcore.out) : v(xdut.xcore.dump)
bss5 ss5 0 v=v(xdut.xcore.n5)
bss4 ss4 0 v=v(xdut.xcore.n4)
bss3 ss3 0 v=v(xdut.xcore.n3)
bss2 ss2 0 v=v(xdut.xcore.n2)
bss1 ss1 0 v=v(xdut.xcore.n1)
bss0 ss0 0 v=v(xdut.xcore.n0)
bsst sst 0 v=v(xdut.xcore.nt)
bgst gst 0 v=v(xdut.vg)
xsat5 ds5 gs5 ss5 0 sg13_lv_nmos w=1.8u l=14u
xsat4 ds4 gs4 ss4 0 sg13_lv_nmos w=1.8u l=14u
xsat3 ds3 gs3 ss3 0 sg13_lv_nmos w=1.8u l=14u
xsat2 ds2 gs2 ss2 0 sg13_lv_nmos w=1.8u l=14u
xsat1 ds1 gs1 ss1 0 sg13_lv_nmos w=1.8u l=14u
xsat0 ds0 gs0 ss0 0 sg13_lv_nmos w=1.8u l=14u
bdst dst 0 v=v(xdut.xcore.dump)
xsatt dst gst sst 0 sg13_lv_nmos w=1.8u l=14u

* nt_bias input diode
vsense itune load 0
xl1 load load 0 0 sg13_lv_nmos w=1u l=4u
xl2 load load 0 0 sg13_lv_nmos w=1u l=4u
xl3 load load 0 0 sg13_lv_nmos w=1u l=4u
xl4 load load 0 0 sg13_lv_nmos w=1u l=4u

.control
set wr_vecnames
set wr_singlescale
let code = 0
while code < 64
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  let bit4 = floor(code / 16) % 2
  let bit5 = floor(code / 32) % 2
  alter ed0 gain = $&bit0
  alter ed1 gain = $&bit1
  alter ed2 gain = $&bit2
  alter ed3 gain = $&bit3
  alter ed4 gain = $&bit4
  alter ed5 gain = $&bit5
  op

  * margin of each bit's conducting switch
  let m0 = v(ds0) - v(ss0) - @n.xsat0.nsg13_lv_nmos[vdss]
  let m1 = v(ds1) - v(ss1) - @n.xsat1.nsg13_lv_nmos[vdss]
  let m2 = v(ds2) - v(ss2) - @n.xsat2.nsg13_lv_nmos[vdss]
  let m3 = v(ds3) - v(ss3) - @n.xsat3.nsg13_lv_nmos[vdss]
  let m4 = v(ds4) - v(ss4) - @n.xsat4.nsg13_lv_nmos[vdss]
  let m5 = v(ds5) - v(ss5) - @n.xsat5.nsg13_lv_nmos[vdss]
  let mt = v(dst) - v(sst) - @n.xsatt.nsg13_lv_nmos[vdss]
  let sat_margin = m0
  let sat_margin = (sat_margin + m1 - abs(sat_margin - m1)) / 2
  let sat_margin = (sat_margin + m2 - abs(sat_margin - m2)) / 2
  let sat_margin = (sat_margin + m3 - abs(sat_margin - m3)) / 2
  let sat_margin = (sat_margin + m4 - abs(sat_margin - m4)) / 2
  let sat_margin = (sat_margin + m5 - abs(sat_margin - m5)) / 2
  let sat_margin = (sat_margin + mt - abs(sat_margin - mt)) / 2
  let itune = i(vsense)
  let iref_margin = v(vdd) - v(iref) - 0.15
  if code = 0
    unset appendwrite
  else
    set appendwrite
    unset wr_vecnames
  end
  wrdata dnl.txt code itune sat_margin iref_margin
  let code = code + 1
end
echo "done = 1"
.endc
.end
