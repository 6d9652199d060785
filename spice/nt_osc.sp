* Numbat-Tune tune mode: negative conductance on the outputs, amplitude regulation, kick and comparator
.subckt nt_osc VDD VSS X1P X1N OUTP OUTN VBN HOLD TUNE OSC

* run = TUNE and not HOLD
XHN holdb HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHP holdb HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XAN1 runb TUNE an VSS sg13_lv_nmos w=0.5u l=0.13u
XAN2 an holdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XAP1 runb TUNE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XAP2 runb holdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRN run runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRP run runb VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* PMOS bias line, ITUNE/16
XPB pb pb VDD VDD sg13_lv_pmos w=2u l=2u
XPBOFF pb run VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPBS pb run pb0 VSS sg13_lv_nmos w=1u l=0.13u
XPB0 pb0 VBN pb1 VSS sg13_lv_nmos w=1u l=4u $ four bias units in series carry a quarter of one
XPB1 pb1 VBN pb2 VSS sg13_lv_nmos w=1u l=4u
XPB2 pb2 VBN pb3 VSS sg13_lv_nmos w=1u l=4u
XPB3 pb3 VBN VSS VSS sg13_lv_nmos w=1u l=4u

* cross-coupled pair
* Same current density as gm4's pair, so its critical current follows gm4 over process, temperature and code.
XC1 OUTP OUTN cs VSS sg13_lv_nmos w=2.6u l=2u
XC2 OUTN OUTP cs VSS sg13_lv_nmos w=2.6u l=2u
XCS cs run cst VSS sg13_lv_nmos w=1u l=0.13u $ narrow, because in sleep the held outputs put VDD across it
XF1 cst VBN VSS VSS sg13_lv_nmos w=1u l=4u $ bias unit, ITUNE/4
XF2 cst VBN VSS VSS sg13_lv_nmos w=0.55u l=4u $ 0.55 of a unit, which starts the pair within 2% of its critical current
* trim units on the regulation node, ITUNE while it sits at VBN
* Whole bias units, because the preset relies on their current at VBN (half-size ones carried 15% less).
XT1 cst vc VSS VSS sg13_lv_nmos w=1u l=4u
XT2 cst vc VSS VSS sg13_lv_nmos w=1u l=4u
XT3 cst vc VSS VSS sg13_lv_nmos w=1u l=4u
XT4 cst vc VSS VSS sg13_lv_nmos w=1u l=4u

* its sources, 0.75 ITUNE a side
XSP sp pb VDD VDD sg13_lv_pmos w=24u l=2u ng=4
XSPS OUTP runb sp VDD sg13_lv_pmos w=2u l=0.13u
XSN sn pb VDD VDD sg13_lv_pmos w=24u l=2u ng=4
XSNS OUTN runb sn VDD sg13_lv_pmos w=2u l=0.13u

* dummies on X1 for the pair and the source switches, as in filter mode
XDC1 X1P X1N csx VSS sg13_lv_nmos w=2.6u l=2u
XDC2 X1N X1P csx VSS sg13_lv_nmos w=2.6u l=2u
XDCS csx VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDSP X1P VDD VDD VDD sg13_lv_pmos w=2u l=0.13u
XDSN X1N VDD VDD VDD sg13_lv_pmos w=2u l=0.13u

* kick, a differential step of about 20 mV on the outputs when run rises
XKCP run OUTP cap_cmim w=3.45u l=3.45u
XKCN runb OUTN cap_cmim w=3.45u l=3.45u

* amplitude detector: a squarer on each node pair, OUT with weight 1 and X1 with weight 2
* Each sense pair's branch currents are copied into two PMOS steering pairs driven by the pair's own load
* voltages, so S+ minus S- is (I1 - I2) tanh(G vd), even in the signal and with no standing part beyond the
* mirrors' mismatch. Weighted by C2 and C1, the two squares add to the stored energy, which carries no
* ripple at twice the frequency because X1 and OUT are in quadrature.
XSY1 dy1 OUTP syt VSS sg13_lv_nmos w=0.5u l=4u $ moderate inversion, which keeps its source low enough for drain room with VCM at code 63
XSY2 dy2 OUTN syt VSS sg13_lv_nmos w=0.5u l=4u
XSYS syt run sy0 VSS sg13_lv_nmos w=0.3u l=0.13u
XSY0 sy0 VBN sy1 VSS sg13_lv_nmos w=1u l=4u $ seven bias units in series, ITUNE/28
XSYA sy1 VBN sy2 VSS sg13_lv_nmos w=1u l=4u
XSYB sy2 VBN sy3 VSS sg13_lv_nmos w=1u l=4u
XSYC sy3 VBN sy4 VSS sg13_lv_nmos w=1u l=4u
XSYD sy4 VBN sy5 VSS sg13_lv_nmos w=1u l=4u
XSYE sy5 VBN sy6 VSS sg13_lv_nmos w=1u l=4u
XSYF sy6 VBN VSS VSS sg13_lv_nmos w=1u l=4u
XLY1 dy1 dy1 VDD VDD sg13_lv_pmos w=0.3u l=8u $ gm/ID near 10, a gain of about 2 with room for the pair at slow
XLY2 dy2 dy2 VDD VDD sg13_lv_pmos w=0.3u l=8u
XTY1 ty1 dy1 VDD VDD sg13_lv_pmos w=0.3u l=8u
XTY2 ty2 dy2 VDD VDD sg13_lv_pmos w=0.3u l=8u
XGY1 splus dy1 ty1 VDD sg13_lv_pmos w=2u l=1u
XGY2 vc dy2 ty1 VDD sg13_lv_pmos w=2u l=1u
XGY3 vc dy1 ty2 VDD sg13_lv_pmos w=2u l=1u
XGY4 splus dy2 ty2 VDD sg13_lv_pmos w=2u l=1u

XSX1 dx1 X1P sxt VSS sg13_lv_nmos w=0.5u l=4u
XSX2 dx2 X1N sxt VSS sg13_lv_nmos w=0.5u l=4u
XSXS sxt run sx0 VSS sg13_lv_nmos w=0.3u l=0.13u
XSX0 sx0 VBN sx1 VSS sg13_lv_nmos w=1u l=4u $ seven bias units in series, twice
XSXA sx1 VBN sx2 VSS sg13_lv_nmos w=1u l=4u
XSXB sx2 VBN sx3 VSS sg13_lv_nmos w=1u l=4u
XSXC sx3 VBN sx4 VSS sg13_lv_nmos w=1u l=4u
XSXD sx4 VBN sx5 VSS sg13_lv_nmos w=1u l=4u
XSXE sx5 VBN sx6 VSS sg13_lv_nmos w=1u l=4u
XSXF sx6 VBN VSS VSS sg13_lv_nmos w=1u l=4u
XSX0B sx0 VBN sx1b VSS sg13_lv_nmos w=1u l=4u
XSXAB sx1b VBN sx2b VSS sg13_lv_nmos w=1u l=4u
XSXBB sx2b VBN sx3b VSS sg13_lv_nmos w=1u l=4u
XSXCB sx3b VBN sx4b VSS sg13_lv_nmos w=1u l=4u
XSXDB sx4b VBN sx5b VSS sg13_lv_nmos w=1u l=4u
XSXEB sx5b VBN sx6b VSS sg13_lv_nmos w=1u l=4u
XSXFB sx6b VBN VSS VSS sg13_lv_nmos w=1u l=4u
XLX1 dx1 dx1 VDD VDD sg13_lv_pmos w=0.6u l=8u
XLX2 dx2 dx2 VDD VDD sg13_lv_pmos w=0.6u l=8u
XTX1 tx1 dx1 VDD VDD sg13_lv_pmos w=0.6u l=8u
XTX2 tx2 dx2 VDD VDD sg13_lv_pmos w=0.6u l=8u
XGX1 splus dx1 tx1 VDD sg13_lv_pmos w=4u l=1u
XGX2 vc dx2 tx1 VDD sg13_lv_pmos w=4u l=1u
XGX3 vc dx1 tx2 VDD sg13_lv_pmos w=4u l=1u
XGX4 splus dx2 tx2 VDD sg13_lv_pmos w=4u l=1u

* S- and the target current into the regulation node, S+ out of it
XSPD splus splus VSS VSS sg13_lv_nmos w=0.8u l=25u $ gm/ID near 10 for matching, with room below VBN at fast
XSPC vc splus VSS VSS sg13_lv_nmos w=0.8u l=25u
XREF vc pb VDD VDD sg13_lv_pmos w=0.3u l=12u $ ITUNE/660 sets the amplitude

* OSC comparator on the OUT squarer's load voltages, which keep its kickback away from the filter
* The 1.12 ratio of the cross-coupled loads gives about 4 mV of hysteresis at the load voltages, near 1.5 mV at
* the outputs, well below the regulated swing.
XET qt pb VDD VDD sg13_lv_pmos w=1u l=2u $ ITUNE/32
XEA q1 dy1 qt VDD sg13_lv_pmos w=2u l=1u
XEB q2 dy2 qt VDD sg13_lv_pmos w=2u l=1u
XEL1 q1 q1 VSS VSS sg13_lv_nmos w=1u l=1u
XEL2 q2 q2 VSS VSS sg13_lv_nmos w=1u l=1u
XEX1 q1 q2 VSS VSS sg13_lv_nmos w=1.12u l=1u
XEX2 q2 q1 VSS VSS sg13_lv_nmos w=1.12u l=1u
XEO1 qo q1 VSS VSS sg13_lv_nmos w=2u l=1u
XEO2 qp q2 VSS VSS sg13_lv_nmos w=2u l=1u
XEP qp qp VDD VDD sg13_lv_pmos w=2u l=1u
XEPC qo qp VDD VDD sg13_lv_pmos w=2u l=1u
XEOFF qo run VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XEIN qi qo VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XEIP qi qo VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* OSC = run and the comparator
XNA1 osn qi na VSS sg13_lv_nmos w=0.5u l=0.13u
XNA2 na run VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNP1 osn qi VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNP2 osn run VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XON OSC osn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XOP OSC osn VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* regulation node: integrator with a zero
* Both ends of the resistor are preset to VBN, which sets the pair's starting current to 1.39 ITUNE, and no
* DC current flows through it in tune mode, so the start carries no step from the preset into the trim units.
XRZ vc vm VSS rhigh w=0.5u l=54u b=25 $ 4.3 MOhm, the zero near 0.28 Mrad/s
XCI vm VSS cap_cmim w=23.5u l=23.5u

* preset
* Both ends sit at VSS while TUNE is low and join VBN only while TUNE is high, so the capacitor stays off VBN at
* wake-up (it held HOLD's release back by 0.19 us at tt). The ITUNE diode refills VBN within the preset time.
XPVC vc prv VBN VSS sg13_lv_nmos w=0.5u l=0.13u
XPVM vm prv VBN VSS sg13_lv_nmos w=0.5u l=0.13u
XPWC vc tuneb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPWM vm tuneb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* preset held for about 0.2 us after run rises, while the detector's mirrors come up
XDL dl pb VDD VDD sg13_lv_pmos w=0.5u l=2u $ ITUNE/64
XDLR dl runb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDLC dl VSS cap_cmim w=3.5u l=3.5u
XDLN preset dl VSS VSS sg13_lv_nmos w=0.3u l=1u $ long, to limit the crowbar current of the slow ramp
XDLP preset dl VDD VDD sg13_lv_pmos w=0.3u l=1u
XPRN1 prvb preset prn VSS sg13_lv_nmos w=0.3u l=0.13u
XPRN2 prn TUNE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPRP1 prvb preset VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPRP2 prvb TUNE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XTBN tuneb TUNE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XTBP tuneb TUNE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPRI prv prvb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPRJ prv prvb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends nt_osc
