Numbat-Tune common-mode loops broken in the CMFB sense lines
.include ../spice/numbat.sp
.include harness.inc
xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat
.param acsig=0

vvdd vdd 0 {vdd}
ven enin 0 {vdd}
venir irenin 0 {vdd}

* Each loop is broken by numbat's own zero-volt probes in its CMFB's sense lines (vp1p/vp1n for CMFB1,
* vp2p/vp2n for CMFB2): a common-mode AC voltage on a pair is injected in series with the gates.
.control
set wr_vecnames
set wr_singlescale
foreach code 16 32 63
  alterparam code = $code
  reset
  alter @v.xdut.vp1p[acmag] = 1
  alter @v.xdut.vp1n[acmag] = 1
  alter @v.xdut.vp2p[acmag] = 0
  alter @v.xdut.vp2n[acmag] = 0
  ac dec 40 1k 1g
  let loop = -(v(xdut.x1p) + v(xdut.x1n)) / (v(xdut.s1p) + v(xdut.s1n))
  let tre = real(loop)
  let tim = imag(loop)
  wrdata cm1_{$code}.txt tre tim
  alter @v.xdut.vp1p[acmag] = 0
  alter @v.xdut.vp1n[acmag] = 0
  alter @v.xdut.vp2p[acmag] = 1
  alter @v.xdut.vp2n[acmag] = 1
  ac dec 40 1k 1g
  let loop = -(v(outp) + v(outn)) / (v(xdut.s2p) + v(xdut.s2n))
  let tre = real(loop)
  let tim = imag(loop)
  wrdata cm2_{$code}.txt tre tim
end
.endc
.end
