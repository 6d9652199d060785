* Numbat-Tune 6-bit M-2M current divider with VG replica, buffer and output mirror
.subckt nt_div VDD VSS IREF D5 D4 D3 D2 D1 D0 EN ITUNE

* enable buffer
XEN1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=1u
XEN1P ENB EN VDD VDD sg13_lv_pmos w=1u l=1u
XEN2N ENI ENB VSS VSS sg13_lv_nmos w=0.5u l=1u
XEN2P ENI ENB VDD VDD sg13_lv_pmos w=1u l=1u

* replica unit and VG buffer
* Every ladder unit is w=1.8u l=14u (25 um2, gm/ID near 6 at 5 uA) so that one unit's
* current sigma stays near 0.5%, which puts the 31 to 32 step at about 0.13 LSB.
XREP IREF IREF VSS VSS sg13_lv_nmos w=1.8u l=14u
XBUF VDD VSS IREF VG VG ENI ENB nt_vgbuf

* ladder rungs, A5 is VSS
XR4 A4 VG VSS VSS sg13_lv_nmos w=1.8u l=14u
XR3 A3 VG A4 VSS sg13_lv_nmos w=1.8u l=14u
XR2 A2 VG A3 VSS sg13_lv_nmos w=1.8u l=14u
XR1 A1 VG A2 VSS sg13_lv_nmos w=1.8u l=14u
XR0 A0 VG A1 VSS sg13_lv_nmos w=1.8u l=14u

* termination to DUMP (VDD)
XT1 NT VG A0 VSS sg13_lv_nmos w=1.8u l=14u
XT2 VDD VG NT VSS sg13_lv_nmos w=1.8u l=14u

* bit drivers
* T and C are driven from DB and D through equal paths, so a bit's two edges start together.
* The pull-downs are starved by a device on VG. T rises and C falls in about 40 ns, while T
* falls over 60 to 100 ns, so a bit joining OUT is in before the bits leaving it are out.

* bit 5
XB5 N5 VG VSS VSS sg13_lv_nmos w=1.8u l=14u
XSO5 OUT T5 N5 VSS sg13_lv_nmos w=1.8u l=14u
XSD5 VDD C5 N5 VSS sg13_lv_nmos w=1.8u l=14u
XDB5N DB5 D5 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XDB5P DB5 D5 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XIC5N C5 D5 SC5 VSS sg13_lv_nmos w=0.3u l=0.5u
XIC5S SC5 VG VSS VSS sg13_lv_nmos w=0.3u l=3u ; C fall limit
XIC5P C5 D5 VG VG sg13_lv_pmos w=0.3u l=1u ; weak, C charges from VG
XIT5N T5 DB5 ST5 VSS sg13_lv_nmos w=0.3u l=0.5u
XIT5S ST5 VG VSS VSS sg13_lv_nmos w=0.15u l=8u ; slow T fall
XIT5P T5 DB5 VG VG sg13_lv_pmos w=0.45u l=0.5u ; sets the T rise

* bit 4
XB4 N4 VG A4 VSS sg13_lv_nmos w=1.8u l=14u
XSO4 OUT T4 N4 VSS sg13_lv_nmos w=1.8u l=14u
XSD4 VDD C4 N4 VSS sg13_lv_nmos w=1.8u l=14u
XDB4N DB4 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XDB4P DB4 D4 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XIC4N C4 D4 SC4 VSS sg13_lv_nmos w=0.3u l=0.5u
XIC4S SC4 VG VSS VSS sg13_lv_nmos w=0.3u l=3u ; C fall limit
XIC4P C4 D4 VG VG sg13_lv_pmos w=0.3u l=1u ; weak, C charges from VG
XIT4N T4 DB4 ST4 VSS sg13_lv_nmos w=0.3u l=0.5u
XIT4S ST4 VG VSS VSS sg13_lv_nmos w=0.15u l=8u ; slow T fall
XIT4P T4 DB4 VG VG sg13_lv_pmos w=0.45u l=0.5u ; sets the T rise

* bit 3
XB3 N3 VG A3 VSS sg13_lv_nmos w=1.8u l=14u
XSO3 OUT T3 N3 VSS sg13_lv_nmos w=1.8u l=14u
XSD3 VDD C3 N3 VSS sg13_lv_nmos w=1.8u l=14u
XDB3N DB3 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XDB3P DB3 D3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XIC3N C3 D3 SC3 VSS sg13_lv_nmos w=0.3u l=0.5u
XIC3S SC3 VG VSS VSS sg13_lv_nmos w=0.3u l=3u ; C fall limit
XIC3P C3 D3 VG VG sg13_lv_pmos w=0.3u l=1u ; weak, C charges from VG
XIT3N T3 DB3 ST3 VSS sg13_lv_nmos w=0.3u l=0.5u
XIT3S ST3 VG VSS VSS sg13_lv_nmos w=0.15u l=8u ; slow T fall
XIT3P T3 DB3 VG VG sg13_lv_pmos w=0.45u l=0.5u ; sets the T rise

* bit 2
XB2 N2 VG A2 VSS sg13_lv_nmos w=1.8u l=14u
XSO2 OUT T2 N2 VSS sg13_lv_nmos w=1.8u l=14u
XSD2 VDD C2 N2 VSS sg13_lv_nmos w=1.8u l=14u
XDB2N DB2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XDB2P DB2 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XIC2N C2 D2 SC2 VSS sg13_lv_nmos w=0.3u l=0.5u
XIC2S SC2 VG VSS VSS sg13_lv_nmos w=0.3u l=3u ; C fall limit
XIC2P C2 D2 VG VG sg13_lv_pmos w=0.3u l=1u ; weak, C charges from VG
XIT2N T2 DB2 ST2 VSS sg13_lv_nmos w=0.3u l=0.5u
XIT2S ST2 VG VSS VSS sg13_lv_nmos w=0.15u l=8u ; slow T fall
XIT2P T2 DB2 VG VG sg13_lv_pmos w=0.45u l=0.5u ; sets the T rise

* bit 1
XB1 N1 VG A1 VSS sg13_lv_nmos w=1.8u l=14u
XSO1 OUT T1 N1 VSS sg13_lv_nmos w=1.8u l=14u
XSD1 VDD C1 N1 VSS sg13_lv_nmos w=1.8u l=14u
XDB1N DB1 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XDB1P DB1 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XIC1N C1 D1 SC1 VSS sg13_lv_nmos w=0.3u l=0.5u
XIC1S SC1 VG VSS VSS sg13_lv_nmos w=0.3u l=3u ; C fall limit
XIC1P C1 D1 VG VG sg13_lv_pmos w=0.3u l=1u ; weak, C charges from VG
XIT1N T1 DB1 ST1 VSS sg13_lv_nmos w=0.3u l=0.5u
XIT1S ST1 VG VSS VSS sg13_lv_nmos w=0.15u l=8u ; slow T fall
XIT1P T1 DB1 VG VG sg13_lv_pmos w=0.45u l=0.5u ; sets the T rise

* bit 0
XB0 N0 VG A0 VSS sg13_lv_nmos w=1.8u l=14u
XSO0 OUT T0 N0 VSS sg13_lv_nmos w=1.8u l=14u
XSD0 VDD C0 N0 VSS sg13_lv_nmos w=1.8u l=14u
XDB0N DB0 D0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XDB0P DB0 D0 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XIC0N C0 D0 SC0 VSS sg13_lv_nmos w=0.3u l=0.5u
XIC0S SC0 VG VSS VSS sg13_lv_nmos w=0.3u l=3u ; C fall limit
XIC0P C0 D0 VG VG sg13_lv_pmos w=0.3u l=1u ; weak, C charges from VG
XIT0N T0 DB0 ST0 VSS sg13_lv_nmos w=0.3u l=0.5u
XIT0S ST0 VG VSS VSS sg13_lv_nmos w=0.15u l=8u ; slow T fall
XIT0P T0 DB0 VG VG sg13_lv_pmos w=0.45u l=0.5u ; sets the T rise

* output mirror
XOD OUT OUT VDD VDD sg13_lv_pmos w=20u l=2u
* XRF and XOC's gate form a low-pass of a few ns that removes the sub-ns spike the code edges
* couple into OUT. A longer resistor lowers the dip further but delays ITUNE at enable.
XRF OUT OUTF VSS rhigh w=0.5u l=4u
XOC ITUNE OUTF VDD VDD sg13_lv_pmos w=20u l=2u
.ends nt_div
