# Numbat-Tune datasheet

Numbat-Tune is a fully differential second-order gm-C low-pass filter for the receiver of a duty-cycled radio on
IHP SG13G2. Its 1 MHz cutoff is set by a 6-bit tuning code that the radio's controller holds through sleep, so
the filter needs no relock after enable and is filtering within 2 us. The bias of all four transconductors comes
from an M-2M current divider built from one MOSFET unit, whose input looks the same at every code.

```
IREF ──► nt_div ── ITUNE = IREF·code/64 ──► nt_bias ──► VBN, VBC, VCM, HOLD
D5..D0 ──┘ (M-2M ladder, VG buffer, output mirror)   ▲ EN
INP/INN ──► gm1 ──► X1 (C1) ──► gm3 ──► OUTP/OUTN (C2)
              ▲ gm2 (−OUT into X1)      ▲ gm4 (−OUT into OUT, damping)
            nt_cmfb on X1             nt_cmfb on OUT          nt_hold ties X1 and OUT to VCM in sleep
```

## Pins

| Pin | Direction | Conditions | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, −40 to 85 C | single supply |
| EN | input | CMOS level | 1 runs the filter, 0 puts it to sleep |
| D5..D0 | input | CMOS level, static | tuning code, D5 is the MSB |
| IREF | input, current into the pin | 5 uA while enabled, 0 in sleep, valid at most 0.4 us after EN rises | reference current; the pin sits one unit's VGS above VSS (0.67 V at tt) and leaves the source at least 0.42 V of room at 1.08 V (`dnl` in the sign-off run) |
| INP, INN | input | 2 kOhm source per side, common mode VCM ± 0.1 V | 50 mVpp differential nominal |
| OUTP, OUTN | output | 0.5 pF per side, no DC load | filtered output, common mode at VCM |
| VCM | output | gate loads only | common-mode reference for the stage in front |

The top cell is `.subckt numbat VDD VSS EN IREF D5 D4 D3 D2 D1 D0 INP INN OUTP OUTN VCM` in `spice/numbat.sp`.

The radio sources IREF into the pin, for example from a PMOS mirror. The filter times its wake-up from the
arrival of IREF, so a reference that comes up to 0.4 us late costs at most that much more wake-up time.

## Operation

| EN | State | What happens |
|---|---|---|
| 0 | sleep | IREF is off, VG and every bias gate sit at VSS, the OTAs and CMFB draw no current, and HOLD ties X1 and OUT to VCM, which a keeper of about 28 nA at fast holds (`bias` block bench) |
| 0 to 1 | pre-charge | the VG buffer slews the ladder gates as soon as IREF arrives, a group of 29 VCM units drives VCM and the held nodes hard, and HOLD stays high until a timer charged by an eighth of ITUNE trips |
| 1 | filter | HOLD is low and the two CM loops hold the outputs at VCM; a code change moves the cutoff within 2 us |
| 1 to 0 | sleep entry | the bias gates go to VSS and HOLD rises |

If EN is high while IREF is absent, HOLD stays high and the filter waits. It starts as soon as IREF arrives.
Note that the VCM pre-charge group stays on in that state and draws about 86 uA at fast (`bias` block bench).

## Tuning

ITUNE is IREF·k·code/64 with k between 0.93 and 1.05 over 20 mismatch samples at tt (`dnl`). Every OTA tail carries
1.25·ITUNE and the input pairs work at gm/ID of about 11 at tt (`ota` block bench), so the cutoff rises more
slowly than the code, as the curves below show. The code that puts the cutoff nearest 1 MHz is found once per
part and temperature range (the start-up search that does this on chip is a later part). The curves below come from `tune` in the sign-off run and are
plotted by `scripts/plots.py`. At slow and 85 C the top code reaches just 1.01 MHz.

![Cutoff against code](tuning.png)

## Wake-up

The `wake` bench ramps VDD with EN low, enables the filter 10 us later, puts it to sleep for 1 us and enables it
again. The wake-up time ends when the supply current is within 2% of final, the output common mode within 10 mV
and the differential output within 5% of its steady-state 200 kHz sine.

![Wake-up after power-up](wake.png)

The plot comes from `wake` at tt in the sign-off run, plotted by `scripts/plots.py`.

## Performance

Figures are from `signoff run signoff/numbat.toml` on the schematic (with estimated wire loads), worst over the
corners of the table that follows. A figure with a model or extracted layout says so.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | −40 C | wcs |
| fast | ff | 1.32 V | 85 C | bcs |

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Wake-up (`wake`) | at most 2 us | 1.16 us | 1.41 us | 1.09 us |
| Wake-up with IREF 0.4 us after EN (`wake`) | at most 2 us | 1.56 us | 1.81 us | 1.49 us |
| VG within 1% after enable (`wake`) | at most 0.5 us | 0.38 us | 0.40 us | 0.44 us |
| Output CM move after HOLD falls (`wake`) | at most 50 mV | 7.8 mV | 1.1 mV | 15.6 mV |
| 1 MHz code at the corner's temperature (`job`) | 32 to 44 at tt | 35 | 30 | 38 |
| Cutoff error of the best code at −40 / 27 / 85 C (`tune`) | at most 3% | 1.34 / 0.55 / 0.17% | 0.77 / 0.09 / 0.21% | 1.27 / 0.53 / 0.21% |
| Untrimmed DNL, worst of 20 samples (`dnl`) | at most 0.5 LSB | 0.30 LSB | | |
| Least VDS − VDSAT of a conducting switch unit (`dnl`) | at least 0.05 V | 0.23 V | 0.14 V | 0.34 V |
| IREF pin's room beyond the source's 0.15 V (`dnl`) | at least 0 V | 0.38 V | 0.27 V | 0.49 V |
| HD3 (`hd3`) | at most −40 dBc | −62.6 dBc | −57.9 dBc | −65.9 dBc |
| HD3, input CM at VCM ± 0.1 V (`hd3`) | at most −40 dBc | −62.4 dBc | −57.7 dBc | −65.6 dBc |
| Input-referred noise (`noise`) | at most 200 uVrms | 124 uVrms | | |
| 200 kHz gain (`job`) | −1 to 1 dB | −0.53 dB | −0.57 dB | −0.54 dB |
| 200 kHz gain, input CM at VCM ± 0.1 V (`job`) | −1 to 1 dB | −0.68 dB | −0.74 dB | −0.74 dB |
| Blocker rejection at 3 MHz (`job`) | at least 17 dB | 19.0 dB | | |
| Enabled supply current (`wake`) | at most 60 uA at tt | 41.7 uA | 34.0 uA | 47.7 uA |
| Power-down supply current (`wake`) | at most 500 nA at fast | 34 nA | 18 nA | 237 nA |
| CM loop phase margin at X1 (`cmstab`) | at least 45 deg | 79 deg | 81 deg | 78 deg |
| CM loop phase margin at the output (`cmstab`) | at least 45 deg | 71 deg | 73 deg | 70 deg |
| VG buffer phase margin, filter state (`vgbuf`) | at least 45 deg | 66 deg | 71 deg | 74 deg |
| VG buffer phase margin, slewing state (`vgbuf`) | at least 45 deg | 54 deg | 98 deg | 54 deg |
| ITUNE dip on a 31 to 32 step (`codestep`) | at most 5% | 8.4% | 13.6% | 12.2% |
| ITUNE recovery after that step (`codestep`) | at most 2 us | 0.16 us | 0.21 us | 0.13 us |

The ITUNE dip is not met yet and stands on the pending list. The section on the code-step glitch in the
design notes gives its cause.

## Design

| Block | Contents | Sizing |
|---|---|---|
| `nt_ota` | NMOS pair, PMOS loads on VCMFB, tail of five bias units | pair w=3.25u l=8u at gm/ID 11.3, 19 uS at 1.7 uA per side (`ota` block bench, tt); loads 5 × w=1u l=3u per side; tail units w=1u l=4u |
| `nt_cmfb` | two differential pairs comparing each output with VCM, six-unit PMOS master on VCMFB | sense devices w=2u l=2u, tails 3 units a pair, 1.5·ITUNE in all |
| `nt_div` | 25 ladder units w=1.8u l=14u (25 um²) and a replica unit; per bit a VDD inverter and two drivers supplied from VG with current-limited pull-downs; PMOS output mirror w=20u l=2u with an `rhigh` filter | unit current sigma about 0.5% by the kit's matching coefficients; DNL 0.30 LSB worst of 20 samples at tt (`dnl`) |
| `nt_vgbuf` | class-AB follower: an input pair whose sources are held by flipped followers of the other input, 1:10 output mirrors | a small settled current, with a pull-up that grows steeply while VG is below the replica |
| `nt_bias` | ITUNE diode of 4 units, VBC copy, VCM reference and 29-unit pre-charge group, keeper, HOLD timer, enable logic | VCM 0.69 V at tt, 0.79 V at slow, 0.59 V at fast (`bias` block bench) |
| `nt_hold` | transmission gates from X1P, X1N, OUTP, OUTN to VCM | w=6u l=0.13u each device |
| `numbat` | C1 and C2 as grounded `cap_cmim` | C1 52 × 52 um (4.1 pF at the kit's 1.5 fF/um²), C2 30 × 30 um (1.35 pF) plus the 0.5 pF load |

Every device size comes from the gm/ID tables in `gmid_table.csv` (plotted in `gmid.png`), which
`scripts/gmid_sweep.py` sweeps from the kit's `sg13_lv_nmos` and `sg13_lv_pmos`.

## Later parts

A Verilog-A model, compiled with OpenVAF, will carry the four gm cells with their gm(I) law fitted at each
corner, C1 and C2, and the 64 divider ratios, so that it holds the whole tuning curve.

A start-up search will find the 1 MHz code against the radio's 32 MHz crystal clock, by counting clock cycles
over a number of periods of the filter in a tune mode. The tune mode must make the biquad oscillate at a
frequency that bears one fixed ratio to the cutoff at every corner and temperature. Reversing a part of gm4
while the rest still damps does not oscillate, and letting the pairs compress sets the frequency by the output
conductance and the supply. So the tune mode must switch off the rest of gm4 and keep the pairs linear with an
amplitude control, and the search must be tested with one fixed ratio over all corners and temperatures.
