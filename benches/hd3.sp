Numbat-Tune third harmonic of a 50 mVpp 200 kHz tone
.include ../spice/numbat.sp
.include harness.inc
xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat

vvdd vdd 0 {vdd}
ven enin 0 {vdd}
venir irenin 0 {vdd}

.include search.inc

.control
tran 2n 15u 0 5n
let vod = v(outp) - v(outn)
wrdata hd3.txt vod
.endc
.end
