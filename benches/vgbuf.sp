nt_vgbuf loop gain in the filter and slewing states

.param islew=0

* supplies
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* reference into the core's replica unit
iref vdd iref {iref}

* loop broken at the feedback gate
xbuf vdd 0 iref fb out en enb nt_vgbuf
vinj fb out dc 0 ac 1

* the buffer's load as in nt_itune: bit drivers at code 31, the ladder and the output mirror
vd5 d5 0 0
vd4 d4 0 {vdd}
vd3 d3 0 {vdd}
vd2 d2 0 {vdd}
vd1 d1 0 {vdd}
vd0 d0 0 {vdd}
xdrv5 vdd 0 out d5 t5 c5 nt_bitdrv
xdrv4 vdd 0 out d4 t4 c4 nt_bitdrv
xdrv3 vdd 0 out d3 t3 c3 nt_bitdrv
xdrv2 vdd 0 out d2 t2 c2 nt_bitdrv
xdrv1 vdd 0 out d1 t1 c1 nt_bitdrv
xdrv0 vdd 0 out d0 t0 c0 nt_bitdrv
xcore vdd 0 iref out t5 t4 t3 t2 t1 t0 c5 c4 c3 c2 c1 c0 itune nt_div
vitune itune 0 0.6

* slewing state draws 10 uA from the output
iload out 0 dc {islew}

.control
set wr_vecnames
set wr_singlescale
op
print v(iref) v(out)
ac dec 40 1k 1g
let t = -v(out) / v(fb)
let tre = real(t)
let tim = imag(t)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fc_filter when tmag = 1 fall=1
meas ac ph_filter find tph at=fc_filter
let pm_filter = 180 + ph_filter
print pm_filter
wrdata vgbuf_filter.txt tre tim

alterparam islew = 10u
reset
op
print v(iref) v(out) @n.xbuf.xmp.nsg13_lv_pmos[ids]
ac dec 40 1k 1g
let t = -v(out) / v(fb)
let tre = real(t)
let tim = imag(t)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fc_slew when tmag = 1 fall=1
meas ac ph_slew find tph at=fc_slew
let pm_slew = 180 + ph_slew
print pm_slew
wrdata vgbuf_slew.txt tre tim
.endc
.end
