# Numbat-Tune datasheet

Numbat-Tune is a fully differential second-order gm-C low-pass filter for the receiver of a duty-cycled radio on
IHP SG13G2. Its 1 MHz cutoff is set by a 6-bit tuning code that the radio's controller holds through sleep, so
the filter needs no relock after enable and is filtering within 2 us. The bias of all four transconductors comes
from an M-2M current divider built from one MOSFET unit, whose input looks the same at every code.

```
IREF ──► nt_itune ── ITUNE = k·IREF·code/64 ──► nt_bias ──► VBN, VBC, VCM, HOLD
D5..D0 ──┘ (nt_div: drawn M-2M ladder and mirror;   ▲ EN
            nt_vgbuf: VG buffer; six nt_bitdrv)
INP/INN ──► gm1 ──► X1 (C1) ──► gm3 ──► OUTP/OUTN (C2)
              ▲ gm2 (−OUT into X1)      ▲ gm4 (−OUT into OUT, damping)
            nt_cmfb on X1             nt_cmfb on OUT          nt_hold ties X1 and OUT to VCM in sleep
```

## Pins

| Pin | Direction | Conditions | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, −40 to 85 C | single supply |
| EN | input | CMOS level, sinks about 0.2 uA while high | 1 runs the filter, 0 puts it to sleep |
| D5..D0 | input | CMOS level, static | tuning code, D5 is the MSB |
| IREF | input, current into the pin | 5 uA while enabled, 0 in sleep, valid at most 0.4 us after EN rises | reference current; the pin sits one unit's VGS above VSS and leaves the source at least 0.27 V beyond its 0.15 V of compliance (`dnl_iref_margin`) |
| INP, INN | input | 2 kOhm source per side, common mode VCM ± 0.1 V | 50 mVpp differential nominal |
| OUTP, OUTN | output | 0.5 pF per side, no DC load | filtered output, common mode at VCM |
| VCM | output | gate loads only; at VDD in sleep | common-mode reference for the stage in front |

The top cell is `.subckt numbat VDD VSS EN IREF D5 D4 D3 D2 D1 D0 INP INN OUTP OUTN VCM` in `spice/numbat.sp`.

The radio sources IREF into the pin, for example from a PMOS mirror. The filter times its wake-up from the
arrival of IREF, so a reference that comes up to 0.4 us late costs at most that much more wake-up time.

## Operation

| EN | State | What happens |
|---|---|---|
| 0 | sleep | IREF is off, VG and every bias gate sit at VSS, the OTAs and CMFB draw no current, and HOLD ties X1 and OUT to VCM, which is switched to VDD |
| 0 to 1 | wake-up | the VG buffer slews the ladder gates as soon as IREF arrives, a PMOS follower at 2·ITUNE pulls VCM and the held nodes down to a target that follows the transconductors' headroom, and HOLD falls once ITUNE/8 has run a timer down |
| 1 | filter | HOLD is low and the two CM loops hold the outputs at VCM; a code change moves the cutoff within 2 us |
| 1 to 0 | sleep entry | the bias gates go to the rails and HOLD rises |

If EN is high while IREF is absent, the bias stays as in sleep and draws at most 0.36 uA (`idd_noiref_ua`, fast).
The filter wakes within 1.47 us of IREF's arrival (`noiref_wake_us`, slow). A code change dips or lifts ITUNE
for up to 0.28 us (`itune_recovery_us`), and by up to 38% on a 32 to 31 step (`itune_dip_pct`, fast), so a
search that measures the filter should wait 2 us after each change.

## Tuning

ITUNE is IREF·k·code/64 with k between 1.00 and 1.04 over 20 mismatch samples at tt (`dnl` in the sign-off run). Every OTA tail
carries 1.25·ITUNE and the input pairs work at gm/ID of about 16 at the typical code (the gm/ID table), so the cutoff rises more
slowly than the code, as the curves below show. The code that puts the cutoff nearest 1 MHz is 33 at tt
(`code_tt`). Code 63 reaches at least 1.057 MHz at slow and 85 C in every one of 20 mismatch samples
(`fc_top_slow_mhz`), and at fast and −40 C the best code lies within 1.70% of 1 MHz in every sample
(`fc_err_fast_mc_pct`). The code is found once per part and temperature range (the start-up search that does
this on chip is a later part). The curves below come from `make sweep`, which runs all 64 codes on the
transistors, and are plotted by `scripts/plots.py`. The lowest codes (1 to 4 at fast and −40 C, 1 and 2 at tt)
show no −3 dB point between 10 kHz and 10 MHz in that run and are left out of the curves.

![Cutoff against code](tuning.png)

## Wake-up

The `wake` bench ramps VDD with EN low, enables the filter 10 us later, puts it to sleep for 1 us and enables it
again. The wake-up time ends when the supply current is within 2% of final, the output common mode within 10 mV
and the differential output within 5% of its steady-state 200 kHz sine.

![Wake-up after power-up](wake.png)

The plot comes from `wake` at tt in the sign-off run, plotted by `scripts/plots.py`.

## Performance

Figures are from `signoff run signoff/numbat.toml`, the sign-off run that CI makes. Every bench simulates the
divider core `nt_div` extracted from its layout, with its wiring capacitance, and the other blocks from their
schematics with estimated wire loads. `results.md`, generated from the same run by `scripts/results.py`, gives
every row at every corner.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | −40 C | wcs |
| fast | ff | 1.32 V | 85 C | bcs |

| Row | Limit | Worst | At |
|---|---|---|---|
| Wake-up | at most 2 us | 1.47 us | slow |
| Wake-up with IREF 0.4 us after EN | at most 2 us | 1.85 us | slow |
| Cutoff error of the best code at −40, 27 and 85 C | at most 3% | 1.05% | tt, −40 C |
| Untrimmed DNL, 20 samples | at most 0.5 LSB | 0.28 LSB | tt |
| HD3, 50 mVpp at 200 kHz, input CM at VCM and VCM ± 0.1 V | at most −40 dBc | −50.0 dBc | slow |
| Input-referred noise, 1 kHz to 1 MHz | at most 200 uVrms | 89 uVrms | tt |
| Enabled supply current | at most 60 uA at tt | 51.6 uA | tt |
| Power-down supply current | at most 500 nA at fast | 301 nA | fast |
| 200 kHz gain, input CM at VCM and VCM ± 0.1 V | −1 to 1 dB | −0.85 dB | slow |
| 200 kHz gain at fast, 1.08 V, −40 C, input CM 0.1 V low | −1 to 1 dB | −0.93 dB | fast |
| Blocker rejection at 3 MHz | at least 17 dB | 18.8 dB | tt |
| CM loop phase margin at X1 and at the output | at least 45 deg | 83 and 74 deg | fast |
| VG buffer phase margin | at least 45 deg | 54 deg | fast |
| Transconductors' least VDS − VDSAT | at least 50 mV | 93 mV | slow |
| ITUNE dip on a code step | at most 5% | 38%, not met | fast |

The ITUNE dip is not met and stands on the pending list, with three attempts recorded in the design notes.
The stretch rows give a wake-up of 1.47 us against 1 us (missed) and HD3 of −50.2 dBc against −45 dBc (met).

## Layout of the divider core

The divider core `nt_div` is drawn by `layout/nt_div.py`, a gdstk script, as a 5 by 11 array of one NMOS unit
(w=1.8 um, l=14 um) with dummy units all round, inside a substrate-tie ring. The branches, the rungs and the
termination each have their centroid on the array's centre, and the source-side units fill its middle rows.
The PMOS column beside the array holds the mirror pair as eight fingers of 5 um in AABBBBAA order and the DUMP
twin as four more, in their own n-well with an n-tap ring. The cell is 86.4 × 41.7 um (3600 um², as `make layout` prints). It is clean
in the kit's DRC deck and matches its schematic in LVS, and its own configuration `signoff/nt_div.toml` holds
the DNL of the extracted core to 0.5 LSB over 20 samples (0.28 LSB worst, `signoff run signoff/nt_div.toml`).
Our own script `layout/rules.py` measures LU.b and the wide-metal spacing rules on the drawn GDS.

![Drawn divider core](nt_div_layout.png)

The picture is written by `layout/nt_div.py`.

## Design

| Block | Contents | Sizing |
|---|---|---|
| `nt_ota` | NMOS pair, PMOS loads on VCMFB, tail of five bias units | pair w=9u l=8u at gm/ID 16 at the typical code; loads 5 × w=1u l=3u per side; tail units w=1u l=4u |
| `nt_cmfb` | two differential pairs comparing each output with VCM, six-unit PMOS master on VCMFB | sense devices w=2u l=2u, tails 3 units a pair, 1.5·ITUNE in all |
| `nt_div` | 26 ladder units w=1.8u l=14u (25 um²) with the replica, PMOS output mirror w=20u l=2u with an `rhigh` filter, and a PMOS diode twin on DUMP | unit current sigma about 0.5% by the kit's matching coefficients |
| `nt_bitdrv` | a VDD inverter and two drivers supplied from VG with current-limited pull-downs, one a bit | T rises and C falls in about 40 ns, T falls over 60 to 100 ns |
| `nt_vgbuf` | class-AB follower: an input pair whose sources are held by flipped followers of the other input, 1:3 output mirrors | 18 um² followers and pair at gm/ID 16, 0.83 uA branches; offset sigma 1.5 mV (`vgoffset` block bench, tt) |
| `nt_itune` | the parent of `nt_div`, `nt_vgbuf`, six `nt_bitdrv` and the enable buffer | |
| `nt_bias` | ITUNE diode of 4 units, VBC copy, VCM target and PMOS follower, ITUNE detector, HOLD timer, enable logic | VCM from 0.68 V at code 16 to 0.82 V at code 63 (`bias` block bench) |
| `nt_hold` | transmission gates from X1P, X1N, OUTP, OUTN to VCM | w=6u l=0.13u each device |
| `numbat` | C1 and C2 as grounded `cap_cmim` | C1 63.1 × 63.1 um, C2 35.2 × 35.2 um, plus the 0.5 pF load |

Every device size comes from the gm/ID tables in `gmid_table.csv` (plotted in `gmid.png`), which
`scripts/gmid_sweep.py` sweeps from the kit's `sg13_lv_nmos` and `sg13_lv_pmos`. The crossings of the
specification's ranges (slow and cold at high supply, fast and hot at low supply, and passives against
transistors) are recorded in `crossings.md`, generated by `make crossings`.

## Later parts

A Verilog-A model, compiled with OpenVAF, will carry the four gm cells with their gm(I) law fitted at each
corner, C1 and C2, and the 64 divider ratios, so that it holds the whole tuning curve.

A start-up search will find the 1 MHz code against the radio's 32 MHz crystal clock, by counting clock cycles
over a number of periods of the filter in a tune mode. The tune mode must make the biquad oscillate at a
frequency that bears one fixed ratio to the cutoff at every corner and temperature. Reversing a part of gm4
while the rest still damps does not oscillate, and letting the pairs compress sets the frequency by the output
conductance and the supply. So the tune mode must switch off the rest of gm4 and keep the pairs linear with an
amplitude control, and the search must be tested with one fixed ratio over all corners and temperatures.
