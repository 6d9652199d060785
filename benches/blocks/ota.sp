nt_ota block bench: gm, tail, output conductance and sign, outputs held by nt_cmfb
.param code=35
.param itune={5u*code/64}
* nt_bias puts VCM within 25 mV of 0.75 V at code 35 at every corner (headroom bench).
.param vcm=0.75
.param icm=0

* supplies, the OTA on its own rails for its currents
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vsso vsso 0 0

* bias diodes, 4 units each
ibn vdd vbn {itune}
xdn1 vbn vbn 0 0 sg13_lv_nmos w=1u l=4u
xdn2 vbn vbn 0 0 sg13_lv_nmos w=1u l=4u
xdn3 vbn vbn 0 0 sg13_lv_nmos w=1u l=4u
xdn4 vbn vbn 0 0 sg13_lv_nmos w=1u l=4u
ibc vdd vbc {itune}
xdc1 vbc vbc 0 0 sg13_lv_nmos w=1u l=4u
xdc2 vbc vbc 0 0 sg13_lv_nmos w=1u l=4u
xdc3 vbc vbc 0 0 sg13_lv_nmos w=1u l=4u
xdc4 vbc vbc 0 0 sg13_lv_nmos w=1u l=4u

* differential input about VCM
vcm vcm 0 {vcm}
vd vd 0 dc 0 ac 1
vcmi cmi 0 {vcm+icm}
eip inp cmi vd 0 0.5
ein inn cmi vd 0 -0.5

* outputs shorted differentially through ammeters, common mode held by the CMFB
xdut vddo vsso inp inn outp outn vbn vcmfb nt_ota
vop outp ocm dc 0
von outn ocm dc 0
xcm vdd 0 outp outn vcm vcmfb vbc nt_cmfb
cocm ocm 0 1p

* output current as a voltage for the noise run
hout iout 0 vop 1e6

.control
* headroom with the input common mode 0.1 V low and high, output swing of 25 mV taken off
alterparam icm = -0.1
reset
op
let tail_margin = @n.xdut.xt1a.nsg13_lv_nmos[vds] - @n.xdut.xt1a.nsg13_lv_nmos[vdss]
let load_margin = @n.xdut.xlp1.nsg13_lv_pmos[vds] - @n.xdut.xlp1.nsg13_lv_pmos[vdss] - 0.025
echo "tail_margin_v = $&tail_margin"
echo "load_margin_v = $&load_margin"
alterparam icm = 0.1
reset
op
let pair_margin = @n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss] - 0.025
let load_margin = @n.xdut.xlp1.nsg13_lv_pmos[vds] - @n.xdut.xlp1.nsg13_lv_pmos[vdss] - 0.025
echo "pair_margin_v = $&pair_margin"
echo "load_margin_high_v = $&load_margin"
alterparam icm = 0
reset

* operating point
op
let tail_ua = i(vsso)*1e6
let load_ua = -i(vddo)*1e6
print tail_ua load_ua v(outp) v(outn) v(vcmfb) v(xdut.tail) v(vbn) v(vbc)
print @n.xdut.xt1a.nsg13_lv_nmos[vds] @n.xdut.xt1a.nsg13_lv_nmos[vdss] @n.xdut.xm1.nsg13_lv_nmos[gm] @n.xdut.xm1.nsg13_lv_nmos[ids]
print @n.xdut.xlp1.nsg13_lv_pmos[vds] @n.xdut.xlp1.nsg13_lv_pmos[vdss]
print @n.xdut.xlp1.nsg13_lv_pmos[gds] @n.xdut.xm2.nsg13_lv_nmos[gds] @n.xdut.xlp1.nsg13_lv_pmos[gm]
set tail = "$&tail_ua"
set load = "$&load_ua"

* transfer, 0.5 mV steps, HD3 at 25 mV peak from its odd part
dc vd -50m 50m 0.5m
let g = deriv(i(vop))
meas dc gdiff find g at=0
meas dc ip25 find i(vop) at=25m
meas dc in25 find i(vop) at=-25m
meas dc ip12 find i(vop) at=12.5m
meas dc in12 find i(vop) at=-12.5m
let gm_us = 2*gdiff*1e6
let gm_over_id = 2*gdiff/($tail*1e-6/2)
let sign = gdiff/abs(gdiff)
let odd25 = (ip25 - in25)/2
let odd12 = (ip12 - in12)/2
let cubic = (odd25 - 2*odd12)/0.75
let fund = odd25 - cubic + 0.75*cubic
let hd3_static_dbc = 20*log10(abs(cubic/4)/abs(fund))
set gd = "$&gdiff"
echo "gm_us = $&gm_us"
echo "gm_over_id = $&gm_over_id"
echo "sign = $&sign"
echo "hd3_static_dbc = $&hd3_static_dbc"

* output conductance, differential
dc vop -20m 20m 0.5m
let go = -2*deriv(i(vop))
meas dc gout find go at=0
let gain = 2*$gd/gout
let gout_ns = gout*1e9

echo "tail_ua = $tail"
echo "load_ua = $load"
echo "gout_ns = $&gout_ns"
echo "intrinsic_gain = $&gain"

* input-referred noise, 1 kHz to 1 MHz
noise v(iout) vd dec 20 1k 1meg
let vn_uvrms = inoise_total*1e6
echo "vn_ota_uvrms = $&vn_uvrms"

* sleep, bias lines off
alterparam code = 0
reset
op
let sleep_load_na = -i(vddo)*1e9
let sleep_vsg = v(vddo) - v(vcmfb)
echo "sleep_load_na = $&sleep_load_na"
echo "sleep_vsg_v = $&sleep_vsg"
.endc
.end
