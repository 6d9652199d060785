* Numbat-Tune tune mode: negative conductance on the outputs, amplitude regulation, kick and comparator
.subckt nt_osc VDD VSS X1P X1N OUTP OUTN VBN HOLD TUNE OSC

* run = TUNE and not HOLD
XHN holdb HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHP holdb HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XAN1 runb TUNE an VSS sg13_lv_nmos w=0.5u l=0.13u
XAN2 an holdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XAP1 runb TUNE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XAP2 runb holdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRN run runb VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XRP run runb VDD VDD sg13_lv_pmos w=0.3u l=0.5u

* VBN while running
XVP vbt run VBN VSS sg13_lv_nmos w=0.5u l=0.13u
XVN vbt runb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* cross-coupled pair
* At vc = VBN the tail carries 1.25 ITUNE like gm4's, and the pair's higher gm/ID leaves a margin to start.
* The limiter in series with the trimmed part bounds the tail at about 2.4 ITUNE, where vc winds up at DC.
XC1 OUTP OUTN cs VSS sg13_lv_nmos w=4u l=2u
XC2 OUTN OUTP cs VSS sg13_lv_nmos w=4u l=2u
XCF cs vbt VSS VSS sg13_lv_nmos w=2.4u l=4u $ fixed part, 0.6 ITUNE
XCT cs vc ct VSS sg13_lv_nmos w=2.6u l=4u
XCL ct vbt VSS VSS sg13_lv_nmos w=2.5u l=1u

* its sources, each half a replica of the tail
* The replica follows vc, so the sources give the pair exactly its own current and the output CM loop sees
* none of the regulation, also at the DC limit.
XQF pb vbt VSS VSS sg13_lv_nmos w=0.6u l=8u $ an eighth of the tail
XQT pb vc qt VSS sg13_lv_nmos w=0.65u l=8u
XQL qt vbt VSS VSS sg13_lv_nmos w=0.625u l=2u
XPB pb pb VDD VDD sg13_lv_pmos w=2u l=1u
XPBOFF pb run VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSP OUTP pb VDD VDD sg13_lv_pmos w=7.2u l=1u
XSN OUTN pb VDD VDD sg13_lv_pmos w=7.2u l=1u

* dummies on X1, twice the pair and sources for C1 against C2
XDC1 X1P X1N csx VSS sg13_lv_nmos w=4u l=2u m=2
XDC2 X1N X1P csx VSS sg13_lv_nmos w=4u l=2u m=2
XDSP X1P VDD VDD VDD sg13_lv_pmos w=7.2u l=1u m=2
XDSN X1N VDD VDD VDD sg13_lv_pmos w=7.2u l=1u m=2

* kick when run rises, twice the plate on X1
XKOP run OUTP cap_cmim w=3.45u l=3.45u
XKON VSS OUTN cap_cmim w=3.45u l=3.45u
XKXP run X1P cap_cmim w=4.88u l=4.88u
XKXN VSS X1N cap_cmim w=4.88u l=4.88u

* detector on OUT
* Each sense pair's branch currents are copied into two steering pairs driven by the pair's own load voltages,
* so S+ minus S- follows the square of the swing. X1 has twice the weight, near C1/C2, so the sum follows the
* stored energy and carries little ripple.
XSA da OUTP sa VSS sg13_lv_nmos w=1u l=4u
XSB db OUTN sa VSS sg13_lv_nmos w=1u l=4u
XSAT sa vbt VSS VSS sg13_lv_nmos w=0.5u l=8u $ ITUNE/16
XLA da da VDD VDD sg13_lv_pmos w=1u l=4u
XLB db db VDD VDD sg13_lv_pmos w=1u l=4u
XXA da db VDD VDD sg13_lv_pmos w=0.5u l=4u $ half the diode, which doubles the gain
XXB db da VDD VDD sg13_lv_pmos w=0.5u l=4u
XTA ta da VDD VDD sg13_lv_pmos w=1u l=4u
XTB tb db VDD VDD sg13_lv_pmos w=1u l=4u
XWA1 shi da ta VDD sg13_lv_pmos w=6u l=0.4u
XWA2 vc db ta VDD sg13_lv_pmos w=6u l=0.4u
XWB1 vc da tb VDD sg13_lv_pmos w=6u l=0.4u
XWB2 shi db tb VDD sg13_lv_pmos w=6u l=0.4u

* detector on X1
XSC dc X1P sc VSS sg13_lv_nmos w=2u l=4u
XSD dd X1N sc VSS sg13_lv_nmos w=2u l=4u
XSCT sc vbt VSS VSS sg13_lv_nmos w=1u l=8u
XLC dc dc VDD VDD sg13_lv_pmos w=2u l=4u
XLD dd dd VDD VDD sg13_lv_pmos w=2u l=4u
XXC dc dd VDD VDD sg13_lv_pmos w=1u l=4u
XXD dd dc VDD VDD sg13_lv_pmos w=1u l=4u
XTC tc dc VDD VDD sg13_lv_pmos w=2u l=4u
XTD td dd VDD VDD sg13_lv_pmos w=2u l=4u
XWC1 shi dc tc VDD sg13_lv_pmos w=12u l=0.4u ng=2
XWC2 vc dd tc VDD sg13_lv_pmos w=12u l=0.4u ng=2
XWD1 vc dc td VDD sg13_lv_pmos w=12u l=0.4u ng=2
XWD2 shi dd td VDD sg13_lv_pmos w=12u l=0.4u ng=2

* S+ mirror and target, into the regulation node
XMD shi shi VSS VSS sg13_lv_nmos w=0.3u l=20u
XMC vc shi VSS VSS sg13_lv_nmos w=0.3u l=20u
XTG shi vbt VSS VSS sg13_lv_nmos w=0.3u l=35u $ sets the swing

* integrator with a zero, on vbt
* Its plate rides on vbt, so vc starts at VBN when run rises and the preset needs no settling time.
XRZ vc vm VSS rhigh w=0.5u l=19u b=25 $ 1.5 MOhm
XCI vm vbt cap_cmim w=25.8u l=25.8u
XPS vm runb vbt VSS sg13_lv_nmos w=0.3u l=0.13u

* OSC comparator on the OUT detector's load voltages
XET qt2 pb VDD VDD sg13_lv_pmos w=0.5u l=2u
XEA q1 da qt2 VDD sg13_lv_pmos w=4u l=0.5u
XEB q2 db qt2 VDD sg13_lv_pmos w=4u l=0.5u
XEL1 q1 q1 VSS VSS sg13_lv_nmos w=0.5u l=2u
XEL2 q2 q2 VSS VSS sg13_lv_nmos w=0.5u l=2u
XEX1 q1 q2 VSS VSS sg13_lv_nmos w=0.56u l=2u
XEX2 q2 q1 VSS VSS sg13_lv_nmos w=0.56u l=2u
XEO1 o1 q1 VSS VSS sg13_lv_nmos w=2u l=2u
XEO2 o2 q2 VSS VSS sg13_lv_nmos w=2u l=2u
XEP o1 o1 VDD VDD sg13_lv_pmos w=1u l=1u
XEPC o2 o1 VDD VDD sg13_lv_pmos w=1u l=1u
XEC o2 run VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XEQ1 q1 runb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XEQ2 q2 runb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XON OSC o2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XOP OSC o2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends nt_osc
