# Sign-off: filter-tune (trio_filter_tune)

**FAIL** (post-layout: the extracted view must pass every row)

- Rebuild: `make blocks/filter-tune`
- trio-ohm 0.1.0 (source d1ec238); kit [Unreleased] - 2024-10-14; hv models sha256:9e93aedbfc17; tools: ngspice ngspice-45, klayout KLayout 0.30.8, magic 8.3.629, netgen Netgen 1.5.321, openvaf OpenVAF-reloaded unknown
- Conditions: corners typ, fs, sf, ss, ff x -40, 27, 125 C on the schematic and the extracted view; Monte Carlo 200 draws (seeds 11..210) at every condition; sigma rows with their 95 % chi-square interval
- Layout: trio_filter_tune: DRC 0 items (full kit deck, density included), LVS match, 4185 um^2
- Extraction: Magic, parallel fingers merged into the PCell form (w = n W, ng = n, as in the schematic), metal fill extracted as floating metal and removed exactly (extract.reduce_floating)
- Run time 3 s on 2 processes (schematic 1 s, extracted 1 s, views 2 s); simulations from the ngspice cache: schematic 120 of 120, extracted 120 of 120

The verdict is over the full cross product (15 conditions); the column 'spec conditions' is the worst over the conditions docs/spec.md names (temperatures at typ, corners at 27 C).

| # | row | limit | worst (extracted) | at | margin | schematic worst | 95 % CI of sigma | spec conditions | status |
|---|---|---|---|---|---|---|---|---|---|
| 1 | R_max/R_min over the V_C range | >= 1.4 | 1.415 | ff/125C | 0.0153 (+1 %) | 1.415 | - | 1.44 at typ/125C PASS | PASS |
| 2 | Quiescent current | <= 40.00 uA | 39.58 uA | ff/-40C | 0.42 uA (+1 %) | 39.58 uA | - | 33.36 uA at typ/-40C PASS | PASS |
| 3 | Pole f_C at R_max (C_p from extraction) | >= 20.00 MHz | 29.64 MHz | ss/125C | 9.64 MHz (+48 %) | 40.67 MHz | - | 32.70 MHz at typ/125C PASS | PASS |
| 4 | THD at 100 mV peak, 1 MHz | <= 1.000 % | 0.662 % | ss/-40C | 0.338 % (+34 %) | 0.668 % | - | 0.480 % at typ/-40C PASS | PASS |
| 5 | Zero-current offset, untrimmed 3 sigma | <= 20.000 mV | 6.669 mV | sf/125C | 13.331 mV (+67 %) | 6.670 mV | 6.073 mV .. 7.395 mV | 6.635 mV at sf/27C PASS | PASS |
| 6 | Zero-current offset after trim | <= 2.000 mV | 1.518 mV | ss/27C | 0.482 mV (+24 %) | 1.314 mV | - | 1.518 mV at ss/27C PASS | PASS |
| 7 | Pair mismatch in R_eq, sigma | <= 0.500 % | 0.235 % | fs/-40C | 0.265 % (+53 %) | 0.214 % | 0.214 % .. 0.260 % | 0.226 % at typ/-40C PASS | PASS |
| 8 | Area | <= 3000 um^2 | 4185 um^2 | layout | -1185 um^2 (-40 %) | 4185 um^2 | - | 4185 um^2 at layout FAIL | FAIL |

## Rows not met

- **Area**: 4185 um^2 at layout against <= 3000 um^2. Reason (docs/spec.md row 8): Area: 3000 um^2 confirmed as the limit; the drawn layout does not meet it (3,810 um^2). The row is per cell (the title of this spec): `trio-ohm verify` takes the single cell as drawn; a pair is two cells, so it is held to 2 x 3000 um^2. Estimate from the sizing (devices with contacted diffusion, +40 % wiring, a guard ring 4 um each side): 2690-2790 um^2. Measured (2026-12-16, default sizings, boundary with its density fill, the kit's full DRC deck 0 items, LVS match; laygo2 backend, the klayout.db backend checked for gain-set): | variant | single, iso well | pair (per cell) | |---|---|---| | gain-set | 3,810 um^2 (3,920 with M2 on the substrate) | 7,116 um^2 (3,558) | | filter-tune | 4,185 um^2 | 7,710 um^2 (3,855) | | micro-bias | 3,926 um^2 | 7,309 um^2 (3,655) | From 8,890 um^2 (gain-set, iso) by: the trim DAC's bits drawn as folded fingers up to 2.4 um wide (bit i = 2**i units of 0.3/2.945 um, same L; 20 trim and reference fingers instead of 143 and 33 switch fingers instead of 127, `trio_ohm/dac.py`, one description for the schematic, the LVS netlist and the layout), each bit's switch beside it (its ts<i> track in one channel), NMOS dummies of one finger, MNR in a row of its own so that the substrate row is no wider than the isolated well, the PMOS rows packed to that width, the M3 spines over the row ends, 1.6 um guard rings and 0.7 um between devices. The extracted pole improved with it (worst sf/125 C 20.7 -> 24.9 MHz, typ 27.8 -> 34.0 MHz: fewer and shorter `in` drains and tracks). The extracted pair mismatch is the figure to watch: 0.42 % (200 draws, typ/fs/sf at 27 C) against 0.30 % on the schematic, inside the 0.5 % of row 7 with 15 % margin (40 draws over every temperature: 0.46 %; the layout before the folding: 0.33 % at 40 draws). Engineering reason the limit is not met: the drawn Activ of the devices is about 510 um^2 (M1 = 2 x 3.93/10 um with two L = 10 um dummies, M2/M3 at L = 10 um with four dummies, the DAC), and what the cell adds around it is fixed by rules, not slack: each of the six device rows carries its M2 channel of 2-6 um (every DAC bit needs its own ts<i> and tn<i> track besides in, gt and the supplies), the isolated p-well takes about 5 um of rings on every side (ptap ring, NWell ring over nBuLay, NWell spacing), the NMOS and PMOS regions each need their guard ring and 6.6 um between them, and the kit's density minimums (Metal1 and Activ >= 35 %) must hold inside the cell's own boundary: with 1.2 um rings Metal1 fell to 34.5 % and the fill frame it then needs cost more than the rings saved. 3000 um^2 needs a change of the circuit, not of the layout: a DAC with fewer routed bits (e.g. segmented, or fewer bits with a coarser LSB) or shorter L for M1/M2/M3 (L = 10 um comes from matching and lambda). The limit stays; the area row fails at sign-off until then.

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
- `netlist/trio_filter_tune.spice`
- `netlist/trio_filter_tune_lvs.spice`
- `netlist/trio_filter_tune_pair.spice`
- `signoff.json`
- `signoff.md`
- `sizing.json`
- `sizing.md`
- `views/trio_filter_tune.lef`
- `views/trio_filter_tune.sym`
- `views/trio_filter_tune.va`
- `views/trio_filter_tune_pair.sym`
