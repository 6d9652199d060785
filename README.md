# Numbat-Tune

Numbat-Tune is a fully differential second-order gm-C low-pass filter (Butterworth, 1 MHz cutoff) for the
receiver of a duty-cycled radio, on IHP SG13G2. Four identical transconductors form a Tow-Thomas biquad on
grounded MIM capacitors, and their bias comes from a 6-bit M-2M current divider made of one `sg13_lv_nmos` unit,
whose units are also its bit switches. The tuning code is a pin that the radio holds through sleep, so the
filter needs no relock. It is filtering 1.41 us after enable at the worst corner, or 1.81 us when the reference
current arrives 0.4 us late (`wake` in the sign-off run below).

```
IREF ──► nt_div ── ITUNE = IREF·code/64 ──► nt_bias ──► VBN, VBC, VCM, HOLD
D5..D0 ──┘ (M-2M ladder, VG buffer, output mirror)   ▲ EN
INP/INN ──► gm1 ──► X1 (C1) ──► gm3 ──► OUTP/OUTN (C2)
              ▲ gm2 (−OUT into X1)      ▲ gm4 (−OUT into OUT, damping)
            nt_cmfb on X1             nt_cmfb on OUT          nt_hold ties X1 and OUT to VCM in sleep
```

## Results

All figures are from `signoff run signoff/numbat.toml` (the CI run) on the schematic with estimated wire
loads, worst over the tt, slow and fast corners unless a corner is named. No block is drawn yet, and the
Verilog-A model is not built yet.

| Requirement | Limit | Result | Worst at |
|---|---|---|---|
| Wake-up: supply current within 2%, output CM within 10 mV, output within 5% of its sine | at most 2 us | 1.41 us (1.16 us at tt) | slow |
| Cutoff of the best code, distance from 1 MHz, at −40, 27 and 85 C | at most 3% | 1.34% | tt, −40 C |
| 1 MHz code at typical | 32 to 44 | 35 | tt |
| Untrimmed DNL, 20 mismatch samples | at most 0.5 LSB | 0.30 LSB | tt |
| HD3, 50 mVpp at 200 kHz | at most −40 dBc | −57.9 dBc | slow |
| Input-referred noise, 1 kHz to 1 MHz | at most 200 uVrms | 124 uVrms | tt |
| Enabled supply current | at most 60 uA | 41.7 uA | tt |
| Power-down supply current | at most 500 nA | 237 nA | fast, 85 C |
| 200 kHz tone against a 3 MHz blocker, from enable | at least 17 dB | 19.0 dB | tt |
| 200 kHz gain | −1 to 1 dB | −0.57 dB | slow |
| Common-mode loop phase margin, codes 16, 32 and 63 | at least 45 deg | 78 deg (X1), 70 deg (output) | fast |
| Stretch: wake-up | at most 1 us | 1.41 us, missed | slow |
| Stretch: HD3 | at most −45 dBc | −57.9 dBc | slow |
| Model cutoff against the transistors | within 3% | not built yet | |

The datasheet (`doc/datasheet.md`) gives every row at every corner. Rows that are not met yet, and parts
that are not built yet, are listed in `signoff/pending`, which CI prints.

## Set-up

The project needs ngspice, Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on the design machines. `signoff` judges every row of the specification. Only a last
line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

    make job     # the whole filter at typical: its 1 MHz code, cutoff, gain and rejection
    make test    # the project's own tests

`make bench BENCH=wake CORNER=slow` runs one bench at one corner, `make signoff` runs every configuration in
`signoff/`, and `.ci/run` does what CI does (tests, sign-off, then the pending list).

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one SPICE subcircuit a block: `nt_ota`, `nt_cmfb`, `nt_div`, `nt_vgbuf`, `nt_bias`, `nt_hold` and the top `numbat` |
| `benches/` | ngspice decks, one a bench, and `benches/blocks/` for the block benches used while designing |
| `scripts/` | `measure.py` (figures from the benches' tables), `gmid_sweep.py` (gm/ID tables), `plots.py` (datasheet curves) |
| `signoff/` | the configuration `numbat.toml`, the locked limits it includes, and `pending` |
| `tests/` | unit tests of the measurements and of the benches' copies of cells, and the planted fault |
| `doc/` | datasheet, design review, design notes, gm/ID table and plots |
