Numbat-Tune tune mode at the corner's 1 MHz code, then that code's cutoff
.include ../spice/numbat.sp
.include harness.inc
xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat

vvdd vdd 0 {vdd}
ven enin 0 {vdd}
venir irenin 0 {vdd}

* TUNE rises after the wake-up and falls 24 us later, and the record ends 4 us after that. kcode >= 0
* replaces the searched code, for the calibration table at fixed codes. The input stays quiet, as it must
* while the search counts.
.param kcode=-1 tune_start=3u tune_stop=27u amp=0
.csparam kcode={kcode}
.csparam tend={tune_stop+4u}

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

* 5 ns steps keep each interpolated OSC edge within a few picoseconds
tran 2n $&tend 0 5n
let idd = -i(vvdd)
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let tune = v(tune)
let hold = v(xdut.hold)
let osc = v(osc)
wrdata osc.txt idd vod vocm tune hold osc

ac dec 40 10k 10meg
let gdb = real(db((v(outp) - v(outn)) / (v(inp) - v(inn))))
let gph = 180 / pi * cph((v(outp) - v(outn)) / (v(inp) - v(inn)))
wrdata osc_ac.txt gdb gph
.endc
.end
