* Numbat-Tune bias: ITUNE diode, VBC copy, VCM reference and keeper, HOLD timer, enable logic
.subckt nt_bias VDD VSS EN ITUNE VBN VBC VCM HOLD

* enable buffer
* Logic devices that are off in sleep are narrow and short, because the halo implants give l=0.13u the
* lowest leakage per width.
XMENBN enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMENBP enb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMENIN eni enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMENIP eni enb VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* ITUNE diode, 4 units like the tails (gm/ID about 12 at ITUNE/4 per unit)
XMSW ITUNE eni VBN VSS sg13_lv_nmos w=1u l=0.13u
XMD1 ITUNE VBN VSS VSS sg13_lv_nmos w=1u l=4u
XMD2 ITUNE VBN VSS VSS sg13_lv_nmos w=1u l=4u
XMD3 ITUNE VBN VSS VSS sg13_lv_nmos w=1u l=4u
XMD4 ITUNE VBN VSS VSS sg13_lv_nmos w=1u l=4u
XMVBNOFF VBN enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ITUNE copy into the PMOS mirror
XMCS pg eni cd VSS sg13_lv_nmos w=1u l=0.13u
XMC1 cd VBN VSS VSS sg13_lv_nmos w=1u l=4u
XMC2 cd VBN VSS VSS sg13_lv_nmos w=1u l=4u
XMC3 cd VBN VSS VSS sg13_lv_nmos w=1u l=4u
XMC4 cd VBN VSS VSS sg13_lv_nmos w=1u l=4u
* PMOS mirror units at gm/ID about 8, so VSG stays under 0.67 V at slow
XMP1 pg pg VDD VDD sg13_lv_pmos w=2u l=4u
XMP2 pg pg VDD VDD sg13_lv_pmos w=2u l=4u
* weak pull-up, to avoid a supply spike at sleep entry
XMPGOFF pg eni VDD VDD sg13_lv_pmos w=0.15u l=1u

* VBC diode
XMP3 VBC pg VDD VDD sg13_lv_pmos w=2u l=4u
XMP4 VBC pg VDD VDD sg13_lv_pmos w=2u l=4u
XMB1 VBC VBC VSS VSS sg13_lv_nmos w=1u l=4u
XMB2 VBC VBC VSS VSS sg13_lv_nmos w=1u l=4u
XMB3 VBC VBC VSS VSS sg13_lv_nmos w=1u l=4u
XMB4 VBC VBC VSS VSS sg13_lv_nmos w=1u l=4u
XMVBCOFF VBC enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* HOLD timer
* An eighth of ITUNE charges the timer cap, so the release follows ITUNE and never comes without it.
XMT timer pg VDD VDD sg13_lv_pmos w=0.5u l=4u
XCT timer VSS cap_cmim w=11u l=11u
XMTRST timer enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Schmitt trigger on the slow timer ramp
* Its feedback pair snaps the output over, because a plain inverter sat in its high-gain region for tens of
* nanoseconds and stalled the transient there. The long PMOS limits the crowbar current.
XMTS1P ts1 timer VDD VDD sg13_lv_pmos w=0.3u l=1u
XMTS2P tb timer ts1 VDD sg13_lv_pmos w=0.3u l=1u
XMTS3P ts1 tb VSS VDD sg13_lv_pmos w=0.3u l=0.13u
XMTS1N tn1 timer VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMTS2N tb timer tn1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMTS3N tn1 tb VDD VSS sg13_lv_nmos w=0.3u l=0.13u
XMTI2N td tb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMTI2P td tb VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* HOLD = not (enabled and timer done)
XMH1N HOLD eni hn VSS sg13_lv_nmos w=1u l=0.13u
XMH2N hn td VSS VSS sg13_lv_nmos w=1u l=0.13u
XMH1P HOLD eni VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMH2P HOLD td VDD VDD sg13_lv_pmos w=0.3u l=0.5u

* pre-charge = enabled and HOLD
XMPR1N preb eni pn VSS sg13_lv_nmos w=1u l=0.13u
XMPR2N pn HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u
XMPR1P preb eni VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPR2P preb HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPRIN pre preb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPRIP pre preb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMPRDN preg pre VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPRDP preg pre VDD VDD sg13_lv_pmos w=1u l=0.13u

* VCM reference
* Each unit is a long PMOS source into an NMOS diode pair, which tracks the NMOS threshold.
XMVP VCM enb VDD VDD sg13_lv_pmos w=0.6u l=8u
XMVT VCM VCM vcmm VSS sg13_lv_nmos w=2u l=4u
XMVB vcmm vcmm vcms VSS sg13_lv_nmos w=3u l=1u
XMVS vcms eni VSS VSS sg13_lv_nmos w=1u l=0.13u
XCV VCM VSS cap_cmim w=32u l=32u

* pre-charge group, 29 units
* The group repeats the unit on its own node, which keeps VCM at the same value when the group is cut off
* at the release of HOLD. The switch to VCM opens two gate delays before the group turns off, to keep the
* gate kick on the group node out of VCM. m= is fine here because only the mean of the group matters.
XMGP grp preg VDD VDD sg13_lv_pmos w=0.6u l=8u m=29
XMGT grp grp gm VSS sg13_lv_nmos w=2u l=4u m=29
XMGB gm gm gs VSS sg13_lv_nmos w=3u l=1u m=29
XMGS gs eni VSS VSS sg13_lv_nmos w=1u l=0.13u m=29
XMGN grp pre VCM VSS sg13_lv_nmos w=4u l=0.13u
XMGQ grp preb VCM VDD sg13_lv_pmos w=12u l=0.13u

* sleep keeper, about 30 nA
* Long keeper diodes keep VCM within about 0.15 V of its filter value in sleep.
XMK1 k1 VSS VDD VDD sg13_lv_pmos w=0.15u l=40u
XMK2 k2 VSS k1 VDD sg13_lv_pmos w=0.15u l=40u
XMK3 k3 VSS k2 VDD sg13_lv_pmos w=0.15u l=40u
XMK4 k4 VSS k3 VDD sg13_lv_pmos w=0.15u l=40u
XMK5 k5 VSS k4 VDD sg13_lv_pmos w=0.15u l=40u
XMK6 VCM VSS k5 VDD sg13_lv_pmos w=0.15u l=40u
XMKT VCM VCM km VSS sg13_lv_nmos w=0.15u l=40u
XMKB km km VSS VSS sg13_lv_nmos w=0.15u l=12u

.ends
