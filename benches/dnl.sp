nt_div output current at all 64 codes

.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* enable from a kit cell
ven en_src 0 {vdd}
xen en en_src vdd 0 sg13g2_buf_1

* IREF from a bench mirror, pulled off through its gate in sleep
ibias pg 0 {iref}
xpdio pg pg vbench vbench sg13_lv_pmos w=10u l=2u
xpout iref pg vbench vbench sg13_lv_pmos w=10u l=2u
xpoff pg en vbench vbench sg13_lv_pmos w=1u l=0.5u

* code
ed5 d5 0 vdd 0 {b5}
ed4 d4 0 vdd 0 {b4}
ed3 d3 0 vdd 0 {b3}
ed2 d2 0 vdd 0 {b2}
ed1 d1 0 vdd 0 {b1}
ed0 d0 0 vdd 0 {b0}

xdut vdd 0 iref d5 d4 d3 d2 d1 d0 en itune nt_div

* nt_bias input diode
vsense itune load 0
xl1 load load 0 0 sg13_lv_nmos w=1u l=4u
xl2 load load 0 0 sg13_lv_nmos w=1u l=4u
xl3 load load 0 0 sg13_lv_nmos w=1u l=4u
xl4 load load 0 0 sg13_lv_nmos w=1u l=4u

.control
set wr_vecnames
set wr_singlescale
let code = 0
while code < 64
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  let bit4 = floor(code / 16) % 2
  let bit5 = floor(code / 32) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  reset
  op

  * margin of each bit's conducting switch
  let m0 = bit0 * (@n.xdut.xso0.nsg13_lv_nmos[vds] - @n.xdut.xso0.nsg13_lv_nmos[vdss]) + (1 - bit0) * (@n.xdut.xsd0.nsg13_lv_nmos[vds] - @n.xdut.xsd0.nsg13_lv_nmos[vdss])
  let m1 = bit1 * (@n.xdut.xso1.nsg13_lv_nmos[vds] - @n.xdut.xso1.nsg13_lv_nmos[vdss]) + (1 - bit1) * (@n.xdut.xsd1.nsg13_lv_nmos[vds] - @n.xdut.xsd1.nsg13_lv_nmos[vdss])
  let m2 = bit2 * (@n.xdut.xso2.nsg13_lv_nmos[vds] - @n.xdut.xso2.nsg13_lv_nmos[vdss]) + (1 - bit2) * (@n.xdut.xsd2.nsg13_lv_nmos[vds] - @n.xdut.xsd2.nsg13_lv_nmos[vdss])
  let m3 = bit3 * (@n.xdut.xso3.nsg13_lv_nmos[vds] - @n.xdut.xso3.nsg13_lv_nmos[vdss]) + (1 - bit3) * (@n.xdut.xsd3.nsg13_lv_nmos[vds] - @n.xdut.xsd3.nsg13_lv_nmos[vdss])
  let m4 = bit4 * (@n.xdut.xso4.nsg13_lv_nmos[vds] - @n.xdut.xso4.nsg13_lv_nmos[vdss]) + (1 - bit4) * (@n.xdut.xsd4.nsg13_lv_nmos[vds] - @n.xdut.xsd4.nsg13_lv_nmos[vdss])
  let m5 = bit5 * (@n.xdut.xso5.nsg13_lv_nmos[vds] - @n.xdut.xso5.nsg13_lv_nmos[vdss]) + (1 - bit5) * (@n.xdut.xsd5.nsg13_lv_nmos[vds] - @n.xdut.xsd5.nsg13_lv_nmos[vdss])
  let mt = @n.xdut.xt2.nsg13_lv_nmos[vds] - @n.xdut.xt2.nsg13_lv_nmos[vdss]
  let sat_margin = m0
  let sat_margin = (sat_margin + m1 - abs(sat_margin - m1)) / 2
  let sat_margin = (sat_margin + m2 - abs(sat_margin - m2)) / 2
  let sat_margin = (sat_margin + m3 - abs(sat_margin - m3)) / 2
  let sat_margin = (sat_margin + m4 - abs(sat_margin - m4)) / 2
  let sat_margin = (sat_margin + m5 - abs(sat_margin - m5)) / 2
  let sat_margin = (sat_margin + mt - abs(sat_margin - mt)) / 2
  let itune = i(vsense)
  let iref_margin = v(vdd) - v(iref) - 0.15
  if code = 0
    unset appendwrite
  else
    set appendwrite
    unset wr_vecnames
  end
  wrdata dnl.txt code itune sat_margin iref_margin
  let code = code + 1
end
echo "done = 1"
.endc
.end
