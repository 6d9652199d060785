* numbat: second-order gm-C low-pass with M-2M tuned bias
.include nt_itune.sp

.subckt numbat VDD VSS EN IREF D5 D4 D3 D2 D1 D0 INP INN OUTP OUTN VCM TUNE OSC

* bias
xitune VDD VSS IREF D5 D4 D3 D2 D1 D0 EN ITUNE nt_itune
xbias VDD VSS EN ITUNE VBN VBC VCM HOLD nt_bias

* Tow-Thomas biquad; the second integrator's nodes are the outputs
xgm1 VDD VSS INP INN X1P X1N VBN VCMFB1 nt_ota
xgm2 VDD VSS OUTN OUTP X1P X1N VBN VCMFB1 nt_ota
xgm3 VDD VSS X1P X1N OUTP OUTN VBN VCMFB2 nt_ota
xgm4 VDD VSS OUTN OUTP OUTP OUTN VBN VCMFB2 nt_ota
xcm1 VDD VSS S1P S1N VCM VCMFB1 VBC nt_cmfb
xcm2 VDD VSS S2P S2N VCM VCMFB2 VBC nt_cmfb
* zero-volt probes in each CMFB's sense lines: the cmstab bench sets their AC magnitude to break
* the CM loops in the product netlist; the CMFB inputs are gates, so they carry no current
vp1p S1P X1P 0
vp1n S1N X1N 0
vp2p S2P OUTP 0
vp2n S2N OUTN 0
xhold VDD VSS X1P X1N OUTP OUTN VCM HOLD nt_hold

* gate capacitance on C1 that follows the input pairs, like the pair gates of gm2 and gm4 on C2
xgate VDD VSS X1P X1N VBN nt_gatecap

* tune mode
xosc VDD VSS X1P X1N OUTP OUTN VBN HOLD TUNE OSC nt_osc

* C1 and C2, grounded
* Both nodes carry the same share of MIM (about half), so that the +-10% MIM corner leaves C2/C1 and Q alone.
* C2's non-MIM part is the 0.5 pF load and two pair gates, C1's is nt_gatecap and one pair gate. Set with the
* ratio block bench for a typical code of 34 and fc/f90 flat within 0.05% from bcs to wcs at tt.
xc1p X1P VSS cap_cmim w=45.4u l=45.4u
xc1n X1N VSS cap_cmim w=45.4u l=45.4u
xc2p OUTP VSS cap_cmim w=33.5u l=33.5u
xc2n OUTN VSS cap_cmim w=33.5u l=33.5u

* estimated wire loads
xw1p X1P VSS cparasitic c=20f
xw1n X1N VSS cparasitic c=20f
xw2p OUTP VSS cparasitic c=20f
xw2n OUTN VSS cparasitic c=20f
xwbn VBN VSS cparasitic c=30f
xwbc VBC VSS cparasitic c=20f
xwcm VCM VSS cparasitic c=30f
xwf1 VCMFB1 VSS cparasitic c=10f
xwf2 VCMFB2 VSS cparasitic c=10f
xwit ITUNE VSS cparasitic c=10f
.ends numbat
