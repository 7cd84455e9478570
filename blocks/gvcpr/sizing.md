# trio_gvcpr3 sizing (trio_ohm.blocks.gvcpr.rails; core sized by size.py, G1-G10)

vdd = 3.3 V, vss = 0, sg = 0.78 V (the user's signal ground), V_C =
1.15 .. 2.1 V. Gate area 864.45 um^2 (405.07 um^2 the core).
The support devices' sizes were chosen from measured sweeps over the 15 conditions (docs/spec-gvcpr.md, "Round 2").

| device | nets (d g s b) | model | W [um] | L [um] | fingers | role |
|---|---|---|---|---|---|---|
| M2 | in g2 sg vss | sg13_hv_nmos | 29.44 | 3.1 | 2 | core: triode, R_eq = 1/(beta2 V_ov2) |
| M3 | in in vn vss | sg13_hv_nmos | 58.88 | 3.1 | 4 | core: v > 0 correction (diode to vn) |
| M4 | in y vn vss | sg13_hv_nmos | 29.44 | 3.1 | 4 | core: v < 0 correction (mirror of M5, K = 4) |
| M5 | y y vn vss | sg13_hv_nmos | 7.36 | 3.1 | 1 | core: mirror diode |
| M1 | y in vp vdd | sg13_hv_pmos | 17.2 | 1 | 4 | core: v < 0 sense (PMOS) |
| MR | g2 g2 vc vss | sg13_hv_nmos | 58.88 | 3.1 | 4 | control: replica of M2, g2 = V_C + V_GS,MR |
| NF | d sg vn vss | sg13_hv_nmos | 27 | 3.1 | 2 | vn rail: FVF follower, replica of M3 |
| NS | vn d vss vss | sg13_hv_nmos | 4 | 1 | 1 | vn rail: FVF shunt |
| PF | e sg vp vdd | sg13_hv_pmos | 31.8 | 1 | 6 | vp rail: FVF follower, replica of M1 |
| PS | vp f vdd vdd | sg13_hv_pmos | 2 | 3 | 1 | vp rail: FVF shunt |
| PL | vss e f vdd | sg13_hv_pmos | 1 | 3 | 1 | vp rail: level shift to PS |
| NA | nb nb vss vss | sg13_hv_nmos | 4 | 2 | 1 | bias: beta multiplier (1x) |
| NB | pb nb r vss | sg13_hv_nmos | 32 | 2 | 8 | bias: beta multiplier (8x) |
| RR | r vdd vss vss | sg13_hv_nmos | 0.3 | 27 | 1 | bias: triode resistor (gate on vdd) |
| S1 | pb sg nb vss | sg13_hv_nmos | 0.45 | 5 | 1 | bias: start-up (gated by sg) |
| PA | nb pb vdd vdd | sg13_hv_pmos | 0.6 | 6 | 1 | bias: PMOS mirror |
| PB | pb pb vdd vdd | sg13_hv_pmos | 0.6 | 6 | 1 | bias: PMOS mirror diode |
| PO1 | d pb vdd vdd | sg13_hv_pmos | 3.6 | 6 | 1 | vn rail: I_N into NF |
| PO2 | g2 pb vdd vdd | sg13_hv_pmos | 1.8 | 6 | 1 | control: I_R into MR |
| PO3 | nd pb vdd vdd | sg13_hv_pmos | 0.6 | 6 | 1 | vp rail: I_P mirror in |
| PO4 | f pb vdd vdd | sg13_hv_pmos | 0.6 | 6 | 1 | vp rail: PL bias |
| ND | nd nd vss vss | sg13_hv_nmos | 0.4 | 8 | 1 | vp rail: I_P mirror diode |
| NO1 | e nd vss vss | sg13_hv_nmos | 2 | 8 | 1 | vp rail: I_P into PF |

## Operating point over the 15 conditions (terminal open, V_C = V_C,min; g2 at V_C,min .. V_C,max)
sg - vn is M3's V_GS at v = 0 (NF's, G11); vp - sg is M1's V_SG (PF's). They follow the thresholds.

| condition | vn [V] | sg - vn [V] | vp [V] | vp - sg [V] | g2 [V] | I(vdd) [uA] | I(sg) [uA] | zero-current point [mV] |
|---|---|---|---|---|---|---|---|---|
| ff/-40C | 0.139 | 0.641 | 1.940 | 1.160 | 1.98 .. 3.11 | 6.16 | 7.00 | -10.7 |
| ff/125C | 0.265 | 0.515 | 1.803 | 1.023 | 1.82 .. 2.97 | 4.61 | 5.22 | -16.2 |
| ff/27C | 0.186 | 0.594 | 1.890 | 1.110 | 1.92 .. 3.06 | 5.31 | 6.02 | -12.2 |
| fs/-40C | 0.122 | 0.658 | 2.017 | 1.237 | 2.01 .. 3.14 | 5.67 | 6.40 | -10.1 |
| fs/125C | 0.249 | 0.531 | 1.877 | 1.097 | 1.84 .. 2.99 | 4.33 | 4.87 | -15.6 |
| fs/27C | 0.169 | 0.611 | 1.966 | 1.186 | 1.95 .. 3.08 | 4.95 | 5.57 | -11.7 |
| sf/-40C | 0.090 | 0.690 | 1.961 | 1.181 | 2.06 .. 3.19 | 4.98 | 5.66 | -9.5 |
| sf/125C | 0.218 | 0.562 | 1.822 | 1.042 | 1.89 .. 3.05 | 3.94 | 4.45 | -15.1 |
| sf/27C | 0.137 | 0.643 | 1.910 | 1.130 | 2.00 .. 3.14 | 4.44 | 5.02 | -11.2 |
| ss/-40C | 0.074 | 0.706 | 2.037 | 1.257 | 2.08 .. 3.21 | 4.66 | 5.24 | -9.1 |
| ss/125C | 0.203 | 0.577 | 1.896 | 1.116 | 1.92 .. 3.07 | 3.74 | 4.20 | -14.7 |
| ss/27C | 0.122 | 0.658 | 1.986 | 1.206 | 2.02 .. 3.16 | 4.19 | 4.70 | -10.8 |
| typ/-40C | 0.106 | 0.674 | 1.989 | 1.209 | 2.03 .. 3.16 | 5.28 | 5.98 | -9.8 |
| typ/125C | 0.234 | 0.546 | 1.849 | 1.069 | 1.87 .. 3.02 | 4.11 | 4.63 | -15.3 |
| typ/27C | 0.153 | 0.627 | 1.938 | 1.158 | 1.97 .. 3.11 | 4.66 | 5.26 | -11.4 |
