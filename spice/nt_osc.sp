* Numbat-Tune tune mode: negative conductance on the outputs, amplitude regulation, kick and comparator
.subckt nt_osc VDD VSS OUTP OUTN VBN HOLD TUNE OSC

* run = TUNE and not HOLD
XHN holdb HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHP holdb HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XAN1 runb TUNE an VSS sg13_lv_nmos w=0.5u l=0.13u
XAN2 an holdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XAP1 runb TUNE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XAP2 runb holdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRN run runb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRP run runb VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* OSC low outside tune mode
XOSC OSC runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends nt_osc
