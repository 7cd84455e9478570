// trio-ohm 0.1.0: behavioural macro-model of the op-amp opamp_ln (pins inp inn out vdd vss), fitted by
// src/trio_ohm/blocks/opamp/views.py on the extracted netlist at typ, 27 C, C_L = 5 pF, V_DD = 3.3 V,
// inputs at 1.65 V, with the block's own bench decks (benches/). Compile: openvaf opamp_ln.va; load: pre_osdi.
//
//   out = A0 / (1 + s/w1) * (F_p(s) V(inp) - F_n(s) V(inn) + vos + e_n)     (all voltages from vss)
//
// A0 = 2.437e+07 (147.74 dB), f_1 = 0.1661 Hz (GBW 4.049e+06 Hz). F_p (fitted to the
// open-loop gain of ac_ol, inn at AC ground) and F_n (fitted to the follower's loop gain of loop_tian, so that
// the follower's phase margin is the netlist's) are chains of first-order sections, F(0) = 1, each with two LHP
// zeros, one RHP zero (the feed-forward through C_c and M6's C_gd, measured) and four poles:
//   F_p: (1 + s/2.39 MHz)/(1 + s/6.983 MHz) (1 + s/18.8 MHz)/(1 + s/6.983 MHz) (1 - s/64.39 MHz)/(1 + s/115.5 MHz) /(1 + s/115.5 MHz)
//   F_n: (1 + s/2.433 MHz)/(1 + s/6.245 MHz) (1 + s/31.26 MHz)/(1 + s/6.245 MHz) (1 - s/95.24 MHz)/(1 + s/140 MHz) /(1 + s/140 MHz)
// Large signal: the input stage's current is limited (tanh) so that the follower's 20-80 % slew is the netlist's
// (2.48 V/us rising, 0.504 V/us falling); the output is limited (softly, 10 mV) to [vout_lo, vout_hi] =
// the swing the swing bench measured at this condition (A0 >= 80 dB with 100 kOhm to mid-rail); the gain falls
// off (Gaussian, 50 mV) outside the common-mode range [vcm_lo, vcm_hi] of the icmr bench. Supply: I_DD = idd from vdd to vss, plus the output current from vdd (sourcing)
// or into vss (sinking). Input capacitance cin on each input (measured at inp, 100 kHz). Noise at the input:
// e_n^2 = en_white^2 + kf / f. Offset: vos is the systematic offset (set it per instance to a draw of the
// Monte Carlo sigma for a mismatch run). Not modelled: the supply and common-mode rejection (infinite here;
// the block's at DC over the sign-off, MC minimum: PSRR >= 96.9 dB, CMRR >= 108.1 dB), the output's
// dependence on its load (the chains are fitted with C_L = 5 pF; rout stands for the closed loop's low output
// resistance), corners and temperature.
// The sign-off's worst figures over its 15 conditions (5 corners x -40/27/125 C, extracted view): A0 >=
// 134.2 dB, UGB >= 4.74 MHz, follower PM >= 65.2 deg, |offset mean| + 3 sigma <= 0.892 mV,
// ICMR 0.5-3.1 V, swing 0.2-3.2 V, slew >= 0.421 V/us, I_DD <= 152.3 uA
// (blocks/opamp-ln/signoff.md). This model is the typ, 27 C point; set the parameters for another.
`include "disciplines.vams"
`include "constants.vams"

// softplus: a smooth max(x, 0) of width s
`define SP(x, s) (((x) > 0) ? ((x) + (s) * ln(1 + exp(-(x) / (s)))) : ((s) * ln(1 + exp((x) / (s)))))

module opamp_ln_va(inp, inn, out, vdd, vss);
  inout inp, inn, out, vdd, vss;
  electrical inp, inn, out, vdd, vss;
  electrical xp1, xp2, xp3, xp4, xn1, xn2, xn3, xn4, d, nz;
  parameter real a0 = 2.437055e+07;          // DC open-loop gain [V/V]
  parameter real gbw = 4.048861e+06;         // A0 f_1 [Hz]
  (*type="instance"*) parameter real vos = 6.347190e-06;   // input offset [V]
  parameter real sr_rise = 2.491366e+06;     // slew limit of the dominant node [V/s]
  parameter real sr_fall = 5.035826e+05;
  parameter real vcm_lo = 0.1000;            // input common-mode range [V from vss]
  parameter real vcm_hi = 3.3000;
  parameter real vout_lo = 0.1000;           // output swing [V from vss]
  parameter real vout_hi = 3.2500;
  parameter real idd = 1.205236e-04;         // supply current [A]
  parameter real en_white = 1.000899e-08;    // input noise floor [V/rtHz]
  parameter real kf = 6.789808e-13;          // input flicker noise [V^2]: e_n^2 = en_white^2 + kf/f
  parameter real cin = 2.301455e-12;         // input capacitance of each input to vss [F] (inp's, at 100 kHz)
  parameter real rout = 10.0;                       // output resistance [Ohm] (the loop's, not the open stage's)
  real c1, ilim_r, ilim_f, vcm, w, vd, x, i1, vo, iout, iroot;
  analog begin
    c1 = 1.0 / (`M_TWO_PI * gbw);                   // g_m = 1 S into a0 Ohm || c1: A0 and f_1 = gbw / a0
    ilim_r = sr_rise * c1;
    ilim_f = sr_fall * c1;
    I(xp1, vss) <+ V(xp1, vss) + ddt(2.279086e-08 * V(xp1, vss)) - V(inp, vss) - ddt(6.658540e-08 * V(inp, vss));
    I(xp2, vss) <+ V(xp2, vss) + ddt(2.279058e-08 * V(xp2, vss)) - V(xp1, vss) - ddt(8.465840e-09 * V(xp1, vss));
    I(xp3, vss) <+ V(xp3, vss) + ddt(1.378234e-09 * V(xp3, vss)) - V(xp2, vss) - ddt(-2.471792e-09 * V(xp2, vss));
    I(xp4, vss) <+ V(xp4, vss) + ddt(1.378175e-09 * V(xp4, vss)) - V(xp3, vss);
    I(xn1, vss) <+ V(xn1, vss) + ddt(2.548633e-08 * V(xn1, vss)) - V(inn, vss) - ddt(6.542019e-08 * V(inn, vss));
    I(xn2, vss) <+ V(xn2, vss) + ddt(2.548484e-08 * V(xn2, vss)) - V(xn1, vss) - ddt(5.090535e-09 * V(xn1, vss));
    I(xn3, vss) <+ V(xn3, vss) + ddt(1.136713e-09 * V(xn3, vss)) - V(xn2, vss) - ddt(-1.671024e-09 * V(xn2, vss));
    I(xn4, vss) <+ V(xn4, vss) + ddt(1.136524e-09 * V(xn4, vss)) - V(xn3, vss);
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
    vd = V(xp4, vss) - V(xn4, vss) + vos + V(nz, vss);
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
