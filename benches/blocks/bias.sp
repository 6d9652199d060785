nt_bias and nt_hold block testbench, two wake-ups from a ramped supply

.param itune=2.73u itune_delay=0
.param ton1=20u toff1=34u ton2=35u toff2=49u tend=69u

* supplies
* The load drains and the EN driver have their own sources, so i(vdd) is the blocks' current alone.
vdd vdd 0 pwl(0 0 10u {vdd})
vlog vlog 0 pwl(0 0 10u {vdd})
vload vload 0 {vdd}

* EN from a kit inverter, as in the whole-filter benches
* The internal node of a kit buffer idles at exactly zero drain-source voltage and stalled this transient.
ven enb_src 0 pwl(0 {vdd} {ton1} {vdd} {ton1+1n} 0 {toff1} 0 {toff1+1n} {vdd} {ton2} {vdd} {ton2+1n} 0 {toff2} 0 {toff2+1n} {vdd})
xen en enb_src vlog 0 sg13g2_inv_1

* ITUNE from the divider
iitune 0 itune pwl(0 0 {ton1+itune_delay} 0 {ton1+itune_delay+20n} {itune} {toff1} {itune} {toff1+20n} 0
+ {ton2+itune_delay} 0 {ton2+itune_delay+20n} {itune} {toff2} {itune} {toff2+20n} 0)

* ITUNE delay, for the control section
vpdelay pdelay 0 {itune_delay}

xbias vdd 0 en itune vbn vbc vcm hold nt_bias
xhold vdd 0 x1p x1n x2p x2n vcm hold nt_hold

* held integrator nodes as in numbat, the outputs with their 0.5 pF load
xc1p x1p 0 cap_cmim w=52u l=52u
xc1n x1n 0 cap_cmim w=52u l=52u
xc2p x2p 0 cap_cmim w=30u l=30u
xc2n x2n 0 cap_cmim w=30u l=30u
cl2p x2p 0 0.5p
cl2n x2n 0 0.5p

* tails on VBN: 4 OTAs of 15 stacks of three units, and the replica sink of nt_gatecap
* A nominal load, so the m= copies sharing one mismatch draw do not matter here.
xt1 vload vbn t1 0 sg13_lv_nmos w=1u l=4u m=60
xt2 t1 vbn t2 0 sg13_lv_nmos w=1u l=4u m=60
xt3 t2 vbn 0 0 sg13_lv_nmos w=1u l=4u m=60
xt4 vload vbn 0 0 sg13_lv_nmos w=1u l=4u

* tails on VBC (2 CMFB amplifiers)
xc01 vload vbc 0 0 sg13_lv_nmos w=1u l=4u
xc02 vload vbc 0 0 sg13_lv_nmos w=1u l=4u
xc03 vload vbc 0 0 sg13_lv_nmos w=1u l=4u
xc04 vload vbc 0 0 sg13_lv_nmos w=1u l=4u
xc05 vload vbc 0 0 sg13_lv_nmos w=1u l=4u
xc06 vload vbc 0 0 sg13_lv_nmos w=1u l=4u
xc07 vload vbc 0 0 sg13_lv_nmos w=1u l=4u
xc08 vload vbc 0 0 sg13_lv_nmos w=1u l=4u

.control
save v(vdd) v(pdelay) v(vbn) v(vbc) v(vcm) v(hold) v(x1p) v(x1n) v(x2p) v(x2n) v(en) i(vdd) v(xbias.timer)
tran 5n 69u 0 10n

let ton1 = 20u
let toff1 = 34u
let ton2 = 35u
let toff2 = 49u
let delay = v(pdelay)[0]
let vsup = vecmax(v(vdd))
let idd = -i(vdd)

* windows, each from an EN rise to the EN fall
let in1 = (time gt ton1) * (time lt toff1)
let in2 = (time gt ton2) * (time lt toff2)

* filter state
meas tran vcm_v find v(vcm) at=33.9u
meas tran vbn_v find v(vbn) at=33.9u
meas tran vbc_v find v(vbc) at=33.9u
meas tran idd_avg avg idd from=30u to=33.9u
meas tran idd_off avg idd from=59u to=69u
let idd_on_ua = idd_avg * 1e6
let idd_off_na = idd_off * 1e9
echo "vcm_v = $&vcm_v"
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"

* HOLD release, the first sample low in each window (the window length when it never falls)
let low = v(hold) lt (vsup / 2)
let rel1 = vecmin(time * in1 * low + (1 - in1 * low)) - ton1
let rel2 = vecmin(time * in2 * low + (1 - in2 * low)) - ton2
let rel1 = (rel1 lt (toff1 - ton1)) * rel1 + (rel1 ge (toff1 - ton1)) * (toff1 - ton1)
let rel2 = (rel2 lt (toff2 - ton2)) * rel2 + (rel2 ge (toff2 - ton2)) * (toff2 - ton2)
let hold_release_us = 1e6 * ((rel1 gt rel2) * rel1 + (rel1 le rel2) * rel2)
echo "hold_release_us = $&hold_release_us"
let hold_min_v = vecmin(v(hold) * in1 + vsup * (1 - in1))
echo "hold_min_v = $&hold_min_v"

* VBN and VBC settling to 1 %, the last sample outside the band, from ITUNE
let bad = abs(v(vbn) - vbn_v) gt (0.01 * vbn_v)
let s1 = vecmax(time * in1 * bad) - ton1 - delay
let s2 = vecmax(time * in2 * bad) - ton2 - delay
let vbn_settle_us = 1e6 * ((s1 gt s2) * s1 + (s1 le s2) * s2)
echo "vbn_settle_us = $&vbn_settle_us"
let bad = abs(v(vbc) - vbc_v) gt (0.01 * vbc_v)
let s1 = vecmax(time * in1 * bad) - ton1 - delay
let s2 = vecmax(time * in2 * bad) - ton2 - delay
let vbc_settle_us = 1e6 * ((s1 gt s2) * s1 + (s1 le s2) * s2)
echo "vbc_settle_us = $&vbc_settle_us"

* held nodes within 10 mV of the filter-state VCM while HOLD is high, from EN
let high = v(hold) gt (vsup / 2)
let bad = (abs(v(x1p) - vcm_v) gt 0.01) + (abs(v(x1n) - vcm_v) gt 0.01) + (abs(v(x2p) - vcm_v) gt 0.01) + (abs(v(x2n) - vcm_v) gt 0.01)
let bad = (bad gt 0) * high
let s1 = vecmax(time * in1 * bad) - ton1
let s2 = vecmax(time * in2 * bad) - ton2
let x_settle_us = 1e6 * ((s1 gt s2) * s1 + (s1 le s2) * s2)
echo "x_settle_us = $&x_settle_us"

* VCM kick after the release, largest departure from its filter-state value
let kick = abs(v(vcm) - vcm_v) * (1 - high) * (in1 + in2)
let vcm_kick_mv = 1e3 * vecmax(kick)
echo "vcm_kick_mv = $&vcm_kick_mv"

* peak supply current at sleep entry
meas tran idd_peak1 max idd from=34u to=34.5u
meas tran idd_peak2 max idd from=49u to=49.5u
let idd_sleep_entry_ua = 1e6 * ((idd_peak1 gt idd_peak2) * idd_peak1 + (idd_peak1 le idd_peak2) * idd_peak2)
echo "idd_sleep_entry_ua = $&idd_sleep_entry_ua"

set wr_vecnames
set wr_singlescale
wrdata bias_wave.txt v(vbn) v(vbc) v(vcm) v(hold) v(x1p) v(x2p) v(en) idd v(xbias.timer)
.endc
.end
