* nt_ota: NMOS pair with PMOS loads on VCMFB and a 5-unit tail
.subckt nt_ota VDD VSS INP INN OUTP OUTN VBN VCMFB

* input pair
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=9u l=8u $ gm/ID near 16 at 1.7 uA, so gm follows the tail over the codes; no wider, for VDS at fast
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=9u l=8u $ gm/ID near 16 at 1.7 uA, so gm follows the tail over the codes; no wider, for VDS at fast

* tail, 1.25 ITUNE
XT1 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=4u $ unit of the bias diode
XT2 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=4u $ unit of the bias diode
XT3 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=4u $ unit of the bias diode
XT4 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=4u $ unit of the bias diode
XT5 TAIL VBN VSS VSS sg13_lv_nmos w=1u l=4u $ unit of the bias diode

* loads, 5 units a side against the 6-unit master in nt_cmfb
XLP1 OUTP VCMFB VDD VDD sg13_lv_pmos w=1u l=3u $ CMFB master unit, L=3u for gds with the VCMFB pole kept high
XLP2 OUTP VCMFB VDD VDD sg13_lv_pmos w=1u l=3u $ CMFB master unit
XLP3 OUTP VCMFB VDD VDD sg13_lv_pmos w=1u l=3u $ CMFB master unit
XLP4 OUTP VCMFB VDD VDD sg13_lv_pmos w=1u l=3u $ CMFB master unit
XLP5 OUTP VCMFB VDD VDD sg13_lv_pmos w=1u l=3u $ CMFB master unit
XLN1 OUTN VCMFB VDD VDD sg13_lv_pmos w=1u l=3u $ CMFB master unit
XLN2 OUTN VCMFB VDD VDD sg13_lv_pmos w=1u l=3u $ CMFB master unit
XLN3 OUTN VCMFB VDD VDD sg13_lv_pmos w=1u l=3u $ CMFB master unit
XLN4 OUTN VCMFB VDD VDD sg13_lv_pmos w=1u l=3u $ CMFB master unit
XLN5 OUTN VCMFB VDD VDD sg13_lv_pmos w=1u l=3u $ CMFB master unit
.ends
