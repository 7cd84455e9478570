// trio-ohm behavioural model of trio_filter_tune (filter-tune), fitted by trio-ohm 0.1.0 from
// extracted sweeps (typ, 27.0 C) of the transistor netlist.
// I(in -> sg) = a0 + a1 v + a2 v^2 + a3 v^3 with v = V(in, sg) (eq. 16 of the seed paper); each a_k is a
// polynomial in u = V(vc, gnd) - 2.8448 V fitted over V_C = 2.500 .. 3.190 V.
// The trim code moves a0 by -i_lsb * sum over bits i of (bit i of code - bit i of 64) * w_i, w_i the
// measured weight of bit i in LSBs (the DAC adds current to the node; its narrow low bits are not exactly binary).
// C_p = 2.314e-13 F from the terminal to sg; white current noise 4 k T nf / R_eq.
`include "disciplines.vams"
`include "constants.vams"

module trio_filter_tune_va(in, vc, sg, gnd);
  inout in, vc, sg, gnd;
  electrical in, vc, sg, gnd;
  (*type="instance"*) parameter integer code = 64 from [0:127];
  parameter real i_lsb = 1.430399e-07;
  parameter real c_p = 2.314193e-13;
  parameter real nf = 8.6656;
  real u, v, a0, a1, a2, a3;
  analog begin
    u = V(vc, gnd) - 2.844780;
    v = V(in, sg);
    a0 = +1.550680514e-08 +3.462938226e-10 * u -2.585360961e-10 * u * u -5.063038555e-10 * u * u * u ;
    a1 = +7.841162095e-05 +4.905728413e-05 * u +4.284927570e-06 * u * u -1.281320021e-05 * u * u * u ;
    a2 = -7.422305813e-06 -6.812830197e-06 * u +2.628203896e-05 * u * u -2.238012999e-05 * u * u * u ;
    a3 = +8.845485762e-07 -2.127760121e-05 * u +2.394599084e-05 * u * u -2.026153482e-05 * u * u * u ;
    a0 = a0 - i_lsb * (((code / 1) % 2 - 0) * 1.000000e+00
        + ((code / 2) % 2 - 0) * 1.693888e+00
        + ((code / 4) % 2 - 0) * 3.146582e+00
        + ((code / 8) % 2 - 0) * 6.293164e+00
        + ((code / 16) % 2 - 0) * 1.258633e+01
        + ((code / 32) % 2 - 0) * 2.517269e+01
        + ((code / 64) % 2 - 1) * 5.034532e+01);
    I(in, sg) <+ a0 + a1 * v + a2 * v * v + a3 * v * v * v;
    I(in, sg) <+ ddt(c_p * V(in, sg));
    I(in, sg) <+ white_noise(4 * `P_K * $temperature * nf * a1, "thermal");
  end
endmodule
