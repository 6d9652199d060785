Numbat-Tune enabled with the reference absent for 10 us, then the reference arrives
.include ../spice/numbat.sp
.include harness.inc
xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat

* supply ramps with EN low; EN rises at 20 us and the radio's reference only at 30 us
vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven enin 0 dc {vdd} pwl(0 0 20u 0 20.001u {vdd})
venir irenin 0 dc {vdd} pwl(0 0 30u 0 30.001u {vdd})

.include search.inc

.control
tran 5n 45u 0 10n
let idd = -i(vvdd)
let vocm = (v(outp) + v(outn)) / 2
let vod = v(outp) - v(outn)
let en = v(en)
let iren = v(iren)
wrdata noiref.txt idd vocm vod en iren
.endc
.end
