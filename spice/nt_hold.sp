* Numbat-Tune hold switches: transmission gates from X1P, X1N, X2P, X2N to VCM while HOLD is high
.subckt nt_hold VDD VSS X1P X1N X2P X2N VCM HOLD

* HOLD complement
XMIN holdb HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP holdb HOLD VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* transmission gates
* The PMOS carries the hold at slow, where the NMOS has only 0.3 V of gate drive at VCM.
XMN1 X1P HOLD VCM VSS sg13_lv_nmos w=6u l=0.13u
XMP1 X1P holdb VCM VDD sg13_lv_pmos w=6u l=0.13u
XMN2 X1N HOLD VCM VSS sg13_lv_nmos w=6u l=0.13u
XMP2 X1N holdb VCM VDD sg13_lv_pmos w=6u l=0.13u
XMN3 X2P HOLD VCM VSS sg13_lv_nmos w=6u l=0.13u
XMP3 X2P holdb VCM VDD sg13_lv_pmos w=6u l=0.13u
XMN4 X2N HOLD VCM VSS sg13_lv_nmos w=6u l=0.13u
XMP4 X2N holdb VCM VDD sg13_lv_pmos w=6u l=0.13u

.ends
