Numbat-Tune cutoff of the 1 MHz code and its neighbours
.include ../spice/numbat.sp
.include harness.inc
xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat

vvdd vdd 0 {vdd}
ven enin 0 {vdd}
venir irenin 0 {vdd}

.include search.inc

* the code found and its two neighbours, each as a whole response
.control
set wr_vecnames
set wr_singlescale
set appendwrite
let step = best - 1
while step <= best + 1
  if step >= 0
    if step <= 63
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
      ac dec 40 10k 10meg
      let gdb = real(db((v(outp) - v(outn)) / (v(inp) - v(inn))))
      let code = 0 * gdb + step
      wrdata tune.txt code gdb
      setplot const
    end
  end
  let step = step + 1
end
.endc
.end
