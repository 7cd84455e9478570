# Sign-off: gain-set-ln-pair (trio_gain_set_ln)

**PASS** (post-layout: the extracted view must pass every row)

- Rebuild: `make blocks/gain-set-ln-pair`
- trio-ohm 0.1.0 (source 071c13a); kit [Unreleased] - 2024-10-14; hv models sha256:6d4a014852f8; tools: ngspice ngspice-45, klayout KLayout 0.30.8, magic 8.3.629, netgen Netgen 1.5.321, openvaf OpenVAF-reloaded unknown
- Conditions: corners typ, fs, sf, ss, ff x -40, 27, 125 C on the schematic and the extracted view; Monte Carlo 200 draws (seeds 11..210) at every condition; sigma rows with their 95 % chi-square interval
- Layout: trio_gain_set_ln: DRC 0 items (full kit deck, density included), LVS match, 2519 um^2; trio_gain_set_ln_pair: DRC 0 items (full kit deck, density included), LVS match, 5602 um^2, layout check PASS
- Extraction: Magic, parallel fingers merged into the PCell form (w = n W, ng = n, as in the schematic), metal fill extracted as floating metal and removed exactly (extract.reduce_floating)
- Run time 8 s on 2 processes (schematic 3 s, extracted 3 s, views 5 s); simulations from the ngspice cache: schematic 240 of 240, extracted 240 of 240

The verdict is over the full cross product (15 conditions); the column 'spec conditions' is the worst over the conditions docs/spec.md names (temperatures at typ, corners at 27 C).

| # | row | limit | worst (extracted) | at | margin | schematic worst | 95 % CI of sigma | spec conditions | status |
|---|---|---|---|---|---|---|---|---|---|
| 1 | R_max/R_min over the V_C range | >= 2 | 2.266 | ff/125C | 0.2664 (+13 %) | 2.266 | - | 2.367 at typ/125C PASS | PASS |
| 2 | Quiescent current | <= 40.00 uA | 35.37 uA | ff/-40C | 4.63 uA (+12 %) | 35.37 uA | - | 29.87 uA at typ/-40C PASS | PASS |
| 3 | Pole f_C at R_max (C_p from extraction) | >= 20.00 MHz | 23.14 MHz | ss/125C | 3.14 MHz (+16 %) | 29.01 MHz | - | 26.17 MHz at typ/125C PASS | PASS |
| 4 | THD at 100 mV peak, 1 MHz | <= 1.000 % | 0.739 % | ss/-40C | 0.261 % (+26 %) | 0.741 % | - | 0.607 % at typ/125C PASS | PASS |
| 5 | Zero-current offset, untrimmed 3 sigma | <= 20.000 mV | 8.403 mV | ss/-40C | 11.597 mV (+58 %) | 8.121 mV | 7.652 mV .. 9.318 mV | 8.112 mV at typ/-40C PASS | PASS |
| 6 | Zero-current offset after trim | <= 2.000 mV | 0.978 mV | sf/-40C | 1.022 mV (+51 %) | 1.124 mV | - | 0.928 mV at ff/27C PASS | PASS |
| 7 | Pair mismatch in R_eq, sigma | <= 0.500 % | 0.429 % | ss/-40C | 0.071 % (+14 %) | 0.346 % | 0.391 % .. 0.476 % | 0.420 % at typ/-40C PASS | PASS |
| 8 | Area | <= 3000 um^2 | 2519 um^2 | layout | 481 um^2 (+16 %) | 2519 um^2 | - | 2519 um^2 at layout PASS | PASS |
| 9 | Terminal noise at 10 Hz (R_max) | <= 4.6 uV/rtHz | 3.675 uV/rtHz | ss/125C | 925.5 nV/rtHz (+20 %) | 3.675 uV/rtHz | - | 3.476 uV/rtHz at typ/125C PASS | PASS |
| 10 | Terminal noise at 100 kHz (R_max) | <= 72 nV/rtHz | 65.39 nV/rtHz | ss/125C | 6.607 nV/rtHz (+9 %) | 65.4 nV/rtHz | - | 60.01 nV/rtHz at typ/125C PASS | PASS |

## Offset over temperature after a single trim at 27 C (extracted view, Monte Carlo)

Every draw's two cells trimmed once at 27 C, then measured with that code at every temperature: worst |offset| over draws, cells and V_C. Target <= 2.000 mV at every temperature (met), never above 10.000 mV (held); worst 1.457 mV at ss/-40C (schematic 1.362 mV).

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typ | 1.287 mV | 0.906 mV | 1.067 mV |
| fs | 1.330 mV | 0.892 mV | 1.081 mV |
| sf | 1.150 mV | 0.894 mV | 1.153 mV |
| ss | 1.457 mV | 0.909 mV | 1.089 mV |
| ff | 1.179 mV | 0.928 mV | 1.225 mV |

## Pair layout: trio_gain_set_ln_pair (PASS, `trio-ohm check-layout`)

Fingers read from the GDS. Centroid offset of A against B (gate-area weighted) per device, limit 0.01 um in x and y for the devices with an even number of fingers per cell; drain-left minus drain-right fingers of A and of B (must be equal); runs of fingers without a dummy at both ends: 0. Gradient: pair dR/R under a linear V_T gradient of 1 mV / 100 um: **+0.00e+00 %** along x, **+0.00e+00 %** along y (limit 0.005 %; docs/spec.md "Pair layout").

| device | fingers A / B | dx [um] | dy [um] | drain L-R A / B | status |
|---|---|---|---|---|---|
| M2 | 2 / 2 | +0.0000 | +0.0000 | +0 / +0 | PASS |
| M3 | 4 / 4 | +0.0000 | +0.0000 | +0 / +0 | PASS |
| M1 | 4 / 4 | +0.0000 | +0.0000 | +0 / +0 | PASS |
| MN | 2 / 2 | +0.0000 | +0.0000 | +0 / +0 | PASS |
| MP | 2 / 2 | +0.0000 | +0.0000 | +0 / +0 | PASS |
| MNR | 4 / 4 | +0.0000 | +0.0000 | -4 / -4 | PASS |
| MR | 20 / 20 | +0.0000 | +0.0000 | +0 / +0 | PASS |
| MT3 | 8 / 8 | +0.0000 | +0.0000 | +0 / +0 | PASS |
| MT2 | 4 / 4 | +0.0000 | +0.0000 | +0 / +0 | PASS |
| MT1 | 2 / 2 | -0.0000 | +0.0000 | +0 / +0 | PASS |
| MT0 | 1 / 1 | -44.8800 | +0.0000 | +1 / -1 | REPORTED (one finger per cell (bit 0 of the DAC: 1 LSB of 2**B - 1), mirrored about the centre) |
| MS3 | 8 / 8 | +0.0000 | +0.0000 | +0 / +0 | PASS |
| MS2 | 4 / 4 | +0.0000 | +0.0000 | +0 / +0 | PASS |
| MS1 | 2 / 2 | +0.0000 | +0.0000 | +0 / +0 | PASS |
| MS0 | 1 / 1 | -39.8800 | +0.0000 | +1 / -1 | REPORTED (one finger per cell (bit 0 of the DAC: 1 LSB of 2**B - 1), mirrored about the centre) |

## Files

- `datasheet/biquad.png`
- `datasheet/datasheet.md`
- `datasheet/impedance.png`
- `datasheet/iv.png`
- `datasheet/layout.png`
- `datasheet/monte_carlo.png`
- `datasheet/noise.png`
- `datasheet/placement.png`
- `datasheet/req_vs_vc.png`
- `datasheet/thd.png`
- `layout/check_layout.md`
- `netlist/trio_gain_set_ln.spice`
- `netlist/trio_gain_set_ln_lvs.spice`
- `netlist/trio_gain_set_ln_pair.spice`
- `netlist/trio_gain_set_ln_pair_lvs.spice`
- `signoff.json`
- `signoff.md`
- `sizing.json`
- `sizing.md`
- `views/trio_gain_set_ln.lef`
- `views/trio_gain_set_ln.sym`
- `views/trio_gain_set_ln.va`
- `views/trio_gain_set_ln_pair.sym`
