* Numbat-Tune divider core: 6-bit M-2M ladder, VG replica and output mirror (the drawn cell)
.subckt nt_div VDD VSS IREF VG T5 T4 T3 T2 T1 T0 C5 C4 C3 C2 C1 C0 ITUNE

* replica
* Every ladder unit is w=1.8u l=14u (25 um2, gm/ID near 6 at 5 uA) so that one unit's
* current sigma stays near 0.5%, which puts the 31 to 32 step at about 0.13 LSB.
XREP IREF IREF VSS VSS sg13_lv_nmos w=1.8u l=14u

* ladder rungs, A5 is VSS
XR4 A4 VG VSS VSS sg13_lv_nmos w=1.8u l=14u
XR3 A3 VG A4 VSS sg13_lv_nmos w=1.8u l=14u
XR2 A2 VG A3 VSS sg13_lv_nmos w=1.8u l=14u
XR1 A1 VG A2 VSS sg13_lv_nmos w=1.8u l=14u
XR0 A0 VG A1 VSS sg13_lv_nmos w=1.8u l=14u

* termination to DUMP
XT1 NT VG A0 VSS sg13_lv_nmos w=1.8u l=14u
XT2 DUMP VG NT VSS sg13_lv_nmos w=1.8u l=14u

* branch units
XB5 N5 VG VSS VSS sg13_lv_nmos w=1.8u l=14u
XB4 N4 VG A4 VSS sg13_lv_nmos w=1.8u l=14u
XB3 N3 VG A3 VSS sg13_lv_nmos w=1.8u l=14u
XB2 N2 VG A2 VSS sg13_lv_nmos w=1.8u l=14u
XB1 N1 VG A1 VSS sg13_lv_nmos w=1.8u l=14u
XB0 N0 VG A0 VSS sg13_lv_nmos w=1.8u l=14u

* switch pairs, OUT or DUMP
XSO5 OUT T5 N5 VSS sg13_lv_nmos w=1.8u l=14u
XSD5 DUMP C5 N5 VSS sg13_lv_nmos w=1.8u l=14u
XSO4 OUT T4 N4 VSS sg13_lv_nmos w=1.8u l=14u
XSD4 DUMP C4 N4 VSS sg13_lv_nmos w=1.8u l=14u
XSO3 OUT T3 N3 VSS sg13_lv_nmos w=1.8u l=14u
XSD3 DUMP C3 N3 VSS sg13_lv_nmos w=1.8u l=14u
XSO2 OUT T2 N2 VSS sg13_lv_nmos w=1.8u l=14u
XSD2 DUMP C2 N2 VSS sg13_lv_nmos w=1.8u l=14u
XSO1 OUT T1 N1 VSS sg13_lv_nmos w=1.8u l=14u
XSD1 DUMP C1 N1 VSS sg13_lv_nmos w=1.8u l=14u
XSO0 OUT T0 N0 VSS sg13_lv_nmos w=1.8u l=14u
XSD0 DUMP C0 N0 VSS sg13_lv_nmos w=1.8u l=14u

* output mirror and its twin on DUMP
XOD OUT OUT VDD VDD sg13_lv_pmos w=20u l=2u
XDD DUMP DUMP VDD VDD sg13_lv_pmos w=20u l=2u
* XRF and XOC's gate form a low-pass of a few ns that removes the sub-ns spike the code edges
* couple into OUT. A longer resistor lowers the dip further but delays ITUNE at enable.
XRF OUT OUTF VSS rhigh w=0.5u l=4u
XOC ITUNE OUTF VDD VDD sg13_lv_pmos w=20u l=2u
.ends nt_div
