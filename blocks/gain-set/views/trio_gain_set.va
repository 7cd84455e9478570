// trio-ohm behavioural model of trio_gain_set (gain-set), fitted by trio-ohm 0.1.0 from
// extracted sweeps (typ, 27.0 C) of the transistor netlist.
// I(in -> sg) = a0 + a1 v + a2 v^2 + a3 v^3 with v = V(in, sg) (eq. 16 of the seed paper); each a_k is a
// polynomial in u = V(vc, gnd) - 2.8286 V fitted over V_C = 2.500 .. 3.157 V.
// The trim code moves a0 by -i_lsb * sum over bits i of (bit i of code - bit i of 64) * w_i, w_i the
// measured weight of bit i in LSBs (the DAC adds current to the node; its narrow low bits are not exactly binary).
// C_p = 1.567e-13 F from the terminal to sg; white current noise 4 k T nf / R_eq.
`include "disciplines.vams"
`include "constants.vams"

module trio_gain_set_va(in, vc, sg, gnd);
  inout in, vc, sg, gnd;
  electrical in, vc, sg, gnd;
  (*type="instance"*) parameter integer code = 64 from [0:127];
  parameter real i_lsb = 8.717443e-08;
  parameter real c_p = 1.567178e-13;
  parameter real nf = 7.9202;
  real u, v, a0, a1, a2, a3;
  analog begin
    u = V(vc, gnd) - 2.828577;
    v = V(in, sg);
    a0 = +4.326206187e-08 +1.820600356e-10 * u -1.318910159e-10 * u * u -2.380538936e-10 * u * u * u ;
    a1 = +4.148559283e-05 +2.617491452e-05 * u +2.606523268e-06 * u * u -7.061029205e-06 * u * u * u ;
    a2 = -3.823175516e-06 -4.075638121e-06 * u +1.442651899e-05 * u * u -1.253928231e-05 * u * u * u ;
    a3 = +7.495314652e-07 -1.145352203e-05 * u +1.332731096e-05 * u * u -1.209778329e-05 * u * u * u ;
    a0 = a0 - i_lsb * (((code / 1) % 2 - 0) * 1.000000e+00
        + ((code / 2) % 2 - 0) * 1.620135e+00
        + ((code / 4) % 2 - 0) * 2.942734e+00
        + ((code / 8) % 2 - 0) * 5.640440e+00
        + ((code / 16) % 2 - 0) * 1.128088e+01
        + ((code / 32) % 2 - 0) * 2.256179e+01
        + ((code / 64) % 2 - 1) * 4.512353e+01);
    I(in, sg) <+ a0 + a1 * v + a2 * v * v + a3 * v * v * v;
    I(in, sg) <+ ddt(c_p * V(in, sg));
    I(in, sg) <+ white_noise(4 * `P_K * $temperature * nf * a1, "thermal");
  end
endmodule
