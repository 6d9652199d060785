nt_vgbuf loop gain in the filter and slewing states

.param islew=0

* supplies
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* replica unit fed with IREF
iref vdd inp {iref}
xrep inp inp 0 0 sg13_lv_nmos w=1.8u l=14u

* loop broken at the feedback gate
xbuf vdd 0 inp fb out en enb nt_vgbuf
vinj fb out dc 0 ac 1

* ladder, bit inverters and output mirror of nt_div on the buffer output, code 31
* The copy follows spice/nt_div.sp and must be kept in step with it.
vd5 D5 0 0
vd4 D4 0 {vdd}
vd3 D3 0 {vdd}
vd2 D2 0 {vdd}
vd1 D1 0 {vdd}
vd0 D0 0 {vdd}
vitune ITUNE 0 0.6
* ladder rungs, a5 is vss
xR4 A4 out 0 0 sg13_lv_nmos w=1.8u l=14u
xR3 A3 out A4 0 sg13_lv_nmos w=1.8u l=14u
xR2 A2 out A3 0 sg13_lv_nmos w=1.8u l=14u
xR1 A1 out A2 0 sg13_lv_nmos w=1.8u l=14u
xR0 A0 out A1 0 sg13_lv_nmos w=1.8u l=14u

* termination to dump (vdd)
xT1 NT out A0 0 sg13_lv_nmos w=1.8u l=14u
xT2 vdd out NT 0 sg13_lv_nmos w=1.8u l=14u

* bit 5
xB5 N5 out 0 0 sg13_lv_nmos w=1.8u l=14u
xSO5 mout T5 N5 0 sg13_lv_nmos w=1.8u l=14u
xSD5 vdd C5 N5 0 sg13_lv_nmos w=1.8u l=14u
xDB5N DB5 D5 0 0 sg13_lv_nmos w=0.3u l=0.5u
xDB5P DB5 D5 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xIC5N C5 D5 SC5 0 sg13_lv_nmos w=0.3u l=0.5u
xIC5S SC5 out 0 0 sg13_lv_nmos w=0.3u l=3u ; C fall limit
xIC5P C5 D5 out out sg13_lv_pmos w=0.3u l=1u ; weak, C charges from VG
xIT5N T5 DB5 ST5 0 sg13_lv_nmos w=0.3u l=0.5u
xIT5S ST5 out 0 0 sg13_lv_nmos w=0.15u l=8u ; slow T fall
xIT5P T5 DB5 out out sg13_lv_pmos w=0.45u l=0.5u ; sets the T rise

* bit 4
xB4 N4 out A4 0 sg13_lv_nmos w=1.8u l=14u
xSO4 mout T4 N4 0 sg13_lv_nmos w=1.8u l=14u
xSD4 vdd C4 N4 0 sg13_lv_nmos w=1.8u l=14u
xDB4N DB4 D4 0 0 sg13_lv_nmos w=0.3u l=0.5u
xDB4P DB4 D4 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xIC4N C4 D4 SC4 0 sg13_lv_nmos w=0.3u l=0.5u
xIC4S SC4 out 0 0 sg13_lv_nmos w=0.3u l=3u ; C fall limit
xIC4P C4 D4 out out sg13_lv_pmos w=0.3u l=1u ; weak, C charges from VG
xIT4N T4 DB4 ST4 0 sg13_lv_nmos w=0.3u l=0.5u
xIT4S ST4 out 0 0 sg13_lv_nmos w=0.15u l=8u ; slow T fall
xIT4P T4 DB4 out out sg13_lv_pmos w=0.45u l=0.5u ; sets the T rise

* bit 3
xB3 N3 out A3 0 sg13_lv_nmos w=1.8u l=14u
xSO3 mout T3 N3 0 sg13_lv_nmos w=1.8u l=14u
xSD3 vdd C3 N3 0 sg13_lv_nmos w=1.8u l=14u
xDB3N DB3 D3 0 0 sg13_lv_nmos w=0.3u l=0.5u
xDB3P DB3 D3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xIC3N C3 D3 SC3 0 sg13_lv_nmos w=0.3u l=0.5u
xIC3S SC3 out 0 0 sg13_lv_nmos w=0.3u l=3u ; C fall limit
xIC3P C3 D3 out out sg13_lv_pmos w=0.3u l=1u ; weak, C charges from VG
xIT3N T3 DB3 ST3 0 sg13_lv_nmos w=0.3u l=0.5u
xIT3S ST3 out 0 0 sg13_lv_nmos w=0.15u l=8u ; slow T fall
xIT3P T3 DB3 out out sg13_lv_pmos w=0.45u l=0.5u ; sets the T rise

* bit 2
xB2 N2 out A2 0 sg13_lv_nmos w=1.8u l=14u
xSO2 mout T2 N2 0 sg13_lv_nmos w=1.8u l=14u
xSD2 vdd C2 N2 0 sg13_lv_nmos w=1.8u l=14u
xDB2N DB2 D2 0 0 sg13_lv_nmos w=0.3u l=0.5u
xDB2P DB2 D2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xIC2N C2 D2 SC2 0 sg13_lv_nmos w=0.3u l=0.5u
xIC2S SC2 out 0 0 sg13_lv_nmos w=0.3u l=3u ; C fall limit
xIC2P C2 D2 out out sg13_lv_pmos w=0.3u l=1u ; weak, C charges from VG
xIT2N T2 DB2 ST2 0 sg13_lv_nmos w=0.3u l=0.5u
xIT2S ST2 out 0 0 sg13_lv_nmos w=0.15u l=8u ; slow T fall
xIT2P T2 DB2 out out sg13_lv_pmos w=0.45u l=0.5u ; sets the T rise

* bit 1
xB1 N1 out A1 0 sg13_lv_nmos w=1.8u l=14u
xSO1 mout T1 N1 0 sg13_lv_nmos w=1.8u l=14u
xSD1 vdd C1 N1 0 sg13_lv_nmos w=1.8u l=14u
xDB1N DB1 D1 0 0 sg13_lv_nmos w=0.3u l=0.5u
xDB1P DB1 D1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xIC1N C1 D1 SC1 0 sg13_lv_nmos w=0.3u l=0.5u
xIC1S SC1 out 0 0 sg13_lv_nmos w=0.3u l=3u ; C fall limit
xIC1P C1 D1 out out sg13_lv_pmos w=0.3u l=1u ; weak, C charges from VG
xIT1N T1 DB1 ST1 0 sg13_lv_nmos w=0.3u l=0.5u
xIT1S ST1 out 0 0 sg13_lv_nmos w=0.15u l=8u ; slow T fall
xIT1P T1 DB1 out out sg13_lv_pmos w=0.45u l=0.5u ; sets the T rise

* bit 0
xB0 N0 out A0 0 sg13_lv_nmos w=1.8u l=14u
xSO0 mout T0 N0 0 sg13_lv_nmos w=1.8u l=14u
xSD0 vdd C0 N0 0 sg13_lv_nmos w=1.8u l=14u
xDB0N DB0 D0 0 0 sg13_lv_nmos w=0.3u l=0.5u
xDB0P DB0 D0 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xIC0N C0 D0 SC0 0 sg13_lv_nmos w=0.3u l=0.5u
xIC0S SC0 out 0 0 sg13_lv_nmos w=0.3u l=3u ; C fall limit
xIC0P C0 D0 out out sg13_lv_pmos w=0.3u l=1u ; weak, C charges from VG
xIT0N T0 DB0 ST0 0 sg13_lv_nmos w=0.3u l=0.5u
xIT0S ST0 out 0 0 sg13_lv_nmos w=0.15u l=8u ; slow T fall
xIT0P T0 DB0 out out sg13_lv_pmos w=0.45u l=0.5u ; sets the T rise

* output mirror
xOD mout mout vdd vdd sg13_lv_pmos w=20u l=2u
xRF mout OUTF 0 rhigh w=0.5u l=4u
xOC ITUNE OUTF vdd vdd sg13_lv_pmos w=20u l=2u

* slewing state draws 10 uA from the output, near the most that the pull-up holds in DC
iload out 0 dc {islew}

.control
set wr_vecnames
set wr_singlescale
op
print v(inp) v(out)
ac dec 40 1k 1g
let t = -v(out) / v(fb)
let tre = real(t)
let tim = imag(t)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fc_filter when tmag = 1 fall=1
meas ac ph_filter find tph at=fc_filter
let pm_filter = 180 + ph_filter
print pm_filter
wrdata vgbuf_filter.txt tre tim

alterparam islew = 10u
reset
op
print v(inp) v(out) @n.xbuf.xmp.nsg13_lv_pmos[ids]
ac dec 40 1k 1g
let t = -v(out) / v(fb)
let tre = real(t)
let tim = imag(t)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fc_slew when tmag = 1 fall=1
meas ac ph_slew find tph at=fc_slew
let pm_slew = 180 + ph_slew
print pm_slew
wrdata vgbuf_slew.txt tre tim
.endc
.end
