nt_itune code steps from 31 to 32 and back while enabled
.include ../spice/nt_itune.sp

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* enable from a kit cell, high from the start
ven en_src 0 pwl(0 0 10n 0 11n {vdd})
xen en en_src vdd 0 sg13g2_buf_1

* IREF from a bench mirror, pulled off through its gate in sleep
ibias pg 0 {iref}
xpdio pg pg vbench vbench sg13_lv_pmos w=10u l=2u
xpout iref pg vbench vbench sg13_lv_pmos w=10u l=2u
xpoff pg en vbench vbench sg13_lv_pmos w=1u l=0.5u

* code 31, 32 at 2 us, 31 again at 6 us, through kit buffers
vlow d_low 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 6u 0 6.001u {vdd})
vhigh d_high 0 pwl(0 0 2u 0 2.001u {vdd} 6u {vdd} 6.001u 0)
xb5 d5 d_high vdd 0 sg13g2_buf_1
xb4 d4 d_low vdd 0 sg13g2_buf_1
xb3 d3 d_low vdd 0 sg13g2_buf_1
xb2 d2 d_low vdd 0 sg13g2_buf_1
xb1 d1 d_low vdd 0 sg13g2_buf_1
xb0 d0 d_low vdd 0 sg13g2_buf_1

xdut vdd 0 iref d5 d4 d3 d2 d1 d0 en itune nt_itune

* nt_bias input diode
vsense itune load 0
xl1 load load 0 0 sg13_lv_nmos w=1u l=4u
xl2 load load 0 0 sg13_lv_nmos w=1u l=4u
xl3 load load 0 0 sg13_lv_nmos w=1u l=4u
xl4 load load 0 0 sg13_lv_nmos w=1u l=4u

.control
save i(vsense) v(xdut.vg)
tran 1n 10u
let itune = i(vsense)
meas tran itune_31 avg itune from=1.8u to=2u
meas tran itune_32 avg itune from=5.5u to=6u
meas tran vg_min min v(xdut.vg) from=2u to=10u
meas tran itune_31_end avg itune from=9.5u to=10u
meas tran vg_end avg v(xdut.vg) from=5.5u to=6u
meas tran itune_early find itune at=1u
meas tran itune_late find itune at=1.9u
let itune_settled_pct = 100 * abs(itune_late - itune_early) / itune_late
echo "itune_settled_pct = $&itune_settled_pct"
set wr_vecnames
set wr_singlescale
wrdata codestep.txt itune
.endc
.end
