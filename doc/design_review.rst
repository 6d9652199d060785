Design review
=============

The plan was reviewed twice before and during the first cut, by working concrete cases through it at the worst
corner, with real loads, and keeping only the faults that a case could show. The first cut itself was then reviewed
by reading its netlists and by runs of the project with conditions changed and the circuit untouched. The plans for
the drawn core, the model and the search, and then for the tune mode, were reviewed in turn. Each finding is kept
with the case that fails, the fix that the circuit carries, and the test or run that covers it. Rows named here are
rows of ``signoff/numbat.toml`` or of the locked limits that it includes. A finding that is not covered yet is on
``signoff/pending``. The second review's cases were found by reading alone. Cases C1 and C3 to C6 are covered by
the rows named below, which the sign-off run simulates at all three corners. Case C2 concerns the tune mode, which
is covered by the rows of the last table. Every case of the third and fourth tables is covered by a row that the
sign-off run simulates, or by the run named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DUMP on a replica of the output mirror's diode. OUT and DUMP then differ by nUT·ln(c/(64−c)), 37 mV at
       code 16, and the worst DNL is about 9 LSB.
     - serious
     - The ladder's terminals are the drains of switch units that stay saturated. DUMP goes to VDD and OUT to
       the PMOS mirror's diode, so neither voltage reaches the division.
     - ``dnl`` prints the least VDS − VDSAT of the conducting switch units at every code (row
       ``dnl_sat_margin``) beside ``dnl_lsb``.
   * - R2
     - At slow (ss, 1.08 V, −40 C) a ladder stacked one diode above VSS needs VG of about 1.35 V and leaves
       the radio's mirror no room.
     - serious
     - The ladder's common source end is VSS, so the IREF pin sits one unit's VGS above VSS.
     - ``dnl`` prints the IREF pin's margin beyond the radio's 0.15 V (row ``dnl_iref_margin``) at every
       corner.
   * - R3
     - Only IREF charges the 5 to 7 pF of ladder gates, so ITUNE settles after about 1.7 us.
     - serious
     - A replica unit sets VG through a buffer from VDD that slews with far more current than it draws when
       settled.
     - ``wake`` prints VG's settling time (row ``vg_settle_us``) and ``t_wake_us``.
   * - R4
     - Bit inverters fed from the replica share the switch gates' charge with VG on a 31 to 32 step and cut
       ITUNE for about 0.75 us.
     - serious
     - The bit inverters run from the VG buffer's output.
     - ``codestep`` prints the largest ITUNE dip and its recovery (rows ``itune_dip_pct`` and
       ``itune_recovery_us``).
   * - R5
     - HOLD released after a fixed 300 ns, while the tails are still small, lets the loads pull X and Y up.
     - moderate
     - HOLD is released by a timer that an ITUNE copy charges, so it waits for ITUNE and stays high without it.
     - ``wake`` prints the release time and the CM excursion after it (row ``cm_excursion_mv``).
   * - R6
     - A floating C1 leaves about 0.7 pF of common-mode capacitance at X and 7 to 28 deg of CM phase margin.
     - moderate
     - C1 and C2 are grounded ``cap_cmim`` on every node, outside the drawn core.
     - ``cmstab`` at codes 16, 32 and 63 (rows ``cm1_pm_deg`` and ``cm2_pm_deg``).
   * - R7
     - A typical code of 41 needs code 63 to 65 at slow and 85 C.
     - moderate
     - The typical code is designed to 34 to 36 with the real node capacitance.
     - ``tune`` at −40, 27 and 85 C at every corner (rows ``fc_err_pct`` and ``code_tt``).
   * - R8
     - A tune mode with all of gm4 reversed oscillates near 0.90·w0, so a search picks a code about 11% high.
     - serious
     - gm4 is left as it is in tune mode. A separate cross-coupled pair in ``nt_osc`` cancels its damping and
       an amplitude loop holds the swing small, so the oscillation runs at w0 (f_osc/w0 of 1.003 at tt, ``osc``).
     - Rows ``osc_cal_err_pct`` and ``osc_amp_mvpp`` from ``osc`` (see the last table).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A wake-up time taken from supply current and output CM alone passes while HOLD still shorts the
       integrator nodes and no signal reaches the output.
     - serious
     - ``wake`` applies the 200 kHz tone and also waits until the differential output stays within 5% of its
       steady-state sine.
     - ``t_wake_us`` in rows ``wake_us`` and ``wake_iref_late_us``.
   * - C2
     - A tune mode that reverses a quarter of gm4 still damps, and with the rest of gm4 off it grows until the
       pairs compress, at a frequency set by output conductance and supply.
     - serious
     - gm4 keeps its bias and its damping, and ``nt_osc`` adds a regulated negative conductance, so the pairs
       stay linear. The search is tested with one ratio K over every corner and temperature.
     - Rows ``osc_cal_err_pct`` (one K at −40, 27 and 85 C at every corner) and ``osc_amp_mvpp`` from ``osc``;
       ``search_failures`` on the model's tune-mode frequency.
   * - C3
     - The radio's reference arrives 0.4 us after EN, when a fixed pre-charge is over.
     - serious
     - The datasheet states 0.4 us as the latest IREF arrival. The VG buffer's slewing and the HOLD timer start
       from the reference's arrival, not from a fixed time.
     - ``wake`` with ``iref_delay`` of 0.4 us (row ``wake_iref_late_us``).
   * - C4
     - Wake-up tested only from a settled sleep, while after power-up the 50 nA keeper needs about 170 us to
       bring 14 pF to VCM.
     - serious
     - ``wake`` ramps VDD with EN low, enables after 20 us, sleeps for 1 us and enables again, and reports
       the worse time. VCM has a strong pull-up while HOLD is high.
     - ``wake`` (rows ``wake_us`` and ``wake_iref_late_us``).
   * - C5
     - The VG buffer's stability is never shown, and decaying ringing can still pass every row.
     - serious
     - The buffer gets its own loop-gain bench, with the real ladder load, in the filter and slewing states.
       The design has no regulated OUT/DUMP stage and no VCM buffer, so no other loop needs the same.
     - ``vgbuf`` (rows ``vgbuf_pm_filter_deg`` and ``vgbuf_pm_slew_deg``).
   * - C6
     - No bench drives the input common mode away from VCM, although the pins allow VCM ± 0.1 V.
     - moderate
     - ``job`` and ``hd3`` take the input common mode as a parameter.
     - Rows ``job_gain_icm_db`` and ``hd3_icm_dbc`` at VCM − 0.1 V and VCM + 0.1 V.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At slow and 85 C code 63 gave 0.979 to 1.021 MHz over 10 mismatch samples, so about one part in a hundred
       had no code within 3%. The VG buffer's 1 um² inputs gave 5.7 mV of offset sigma, which moves ITUNE by
       0.42% per millivolt, and the OTA tails were in triode at code 63.
     - serious
     - The buffer's followers and input pair are 18 um² with long mirrors (1.5 mV sigma). The input pairs are
       w=9u, which raises the tuning exponent and frees the tails, with C1 and C2 resized for the same typical
       code and Q. DUMP's diode twin keeps the divider's gain at the top code.
     - Rows ``fc_top_slow_mhz`` (code 63 at slow and 85 C, 20 samples, at least 1.03 MHz) and
       ``fc_err_fast_mc_pct`` (best code at fast and −40 C, 20 samples, at most 3%); block bench ``vgoffset``.
   * - F2
     - VCM moved from 0.59 to 0.79 V over the corners, and with the input common mode 0.1 V low gm1's tail kept
       0.5 mV of VDS − VDSAT at fast.
     - serious
     - VCM is a PMOS diode at ITUNE/2 over triode tail units, driven by a PMOS follower, so it follows the
       pair's VGS and the tail's saturation voltage at every code and corner.
     - Row ``ota_sat_margin_v`` (every tail, load and CMFB current source at codes 16 and 63, input common mode
       at VCM ± 0.1 V, at least 50 mV).
   * - F3
     - EN high with IREF absent drew 86 uA at fast, because the VCM pre-charge group stayed on.
     - serious
     - No pre-charge group. A detector holds the bias nodes as in sleep until ITUNE is present.
     - Rows ``idd_noiref_ua`` (at most 10 uA) and ``noiref_wake_us`` (wake-up counted from IREF's arrival),
       with ``wake_iref_late_us``.
   * - F4
     - The code step was measured one way only. A 32 to 31 step dipped ITUNE by 22.8% and overshot 1.29 times.
     - moderate
     - ``codestep`` steps 31 to 32 and back, and reports the worse dip and the largest overshoot.
     - Row ``itune_dip_pct`` (pending, with its three attempts) and ``itune_recovery_us``; the overshoot is
       printed by ``codestep``.
   * - F5
     - ``job`` at fast, 1.08 V and −40 C with the input common mode 0.1 V low stopped with "timestep too small"
       at node en, ``tune`` at slow with bcs passives at −40 C failed its operating point, and ``rshunt`` hid
       floating nodes.
     - serious
     - ``rshunt`` is out. Every idle node has a path in the circuit, and EN carries a small load so its driver
       never idles at zero drain-source voltage.
     - Row ``job_gain_cold_low_db``; the ``tune`` case at slow with bcs passives in ``doc/crossings.md``.
   * - F6
     - The blocks' shortest benches had never run at the crossings of the ranges.
     - moderate
     - ``make crossings`` runs them, and the whole filter's ``tune``, ``job``, ``hd3`` and ``wake``, at four
       crossings.
     - ``doc/crossings.md``, generated by that run.
   * - F7
     - The 64-code ``tune`` sweep took about 15 of CI's 42 CPU-minutes.
     - moderate
     - ``tune`` runs the binary search and the found code's neighbours. The 64-code curve is ``make sweep``.
     - The CPU time that ``.ci/run`` prints.

Review of the plan for the drawn core, the model and the search
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A new drawn leaf under another name would leave the locked DNL row, which names ``nt_div``, judging the
       schematic or no listed cell at all.
     - serious
     - The drawn leaf keeps the name ``nt_div``. The parent ``nt_itune`` holds it with six ``nt_bitdrv``, the
       VG buffer and the enable buffer, and is included rather than listed.
     - ``dnl_lsb`` on the extracted ``nt_div`` in ``signoff/numbat.toml``; ``core_dnl_lsb`` in the core's own
       configuration ``signoff/nt_div.toml``.
   * - D2
     - ``dnl`` read the switch units' operating-point parameters, which the extracted netlist renumbers, and
       ``vgbuf`` held a copy of the ladder.
     - serious
     - The core's layout labels OUT, DUMP, NT, A0 to A4 and N0 to N5. ``dnl`` takes each switch's VDSAT from a
       bench-side unit at that switch's node voltages. ``vgbuf`` instantiates the cells. ``cmstab``
       instantiates ``numbat`` and breaks each CM loop at the filter's own zero-volt probes in the CMFB
       sense lines, so no bench keeps a copy of a cell.
     - ``dnl_sat_margin`` on the extracted core; the project's tests that ``vgbuf`` wires the cells as
       ``nt_itune`` does and that ``cmstab`` holds no device but ``numbat``.
   * - D3
     - A search judged on w0 picks a code 3.35% off at fast and −40 C and still reports found, because fc/w0
       moves from 0.985 to 1.018 with the corner's Q.
     - serious, later
     - The search's bench models ``osc`` at each code's tune-mode frequency and judges the chosen code on its
       cutoff, over the model's curves at every corner and temperature and their perturbed copies.
     - ``search_failures`` and ``search_cases`` (54 searches, ``search`` in the sign-off run). The search now
       counts the tune-mode frequency, and its target comes from one K = fc/f_osc, which holds within 1% on
       transistors at every corner and temperature (``osc``). All 54 searches pass.
   * - D4
     - A count that starts at the code edge can be biased by half a code step, because ITUNE dips and
       overshoots for up to 2 us after a step.
     - moderate, later
     - The search waits 3 us (96 clock cycles) after each code change. The bench's ``osc`` follows the worst
       ITUNE transient of ``codestep`` at the three corners (``tests/cases/codestep/worst.csv``, 0.615 to 1.428
       of final), raised to the power 0.6.
     - ``search_failures``, whose self-check counts every count window that opens less than 2 us after a code
       change (none in the sign-off run; 477 from the bench run by hand on a copy whose wait is cut to 8 cycles).
   * - D5
     - 90 CPU-minutes of CI take at least 45 minutes on a 2-core machine.
     - moderate
     - ``tune`` uses the binary search, ``dnl`` steps its codes without a reset, and the whole run aims at
       about 60 CPU-minutes.
     - The wall and CPU time that ``.ci/run`` prints.

Review of the plan for the tune mode, code steps, wake-up and more drawn blocks
--------------------------------------------------------------------------------

The plan for the tune mode was reviewed against the landed netlists by hand and by describing-function estimates,
and the search was run on perturbed tuning curves that its bench does not carry. The code steps, the faster wake-up
and the drawn transconductors come later. Findings E1 to E5, E7 and E8 are covered by the rows and runs named. E4's
part in the search logic and E6 belong to the search closed on transistors, which is not built yet, and stand on
``signoff/pending`` as ``search-on-transistors``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A tune mode whose swing is set by saturating conductances settles anywhere from 130 mVpp to above 1 Vpp,
       and the main pairs then lower f_osc by up to several percent.
     - serious
     - An energy detector (squarers on OUT and on X1, weighted 1 to 2 as C2 to C1) trims the cross-coupled
       pair's tail through an integrator with a zero, and a limiter bounds that tail where the loop winds up at
       DC. The swing is 32 to 53 mVpp over the corners at −40, 27 and 85 C (``osc``).
     - Rows ``osc_amp_mvpp`` (20 to 60 mVpp) and ``osc_cal_err_pct`` from ``osc``.
   * - E2
     - Tails of five 1u/4u units give about 1% of current mismatch each, so sigma(K) is near 0.9% and the worst of
       20 samples near 2%.
     - serious
     - Each tail is fifteen stacks of three separate 1u/4u units. The fc over −90 deg proxy has a sigma of 0.38%
       over 40 samples at tt (``ratio`` block bench), and 4 x 4 arrays, at 0.22%, stopped the operating points
       at slow.
     - Row ``osc_cal_mc_pct`` (each of 20 samples at tt within 1%), from ``osc_mc``.
   * - E3
     - K moves with the output load, with the pair gates' inversion level and with a tune mode that cuts gm4's
       tail.
     - serious
     - C1 and C2 are both about half MIM, with gate capacitance on C1 (``nt_gatecap``) that follows the pairs'
       inversion as the pair gates on C2 do. gm4 keeps its bias in tune mode, and ``nt_osc`` puts on X1 twice
       what it puts on the outputs. K at the corners' 1 MHz codes lies between 0.9955 and 1.0041, so one K serves.
     - Row ``osc_cal_err_pct`` at −40, 27 and 85 C at every corner. The K table at codes 16, 32 and 63
       (``make ktable``), with K from 0.9924 to 1.0066 in the 24 runs of 27 that measured.
   * - E4
     - A kick on TUNE's edge lands while HOLD still shorts the nodes when EN and TUNE rise together, and the
       oscillation never starts.
     - serious
     - The kick fires when "TUNE high and HOLD low" becomes true. ``osc`` raises EN and TUNE together, and TUNE
       again once HOLD is low. The search's wait for a ready oscillation and its time-out are not built yet.
     - Row ``osc_start_us``; the planted fault ``kick_on_tune``. The search's part is on ``signoff/pending``.
   * - E5
     - A second VG buffer or a gm4 bias line built like VBC takes the enabled current past 60 uA.
     - serious
     - The tune-mode parts take their bias from VBN and draw nothing outside tune mode (4.9 uA in tune mode at
       tt). The VCM follower steps down to ITUNE/2 once HOLD falls, and the CMFB tails and the VBC line were cut,
       which saves 3 ITUNE.
     - Rows ``idd_on_ua`` and ``idd_tune_ua`` (at most 60 uA at every corner); the budget table of the datasheet.
   * - E6
     - The search, run on perturbed tuning curves that its bench does not carry, missed in 28 of 198 cases and
       raised ``found`` wrongly both ways.
     - serious, later
     - Not fixed yet. The search counts the tune-mode frequency with one K, which now holds on transistors, and
       it is made robust when it is closed on transistors.
     - On ``signoff/pending`` as ``search-on-transistors``.
   * - E7
     - The model counted the 0.5 pF load twice and was 0.98 dB low at 3 MHz at slow and 85 C.
     - moderate
     - The node runs of the ``model`` bench leave out the fixture's load (``cload=0``), and the model adds it
       once.
     - Row ``model_gain3m_db`` (within 0.5 dB at every corner).
   * - E8
     - The model's output-conductance law missed the transconductor by up to 9.6%.
     - moderate
     - go/gm is fitted as a quadratic in the inversion coefficient.
     - ``go_fit_pct``, printed by the ``model`` bench; rows ``model_fc16_pct`` to ``model_fc63_pct`` and
       ``model_osc32_pct``.
