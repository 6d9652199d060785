Numbat-Tune tune mode at the corner's 1 MHz code: the cutoff, then a start with EN, count, exit and start again
.include ../spice/numbat.sp
.include harness.inc
xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat

* The supply ramps with EN low. TUNE rises with EN, as the search raises it, so the first start comes with
* HOLD's release. A TUNE edge 0.4 us ahead of EN stalled the transient at slow and -40 C ("trouble with node
* tune").
.param en_rise=1.5u tune_start={en_rise} tune_stop=11.5u tune_again={tune_stop+2.5u} tend={tune_again+5.5u}
vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven enin 0 dc {vdd} pwl(0 0 {en_rise} 0 {en_rise+1n} {vdd})
venir irenin 0 dc {vdd} pwl(0 0 {en_rise} 0 {en_rise+1n} {vdd})

* The input stays quiet, because a tone disturbs the oscillation. kcode >= 0 replaces the searched code
* for the calibration table.
.param kcode=-1 amp=0
.csparam kcode={kcode}
.csparam tend={tend}

.include search.inc

.control
set wr_vecnames
set wr_singlescale
let code = best
if kcode >= 0
  let code = kcode
end
let bit5 = floor(code / 32)
let bit4 = floor(code / 16) - 2 * floor(code / 32)
let bit3 = floor(code / 8) - 2 * floor(code / 16)
let bit2 = floor(code / 4) - 2 * floor(code / 8)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit0 = code - 2 * floor(code / 2)
alter eb5 gain = $&bit5
alter eb4 gain = $&bit4
alter eb3 gain = $&bit3
alter eb2 gain = $&bit2
alter eb1 gain = $&bit1
alter eb0 gain = $&bit0
echo "osc_code = $&code"

* The cutoff first, from the search's last operating point. The transient then starts from zero supply,
* because a fresh enabled operating point can fail at slow (as it did in job at code 28).
ac dec 40 10k 10meg
let gdb = real(db((v(outp) - v(outn)) / (v(inp) - v(inn))))
let gph = 180 / pi * cph((v(outp) - v(outn)) / (v(inp) - v(inn)))
wrdata osc_ac.txt gdb gph
alter vvdd dc = 0
alter ven dc = 0
alter venir dc = 0

save outp outn inp inn tune osc xdut.hold vvdd#branch
tran 2n $&tend 0 10n
let idd = -i(vvdd)
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let tune = v(tune)
let hold = v(xdut.hold)
let osc = v(osc)
wrdata osc.txt idd vod vocm tune hold osc
.endc
.end
