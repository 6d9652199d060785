* the corner's 1 MHz code, by a binary search on the -3 dB frequency
* Codes are set by altering vcode, with no reset, so that each operating point starts from the last.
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
  alter vcode dc = $&trial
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
alter vcode dc = $&best
echo "code_1mhz = $&best"
.endc
