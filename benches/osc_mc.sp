Numbat-Tune tune mode for mismatch samples: the cutoff, then the osc bench's start with EN and its count
.include ../spice/numbat.sp
.include harness.inc
xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat

* as in the osc bench, but the record ends once enough settled periods have been counted
.param en_rise=1.5u tune_start={en_rise} tune_stop=1 tend=14u
vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven enin 0 dc {vdd} pwl(0 0 {en_rise} 0 {en_rise+1n} {vdd})
venir irenin 0 dc {vdd} pwl(0 0 {en_rise} 0 {en_rise+1n} {vdd})
.param amp=0
.csparam tend={tend}

.include search.inc

.control
set wr_vecnames
set wr_singlescale
echo "osc_code = $&best"

* The cutoff first, from the search's last operating point. The transient then starts from zero supply,
* because a fresh enabled operating point can fail at slow (as it did in job at code 28).
ac dec 40 10k 10meg
let gdb = real(db((v(outp) - v(outn)) / (v(inp) - v(inn))))
wrdata osc_mc_ac.txt gdb
alter vvdd dc = 0
alter ven dc = 0
alter venir dc = 0

save outp outn inp inn tune osc xdut.hold
tran 2n $&tend 0 10n
let vod = v(outp) - v(outn)
let tune = v(tune)
let hold = v(xdut.hold)
let osc = v(osc)
wrdata osc_mc.txt vod tune hold osc
.endc
.end
