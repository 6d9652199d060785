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
* At vc = VBN the tail carries about 1.05 ITUNE, and the pair's higher gm/ID than gm4's leaves a margin to
* start. The limiter in series with the trimmed part bounds the tail near 2 ITUNE, where vc winds up at DC.
XC1 OUTP OUTN cs VSS sg13_lv_nmos w=4u l=2u
XC2 OUTN OUTP cs VSS sg13_lv_nmos w=4u l=2u
XCF cs vbt VSS VSS sg13_lv_nmos w=2.4u l=4u $ fixed part, 0.6 ITUNE
XCT cs vc ct VSS sg13_lv_nmos w=2.6u l=4u
XCL ct vbt VSS VSS sg13_lv_nmos w=2.5u l=1u

* its sources, from a replica of the tail
* The replica follows vc, so the sources give the pair its own current and the output CM loop sees little of
* the regulation, also at the DC limit. Devices 0.3u wide tracked the tail only within 20% over the corners.
XQF pb vbt VSS VSS sg13_lv_nmos w=0.6u l=16u $ the tail's devices at a sixteenth of W/L
XQT pb vc qt VSS sg13_lv_nmos w=0.65u l=16u
XQL qt vbt VSS VSS sg13_lv_nmos w=0.625u l=4u
XPB pb pb VDD VDD sg13_lv_pmos w=1u l=1u
XPBOFF pb run VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSP OUTP pb VDD VDD sg13_lv_pmos w=7.2u l=1u $ set for sources within 5% of the tail at vc = VBN
XSN OUTN pb VDD VDD sg13_lv_pmos w=7.2u l=1u

* dummies on X1, twice the pair and sources for C1 against C2
XDC1 X1P X1N csx VSS sg13_lv_nmos w=4u l=2u m=2
XDC2 X1N X1P csx VSS sg13_lv_nmos w=4u l=2u m=2
XDSP X1P VDD VDD VDD sg13_lv_pmos w=7.2u l=1u m=2
XDSN X1N VDD VDD VDD sg13_lv_pmos w=7.2u l=1u m=2

* kick, a differential step when run rises, twice the plate on X1
XKOP run OUTP cap_cmim w=3.45u l=3.45u
XKON runb OUTN cap_cmim w=3.45u l=3.45u
XKXP run X1P cap_cmim w=4.88u l=4.88u
XKXN runb X1N cap_cmim w=4.88u l=4.88u

* detector on OUT
* Each sense pair's branch currents are copied into two steering pairs driven by the pair's own load voltages,
* so S+ minus S- follows the square of the swing. X1 has twice the weight, as C1 is twice C2, so the sum
* follows the stored energy and carries little ripple.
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
XTG shi vbt VSS VSS sg13_lv_nmos w=0.3u l=30u $ sets the swing

* integrator with a zero, on vbt
* Its plate rides on vbt, so vc starts at VBN when run rises and the preset needs no settling time.
XRZ vc vm VSS rhigh w=0.5u l=19u b=25 $ 1.5 MOhm
XCI vm vbt cap_cmim w=25.8u l=25.8u
* The detector's ripple at twice the frequency modulates the pair's tail, which pulls f_osc, so vc carries
* its own filter capacitor.
XCF2 vc vbt cap_cmim w=10u l=10u
XPS vm runb vbt VSS sg13_lv_nmos w=0.3u l=0.13u

* OSC comparator
* Copies of the OUT detector's load currents meet in an NMOS mirror, so q2 swings from rail to rail with the sign
* of OUTN - OUTP. A latch on the load voltages had no room for its PMOS pair at low VDD and stuck in 3 of 20
* samples at tt.
XOA q1 da VDD VDD sg13_lv_pmos w=1u l=4u
XOB q2 db VDD VDD sg13_lv_pmos w=1u l=4u
XOD q1 q1 VSS VSS sg13_lv_nmos w=1u l=4u
XOM q2 q1 VSS VSS sg13_lv_nmos w=1u l=4u
XOQ q2 runb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ a DC path outside tune mode, for the operating point

* OSC = run and q2
XNA1 osn q2 na VSS sg13_lv_nmos w=0.3u l=0.13u
XNA2 na run VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNP1 osn q2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNP2 osn run VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XON OSC osn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XOP OSC osn VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends nt_osc
