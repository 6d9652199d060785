* nt_gatecap: gate capacitance on the first integrator's nodes that follows the input pairs' inversion level
.subckt nt_gatecap VDD VSS XP XN VBN

* replica pair
* A fifth of the input pair on one tail unit, so that SRC follows gm3's tail (25 mV below it at tt) and the
* nodes' common mode.
XRP VDD XP SRC VSS sg13_lv_nmos w=1.8u l=8u
XRN VDD XN SRC VSS sg13_lv_nmos w=1.8u l=8u
XRS SRC VBN VSS VSS sg13_lv_nmos w=1u l=4u $ one bias unit

* gate capacitors, four a side
* The input pair's own device with its source and drain on SRC, so each gate sees the pair's gate-source
* voltage at zero drain-source voltage and its capacitance moves with the code and corner as the pair gates
* on the outputs do. Four a side give C1 the same MIM share as C2.
XCP1 SRC XP SRC VSS sg13_lv_nmos w=9u l=8u
XCP2 SRC XP SRC VSS sg13_lv_nmos w=9u l=8u
XCP3 SRC XP SRC VSS sg13_lv_nmos w=9u l=8u
XCP4 SRC XP SRC VSS sg13_lv_nmos w=9u l=8u
XCN1 SRC XN SRC VSS sg13_lv_nmos w=9u l=8u
XCN2 SRC XN SRC VSS sg13_lv_nmos w=9u l=8u
XCN3 SRC XN SRC VSS sg13_lv_nmos w=9u l=8u
XCN4 SRC XN SRC VSS sg13_lv_nmos w=9u l=8u
.ends
