Numbat-Tune common-mode loops broken in the CMFB sense lines
.include ../spice/nt_itune.sp
.include harness.inc
.param acsig=0 inj1=1 inj2=0

vvdd vdd 0 {vdd}
ven enin 0 {vdd}
venir irenin 0 {vdd}

* The filter as in numbat, except that each CMFB senses its node through a pair of injection sources.
* begin numbat copy
xitune vdd 0 iref d5 d4 d3 d2 d1 d0 en itune nt_itune
xbias vdd 0 en itune vbn vbc vcm hold nt_bias
xgm1 vdd 0 inp inn x1p x1n vbn vcmfb1 nt_ota
xgm2 vdd 0 outn outp x1p x1n vbn vcmfb1 nt_ota
xgm3 vdd 0 x1p x1n outp outn vbn vcmfb2 nt_ota
xgm4 vdd 0 outn outp outp outn vbn vcmfb2 nt_ota
xcm1 vdd 0 s1p s1n vcm vcmfb1 vbc nt_cmfb
xcm2 vdd 0 s2p s2n vcm vcmfb2 vbc nt_cmfb
xhold vdd 0 x1p x1n outp outn vcm hold nt_hold
xc1p x1p 0 cap_cmim w=63.1u l=63.1u
xc1n x1n 0 cap_cmim w=63.1u l=63.1u
xc2p outp 0 cap_cmim w=35.2u l=35.2u
xc2n outn 0 cap_cmim w=35.2u l=35.2u
xw1p x1p 0 cparasitic c=20f
xw1n x1n 0 cparasitic c=20f
xw2p outp 0 cparasitic c=20f
xw2n outn 0 cparasitic c=20f
xwbn vbn 0 cparasitic c=30f
xwbc vbc 0 cparasitic c=20f
xwcm vcm 0 cparasitic c=30f
xwf1 vcmfb1 0 cparasitic c=10f
xwf2 vcmfb2 0 cparasitic c=10f
xwit itune 0 cparasitic c=10f
* end numbat copy

vi1p s1p x1p dc 0 ac {inj1}
vi1n s1n x1n dc 0 ac {inj1}
vi2p s2p outp dc 0 ac {inj2}
vi2n s2n outn dc 0 ac {inj2}

.control
set wr_vecnames
set wr_singlescale
foreach code 16 32 63
  alterparam code = $code
  alterparam inj1 = 1
  alterparam inj2 = 0
  reset
  ac dec 40 1k 1g
  let loop = -(v(x1p) + v(x1n)) / (v(s1p) + v(s1n))
  let tre = real(loop)
  let tim = imag(loop)
  wrdata cm1_{$code}.txt tre tim
  alterparam inj1 = 0
  alterparam inj2 = 1
  reset
  ac dec 40 1k 1g
  let loop = -(v(outp) + v(outn)) / (v(s2p) + v(s2n))
  let tre = real(loop)
  let tim = imag(loop)
  wrdata cm2_{$code}.txt tre tim
end
.endc
.end
