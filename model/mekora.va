// Mekora: behavioural model of the current-mode CDTA-C biquad (Verilog-A, small signal)
//
// The biquad's state equations (doc/design.md, "Signs" and "Top level"):
//     s C1 v1 = iz1 = -Hn1 in1                     in1 = gm23 v2      (CDTA1: n1 <- CDTA2 x3)
//     s C2 v2 = iz2 = Hp2 ip2 - Hn2 in2            ip2 = iin + gm11 v1, in2 = gm22 v2
//     bp = gm21 v2 (CDTA2 x1),  lp = gm12 v1 (CDTA1 x2)
// with v = V(z) - zref and every element that the transistors add, each measured at the same corner by the
// `model` bench (meas/model.py, benches/model_cdta.sp):
//   - each input (n1, p2 = the pin in, n2) is a virtual ground at its rest level vg: r0 + s l0 in series with
//     r1 || s l1 (the holding loop's gain falls with frequency, so the input looks inductive), all in parallel
//     with cin (a fitted shape of the loop, not a drawn capacitance: it comes out at 1 to 2 pF). The current
//     into the pin reaches z as H(s) = a (1 + s tz) / (1 + s tp) times it (iz = Hp ip - Hn in).
//   - each z: rz and cz to its rest zref, plus two branches of a capacitance in series with a resistance
//     (cfa + rfa, cfb + rfb): z's admittance over 1 to 32 MHz, whose capacitance falls from about 320 to 170 fF
//     as the resistance behind part of it (the transconductor's input network) takes over. The shape is mid
//     code's; cz is a table of 16 (cz1_N, cz2_N), so that z's capacitance at each code's centre is the
//     bench's (it follows the transconductor's bias: about 35 fF more at code 0 than at code 8).
//   - C1 is one capacitor unit (c1 with its lead resistor rl1 in series), C2 four units in parallel (c2, rl2:
//     the four units' total capacitance and their leads in parallel).
//   - each x output: ix = gm(code) (1 + s tz) / ((1 + s tpa) (1 + s tpb)) (V(z) - zref): the path's excess
//     phase and the slight rise of |Gm| with frequency (2% from 5 to 20 MHz at mid code), with its output
//     conductance gx and capacitance cx about the level vx at which the bench held it. gm(code) is a table of
//     16 values per output, read from the pins d3..d0 (a bit is 1 above vdd / 2); each entry is set so that
//     |ix / v(z)| is the bench's at that code's own centre frequency.
// CDTA1's p (alone, no signal) and its spare x3 (parked on vdd) carry no signal and are left out.
//
// Not modelled: power-down and the wake-up (en is read by nothing; the model is always on), supply and bias
// currents (vdd is only the logic reference; iref is a resistor riref to vss, as the pin's diode at 10 uA),
// noise, large signal (compression, HD3, slew, the z swing limits), offsets and mismatch, the DC level shifts
// with the code (every rest level is the bench's at mid code), temperature and supply dependence (the
// parameters are one corner's: the bench writes them per corner), and the x outputs' response to their own
// level beyond gx.
//
// Continuous-time constructs only (ddt); the code is read with plain comparisons, for DC and AC use.
`include "disciplines.vams"

module mekora(in, lp, bp, iref, en, d0, d1, d2, d3, vdd, vss);
  inout in, lp, bp, iref, en, d0, d1, d2, d3, vdd, vss;
  electrical in, lp, bp, iref, en, d0, d1, d2, d3, vdd, vss;
  // internal nodes: the CDTAs' inputs n1, n2 and integrating nodes z1, z2; capacitor tops c1t, c2t;
  // the inputs' inner nodes *m, their currents i0_* (r0 and l0) and il_* (l1), copy states q_*; the midpoints
  // of z's R-C branches za*, zb*; the x paths' shaping states w*a, w*b
  electrical n1, n2, z1, z2, c1t, c2t, za1, zb1, za2, zb2;
  electrical n1m, inm, n2m, i0_n1, i0_p2, i0_n2, il_n1, il_p2, il_n2, q_n1, q_p2, q_n2;
  electrical w11a, w11b, w12a, w12b, w21a, w21b, w22a, w22b, w23a, w23b;

  // scale of the state nodes that carry a current (V = rs x I)
  parameter real rs = 1k from (0:inf);
  parameter real riref = 39k from (0:inf);

  // CDTA1's n (from CDTA2 x3): virtual ground
  parameter real vg_n1 = 0.27 from [0:inf);
  parameter real r0_n1 = 120 from (0:inf);
  parameter real l0_n1 = 0.4u from [0:inf);
  parameter real r1_n1 = 100 from (0:inf);
  parameter real l1_n1 = 1.4u from (0:inf);
  parameter real cin_n1 = 0 from [0:inf);
  parameter real a_n1 = 1 from (0:inf);
  parameter real tz_n1 = 0 from [0:inf);
  parameter real tp_n1 = 1n from [0:inf);
  // CDTA2's p: the pin in: virtual ground
  parameter real vg_p2 = 0.27 from [0:inf);
  parameter real r0_p2 = 120 from (0:inf);
  parameter real l0_p2 = 0.4u from [0:inf);
  parameter real r1_p2 = 100 from (0:inf);
  parameter real l1_p2 = 1.4u from (0:inf);
  parameter real cin_p2 = 0 from [0:inf);
  parameter real a_p2 = 1 from (0:inf);
  parameter real tz_p2 = 0 from [0:inf);
  parameter real tp_p2 = 1n from [0:inf);
  // CDTA2's n (its own x2): virtual ground
  parameter real vg_n2 = 0.27 from [0:inf);
  parameter real r0_n2 = 120 from (0:inf);
  parameter real l0_n2 = 0.4u from [0:inf);
  parameter real r1_n2 = 100 from (0:inf);
  parameter real l1_n2 = 1.4u from (0:inf);
  parameter real cin_n2 = 0 from [0:inf);
  parameter real a_n2 = 1 from (0:inf);
  parameter real tz_n2 = 0 from [0:inf);
  parameter real tp_n2 = 1n from [0:inf);
  // z1: rest, resistance, the two series R-C branches, capacitance at codes 0 to 15
  parameter real zref1 = 0.68 from [0:inf);
  parameter real rz1 = 300k from (0:inf);
  parameter real cz1_0 = 140f from [0:inf);
  parameter real cz1_1 = 140f from [0:inf);
  parameter real cz1_2 = 140f from [0:inf);
  parameter real cz1_3 = 140f from [0:inf);
  parameter real cz1_4 = 140f from [0:inf);
  parameter real cz1_5 = 140f from [0:inf);
  parameter real cz1_6 = 140f from [0:inf);
  parameter real cz1_7 = 140f from [0:inf);
  parameter real cz1_8 = 140f from [0:inf);
  parameter real cz1_9 = 140f from [0:inf);
  parameter real cz1_10 = 140f from [0:inf);
  parameter real cz1_11 = 140f from [0:inf);
  parameter real cz1_12 = 140f from [0:inf);
  parameter real cz1_13 = 140f from [0:inf);
  parameter real cz1_14 = 140f from [0:inf);
  parameter real cz1_15 = 140f from [0:inf);
  parameter real rfa1 = 90k from (0:inf);
  parameter real cfa1 = 50f from [0:inf);
  parameter real rfb1 = 280k from (0:inf);
  parameter real cfb1 = 140f from [0:inf);
  // z2: rest, resistance, the two series R-C branches, capacitance at codes 0 to 15
  parameter real zref2 = 0.68 from [0:inf);
  parameter real rz2 = 300k from (0:inf);
  parameter real cz2_0 = 140f from [0:inf);
  parameter real cz2_1 = 140f from [0:inf);
  parameter real cz2_2 = 140f from [0:inf);
  parameter real cz2_3 = 140f from [0:inf);
  parameter real cz2_4 = 140f from [0:inf);
  parameter real cz2_5 = 140f from [0:inf);
  parameter real cz2_6 = 140f from [0:inf);
  parameter real cz2_7 = 140f from [0:inf);
  parameter real cz2_8 = 140f from [0:inf);
  parameter real cz2_9 = 140f from [0:inf);
  parameter real cz2_10 = 140f from [0:inf);
  parameter real cz2_11 = 140f from [0:inf);
  parameter real cz2_12 = 140f from [0:inf);
  parameter real cz2_13 = 140f from [0:inf);
  parameter real cz2_14 = 140f from [0:inf);
  parameter real cz2_15 = 140f from [0:inf);
  parameter real rfa2 = 90k from (0:inf);
  parameter real cfa2 = 50f from [0:inf);
  parameter real rfb2 = 280k from (0:inf);
  parameter real cfb2 = 140f from [0:inf);
  // C1 (one unit) and C2 (four units), each with its lead
  parameter real c1 = 0.94p from (0:inf);
  parameter real rl1 = 1.45k from [0:inf);
  parameter real c2 = 3.77p from (0:inf);
  parameter real rl2 = 364 from [0:inf);
  // CDTA1 x1 -> in (the DC return; CDTA2's p): shape, output admittance about vx, Gm at codes 0 to 15
  parameter real tz11 = 0 from [0:inf);
  parameter real tpa11 = 0 from [0:inf);
  parameter real tpb11 = 0 from [0:inf);
  parameter real gx11 = 5u from [0:inf);
  parameter real cx11 = 0 from [0:inf);
  parameter real vx11 = 0.27 from [0:inf);
  parameter real g11_0 = 6.1e-05 from [0:inf);
  parameter real g11_1 = 7.625e-05 from [0:inf);
  parameter real g11_2 = 9.15e-05 from [0:inf);
  parameter real g11_3 = 0.0001068 from [0:inf);
  parameter real g11_4 = 0.000122 from [0:inf);
  parameter real g11_5 = 0.0001373 from [0:inf);
  parameter real g11_6 = 0.0001525 from [0:inf);
  parameter real g11_7 = 0.0001678 from [0:inf);
  parameter real g11_8 = 0.000183 from [0:inf);
  parameter real g11_9 = 0.0001982 from [0:inf);
  parameter real g11_10 = 0.0002135 from [0:inf);
  parameter real g11_11 = 0.0002288 from [0:inf);
  parameter real g11_12 = 0.000244 from [0:inf);
  parameter real g11_13 = 0.0002592 from [0:inf);
  parameter real g11_14 = 0.0002745 from [0:inf);
  parameter real g11_15 = 0.0002898 from [0:inf);
  // CDTA1 x2 -> lp: shape, output admittance about vx, Gm at codes 0 to 15
  parameter real tz12 = 0 from [0:inf);
  parameter real tpa12 = 0 from [0:inf);
  parameter real tpb12 = 0 from [0:inf);
  parameter real gx12 = 5u from [0:inf);
  parameter real cx12 = 0 from [0:inf);
  parameter real vx12 = 0.6 from [0:inf);
  parameter real g12_0 = 6.2e-05 from [0:inf);
  parameter real g12_1 = 7.75e-05 from [0:inf);
  parameter real g12_2 = 9.3e-05 from [0:inf);
  parameter real g12_3 = 0.0001085 from [0:inf);
  parameter real g12_4 = 0.000124 from [0:inf);
  parameter real g12_5 = 0.0001395 from [0:inf);
  parameter real g12_6 = 0.000155 from [0:inf);
  parameter real g12_7 = 0.0001705 from [0:inf);
  parameter real g12_8 = 0.000186 from [0:inf);
  parameter real g12_9 = 0.0002015 from [0:inf);
  parameter real g12_10 = 0.000217 from [0:inf);
  parameter real g12_11 = 0.0002325 from [0:inf);
  parameter real g12_12 = 0.000248 from [0:inf);
  parameter real g12_13 = 0.0002635 from [0:inf);
  parameter real g12_14 = 0.000279 from [0:inf);
  parameter real g12_15 = 0.0002945 from [0:inf);
  // CDTA2 x1 -> bp: shape, output admittance about vx, Gm at codes 0 to 15
  parameter real tz21 = 0 from [0:inf);
  parameter real tpa21 = 0 from [0:inf);
  parameter real tpb21 = 0 from [0:inf);
  parameter real gx21 = 5u from [0:inf);
  parameter real cx21 = 0 from [0:inf);
  parameter real vx21 = 0.6 from [0:inf);
  parameter real g21_0 = 6.2e-05 from [0:inf);
  parameter real g21_1 = 7.75e-05 from [0:inf);
  parameter real g21_2 = 9.3e-05 from [0:inf);
  parameter real g21_3 = 0.0001085 from [0:inf);
  parameter real g21_4 = 0.000124 from [0:inf);
  parameter real g21_5 = 0.0001395 from [0:inf);
  parameter real g21_6 = 0.000155 from [0:inf);
  parameter real g21_7 = 0.0001705 from [0:inf);
  parameter real g21_8 = 0.000186 from [0:inf);
  parameter real g21_9 = 0.0002015 from [0:inf);
  parameter real g21_10 = 0.000217 from [0:inf);
  parameter real g21_11 = 0.0002325 from [0:inf);
  parameter real g21_12 = 0.000248 from [0:inf);
  parameter real g21_13 = 0.0002635 from [0:inf);
  parameter real g21_14 = 0.000279 from [0:inf);
  parameter real g21_15 = 0.0002945 from [0:inf);
  // CDTA2 x2 -> n2 (damping): shape, output admittance about vx, Gm at codes 0 to 15
  parameter real tz22 = 0 from [0:inf);
  parameter real tpa22 = 0 from [0:inf);
  parameter real tpb22 = 0 from [0:inf);
  parameter real gx22 = 5u from [0:inf);
  parameter real cx22 = 0 from [0:inf);
  parameter real vx22 = 0.27 from [0:inf);
  parameter real g22_0 = 6.1e-05 from [0:inf);
  parameter real g22_1 = 7.625e-05 from [0:inf);
  parameter real g22_2 = 9.15e-05 from [0:inf);
  parameter real g22_3 = 0.0001068 from [0:inf);
  parameter real g22_4 = 0.000122 from [0:inf);
  parameter real g22_5 = 0.0001373 from [0:inf);
  parameter real g22_6 = 0.0001525 from [0:inf);
  parameter real g22_7 = 0.0001678 from [0:inf);
  parameter real g22_8 = 0.000183 from [0:inf);
  parameter real g22_9 = 0.0001982 from [0:inf);
  parameter real g22_10 = 0.0002135 from [0:inf);
  parameter real g22_11 = 0.0002288 from [0:inf);
  parameter real g22_12 = 0.000244 from [0:inf);
  parameter real g22_13 = 0.0002592 from [0:inf);
  parameter real g22_14 = 0.0002745 from [0:inf);
  parameter real g22_15 = 0.0002898 from [0:inf);
  // CDTA2 x3 -> n1: shape, output admittance about vx, Gm at codes 0 to 15
  parameter real tz23 = 0 from [0:inf);
  parameter real tpa23 = 0 from [0:inf);
  parameter real tpb23 = 0 from [0:inf);
  parameter real gx23 = 5u from [0:inf);
  parameter real cx23 = 0 from [0:inf);
  parameter real vx23 = 0.27 from [0:inf);
  parameter real g23_0 = 6.1e-05 from [0:inf);
  parameter real g23_1 = 7.625e-05 from [0:inf);
  parameter real g23_2 = 9.15e-05 from [0:inf);
  parameter real g23_3 = 0.0001068 from [0:inf);
  parameter real g23_4 = 0.000122 from [0:inf);
  parameter real g23_5 = 0.0001373 from [0:inf);
  parameter real g23_6 = 0.0001525 from [0:inf);
  parameter real g23_7 = 0.0001678 from [0:inf);
  parameter real g23_8 = 0.000183 from [0:inf);
  parameter real g23_9 = 0.0001982 from [0:inf);
  parameter real g23_10 = 0.0002135 from [0:inf);
  parameter real g23_11 = 0.0002288 from [0:inf);
  parameter real g23_12 = 0.000244 from [0:inf);
  parameter real g23_13 = 0.0002592 from [0:inf);
  parameter real g23_14 = 0.0002745 from [0:inf);
  parameter real g23_15 = 0.0002898 from [0:inf);

  integer code;
  real gm11, gm12, gm21, gm22, gm23, czc1, czc2;
  real ip_n1, ip_p2, ip_n2, iz1, iz2;

  analog begin
    // the tuning code from the pins d3..d0, CMOS levels
    code = 0;
    if (V(d0, vss) > 0.5 * V(vdd, vss)) code = code + 1;
    if (V(d1, vss) > 0.5 * V(vdd, vss)) code = code + 2;
    if (V(d2, vss) > 0.5 * V(vdd, vss)) code = code + 4;
    if (V(d3, vss) > 0.5 * V(vdd, vss)) code = code + 8;
    case (code)
      0: begin gm11 = g11_0; gm12 = g12_0; gm21 = g21_0; gm22 = g22_0; gm23 = g23_0;
         czc1 = cz1_0; czc2 = cz2_0; end
      1: begin gm11 = g11_1; gm12 = g12_1; gm21 = g21_1; gm22 = g22_1; gm23 = g23_1;
         czc1 = cz1_1; czc2 = cz2_1; end
      2: begin gm11 = g11_2; gm12 = g12_2; gm21 = g21_2; gm22 = g22_2; gm23 = g23_2;
         czc1 = cz1_2; czc2 = cz2_2; end
      3: begin gm11 = g11_3; gm12 = g12_3; gm21 = g21_3; gm22 = g22_3; gm23 = g23_3;
         czc1 = cz1_3; czc2 = cz2_3; end
      4: begin gm11 = g11_4; gm12 = g12_4; gm21 = g21_4; gm22 = g22_4; gm23 = g23_4;
         czc1 = cz1_4; czc2 = cz2_4; end
      5: begin gm11 = g11_5; gm12 = g12_5; gm21 = g21_5; gm22 = g22_5; gm23 = g23_5;
         czc1 = cz1_5; czc2 = cz2_5; end
      6: begin gm11 = g11_6; gm12 = g12_6; gm21 = g21_6; gm22 = g22_6; gm23 = g23_6;
         czc1 = cz1_6; czc2 = cz2_6; end
      7: begin gm11 = g11_7; gm12 = g12_7; gm21 = g21_7; gm22 = g22_7; gm23 = g23_7;
         czc1 = cz1_7; czc2 = cz2_7; end
      8: begin gm11 = g11_8; gm12 = g12_8; gm21 = g21_8; gm22 = g22_8; gm23 = g23_8;
         czc1 = cz1_8; czc2 = cz2_8; end
      9: begin gm11 = g11_9; gm12 = g12_9; gm21 = g21_9; gm22 = g22_9; gm23 = g23_9;
         czc1 = cz1_9; czc2 = cz2_9; end
      10: begin gm11 = g11_10; gm12 = g12_10; gm21 = g21_10; gm22 = g22_10; gm23 = g23_10;
         czc1 = cz1_10; czc2 = cz2_10; end
      11: begin gm11 = g11_11; gm12 = g12_11; gm21 = g21_11; gm22 = g22_11; gm23 = g23_11;
         czc1 = cz1_11; czc2 = cz2_11; end
      12: begin gm11 = g11_12; gm12 = g12_12; gm21 = g21_12; gm22 = g22_12; gm23 = g23_12;
         czc1 = cz1_12; czc2 = cz2_12; end
      13: begin gm11 = g11_13; gm12 = g12_13; gm21 = g21_13; gm22 = g22_13; gm23 = g23_13;
         czc1 = cz1_13; czc2 = cz2_13; end
      14: begin gm11 = g11_14; gm12 = g12_14; gm21 = g21_14; gm22 = g22_14; gm23 = g23_14;
         czc1 = cz1_14; czc2 = cz2_14; end
      15: begin gm11 = g11_15; gm12 = g12_15; gm21 = g21_15; gm22 = g22_15; gm23 = g23_15;
         czc1 = cz1_15; czc2 = cz2_15; end
      default: begin gm11 = g11_8; gm12 = g12_8; gm21 = g21_8; gm22 = g22_8; gm23 = g23_8;
         czc1 = cz1_8; czc2 = cz2_8; end
    endcase

    // the reference pin: a resistor to vss in place of its diode; en, d0..d3 draw nothing
    I(iref, vss) <+ V(iref, vss) / riref;

    // input n1 (node n1): v - vg = (r0 + s l0) i0 + (r1 || s l1) i0, cin to vss; ip = i0 + the cin current
    I(n1, n1m) <+ V(i0_n1) / rs;
    I(i0_n1) <+ (r0_n1 * V(i0_n1) + ddt(l0_n1 * V(i0_n1))) / rs - V(n1, n1m);   // r0 i0 + l0 di0/dt
    I(n1m, vss) <+ (V(n1m, vss) - vg_n1) / r1_n1 + V(il_n1) / rs;
    I(il_n1) <+ ddt(l1_n1 / rs * V(il_n1)) - (V(n1m, vss) - vg_n1);       // l1 dil/dt = v
    I(n1, vss) <+ ddt(cin_n1 * V(n1, vss));
    ip_n1 = V(i0_n1) / rs + ddt(cin_n1 * V(n1, vss));
    // its copy to z: q + tp dq/dt = rs ip, the copy a (q + tz dq/dt) / rs
    I(q_n1) <+ (V(q_n1) + ddt(tp_n1 * V(q_n1))) / rs - ip_n1;

    // input p2 (node in): v - vg = (r0 + s l0) i0 + (r1 || s l1) i0, cin to vss; ip = i0 + the cin current
    I(in, inm) <+ V(i0_p2) / rs;
    I(i0_p2) <+ (r0_p2 * V(i0_p2) + ddt(l0_p2 * V(i0_p2))) / rs - V(in, inm);   // r0 i0 + l0 di0/dt
    I(inm, vss) <+ (V(inm, vss) - vg_p2) / r1_p2 + V(il_p2) / rs;
    I(il_p2) <+ ddt(l1_p2 / rs * V(il_p2)) - (V(inm, vss) - vg_p2);       // l1 dil/dt = v
    I(in, vss) <+ ddt(cin_p2 * V(in, vss));
    ip_p2 = V(i0_p2) / rs + ddt(cin_p2 * V(in, vss));
    // its copy to z: q + tp dq/dt = rs ip, the copy a (q + tz dq/dt) / rs
    I(q_p2) <+ (V(q_p2) + ddt(tp_p2 * V(q_p2))) / rs - ip_p2;

    // input n2 (node n2): v - vg = (r0 + s l0) i0 + (r1 || s l1) i0, cin to vss; ip = i0 + the cin current
    I(n2, n2m) <+ V(i0_n2) / rs;
    I(i0_n2) <+ (r0_n2 * V(i0_n2) + ddt(l0_n2 * V(i0_n2))) / rs - V(n2, n2m);   // r0 i0 + l0 di0/dt
    I(n2m, vss) <+ (V(n2m, vss) - vg_n2) / r1_n2 + V(il_n2) / rs;
    I(il_n2) <+ ddt(l1_n2 / rs * V(il_n2)) - (V(n2m, vss) - vg_n2);       // l1 dil/dt = v
    I(n2, vss) <+ ddt(cin_n2 * V(n2, vss));
    ip_n2 = V(i0_n2) / rs + ddt(cin_n2 * V(n2, vss));
    // its copy to z: q + tp dq/dt = rs ip, the copy a (q + tz dq/dt) / rs
    I(q_n2) <+ (V(q_n2) + ddt(tp_n2 * V(q_n2))) / rs - ip_n2;

    // z1: iz1 = -Hn1 in1 (CDTA1's p carries no signal), out of the CDTA into the node
    iz1 = -a_n1 * (V(q_n1) + ddt(tz_n1 * V(q_n1))) / rs;
    I(z1, vss) <+ -iz1 + (V(z1, vss) - zref1) / rz1 + ddt(czc1 * V(z1, vss));
    I(z1, za1) <+ V(z1, za1) / rfa1;
    I(za1, vss) <+ ddt(cfa1 * V(za1, vss));
    I(z1, zb1) <+ V(z1, zb1) / rfb1;
    I(zb1, vss) <+ ddt(cfb1 * V(zb1, vss));
    I(z1, c1t) <+ V(z1, c1t) / rl1;
    I(c1t, vss) <+ ddt(c1 * V(c1t, vss));

    // z2: iz2 = Hp2 ip2 - Hn2 in2
    iz2 = a_p2 * (V(q_p2) + ddt(tz_p2 * V(q_p2))) / rs - a_n2 * (V(q_n2) + ddt(tz_n2 * V(q_n2))) / rs;
    I(z2, vss) <+ -iz2 + (V(z2, vss) - zref2) / rz2 + ddt(czc2 * V(z2, vss));
    I(z2, za2) <+ V(z2, za2) / rfa2;
    I(za2, vss) <+ ddt(cfa2 * V(za2, vss));
    I(z2, zb2) <+ V(z2, zb2) / rfb2;
    I(zb2, vss) <+ ddt(cfb2 * V(zb2, vss));
    I(z2, c2t) <+ V(z2, c2t) / rl2;
    I(c2t, vss) <+ ddt(c2 * V(c2t, vss));

    // x paths: (1 + s tpa) wa = V(z) - zref, (1 + s tpb) wb = (1 + s tz) wa
    I(w11a) <+ V(w11a) + ddt(tpa11 * V(w11a)) - (V(z1, vss) - zref1);
    I(w11b) <+ V(w11b) + ddt(tpb11 * V(w11b)) - (V(w11a) + ddt(tz11 * V(w11a)));
    I(w12a) <+ V(w12a) + ddt(tpa12 * V(w12a)) - (V(z1, vss) - zref1);
    I(w12b) <+ V(w12b) + ddt(tpb12 * V(w12b)) - (V(w12a) + ddt(tz12 * V(w12a)));
    I(w21a) <+ V(w21a) + ddt(tpa21 * V(w21a)) - (V(z2, vss) - zref2);
    I(w21b) <+ V(w21b) + ddt(tpb21 * V(w21b)) - (V(w21a) + ddt(tz21 * V(w21a)));
    I(w22a) <+ V(w22a) + ddt(tpa22 * V(w22a)) - (V(z2, vss) - zref2);
    I(w22b) <+ V(w22b) + ddt(tpb22 * V(w22b)) - (V(w22a) + ddt(tz22 * V(w22a)));
    I(w23a) <+ V(w23a) + ddt(tpa23 * V(w23a)) - (V(z2, vss) - zref2);
    I(w23b) <+ V(w23b) + ddt(tpb23 * V(w23b)) - (V(w23a) + ddt(tz23 * V(w23a)));

    // x outputs: ix = gm wb flows out of the pin; gx and cx about vx
    I(in, vss) <+ -gm11 * V(w11b) + gx11 * (V(in, vss) - vx11) + ddt(cx11 * V(in, vss));
    I(lp, vss) <+ -gm12 * V(w12b) + gx12 * (V(lp, vss) - vx12) + ddt(cx12 * V(lp, vss));
    I(bp, vss) <+ -gm21 * V(w21b) + gx21 * (V(bp, vss) - vx21) + ddt(cx21 * V(bp, vss));
    I(n2, vss) <+ -gm22 * V(w22b) + gx22 * (V(n2, vss) - vx22) + ddt(cx22 * V(n2, vss));
    I(n1, vss) <+ -gm23 * V(w23b) + gx23 * (V(n1, vss) - vx23) + ddt(cx23 * V(n1, vss));
  end
endmodule
