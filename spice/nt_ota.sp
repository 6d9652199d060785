* nt_ota: NMOS pair with PMOS loads on VCMFB and a tail of five bias units
.subckt nt_ota VDD VSS INP INN OUTP OUTN VBN VCMFB

* input pair
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=9u l=8u $ gm/ID near 16 at 1.7 uA, so gm follows the tail over the codes; no wider, for VDS at fast
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=9u l=8u $ gm/ID near 16 at 1.7 uA, so gm follows the tail over the codes; no wider, for VDS at fast

* tail, 1.25 ITUNE
* Five units, each a 3 x 3 array of the bias diode's own 1u/4u device (fifteen stacks of three). Nine times
* the gate area cuts the tail's current mismatch threefold. A scaled single device (2.5u/10u) drifted by 13%
* against the 1u/4u diode from -40 to 85 C, so the arrays keep the diode's device.
XT1A TAIL VBN T1B VSS sg13_lv_nmos w=1u l=4u
XT1B T1B VBN T1C VSS sg13_lv_nmos w=1u l=4u
XT1C T1C VBN VSS VSS sg13_lv_nmos w=1u l=4u
XT2A TAIL VBN T2B VSS sg13_lv_nmos w=1u l=4u
XT2B T2B VBN T2C VSS sg13_lv_nmos w=1u l=4u
XT2C T2C VBN VSS VSS sg13_lv_nmos w=1u l=4u
XT3A TAIL VBN T3B VSS sg13_lv_nmos w=1u l=4u
XT3B T3B VBN T3C VSS sg13_lv_nmos w=1u l=4u
XT3C T3C VBN VSS VSS sg13_lv_nmos w=1u l=4u
XT4A TAIL VBN T4B VSS sg13_lv_nmos w=1u l=4u
XT4B T4B VBN T4C VSS sg13_lv_nmos w=1u l=4u
XT4C T4C VBN VSS VSS sg13_lv_nmos w=1u l=4u
XT5A TAIL VBN T5B VSS sg13_lv_nmos w=1u l=4u
XT5B T5B VBN T5C VSS sg13_lv_nmos w=1u l=4u
XT5C T5C VBN VSS VSS sg13_lv_nmos w=1u l=4u
XT6A TAIL VBN T6B VSS sg13_lv_nmos w=1u l=4u
XT6B T6B VBN T6C VSS sg13_lv_nmos w=1u l=4u
XT6C T6C VBN VSS VSS sg13_lv_nmos w=1u l=4u
XT7A TAIL VBN T7B VSS sg13_lv_nmos w=1u l=4u
XT7B T7B VBN T7C VSS sg13_lv_nmos w=1u l=4u
XT7C T7C VBN VSS VSS sg13_lv_nmos w=1u l=4u
XT8A TAIL VBN T8B VSS sg13_lv_nmos w=1u l=4u
XT8B T8B VBN T8C VSS sg13_lv_nmos w=1u l=4u
XT8C T8C VBN VSS VSS sg13_lv_nmos w=1u l=4u
XT9A TAIL VBN T9B VSS sg13_lv_nmos w=1u l=4u
XT9B T9B VBN T9C VSS sg13_lv_nmos w=1u l=4u
XT9C T9C VBN VSS VSS sg13_lv_nmos w=1u l=4u
XT10A TAIL VBN T10B VSS sg13_lv_nmos w=1u l=4u
XT10B T10B VBN T10C VSS sg13_lv_nmos w=1u l=4u
XT10C T10C VBN VSS VSS sg13_lv_nmos w=1u l=4u
XT11A TAIL VBN T11B VSS sg13_lv_nmos w=1u l=4u
XT11B T11B VBN T11C VSS sg13_lv_nmos w=1u l=4u
XT11C T11C VBN VSS VSS sg13_lv_nmos w=1u l=4u
XT12A TAIL VBN T12B VSS sg13_lv_nmos w=1u l=4u
XT12B T12B VBN T12C VSS sg13_lv_nmos w=1u l=4u
XT12C T12C VBN VSS VSS sg13_lv_nmos w=1u l=4u
XT13A TAIL VBN T13B VSS sg13_lv_nmos w=1u l=4u
XT13B T13B VBN T13C VSS sg13_lv_nmos w=1u l=4u
XT13C T13C VBN VSS VSS sg13_lv_nmos w=1u l=4u
XT14A TAIL VBN T14B VSS sg13_lv_nmos w=1u l=4u
XT14B T14B VBN T14C VSS sg13_lv_nmos w=1u l=4u
XT14C T14C VBN VSS VSS sg13_lv_nmos w=1u l=4u
XT15A TAIL VBN T15B VSS sg13_lv_nmos w=1u l=4u
XT15B T15B VBN T15C VSS sg13_lv_nmos w=1u l=4u
XT15C T15C VBN VSS VSS sg13_lv_nmos w=1u l=4u

* loads, 5 units a side against the 4-unit master in nt_cmfb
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
