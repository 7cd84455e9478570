# trio-ohm sizing: gain-set-ln (trio_gain_set_ln)

Kit sg13g2 ([Unreleased] - 2024-10-14; hv models sha256:6d4a014852f8), supply 3.3 V, signal ground 1.65 V. Objective: gain-set's range with low noise and a matched zero-current balance, for the INA's R_G (docs/spec-ina.md 4.5, issue 17): the replica MN is two of M3's fingers and MP two fingers (mirror M1:MP 4:2, not 4:1), and M2/M3 and the mirror are longer (pair mismatch aimed at 72 % of its limit), so the mirror's 1/f and thermal noise and the replica's mismatch reach the terminal less; the PMOS mirror MP/M1 at 9 um (its flicker power falls as 1/L^2; the pair's area, 2 x row 8, bounds it); the supply current (row 2) and the extracted pole (row 3) bound the other two steps; R_max = 24 kohm as gain-set.

| quantity | value |
|---|---|
| R_eq range (typ, 27 C) | 8.66k .. 24k |
| V_C range (fixed over every condition) | 2.380 V .. 3.300 V |
| M2 body and well | on the terminal (kit isolbox, p-well and n-well on `in`) |
| hand: slope factor n (H1), beta2/k3 (H4), W2/W3 | 1.322, 1.474, 1.009 |
| hand: k3, V_C,min, ratio up to V_DD | 41.2 uA/V^2, 2.36 V, 2.37:1 |
| ngspice: W2/W3, worst ratio over the spec conditions | 1.733, 2.243:1 at ff/125C (quasi-static THD <= 0.76 %) |
| supply current, worst | 35.4 uA at ff -40 C |

| device | model | W [um] | L [um] | ng | m | note |
|---|---|---|---|---|---|---|
| M1 | sg13_hv_pmos | 11.60 | 9.00 | 4 | 1 | current source, gate gp (mirror of MP) |
| MP | sg13_hv_pmos | 5.96 | 9.00 | 2 | 1 | mirror diode, fed by MN |
| MN | sg13_hv_nmos | 1.31 | 8.12 | 2 | 1 | replica: 2 M3 fingers at V_GS = V_SG (mirror 4:2) |
| MNR | sg13_hv_nmos | 0.66 | 8.12 | 1 | 1 | DAC reference: a stack of M3 fingers (4 in series) |
| MR | sg13_hv_pmos | 0.30 | 1.74 | 1 | 20 | DAC reference diode, n_ref units |
| M1_TRIM | sg13_hv_pmos | 0.30 | 1.74 | 1 | 1 | DAC unit; bit i = 2^i units |
| SW | sg13_hv_pmos | 0.60 | 0.50 | 1 | 1 | switch unit, gate tn<i> (active low) |
| M2 | sg13_hv_nmos | 4.54 | 8.12 | 2 | 1 | triode, gate V_C, body on the terminal |
| M3 | sg13_hv_nmos | 2.62 | 8.12 | 4 | 1 | diode |

Trim: 4 bits, mid code 8, LSB 52 nA (1.26 mV at R_max), range 0.79 uA (needed 0.67 uA: a0 spread 0.08 % + 3 sigma 1.96 % of I3, 4 bits).

C_p estimate 199 fF; pole at the worst R_max (33.6k) 23.8 MHz (limit 20 MHz). Offset sigma (untrimmed) 2.56 mV (3 sigma 7.7 mV, limit 20 mV). Pair mismatch sigma (hand) 0.273 % (limit 0.5 %). Area estimate 1157 um^2 (limit 3000 um^2).

ngspice check (typ, 27 C, trim at mid code): R_eq 8662 .. 24022 ohm (ratio 2.773), offset -0.08 mV, quasi-static THD at 100 mV 0.357 % (R_max) / 0.311 % (R_min).

| condition | R_max | R_min | ratio | I_supply [uA] | offset, mid code [mV] | THD R_max / R_min [%] |
|---|---|---|---|---|---|---|
| typ/-40C | 20.4k | 6.56k | 3.113 | 29.9 | 0.11 | 0.331 / 0.379 |
| typ/27C | 24k | 8.66k | 2.773 | 25.6 | -0.08 | 0.357 / 0.311 |
| typ/125C | 29.2k | 12.3k | 2.367 | 20.7 | -0.08 | 0.610 / 0.227 |
| ff/-40C | 17.1k | 5.79k | 2.958 | 35.4 | 0.09 | 0.076 / 0.391 |
| ff/27C | 20.4k | 7.74k | 2.633 | 29.9 | -0.09 | 0.495 / 0.327 |
| ff/125C | 25.2k | 11.1k | 2.266 | 23.8 | -0.07 | 0.631 / 0.246 |
| ss/-40C | 24.2k | 7.39k | 3.270 | 25.3 | 0.09 | 0.733 / 0.380 |
| ss/27C | 28.2k | 9.64k | 2.923 | 22.0 | -0.10 | 0.161 / 0.304 |
| ss/125C | 33.6k | 13.6k | 2.477 | 18.1 | -0.11 | 0.553 / 0.216 |
| fs/-40C | 18.7k | 6.16k | 3.034 | 32.5 | -0.14 | 0.177 / 0.385 |
| fs/27C | 22.1k | 8.18k | 2.701 | 27.6 | -0.32 | 0.434 / 0.318 |
| fs/125C | 27.1k | 11.7k | 2.315 | 22.2 | -0.29 | 0.624 / 0.237 |
| sf/-40C | 22.2k | 6.96k | 3.191 | 27.5 | 0.33 | 0.517 / 0.379 |
| sf/27C | 26k | 9.13k | 2.847 | 23.7 | 0.13 | 0.262 / 0.307 |
| sf/125C | 31.3k | 12.9k | 2.420 | 19.3 | 0.11 | 0.585 / 0.222 |

Operating constraints, eq. (8):

- [x] M3 on at -V_pk: V_in - V_TN - V_SS = 0.87 V >= 0
- [x] M1 saturated at +V_pk: V_SD1 = 1.55 V >= V_SG1 - |V_TP| (V_SG1 ~ 1.65 V)
- [x] M2 conducts at +V_pk: V_C - V_SG - V_TN2 = 0.05 V >= -0.10 V (moderate inversion; the window is set by THD)
- [x] V_C,max = 3.30 V within the supply 3.3 V
