# trio-ohm sizing: micro-bias (trio_micro_bias)

Kit sg13g2 ([Unreleased] - 2024-10-14; hv models sha256:9e93aedbfc17), supply 3.3 V, signal ground 1.65 V. Objective: least quiescent current: I_q R_max = V_ov3^2 / (2 (V_C,min - V_SS - V_TN2 - V_TN3)) is fixed by the topology, so the least current is the highest R_max, taken close to the edge of the pair-mismatch limit (M2/M3 at L = 10 um) and the area limit.

| quantity | value |
|---|---|
| R_eq range | 22k .. 33k |
| V_C range | 2.500 V .. 3.160 V |
| k_n = k_n2 = k_n3 | 25.4 uA/V^2 |
| M2 bulk | iso (V_TN2 = 0.683 V, V_TN3 = 0.683 V) |
| I_q (eq. 5) | 11.86 uA |

| device | model | W [um] | L [um] | m | note |
|---|---|---|---|---|---|
| M1 | sg13_hv_pmos | 3.58 | 10.00 | 2 | current source, always-on unit |
| M1_TRIM | sg13_hv_pmos | 0.30 | 3.24 | 1 | trim unit, stack of 1; bit i = 2^i units |
| SW | sg13_hv_pmos | 0.60 | 0.50 | 1 | series switch per trim unit, gate tn<i> (active low) |
| M2 | sg13_hv_nmos | 1.69 | 10.00 | 1 | triode, gate V_C |
| M3 | sg13_hv_nmos | 2.47 | 10.00 | 1 | diode |

Trim: 7 bits, mid code 64, LSB 48 nA (1.60 mV at R_max), range 6.16 uA (needed 5.10 uA, 7 bits).

| predicted | at R_max | at R_min |
|---|---|---|
| V_C [V] | 2.500 | 3.160 |
| r_eq | 34447 | 21800 |
| a0 | 6.194e-08 | 6.194e-08 |
| a1 | 2.903e-05 | 4.587e-05 |
| a2 | 1.276e-07 | 1.276e-07 |
| a3 | 5.198e-08 | 5.198e-08 |
| thd_eq17_pct | 0.022 | 0.014 |
| thd_large_signal_pct | 0.022 | 0.014 |

C_p estimate 151 fF; pole at R_max 30.6 MHz (limit 20 MHz). Offset sigma (untrimmed) 2.02 mV (3 sigma 6.1 mV, limit 20 mV). Pair mismatch sigma 0.460 % (limit 0.5 %). Area estimate 2733 um^2 (limit 3000 um^2).

ngspice check (typ, 27 C, trim at mid code): R_eq 21997 .. 33021 ohm (ratio 1.501), offset 0.43 mV, quasi-static THD at 100 mV 0.077 % (R_max) / 0.397 % (R_min).

Operating constraints, eq. (8):

- [x] M3 on at -V_pk: V_in - V_TN - V_SS = 0.87 V >= 0
- [x] M1 saturated at +V_pk: V_in = 0.10 V <= |V_TP| = 0.68 V
- [x] M2 in triode at +V_pk: V_C - V_TN2 = 0.17 V >= V_in = 0.10 V
- [x] V_C,max = 3.16 V within the supply 3.3 V
