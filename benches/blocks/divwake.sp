nt_itune wake-up, sleep and second wake-up at code 35
.include ../../spice/nt_itune.sp

.param iref_delay=0
.param ton1=1u toff1=6u ton2=7u tend=10u

* supplies
* The EN and code drivers and the IREF mirror have their own sources, so i(vdd) is nt_itune's current alone.
vdd vdd 0 {vdd}
vlog vlog 0 {vdd}
vbench vbench 0 {vdd}

* EN through a kit buffer, and a delayed copy that switches IREF
ven ena 0 pwl(0 0 {ton1} 0 {ton1+1n} {vdd} {toff1} {vdd} {toff1+1n} 0 {ton2} 0 {ton2+1n} {vdd})
xen en ena vlog 0 sg13g2_buf_1
vend enda 0 pwl(0 0 {ton1+iref_delay} 0 {ton1+iref_delay+1n} {vdd} {toff1} {vdd} {toff1+1n} 0
+ {ton2+iref_delay} 0 {ton2+iref_delay+1n} {vdd})
xend end enda vbench 0 sg13g2_buf_1

* IREF from a bench mirror, pulled off through its gate while the delayed EN is low
ibias pg 0 {iref}
xpdio pg pg vbench vbench sg13_lv_pmos w=10u l=2u
xpout iref pg vbench vbench sg13_lv_pmos w=10u l=2u
xpoff pg end vbench vbench sg13_lv_pmos w=1u l=0.5u

* code 35, static
vone one 0 {vdd}
xb5 d5 one vlog 0 sg13g2_buf_1
xb4 d4 0 vlog 0 sg13g2_buf_1
xb3 d3 0 vlog 0 sg13g2_buf_1
xb2 d2 0 vlog 0 sg13g2_buf_1
xb1 d1 one vlog 0 sg13g2_buf_1
xb0 d0 one vlog 0 sg13g2_buf_1

xdut vdd 0 iref d5 d4 d3 d2 d1 d0 en itune nt_itune

* nt_bias input diode
vsense itune load 0
xl1 load load 0 0 sg13_lv_nmos w=1u l=4u
xl2 load load 0 0 sg13_lv_nmos w=1u l=4u
xl3 load load 0 0 sg13_lv_nmos w=1u l=4u
xl4 load load 0 0 sg13_lv_nmos w=1u l=4u

* IREF delay, for the control section
vpdelay pdelay 0 {iref_delay}

.control
save i(vdd) i(vsense) v(xdut.vg) v(iref) v(en) v(pdelay)
tran 1n 10u 0 2n

let ton1 = 1u
let toff1 = 6u
let ton2 = 7u
let delay = v(pdelay)[0]
let itune = i(vsense)
let idd = -i(vdd)
let in1 = (time gt ton1) * (time lt toff1)
let in2 = (time gt ton2)

* final values before sleep
meas tran vg_final avg v(xdut.vg) from=5.5u to=5.95u
meas tran itune_final avg itune from=5.5u to=5.95u
meas tran idd_avg avg idd from=5.5u to=5.95u
meas tran idd_off avg idd from=6.6u to=6.95u
let idd_on_ua = idd_avg * 1e6
let idd_sleep_na = idd_off * 1e9
echo "idd_on_ua = $&idd_on_ua"
echo "idd_sleep_na = $&idd_sleep_na"

* VG to 1 % and ITUNE to 2 %, the last sample outside the band in each window
let bad = abs(v(xdut.vg) - vg_final) gt (0.01 * vg_final)
let s1 = vecmax(time * in1 * bad) - ton1
let s2 = vecmax(time * in2 * bad) - ton2
let vg_settle_en_us = 1e6 * ((s1 gt s2) * s1 + (s1 le s2) * s2)
let vg_settle_us = vg_settle_en_us - 1e6 * delay
echo "vg_settle_us = $&vg_settle_us"
echo "vg_settle_en_us = $&vg_settle_en_us"
let bad = abs(itune - itune_final) gt (0.02 * itune_final)
let s1 = vecmax(time * in1 * bad) - ton1
let s2 = vecmax(time * in2 * bad) - ton2
let itune_settle_us = 1e6 * ((s1 gt s2) * s1 + (s1 le s2) * s2) - 1e6 * delay
echo "itune_settle_us = $&itune_settle_us"
let itune_ua = itune_final * 1e6
echo "itune_ua = $&itune_ua"

set wr_vecnames
set wr_singlescale
wrdata divwake.txt itune v(xdut.vg) v(iref) v(en)
.endc
.end
