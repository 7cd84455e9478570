// trio-ohm behavioural model of trio_gain_set_ln (gain-set-ln), fitted by trio-ohm 0.1.0 from
// extracted sweeps (typ, 27.0 C) of the transistor netlist.
// I(in -> sg) = a0 + a1 v + a2 v^2 + a3 v^3 with v = V(in, sg) (eq. 16 of the seed paper); each a_k is a
// polynomial in u = V(vc, gnd) - 2.8400 V fitted over V_C = 2.380 .. 3.300 V.
// The trim code moves a0 by -i_lsb * sum over bits i of (bit i of code - bit i of 8) * w_i, w_i the
// measured weight of bit i in LSBs (the DAC adds current to the node; its narrow low bits are not exactly binary).
// C_p = 2.114e-13 F from the terminal to sg; white current noise 4 k T nf / R_eq.
`include "disciplines.vams"
`include "constants.vams"

module trio_gain_set_ln_va(in, vc, sg, gnd);
  inout in, vc, sg, gnd;
  electrical in, vc, sg, gnd;
  (*type="instance"*) parameter integer code = 8 from [0:15];
  parameter real i_lsb = 5.240202e-08;
  parameter real c_p = 2.113921e-13;
  parameter real nf = 6.4246;
  real u, v, a0, a1, a2, a3;
  analog begin
    u = V(vc, gnd) - 2.840000;
    v = V(in, sg);
    a0 = +3.598885204e-09 +1.855000165e-10 * u -7.387570148e-10 * u * u +5.581947324e-10 * u * u * u ;
    a1 = +7.654004349e-05 +8.526458252e-05 * u +9.132416128e-06 * u * u -2.370260967e-05 * u * u * u ;
    a2 = -1.040345365e-05 +3.877504458e-07 * u +2.489719402e-05 * u * u -2.320364268e-05 * u * u * u ;
    a3 = -2.276076434e-06 -1.476461767e-05 * u +1.946044489e-05 * u * u -2.871193094e-05 * u * u * u ;
    a0 = a0 - i_lsb * (((code / 1) % 2 - 0) * 1.000000e+00
        + ((code / 2) % 2 - 0) * 2.000000e+00
        + ((code / 4) % 2 - 0) * 4.000000e+00
        + ((code / 8) % 2 - 1) * 8.000000e+00);
    I(in, sg) <+ a0 + a1 * v + a2 * v * v + a3 * v * v * v;
    I(in, sg) <+ ddt(c_p * V(in, sg));
    I(in, sg) <+ white_noise(4 * `P_K * $temperature * nf * a1, "thermal");
  end
endmodule
