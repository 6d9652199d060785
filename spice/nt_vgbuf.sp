* VG buffer of nt_itune: class-AB follower with flipped-follower input sources
.subckt nt_vgbuf VDD VSS INP FB OUT EN ENB

* bias from the replica gate, 1/12 of IREF
XB0 PB INP VSS VSS sg13_lv_nmos w=0.15u l=14u
XPB PB PB VDD VDD sg13_lv_pmos w=1.5u l=2u
XPA CA PB VDD VDD sg13_lv_pmos w=0.5u l=2u
XPC CB PB VDD VDD sg13_lv_pmos w=0.5u l=2u

* flipped followers of INP (node A) and FB (node B)
* The shunts are long so that their gates sit above the follower sources at 0.14 uA, and they
* still sink about 20 times that when the other side pulls hard.
XFA CA INP A VSS sg13_lv_nmos w=0.5u l=2u
XSA A CA VSS VSS sg13_lv_nmos w=0.15u l=8u
XFB CB FB B VSS sg13_lv_nmos w=0.5u l=2u
XSB B CB VSS VSS sg13_lv_nmos w=0.15u l=8u

* input pair, each source held by the other input's follower
XM1 X1 INP B VSS sg13_lv_nmos w=0.5u l=2u
XM2 X2 FB A VSS sg13_lv_nmos w=0.5u l=2u

* loads and mirrors, 10 to the output in 0.5 um fingers
XD1 X1 X1 VDD VDD sg13_lv_pmos w=0.5u l=1u
XD2 X2 X2 VDD VDD sg13_lv_pmos w=0.5u l=1u
XCP Y X2 VDD VDD sg13_lv_pmos w=0.5u l=1u
XDY Y Y VSS VSS sg13_lv_nmos w=0.5u l=2u
XMP OUT X1 VDD VDD sg13_lv_pmos w=5u l=1u ng=10
XMN OUT Y VSS VSS sg13_lv_nmos w=5u l=2u ng=10

* sleep clamps
XPBC PB EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XPX1 X1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XPX2 X2 EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XNY Y ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XNO OUT ENB VSS VSS sg13_lv_nmos w=1u l=0.5u
.ends nt_vgbuf
