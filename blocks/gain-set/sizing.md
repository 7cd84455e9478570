# trio-ohm sizing: gain-set (trio_gain_set)

Kit sg13g2 ([Unreleased] - 2024-10-14; hv models sha256:9e93aedbfc17), supply 3.3 V, signal ground 1.65 V. Objective: matched pairs for gain nodes: the highest R whose pair mismatch keeps 15 % margin to the limit with M2/M3 at the model's longest L (10 um); C_p kept inside the pole limit at R_max.

| quantity | value |
|---|---|
| R_eq range | 20k .. 30k |
| V_C range | 2.500 V .. 3.157 V |
| k_n = k_n2 = k_n3 | 27.8 uA/V^2 |
| M2 bulk | iso (V_TN2 = 0.683 V, V_TN3 = 0.683 V) |
| I_q (eq. 5) | 12.98 uA |

| device | model | W [um] | L [um] | m | note |
|---|---|---|---|---|---|
| M1 | sg13_hv_pmos | 3.92 | 10.00 | 2 | current source, always-on unit |
| M1_TRIM | sg13_hv_pmos | 0.30 | 2.95 | 1 | trim unit, stack of 1; bit i = 2^i units |
| SW | sg13_hv_pmos | 0.60 | 0.50 | 1 | series switch per trim unit, gate tn<i> (active low) |
| M2 | sg13_hv_nmos | 1.85 | 10.00 | 1 | triode, gate V_C |
| M3 | sg13_hv_nmos | 2.69 | 10.00 | 1 | diode |

Trim: 7 bits, mid code 64, LSB 53 nA (1.60 mV at R_max), range 6.77 uA (needed 5.61 uA, 7 bits).

| predicted | at R_max | at R_min |
|---|---|---|
| V_C [V] | 2.500 | 3.157 |
| r_eq | 31500 | 19961 |
| a0 | 4.506e-08 | 4.506e-08 |
| a1 | 3.175e-05 | 5.010e-05 |
| a2 | 1.185e-07 | 1.185e-07 |
| a3 | 5.683e-08 | 5.683e-08 |
| thd_eq17_pct | 0.019 | 0.012 |
| thd_large_signal_pct | 0.019 | 0.012 |

C_p estimate 162 fF; pole at R_max 31.2 MHz (limit 20 MHz). Offset sigma (untrimmed) 2.05 mV (3 sigma 6.1 mV, limit 20 mV). Pair mismatch sigma 0.431 % (limit 0.5 %). Area estimate 2690 um^2 (limit 3000 um^2).

ngspice check (typ, 27 C, trim at mid code): R_eq 19998 .. 29983 ohm (ratio 1.499), offset -0.45 mV, quasi-static THD at 100 mV 0.083 % (R_max) / 0.402 % (R_min).

Operating constraints, eq. (8):

- [x] M3 on at -V_pk: V_in - V_TN - V_SS = 0.87 V >= 0
- [x] M1 saturated at +V_pk: V_in = 0.10 V <= |V_TP| = 0.68 V
- [x] M2 in triode at +V_pk: V_C - V_TN2 = 0.17 V >= V_in = 0.10 V
- [x] V_C,max = 3.16 V within the supply 3.3 V
