# Design notes

Each entry is a design failure met while building the first cut, with its cause and the fix. Figures name the
bench and corner that gave them. Departures from the plan are listed at the end.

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
only leakage there. A shunt of 100 GOhm on every node (`rshunt` in the configuration's options) lets them
converge. It adds 4 nA to the sleep current at fast (`wake` at fast: 237 nA with it, 233 nA without). After both changes the whole sign-off run
completed every simulation.

## Typical code at the edge of its range

With C1 of 51 × 51 um and C2 of 29 × 29 um the typical 1 MHz code came out at 32 once the new VG buffer had
raised the divider's gain (`tune`, tt), the lowest code that the specification allows. Both capacitors were
scaled by about 3.5% (52 × 52 um and 30 × 30 um), which moves the typical code to 34 or 35 and still leaves
code 63 above 1 MHz at slow and 85 C.

## Open items of the first cut

- At slow and 85 C the top code gives 1.01 MHz (`tune`), so the code range has almost no margin there. A larger
  ratio of tail current to ITUNE, or slightly smaller capacitors with the typical code kept at 34 to 36, would
  restore it.
- VCM is 0.593 V at fast (`bias` block bench). With the input common mode 0.1 V below that, gm1's tail keeps
  only 0.5 mV of VDS − VDSAT (`ota` block bench, fast). `job` still meets its gain at fast with the input common
  mode 0.1 V low (−0.73 dB), but VCM should rise to about 0.63 V at fast.
- VBC sits 5.6 mV above VBN at tt and 11 mV at fast, so the CMFB tails carry about 7 to 15% more than planned.
- Sleep entry draws a spike of 27 to 83 uA for 2 to 3 ns from the crowbar current of the enable gates.
- With EN high and no IREF, HOLD stays high as it must, but the VCM pre-charge group stays on and draws about
  86 uA at fast.

## Departures from the plan

- `nt_hold` has a VDD port. Its switches are transmission gates, because at slow VCM is about 0.79 V and HOLD
  only 1.08 V, so an NMOS switch alone would barely conduct.
- The VG buffer is its own cell, `nt_vgbuf`, inside `nt_div`, so that its loop can be broken in a bench.
- Inside `nt_bias` a switch joins the ITUNE pin to the VBN diode, so ITUNE and VBN are two nets that are equal
  while enabled.
- The regular parts of `nt_div` (the ladder units and the bit drivers) were typed out during design by short
  scripts that were not kept. From here on the file is maintained by hand.
