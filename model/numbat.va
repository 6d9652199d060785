// Numbat-Tune behavioural model: the Tow-Thomas gm-C biquad with its M-2M tuning current
`include "disciplines.vams"
`include "constants.vams"

// Share of the divider ratio that goes with code k, between 0 and 1 for bits between the rails.
`define BIT(k, i, b) (((k) / (i)) % 2 ? (b) : 1 - (b))
`define CODE(k, r) + (r) * `BIT(k, 32, b5) * `BIT(k, 16, b4) * `BIT(k, 8, b3) * `BIT(k, 4, b2) * `BIT(k, 2, b1) * `BIT(k, 1, b0)

// One transconductor as nt_ota is wired (INP, INN, OUTP, OUTN): its pair's differential current less the
// drain charge's answer to the gates, half into each output, and go on each side.
`define GM_CELL(a, b, p, q) I(p, q) <+ go / 2 * V(p, q) - (pair(V(a, b), gm, tail) - ddt(ctrans * V(a, b))) / 2

module numbat(VDD, VSS, EN, IREF, D5, D4, D3, D2, D1, D0, INP, INN, OUTP, OUTN, VCM, TUNE, OSC);
inout VDD, VSS, EN, IREF, D5, D4, D3, D2, D1, D0, INP, INN, OUTP, OUTN, VCM, TUNE, OSC;
electrical VDD, VSS, EN, IREF, D5, D4, D3, D2, D1, D0, INP, INN, OUTP, OUTN, VCM, TUNE, OSC;
electrical X1P, X1N;

// transconductor: EKV interpolation of gm/ID, and go over gm as a quadratic in the inversion coefficient
parameter real n = 1.2 from (0:inf);
parameter real ispec = 1e-6 from (0:inf);
parameter real go_ratio = 0.027 from (0:inf);
parameter real go_ratio_slope = 0;
parameter real go_ratio_curve = 0;

// bias: tail current over ITUNE in nt_bias's mirror, and the ITUNE below which nt_bias waits as in sleep
parameter real mirror = 1.3 from (0:inf);
parameter real mirror_slope = 0;
parameter real itune_min = 0 from [0:inf);

// Node capacitance, each side to VSS, is a fixed part and the input-pair gates on the node, whose share
// of Cox W L follows the inversion level. The drain charge of a pair answers its gate through cdg.
parameter real c1 = 6e-12 from (0:inf);
parameter real c1_gate = 0.8e-12 from [0:inf);
parameter real c2 = 2.6e-12 from (0:inf);
parameter real c2_gate = 1.3e-12 from [0:inf);
parameter real cdg = 0.25e-12 from [0:inf);

// The load on each output is outside the model. w0_hz, fosc_hz and the amplitude control take it as cload, the
// pin table's 0.5 pF.
parameter real cload = 0.5e-12 from [0:inf);

// pins: IREF is a resistor to VSS, about one unit's VGS at 5 uA
parameter real riref = 100e3 from (0:inf);
parameter real vcm = 0.75;
parameter real rvcm = 1e3 from (0:inf);
parameter real gcm = 1e-4 from (0:inf);
parameter real gleak = 1e-12 from [0:inf);
parameter real vlogic = 0.02 from (0:inf);
parameter real rosc = 1e3 from (0:inf);

// Tune mode: the differential swing at the outputs that the amplitude control holds, the negative conductance
// beyond the sustaining one at zero swing, the kick's charge, and the capacitance that the tune-mode parts add
// to each side of X1 and of the outputs.
parameter real osc_vpp = 35e-3 from (0:inf);
parameter real osc_excess = 0.25 from (0:inf);
parameter real osc_kick = 20e-15 from [0:inf);
parameter real c1_tune = 0;
parameter real c2_tune = 0;

// ITUNE over IREF at each code; the defaults are the ideal ladder
parameter real ratio0 = 0.0 / 64 from [0:inf);
parameter real ratio1 = 1.0 / 64 from [0:inf);
parameter real ratio2 = 2.0 / 64 from [0:inf);
parameter real ratio3 = 3.0 / 64 from [0:inf);
parameter real ratio4 = 4.0 / 64 from [0:inf);
parameter real ratio5 = 5.0 / 64 from [0:inf);
parameter real ratio6 = 6.0 / 64 from [0:inf);
parameter real ratio7 = 7.0 / 64 from [0:inf);
parameter real ratio8 = 8.0 / 64 from [0:inf);
parameter real ratio9 = 9.0 / 64 from [0:inf);
parameter real ratio10 = 10.0 / 64 from [0:inf);
parameter real ratio11 = 11.0 / 64 from [0:inf);
parameter real ratio12 = 12.0 / 64 from [0:inf);
parameter real ratio13 = 13.0 / 64 from [0:inf);
parameter real ratio14 = 14.0 / 64 from [0:inf);
parameter real ratio15 = 15.0 / 64 from [0:inf);
parameter real ratio16 = 16.0 / 64 from [0:inf);
parameter real ratio17 = 17.0 / 64 from [0:inf);
parameter real ratio18 = 18.0 / 64 from [0:inf);
parameter real ratio19 = 19.0 / 64 from [0:inf);
parameter real ratio20 = 20.0 / 64 from [0:inf);
parameter real ratio21 = 21.0 / 64 from [0:inf);
parameter real ratio22 = 22.0 / 64 from [0:inf);
parameter real ratio23 = 23.0 / 64 from [0:inf);
parameter real ratio24 = 24.0 / 64 from [0:inf);
parameter real ratio25 = 25.0 / 64 from [0:inf);
parameter real ratio26 = 26.0 / 64 from [0:inf);
parameter real ratio27 = 27.0 / 64 from [0:inf);
parameter real ratio28 = 28.0 / 64 from [0:inf);
parameter real ratio29 = 29.0 / 64 from [0:inf);
parameter real ratio30 = 30.0 / 64 from [0:inf);
parameter real ratio31 = 31.0 / 64 from [0:inf);
parameter real ratio32 = 32.0 / 64 from [0:inf);
parameter real ratio33 = 33.0 / 64 from [0:inf);
parameter real ratio34 = 34.0 / 64 from [0:inf);
parameter real ratio35 = 35.0 / 64 from [0:inf);
parameter real ratio36 = 36.0 / 64 from [0:inf);
parameter real ratio37 = 37.0 / 64 from [0:inf);
parameter real ratio38 = 38.0 / 64 from [0:inf);
parameter real ratio39 = 39.0 / 64 from [0:inf);
parameter real ratio40 = 40.0 / 64 from [0:inf);
parameter real ratio41 = 41.0 / 64 from [0:inf);
parameter real ratio42 = 42.0 / 64 from [0:inf);
parameter real ratio43 = 43.0 / 64 from [0:inf);
parameter real ratio44 = 44.0 / 64 from [0:inf);
parameter real ratio45 = 45.0 / 64 from [0:inf);
parameter real ratio46 = 46.0 / 64 from [0:inf);
parameter real ratio47 = 47.0 / 64 from [0:inf);
parameter real ratio48 = 48.0 / 64 from [0:inf);
parameter real ratio49 = 49.0 / 64 from [0:inf);
parameter real ratio50 = 50.0 / 64 from [0:inf);
parameter real ratio51 = 51.0 / 64 from [0:inf);
parameter real ratio52 = 52.0 / 64 from [0:inf);
parameter real ratio53 = 53.0 / 64 from [0:inf);
parameter real ratio54 = 54.0 / 64 from [0:inf);
parameter real ratio55 = 55.0 / 64 from [0:inf);
parameter real ratio56 = 56.0 / 64 from [0:inf);
parameter real ratio57 = 57.0 / 64 from [0:inf);
parameter real ratio58 = 58.0 / 64 from [0:inf);
parameter real ratio59 = 59.0 / 64 from [0:inf);
parameter real ratio60 = 60.0 / 64 from [0:inf);
parameter real ratio61 = 61.0 / 64 from [0:inf);
parameter real ratio62 = 62.0 / 64 from [0:inf);
parameter real ratio63 = 63.0 / 64 from [0:inf);

real b5, b4, b3, b2, b1, b0, enable, tune, running, tuning;
real iref, ratio, ut, id, ic, qs, cx, cy, ctrans;
real cx_tune, cy_tune, gkeep, gsustain, level, gneg, wosc, xpeak;
(* desc = "tuning current", units = "A" *) real itune;
(* desc = "tail current of each transconductor", units = "A" *) real tail;
(* desc = "gm of one input transistor", units = "S" *) real gm;
(* desc = "output conductance of one transconductor, each side", units = "S" *) real go;
(* desc = "natural frequency", units = "Hz" *) real w0_hz;
(* desc = "tune-mode frequency", units = "Hz" *) real fosc_hz;

analog function real smooth_step;
  input x, width;
  real x, width;
  smooth_step = 0.5 * (1 + tanh(x / width));
endfunction

// Differential current of a pair, I1 - I2, for a given gm at zero input.
analog function real pair;
  input vd, g, i;
  real vd, g, i;
  pair = i * tanh(g * vd / i);
endfunction

analog begin
  // code, enable and tune
  b5 = smooth_step(V(D5, VSS) - V(VDD, VSS) / 2, vlogic);
  b4 = smooth_step(V(D4, VSS) - V(VDD, VSS) / 2, vlogic);
  b3 = smooth_step(V(D3, VSS) - V(VDD, VSS) / 2, vlogic);
  b2 = smooth_step(V(D2, VSS) - V(VDD, VSS) / 2, vlogic);
  b1 = smooth_step(V(D1, VSS) - V(VDD, VSS) / 2, vlogic);
  b0 = smooth_step(V(D0, VSS) - V(VDD, VSS) / 2, vlogic);
  enable = smooth_step(V(EN, VSS) - V(VDD, VSS) / 2, vlogic);
  tune = smooth_step(V(TUNE, VSS) - V(VDD, VSS) / 2, vlogic);

  // divider
  ratio = 0
    `CODE(0, ratio0)
    `CODE(1, ratio1)
    `CODE(2, ratio2)
    `CODE(3, ratio3)
    `CODE(4, ratio4)
    `CODE(5, ratio5)
    `CODE(6, ratio6)
    `CODE(7, ratio7)
    `CODE(8, ratio8)
    `CODE(9, ratio9)
    `CODE(10, ratio10)
    `CODE(11, ratio11)
    `CODE(12, ratio12)
    `CODE(13, ratio13)
    `CODE(14, ratio14)
    `CODE(15, ratio15)
    `CODE(16, ratio16)
    `CODE(17, ratio17)
    `CODE(18, ratio18)
    `CODE(19, ratio19)
    `CODE(20, ratio20)
    `CODE(21, ratio21)
    `CODE(22, ratio22)
    `CODE(23, ratio23)
    `CODE(24, ratio24)
    `CODE(25, ratio25)
    `CODE(26, ratio26)
    `CODE(27, ratio27)
    `CODE(28, ratio28)
    `CODE(29, ratio29)
    `CODE(30, ratio30)
    `CODE(31, ratio31)
    `CODE(32, ratio32)
    `CODE(33, ratio33)
    `CODE(34, ratio34)
    `CODE(35, ratio35)
    `CODE(36, ratio36)
    `CODE(37, ratio37)
    `CODE(38, ratio38)
    `CODE(39, ratio39)
    `CODE(40, ratio40)
    `CODE(41, ratio41)
    `CODE(42, ratio42)
    `CODE(43, ratio43)
    `CODE(44, ratio44)
    `CODE(45, ratio45)
    `CODE(46, ratio46)
    `CODE(47, ratio47)
    `CODE(48, ratio48)
    `CODE(49, ratio49)
    `CODE(50, ratio50)
    `CODE(51, ratio51)
    `CODE(52, ratio52)
    `CODE(53, ratio53)
    `CODE(54, ratio54)
    `CODE(55, ratio55)
    `CODE(56, ratio56)
    `CODE(57, ratio57)
    `CODE(58, ratio58)
    `CODE(59, ratio59)
    `CODE(60, ratio60)
    `CODE(61, ratio61)
    `CODE(62, ratio62)
    `CODE(63, ratio63);

  // bias: mirror is the tail's ratio to ITUNE at 1 uA, and the floor keeps pair() defined while the tails are off
  I(IREF, VSS) <+ V(IREF, VSS) / riref;
  iref = max(V(IREF, VSS) / riref, 0);
  itune = enable * ratio * iref;
  running = smooth_step(itune - itune_min, 0.01 * itune_min + 1e-12);
  tail = running * mirror * itune * pow(itune / 1e-6 + 1e-9, mirror_slope) + 1e-18;

  // one pair at ID = tail / 2
  ut = $vt;
  id = tail / 2;
  ic = id / ispec;
  qs = (sqrt(1 + 4 * ic) - 1) / 2;
  gm = id / (n * ut) * 2 / (1 + sqrt(1 + 4 * ic));
  go = gm * (go_ratio + go_ratio_slope * ic + go_ratio_curve * ic * ic);
  ctrans = cdg * qs / (1 + qs);

  // gm4 drives its own inputs, so its cdg term takes ctrans off the output nodes; cy gives it back, which
  // keeps c2 and c2_gate the node's whole capacitance.
  cx = c1 + c1_gate * qs * (2 * qs + 3) / (3 * (qs + 1) * (qs + 1));
  cy = c2 + c2_gate * qs * (2 * qs + 3) / (3 * (qs + 1) * (qs + 1)) + ctrans;

  // Each node carries two outputs, so 2 go per side.
  w0_hz = sqrt(2 * go * (gm + 2 * go) + gm * gm)
          / (`M_TWO_PI * sqrt(cx * (cy - ctrans + cload) + ctrans * ctrans));

  // Tune mode. In the half circuit the outputs keep gkeep of damping, which just balances X1's go and the
  // undamping of the drain charge, and a negative conductance cancels the rest. Its excess is trimmed by the
  // energy stored on both nodes, which stays constant over a cycle of a sine, so the control needs no rectifier
  // and leaves the waveform clean.
  tuning = tune * running;
  cx_tune = cx + c1_tune;
  cy_tune = cy - ctrans + c2_tune + cload;
  gkeep = 2 * (gm * ctrans - go * cy_tune) / cx_tune;
  gsustain = gm + 2 * go - gkeep;
  level = (cx_tune * V(X1P, X1N) * V(X1P, X1N) + cy_tune * V(OUTP, OUTN) * V(OUTP, OUTN))
          / (cy_tune * osc_vpp * osc_vpp / 4);
  gneg = tuning * gsustain * (1 + osc_excess * (1 - level));

  // Tune-mode frequency. gm2 and gm3 compress at the set swing by the describing function of tanh, 1 - x^2 / 4
  // for a peak x in units of the pair's linear range, and X1 swings less than the outputs by wosc cy / gm.
  wosc = sqrt((2 * go * gkeep + gm * gm) / (cx_tune * cy_tune + ctrans * ctrans));
  xpeak = gm * osc_vpp / (2 * tail);
  fosc_hz = wosc / `M_TWO_PI * sqrt((1 - xpeak * xpeak / 4) * (1 - pow(xpeak * wosc * cy_tune / gm, 2) / 4));

  // Tow-Thomas biquad
  `GM_CELL(INP, INN, X1P, X1N);
  `GM_CELL(OUTN, OUTP, X1P, X1N);
  `GM_CELL(X1P, X1N, OUTP, OUTN);
  `GM_CELL(OUTN, OUTP, OUTP, OUTN);
  I(OUTP, OUTN) <+ -gneg / 2 * V(OUTP, OUTN);

  // While the tails are off only a leak holds the differential operating point.
  I(X1P, X1N) <+ gleak * V(X1P, X1N);
  I(OUTP, OUTN) <+ gleak * V(OUTP, OUTN);

  I(X1P, VSS) <+ ddt((cx + tuning * c1_tune) * V(X1P, VSS));
  I(X1N, VSS) <+ ddt((cx + tuning * c1_tune) * V(X1N, VSS));
  I(OUTP, VSS) <+ ddt((cy + tuning * c2_tune) * V(OUTP, VSS));
  I(OUTN, VSS) <+ ddt((cy + tuning * c2_tune) * V(OUTN, VSS));

  // The model sits still at its operating point, as the netlist does, so tune mode starts with a kick of
  // charge into X1.
  I(X1N, X1P) <+ osc_kick * ddt(tuning);

  // common mode held at VCM, which a source with rvcm drives
  I(X1P, VSS) <+ gcm * ((V(X1P, VSS) + V(X1N, VSS)) / 2 - V(VCM, VSS));
  I(X1N, VSS) <+ gcm * ((V(X1P, VSS) + V(X1N, VSS)) / 2 - V(VCM, VSS));
  I(OUTP, VSS) <+ gcm * ((V(OUTP, VSS) + V(OUTN, VSS)) / 2 - V(VCM, VSS));
  I(OUTN, VSS) <+ gcm * ((V(OUTP, VSS) + V(OUTN, VSS)) / 2 - V(VCM, VSS));
  I(VCM, VSS) <+ (V(VCM, VSS) - running * vcm - (1 - running) * V(VDD, VSS)) / rvcm;

  // OSC follows OUTP - OUTN at CMOS level in tune mode and stays low otherwise
  I(OSC, VSS) <+ (V(OSC, VSS) - tuning * V(VDD, VSS) * smooth_step(V(OUTP, OUTN), osc_vpp / 20)) / rosc;
end
endmodule
