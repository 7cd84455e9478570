# Sign-off: gain-set-ln (trio_gain_set_ln)

**PASS** (post-layout: the extracted view must pass every row)

- Rebuild: `make blocks/gain-set-ln`
- trio-ohm 0.1.0 (source 071c13a); kit [Unreleased] - 2024-10-14; hv models sha256:6d4a014852f8; tools: ngspice ngspice-45, klayout KLayout 0.30.8, magic 8.3.629, netgen Netgen 1.5.321, openvaf OpenVAF-reloaded unknown
- Conditions: corners typ, fs, sf, ss, ff x -40, 27, 125 C on the schematic and the extracted view; Monte Carlo 200 draws (seeds 11..210) at every condition; sigma rows with their 95 % chi-square interval
- Layout: trio_gain_set_ln: DRC 0 items (full kit deck, density included), LVS match, 2519 um^2
- Extraction: Magic, parallel fingers merged into the PCell form (w = n W, ng = n, as in the schematic), metal fill extracted as floating metal and removed exactly (extract.reduce_floating)
- Run time 636 s on 2 processes (schematic 632 s, extracted 2 s, views 4 s); simulations from the ngspice cache: schematic 0 of 240, extracted 240 of 240

The verdict is over the full cross product (15 conditions); the column 'spec conditions' is the worst over the conditions docs/spec.md names (temperatures at typ, corners at 27 C).

| # | row | limit | worst (extracted) | at | margin | schematic worst | 95 % CI of sigma | spec conditions | status |
|---|---|---|---|---|---|---|---|---|---|
| 1 | R_max/R_min over the V_C range | >= 2 | 2.266 | ff/125C | 0.2664 (+13 %) | 2.266 | - | 2.367 at typ/125C PASS | PASS |
| 2 | Quiescent current | <= 40.00 uA | 35.37 uA | ff/-40C | 4.63 uA (+12 %) | 35.37 uA | - | 29.87 uA at typ/-40C PASS | PASS |
| 3 | Pole f_C at R_max (C_p from extraction) | >= 20.00 MHz | 23.14 MHz | ss/125C | 3.14 MHz (+16 %) | 29.01 MHz | - | 26.17 MHz at typ/125C PASS | PASS |
| 4 | THD at 100 mV peak, 1 MHz | <= 1.000 % | 0.739 % | ss/-40C | 0.261 % (+26 %) | 0.741 % | - | 0.607 % at typ/125C PASS | PASS |
| 5 | Zero-current offset, untrimmed 3 sigma | <= 20.000 mV | 8.442 mV | ss/-40C | 11.558 mV (+58 %) | 8.121 mV | 7.688 mV .. 9.362 mV | 8.142 mV at typ/-40C PASS | PASS |
| 6 | Zero-current offset after trim | <= 2.000 mV | 0.921 mV | fs/27C | 1.079 mV (+54 %) | 1.124 mV | - | 0.921 mV at fs/27C PASS | PASS |
| 7 | Pair mismatch in R_eq, sigma | <= 0.500 % | 0.368 % | ss/-40C | 0.132 % (+26 %) | 0.346 % | 0.335 % .. 0.408 % | 0.359 % at typ/-40C PASS | PASS |
| 8 | Area | <= 3000 um^2 | 2519 um^2 | layout | 481 um^2 (+16 %) | 2519 um^2 | - | 2519 um^2 at layout PASS | PASS |
| 9 | Terminal noise at 10 Hz (R_max) | <= 4.6 uV/rtHz | 3.675 uV/rtHz | ss/125C | 925.5 nV/rtHz (+20 %) | 3.675 uV/rtHz | - | 3.476 uV/rtHz at typ/125C PASS | PASS |
| 10 | Terminal noise at 100 kHz (R_max) | <= 72 nV/rtHz | 65.39 nV/rtHz | ss/125C | 6.607 nV/rtHz (+9 %) | 65.4 nV/rtHz | - | 60.01 nV/rtHz at typ/125C PASS | PASS |

## Offset over temperature after a single trim at 27 C (extracted view, Monte Carlo)

Every draw's two cells trimmed once at 27 C, then measured with that code at every temperature: worst |offset| over draws, cells and V_C. Target <= 2.000 mV at every temperature (met), never above 10.000 mV (held); worst 1.378 mV at typ/-40C (schematic 1.362 mV).

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typ | 1.378 mV | 0.804 mV | 1.082 mV |
| fs | 1.197 mV | 0.921 mV | 1.156 mV |
| sf | 1.329 mV | 0.809 mV | 1.258 mV |
| ss | 1.325 mV | 0.889 mV | 1.376 mV |
| ff | 1.189 mV | 0.761 mV | 1.054 mV |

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
- `netlist/trio_gain_set_ln.spice`
- `netlist/trio_gain_set_ln_lvs.spice`
- `netlist/trio_gain_set_ln_pair.spice`
- `signoff.json`
- `signoff.md`
- `sizing.json`
- `sizing.md`
- `views/trio_gain_set_ln.lef`
- `views/trio_gain_set_ln.sym`
- `views/trio_gain_set_ln.va`
- `views/trio_gain_set_ln_pair.sym`
