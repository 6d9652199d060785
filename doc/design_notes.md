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
A long NMOS diode on EN inside `nt_bias` (w=0.15u l=40u, about 0.2 uA while EN is high) gives it a small load
and removed all three. The case is the row `job_gain_cold_low_db`.

The stall is not gone for good. When the benches' six code drivers were replaced by B-sources that take the
binary digits of one code voltage, an equivalent bench, `wake` at fast with IREF 0.4 us late stalled again at
node `en` at 36.0 us, 1 us after the second enable (`.ci/run` on a clean clone at commit 9e146ff). The bench
change was reverted; the transient's sensitivity at EN stays an open item.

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

## Open items

- The tune mode's detector runs out of drain room where VDD - VCM is small: at slow and 85 C it regulates at
  119 mVpp at the 1 MHz code (55), and at 87 and 127 mVpp at code 63 at 27 and 85 C (`osc`, see "Amplitude
  detector without drain room at high codes"). Current-source loads with their own CM loop, as in the OTAs,
  would give the sense pairs their room.
- Over 10 mismatch samples at tt, five tune-mode runs fail and one regulates at 19.2 mVpp (see "Detector offset
  over mismatch"). Larger sense and steering pairs and S+ mirror, and a larger target with more detector current,
  are the next step.
- `osc_start_us` is 5.02 us at fast against the plan's 5 us.
- K = fc/f_osc runs from 0.967 to 1.069 over the corners, temperatures and codes 16, 32 and 63 (the calibration of
  the tune mode). The filter's fc/w0 makes most of it, and the tune mode's own f_osc/w0 stays within 0.989 to
  1.015 where the swing is regulated, but it rises by about 1% from code 16 to code 63, so one K will not serve
  even with Q held. `rtl/nt_k.svh` holds K_PPM = 1015700, the value at tt's 1 MHz code.
- The tune-mode parts load the filter in filter mode too. The cutoff at tt is 0.3% lower at code 33 (0.99593
  against 0.99923 MHz on the commit before), the wake-up 0.06 us longer at tt and fast, and the power-down current
  at fast and 85 C 66 nA higher (see "Sleep current of the tune-mode parts"). Noise and HD3 at tt are unchanged
  within 0.1 uV and 0.1 dB. The kick capacitors (2 x 18 fF MIM on OUT) have no counterpart on X1.
- The code step (`itune_dip_pct`) stays above 5%, with three attempts recorded under "ITUNE glitch on a code
  step". A 32 to 31 step dips ITUNE by 28% at tt, 24% at slow and 38% at fast (`codestep` in the sign-off run),
  more than a 31 to 32 step. ITUNE is back within 1% after at most 0.28 us.
- The sleep-entry spike is 80 to 146 uA for about 2 ns (`bias` block bench), above the enabled current.
- With EN high and IREF absent, ngspice's own operating-point search still fails at slow and falls back to its
  transient method, which converges. No bench asks for that operating point.
- The input pair's own VDS − VDSAT is 26 to 28 mV beyond a 25 mV swing allowance at fast with the input common
  mode 0.1 V high (`ota` block bench). The pair is not part of `ota_sat_margin_v`.
- The lowest codes (1 to 4 at fast and −40 C, 1 and 2 at tt) leave the filter asleep (see "Codes whose bias
  stays asleep"). The corners' 1 MHz codes are 19 and above.
- One search case misses (see "One calibration of the search"), with three calibrations recorded.
- The flow times both Liberty corners on its one SPEF, not on the slowest and fastest RC.
- A whole-filter transient can still stall at node `en` when the bench around it changes numerically (see
  "Transients that stalled on EN").
- Margins that are thin: `job_gain_cold_low_db` is −0.93 dB against −1 dB, and `vg_settle_us` 0.47 us against
  0.5 us at fast and 1.08 V (`make crossings`).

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
