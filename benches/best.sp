Numbat-Tune cutoff error of the code found by the binary search
.include ../spice/numbat.sp
.include harness.inc
xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat

vvdd vdd 0 {vdd}
ven enin 0 {vdd}
venir irenin 0 {vdd}

.include search.inc

* The search has tried both neighbours of the 1 MHz crossing, so its best error is the best code's.
.control
let fc_err_pct = besterror / 1e4
echo "fc_err_pct = $&fc_err_pct"
.endc
.end
