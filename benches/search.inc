* the corner's 1 MHz code, by a binary search on the -3 dB frequency
* Codes are set by altering the bit drivers, with no reset, so that each operating point starts from the last.
.control
set wr_vecnames
set wr_singlescale
let low = 0
let high = 63
let best = -1
let besterror = 1e12
let trial = -1
let tried = 0
while tried < 8
  if tried < 6
    let trial = floor((low + high) / 2)
  end
  if tried = 6
    let trial = low
  end
  if tried = 7
    let trial = high
  end
  let bit5 = floor(trial / 32)
  let bit4 = floor(trial / 16) - 2 * floor(trial / 32)
  let bit3 = floor(trial / 8) - 2 * floor(trial / 16)
  let bit2 = floor(trial / 4) - 2 * floor(trial / 8)
  let bit1 = floor(trial / 2) - 2 * floor(trial / 4)
  let bit0 = trial - 2 * floor(trial / 2)
  alter eb5 gain = $&bit5
  alter eb4 gain = $&bit4
  alter eb3 gain = $&bit3
  alter eb2 gain = $&bit2
  alter eb1 gain = $&bit1
  alter eb0 gain = $&bit0
  ac dec 40 10k 10meg
  let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let target = gain[0] - 3
  meas ac fcut when gain=$&target fall=1
  set cutoff = "$&fcut"
  setplot const
  let cutoff = $cutoff
  if abs(cutoff - 1e6) < besterror
    let besterror = abs(cutoff - 1e6)
    let best = trial
  end
  if tried < 6
    if cutoff < 1e6
      let low = trial
    else
      let high = trial
    end
  end
  let tried = tried + 1
end
let bit5 = floor(best / 32)
let bit4 = floor(best / 16) - 2 * floor(best / 32)
let bit3 = floor(best / 8) - 2 * floor(best / 16)
let bit2 = floor(best / 4) - 2 * floor(best / 8)
let bit1 = floor(best / 2) - 2 * floor(best / 4)
let bit0 = best - 2 * floor(best / 2)
alter eb5 gain = $&bit5
alter eb4 gain = $&bit4
alter eb3 gain = $&bit3
alter eb2 gain = $&bit2
alter eb1 gain = $&bit1
alter eb0 gain = $&bit0
echo "code_1mhz = $&best"
.endc
