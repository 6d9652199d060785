nt_cmfb common-mode loops at X1 and X2, broken in the sense lines, codes 16, 32 and 63
.param code=32
.param itune={5u*code/64}
* nt_bias puts VCM within 25 mV of 0.75 V at code 35 at every corner (headroom bench).
.param vcm=0.75

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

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

* X1 node pair
xgm1 vdd 0 vcm vcm x1p x1n vbn vcmfb1 nt_ota
xgm2 vdd 0 vcm vcm x1p x1n vbn vcmfb1 nt_ota
xcmfb1 vdd 0 sen1p sen1n vcm vcmfb1 vbc nt_cmfb
vinj1p sen1p x1p dc 0 ac 1
vinj1n sen1n x1n dc 0 ac 1
c1p x1p 0 4.5p
c1n x1n 0 4.5p

* X2 node pair, gm4 wired as the damping resistor
xgm3 vdd 0 vcm vcm x2p x2n vbn vcmfb2 nt_ota
xgm4 vdd 0 x2n x2p x2p x2n vbn vcmfb2 nt_ota
xcmfb2 vdd 0 sen2p sen2n vcm vcmfb2 vbc nt_cmfb
vinj2p sen2p x2p dc 0 ac 1
vinj2n sen2n x2n dc 0 ac 1
c2p x2p 0 2.6p
c2n x2n 0 2.6p

.control
let worst_pm = 180
let worst_xover = 0
foreach code 16 32 63
  alterparam code = $code
  reset
  op
  print v(x1p) v(x1n) v(x2p) v(x2n) v(vcmfb1) v(vcmfb2)
  ac dec 50 1k 1g

  * X1 loop
  let t1 = -v(x1p)/v(sen1p)
  let t1db = db(t1)
  let t1ph = 180/pi*cph(t1)
  meas ac fx1 when t1db=0 fall=1
  meas ac ph1 find t1ph at=fx1
  let pm = 180 + ph1
  let mhz = fx1/1e6
  echo "pm1_deg_$code = $&pm"
  echo "crossover1_mhz_$code = $&mhz"
  let h1db = db(v(vcmfb1)/v(sen1p))
  meas ac h1low find h1db at=1k
  let h1rel = h1db - h1low
  meas ac fp1 when h1rel=-3 fall=1
  let ratio = fp1/fx1
  echo "pole_ratio1_$code = $&ratio"
  if pm < worst_pm
    let worst_pm = pm
  end
  if mhz > worst_xover
    let worst_xover = mhz
  end

  * X2 loop
  let t2 = -v(x2p)/v(sen2p)
  let t2db = db(t2)
  let t2ph = 180/pi*cph(t2)
  meas ac fx2 when t2db=0 fall=1
  meas ac ph2 find t2ph at=fx2
  let pm = 180 + ph2
  let mhz = fx2/1e6
  echo "pm2_deg_$code = $&pm"
  echo "crossover2_mhz_$code = $&mhz"
  let h2db = db(v(vcmfb2)/v(sen2p))
  meas ac h2low find h2db at=1k
  let h2rel = h2db - h2low
  meas ac fp2 when h2rel=-3 fall=1
  let ratio = fp2/fx2
  echo "pole_ratio2_$code = $&ratio"
  if pm < worst_pm
    let worst_pm = pm
  end
  if mhz > worst_xover
    let worst_xover = mhz
  end
end
echo "pm_deg = $&worst_pm"
echo "crossover_mhz = $&worst_xover"
.endc
.end
