# Numbat-Tune datasheet

Numbat-Tune is a fully differential second-order gm-C low-pass filter for the receiver of a duty-cycled radio on
IHP SG13G2. Its 1 MHz cutoff is set by a 6-bit tuning code that the radio's controller holds through sleep, so
the filter needs no relock after enable and is filtering within 2 us. Four equal transconductors form a
Tow-Thomas biquad on grounded MIM capacitors, and their bias comes from an M-2M current divider built from one
MOSFET unit, whose input looks the same at every code. In tune mode the biquad oscillates at its natural
frequency with a regulated swing, and a start-up search in logic counts that oscillation against the radio's
32 MHz crystal to find the 1 MHz code once. A Verilog-A model carries the whole tuning curve, in both modes, for
system simulation.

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

## Pins

| Pin | Direction | Conditions | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, −40 to 85 C | single supply |
| EN | input | CMOS level, sinks the DC current of a long NMOS diode to VSS while high | 1 runs the filter, 0 puts it to sleep |
| D5..D0 | input | CMOS level, static while filtering | tuning code, D5 is the MSB |
| IREF | input, current into the pin | 5 uA while enabled, 0 in sleep, valid at most 0.4 us after EN rises | reference current; the pin sits one unit's VGS above VSS and leaves the source at least 0.27 V beyond its 0.15 V of compliance (`dnl_iref_margin`) |
| INP, INN | input | 2 kOhm source per side, common mode VCM ± 0.1 V | 50 mVpp differential nominal |
| OUTP, OUTN | output | 0.5 pF per side, no DC load | filtered output, common mode at VCM |
| VCM | output | gate loads only; at VDD in sleep | common-mode reference for the stage in front |
| TUNE | input | CMOS level, acts only while EN is high | 1 turns the biquad into an oscillator at its natural frequency (tune mode) |
| OSC | output | CMOS level, 0.1 pF load | the tune-mode oscillation as a logic level for the search; low outside tune mode |

The top cell is `.subckt numbat VDD VSS EN IREF D5 D4 D3 D2 D1 D0 INP INN OUTP OUTN VCM TUNE OSC` in `spice/numbat.sp`,
and the model `model/numbat.va` has the same pins. The radio sources IREF into the pin, for example from a PMOS
mirror.

## States and timing

| EN | State | What happens |
|---|---|---|
| 0 | sleep | IREF is off, VG and every bias gate sit at VSS, the OTAs and CMFB draw no current, and HOLD ties X1 and OUT to VCM, which is switched to VDD |
| 0 to 1 | wake-up | the VG buffer slews the ladder gates as soon as IREF arrives, a PMOS follower at 2·ITUNE pulls VCM and the held nodes down to a target that follows the transconductors' headroom, and HOLD falls once ITUNE/8 has run a timer down |
| 1 | filter | HOLD is low and the two CM loops hold the outputs at VCM |
| 1, TUNE 1 | tune | once HOLD is low, a kick starts the oscillation, a negative conductance on the outputs regulated by an amplitude loop holds it, and OSC toggles at f_osc; TUNE falling returns to the filter state |
| 1 to 0 | sleep entry | the bias gates go to the rails and HOLD rises |

The filter times its wake-up from the arrival of IREF, so a reference that comes up to 0.4 us late costs at most
that much more. If EN is high while IREF is absent, the bias stays as in sleep. The wake-up time ends when the
supply current is within 2% of final, the output common mode within 10 mV and the differential output within 5%
of its steady-state 200 kHz sine.

| Parameter | Limit | Worst | At | Bench |
|---|---|---|---|---|
| Wake-up from EN | at most 2 us | 1.42 us | slow | `wake` |
| Wake-up with IREF 0.4 us after EN | at most 2 us | 1.82 us | slow | `wake` |
| Wake-up from IREF's arrival after 10 us enabled without it | at most 2 us | 1.43 us | slow | `noiref` |
| VG within 1% of final after EN | at most 0.5 us | 0.40 us | fast | `wake` |
| Supply current with EN high and IREF absent | at most 10 uA | 0.32 uA | fast | `noiref` |
| ITUNE within 1% after a code step (31 to 32 or 32 to 31) | at most 2 us | 0.28 us | fast | `codestep` |
| ITUNE dip on that code step | at most 5% | 38.5%, not met | fast | `codestep` |

After a code change ITUNE is within 1% of its new value in 0.28 us, but it dips by up to 38% on a 32 to 31
step on the way, so a code should only change while the received signal does not matter. The start-up search waits
3 us after each of its code changes for this reason.

![Wake-up after power-up](wake.png)

The wake-up waveform is `wake` at tt in the sign-off run. It ramps VDD with EN low, enables the filter 10 us
later, puts it to sleep for 1 us and enables it again.

## Tuning law

ITUNE is IREF·k·code/64, with k between 1.00 and 1.04 over 20 mismatch samples at tt (`dnl` in the sign-off
run). Every OTA tail carries 1.24 times ITUNE at the typical code at tt (operating point of the `tune` deck at
code 34), and the input pairs move from weak towards strong
inversion over the codes, so gm, and with it the cutoff, rises more slowly than the code. The capacitors move by
±10% with the MIM corner and gm/C by about 1/T, so the 1 MHz code moves with corner and temperature:

| 1 MHz code (model) | −40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 24 | 33 | 44 |
| slow | 29 | 41 | 54 |
| fast | 19 | 27 | 35 |

In the sign-off run (`.ci/run` on a clean clone at commit 37213d9), on transistors, the best code lies within 1.42%
of 1 MHz at every corner and temperature, worst at fast and −40 C (`fc_err_pct`), code 63 reaches at least 1.07 MHz
at slow and 85 C in every one of 20 mismatch samples (`fc_top_slow_mhz`), and at fast and −40 C the best code lies
within 1.23% in every sample (`fc_err_fast_mc_pct`). At the 1 MHz code one step moves the cutoff by 1.1% at slow
and 85 C and by 3.9% at fast and −40 C (model). Codes 1 and 2 at tt (up to 4 at fast and −40 C) give too little
ITUNE to wake the bias, and the filter stays as in sleep there.

![Cutoff against code](tuning.png)

The curves (w0, cutoff and tune-mode frequency of every code) come from the Verilog-A model, fitted at each corner
and temperature by the `model` bench (`make curves`, which writes `tests/cases/curves/` and `model/cards/`), and
are plotted by `scripts/plots.py`.

## Tune mode

With EN and TUNE high, once HOLD has fallen, `nt_osc` turns the biquad into an oscillator at its natural
frequency w0, and OSC carries the oscillation at CMOS level for the start-up search. gm4 keeps its bias and its
damping, and a cross-coupled NMOS pair on the outputs, at gm4's current density, cancels it. The pair's PMOS
sources copy a replica of its tail, so the output common-mode loop sees little of the tune mode. An energy
detector (squarers on OUTP − OUTN and on X1P − X1N, weighted 1 to 2 as C2 is to C1, so that the sum has little
ripple at twice the frequency) trims the pair's tail through an integrator with a zero, and holds the swing at
30 to 55 mVpp. A limiter bounds the tail near 2·ITUNE where the loop winds up, as it does at DC. The kick is a
differential step from small MIM capacitors, driven when "TUNE high and HOLD low" becomes true, because HOLD
shorts X1 and the outputs until the wake-up ends and a symmetric circuit does not start by itself. OSC comes from
a current comparator on copies of the OUT detector's load currents.

Every gate on X1 and the outputs keeps its filter-mode bias, and `nt_osc` puts on X1 twice the pair, sources and
kick plates that it puts on the outputs, so C2/C1, and with it Q, is the same in both modes. Outside tune mode
its bias line sits at VSS and it draws only leakage (28 nA at fast and 85 C). It takes its bias from VBN, so its
current follows the code.

![Tune mode](osc.png)

The waveform is `osc` at tt in the sign-off run. EN and TUNE rise together, so
the oscillation starts with HOLD's release; TUNE then falls, the filter returns to filtering, and TUNE rises
again. The lower plot shows four settled periods with OSC.

The `osc` bench runs the whole filter at the corner's 1 MHz code, found by the same binary search as in the other
benches. It counts f_osc over whole periods of OSC once the swing has settled, then takes that code's cutoff from
an AC run. K = fc / f_osc is the calibration that the search uses. At each corner and temperature
(`signoff sim signoff/numbat.toml osc --corner tt,slow,fast`, which runs −40, 27 and 85 C for `osc_cal_err_pct`):

| Corner | Temperature | Code | f_osc | fc | K | Swing | Start | Supply current | TUNE falling to filtering |
|---|---|---|---|---|---|---|---|---|---|
| tt | −40 C | 25 | 1.0071 MHz | 1.0034 MHz | 0.9964 | 32.2 mVpp | 0.0 us | 39.5 uA | 0.62 us |
| tt | 27 C | 34 | 0.9944 MHz | 0.9921 MHz | 0.9977 | 41.1 mVpp | 0.95 us | 49.2 uA | 0.63 us |
| tt | 85 C | 46 | 1.0063 MHz | 1.0061 MHz | 0.9998 | 51.0 mVpp | 2.93 us | 61.6 uA | 0.58 us |
| slow | −40 C | 29 | 1.0075 MHz | 1.0057 MHz | 0.9982 | 32.1 mVpp | 1.93 us | 39.8 uA | 0.57 us |
| slow | 27 C | 40 | 1.0047 MHz | 1.0034 MHz | 0.9987 | 41.1 mVpp | 1.93 us | 51.0 uA | 0.62 us |
| slow | 85 C | 53 | 1.0016 MHz | 0.9970 MHz | 0.9955 | 52.7 mVpp | 2.95 us | 63.5 uA | 0.63 us |
| fast | −40 C | 22 | 1.0178 MHz | 1.0142 MHz | 0.9964 | 33.3 mVpp | 1.91 us | 40.4 uA | 0.58 us |
| fast | 27 C | 30 | 1.0027 MHz | 1.0011 MHz | 0.9985 | 41.9 mVpp | 1.94 us | 49.2 uA | 0.62 us |
| fast | 85 C | 39 | 0.9894 MHz | 0.9935 MHz | 1.0041 | 51.5 mVpp | 0.95 us | 58.9 uA | 0.63 us |

The start runs from "TUNE high and HOLD low" to the swing within 10% of its final value, the worse of the start
with EN and the start with TUNE alone, and is resolved to about one period. The rows at each corner's own
temperature are `osc_start_us`, `osc_amp_mvpp`, `idd_tune_ua` and `tune_exit_us`. The supply current in tune mode
is above 60 uA at tt and slow at 85 C, where the 1 MHz codes are 46 and 53, which no row covers.

One K serves: the design's K is 1.0002 (`K_PPM` in `rtl/nt_search.sv`), and K lies within 0.48% of it at every
corner and temperature above. Over 20 mismatch samples at tt (`osc_mc` in the sign-off run), 18 samples give K
from 0.9929 to 1.0083 (sigma 0.47%), all within 0.80% of the design's K. In two samples the swing dips to 21 to
23 mVpp after the start and recovers slowly, so OSC stops toggling or the count does not settle within the bench's
14 us, and those samples give no K. The row `osc_cal_mc_pct` is on
the pending list for that reason. The K table at codes 16, 32 and 63 (`k_table.md`, written by `make ktable`) puts K between 0.9924 and
1.0066 at every corner, temperature and code that measured, 24 of 27 (three runs at code 16 when hot give no
figure, because the swing of the second start had not settled by the end of the record), so one K also serves
away from the 1 MHz codes.

K depends on the load on the outputs, which is part of C2. With 0.6 pF on each output instead of 0.5 pF, f_osc at
tt falls by 1.6% while the cutoff moves by only 0.03%, because the Butterworth cutoff rises with Q as w0 falls.
K therefore rises by 1.66% per 100 fF of load on each output (`signoff sim signoff/numbat.toml osc --corner tt
--at cload=6e-13`), and the load must stay within about ±30 fF of 0.5 pF for K to stay within 0.5%.

| Current at the 1 MHz code | slow | tt | fast |
|---|---|---|---|
| ITUNE diode | 2.20 uA | 2.72 uA | 3.16 uA |
| Four transconductor tails | 10.37 uA | 13.47 uA | 16.10 uA |
| Two CMFB amplifiers | 4.43 uA | 6.08 uA | 7.51 uA |
| VCM follower, after HOLD falls | 1.10 uA | 1.45 uA | 1.75 uA |
| VCM target | 2.10 uA | 2.77 uA | 3.33 uA |
| ITUNE copy | 2.23 uA | 2.92 uA | 3.51 uA |
| VBC line | 1.12 uA | 1.47 uA | 1.77 uA |
| `nt_gatecap` replica | 0.55 uA | 0.71 uA | 0.84 uA |
| VG buffer | 6.11 uA | 7.66 uA | 8.92 uA |
| Divider, drivers and leakage | 5.00 uA | 5.08 uA | 5.29 uA |
| Filter mode | 35.2 uA | 44.3 uA | 52.2 uA |
| Tune-mode parts | 3.8 uA | 4.9 uA | 6.7 uA |
| Tune mode | 39.8 uA | 49.2 uA | 58.9 uA |

The groups come from the `current` block bench 4 us after enable (`benches/blocks/current.sp`), the filter-mode
total from `wake` and the tune-mode figures from `osc`, each at the corner's own temperature. The tune-mode parts
are the current in tune mode less the current after TUNE falls in the same `osc` run, so the last three lines do
not add up exactly.

## Start-up search

`nt_search` finds the code whose cutoff is nearest 1 MHz by counting the tune mode's oscillation. The tune mode
runs on transistors (see Tune mode), but the search is not yet connected to it, so today it runs only in its
testbench. The search sets the six bits by successive approximation, then measures the result and the codes on
either side and keeps the one nearest the target. Each measurement counts crystal cycles over 64 periods of `osc`,
after a wait of 3 us (96 cycles) for ITUNE to settle from the code change.

The target comes from one calibration, K = fc / f_osc at the 1 MHz code, which the RTL holds in parts per million
as `K_PPM`, 1000200 from the `osc` runs above. The target is 64 periods of f_osc = 1 MHz / K at 32 MHz, rounded,
so K = 1.0002 gives 2048 cycles. The scripts that need K (the `search`, `osc` and `osc_mc` benches) read it from
that line of
`rtl/nt_search.sv`. `found` is high when the kept code's count lies within 3% of the target. A search takes 9
measurements. Counted from the design (not measured), that is about 0.6 ms near 1 MHz, and at most about 72,000
clock cycles (2.3 ms) if `osc` stops, because each count ends at twice the target.

| Port | Direction | Function |
|---|---|---|
| clk | input | 32 MHz crystal clock |
| rst_n | input | asynchronous reset, active low |
| start | input | a high level in the idle or finished state begins a search |
| osc | input | the filter's oscillation in tune mode, asynchronous, synchronised inside |
| code[5:0] | output | the tuning code, held after the search, 32 after reset |
| done, found | output | the search has ended; the kept code's count lies within 3% of the target |

K follows Q, which C1 and C2 now hold by construction (see Design). The search's testbench (`search`) runs 54
searches on the model's curves at every corner and temperature and on perturbed copies (a DNL step of 0.5 LSB at
a major carry, the divider gain 10% off either way, a top code below 1 MHz). Its `osc` runs at each code's
tune-mode frequency from the curves (`fosc_hz`), follows every code change with the worst ITUNE transient of
`codestep`, and each kept code is judged on its cutoff. On the curves of this design (`make curves`) the model's
own K at the 1 MHz code lies between 0.9884 (slow, 85 C) and 1.0013 (fast, −40 C), against 0.9955 to 1.0041 on
transistors (see Tune mode), and with the design's K of 1.0002 all 54 searches pass (`python3
benches/search/run.py` on those curves).

In the `flow` bench of the sign-off run the logic goes through the kit's stock OpenROAD flow (`flow/run.sh`)
with 747 cells on a 29,500 um² core at 39% utilisation. It routes with no DRC or antenna violation, and with a 5% derate it keeps 0.28 ns of slack at
the slow Liberty corner (1.08 V, 125 C) and 0.11 ns at the fast one (1.32 V, −40 C), both set by hold.

![Routed search logic](nt_search_routed.png)

## Performance

Every row of the specification and of the project's own configuration is given below at each corner, from the
sign-off run that CI makes. Each figure is the worst of its corner over the row's temperatures, cases and
mismatch samples. The view column says what the row was judged on. Every transistor bench simulates the divider
core `nt_div` extracted from its layout, with its wiring capacitance, and the other blocks from their schematics
with estimated wire loads.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | −40 C | wcs |
| fast | ff | 1.32 V | 85 C | bcs |

<!-- results: generated by scripts/results.py, do not edit -->

From `signoff run signoff/numbat.toml in .ci/run on a fresh clone of commit 37213d9`.

| Row | Limit | Unit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|---|
| `wake_us` | at most 2 | us | 1.15 | 1.421 | 1.084 | transistors, core extracted | met |
| `fc_err_pct` | at most 3 | % | 0.7913 | 0.5669 | 1.416 | transistors, core extracted | met |
| `dnl_lsb` | at most 0.5 | LSB | 0.2755 |  |  | transistors, core extracted | met |
| `hd3_dbc` | at most -40 | dBc | -55.62 | -50.38 | -59.43 | transistors, core extracted | met |
| `noise_uvrms` | at most 200 | uV | 90.18 |  |  | transistors, core extracted | met |
| `idd_on_ua` | at most 60 | uA | 44.33 |  |  | transistors, core extracted | met |
| `idd_off_na` | at most 500 | nA |  |  | 292.6 | transistors, core extracted | met |
| `wake_us_stretch` | at most 1 | us | 1.15 | 1.421 | 1.084 | transistors, core extracted | missed (stretch) |
| `hd3_dbc_stretch` | at most -45 | dBc | -55.62 | -50.38 | -59.43 | transistors, core extracted | met (stretch) |
| `code_tt` | at least 32, at most 44 | code | 34 |  |  | transistors, core extracted | met |
| `job_tt` | at least 17 | dB | 18.66 |  |  | transistors, core extracted | met |
| `job_gain_db` | at least -1, at most 1 | dB | -0.6471 | -0.6752 | -0.6807 | transistors, core extracted | met |
| `cm1_pm_deg` | at least 45 | deg | 73.12 | 75.13 | 71.36 | transistors, core extracted | met |
| `cm2_pm_deg` | at least 45 | deg | 66.75 | 68.93 | 65 | transistors, core extracted | met |
| `model_fc16_pct` | at most 3 | % | 0.4934 | 1.02 | 1.327 | model against transistors | met |
| `model_fc32_pct` | at most 3 | % | 0.4333 | 0.7749 | 0.711 | model against transistors | met |
| `model_fc63_pct` | at most 3 | % | 0.2089 | 0.4967 | 0.4414 | model against transistors | met |
| `search_failures` | at most 0 | count | 0 |  |  | RTL in Icarus, model curves | met |
| `search_cases` | at least 20 | count | 54 |  |  | RTL in Icarus, model curves | met |
| `search_reset_unknowns` | at most 0 | count | 0 |  |  | RTL in Icarus, model curves | met |
| `flow_violations` | at most 0 | count | 0 |  |  | routed gates | met |
| `flow_slack_slow_ns` | at least 0 | ns | 0.2734 |  |  | routed gates | met |
| `flow_slack_fast_ns` | at least 0 | ns | 0.1101 |  |  | routed gates | met |
| `dnl_sat_margin` | at least 0.05 | V | 0.2409 | 0.1517 | 0.346 | transistors, core extracted | met |
| `dnl_iref_margin` | at least 0 | V | 0.3802 | 0.2729 | 0.489 | transistors, core extracted | met |
| `vg_settle_us` | at most 0.5 | us | 0.3783 | 0.3726 | 0.4016 | transistors, core extracted | met |
| `cm_excursion_mv` | at most 50 | mV | 10.61 | 8.109 | 23.55 | transistors, core extracted | met |
| `wake_iref_late_us` | at most 2 | us | 1.567 | 1.824 | 1.506 | transistors, core extracted | met |
| `itune_dip_pct` | at most 5 | % | 27.76 | 23.8 | 38.49 | transistors, core extracted | missed |
| `itune_recovery_us` | at most 2 | us | 0.1869 | 0.2475 | 0.2829 | transistors, core extracted | met |
| `vgbuf_pm_filter_deg` | at least 45 | deg | 59.38 | 62.3 | 58.13 | transistors, core extracted | met |
| `vgbuf_pm_slew_deg` | at least 45 | deg | 59.47 | 70.93 | 54.1 | transistors, core extracted | met |
| `job_gain_icm_db` | at least -1, at most 1 | dB | -0.7031 | -0.7499 | -0.7448 | transistors, core extracted | met |
| `hd3_icm_dbc` | at most -40 | dBc | -55.57 | -50.3 | -58.88 | transistors, core extracted | met |
| `fc_top_slow_mhz` | at least 1.03 | MHz |  | 1.07 |  | transistors, core extracted | met |
| `fc_err_fast_mc_pct` | at most 3 | % |  |  | 1.23 | transistors, core extracted | met |
| `ota_sat_margin_v` | at least 0.05 | V | 0.142 | 0.08709 | 0.1811 | transistors, core extracted | met |
| `idd_noiref_ua` | at most 10 | uA | 0.01526 | 0.001977 | 0.3199 | transistors, core extracted | met |
| `noiref_wake_us` | at most 2 | us | 1.16 | 1.432 | 1.08 | transistors, core extracted | met |
| `job_gain_cold_low_db` | at least -1, at most 1 | dB |  |  | -0.7891 | transistors, core extracted | met |
| `osc_cal_err_pct` | at most 1 | % | 0.3865 | 0.477 | 0.3934 | transistors, core extracted | met |
| `osc_cal_mc_pct` | at most 1 | % |  |  |  | transistors, core extracted | not measured |
| `osc_start_us` | at most 5 | us | 0.9534 | 1.928 | 0.9533 | transistors, core extracted | met |
| `osc_amp_mvpp` | at least 20, at most 60 | mV | 41.11 | 32.06 | 51.49 | transistors, core extracted | met |
| `idd_tune_ua` | at most 60 | uA | 49.24 | 39.78 | 58.88 | transistors, core extracted | met |
| `tune_exit_us` | at most 2 | us | 0.6325 | 0.5701 | 0.6336 | transistors, core extracted | met |
| `cm1_tune_pm_deg` | at least 45 | deg | 73.15 | 75.16 | 71.39 | transistors, core extracted | met |
| `cm2_tune_pm_deg` | at least 45 | deg | 70.24 | 71.23 | 69 | transistors, core extracted | met |
| `ota_tune_sat_margin_v` | at least 0.05 | V | 0.1379 | 0.07884 | 0.1713 | transistors, core extracted | met |
| `model_gain3m_db` | at most 0.5 | dB | 0.07968 | 0.1301 | 0.03124 | model against transistors | met |
| `model_osc32_pct` | at most 2 | % | 0.5289 | 0.7251 | 0.4385 | model against transistors | met |

The start-up search counts against K = fc / f_osc = 1.000200 (`K_PPM = 1000200` in `rtl/nt_search.sv`).

<!-- end of results -->

Two rows are not met and stand on the pending list: the ITUNE dip on a code step, with three recorded attempts
in the design notes, and the calibration over mismatch samples (`osc_cal_mc_pct`), where 2 of 20 samples give no
K (see Tune mode). The stretch row for a 1 us wake-up is missed.

## Curves

![DNL of the extracted core](dnl.png)

The DNL of ITUNE from `dnl` on the extracted core, for the 20 mismatch samples at tt. The steps at the major
carries (16, 32, 48) are the largest.

![HD3 spectrum](hd3.png)

Harmonics of a 50 mVpp differential 200 kHz tone at each corner's 1 MHz code, from `hd3`. The even harmonics
cancel to the simulator's floor, and HD3 is at most −50 dBc.

![Input-referred noise density](noise.png)

Input-referred noise density from `noise` at tt and code 34. The integral from 1 kHz to 1 MHz is 90 uVrms.

![Common-mode loop gain](cmloop.png)

Loop gain of the common-mode loops at X1 and at the output, at code 32, broken at the filter's own probes in the
CMFB sense lines by `cmstab`.

![Model against transistors](model.png)

The model against `numbat` on transistors at codes 16, 32 and 63, at tt, from the `model` bench.

## Verilog-A model

`model/numbat.va` is the biquad of the architecture with the same pins as `numbat`. It holds the 64 divider
ratios as parameters, the tail current as a fitted power law of ITUNE, one EKV gm/ID law for all four
transconductors (slope factor n and specific current Ispec, with UT from the temperature), the output conductance
as a share of gm that is a quadratic in the inversion coefficient, the node capacitances as a fixed part and a
pair-gate part that follows the inversion level, and a drain-gate transcapacitance of the pairs, which raises Q by
a few percent. The 0.5 pF load on each output is not part of the model, so the netlist around it must hold the
load. It has no wake-up, code-step or supply-current behaviour, and its VCM is a constant. `make model` compiles it
with OpenVAF into `build/model/numbat.osdi`, which ngspice loads with `pre_osdi`. The fitted cards are in
`model/cards/`, one for each corner and temperature, for example:

    pre_osdi build/model/numbat.osdi
    .include model/cards/tt_27.mod
    nfilter vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat_fit

While TUNE and EN are high the model oscillates with 35 mVpp between OUTP and OUTN, and OSC follows the sign of
OUTP − OUTN at CMOS level. The output variables give the natural frequency and the tune-mode frequency of the
present code with the load `cload` (0.5 pF) on each output:

| Variable | Unit | Meaning |
|---|---|---|
| `w0_hz` | Hz | natural frequency of the biquad in filter mode |
| `fosc_hz` | Hz | frequency in tune mode, about 4% below w0 |
| `itune`, `tail` | A | tuning current and tail current of each transconductor |
| `gm`, `go` | S | gm of one input transistor, output conductance of one transconductor each side |

| Parameter | Default | Meaning |
|---|---|---|
| `osc_vpp` | 35 mV | differential swing that the amplitude control holds at the outputs |
| `osc_excess` | 0.25 | negative conductance beyond the sustaining one at zero swing |
| `osc_kick` | 20 fC | charge into X1 that starts the oscillation as tune mode begins |
| `c1_tune`, `c2_tune` | 0 | capacitance that the tune-mode parts add to each side of X1 and the outputs |
| `cload` | 0.5 pF | load on each output that `w0_hz`, `fosc_hz` and the amplitude control assume |

The `model` bench fits the parameters at each corner from block runs of the cells (the 64 ratios of `nt_itune`
at DC, gm and output conductance of one `nt_ota` on `nt_bias` with its CMFB over the tail currents of the codes
at which the bias runs, and the node admittances of `numbat` without its load, with TUNE low and high). In the
tune-mode runs the amplitude control's regulation node is held at its preset, because at DC it would run to a
rail. The bench then compares the model with the transistors: the cutoff at codes 16, 32 and 63, the gain at 3 MHz
at code 32, and f_osc at code 32 from a transient of `numbat` in tune mode after a wake-up. The sign-off run's
figures are in the results above (rows `model_fc16_pct` to `model_osc32_pct`), and one run at each corner gave
these (`signoff sim signoff/numbat.toml model --corner tt,slow,fast`):

| Corner | Cutoff, worst of 16, 32, 63 | Gain at 3 MHz | f_osc at code 32, model | f_osc, transistors | Difference |
|---|---|---|---|---|---|
| tt | 0.49% | 0.08 dB | 0.9642 MHz | 0.9591 MHz | 0.53% |
| slow | 1.01% | 0.13 dB | 1.0790 MHz | 1.0712 MHz | 0.73% |
| fast | 1.34% | 0.03 dB | 0.8864 MHz | 0.8826 MHz | 0.43% |

The model holds its tune-mode swing at 35 mVpp, while the transistors regulate at 32 to 50 mVpp at code 32 over
these corners.

## Layout of the divider core

The divider core `nt_div` is drawn by `layout/nt_div.py`, a gdstk script, as a 5 by 11 array of one NMOS unit
(w=1.8 um, l=14 um) with dummy units all round, inside a substrate-tie ring. The branches, the rungs and the
termination each have their centroid on the array's centre, and the source-side units fill its middle rows.
The PMOS column beside the array holds the mirror pair as eight fingers of 5 um in AABBBBAA order and the DUMP
twin as four more, in their own n-well with an n-tap ring. The cell is 86.4 × 41.7 um (3600 um², as `make
layout` prints). It is clean in the kit's DRC deck and matches its schematic in LVS, and its own configuration
`signoff/nt_div.toml` holds the DNL of the extracted core to 0.5 LSB over 20 samples (0.28 LSB worst,
`signoff run signoff/nt_div.toml`). Our own script `layout/rules.py` measures LU.b and the wide-metal spacing
rules on the drawn GDS.

![Drawn divider core](nt_div_layout.png)

The picture is written by `layout/nt_div.py`.

## Design

| Block | Contents | Sizing |
|---|---|---|
| `nt_ota` | NMOS pair, PMOS loads on VCMFB, tail of five bias units | pair w=9u l=8u at gm/ID 16 at the typical code; loads 5 × w=1u l=3u per side; each tail unit a 3 × 3 array of w=1u l=4u, for a tail current sigma near 0.35% |
| `nt_cmfb` | two differential pairs comparing each output with VCM, four-unit PMOS master on VCMFB | sense devices w=2u l=2u, tails 2 units a pair, ITUNE in all |
| `nt_div` | 26 ladder units w=1.8u l=14u (25 um²) with the replica, PMOS output mirror w=20u l=2u with an `rhigh` filter, and a PMOS diode twin on DUMP | unit current sigma about 0.5% by the kit's matching coefficients |
| `nt_bitdrv` | a VDD inverter and two drivers supplied from VG with current-limited pull-downs, one a bit | T rises and C falls in about 40 ns, T falls over 60 to 100 ns |
| `nt_vgbuf` | class-AB follower: an input pair whose sources are held by flipped followers of the other input, 1:3 output mirrors | 18 um² followers and pair at gm/ID 16, 0.83 uA branches; offset sigma 1.5 mV (`vgoffset` block bench, tt) |
| `nt_itune` | the parent of `nt_div`, `nt_vgbuf`, six `nt_bitdrv` and the enable buffer | |
| `nt_bias` | ITUNE diode of 4 units on its own gate line, VBN pre-charge buffer, VBC copy at ITUNE/2, VCM target and PMOS follower, ITUNE detector, HOLD timer, enable logic | VCM from 0.68 V at code 16 to 0.82 V at code 63 (`bias` block bench); the buffer drives VBN from ITUNE's arrival until HOLD falls; the follower runs at 2·ITUNE until HOLD falls and at ITUNE/2 after |
| `nt_gatecap` | gate capacitors on X1P and X1N whose source and drain sit on a replica of gm3's tail | 4 × w=9u l=8u a side, replica pair 2 × w=1.8u l=8u on one bias unit |
| `nt_hold` | transmission gates from X1P, X1N, OUTP, OUTN to VCM | w=6u l=0.13u each device |
| `nt_osc` | tune mode: cross-coupled pair with replica-fed PMOS sources, energy detector on OUT and X1, integrator with a zero, tail limiter, kick, OSC comparator, dummies on X1 | pair w=4u l=2u, about 1.05·ITUNE at the preset; detector tails ITUNE/16 (OUT) and twice that (X1); 74 instances |
| `numbat` | C1 and C2 as grounded `cap_cmim` | C1 45.4 × 45.4 um, C2 33.5 × 33.5 um, plus the 0.5 pF load; both nodes about half MIM |
| `nt_search` | synchroniser, successive-approximation and neighbour control, 12-bit cycle counter, 7-bit period counter and settling timer | 64 periods a count, 96 cycles of settling |

Every device size comes from the gm/ID tables in `gmid_table.csv` (plotted in `gmid.png`), which
`scripts/gmid_sweep.py` sweeps from the kit's `sg13_lv_nmos` and `sg13_lv_pmos`. The crossings of the
specification's ranges (slow and cold at high supply, fast and hot at low supply, and passives against
transistors) are recorded in `crossings.md`, generated by `make crossings`.

## Later parts

The search logic is judged in Icarus on the model's curves, and it is not yet closed on transistors: the search
driving TUNE, counting OSC and stepping the code of `numbat` at every corner. A code step still dips ITUNE by up to
38% (a row on the pending list), the wake-up is 1.5 us against the stretch goal of 1 us, and only the divider
core is drawn. These parts come next, in that order.
