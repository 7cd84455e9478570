# Sign-off: micro-bias-pair (trio_micro_bias)

**FAIL** (post-layout: the extracted view must pass every row)

- Rebuild: `make blocks/micro-bias-pair`
- trio-ohm 0.1.0 (source d1ec238); kit [Unreleased] - 2024-10-14; hv models sha256:9e93aedbfc17; tools: ngspice ngspice-45, klayout KLayout 0.30.8, magic 8.3.629, netgen Netgen 1.5.321, openvaf OpenVAF-reloaded unknown
- Conditions: corners typ, fs, sf, ss, ff x -40, 27, 125 C on the schematic and the extracted view; Monte Carlo 200 draws (seeds 11..210) at every condition; sigma rows with their 95 % chi-square interval
- Layout: trio_micro_bias: DRC 0 items (full kit deck, density included), LVS match, 3926 um^2; trio_micro_bias_pair: DRC 0 items (full kit deck, density included), LVS match, 7309 um^2
- Extraction: Magic, parallel fingers merged into the PCell form (w = n W, ng = n, as in the schematic), metal fill extracted as floating metal and removed exactly (extract.reduce_floating)
- Run time 3 s on 2 processes (schematic 1 s, extracted 1 s, views 2 s); simulations from the ngspice cache: schematic 120 of 120, extracted 120 of 120

The verdict is over the full cross product (15 conditions); the column 'spec conditions' is the worst over the conditions docs/spec.md names (temperatures at typ, corners at 27 C).

| # | row | limit | worst (extracted) | at | margin | schematic worst | 95 % CI of sigma | spec conditions | status |
|---|---|---|---|---|---|---|---|---|---|
| 1 | R_max/R_min over the V_C range | >= 1.4 | 1.398 | ff/125C | -0.001519 (-0 %) | 1.398 | - | 1.422 at typ/125C PASS | FAIL |
| 2 | Quiescent current | <= 40.00 uA | 19.13 uA | ff/-40C | 20.87 uA (+52 %) | 19.13 uA | - | 16.15 uA at ff/27C PASS | PASS |
| 3 | Pole f_C at R_max (C_p from extraction) | >= 20.00 MHz | 22.30 MHz | ss/125C | 2.30 MHz (+11 %) | 33.46 MHz | - | 24.65 MHz at typ/125C PASS | PASS |
| 4 | THD at 100 mV peak, 1 MHz | <= 1.000 % | 0.685 % | ss/-40C | 0.315 % (+32 %) | 0.685 % | - | 0.495 % at typ/-40C PASS | PASS |
| 5 | Zero-current offset, untrimmed 3 sigma | <= 20.000 mV | 6.588 mV | sf/125C | 13.412 mV (+67 %) | 6.579 mV | 6.000 mV .. 7.306 mV | 6.500 mV at sf/27C PASS | PASS |
| 6 | Zero-current offset after trim | <= 2.000 mV | 1.508 mV | typ/-40C | 0.492 mV (+25 %) | 1.457 mV | - | 1.508 mV at typ/-40C PASS | PASS |
| 7 | Pair mismatch in R_eq, sigma | <= 0.500 % | 0.309 % | fs/-40C | 0.191 % (+38 %) | 0.322 % | 0.282 % .. 0.343 % | 0.304 % at ss/27C PASS | PASS |
| 8 | Area | <= 3000 um^2 | 3926 um^2 | layout | -926 um^2 (-31 %) | 3926 um^2 | - | 3926 um^2 at layout FAIL | FAIL |

## Rows not met

- **R_max/R_min over the V_C range**: 1.398 at ff/125C against >= 1.4. Reason (docs/spec.md row 1): Tuning ratio: revised from 2:1 to 1.4:1. Hand analysis. Eq. (7) with the two thresholds kept apart (M2's may carry body effect) is R_eq = 1/(k_n (V_C - V_SS - V_TN2 - V_TN3)), so R_max/R_min = (V_C,max - V_SS - V_TN2 - V_TN3)/(V_C,min - V_SS - V_TN2 - V_TN3). With the signal ground at mid-rail, V_C,max <= V_DD = +1.65 V and V_SS = -1.65 V (signal-ground coordinates). At the low end eq. (8) requires V_C,min - V_TN2 >= V_in,peak: M2 must still be in triode at +100 mV, otherwise the diode M3 alone sets R_eq (1/g_m3) and its square law gives HD2 = V_pk/(4 V_ov3) ~ 2.5 %. With V_TN2 = V_TN3 = 0.68 V (kit, typ, M2 in an isolated p-well so it has no body effect; on the p-substrate V_TN2 = 1.07 V) the square law gives at most (3.3 - 1.36)/(0.97 + 0.10 + margin) = 1.8:1 (1.5:1 on the substrate), and exactly 2:1 only at zero margin, i.e. with THD far above the limit at V_C,min. Simulation. On the kit's PSP models M2 conducts below its extrapolated V_T (moderate inversion), which the sizer uses: with W2/W3 chosen so that a2 of eq. (17) is cancelled across the range and THD held within 60 % of its limit, one cell tunes 1.50:1 at typ, 27 C, and 1.42:1 at the worst condition (125 C, where R_eq rises and the fixed V_C range covers less). 2:1 would need V_C about 0.6 V above the supply or a signal ground below mid-rail, neither of which the system has. Engineering reason for the change: a 2:1 ratio is beyond one cell of this topology at 3.3 V with a mid-rail ground while THD <= 1 % holds at R_max. The limit is set to 1.4:1, below the worst measured 1.42:1. Wider ranges are covered by a family of cells: `trio-ohm size` names the smallest family for any request (8k:24k takes three cells). Sign-off beyond the stated conditions (blocks/, 2026-12-16: every corner at every temperature, extracted): ff at 125 C gives 1.397 (gain-set) and 1.398 (micro-bias), 0.2 % under the limit; filter-tune 1.415. At the conditions this table states (corners at 27 C, temperatures at typ) the worst is 1.42-1.44. ff and 125 C both lower the thresholds, so V_C,min - V_TN2 - V_TN3 grows and the fixed V_C range spans less ratio. The sizer sets V_C,min by THD at typ -40 C, ss 27 C, ff 27 C and typ 27 C and checks the ratio at the stated conditions only; a lower V_C,min is blocked by THD at the cold and slow corners, so holding 1.4 at ff 125 C needs the sizer to trade THD margin (60 % of its limit today) for ratio, or a trimmed V_C range per die. Open; reported as a failing row of the cross product, the limit stays.
- **Area**: 3926 um^2 at layout against <= 3000 um^2. Reason (docs/spec.md row 8): Area: 3000 um^2 confirmed as the limit; the drawn layout does not meet it (3,810 um^2). The row is per cell (the title of this spec): `trio-ohm verify` takes the single cell as drawn; a pair is two cells, so it is held to 2 x 3000 um^2. Estimate from the sizing (devices with contacted diffusion, +40 % wiring, a guard ring 4 um each side): 2690-2790 um^2. Measured (2026-12-16, default sizings, boundary with its density fill, the kit's full DRC deck 0 items, LVS match; laygo2 backend, the klayout.db backend checked for gain-set): | variant | single, iso well | pair (per cell) | |---|---|---| | gain-set | 3,810 um^2 (3,920 with M2 on the substrate) | 7,116 um^2 (3,558) | | filter-tune | 4,185 um^2 | 7,710 um^2 (3,855) | | micro-bias | 3,926 um^2 | 7,309 um^2 (3,655) | From 8,890 um^2 (gain-set, iso) by: the trim DAC's bits drawn as folded fingers up to 2.4 um wide (bit i = 2**i units of 0.3/2.945 um, same L; 20 trim and reference fingers instead of 143 and 33 switch fingers instead of 127, `trio_ohm/dac.py`, one description for the schematic, the LVS netlist and the layout), each bit's switch beside it (its ts<i> track in one channel), NMOS dummies of one finger, MNR in a row of its own so that the substrate row is no wider than the isolated well, the PMOS rows packed to that width, the M3 spines over the row ends, 1.6 um guard rings and 0.7 um between devices. The extracted pole improved with it (worst sf/125 C 20.7 -> 24.9 MHz, typ 27.8 -> 34.0 MHz: fewer and shorter `in` drains and tracks). The extracted pair mismatch is the figure to watch: 0.42 % (200 draws, typ/fs/sf at 27 C) against 0.30 % on the schematic, inside the 0.5 % of row 7 with 15 % margin (40 draws over every temperature: 0.46 %; the layout before the folding: 0.33 % at 40 draws). Engineering reason the limit is not met: the drawn Activ of the devices is about 510 um^2 (M1 = 2 x 3.93/10 um with two L = 10 um dummies, M2/M3 at L = 10 um with four dummies, the DAC), and what the cell adds around it is fixed by rules, not slack: each of the six device rows carries its M2 channel of 2-6 um (every DAC bit needs its own ts<i> and tn<i> track besides in, gt and the supplies), the isolated p-well takes about 5 um of rings on every side (ptap ring, NWell ring over nBuLay, NWell spacing), the NMOS and PMOS regions each need their guard ring and 6.6 um between them, and the kit's density minimums (Metal1 and Activ >= 35 %) must hold inside the cell's own boundary: with 1.2 um rings Metal1 fell to 34.5 % and the fill frame it then needs cost more than the rings saved. 3000 um^2 needs a change of the circuit, not of the layout: a DAC with fewer routed bits (e.g. segmented, or fewer bits with a coarser LSB) or shorter L for M1/M2/M3 (L = 10 um comes from matching and lambda). The limit stays; the area row fails at sign-off until then.

## Files

- `datasheet/biquad.png`
- `datasheet/datasheet.md`
- `datasheet/impedance.png`
- `datasheet/iv.png`
- `datasheet/layout.png`
- `datasheet/monte_carlo.png`
- `datasheet/noise.png`
- `datasheet/req_vs_vc.png`
- `datasheet/thd.png`
- `netlist/trio_micro_bias.spice`
- `netlist/trio_micro_bias_lvs.spice`
- `netlist/trio_micro_bias_pair.spice`
- `netlist/trio_micro_bias_pair_lvs.spice`
- `signoff.json`
- `signoff.md`
- `sizing.json`
- `sizing.md`
- `views/trio_micro_bias.lef`
- `views/trio_micro_bias.sym`
- `views/trio_micro_bias.va`
- `views/trio_micro_bias_pair.sym`
