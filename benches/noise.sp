Numbat-Tune input-referred noise, 1 kHz to 1 MHz
.include ../spice/numbat.sp
.include harness.inc
xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat

vvdd vdd 0 {vdd}
ven enin 0 {vdd}
venir irenin 0 {vdd}

.include search.inc

* One source drives both sides, so the noise is referred to the differential input.
.control
noise v(outp, outn) vsig dec 20 1k 1meg
let vn_in_uvrms = inoise_total * 1e6
echo "vn_in_uvrms = $&vn_in_uvrms"
* The spectrum is the plot before the integrated one.
setplot previous
set wr_vecnames
set wr_singlescale
wrdata noise.txt inoise_spectrum
.endc
.end
