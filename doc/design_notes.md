# Design notes

Each entry is a design failure met while building the filter, with its cause and the fix. Figures name the
bench and corner that gave them, on the schematic unless the extracted core is named. The first entries come
from the first cut at typical, the later ones from closing the corners, mismatch and crossings and from drawing
the divider core. Open items and departures from the plan are listed at the end.

## Divider ladder too heavy in its upper bits

With ladder units of w=1.8u l=10u the nominal DNL at tt was 0.35 to 0.41 LSB (`dnl`, tt), with the upper bits
too heavy. The kit's NMOS keeps a drain dependence of about 5 %/V even at l=10u, and only the switch unit at
the top of each branch sees the OUT or DUMP voltage, so the binary weights are skewed. Going to l=14u at the
same 25 um² roughly halved the error, to 0.19 LSB nominal and 0.14 to 0.35 LSB over 20 samples (`dnl`, tt).

## Switch units close to the triode edge

With an output mirror of w=4u l=4u the least VDS − VDSAT of a conducting switch unit was 0.11 V at tt. A wider
and shorter mirror (w=20u l=2u) lifts OUT and gives 0.24 V at tt and 0.16 V at slow (`dnl`).

## VG buffer that never settled inside the divider

The first VG buffer was a symmetrical OTA with an extra tail switched on by a detector while VG sat below the
replica. Its loop-gain bench with a 6 pF capacitor showed 58 to 70 deg, but inside `nt_div` ITUNE was still
drifting 2 us after enable and swung from 1.6 to 2.7 uA after a 31 to 32 step (`codestep`, tt: dip 74%,
no recovery). The hard-switched tail and a sink of only a few microamps let the loop relax between its two
states, and the bench's lumped capacitor did not see the inverters' switching charge. The buffer was rebuilt
as described in the datasheet, and its bench now drives the real ladder load.

## ITUNE glitch on a code step

With the rebuilt buffer, a 31 to 32 step still dipped ITUNE by 50.6% at tt for about 0.17 us (`codestep`).
The true gate of each bit waited for the slow edge of its complement, so bits 0 to 4 left OUT before bit 5
joined it, and the fast code edges coupled a sub-nanosecond spike into OUT. Each bit now has a small VDD
inverter, so its true and complement drivers start together. The pull-downs are current-limited by series
devices gated from VG, so a joining bit is in before the leaving bits are out, and an `rhigh` resistor
(w=0.5u l=4u) between OUT and the ITUNE device's gate removes the spike. The dip is now 8.4% at tt, 13.6% at
slow and 12.2% at fast (`codestep`), still above the 5% of the row, which stays open. The rest comes from the
six switch gates that every step charges from VG (VG falls by about 110 mV for about 50 ns) and from the
switch units' channel charge. A longer resistor trades the dip against ITUNE's settling at wake-up (6.3% with
l=32u, at 30 ns more wake-up). A step the other way (32 to 31) dips by 22.8% and overshoots by 1.29 times
(a block run at tt, not a bench of the configuration). The next thing to try is a stiffer VG line for the drivers,
whose level must still match VG within about a millivolt, because the switch gates must sit at VG for the
division to hold.

## Wake-up figure held by the sleep-entry edge

The first `wake` post-processing gave t_wake_us = 14 us at tt because the supply current was judged up to the
EN falling edge, whose own spike (up to about 80 uA for a few nanoseconds) lies outside the 2% band. Each
enabled stretch is now judged up to 0.1 us before EN falls, which gives 1.19 us at tt.

## Transients and operating points that stalled

The first HOLD timer fed its slow ramp (about 1 V/us) into a plain inverter. Whole-filter transients stopped
with "timestep too small" at the release of HOLD in about one run in ten (`job` at tt with the input common mode
0.1 V high, `wake` at slow and fast), each time while that inverter crossed its high-gain region. A Schmitt
trigger on the ramp snaps the output over, which removed that stall and also bounds the crowbar current of the
slow input. Shunts of 1 TOhm and 10 aF on every node only moved the failures to other runs, so they were taken
out again.

Two more causes were found in the set-up rather than the circuit. The benches' EN came from a kit buffer, whose
internal node idles at exactly zero drain-source voltage, and the remaining stalls all named that node. EN and
the radio's enable now come from single-stage kit inverters. Operating points at some codes at −40 C failed even
through ngspice's transient fallback, because idle nodes (the VCM pre-charge group, the VG buffer's bias) carry
only leakage there. A shunt of 100 GOhm on every node (`rshunt` in the configuration's options) let them
converge in the first cut. It has since been taken out, and every idle node has a path in the circuit (see
"Idle nodes without a DC path" below).

## Typical code at the edge of its range

With C1 of 51 × 51 um and C2 of 29 × 29 um the typical 1 MHz code came out at 32 once the new VG buffer had
raised the divider's gain (`tune`, tt), the lowest code that the specification allows. Both capacitors were
scaled by about 3.5% (52 × 52 um and 30 × 30 um), which moves the typical code to 34 or 35 and still leaves
code 63 above 1 MHz at slow and 85 C.

## Divider gain spread from the VG buffer

Over 20 samples at tt the divider's gain k spread by 2.6% sigma (`vgoffset` block bench). VG copies the replica
gate, so every millivolt of buffer offset moves ITUNE by 0.42%, and the buffer's 1 um² inputs and 0.5 um²
mirrors gave 5.7 mV sigma plus 4 to 10 mV of systematic offset from the unequal drain voltages of its short
NMOS mirrors. The correlation of offset with k was 0.83. The followers and the input pair are now 18 um² each
(w=3u l=6u), the mirrors run below gm/ID 10, the NMOS output mirror is long (l=8u) and the output ratio is 1:3
at 0.83 uA a branch. That gives 1.5 mV sigma and k within 0.98 to 1.04 (`vgoffset`, tt). On the way, 16 um²
inputs alone gave 3.0 mV with 33 deg of phase margin, a 1:4 output at 0.56 uA 49 deg at fast, and a 1:3
output at 0.56 uA a VG settling of 0.51 us at fast (`divwake`). The rest of the spread (about 0.9% each from
the ladder and the output mirror) belongs to `nt_div`.

## Top code short at slow and 85 C

At slow and 85 C, code 63 gave 1.010 MHz nominal and 0.979 to 1.021 MHz over 10 samples. Three things held it
back: the buffer offset there (k = 0.96), OTA tails in triode at code 63 (VDS − VDSAT of −18 mV, so the tail
carried 1.16 ITUNE instead of 1.25), and a tuning exponent of about 0.6. Neither the capacitors nor the tail
ratio widen the range, because both move the typical code with it. The input pairs went from w=3.25u to w=9u
(l=8u), so they run at gm/ID 16 at the typical code and 11 at slow and 85 C, which raises the exponent and
leaves the tails 93 mV of margin. C1 and C2 grew to 63.1 and 35.2 um squares to keep the typical code and Q.
The ratio of the code-63 cutoff at slow and 85 C to the typical code's cutoff went from 1.019 (3.25u) through
1.042 (5u) and 1.061 (8u) to 1.062 (9u). 10u gave 1.066 but cost `job` gain at fast with the input common mode
0.1 V high (−0.96 dB), because the pair's VDS there is VGS − 0.1 V.

## A reservoir capacitor on VG

A capacitor on VG, meant to hold it through a code step, made the `codestep` dip worse (29.5 to 31.5% against
24.1% at tt). The dip follows the charge that VG loses over the step's first tens of nanoseconds, and the
capacitor slows the buffer's recovery of it.

## Common-mode reference that ignored the transconductors

VCM was two NMOS diodes fed from a fixed PMOS source, so it followed 2·VT and the supply rather than what the
transconductors need. It sat at 0.593 V at fast, where gm1's tail kept 0.5 mV of VDS − VDSAT with the input
common mode 0.1 V low (`ota` block bench). The reference is now a PMOS diode at ITUNE/2 over three tail units
held in triode, so it follows the pair's VGS and the tail's saturation voltage at every code and corner (VCM
0.68 V at code 16 to 0.82 V at code 63). A PMOS follower at 2·ITUNE drives it, because an NMOS follower would
need its gate above VDD at slow. Its level shift sits at ITUNE/2 on VBN sinks, because on VBC it cost 25 mV of
headroom at fast and 1.08 V. The least margin over every tail, load and CMFB current source is 0.093 V, at
slow (`headroom`). The first PMOS follower, one 40 um finger, sat 0.14 V above its level shift, which the kit
model gives a single very wide finger, so it is drawn as 5 um fingers.

## Current drawn while IREF is absent

With EN high and no IREF, HOLD stayed high as it must, but the VCM pre-charge group stayed on and drew 86 uA at
fast (`bias` block bench). The pre-charge group, the old VCM unit and the keeper chain are gone. In sleep VCM
and the held nodes go to VDD through a current-limited pull-up, and at wake-up the follower pulls them down
with tens of microamps, also right after power-up. A detector on ITUNE holds the timer, VCM and the target's
nodes as in sleep until ITUNE is present, because leakage otherwise drifted VCM to 0.4 V in 10 us at fast and
moved the timer towards releasing HOLD. The supply current in that state is now 0.36 uA at fast (`noiref`).

## Idle nodes without a DC path

Without `rshunt`, operating points failed in two ways. The rising timer's Schmitt hysteresis lay in the
solver's path from zero, and a switch on the PMOS mirror gate closed a loop through the timer. The timer now
runs down from VDD, the trigger output is held until ITUNE is present, the mirror gate has no switch, and weak
clamps hold the idle stack nodes in sleep. `tune` at slow with bcs passives at −40 C now completes (code 22,
0.17%, `make crossings`).

## Transients that stalled on EN

Three transients stalled with "timestep too small" at node `en`, among them `job` at fast, 1.08 V and −40 C with
the input common mode 0.1 V low. The kit inverter that drives EN idles with exactly zero drain-source voltage.
A long NMOS diode from EN to VSS inside `nt_bias` (w=0.15u l=40u) gives it a DC load while EN is high and
removed all three. The case is the row `job_gain_cold_low_db`.

The stall is not gone for good. When the benches' six code drivers were replaced by B-sources that take the
binary digits of one code voltage, an equivalent bench, `wake` at fast with IREF 0.4 us late stalled again at
node `en` at 36.0 us, 1 us after the second enable (`.ci/run` on a clean clone at commit 9e146ff). The bench
change was reverted; the transient's sensitivity at EN stays an open item.

It came back with the tune mode and the current cut merged: `wake` at tt with IREF 0.4 us late stopped at node
`en` at 36.0 us (`.ci/run` on a clean clone at commit f275627), and with 10 fF on the EN line the plain `wake` at
tt stopped there at 35.6 us instead. The fixture now drives EN, the radio's enable and TUNE as ideal copies of the
decks' sources, so no kit gate sits on those nodes at zero VDS. `wake` at tt and fast then give the same figures
as before within 0.01 us, with the power-down current at fast at 293 nA (`signoff sim signoff/numbat.toml wake
--corner tt,fast`).

The enabled operating point fails too, now and then. With the tune mode and the new capacitors, `job` at slow
(code 28) and at slow with the input common mode 0.1 V low lost its transient's operating point ("Transient op
failed, timestep too small", every node at NaN), although the search before it had solved the same code by
continuation from the codes before (`signoff run signoff/numbat.toml --only spec` on commit 4cb19fd). `job` now
starts its transient from zero supply: the supply ramps up in 0.5 us, the filter sleeps until EN rises at 1 us as
before, and the search's AC runs keep the enabled operating point. At slow the gain is then −0.68 dB and the
rejection 18.8 dB (`signoff sim signoff/numbat.toml job --corner slow`).

## Sleep-entry spike from strong clamps

The first sleep clamps in `nt_bias` drew 0.3 to 0.7 mA for a few nanoseconds at sleep entry. Weaker clamps and
a current-limited VCM pull-up bring the spike to 80 to 146 uA for about 2 ns (`bias` block bench), most of it
from the HOLD inverter of `nt_hold` (54 uA) and the enable inverter of `nt_bias` (48 uA). No row covers it, and
it is listed below.

## Random draws after the split

Splitting `nt_div` into the drawn leaf, six `nt_bitdrv` and `nt_itune` left every nominal figure unchanged
(`dnl` at tt: 0.186 LSB, least switch margin 0.232 V; `codestep`, `vgbuf`, `noise`, `tune` and `wake` at tt
within their printed digits). The mismatch samples moved, from 0.15 to 0.30 LSB to 0.17 to 0.39 LSB over the
same 20 seeds, because the devices are now instantiated in another order and each draws other random values.

## DNL of the extracted core

The first drawn core passed DRC and LVS, but one of the 20 samples reached 0.546 LSB on the extracted netlist
(`dnl_lsb` and `core_dnl_lsb`, tt sample 3). Extraction adds no DC error. It renumbers the devices and adds the
shorted dummies, so each unit draws other random values, and the 31 to 32 step has the same spread on the
schematic and the extracted core (mean 0.18 LSB, sigma 0.12 LSB), which leaves one sample in about 15 sets of 20
above 0.5 LSB. A run of 100 samples on the extracted core had one sample above 0.5 LSB.

The mean comes from the switch units' drains. DUMP sat at VDD while OUT sat one PMOS VSG lower, so the
branches switched to OUT conducted slightly less than those switched to DUMP. DUMP now has a diode-connected
twin of the output mirror's diode (XDD, w=20u l=2u), so at the major carry, where OUT and DUMP carry nearly the
same current, the two sit within a few millivolts. The nominal DNL fell from 0.186 to 0.115 LSB, and the 20
samples on the extracted core now give 0.08 to 0.28 LSB (`dnl`, tt). Larger units (w=2.2u l=17u, 37 um²) also
lowered the spread (0.07 to 0.24 LSB, extracted) but slowed VG's settling to 0.51 to 0.65 us against 0.5 us
(`wake` at each corner). The lower end of the ladder carries tens of nanoamps and settles over a few hundred
nanoseconds, and the channel charge that it draws through the gate capacitance pulls VG for that long. The
units therefore stay at 25 um².

## Metal1 at the drawn core's ends

The first drawing had Metal1 end-cap errors (M1.c1, V1.c1) at the mirror's gate strips, the resistor heads and
one dummy's gate via, and M1.d at the resistor heads. The gate strips got 0.05 um end caps, the resistor heads
0.26 × 0.4 um pads, and the Metal2 lines start 0.75 um into a unit. Later, a wider unit moved the first gate
contact and opened a notch against a dummy's tie (M1.b) and a gate via without end cap, so the gate strap now
starts at a fixed 0.5 um.

## Model cutoff low without the pairs' drain charge

The first Verilog-A model took gm and output conductance from `nt_ota` and C1 and C2 from the node admittances
of `numbat`, and its cutoff was 3.8%, 4.5% and 5.2% low at codes 16, 32 and 63 (`model` bench, tt). The
admittance run showed a cross term between the nodes of 0.05 to 0.16 pF that rises with the current. The pairs'
drain charge follows their gates, which delays each gm, lowers the damping and raises Q and the cutoff. Each gm
cell of the model now carries a drain-gate transcapacitance that follows the inversion level, fitted from the same
run, and the errors fell to 0.02 to 0.56% at tt. The node capacitances also move with the code (C2 from 3.01 to
3.21 pF between codes 16 and 63 at tt), because the pair gates on each node move towards strong inversion, so each
is a fixed part plus a gate part with the EKV shape.

The same runs show that the tails carry 1.29 to 1.33 times ITUNE at tt from code 16 to 63 (1.41 at code 3, and
1.25 to 1.48 over the corners and all running codes in the sign-off run's `model` bench), not the
1.25 of the unit count, because the tail units sit at a lower VDS than the diode. The model fits the ratio as a
power law of ITUNE.

## Codes whose bias stays asleep

At codes 1 and 2 at tt (up to 4 at fast and −40 C) ITUNE is too small for the ITUNE detector in `nt_bias`, which
then keeps the filter as in sleep, so `make sweep` found no −3 dB point there. The model holds the filter off
below the same ITUNE (`itune_min`), its tuning curves give 0 for w0 and the cutoff at those codes, and the search
bench first rejected such tables. It now reads a code with both at 0 as one that neither filters nor oscillates.

## One calibration of the search

The tune mode oscillates at w0, and the search has one calibration from w0 to the cutoff for every corner and
temperature. The model puts fc/w0 at the 1 MHz code between 0.941 (slow, 85 C) and 0.986 (fast), wider than the
0.985 to 1.018 that the plan's review expected. At tt and the 1 MHz code C1 is about 92% MIM (5.98 of 6.47 pF)
and C2 only about 60% (1.86 of 3.13 pF), because C2 also carries the 0.5 pF load and two pair gates, so the MIM
corner moves Q. The MIM values are the kit's 1.5 fF/um² on the drawn areas and the totals are the model's fit
(`model` bench, tt). Half a code step adds up to 1.9% at fast and −40 C. Three
calibrations were run through the `search` bench on the model's curves (54 searches):

1. fc = w0, the plan's Butterworth value (TARGET 2048): 56 failures, every slow curve and most typical ones low.
2. fc = 0.968 w0, the typical curve's own ratio (TARGET 1982): 2 failures, both from one case. With the divider
   gain 10% high at slow and 85 C the search holds code 47 at 969.2 kHz (3.08% off) and reports found, where
   codes 48 to 52 lie within 3%.
3. The middle of the spread, fc = 0.964 w0 (TARGET 1975): 5 failures, at fast and 85 C, where the ratio is
   highest. It also breaks the bench's check that the search holds the typical calibration.

The second is kept. The bench was then run by hand on copies of the search with every whole target from 1960 to
1996 cycles. None passes. Targets from 1978 to 1987 leave the one case above, lower ones miss at fast and 85 C,
and higher ones at slow. Equal MIM shares on both nodes would take the corner out of Q, but the 0.5 pF load and the
pair gates are set by the specification and the transconductors, so C1 would need about 2 pF more of non-MIM
capacitance per side, which only a MOS capacitor gives, with its own corner and nonlinearity. `search_failures`
stays on the pending list.

## Flow of the search logic

The first flow left the clock root driving 16 leaf buffers, above the Liberty fanout limit of 8, because with
CTS_BUF_DISTANCE of 100 um the tree builder put no buffer between them on this small block. A distance of 40 um
gives four levels and no fanout violation. The flow's routing DRC and antenna reports are empty files on a
clean route, so a zero could not be told from a report that was never written. `flow/run.sh` counts DRC markers
itself with `drt::check_drc` and reads the antenna count from `check_antennas`. In a fresh timing session
`sta::max_fanout_violation_count` crashed OpenROAD until `report_check_types` had run first.

## Q held by the make-up of C1 and C2

The search counts the tune mode's oscillation at w0 while the specification judges the cutoff, so fc/w0, which
follows Q, must not move with the corners. We track it with the `ratio` block bench, which finds the corner's 1 MHz
code by the binary search and divides the -3 dB frequency by the frequency where the response from the input pair's
gates to OUTP - OUTN has turned by -90 deg (f90). With C1 about 92% MIM and C2 about 60% MIM, the MIM corner alone
moved that ratio at code 32 from 0.993 (wcs) to 1.040 (bcs) at tt, 27 C, and the ratio rose by 5.4% from code 16 to
code 63 at tt, because only C2 carries gates whose capacitance grows with the pairs' inversion level (the pair
gates of gm2 and gm4 against one of gm3 on C1). At the corners' 1 MHz codes it spread from 0.986 (slow, 85 C) to
1.044 (fast, 85 C).

C1 now carries a new leaf, `nt_gatecap`: four devices a side of the input pair's own size (w=9u l=8u) with the gate
on the node and source and drain on a node SRC, which a replica pair (a fifth of the input pair on one tail unit,
with its gates on X1P and X1N) holds near gm3's tail. Each gate therefore sees the pair's gate-source voltage at
zero drain-source voltage, and its capacitance (0.65 pF at the typical code) moves with code, process and
temperature like the pair gates on C2. The MIM went from 63.1 to 45.4 um square on C1 and from 35.2 to 33.5 um
square on C2, so both nodes are about half MIM. The number of devices sets both the MIM shares and the code slope,
and the two pull apart a little, which we checked at tt with the MIM corner alone:

| C1 gate devices a side (w=9u l=8u equivalent) | C1 MIM | C2 MIM | ratio at code 32, wcs / typical / bcs | code 16 to 63 |
|---|---|---|---|---|
| none (before) | 63.1 um | 35.2 um | 0.993 / 1.015 / 1.040 | +5.4% |
| 3 | 52 um | 35.2 um | 0.5% lower at wcs | +1.5% |
| 4 (kept) | 45.4 um | 33.5 um | 1.0009 / 1.0013 / 1.0018 | +0.6% |
| 5 | 43 um | 35.2 um | 0.5% higher at wcs | -0.1% |

From code 16 to code 63 the ratio now moves by 0.3 to 0.9% (1.3% at slow and 85 C), against 3.5 to 6.1% before. HD3
(-55.8 dBc at tt, -50.1 dBc at slow), noise (89.6 uVrms) and the job gain (-0.65 dB at tt) are where they were
(sign-off benches at each corner, this branch), and the typical code is 34.

The 0.5 pF load has no corner, while the MOS capacitance that matches it on C1 follows the oxide (about 4% at slow
and fast). The proxy moves by 1.6% per 100 fF of load on each output at tt (1.5% at slow, 1.7% at fast; `ratio`
bench with 0.4 and 0.6 pF). A load that moved with the oxide like the gates (20 fF) would shift K by about 0.3% at
slow and at fast, which is the part of the residual that the load leaves. At 27 C the ratio is 0.998 at slow, 1.002
at tt and 1.003 at fast.

## The -90 deg point and output conductance

At slow, 1.08 V and 85 C the ratio fell to 0.988 at code 52, against 0.999 with the same corner at 1.2 V, while
every other corner and temperature stayed within 0.998 to 1.003. The loads there have 55 mV of VDS - VDSAT, so the
output conductance rises, which lowers Q and the cutoff and moves f90 up, because f90² is (gm2·gm3 + go1·(gm4 +
go2))/(C1·C2). The tune mode cancels the damping and oscillates at w0 = sqrt(gm2·gm3/(C1·C2)) whatever the output
conductance, so the -90 deg point overstates that corner. The same term lowers the DC gain below gm1/gm2 by exactly
the factor by which it raises f90², so the bench also prints `ratio_w0`, the cutoff over f90·sqrt(DC gain), which
is fc/w0 when gm1 equals gm2. It spreads from 1.026 to 1.034 over the corners and temperatures (about ±0.4%),
against 1.018 to 1.079 before. It carries gm1's mismatch against gm2, so mismatch is judged on the plain ratio.

## Tail mismatch against the calibration

Over 20 samples at tt the ratio had a sigma of 0.78%, from the tails: five 1u/4u units at gm/ID 12 give each tail
about 1% of current sigma, and Q follows gm4 against gm2·gm3. Scaled single units of the same W/L do not track the
1u/4u diode. Against it, a w=2.5u l=10u unit carried 1.46, 1.34 and 1.27 times a unit's current at -40, 27 and 85
C, and two w=1u l=8u units 1.24 to 1.15, which would cost several percent of the top code's reach at slow and 85 C.
Every tail unit is now a 3 x 3 array of the diode's own device, which drifts against it by 2% at most over
temperature. The tail carries 1.24 times ITUNE at the typical code (1.29 to 1.33 before), because the arrays show
less drain-induced gain than a single unit. The sigma fell to 0.35% over 20 samples at tt. With the tails' mismatch
switched off in the same samples it is 0.11%, so the tails still hold most of it, and a 4 x 4 array would be
expected to give about 0.27%. The least VDS - VDSAT of the tails (`headroom`, slow) is 0.091 V.

## VBN too slow for the wake-up

The arrays put 5.3 pF of gates on VBN at the typical code (about 0.8 pF before), which only ITUNE charged. The
wake-up at slow rose from 1.47 to 1.78 us and with IREF 0.4 us late to 2.16 us, above the 2 us limit (`wake`,
slow). Three attempts followed.

1. A source follower from VDD with its gate on the ITUNE pin, which was joined to VBN through a long switch. It
   charged VBN at once, but the ITUNE pin sat at VDD from sleep, so VBN rose to 0.26 V before IREF arrived, the
   ITUNE detector fired, HOLD fell at 0.44 us and the first integrator's common mode moved by 102 mV afterwards
   (`wake`, fast).
2. The same with the ITUNE pin held at VSS in sleep. VBN's last 20 mV still settled with C/gm of the diode (about
   0.35 us), HOLD fell with VBN 17 mV low, and the common mode then moved by 48 mV (`wake`, fast).
3. The diode, the ITUNE detector and the other bias units of `nt_bias` on their own gate line (vdio, about 0.3 pF),
   and VBN held at VSS until ITUNE is present and then driven by a unity-gain buffer with PMOS inputs until HOLD
   falls, when VBN is joined to vdio. This one is kept.

With the third the ITUNE pin was first still held at VSS in sleep, and `job` at slow with the input common mode 0.1
V low stopped in its first operating point ("trouble with node en"). The pin went back to VDD, where the charge it
brings onto vdio at enable lifts vdio by about 0.1 V at fast, too little for the ITUNE detector.

The buffer draws 12 uA on average at slow and 28 uA at fast (peaks of 23 and 36 uA) for 0.57 and 0.31 us after
ITUNE arrives, and nothing otherwise. The wake-up is now 1.13, 1.42 and 1.07 us at tt, slow and fast (1.55, 1.82
and 1.49 us with IREF 0.4 us late). The largest common mode move after HOLD falls is 34.6 mV at fast (7.2 mV
before), because VCM now follows ITUNE without VBN's delay and sits about 20 mV below its final level when HOLD
falls, while ITUNE still creeps up with VG.

## New parts

| Group | Devices | Current | Gate or plate area |
|---|---|---|---|
| `nt_gatecap` gate capacitors | 8 × w=9u l=8u | none | 576 um² |
| `nt_gatecap` replica pair and sink | 2 × w=1.8u l=8u, 1 × w=1u l=4u | 0.71 uA at the typical code (ITUNE/4) | 33 um² |
| tail arrays, four transconductors | 4 × 45 × w=1u l=4u, replacing 4 × 5 | the same tails | 720 um² (was 80) |
| VBN pre-charge buffer, join switch and logic | 16 devices | 12 to 28 uA, only from ITUNE's arrival until HOLD falls | 26 um² |
| MIM | C1 2 × 45.4² um², C2 2 × 33.5² um² | none | 6370 um² (was 10440) |

The enabled supply current at tt is 52.7 uA (51.6 uA before) and the power-down current at fast 274 nA (`wake`,
this branch).

## Proxy ratio before and after

fc/f90 at each corner's 1 MHz code, then at codes 16, 32 and 63 (`ratio` block bench, before on commit 2ffa7bf and
after on this branch). The last rows are the sigma over 20 samples at tt.

| Corner | Temperature | Before: 1 MHz code | Before: ratio, 16, 32, 63 | After: 1 MHz code | After: ratio, 16, 32, 63 |
|---|---|---|---|---|---|
| tt | -40 C | 24 | 1.0134, 0.9956, 1.0251, 1.0479 | 24 | 1.0012, 0.9984, 1.0034, 1.0072 |
| tt | 27 C | 33 | 1.0161, 0.9845, 1.0149, 1.0378 | 34 | 1.0017, 0.9979, 1.0013, 1.0033 |
| tt | 85 C | 44 | 1.0206, 0.9779, 1.0086, 1.0300 | 44 | 0.9998, 0.9958, 0.9987, 0.9984 |
| slow | -40 C | 29 | 0.9922, 0.9691, 0.9957, 1.0131 | 28 | 0.9996, 0.9952, 1.0006, 1.0015 |
| slow | 27 C | 41 | 0.9928, 0.9584, 0.9854, 0.9989 | 39 | 0.9982, 0.9944, 0.9979, 0.9926 |
| slow | 85 C | 55 | 0.9864, 0.9520, 0.9784, 0.9857 | 52 | 0.9876, 0.9923, 0.9945, 0.9812 |
| fast | -40 C | 19 | 1.0336, 1.0256, 1.0575, 1.0828 | 21 | 1.0030, 1.0020, 1.0054, 1.0090 |
| fast | 27 C | 27 | 1.0390, 1.0138, 1.0469, 1.0735 | 29 | 1.0031, 1.0016, 1.0036, 1.0062 |
| fast | 85 C | 35 | 1.0442, 1.0066, 1.0403, 1.0672 | 39 | 1.0016, 0.9991, 1.0008, 1.0030 |
| tt, 20 samples | 27 C | 31 to 35 | sigma 0.78% | 32 to 35 | sigma 0.35% |

## Output load counted twice by the model

The node runs of the `model` bench include the test fixture, so the fitted C2 held the 0.5 pF load on each output,
and the model deck, which includes the fixture too, added it once more. The cutoff rows did not see it, because
near Q = 0.707 the cutoff follows w0·Q, and a larger C2 lowers w0 and raises Q by the same square root. The gain
above the cutoff falls with C2, though, and at code 32 the model was 1.06 dB low at 3 MHz at tt and 0.98 dB low at
slow and 85 C (`model` bench). The fixture's load is now the parameter `cload`, which the node runs set to 0, so C2
is the filter's own (its fixed part fell from 2.59 to 2.09 pF at tt). The load lives in the fixture only, and the
model's `w0_hz` and `fosc_hz` add it from the model's own `cload` (0.5 pF, the pin table's load). The bench prints
the difference at 3 MHz as `gain3m_err_db`, now 0.09 dB at tt and 0.17 dB at slow and 85 C.

## Output conductance that follows gm

The model took go from an Early voltage that rose as a power of the inversion level. That missed the `nt_ota` run
by up to 9.5% at tt and 9.6% at slow and 85 C (`go_fit_pct`). The run shows that go follows gm instead. At tt go/gm
stays between 0.027 and 0.029 over the running codes, and at slow and 85 C it is flat near 0.032 up to code 26 and
rises to 0.043 at code 63. The model now carries go/gm as a quadratic in the inversion coefficient ID/Ispec, which
fits within 0.86% at tt and 1.29% at slow and 85 C. The cutoff hardly feels go. With the tt fit's go scaled by ±10%
the model's cutoff at code 32 moved by ∓0.24%, w0 by ±0.29% and the tune-mode frequency by less than 0.01% (the
model deck of the `model` bench at tt, rerun with the go coefficients scaled), so the old misfit cost at most about
0.2% of cutoff.

## Model operating point with the tails off

With go tied to gm, the differential mode of X1 and the outputs had less than 1e-18 S to ground at the codes whose
bias sleeps, and every operating point of the model deck fell back on ngspice's transient method at codes 0 to 4 at
fast and −40 C, which the bench refuses. A leak of 1 pS (`gleak`) across each node pair now holds the operating
point. It is five orders below go at the running codes.

## Tune mode in the model

While TUNE and EN are high, the model puts a negative conductance across the outputs. It cancels all damping except
the little that balances go at X1 and the undamping of the pairs' drain charge, and at zero swing it adds a further
25% (`osc_excess`). The excess is trimmed by the energy stored on both nodes, C1·VX² + C2·VY², which stays constant
over a cycle of a sine, so the control needs no rectifier or extra state and leaves the waveform clean. It holds
the swing between OUTP and OUTN at `osc_vpp` (35 mVpp). The model, like the netlist, sits still at its operating
point, so a kick of 20 fC into X1 (`osc_kick`) starts it as tune mode begins. OSC follows the sign of OUTP − OUTN
at CMOS level.

`fosc_hz` is the tune-mode frequency of each code. It lies below w0, by 4.0% at code 32 at tt (0.9729 against
1.0138 MHz), because the sustained oscillation keeps almost no damping at the outputs, so the product of that
damping and go at X1 drops out of the frequency. gm2 and gm3 also compress a little at the set swing. The
capacitance that the tune-mode parts add to the nodes (`c1_tune`, `c2_tune`) is the difference between the node
runs with TUNE high and low. In the tune-mode runs the regulation node of `nt_osc` is held at VBN, its preset (see
"Tune-mode node runs wound up at DC"). At tt that gives 0.008 pF on each side of X1 and 0.053 pF on each output,
mostly the cross-coupled pair's gates, and a transient of the fitted model at code 32 oscillates within 0.18% of
`fosc_hz` at every corner run (`model` bench).

## Sources of the cross-coupled pair clipped at one finger

The cross-coupled pair's PMOS sources were first one finger of w=24u. The kit's model takes at most 10 um a finger,
so each source gave 0.83 uA instead of about 2 uA, and the output CM loop had to find the other 3 uA. The outputs'
common mode fell 50 mV below VCM, and to 0.63 V with TUNE high from the start (a tune-mode transient at tt, code
33). Four fingers (ng=4) restore the sources.

## Tune-mode rectifiers chopped by slow comparators

The first amplitude detector rectified each node pair by chopping a sense pair's branch currents with a comparator
on that pair. At about 0.3 uA the comparators took 205 to 255 ns (70 to 90 deg) to follow the swing, because their
latches regenerate only by the small ratio that sets the hysteresis. The rectifier ran out of phase and the loop
settled at 128 mVpp (tt, code 33). The detector became a squarer (the sense pair's copies steered by its own load
voltages), which needs no comparator, and the OSC comparator moved onto the OUT cell's load voltages, so its
kickback stays off the filter.

## A regulation preset that stepped at the release

The integrator's zero was first a diode stack at vq, preset to VBN outside tune mode. In tune mode the stack sat
19 mV above VBN at tt, so the release stepped vc up through the capacitor and raised the pair's current by about
17%. The swing overshot to 50 mVpp and took 12 us to settle. A single narrow device put vq 25 mV below VBN instead,
and the oscillation nearly died, and a replica diode for the preset could not charge the capacitor in the time
available. The zero is now a 4.3 MOhm `rhigh` in series with the capacitor. Both its ends are preset to VBN, and it
carries no DC current, so the release is clean at every corner.

## Trim devices that missed the preset

Trim devices with a bias unit's W/L on a quarter of its gate (w=0.5u l=2u) carried about 15% less than bias units at
VBN, so the pair started below its critical current. At slow the oscillation decayed to 1 mVpp before the
integrator recovered (`osc`, slow). The trim devices are whole bias units again.

## Tune-mode supply current from uneven samples

A plain mean of the simulator's samples put the tune-mode supply current at 71 uA at tt, because the steps crowd at
the OSC edges. `measure.py` weights the current by time, which gives 56.5 uA (`osc`, tt).

## Amplitude detector without drain room at high codes

With its sense pairs in weak inversion and MI PMOS loads, the detector lost its drain room where VCM is high. At
slow and code 63 the OUT pair's drain sat at its source at -40 C, the loop saw too little signal and let the swing
grow to 237 mVpp at 27 C and 379 mVpp at 85 C (`osc` at kcode 63, slow). A version with weak-inversion loads and
NMOS steering pairs fixed the cold case, but at fast its steering pairs fell into triode under the output mirrors
(72 mVpp at the 1 MHz code), and at slow its idle nodes stopped the operating point. The sense pairs now run in
moderate inversion (w=0.5u l=4u), which lowers their sources by about 0.1 V, and the swing at slow, -40 C and code
63 is 42 mVpp. At slow and 85 C, VDD - VCM is only 0.26 V at the high codes and the pairs still run out of room
(87 and 127 mVpp at code 63, 119 mVpp at the 1 MHz code 55). See the open items.

## Oscillation start held back by the preset and VBN

When run rises, the tune-mode stacks connect at once and VBN moves by up to 5 mV for about 0.3 us (fast). The
preset of the regulation node follows VBN, so a short hold took that error into the pair's starting current, and
a longer hold let the swing grow unregulated instead. The start also depends on the kick against the final swing,
which runs from 25 mVpp at slow to 49 mVpp at fast because the squarer's gain falls with temperature. With a 0.2 us
hold, a 4.3 MOhm zero and kick capacitors of 3.45 um the start is 0, 3.9 and 5.02 us at slow, tt and fast (`osc`),
the last just over the 5 us of the plan.

## Integrator preset that loaded VBN at wake-up

The regulation node and its capacitor were first preset to VBN whenever tune mode was off, so every wake-up
charged about 1 pF more on VBN. HOLD fell 0.19 us later and the wake-up took 1.39 us instead of 1.19 us (`wake`, tt,
against the same bench on the commit before the tune mode). A copy of VBN behind a resistor for the preset fed
charge into VBN for microseconds and made it 2.07 us. The node now sits at VSS while TUNE is low and joins VBN
only while TUNE is high, where the ITUNE diode refills VBN within the preset time. The wake-up is 1.26 us at tt
and 1.20 us at fast, against 1.19 and 1.14 us before, and the rest of the difference is the stacks' gates on VBN.

## Sleep current of the tune-mode parts

In sleep the held outputs and X1 sit at VDD, so the cross-coupled pair, its dummy and the sense pairs are fully on
and their tail switches carry the whole supply. With 4 um switches and 1 to 2 um logic drivers the power-down
current at fast and 85 C rose from 305 nA to 399 nA (`wake`, fast). Narrower switches and drivers, and the kick
capacitors on run itself, bring it to 371 nA. The rest is the added logic that sits off with VDD across it.

## Detector offset over mismatch

The sense pairs in moderate inversion lowered the squarer's gain, so the target current fell to ITUNE/660, about
5 nA at tt. Over 10 mismatch samples at tt the products of the sense and steering pairs' offsets and the S+
mirror's mismatch (about 1% of 180 nA) reach that size. Three samples lost the oscillation, two settled too late
for the count, and one regulated at 19.2 mVpp (`osc`, tt, 10 samples). See the open items.

## Tune-mode node runs wound up at DC

Once `nt_osc` regulated its swing, the model's tune-mode frequency at code 32 came out 3.3% below the
transistors' (0.9372 against 0.9690 MHz, `model` bench, tt). The node runs in tune mode had given `c1_tune` =
0.22 pF and `c2_tune` = 0.18 pF. At DC there is no swing, so the amplitude control's integrator ran up to 0.56 V
against 0.33 V on VBN, the cross-coupled pair took far more than its critical current, and the outputs' common
mode fell from 0.78 to 0.50 V at code 32. gm3 dropped by 14 to 53% over the node codes in those runs, and the
capacitances were those of a different operating point. The tune-mode node runs now hold the regulation node at
VBN, its preset, which sets the pair near its critical current, as at the start of an oscillation. gm2 and gm3 then move by less than 0.06% between
the two modes, which the fit checks (at most 1%), and the capacitances fell to 0.008 and 0.053 pF. The roots of
the measured node admittances with the load added put the tune-mode frequency at code 32 at 0.968 MHz, within 0.1%
of the transient, and `osc32_err_pct` fell to 0.42% at tt.

The bench names the node (`xdut.xosc.vc`). If `nt_osc` renames it, the hold lands on a new, unconnected node and
the check on gm2 and gm3 fails the bench.

## Block runs stalled where the bias waits

After the arrayed tails and the VBN pre-charge, the `model` bench stopped in its block runs at slow and fast. The
divider's operating point fell back on ngspice's transient method at code 1 at slow, and so did the
transconductor run at codes 2 and 3 at fast, where `nt_bias` waits for ITUNE and holds its nodes on leakage alone.
At slow the transconductor run also fell back at codes 6 and 7, where the bias runs, and the transient method then
failed with "timestep too small". Three changes followed.

1. Each code of the divider run is a step marked in the log, and a fallback is taken only at a code where the bias
   waits, below every running code, because the fit reads nothing there but the waiting itself. ngspice writes its
   notes to stderr and `echo` to stdout, so stdout is line-buffered to keep the marks in order.
2. The transconductor run covers only the running codes, which the divider run names, in three DC sweeps from code
   63 down, each point starting from the last. gm and go come from steps of ±0.5 mV either side of zero and agree
   with the 1 kHz AC run within 1e-5 at fast. The run takes 2 s instead of 86 s at tt.
3. The whole filter's operating point at slow and −40 C failed at every code from 5 to 12 ("trouble with node
   en", about 80 s each) and converged at 14. The node runs then used codes 16, 24, 40 and 60 instead of 6, 20, 40
   and 60, and use 20, 28, 40 and 60 since code 16 fell back on the transient method at slow once the fixture
   drove EN from a source (`.ci/run` on a clean clone at commit 5902655).

The `model` bench at tt now takes 1.7 CPU-minutes in all, against 4.1 before.

## The search on the tune-mode frequency

The search bench's `osc` now runs at each code's tune-mode frequency from the model's curves (`fosc_hz`) instead
of w0, and the target follows from one K = fc / f_osc, held as `K_PPM` in `rtl/nt_search.sv`. The RTL rounds 64
periods of 1 MHz / K at 32 MHz in 64-bit arithmetic, and the bench checks the count against the K that it reads from
the same line. On the curves that `make curves` wrote for this design, with C1 and C2 of equal make-up, the model's
K at the 1 MHz code is 1.0017 at tt, 0.9953 at slow and 85 C and 1.0057 at fast and −40 C. With K = 1.000000 all 54
searches pass (`search` bench), where the old calibration from w0 failed two. Copies of the RTL with other values
gave these failures:

| K | 0.975 | 0.980 | 0.985 | 0.990 | 0.995 to 1.0157 | 1.020 | 1.025 | 1.030 |
|---|---|---|---|---|---|---|---|---|
| failures | 34 | 20 | 10 | 2 | 0 | 2 | 14 | 36 |

The planted faults still show. With `sar_wrong_side` the bench counts 45 failures, and with `found_not_reset` 2
outputs unknown after reset.

## Enabled current at the fast corner

In tune mode the supply current at fast (1.32 V, 85 C, code 39) must stay within 60 uA, and the filter alone drew
62.3 uA there (`wake`, fast, on commit 2c65ff2). Most of it scales with ITUNE, so we took 3 ITUNE out of the parts
that did not need it. The change adds eleven devices to `nt_bias` and removes fifteen from `nt_bias` and the two
CMFB amplifiers.

- The VCM follower needs its 2 ITUNE only while it pulls VCM and the held nodes down at wake-up. Once HOLD falls,
  VCM drives gates alone, so three of its four fingers and three of its four source units are switched off
  together. The current density stays the same, and so does VCM. The source units are turned off by their own
  gate line, because switches at their sources or drains kicked pg at the release.
- Each CMFB pair runs on two tail units instead of three, with a master of four units instead of six, so every
  OTA load still carries exactly half of its tail at balance. The loop gain stays about where it was, because
  the master's mirror ratio to the loads grows as its current falls. The phase margins went from 78.9 and 74.2
  deg to 72.9 and 66.6 deg at tt (`cmstab`).
- The VBC line carries ITUNE/2 on two diode units, which is all that the CMFB tails and the timer need.

The drain node of the switched fingers first had no path of its own once they were off, and the transient at
the release stalled with "timestep too small" (`noiref`, tt). A small PMOS now ties it to VCM while the fingers
are off.

The `current` block bench splits the enabled supply current by the devices that carry each group, at the
corner's 1 MHz code, 4 us after enable. The table gives it before (commit 2c65ff2) and after, in uA.

| Group | slow, before | slow, after | tt, before | tt, after | fast, before | fast, after |
|---|---|---|---|---|---|---|
| ITUNE diode | 2.20 | 2.20 | 2.72 | 2.72 | 3.16 | 3.16 |
| Four transconductor tails | 10.36 | 10.37 | 13.46 | 13.47 | 16.09 | 16.10 |
| Two CMFB amplifiers | 6.60 | 4.43 | 9.07 | 6.08 | 11.20 | 7.51 |
| VCM follower | 4.09 | 1.10 | 5.37 | 1.45 | 6.45 | 1.75 |
| VCM target | 2.10 | 2.10 | 2.77 | 2.77 | 3.33 | 3.33 |
| ITUNE copy into pg | 2.23 | 2.23 | 2.92 | 2.92 | 3.51 | 3.51 |
| VBC line | 2.23 | 1.12 | 2.93 | 1.47 | 3.54 | 1.77 |
| `nt_gatecap` replica | 0.55 | 0.55 | 0.71 | 0.71 | 0.84 | 0.84 |
| VG buffer | 6.11 | 6.11 | 7.66 | 7.66 | 8.92 | 8.92 |
| The rest (divider, drivers, tune-mode parts, leakage) | 5.00 | 5.00 | 5.08 | 5.08 | 5.29 | 5.29 |
| Total | 41.47 | 35.20 | 52.69 | 44.33 | 62.33 | 52.18 |

The `wake` bench gives the same enabled current after the change (35.2, 44.3 and 52.2 uA). Its other figures
barely moved, as the next table shows (this branch, one run a corner).

| Figure | slow | tt | fast |
|---|---|---|---|
| `wake_us` | 1.44 us | 1.15 us | 1.08 us |
| `wake_iref_late_us` | 1.83 us | 1.56 us | 1.51 us |
| `cm_excursion_mv` | 6.2 mV | 9.2 mV | 21.9 mV |
| `vg_settle_us` | 0.38 us | 0.38 us | 0.40 us |
| `idd_off_na` | 2.5 nA | 14.3 nA | 324 nA |
| `noiref_wake_us` | 1.44 us | 1.15 us | 1.08 us |

Before the change the wake-up at fast was 1.08 us, the common mode moved by 31.5 mV after HOLD fell and the
power-down current was 340 nA (`wake`, fast, commit 2c65ff2). In tune mode the supply current is now 58.7 uA at
fast and 49.2 uA at tt (`osc`), with the tune-mode parts as they stand on this branch.

## Larger tail arrays against the calibration

We tried 4 x 4 arrays for the tail units (twenty stacks of four 1u/4u devices a transconductor, 80 devices
instead of 45). The proxy ratio's sigma over 20 samples at tt fell to 0.22% (`ratio` block bench). With the 3 x 3
arrays the same bench gives 0.38% over 40 samples on this branch and 0.35% over 40 samples on commit 2c65ff2,
which is the same within what 40 samples can tell (a sigma from 40 samples carries about 11% of its own). We did
not keep the larger arrays. The 140 extra devices make every whole-filter run about a fifth larger, and at slow
the operating points of the search's AC runs failed from the second code on. ngspice then fell back on its
transient method, which left the filter asleep with a gain of -158 dB, so `wake` at slow could not find a code.
A sample of the `ratio` bench took 58 s against 43 s with the 3 x 3 arrays, both beside one other run on the
machine.

## Output common mode with fixed sources on the pair

The cross-coupled pair's PMOS sources first gave a fixed 1.2 ITUNE while the regulation moved the pair's tail, so
the output CM loop took up the difference. With TUNE high at DC there is no swing, the regulation winds up, and
the operating point of `numbat` with TUNE high (fast, 85 C, code 40) put the outputs at 0.750 V against 0.804 V
in filter mode. In the running tune mode the outputs sat 14 mV above their filter-mode level (`osc`, tt). The
sources now mirror a replica of the tail (its three devices at a sixteenth of W/L, gate on vc), so they follow
the regulation, and a limiter in series with the trimmed part bounds the tail near 2 ITUNE. At the DC limit the
outputs now move by 12 mV at fast and 85 C, and in the running tune mode by 2 mV at tt. A replica of 0.3u-wide
devices carried 1/6.2 to 1/7.7 of the tail over the corners instead of 1/8, so the replica's devices are 0.6u wide
and longer. With TUNE high (`--at tune=1`) the CM loops keep 77.9 to 80.4 deg and 76.7 to 78.1 deg of phase
margin (`cmstab` at tt, slow and fast), and `headroom` gives 0.141, 0.083 and 0.171 V.

## Tune-mode frequency pulled by mismatch

With the fixed sources K spread from 0.9926 to 1.0118 over four mismatch samples at tt, against a sigma of 0.35%
for the filter's own fc/f90 (`osc_mc`, tt). Two causes were found. The output CM moved with each sample's
regulated tail, which the replica sources removed (0.9955 to 1.0066 over the same four samples). The detector's
ripple at twice the frequency also reaches vc through the zero resistor (1.35 mV at fast and 85 C) and modulates
the pair's tail, and a conductance that varies at twice the frequency acts partly as a susceptance. A 0.15 pF
capacitor on vc now filters it. With the zero resistor doubled the ripple grew and the swing alternated from
period to period by 7% (`osc`, tt), so the resistor stayed at 1.5 MOhm. Over 19 of 20 samples at tt K now runs
from 0.9915 to 1.0091, a sigma of 0.43% (`osc_mc`, tt, 20 samples).

## Start held back by the zero's drop

At zero swing the whole target current flows through the zero resistor, so vc starts 60 to 75 mV above VBN. The
swing then overshot to 56 mVpp against a final 45.6 mVpp, and the start took 4.0 us at fast and 85 C (`osc`).
Both plates of each kick capacitor are now driven, the P side by run and the N side by its inverse, which
doubles the kick without adding capacitance to X1 or the outputs. The first period then comes within 10 to 20% of
the final swing, and the start is 0 to 2.95 us over the corners and temperatures (`osc`).

## OSC comparator stuck over mismatch

The OSC comparator was a latch with a PMOS pair on the detector's load voltages, which sit one PMOS gate voltage
below VDD, so its tail had almost no room. One sample in 20 at tt gave no OSC edge at all, and three in 20 after
its devices were made longer (`osc_mc`, tt). The comparator now copies the OUT detector's two load currents and
compares them in an NMOS mirror, which needs no headroom beyond one PMOS gate voltage. One sample in 20 still
gives no OSC edge (`osc_mc`, tt, sample 16, 22 to 26 mVpp). There the load voltages carry 19 mV of DC offset
(the sense pair's offset times the loads' gain) against a swing of about 33 mV, and the copies' own mismatch
holds q2 between 0.02 and 0.35 V. A comparator with its own NMOS pair on the outputs (matched on X1) was tried
twice. Alone, its output could not fall below the pair's common source (about 0.5 V), so the NAND after it saw a
mid-level input and OSC stuck at fast and 85 C. With a PMOS stage after it OSC toggled, but its gates, biased
only in tune mode, lowered f_osc/w0 and moved K by +0.6% at slow and +1.1% at fast and 85 C, and at fast and -40
and 27 C the count found only three settled periods (`osc`, fast). Both were dropped. Copies and mirror of four
times the area loaded the detector's load nodes, raised the swing by 12% and gave no OSC edge in two of the first
ten samples (`osc_mc`, tt), so they went back to w=1u l=4u.

## Leakage of the tune-mode parts in filter mode

In filter mode the draft of the new tune mode drew 90 nA at fast and 85 C, against 1 nA expected (`numbat`
operating point, code 40, against a stub of `nt_osc`). The dummy pair on X1 had its own tail device with the
gate at VSS, which leaked 28 nA with the source of the dummy pair pulled up by X1, and the comparator's output
branch leaked through nodes that floated at a few hundred millivolts. The dummy tail is gone (the dummies' sources
float, as the pair's own do in filter mode) and the new comparator draws no standing current outside tune mode.
What is left is 28 nA, of which the pair's tail devices carry 17 nA as off current.

## Amplitude over temperature

The squarer's gain goes as 1/UT² while its target follows ITUNE, so the regulated swing grows with absolute
temperature, from 32 mVpp at -40 C to 51 mVpp at 85 C at tt (`osc`). The target is set for 41 mVpp at tt and
27 C, so that the mismatch samples at tt stay above 20 mVpp and the hot corners below 60 mVpp.

## One calibration for the search

The search counts f_osc and needs fc, so its target carries K = fc / f_osc. On the first tune mode, before C1 and
C2 were rebuilt, K ran from 0.967 to 1.069 over the corners, temperatures and codes 16, 32 and 63 (`make
ktable` on that design), most of it from the filter's own fc/w0. With C1 and C2 of the same make-up and the second tune
mode, K at each corner's 1 MHz code at −40, 27 and 85 C is:

| Corner | −40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.9964 (code 25) | 0.9977 (34) | 0.9998 (46) |
| slow | 0.9982 (29) | 0.9987 (40) | 0.9955 (53) |
| fast | 0.9964 (22) | 0.9985 (30) | 1.0041 (39) |

These come from `signoff sim signoff/numbat.toml osc --corner tt,slow,fast` on the merged tune mode and current
cut. The search only needs K near the code that it ends on, which is the corner's 1 MHz code. Its successive
approximation steps are decided by the sign of the count error, which a K error of a few percent flips only at
codes whose cutoff already lies within a few percent of 1 MHz, and those are the codes that the final comparison
of neighbours settles with the K of the 1 MHz code. The K table over codes 16, 32 and 63 (`make ktable` on this
design) puts K between 0.9924 and 1.0066 in every run that measured, so K hardly follows the code either. One K
serves, and no table over the code is needed. We set K_PPM = 1000200, the middle of
the range, which leaves 0.48% for the worst case. Over 20 mismatch samples at tt (`osc_mc` in `.ci/run` at commit
37213d9), 18 give K from 0.9929 to 1.0083, all within 0.80% of 1.0002, and two give none (see the open items). K rises by 1.66% per 100 fF
of load on each output (`osc` at tt with `cload` at 0.6 pF), because the Butterworth cutoff stays put while w0
falls.

## Operating points after the merge

With the tune mode's second round and the current cut merged, the filter's enabled operating point at slow and
−40 C failed in `tune` (every node at NaN after gmin and source stepping and the transient fallback), and in `osc`
at slow the search's second code left the filter asleep. Each part had passed alone. Raising ngspice's DC
iteration limit to 500 (`itl1` in the configuration's options) let Newton converge from the start, without a
change to the circuit. The `model` bench's divider run then failed at tt and −40 C at code 1, where the bias
waits, at the inner node of the kit buffer that drove EN, which idles at zero VDS as in "Transients and operating
points that stalled". A kit inverter in its place stalled at tt and 27 C at code 2, on node `en`, so EN comes
straight from a source in that run, which is DC only. At fast and −40 C the same run then failed at code 4, the
first code where the bias wakes, on the diode of the radio's reference mirror (`rgate`), whether the codes were
stepped up or down. The radio's reference is an ideal current source in that run now, and every code converges
without a fallback. With the planted fault `gm4_tail_unit`, the transistors' AC run at slow fell back on the
transient method at code 63 and finished, and the bench refused the fallback, so the fault's row had no value.
That run now takes a transient-method operating point where the filter then runs (gain at least −3 dB at the
lowest frequency), and the fault gives `model_fc32_pct` of 11.9% at slow (`signoff sim signoff/numbat.toml model
--corner slow` on a patched copy). Once the fixture drove EN from a source (see "Transients that stalled on EN"),
the node runs at slow fell back on the transient method at code 16 too (`.ci/run` on a clean clone at commit
5902655). They take such an operating point now where the transconductance from X1 to OUT at that code is at
least a tenth of the smallest at the other node codes, since a filter left asleep has none, and the `model` bench
at slow then gives the same differences as before within 0.01 percentage point (`signoff sim signoff/numbat.toml model --corner
slow`). The `model` bench's transistor run at
tt also logged "singular matrix" at a tail stack node during a dynamic gmin stepping that then completed, and the
log reader now drops such a warning when its stepping completes, and keeps it as an error otherwise.

## Open items

- The regulated swing at the 1 MHz codes runs from 32 mVpp at -40 C to 53 mVpp at 85 C (`osc` at every corner,
  see "Amplitude over temperature"), inside 20 to 60 mVpp but wider than the 30 to 40 mVpp aimed at. Codes 16 and
  63 were not rerun with this detector. A target that follows absolute temperature squared would flatten it.
- With the filter's own current cut (see "Enabled current at the fast corner"), the supply current in tune mode
  is 58.9 uA at fast and 85 C, 49.2 uA at tt and 39.8 uA at slow (`signoff sim signoff/numbat.toml osc` at each
  corner, with the two branches merged), so `idd_tune_ua` is met with 1.1 uA to spare at fast. Away from the
  corners' own temperatures it is higher: 61.6 uA at tt and 85 C and 63.5 uA at slow and 85 C, where the 1 MHz
  codes are 46 and 53. No row asks for those crossings.
- At the 1 MHz codes K = fc/f_osc runs from 0.9955 (slow, 85 C) to 1.0041 (fast, 85 C) over the corners and
  -40, 27 and 85 C (`osc` at each corner, merged branches). The search logic holds K_PPM = 1000200, which puts
  every corner within 0.48%. Over codes 16, 32 and 63 at every corner and temperature K runs from 0.9924 to
  1.0066 (`make ktable`, `doc/k_table.md`), where three runs at code 16 when hot give no figure because the
  second start's swing had not settled by the end of the record.
- Two mismatch samples of 20 at tt give no K in `osc_mc` (10 and 16 in `.ci/run` on a clean clone at commit
  37213d9; with the fixture's kit gates before, 4, 6 and 18). In each the swing dips to 21 to 23 mVpp after the
  start and recovers over several microseconds, and in one of them the OSC comparator's offset stops its edges at
  that swing (see "OSC comparator stuck over mismatch"). The other 18 give K from 0.9929 to 1.0083. In the longer `osc` bench, 4 of 10 samples at tt had not
  settled within 3% before TUNE fell (`make ktable`). The amplitude loop's settling, which the detector's offset
  slows at the low end of the swing, is the next step, together with a comparator that removes the load
  voltages' DC offset.
- The tune-mode parts still load the filter in filter mode, as an equal share of C1 and C2. At tt the cutoff of
  code 34 is 0.9918 MHz, HD3 -55.6 dBc and noise 90.2 uVrms (`tune`, `hd3`, `noise`). The power-down current at
  fast is 309 nA and the enabled current at tt 52.7 uA (`wake`). In filter mode at fast and 85 C the tune-mode
  parts leak 28 nA (see "Leakage of the tune-mode parts in filter mode").
- CI takes 128 CPU-minutes and 23.6 minutes of wall time on this machine (`.ci/run` on a clean clone at commit
  37213d9), against the 75 CPU-minutes aimed at, so a 2-core machine would need a little over an hour. Summed over
  their runs, the tune mode's benches (`osc` at 12 cases, `osc_mc` at 20 samples) take about a quarter of the
  simulation time and the planted faults another quarter (`swapped_bits` reruns the 20 DNL samples and
  `gm4_tail_unit` the `model` bench at three corners), and every whole-filter run costs more since the tails became
  arrays and `nt_osc` joined. Cheaper ways to the same rows (a shorter `osc_mc` start, fewer duplicated `osc`
  cases, a `model` bench that reuses the `osc` count) are not built yet.
- The code step (`itune_dip_pct`) stays above 5%, with three attempts recorded under "ITUNE glitch on a code
  step". A 32 to 31 step dips ITUNE by 28% at tt, 24% at slow and 38% at fast (`codestep` in the sign-off run),
  more than a 31 to 32 step. ITUNE is back within 1% after at most 0.28 us.
- The sleep-entry spike is 80 to 146 uA for about 2 ns (`bias` block bench), above the enabled current.
- With EN high and IREF absent, ngspice's own operating-point search still fails at slow and falls back to its
  transient method, which converges. No bench asks for that operating point.
- The input pair's own VDS − VDSAT is 26 to 28 mV beyond a 25 mV swing allowance at fast with the input common
  mode 0.1 V high (`ota` block bench). The pair is not part of `ota_sat_margin_v`.
- The lowest codes (1 to 4 at fast and −40 C, 1 and 2 at tt) leave the filter asleep (see "Codes whose bias
  stays asleep"). The corners' 1 MHz codes are 21 and above.
- On the model's curves every search passes for K from 0.995 to 1.0157, but the model's K at the 1 MHz code
  (0.9953 to 1.0057) is narrower than the transistors' (above), so the search still has to be closed on
  transistors with the `loop` bench.
- The proxy ratio's sigma at tt is 0.38% over 40 samples, above the 0.3% aimed at. 4 x 4 tail arrays give 0.22%
  but stop the operating points at slow and add 140 devices (see "Larger tail arrays against the calibration").
- The largest common mode move after HOLD falls is 21.9 mV at fast against 50 mV (see "VBN too slow for the
  wake-up" and "Enabled current at the fast corner").
- The flow times both Liberty corners on its one SPEF, not on the slowest and fastest RC.
- A whole-filter transient can still stall at node `en` when the bench around it changes numerically (see
  "Transients that stalled on EN").
- The operating point of the sleeping filter (EN and IREF low) at slow falls back on ngspice's transient method
  at some codes (code 32 with TUNE high, code 35 with TUNE low), so the `model` bench's tune-mode runs start
  awake and raise TUNE at 0.2 us.
- The whole filter's operating point at slow and −40 C fails at codes 5 to 12, and the transient method that
  ngspice then tries fails too ("trouble with node en"). The `model` bench's node runs start at code 20 for that
  reason (see "Block runs stalled where the bias waits").
- The model holds its tune-mode swing at 35 mVpp, while the transistors regulate at 32 to 50 mVpp at code 32 over
  tt, slow and fast. The f_osc difference is at most 0.73% there (`model` bench at each corner).
- The `model` bench holds `nt_osc`'s regulation node by its name, `vc`, in its tune-mode node runs.
- Margins that are thin: `vg_settle_us` is 0.47 us against 0.5 us at fast and 1.08 V (`make crossings`).
  `job_gain_cold_low_db` was −0.93 dB against −1 dB and is −0.80 dB with C1's gate capacitance (`job`, fast).

## Departures from the plan

- `nt_hold` has a VDD port. Its switches are transmission gates, because at slow VCM is about 0.75 V and HOLD
  only 1.08 V, so an NMOS switch alone would barely conduct.
- The VG buffer is its own cell, `nt_vgbuf`, so that its loop can be broken in a bench.
- `numbat` holds four zero-volt sources in its CMFB sense lines, where `cmstab` breaks the CM loops, so that
  the bench instantiates the filter instead of keeping a copy of it. `cmstab` gave the same phase margins
  (83.5 and 75.4 deg at tt, `make bench BENCH=cmstab CORNER=tt`) before and after.
- Inside `nt_bias` a switch joins the ITUNE pin to the VBN diode, so ITUNE and VBN are two nets that are equal
  while enabled.
- VCM sits at VDD in sleep instead of near its filter value, and there is no pre-charge group. The PMOS
  follower pulls VCM and the held nodes down at wake-up.
- DUMP is a diode-connected PMOS twin of the output mirror's diode, not VDD, and is labelled in the layout.
- The drawn core is 3600 um², against 2500 um² in the plan, because the PMOS column (mirror pair and DUMP twin,
  15 fingers) is taller than the NMOS array.
- The regular parts of the first `nt_div` (the ladder units and the bit drivers) were typed out during design
  by short scripts that were not kept. The files are now maintained by hand.
