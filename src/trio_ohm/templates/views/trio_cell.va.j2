// trio-ohm behavioural model of {{ cell }} ({{ variant }}), fitted by trio-ohm {{ version }} from
// {{ source }} sweeps ({{ corner }}, {{ temp }} C) of the transistor netlist.
// I(in -> sg) = a0 + a1 v + a2 v^2 + a3 v^3 with v = V(in, sg) (eq. 16 of the seed paper); each a_k is a
// polynomial in u = V(vc, gnd) - {{ "%.4f" | format(vc_center) }} V fitted over V_C = {{ "%.3f" | format(vc_min) }} .. {{ "%.3f" | format(vc_max) }} V.
// The trim code moves a0 by -(code - {{ mid_code }}) * i_lsb (the DAC adds current to the node).
// C_p = {{ "%.4g" | format(c_p) }} F from the terminal to sg; white current noise 4 k T nf / R_eq.
`include "disciplines.vams"
`include "constants.vams"

module {{ cell }}_va(in, vc, sg, gnd);
  inout in, vc, sg, gnd;
  electrical in, vc, sg, gnd;
  (*type="instance"*) parameter integer code = {{ mid_code }} from [0:{{ 2 ** bits - 1 }}];
  parameter real i_lsb = {{ "%.6e" | format(i_lsb) }};
  parameter real c_p = {{ "%.6e" | format(c_p) }};
  parameter real nf = {{ "%.4f" | format(nf) }};
  real u, v, a0, a1, a2, a3;
  analog begin
    u = V(vc, gnd) - {{ "%.6f" | format(vc_center) }};
    v = V(in, sg);
{% for k in range(4) %}
    a{{ k }} = {% for c in coeffs[k] %}{{ "%+.9e" | format(c) }}{{ " * u" * loop.index0 }} {% endfor %};
{% endfor %}
    a0 = a0 - (code - {{ mid_code }}) * i_lsb;
    I(in, sg) <+ a0 + a1 * v + a2 * v * v + a3 * v * v * v;
    I(in, sg) <+ ddt(c_p * V(in, sg));
    I(in, sg) <+ white_noise(4 * `P_K * $temperature * nf * a1, "thermal");
  end
endmodule
