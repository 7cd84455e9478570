# trio-ohm sizing: filter-tune (trio_filter_tune)

Kit sg13g2 ([Unreleased] - 2024-10-14; hv models sha256:9e93aedbfc17), supply 3.3 V, signal ground 1.65 V. Objective: lowest R and widest band: the largest k_n the quiescent-current limit allows, M2/M3 no larger than the mismatch limit needs, so C_p and the pole are best.

| quantity | value |
|---|---|
| R_eq range | 10.5k .. 16k |
| V_C range | 2.500 V .. 3.190 V |
| k_n = k_n2 = k_n3 | 50.0 uA/V^2 |
| M2 bulk | iso (V_TN2 = 0.683 V, V_TN3 = 0.683 V) |
| I_q (eq. 5) | 23.35 uA |

| device | model | W [um] | L [um] | m | note |
|---|---|---|---|---|---|
| M1 | sg13_hv_pmos | 7.51 | 10.00 | 2 | current source, always-on unit |
| M1_TRIM | sg13_hv_pmos | 0.38 | 2.00 | 1 | trim unit, stack of 1; bit i = 2^i units |
| SW | sg13_hv_pmos | 0.60 | 0.50 | 1 | series switch per trim unit, gate tn<i> (active low) |
| M2 | sg13_hv_nmos | 3.10 | 9.39 | 1 | triode, gate V_C |
| M3 | sg13_hv_nmos | 4.56 | 9.39 | 1 | diode |

Trim: 7 bits, mid code 64, LSB 100 nA (1.60 mV at R_max), range 12.70 uA (needed 10.51 uA, 7 bits).

| predicted | at R_max | at R_min |
|---|---|---|
| V_C [V] | 2.500 | 3.190 |
| r_eq | 17486 | 10902 |
| a0 | 1.365e-07 | 1.365e-07 |
| a1 | 5.719e-05 | 9.172e-05 |
| a2 | 3.490e-07 | 3.490e-07 |
| a3 | 1.025e-07 | 1.025e-07 |
| thd_eq17_pct | 0.031 | 0.019 |
| thd_large_signal_pct | 0.031 | 0.019 |

C_p estimate 243 fF; pole at R_max 37.5 MHz (limit 20 MHz). Offset sigma (untrimmed) 2.17 mV (3 sigma 6.5 mV, limit 20 mV). Pair mismatch sigma 0.310 % (limit 0.5 %). Area estimate 2794 um^2 (limit 3000 um^2).

ngspice check (typ, 27 C, trim at mid code): R_eq 10499 .. 15993 ohm (ratio 1.523), offset -0.25 mV, quasi-static THD at 100 mV 0.090 % (R_max) / 0.394 % (R_min).

Operating constraints, eq. (8):

- [x] M3 on at -V_pk: V_in - V_TN - V_SS = 0.87 V >= 0
- [x] M1 saturated at +V_pk: V_in = 0.10 V <= |V_TP| = 0.68 V
- [x] M2 in triode at +V_pk: V_C - V_TN2 = 0.17 V >= V_in = 0.10 V
- [x] V_C,max = 3.19 V within the supply 3.3 V
