Numbat-Tune cutoff at the top code
.include ../spice/numbat.sp
.include harness.inc
xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat

vvdd vdd 0 {vdd}
ven enin 0 {vdd}
venir irenin 0 {vdd}

.control
alter eb5 gain = 1
alter eb4 gain = 1
alter eb3 gain = 1
alter eb2 gain = 1
alter eb1 gain = 1
alter eb0 gain = 1
ac dec 40 10k 10meg
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let target = gain[0] - 3
meas ac fcut when gain=$&target fall=1
let fc63_mhz = fcut / 1e6
echo "fc63_mhz = $&fc63_mhz"
.endc
.end
