Numbat-Tune wake-up from power-up and from a short sleep
.include ../spice/numbat.sp
.include harness.inc
xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat
.param iref_delay=0

* supply ramps with EN low; enable at 20 us, a 1 us sleep at 34 us, enable again at 35 us
vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven enin 0 dc {vdd} pwl(0 0 20u 0 20.001u {vdd} 34u {vdd} 34.001u 0 35u 0 35.001u {vdd} 49u {vdd} 49.001u 0)
venir irenin 0 dc {vdd} pwl(0 0 {20u+iref_delay} 0 {20.001u+iref_delay} {vdd} 34u {vdd} 34.001u 0
+ {35u+iref_delay} 0 {35.001u+iref_delay} {vdd} 49u {vdd} 49.001u 0)

.include search.inc

.control
tran 5n 69u 0 10n
let idd = -i(vvdd)
let vocm = (v(outp) + v(outn)) / 2
let vod = v(outp) - v(outn)
let en = v(en)
let vg = v(xdut.xitune.vg)
let hold = v(xdut.hold)
let vxcm = (v(xdut.x1p) + v(xdut.x1n)) / 2
wrdata wake.txt idd vocm vod en vg hold vxcm
.endc
.end
