# Numbat-Tune

Numbat-Tune is a fully differential second-order gm-C low-pass filter (Butterworth, 1 MHz cutoff) for the
receiver of a duty-cycled radio, on IHP SG13G2. Four identical transconductors form a Tow-Thomas biquad on
grounded MIM capacitors, and their bias comes from a 6-bit M-2M current divider made of one `sg13_lv_nmos` unit,
whose units are also its bit switches. The tuning code is a pin that the radio holds through sleep, so the
filter needs no relock. It is filtering 1.42 us after enable at the worst corner, or 1.82 us when the reference
current arrives 0.4 us late (`wake` in the sign-off run below). In tune mode (TUNE high) the biquad oscillates
at its natural frequency with a regulated swing, and OSC carries that oscillation, whose frequency times one
calibration K = 1.0002 gives the cutoff within 0.5% at every corner and temperature. A start-up search in
SystemVerilog counts it against the radio's 32 MHz crystal to find the 1 MHz code, and a Verilog-A model carries
the whole tuning curve in both modes. The
datasheet, `doc/datasheet.md`, is the place to start.

```
IREF ──► nt_itune ── ITUNE = k·IREF·code/64 ──► nt_bias ──► VBN, VBC, VCM, HOLD
D5..D0 ──┘ (nt_div: drawn M-2M ladder and mirror;   ▲ EN
   ▲        nt_vgbuf: VG buffer; six nt_bitdrv)
   │
INP/INN ──► gm1 ──► X1 (C1) ──► gm3 ──► OUTP/OUTN (C2)
   │          ▲ gm2 (−OUT into X1)      ▲ gm4 (−OUT into OUT, damping)
   │        nt_cmfb on X1             nt_cmfb on OUT          nt_hold ties X1 and OUT to VCM in sleep
   │        nt_gatecap on X1          nt_osc on OUT (TUNE ──► negative conductance, amplitude loop, kick ──► OSC)
   │
nt_search (logic, 32 MHz crystal) ◄── OSC;  code[5:0] ──► held by the radio's controller through sleep
```

| View | File | Judged by |
|---|---|---|
| transistors | `spice/*.sp`, the top cell `numbat` | every analog row of `signoff/numbat.toml` |
| drawn divider core | `layout/nt_div.py` (writes `build/layout/nt_div.gds`) | `signoff/nt_div.toml` (DRC, LVS, DNL extracted) |
| Verilog-A model | `model/numbat.va`, fitted cards in `model/cards/` | the `model` bench, against the transistors |
| start-up search | `rtl/nt_search.sv` | the `search` bench in Icarus and the `flow` bench in OpenROAD |

## Results

All figures are from `signoff run signoff/numbat.toml` (the CI run), worst over the tt, slow and fast corners
unless a corner is named. The divider core `nt_div` is drawn, and every transistor bench simulates it extracted
from its layout. The other blocks are simulated from their schematics with estimated wire loads.
`doc/results.md` and the datasheet give every row at every corner, with the view that it was judged on.

| Requirement | Limit | Result | Worst at |
|---|---|---|---|
| Wake-up: supply current within 2%, output CM within 10 mV, output within 5% of its sine | at most 2 us | 1.42 us | slow |
| Cutoff of the best code, distance from 1 MHz, at −40, 27 and 85 C | at most 3% | 1.42% | fast, −40 C |
| 1 MHz code at typical | 32 to 44 | 34 | tt |
| Untrimmed DNL of the extracted core, 20 mismatch samples | at most 0.5 LSB | 0.28 LSB | tt |
| HD3, 50 mVpp at 200 kHz | at most −40 dBc | −50.4 dBc | slow |
| Input-referred noise, 1 kHz to 1 MHz | at most 200 uVrms | 90 uVrms | tt |
| Enabled supply current | at most 60 uA | 44.3 uA | tt |
| Power-down supply current | at most 500 nA | 293 nA | fast, 85 C |
| 200 kHz tone against a 3 MHz blocker, from enable | at least 17 dB | 18.7 dB | tt |
| 200 kHz gain | −1 to 1 dB | −0.68 dB | fast |
| Common-mode loop phase margin, codes 16, 32 and 63 | at least 45 deg | 71 deg (X1), 65 deg (output) | fast |
| Tune mode: cutoff against K·f_osc with one K, at −40, 27 and 85 C | at most 1% | 0.48% | slow, 85 C |
| Tune mode: the same over 20 mismatch samples | at most 1% | 0.80% in 18 samples, 2 give no K, not met | tt |
| Tune mode: start, swing, supply current, return to filtering | 5 us; 20 to 60 mVpp; 60 uA; 2 us | 1.93 us; 32 to 51 mVpp; 58.9 uA; 0.63 us | slow; slow and fast; fast; fast |
| Model cutoff against the transistors, codes 16, 32 and 63 | at most 3% | 1.33% | fast, code 16 |
| Model gain at 3 MHz and f_osc against the transistors, code 32 | 0.5 dB; 2% | 0.13 dB; 0.73% | slow |
| Start-up search on the model's curves with one K: failed searches of 54 | 0 | 0 | |
| Start-up search: outputs unknown after reset | 0 | 0 | |
| Search logic after the OpenROAD flow: violations; slack at slow and fast with a 5% derate | 0; at least 0 | 0; 0.27 and 0.11 ns | |
| Stretch: wake-up | at most 1 us | 1.42 us, missed | slow |
| Stretch: HD3 | at most −45 dBc | −50.4 dBc | slow |

The drawn core passes the kit's DRC and LVS, and its own configuration `signoff/nt_div.toml` holds the DNL of
the extracted core alone to 0.5 LSB (0.28 LSB worst of 20 samples). Rows that are not met are listed in
`signoff/pending`, which CI prints: the ITUNE dip on a code step (38% at fast against 5%, with three recorded
attempts), the tune mode's calibration over mismatch (two samples of 20 give no K), and the search closed on
transistors, a later part. The figures are from `.ci/run` on a clean clone at commit 37213d9.

## Set-up

The project needs ngspice, OpenVAF (for the Verilog-A model), Icarus Verilog (for the start-up search's
testbench), OpenROAD-flow-scripts with OpenROAD and Yosys (for the search's flow), Python 3 with NumPy, gdstk (from
PyPI, for the layout), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the
design machines. `signoff` judges every row of the specification, the drawn core's DRC and LVS, and the planted
faults. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending
list.

    make job     # the whole filter at typical: its 1 MHz code, cutoff, gain and rejection
    make test    # the project's own tests

`make layout` draws the divider core and checks our own two layout rules on it, `make bench BENCH=wake
CORNER=slow` runs one bench at one corner, `make signoff` runs every configuration in `signoff/`, and `.ci/run`
does what CI does (tests, layout, sign-off, then the pending list and its own wall and CPU time). Longer runs
outside CI are `make curves` (the model's tuning curves at every corner and temperature, written to
`tests/cases/curves/`, `JOBS` at a time), `make ktable` (the tune mode's K at codes 16, 32 and 63, written to
`doc/k_table.md`), `make sweep` (all 64 codes on transistors), `make crossings` (the crossings of the ranges,
written to `doc/crossings.md`), `make results` (`doc/results.md` and the datasheet's table from the last sign-off
run) and `make plots` (the datasheet's plots from the same run, with matplotlib).
`make flow` takes the start-up search logic through the stock OpenROAD flow in `build/flow`, as the `flow` bench
of the sign-off run does, and copies the picture of the routed block to `doc/nt_search_routed.png`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one SPICE subcircuit a block: `nt_ota`, `nt_cmfb`, `nt_div` (the drawn core), `nt_bitdrv`, `nt_vgbuf`, `nt_itune`, `nt_bias`, `nt_hold`, `nt_gatecap`, `nt_osc` (the tune mode) and the top `numbat` |
| `layout/` | `nt_div.py`, the gdstk script that draws `nt_div`, and `rules.py`, our own LU.b and wide-metal check |
| `rtl/` | `nt_search`, the start-up search for the tuning code against the crystal clock |
| `benches/` | ngspice decks, one a bench; `benches/blocks/` for the block benches used while designing, `benches/crossings/` for the crossings and `benches/search/` for the search's Icarus testbench and reset test |
| `flow/` | `run.sh`, which takes `nt_search` through the stock OpenROAD flow on ihp-sg13g2 and prints its violations and slacks, with the flow's configuration, constraints and timing scripts; `scripts/flow_figures.py` reads the figures from its logs |
| `scripts/` | `measure.py` (figures from the benches' tables), `gmid_sweep.py` (gm/ID tables), `plots.py` (datasheet curves), `crossings.py`, `k_table.py` and `results.py` (generated records) |
| `signoff/` | the configurations `numbat.toml` and `nt_div.toml`, the locked limits, and `pending` |
| `model/` | `numbat.va`, the Verilog-A model (`make model` compiles it into `build/model/`), its fitted cards in `cards/` (generated by `make curves`), and `bench.py` and `fit.py`, the `model` bench's block runs and fit |
| `tests/` | unit tests of the measurements, the model's fit, the layout and the generated records, the planted faults, and the model's tuning curves in `tests/cases/curves/` |
| `doc/` | datasheet, results, crossings, design review, design notes, gm/ID table and plots |
