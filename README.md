# Numbat-Tune

Numbat-Tune is a fully differential second-order gm-C low-pass filter (Butterworth, 1 MHz cutoff) for the
receiver of a duty-cycled radio, on IHP SG13G2. Four identical transconductors form a Tow-Thomas biquad on
grounded MIM capacitors, and their bias comes from a 6-bit M-2M current divider made of one `sg13_lv_nmos` unit,
whose units are also its bit switches. The tuning code is a pin that the radio holds through sleep, so the
filter needs no relock and is filtering within about 1.5 us of enable.

```
IREF ──► nt_div ── ITUNE = IREF·code/64 ──► nt_bias ──► VBN, VBC, VCM, HOLD
D5..D0 ──┘ (M-2M ladder, VG buffer, output mirror)   ▲ EN
INP/INN ──► gm1 ──► X1 (C1) ──► gm3 ──► OUTP/OUTN (C2)
              ▲ gm2 (−OUT into X1)      ▲ gm4 (−OUT into OUT, damping)
            nt_cmfb on X1             nt_cmfb on OUT          nt_hold ties X1 and OUT to VCM in sleep
```

## Results

RESULTS_TABLE

The full table, with every corner, is in the [datasheet](doc/datasheet.md). Rows that are not met yet, and parts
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
| `spice/` | one hand-written subcircuit a block: `nt_ota`, `nt_cmfb`, `nt_div`, `nt_vgbuf`, `nt_bias`, `nt_hold` and the top `numbat` |
| `benches/` | ngspice decks, one a bench, and `benches/blocks/` for the block benches used while designing |
| `scripts/` | `measure.py` (figures from the benches' tables), `gmid_sweep.py` (gm/ID tables), `plots.py` (datasheet curves) |
| `signoff/` | the configuration `numbat.toml`, the locked limits it includes, and `pending` |
| `tests/` | unit tests of the measurements and of the benches' copies of cells, and the planted fault |
| `doc/` | datasheet, design review, design notes, gm/ID table and plots |
