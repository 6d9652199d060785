* VG buffer of nt_itune: class-AB follower with flipped-follower input sources
.subckt nt_vgbuf VDD VSS INP FB OUT EN ENB

* bias from the replica gate, about IREF/6
XB0 PB INP VSS VSS sg13_lv_nmos w=0.3u l=14u
XPB PB PB VDD VDD sg13_lv_pmos w=1u l=4u
XPA CA PB VDD VDD sg13_lv_pmos w=1u l=4u
XPC CB PB VDD VDD sg13_lv_pmos w=1u l=4u

* flipped followers of INP (node A) and FB (node B)
* VG copies the replica gate, so every 1 mV of offset moves ITUNE by 0.4%. The followers and the pair
* are 18 um2 each at gm/ID near 16, which keeps the offset sigma near 1.5 mV. The shunts sink about 6 uA
* at full drive, enough for the 10 uA slewing load through the 1:3 pull-up mirror.
XFA CA INP A VSS sg13_lv_nmos w=3u l=6u
XSA A CA VSS VSS sg13_lv_nmos w=0.6u l=8u
XFB CB FB B VSS sg13_lv_nmos w=3u l=6u
XSB B CB VSS VSS sg13_lv_nmos w=0.6u l=8u

* input pair, each source held by the other input's follower
XM1 X1 INP B VSS sg13_lv_nmos w=3u l=6u
XM2 X2 FB A VSS sg13_lv_nmos w=3u l=6u

* loads and 1:3 output mirrors
* The mirrors run at gm/ID below 10 to keep their share of the offset small. The NMOS pair is long
* so that the output's VDS, far above the diode's, adds little systematic offset.
XD1 X1 X1 VDD VDD sg13_lv_pmos w=1u l=2u
XD2 X2 X2 VDD VDD sg13_lv_pmos w=1u l=2u
XCP Y X2 VDD VDD sg13_lv_pmos w=1u l=2u
XDY Y Y VSS VSS sg13_lv_nmos w=0.5u l=8u
XMP OUT X1 VDD VDD sg13_lv_pmos w=3u l=2u ng=3
XMN OUT Y VSS VSS sg13_lv_nmos w=1.5u l=8u ng=3

* sleep clamps
XPBC PB EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XPX1 X1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XPX2 X2 EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XNY Y ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XNO OUT ENB VSS VSS sg13_lv_nmos w=1u l=0.5u
.ends nt_vgbuf
