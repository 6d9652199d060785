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
| IREF | input, current into the pin | 5 uA while enabled, 0 in sleep, valid at most 0.4 us after EN rises | reference current; the pin sits one unit's VGS above VSS (0.66 V at tt) and leaves the source at least 0.42 V of room at 1.08 V |
| INP, INN | input | 2 kOhm source per side, common mode VCM ± 0.1 V | 50 mVpp differential nominal |
| OUTP, OUTN | output | 0.5 pF per side, no DC load | filtered output, common mode at VCM |
| VCM | output | gate loads only | common-mode reference for the stage in front |

The radio sources IREF into the pin, for example from a PMOS mirror. The filter times its wake-up from the
arrival of IREF, so a reference that comes up to 0.4 us late costs at most that much more wake-up time.

## Operation

| EN | State | What happens |
|---|---|---|
| 0 | sleep | IREF is off, VG and every bias gate sit at VSS, the OTAs and CMFB draw no current, and HOLD ties X1 and OUT to VCM, which a keeper of about 30 nA holds |
| 0 to 1 | pre-charge | the VG buffer slews the ladder gates as soon as IREF arrives, a group of 29 VCM units drives VCM and the held nodes hard, and HOLD stays high until a timer charged by an eighth of ITUNE trips |
| 1 | filter | HOLD is low and the two CM loops hold the outputs at VCM; a code change moves the cutoff within 2 us |
| 1 to 0 | sleep entry | the bias gates go to VSS and HOLD rises |

If EN is high while IREF is absent, HOLD stays high and the filter waits. It starts as soon as IREF arrives.
Note that the VCM pre-charge group stays on in that state.

## Tuning

ITUNE is IREF·k·code/64 with k between 0.94 and 1.05 over 20 mismatch samples at tt. Every OTA tail carries
1.25·ITUNE and the input pairs work at gm/ID of about 11, so the cutoff rises with about the 0.65th power of
the code. The code that puts the cutoff nearest 1 MHz is found once per part and temperature range (the start-up
search that does this on chip is a later part). The curve below comes from `tune` in the sign-off run.

![Cutoff against code](tuning.png)

## Wake-up

The `wake` bench ramps VDD with EN low, enables the filter 10 us later, puts it to sleep for 1 us and enables it
again. The wake-up time ends when the supply current is within 2% of final, the output common mode within 10 mV
and the differential output within 5% of its steady-state 200 kHz sine.

![Wake-up after power-up](wake.png)

## Performance

Figures are from `signoff run signoff/numbat.toml` on the schematic (with estimated wire loads), worst over the
corners of the table that follows. A figure with a model or extracted layout says so.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | −40 C | wcs |
| fast | ff | 1.32 V | 85 C | bcs |

RESULTS_TABLE

## Design

| Block | Contents | Sizing |
|---|---|---|
| `nt_ota` | NMOS pair, PMOS loads on VCMFB, tail of five bias units | pair w=3.25u l=8u at gm/ID 11.3 (19 uS at 1.7 uA per side); loads 5 × w=1u l=3u per side; tail units w=1u l=4u |
| `nt_cmfb` | two differential pairs comparing each output with VCM, six-unit PMOS master on VCMFB | sense devices w=2u l=2u, tails 3 units a pair, 1.5·ITUNE in all |
| `nt_div` | 25 ladder units w=1.8u l=14u (25 um²), replica unit, bit inverters supplied from VG, PMOS output mirror w=20u l=2u | unit current sigma about 0.5%, DNL 0.33 LSB worst of 20 samples at tt |
| `nt_vgbuf` | class-AB follower: an input pair whose sources are held by flipped followers of the other input, 1:10 output mirrors | about 3.4 uA settled, tens of microamps of pull-up while VG is low |
| `nt_bias` | ITUNE diode of 4 units, VBC copy, VCM reference and 29-unit pre-charge group, keeper, HOLD timer, enable logic | VCM 0.69 V at tt, 0.79 V at slow, 0.59 V at fast |
| `nt_hold` | transmission gates from X1P, X1N, OUTP, OUTN to VCM | w=6u l=0.13u each device |
| `numbat` | C1 and C2 as grounded `cap_cmim` | C1 52 × 52 um (4.1 pF), C2 30 × 30 um (1.35 pF) plus the 0.5 pF load |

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
