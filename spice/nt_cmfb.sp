* nt_cmfb: difference-difference CMFB driving the load gates of its node pair
.subckt nt_cmfb VDD VSS INP INN VCM VCMFB VBN

* sense pairs, INP and INN each against VCM
XA1 SENSE INP TAILA VSS sg13_lv_nmos w=2u l=2u $ weak inversion at 0.7 uA for gm and headroom
XA2 VCMFB VCM TAILA VSS sg13_lv_nmos w=2u l=2u $ weak inversion at 0.7 uA for gm and headroom
XB1 SENSE INN TAILB VSS sg13_lv_nmos w=2u l=2u $ weak inversion at 0.7 uA for gm and headroom
XB2 VCMFB VCM TAILB VSS sg13_lv_nmos w=2u l=2u $ weak inversion at 0.7 uA for gm and headroom

* tails, 2 units a pair
* The master shrinks with the sense current and its mirror ratio to the loads grows by as much, so a third
* unit a pair left the loop gain about where it is and only bought phase margin.
XTA1 TAILA VBN VSS VSS sg13_lv_nmos w=1u l=4u $ unit of the bias diode
XTA2 TAILA VBN VSS VSS sg13_lv_nmos w=1u l=4u $ unit of the bias diode
XTB1 TAILB VBN VSS VSS sg13_lv_nmos w=1u l=4u $ unit of the bias diode
XTB2 TAILB VBN VSS VSS sg13_lv_nmos w=1u l=4u $ unit of the bias diode

* VCMFB master, 4 units for 0.5 ITUNE
* Four master units against five per load side give every OTA load exactly half of its 1.25 ITUNE tail at balance.
XP1 VCMFB VCMFB VDD VDD sg13_lv_pmos w=1u l=3u $ same unit as the OTA loads
XP2 VCMFB VCMFB VDD VDD sg13_lv_pmos w=1u l=3u $ same unit as the OTA loads
XP3 VCMFB VCMFB VDD VDD sg13_lv_pmos w=1u l=3u $ same unit as the OTA loads
XP4 VCMFB VCMFB VDD VDD sg13_lv_pmos w=1u l=3u $ same unit as the OTA loads

* sense-side diode, mirrors the master for equal drain voltages
XS1 SENSE SENSE VDD VDD sg13_lv_pmos w=1u l=3u $ matches the master
XS2 SENSE SENSE VDD VDD sg13_lv_pmos w=1u l=3u $ matches the master
XS3 SENSE SENSE VDD VDD sg13_lv_pmos w=1u l=3u $ matches the master
XS4 SENSE SENSE VDD VDD sg13_lv_pmos w=1u l=3u $ matches the master
.ends
