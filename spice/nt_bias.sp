* Numbat-Tune bias: ITUNE diode, VBN pre-charge, VBC copy, VCM target and follower, HOLD timer, enable logic
.subckt nt_bias VDD VSS EN ITUNE VBN VBC VCM HOLD

* enable buffer
* Logic devices that are off in sleep are narrow and short, because the halo implants give l=0.13u the
* lowest leakage per width.
XMENBN enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMENBP enb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMENIN eni enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMENIP eni enb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* A long NMOS diode from EN to VSS loads EN with a DC current while high, so that the driver's pull-up never
* idles at exactly zero drain-source voltage. Whole-filter transients stalled with "timestep too small" at the
* EN pin otherwise.
XMENLD EN EN VSS VSS sg13_lv_nmos w=0.15u l=40u

* ITUNE diode, 4 units like the tails (gm/ID about 12 at ITUNE/4 per unit)
* The diode and the bias units inside this cell sit on their own short gate line, vdio, which settles in
* tens of nanoseconds. VBN carries the transconductors' large tails (about 10 pF) and is joined to vdio once
* HOLD falls. Until then VBN is held at VSS while ITUNE is absent and the pre-charge buffer below copies vdio
* onto it once ITUNE is present.
XMSW ITUNE eni vdio VSS sg13_lv_nmos w=1u l=0.13u
XMD1 ITUNE vdio VSS VSS sg13_lv_nmos w=1u l=4u
XMD2 ITUNE vdio VSS VSS sg13_lv_nmos w=1u l=4u
XMD3 ITUNE vdio VSS VSS sg13_lv_nmos w=1u l=4u
XMD4 ITUNE vdio VSS VSS sg13_lv_nmos w=1u l=4u
XMVDOFF vdio enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMVBNOFF VBN runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* In sleep the ITUNE pin goes to VDD, where the divider's output mirror carries nothing even if IREF is
* present, rather than floating between off devices.
XMITOFF ITUNE eni VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XMJOIN VBN joined vdio VSS sg13_lv_nmos w=2u l=0.13u

* join, open while enabled and HOLD is high
XMJN1 joined eni jn VSS sg13_lv_nmos w=0.3u l=0.13u
XMJN2 jn HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMJP1 joined eni VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMJP2 joined HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* pre-charge window, from ITUNE present until HOLD falls
XMQN1 preb run qn VSS sg13_lv_nmos w=0.3u l=0.13u
XMQN2 qn HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMQP1 preb run VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMQP2 preb HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* VBN pre-charge buffer, unity gain, on only in the window
* PMOS inputs, because vdio sits at 0.28 to 0.45 V. Its tens of microamps slew VBN in about 0.1 us, and the
* offset of a few millivolts that it leaves is taken out by the diode after the join.
XQT qs preb VDD VDD sg13_lv_pmos w=1u l=1u
XQ1 qa vdio qs VDD sg13_lv_pmos w=8u l=1u
XQ2 VBN VBN qs VDD sg13_lv_pmos w=8u l=1u
XQ3 qa qa VSS VSS sg13_lv_nmos w=2u l=2u
XQ4 VBN qa VSS VSS sg13_lv_nmos w=2u l=2u
XQOFF qs preb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* ITUNE copy into the PMOS mirror
XMCS pg eni cd VSS sg13_lv_nmos w=1u l=0.13u
XMC1 cd vdio VSS VSS sg13_lv_nmos w=1u l=4u
XMC2 cd vdio VSS VSS sg13_lv_nmos w=1u l=4u
XMC3 cd vdio VSS VSS sg13_lv_nmos w=1u l=4u
XMC4 cd vdio VSS VSS sg13_lv_nmos w=1u l=4u
XMCOFF cd enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* PMOS mirror units at gm/ID about 8, so VSG stays under 0.67 V at slow
* A copy of ITUNE/2 would do for the currents, but pg then lagged ITUNE at wake-up, the VCM target dipped
* by 90 mV and the held nodes were released 96 mV low (wake, fast).
XMP1 pg pg VDD VDD sg13_lv_pmos w=2u l=4u
XMP2 pg pg VDD VDD sg13_lv_pmos w=2u l=4u
* weak pull-up until ITUNE is present, to avoid a supply spike at sleep entry
XMPGOFF pg run VDD VDD sg13_lv_pmos w=0.15u l=1u

* VBC diode at ITUNE/2
XMP3 VBC pg VDD VDD sg13_lv_pmos w=2u l=4u
XMB1 VBC VBC VSS VSS sg13_lv_nmos w=1u l=4u
XMB2 VBC VBC VSS VSS sg13_lv_nmos w=1u l=4u
XMVBCOFF VBC runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ITUNE detector
* A bias unit pulls nok down against a long PMOS pair of a few nanoamps, which outweighs the unit's leakage
* at fast.
* While EN is high and IREF is still absent, run stays low and holds the timer, VCM and the target's nodes as
* in sleep, because they would otherwise drift on leakage (VCM fell to 0.4 V in 10 us at fast) and the timer
* could release HOLD without IREF.
XMID nok vdio VSS VSS sg13_lv_nmos w=1u l=4u $ unit of the bias diode, ITUNE/4
XMIP1 ni1 VSS VDD VDD sg13_lv_pmos w=0.15u l=40u
XMIP2 nok VSS ni1 VDD sg13_lv_pmos w=0.15u l=40u
XMIIN iok nok VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMIIP iok nok VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* run = enabled and ITUNE present
XMRN1 runb eni rn VSS sg13_lv_nmos w=0.5u l=0.13u
XMRN2 rn iok VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMRNOFF rn enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRP1 runb eni VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XMRP2 runb iok VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XMRIN run runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMRIP run runb VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* HOLD timer
* An eighth of ITUNE discharges the timer cap from VDD, so the release follows ITUNE and never comes without
* it. The timer runs down rather than up so that its enabled state is 0 V, which keeps the Schmitt trigger's
* hysteresis out of the path that an operating point search takes from zero.
XMT timer VBC VSS VSS sg13_lv_nmos w=0.5u l=4u $ half a bias unit, ITUNE/8
XCT timer VSS cap_cmim w=9u l=9u
XMTRST timer run VDD VDD sg13_lv_pmos w=0.15u l=0.5u
* Schmitt trigger on the slow timer ramp
* Its feedback pair snaps the output over, because a plain inverter sat in its high-gain region for tens of
* nanoseconds and stalled the transient there. The long NMOS limits the crowbar current.
XMTS1P ts1 timer VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMTS2P td timer ts1 VDD sg13_lv_pmos w=0.3u l=0.13u
XMTS3P ts1 td VSS VDD sg13_lv_pmos w=0.3u l=0.13u
XMTS1N tn1 timer VSS VSS sg13_lv_nmos w=0.3u l=1u
XMTS2N td timer tn1 VSS sg13_lv_nmos w=0.3u l=1u
XMTS3N tn1 td VDD VSS sg13_lv_nmos w=0.3u l=0.13u
* The trigger's output is held low until ITUNE is present, which opens its loop in sleep. Otherwise an
* operating point in sleep, where the timer sits at VDD, had to find its way through the hysteresis.
XMTHOLD td runb VSS VSS sg13_lv_nmos w=0.15u l=1u $ weak, so that it draws no crowbar current at sleep entry
* gate capacitors of a few femtofarads for the wiring of the trigger's nodes
XMTC1 VSS td VSS VSS sg13_lv_nmos w=1u l=1u
XMTC2 VSS ts1 VSS VSS sg13_lv_nmos w=1u l=1u
XMTC3 VSS tn1 VSS VSS sg13_lv_nmos w=1u l=1u

* HOLD = not (enabled and timer done)
XMH1N HOLD eni hn VSS sg13_lv_nmos w=1u l=0.13u
XMH2N hn td VSS VSS sg13_lv_nmos w=1u l=0.13u
XMHNOFF hn enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMH1P HOLD eni VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMH2P HOLD td VDD VDD sg13_lv_pmos w=0.3u l=0.5u

* VCM target
* A PMOS diode over three tail units held in triode by half of ITUNE. The PMOS gate-source voltage follows
* the input pair's across process and temperature about 0.2 V higher, and the triode units add a little of
* the tail's saturation voltage, so the target tracks what the tails and loads need at every code. The
* diode's n-well sits at VDD so that its body effect lowers VCM at low supply, where the loads have less room.
XMVR vt pg VDD VDD sg13_lv_pmos w=4u l=4u $ two pg units, ITUNE/2 for the diode and ITUNE/2 for the level shift
XMVD vts vts vt VDD sg13_lv_pmos w=1.5u l=4u $ gm/ID near 8 at ITUNE/2
XMVK1 vts VBC VSS VSS sg13_lv_nmos w=1u l=4u $ unit of the bias diode, in triode
XMVK2 vts VBC VSS VSS sg13_lv_nmos w=1u l=4u $ unit of the bias diode, in triode
XMVK3 vts VBC VSS VSS sg13_lv_nmos w=1u l=4u $ unit of the bias diode, in triode

* VCM follower
* A PMOS follower drives VCM, because an NMOS one would need its gate above VDD at slow. The level shift and
* the follower run at one current density, so VCM sits at the target. VCM and the held nodes wait at VDD in
* sleep, and at wake-up the follower pulls them down with several tens of microamps, so no pre-charge
* current is needed and nothing is drawn until IREF arrives. The target's triode units sit on VBC, which
* settles after pg, so the target never dips below its final level and VCM never undershoots. The level
* shift's sinks stay on the diode's line, because pg copies it more closely than VBC, and the diode's current
* is what is left of XMVR after the level shift (VBC sinks there cost 25 mV of tail headroom at fast and 1.08 V).
XMVL vg vg vt VDD sg13_lv_pmos w=5u l=1u $ level shift at ITUNE/2, one finger of the follower
XMVL1 vg vdio VSS VSS sg13_lv_nmos w=1u l=4u $ unit of the bias diode
XMVL2 vg vdio VSS VSS sg13_lv_nmos w=1u l=4u $ unit of the bias diode
XMVF VSS vg VCM VDD sg13_lv_pmos w=5u l=1u $ one level-shift finger at ITUNE/2
XMVS VCM pg VDD VDD sg13_lv_pmos w=2u l=4u $ pg unit, ITUNE/2

* wake-up strength of the follower
* Until HOLD falls the follower carries 2 ITUNE in four fingers, for a 0.1 us settling tail on the held
* nodes. After that VCM drives only gates, so three fingers and three source units are switched off
* together, which keeps the current density and so VCM where it was.
* The three source units have their own gate line, pgw, which a transmission gate joins to pg and a pull-up
* turns off. Switches at their sources or drains kicked pg by 30 to 57 mV at the release and moved VCM by
* as much (wake, fast).
XMVFW fw vg VCM VDD sg13_lv_pmos w=15u l=1u ng=3 $ three level-shift fingers at 1.5 ITUNE
XMVFS fw wake VSS VSS sg13_lv_nmos w=2u l=0.13u $ passes the tens of microamps of the pull-down with little drop
* fw is tied to VCM while the fingers are off. Left to the fingers alone it had no path of its own, and the
* transient stalled shortly after the release (noiref, tt).
XMVFC fw wake VCM VDD sg13_lv_pmos w=0.3u l=0.13u
XMVS1 VCM pgw VDD VDD sg13_lv_pmos w=2u l=4u $ pg unit, ITUNE/2
XMVS2 VCM pgw VDD VDD sg13_lv_pmos w=2u l=4u $ pg unit, ITUNE/2
XMVS3 VCM pgw VDD VDD sg13_lv_pmos w=2u l=4u $ pg unit, ITUNE/2
XMGN pgw wake pg VSS sg13_lv_nmos w=0.3u l=0.13u
XMGP pgw joined pg VDD sg13_lv_pmos w=0.3u l=0.13u
XMGUP pgw wake VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMWN wake joined VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMWP wake joined VDD VDD sg13_lv_pmos w=0.3u l=0.13u

XCV VCM VSS cap_cmim w=32u l=32u

* sleep state, and waiting for IREF
* The clamps are weak, because they only hold nodes that carry no current, and strong ones drew spikes of a
* few hundred microamps at sleep entry.
* VCM is switched to VDD rather than held by a keeper current, so the power-down current carries no keeper,
* and VCM is already high when the supply has just come up.
XMVUP VCM run VDD VDD sg13_lv_pmos w=0.3u l=0.35u $ 10 to 20 uA, so sleep entry draws no more than the filter
XMVOFF1 vt run VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XMVOFF2 vts run VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XMVOFF3 vg run VDD VDD sg13_lv_pmos w=0.15u l=0.5u

.ends
