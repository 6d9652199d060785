nt_itune gain at code 63 against the VG buffer's offset
.param vnull=0

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* IREF from a bench mirror, and its value as a voltage for the control section
vpref pref 0 {iref}
ibias pg 0 {iref}
xpdio pg pg vbench vbench sg13_lv_pmos w=10u l=2u
xpout iref pg vbench vbench sg13_lv_pmos w=10u l=2u

* VG buffer with a source in its feedback path
* The second operating point sets vnull to the buffer's own offset, so VG then sits at the replica gate
* and the gain left over belongs to the ladder and the output mirror.
xbuf vdd 0 iref fb vg en enb nt_vgbuf
vnull fb vg dc {vnull}

* code 63
xdrv5 vdd 0 vg vdd t5 c5 nt_bitdrv
xdrv4 vdd 0 vg vdd t4 c4 nt_bitdrv
xdrv3 vdd 0 vg vdd t3 c3 nt_bitdrv
xdrv2 vdd 0 vg vdd t2 c2 nt_bitdrv
xdrv1 vdd 0 vg vdd t1 c1 nt_bitdrv
xdrv0 vdd 0 vg vdd t0 c0 nt_bitdrv
xcore vdd 0 iref vg t5 t4 t3 t2 t1 t0 c5 c4 c3 c2 c1 c0 itune nt_div

* nt_bias input diode
vsense itune load 0
xl1 load load 0 0 sg13_lv_nmos w=1u l=4u
xl2 load load 0 0 sg13_lv_nmos w=1u l=4u
xl3 load load 0 0 sg13_lv_nmos w=1u l=4u
xl4 load load 0 0 sg13_lv_nmos w=1u l=4u

.control
op
let offset = v(vg) - v(iref)
let offset_mv = 1000 * offset
let gain_k = i(vsense) / (63 / 64 * v(pref))
echo "vg_offset_mv = $&offset_mv"
echo "gain_k = $&gain_k"
set first_gain = "$&gain_k"
set first_offset = "$&offset_mv"

* the same sample with the offset taken out
alterparam vnull = $&offset
reset
op
let residue = v(vg) - v(iref)
let residue_mv = 1000 * residue
let gain_k_nulled = i(vsense) / (63 / 64 * v(pref))
let slope = ($first_gain - gain_k_nulled) / $first_offset
echo "vg_residue_mv = $&residue_mv"
echo "gain_k_nulled = $&gain_k_nulled"
echo "gain_per_mv = $&slope"

* the nulled gain split into the ladder's share and the output mirror's
* These read a device of the core, so they need the schematic (--schematic once the core is drawn).
let ladder = abs(@n.xcore.xod.nsg13_lv_pmos[ids]) / (63 / 64 * v(pref))
let mirror = i(vsense) / abs(@n.xcore.xod.nsg13_lv_pmos[ids])
echo "ladder_ratio = $&ladder"
echo "mirror_ratio = $&mirror"
.endc
.end
