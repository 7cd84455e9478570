# Sign-off: gvcpr (trio_gvcpr3)

**FAIL** (post-layout: the extracted view must pass every row of docs/spec-gvcpr.md)

- Rebuild: `make blocks/gvcpr`
- source 0bdfd53; kit [Unreleased] - 2024-10-14; hv models sha256:6d4a014852f8; tools: ngspice ngspice-45, klayout KLayout 0.30.8, magic 8.3.629
- Conditions: corners typ, ff, ss, fs, sf x -40, 27, 125 C on the schematic and the extracted view; Monte Carlo 200 draws (seeds 11..210) at every condition
- Bench sources (docs/spec-gvcpr.md): the rails vdd 3.3 V and vss 0 V, the user's signal ground sg 0.78 V, V_C 1.15 .. 2.1 V; the cell makes its own rails vn, vp, M2's gate g2 and its bias (rounds 2-3: the support circuitry is part of the block, counted in power and area)
- Layout: DRC 0 items (full kit deck, density included), LVS match, 5443 um^2 with its fill; gate area 864.45 um^2; extraction: Magic, fingers merged into the PCell form, fill extracted as floating metal and removed exactly
- Run time: layout 17.6 s, schematic 948.6 s, extracted 1011.5 s, total 1981.6 s (3 ngspice processes); simulations from the ngspice cache (decks unchanged since an earlier run): schematic 0 of 75, extracted 0 of 75

| # | row | limit | worst (extracted) | at | margin | typ 27 C (extracted) | schematic worst | status |
|---|---|---|---|---|---|---|---|---|
| 1 | R_max/R_min over the fixed V_C range | >= 3.5 | 4.319 | ss/125C | 0.8186 (+23 %) | 4.478 | 4.319 | PASS |
| 2 | Quiescent power (every supply, zero terminal current) | <= 10 uW | 24.9 uW | ff/-40C | -14.9 uW (-149 %) | 18.79 uW | 24.9 uW | FAIL |
| 3 | Pole f_C at R_max (C_p from extraction) | >= 20 MHz | 89.37 MHz | ss/125C | 69.37 MHz (+347 %) | 136.4 MHz | 58.3 MHz | PASS |
| 4 | THD at 100 mV peak, 1 MHz | <= 1 % | 0.9189 % | sf/125C | 0.08107 % (+8 %) | 0.6343 % | 0.5273 % | PASS |
| 5 | Zero-current offset, abs(mean) + 3 sigma (no trim) | <= 20 mV | 18.1 mV | ff/125C | 1.899 mV (+9 %) | 13.05 mV | 17.87 mV | PASS |
| 6 | Pair mismatch in R_eq, sigma | <= 0.5 % | 1.018 % | ff/-40C | -0.5176 % (-104 %) | 0.9456 % | 1.176 % | FAIL |
| 7 | Area (drawn, with its fill) | <= 3000 um^2 | 5443 um^2 | layout | -2443 um^2 (-81 %) | 5443 um^2 | 5443 um^2 | FAIL |

Rows that fail stay failing (docs/unmet.md); why: docs/spec-gvcpr.md, "Round 3".

## Per condition (extracted)

| condition | R_min .. R_max | ratio | THD % | power | offset mean / 3 sigma | pair sigma % | C_p at R_max | pole |
|---|---|---|---|---|---|---|---|---|
| ff/-40C | 320.9 ohm .. 1.593 kohm | 4.966 | 0.6711 | 24.9 uW | -10.74 mV / 1.797 mV | 1.018 | 558.7 fF | 178.8 MHz |
| ff/125C | 715.9 ohm .. 3.185 kohm | 4.449 | 0.7844 | 18.59 uW | -16.26 mV / 1.838 mV | 0.9344 | 517.2 fF | 96.63 MHz |
| ff/27C | 456.8 ohm .. 2.094 kohm | 4.583 | 0.6779 | 21.42 uW | -12.25 mV / 1.732 mV | 0.9665 | 534.8 fF | 142.1 MHz |
| fs/-40C | 335.9 ohm .. 1.638 kohm | 4.876 | 0.5461 | 22.88 uW | -10.15 mV / 1.697 mV | 0.9879 | 549.1 fF | 177 MHz |
| fs/125C | 742.6 ohm .. 3.267 kohm | 4.399 | 0.6848 | 17.43 uW | -15.66 mV / 1.762 mV | 0.9081 | 509.7 fF | 95.6 MHz |
| fs/27C | 475.9 ohm .. 2.15 kohm | 4.517 | 0.5207 | 19.94 uW | -11.71 mV / 1.648 mV | 0.9387 | 526.4 fF | 140.7 MHz |
| sf/-40C | 367.7 ohm .. 1.754 kohm | 4.771 | 0.8049 | 20.15 uW | -9.572 mV / 1.645 mV | 1.006 | 547.8 fF | 165.6 MHz |
| sf/125C | 797.2 ohm .. 3.477 kohm | 4.362 | 0.9189 | 15.86 uW | -15.17 mV / 1.742 mV | 0.9221 | 507.4 fF | 90.2 MHz |
| sf/27C | 515.7 ohm .. 2.294 kohm | 4.449 | 0.7735 | 17.9 uW | -11.22 mV / 1.614 mV | 0.9535 | 523.8 fF | 132.4 MHz |
| ss/-40C | 383.4 ohm .. 1.798 kohm | 4.689 | 0.7345 | 18.79 uW | -9.147 mV / 1.565 mV | 0.9756 | 540.5 fF | 163.8 MHz |
| ss/125C | 823.2 ohm .. 3.555 kohm | 4.319 | 0.8945 | 15.05 uW | -14.73 mV / 1.675 mV | 0.8963 | 500.9 fF | 89.37 MHz |
| ss/27C | 535 ohm .. 2.349 kohm | 4.39 | 0.6896 | 16.86 uW | -10.82 mV / 1.545 mV | 0.9262 | 516.6 fF | 131.2 MHz |
| typ/-40C | 352.4 ohm .. 1.698 kohm | 4.817 | 0.6449 | 21.33 uW | -9.806 mV / 1.665 mV | 0.9963 | 547.9 fF | 171.1 MHz |
| typ/125C | 771.3 ohm .. 3.375 kohm | 4.377 | 0.7955 | 16.56 uW | -15.37 mV / 1.749 mV | 0.915 | 508.4 fF | 92.75 MHz |
| typ/27C | 496.7 ohm .. 2.224 kohm | 4.478 | 0.6343 | 18.79 uW | -11.42 mV / 1.626 mV | 0.9456 | 524.8 fF | 136.4 MHz |

## The VCR's benches at typ 27 C (extracted)

| V_C [V] | R_eq | zero-current point | a0 | a1 | a2 | a3 (I = a0 + a1 v + a2 v^2 + a3 v^3, +-0.1 V) |
|---|---|---|---|---|---|---|
| 1.15 | 2.224 kohm | -11.39 mV | 5.139 uA | 0.4497 mA/V | -0.009728 mA/V^2 | -0.06529 mA/V^3 |
| 1.30833 | 1.378 kohm | -7.06 mV | 5.139 uA | 0.7248 mA/V | -0.0839 mA/V^2 | -0.2011 mA/V^3 |
| 1.46667 | 990.8 ohm | -5.077 mV | 5.14 uA | 1.008 mA/V | -0.1013 mA/V^2 | -0.2997 mA/V^3 |
| 1.625 | 777.1 ohm | -3.981 mV | 5.14 uA | 1.286 mA/V | -0.08269 mA/V^2 | -0.3718 mA/V^3 |
| 1.78333 | 645 ohm | -3.304 mV | 5.14 uA | 1.55 mA/V | -0.04169 mA/V^2 | -0.4247 mA/V^3 |
| 1.94167 | 557.2 ohm | -2.854 mV | 5.14 uA | 1.795 mA/V | 0.01267 mA/V^2 | -0.4637 mA/V^3 |
| 2.1 | 496.7 ohm | -2.544 mV | 5.14 uA | 2.014 mA/V | 0.07319 mA/V^2 | -0.4923 mA/V^3 |

| figure | at V_C,min (R_max) | at V_C,max (R_min) |
|---|---|---|
| THD, 100 mV / 1 MHz | 0.634 % | 0.319 % |
| phase of Z at 1 MHz | -2.14 deg | -0.474 deg |
| noise density at 1 kHz | 59.8 nV/rtHz | 13.9 nV/rtHz |
| noise density at 1 MHz | 11.7 nV/rtHz | 3.6 nV/rtHz |
| noise, 1 kHz .. 10 MHz | 30.9 uV rms | 10.6 uV rms |
| offset, nominal (offset bench) | -11.39 mV | -2.544 mV |
| offset, MC mean / sigma | -11.42 mV / 542.1 uV | -2.55 mV / 121.9 uV |
| pair mismatch sigma | 0.946 % | 0.225 % |
| supply currents vdd / sg | 4.66 uA / 5.261 uA | 4.463 uA / 5.133 uA |
| C_p at R_max | 524.8 fF | |

Failed simulations: 0.

## Files

- `datasheet/layout.png`
- `datasheet/req_vs_vc.png`
- `datasheet/rows_by_condition.png`
- `netlist/trio_gvcpr3.spice`
- `netlist/trio_gvcpr3_lvs.spice`
- `signoff.json`
- `signoff.md`
- `sizing.json`
- `sizing.md`
