Numbat-Tune cutoff against the -90 degree frequency, at the 1 MHz code and at codes 16, 32 and 63
.include ../../spice/numbat.sp
.include ../harness.inc
xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat

vvdd vdd 0 {vdd}
ven enin 0 {vdd}
venir irenin 0 {vdd}

.include ../search.inc

* Each response goes to ratio.txt under its code, except that the 1 MHz code goes under 100 plus the load on
* each output in units of 100 fF (105 for the 0.5 pF of the pin table, then 104 and 106).
.control
set wr_vecnames
set wr_singlescale
set appendwrite
let codes = vector(6)
let codes[0] = best
let codes[1] = 16
let codes[2] = 32
let codes[3] = 63
let codes[4] = best
let codes[5] = best
let loads = vector(6)
let loads[0] = 5
let loads[1] = 5
let loads[2] = 5
let loads[3] = 5
let loads[4] = 4
let loads[5] = 6
let index = 0
while index < 6
  let step = codes[index]
  let load = loads[index]
  let bit5 = floor(step / 32)
  let bit4 = floor(step / 16) - 2 * floor(step / 32)
  let bit3 = floor(step / 8) - 2 * floor(step / 16)
  let bit2 = floor(step / 4) - 2 * floor(step / 8)
  let bit1 = floor(step / 2) - 2 * floor(step / 4)
  let bit0 = step - 2 * floor(step / 2)
  alter eb5 gain = $&bit5
  alter eb4 gain = $&bit4
  alter eb3 gain = $&bit3
  alter eb2 gain = $&bit2
  alter eb1 gain = $&bit1
  alter eb0 gain = $&bit0
  let farads = load * 1e-13
  alter clp = $&farads
  alter cln = $&farads
  ac dec 1000 10k 10meg
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let hr = real(h)
  let hi = imag(h)
  let label = step
  if load <> 5
    let label = 100 + load
  end
  if index = 0
    let label = 105
  end
  let code = 0 * hr + label
  wrdata ratio.txt code hr hi
  setplot const
  let index = index + 1
end
.endc
.end
