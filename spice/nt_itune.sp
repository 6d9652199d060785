* Numbat-Tune tuning current: divider core, VG buffer, bit drivers and enable buffer
.subckt nt_itune VDD VSS IREF D5 D4 D3 D2 D1 D0 EN ITUNE

* enable buffer
XEN1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=1u
XEN1P ENB EN VDD VDD sg13_lv_pmos w=1u l=1u
XEN2N ENI ENB VSS VSS sg13_lv_nmos w=0.5u l=1u
XEN2P ENI ENB VDD VDD sg13_lv_pmos w=1u l=1u

* VG from the replica
xbuf VDD VSS IREF VG VG ENI ENB nt_vgbuf

* bit drivers
xdrv5 VDD VSS VG D5 T5 C5 nt_bitdrv
xdrv4 VDD VSS VG D4 T4 C4 nt_bitdrv
xdrv3 VDD VSS VG D3 T3 C3 nt_bitdrv
xdrv2 VDD VSS VG D2 T2 C2 nt_bitdrv
xdrv1 VDD VSS VG D1 T1 C1 nt_bitdrv
xdrv0 VDD VSS VG D0 T0 C0 nt_bitdrv

* ladder and output mirror
xcore VDD VSS IREF VG T5 T4 T3 T2 T1 T0 C5 C4 C3 C2 C1 C0 ITUNE nt_div
.ends nt_itune
