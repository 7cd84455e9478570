// trio-ohm behavioural model of trio_micro_bias (micro-bias), fitted by trio-ohm 0.1.0 from
// extracted sweeps (typ, 27.0 C) of the transistor netlist.
// I(in -> sg) = a0 + a1 v + a2 v^2 + a3 v^3 with v = V(in, sg) (eq. 16 of the seed paper); each a_k is a
// polynomial in u = V(vc, gnd) - 2.8302 V fitted over V_C = 2.500 .. 3.160 V.
// The trim code moves a0 by -i_lsb * sum over bits i of (bit i of code - bit i of 64) * w_i, w_i the
// measured weight of bit i in LSBs (the DAC adds current to the node; its narrow low bits are not exactly binary).
// C_p = 1.486e-13 F from the terminal to sg; white current noise 4 k T nf / R_eq.
`include "disciplines.vams"
`include "constants.vams"

module trio_micro_bias_va(in, vc, sg, gnd);
  inout in, vc, sg, gnd;
  electrical in, vc, sg, gnd;
  (*type="instance"*) parameter integer code = 64 from [0:127];
  parameter real i_lsb = 7.822300e-08;
  parameter real c_p = 1.486090e-13;
  parameter real nf = 7.7876;
  real u, v, a0, a1, a2, a3;
  analog begin
    u = V(vc, gnd) - 2.830169;
    v = V(in, sg);
    a0 = +1.512508073e-08 +1.635335407e-10 * u -1.324149268e-10 * u * u -2.080843728e-10 * u * u * u ;
    a1 = +3.770858746e-05 +2.375312735e-05 * u +2.336729761e-06 * u * u -6.368758814e-06 * u * u * u ;
    a2 = -3.439187753e-06 -3.647990276e-06 * u +1.301182440e-05 * u * u -1.136683668e-05 * u * u * u ;
    a3 = +6.687952333e-07 -1.028287232e-05 * u +1.214466598e-05 * u * u -1.110912797e-05 * u * u * u ;
    a0 = a0 - i_lsb * (((code / 1) % 2 - 0) * 1.000000e+00
        + ((code / 2) % 2 - 0) * 1.619592e+00
        + ((code / 4) % 2 - 0) * 2.941610e+00
        + ((code / 8) % 2 - 0) * 5.638979e+00
        + ((code / 16) % 2 - 0) * 1.127796e+01
        + ((code / 32) % 2 - 0) * 2.255594e+01
        + ((code / 64) % 2 - 1) * 4.511184e+01);
    I(in, sg) <+ a0 + a1 * v + a2 * v * v + a3 * v * v * v;
    I(in, sg) <+ ddt(c_p * V(in, sg));
    I(in, sg) <+ white_noise(4 * `P_K * $temperature * nf * a1, "thermal");
  end
endmodule
