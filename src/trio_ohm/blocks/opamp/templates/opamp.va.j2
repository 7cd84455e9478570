// trio-ohm {{ m.version }}: behavioural macro-model of the op-amp {{ m.cell }} (pins inp inn out vdd vss), fitted by
// src/trio_ohm/blocks/opamp/views.py on the {{ m.view }} netlist at {{ m.corner }}, {{ m.temp }} C, C_L = 5 pF, V_DD = 3.3 V,
// inputs at 1.65 V, with the block's own bench decks (benches/). Compile: openvaf {{ m.cell }}.va; load: pre_osdi.
//
//   out = A0 / (1 + s/w1) * (F_p(s) V(inp) - F_n(s) V(inn) + vos + e_n)     (all voltages from vss)
//
// A0 = {{ "%.4g" | format(m.a0) }} ({{ "%.2f" | format(m.a0_db) }} dB), f_1 = {{ "%.4g" | format(m.fp1) }} Hz (GBW {{ "%.4g" | format(m.gbw) }} Hz). F_p (fitted to the
// open-loop gain of ac_ol, inn at AC ground) and F_n (fitted to the follower's loop gain of loop_tian, so that
// the follower's phase margin is the netlist's) are chains of first-order sections, F(0) = 1, each with two LHP
// zeros, one RHP zero (the feed-forward through C_c and M6's C_gd, measured) and four poles:
{% for name, secs in (("F_p", sp), ("F_n", sn)) %}
//   {{ name }}: {% for s in secs %}{% if s.fz %}{{ "(1 %s s/%.4g MHz)" | format("-" if s.rhp else "+", s.fz / 1e6) }}{% endif %}/(1 + s/{{ "%.4g" | format(s.fp / 1e6) }} MHz){{ " " if not loop.last else "" }}{% endfor %}

{% endfor %}
// Large signal: the input stage's current is limited (tanh) so that the follower's 20-80 % slew is the netlist's
// ({{ "%.3g" | format(m.fit_from.sr_rise / 1e6) }} V/us rising, {{ "%.3g" | format(m.fit_from.sr_fall / 1e6) }} V/us falling); the output is limited (softly, 10 mV) to [vout_lo, vout_hi] =
// the swing the swing bench measured at this condition (A0 >= 80 dB with 100 kOhm to mid-rail); the gain falls
// off (Gaussian, 50 mV) outside the common-mode range [vcm_lo, vcm_hi] of the icmr bench{% if m.vcm_lo <= 0.0 and m.vcm_hi >= 3.3 %} (at {{ m.corner }}, {{ m.temp }} C it
// spans the bench's whole 0-3.3 V sweep){% endif %}. Supply: I_DD = idd from vdd to vss, plus the output current from vdd (sourcing)
// or into vss (sinking). Input capacitance cin on each input (measured at inp, 100 kHz). Noise at the input:
// e_n^2 = en_white^2 + kf / f. Offset: vos is the systematic offset (set it per instance to a draw of the
// Monte Carlo sigma for a mismatch run). Not modelled: the supply and common-mode rejection (infinite here{% if guaranteed %};
// the block's at DC over the sign-off, MC minimum: PSRR >= {{ "%.1f" | format([guaranteed.psrrp_min, guaranteed.psrrn_min] | min) }} dB, CMRR >= {{ "%.1f" | format(guaranteed.cmrr_min) }} dB{% endif %}), the output's
// dependence on its load (the chains are fitted with C_L = 5 pF; rout stands for the closed loop's low output
// resistance), corners and temperature.
{% if guaranteed %}
// The sign-off's worst figures over its 15 conditions (5 corners x -40/27/125 C, extracted view): A0 >=
// {{ "%.1f" | format(guaranteed.a0_db) }} dB, UGB >= {{ "%.3g" | format(guaranteed.ugb) }} MHz, follower PM >= {{ "%.3g" | format(guaranteed.pm) }} deg, |offset mean| + 3 sigma <= {{ "%.3g" | format(guaranteed.vos3s) }} mV,
// ICMR {{ "%.2g" | format(guaranteed.icmr_lo) }}-{{ "%.2g" | format(guaranteed.icmr_hi) }} V, swing {{ "%.2g" | format(guaranteed.swing_lo) }}-{{ "%.2g" | format(guaranteed.swing_hi) }} V, slew >= {{ "%.3g" | format([guaranteed.sr_rise, guaranteed.sr_fall] | min) }} V/us, I_DD <= {{ "%.4g" | format(guaranteed.idd) }} uA
// (blocks/{{ m.cell | replace("_", "-") }}/signoff.md). This model is the {{ m.corner }}, {{ m.temp }} C point; set the parameters for another.
{% endif %}
`include "disciplines.vams"
`include "constants.vams"

// softplus: a smooth max(x, 0) of width s
`define SP(x, s) (((x) > 0) ? ((x) + (s) * ln(1 + exp(-(x) / (s)))) : ((s) * ln(1 + exp((x) / (s)))))

module {{ m.cell }}_va(inp, inn, out, vdd, vss);
  inout inp, inn, out, vdd, vss;
  electrical inp, inn, out, vdd, vss;
  electrical {% for s in sp %}xp{{ loop.index }}, {% endfor %}{% for s in sn %}xn{{ loop.index }}, {% endfor %}d, nz;
  parameter real a0 = {{ "%.6e" | format(m.a0) }};          // DC open-loop gain [V/V]
  parameter real gbw = {{ "%.6e" | format(m.gbw) }};         // A0 f_1 [Hz]
  (*type="instance"*) parameter real vos = {{ "%.6e" | format(m.vos) }};   // input offset [V]
  parameter real sr_rise = {{ "%.6e" | format(m.sr_rise) }};     // slew limit of the dominant node [V/s]
  parameter real sr_fall = {{ "%.6e" | format(m.sr_fall) }};
  parameter real vcm_lo = {{ "%.4f" | format(m.vcm_lo) }};            // input common-mode range [V from vss]
  parameter real vcm_hi = {{ "%.4f" | format(m.vcm_hi) }};
  parameter real vout_lo = {{ "%.4f" | format(m.vout_lo) }};           // output swing [V from vss]
  parameter real vout_hi = {{ "%.4f" | format(m.vout_hi) }};
  parameter real idd = {{ "%.6e" | format(m.idd) }};         // supply current [A]
  parameter real en_white = {{ "%.6e" | format(m.en_white) }};    // input noise floor [V/rtHz]
  parameter real kf = {{ "%.6e" | format(m.kf) }};          // input flicker noise [V^2]: e_n^2 = en_white^2 + kf/f
  parameter real cin = {{ "%.6e" | format(m.cin) }};         // input capacitance of each input to vss [F] (inp's, at 100 kHz)
  parameter real rout = 10.0;                       // output resistance [Ohm] (the loop's, not the open stage's)
  real c1, ilim_r, ilim_f, vcm, w, vd, x, i1, vo, iout, iroot;
  analog begin
    c1 = 1.0 / (`M_TWO_PI * gbw);                   // g_m = 1 S into a0 Ohm || c1: A0 and f_1 = gbw / a0
    ilim_r = sr_rise * c1;
    ilim_f = sr_fall * c1;
{% for chain, pin, secs in (("xp", "inp", sp), ("xn", "inn", sn)) %}
{% for s in secs %}
{% set x = ("V(%s, vss)" | format(pin)) if loop.first else ("V(%s%d, vss)" | format(chain, loop.index0)) %}
    I({{ chain }}{{ loop.index }}, vss) <+ V({{ chain }}{{ loop.index }}, vss) + ddt({{ "%.6e" | format(s.tp) }} * V({{ chain }}{{ loop.index }}, vss)) - {{ x }}{% if s.tz %} - ddt({{ "%.6e" | format(s.tz) }} * {{ x }}){% endif %};
{% endfor %}
{% endfor %}
    I(inp, vss) <+ ddt(cin * V(inp, vss));
    I(inn, vss) <+ ddt(cin * V(inn, vss));
    I(nz, vss) <+ V(nz, vss);                       // 1 Ohm: V(nz) carries the input noise
    I(nz, vss) <+ white_noise(en_white * en_white, "white");
    I(nz, vss) <+ flicker_noise(kf, 1.0, "flicker");
    vcm = 0.5 * (V(inp, vss) + V(inn, vss));
    if (vcm < vcm_lo)
      w = exp(-((vcm_lo - vcm) / 0.05) * ((vcm_lo - vcm) / 0.05));
    else if (vcm > vcm_hi)
      w = exp(-((vcm - vcm_hi) / 0.05) * ((vcm - vcm_hi) / 0.05));
    else
      w = 1.0;
    vd = V(xp{{ sp | length }}, vss) - V(xn{{ sn | length }}, vss) + vos + V(nz, vss);
    x = w * vd;
    if (x >= 0)
      i1 = ilim_r * tanh(x / ilim_r);
    else
      i1 = ilim_f * tanh(x / ilim_f);
    // the dominant node, kept within 0.1 V beyond the output swing (no wind-up past the rails)
    I(d, vss) <+ -i1 + V(d, vss) / a0 + ddt(c1 * V(d, vss))
                 + 100.0 * (`SP(V(d, vss) - vout_hi - 0.1, 0.01) - `SP(vout_lo - 0.1 - V(d, vss), 0.01));
    vo = V(d, vss) - `SP(V(d, vss) - vout_hi, 0.01) + `SP(vout_lo - V(d, vss), 0.01);
    iout = (vo - V(out, vss)) / rout;
    iroot = sqrt(iout * iout + 1e-18);
    I(vdd, out) <+ 0.5 * (iroot + iout);            // sourcing from vdd
    I(out, vss) <+ 0.5 * (iroot - iout);            // sinking into vss
    I(vdd, vss) <+ idd * tanh(V(vdd, vss) / 0.3);
  end
endmodule
