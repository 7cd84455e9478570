# Sign-off: opamp-ln (opamp_ln)

**FAIL** (post-layout: the extracted view must pass every row)

- Rebuild: `make blocks/opamp-ln`
- trio-ohm 0.1.0 (source a63a224); kit [Unreleased] - 2024-10-14; hv models sha256:6d4a014852f8; tools: ngspice ngspice-45, klayout KLayout 0.30.8, magic 8.3.629, netgen Netgen 1.5.321, openvaf OpenVAF-reloaded unknown
- Conditions: corners typ, ff, ss, fs, sf x -40, 27, 125 C on the schematic and the extracted view; Monte Carlo 200 draws (seeds 1..200) at every condition; sigma rows with their 95 % chi-square interval
- Layout: opamp_ln: DRC 0 items (full kit deck, density included), LVS match, 22889 um^2
- Extraction: Magic, parallel fingers merged into the PCell form (w = n W, ng = n, as in the schematic), metal fill extracted as floating metal and removed exactly (extract.reduce_floating)
- Run time 56 s on 1 processes (schematic 11 s, extracted 11 s, views 45 s); simulations from the ngspice cache: schematic 240 of 240, extracted 240 of 240

The verdict is over the full cross product (15 conditions); the column 'spec conditions' is the worst over the conditions docs/spec.md names (temperatures at typ, corners at 27 C).

| # | row | limit | worst (extracted) | at | margin | schematic worst | 95 % CI of sigma | spec conditions | status |
|---|---|---|---|---|---|---|---|---|---|
| 1 | DC open-loop gain | >= 90 dB | 134.2 dB | ff/125C | 44.17 dB (+49 %) | 134.2 dB | - | 139.1 dB at typ/125C PASS | PASS |
| 2 | Unity-gain bandwidth (open loop) | >= 3.00 MHz | 4.74 MHz | ff/-40C | 1.74 MHz (+58 %) | 4.90 MHz | - | 4.91 MHz at ff/27C PASS | PASS |
| 3 | Phase margin (unity-gain follower, Tian) | >= 60 deg | 65.21 deg | ss/125C | 5.213 deg (+9 %) | 69.79 deg | - | 68.91 deg at ss/27C PASS | PASS |
| 4 | Input offset |mean| + 3 sigma (MC) | <= 1.500 mV | 0.892 mV | ff/125C | 0.608 mV (+41 %) | 0.904 mV | - | 0.889 mV at typ/125C PASS | PASS |
| 5 | CMRR at DC, min over MC draws | >= 90 dB | 108.1 dB | ss/-40C | 18.12 dB (+20 %) | 107.2 dB | - | 108.3 dB at typ/-40C PASS | PASS |
| 6 | PSRR+ at DC (nominal) | >= 80 dB | 100.7 dB | ff/-40C | 20.69 dB (+26 %) | 100.7 dB | - | 103 dB at ff/27C PASS | PASS |
| 7 | PSRR- at DC (nominal) | >= 80 dB | 104 dB | ff/-40C | 24.03 dB (+30 %) | 104 dB | - | 105.9 dB at typ/-40C PASS | PASS |
| 8 | PSRR+ at DC, min over MC draws | >= 80 dB | 96.9 dB | ff/-40C | 16.9 dB (+21 %) | 96.41 dB | - | 98.39 dB at ff/27C PASS | PASS |
| 9 | PSRR- at DC, min over MC draws | >= 80 dB | 97.92 dB | ff/-40C | 17.92 dB (+22 %) | 97.88 dB | - | 98.91 dB at typ/-40C PASS | PASS |
| 10 | Input noise at 10 Hz | <= 500 nV/rtHz | 410.3 nV/rtHz | ss/125C | 89.67 nV/rtHz (+18 %) | 410.3 nV/rtHz | - | 396.6 nV/rtHz at typ/125C PASS | PASS |
| 11 | Input noise at 1 kHz | <= 50 nV/rtHz | 35.31 nV/rtHz | ss/125C | 14.69 nV/rtHz (+29 %) | 35.31 nV/rtHz | - | 34.23 nV/rtHz at typ/125C PASS | PASS |
| 12 | Input noise, white floor (min over 10 kHz-1 MHz) | <= 10 nV/rtHz | 12.27 nV/rtHz | ss/125C | -2.269 nV/rtHz (-23 %) | 12.26 nV/rtHz | - | 12.17 nV/rtHz at typ/125C FAIL | FAIL |
| 13 | Input common-mode range, low end | <= 800.000 mV | 500.000 mV | typ/125C | 300.000 mV (+38 %) | 500.000 mV | - | 500.000 mV at typ/125C PASS | PASS |
| 14 | Input common-mode range, high end | >= 2500.000 mV | 3100.000 mV | ff/125C | 600.000 mV (+24 %) | 3100.000 mV | - | 3200.000 mV at typ/125C PASS | PASS |
| 15 | Output swing low (100 kOhm to mid-rail) | <= 300.000 mV | 200.000 mV | typ/125C | 100.000 mV (+33 %) | 200.000 mV | - | 200.000 mV at typ/125C PASS | PASS |
| 16 | Output swing high (100 kOhm to mid-rail) | >= 3000.000 mV | 3200.000 mV | typ/125C | 200.000 mV (+7 %) | 3200.000 mV | - | 3200.000 mV at typ/125C PASS | PASS |
| 17 | Slew rate, rising (follower, 1 V step) | >= 1 MV/s | 1.914 MV/s | ff/-40C | 913.9 kV/s (+91 %) | 1.95 MV/s | - | 2.066 MV/s at typ/-40C PASS | PASS |
| 18 | Slew rate, falling (follower, 1 V step) | >= 1 MV/s | 420.7 kV/s | fs/-40C | -579.3 kV/s (-58 %) | 430.8 kV/s | - | 430.1 kV/s at typ/-40C FAIL | FAIL |
| 19 | Supply current | <= 158.00 uA | 152.30 uA | ss/125C | 5.70 uA (+4 %) | 152.30 uA | - | 148.94 uA at typ/125C PASS | PASS |
| 20 | Area (drawn, fill inside the boundary) | <= 26000 um^2 | 22889 um^2 | layout | 3111 um^2 (+12 %) | 22889 um^2 | - | 22889 um^2 at layout PASS | PASS |

## Views

- Symbol netlisted by xschem (`x1 INP INN OUT VDD VSS opamp_ln`) and driven as a follower: out - inp +6.8 uV at 1.0 V, +6.4 uV at 2.3 V, I_DD 119.7 uA
- Verilog-A model against the extracted netlist at typ/27: **PASS** (a0_db +0.0001, ugb -0.00411, pm_ol -0.179, pm -0.509, ugb_loop -0.00405, idd +7.47e-06; datasheet/datasheet.md)

## Information (no limit): min .. max over the conditions

| figure | schematic | extracted |
|---|---|---|
| loop-gain UGB (follower) | 4.469 .. 8.589 MHz | 4.312 .. 8 MHz |
| gain margin (follower) | 21.79 .. 28.74 dB | 22.35 .. 29.5 dB |
| open-loop phase margin (inn at AC ground) | 72.27 .. 84.75 deg | 68.4 .. 81.48 deg |
| offset mean (MC) | -0.01373 .. -0.002896 mV | -0.01534 .. -0.01175 mV |
| offset sigma (MC) | 0.2746 .. 0.2971 mV | 0.2696 .. 0.2922 mV |
| open-loop UGB at ICMR low end | 1.945 .. 5.856 MHz | 1.918 .. 5.589 MHz |
| open-loop UGB at ICMR high end | 1.714 .. 3.595 MHz | 1.666 .. 3.433 MHz |
| A0 at 0.3 V out, 100 kOhm | 93.94 .. 123.7 dB | 93.94 .. 123.7 dB |
| A0 at 3.0 V out, 100 kOhm | 115 .. 131 dB | 115 .. 131 dB |
| settling to 1 mV after 1 V step | 0.6351 .. 0.9018 us | 0.6249 .. 0.8966 us |
| small-step overshoot | 0 .. 0.02 % | 0 .. 0.06 % |
| PSRR+ at 1 kHz | 71.56 .. 72.94 dB | 71.52 .. 72.91 dB |
| PSRR- at 1 kHz | 102.4 .. 107 dB | 102.6 .. 107.9 dB |
| noise at 100 kHz | 8.454 .. 12.52 nV/rtHz | 8.45 .. 12.51 nV/rtHz |
| start-up ok (1 = both ramps) | 1 .. 1  | 1 .. 1  |

## Passive corners (information: not part of the conditions above)

rppd res_bcs / res_wcs (sheet resistance -10 % / +10 %; the beta multiplier's I_ref goes as ~1/R^2) and MIM cap_bcs / cap_wcs (C_c -10 % / +10 %), at ff/-40 C, typ/27 C, ss/125 C (spec.yaml `passive_corners`).

| figure | limit | schematic worst (at) | extracted worst (at) | extracted margin |
|---|---|---|---|---|
| Supply current | <= 158 uA | 179.4 uA (ss/125C, res_bcs, cap_wcs) | 179.4 uA (ss/125C, res_bcs, cap_wcs) | -14 % |
| Slew rate, falling (follower, 1 V step) | >= 1 V/us | 0.3497 V/us (ff/-40C, res_wcs, cap_wcs) | 0.3416 V/us (ff/-40C, res_wcs, cap_wcs) | -66 % |
| Phase margin (unity-gain follower, Tian) | >= 60 deg | 62.72 deg (ss/125C, res_bcs, cap_bcs) | 57.52 deg (ss/125C, res_bcs, cap_bcs) | -4 % |
| Unity-gain bandwidth (open loop) | >= 3 MHz | 3.595 MHz (ff/-40C, res_wcs, cap_wcs) | 3.503 MHz (ff/-40C, res_wcs, cap_wcs) | +17 % |
| Input noise, white floor (min over 10 kHz-1 MHz) | <= 10 nV/rtHz | 13.05 nV/rtHz (ss/125C, res_wcs, cap_wcs) | 13.06 nV/rtHz (ss/125C, res_wcs, cap_wcs) | -31 % |

## Notes (hand-written; appended by the op-amp's sign-off hooks for variant opamp-ln)

* Limits: `src/trio_ohm/blocks/opamp/spec-ln.yaml`, each derived from the INA's budget before the design was
  measured (docs/spec-opamp-ln.md section 1). The verdict above and docs/spec-opamp-ln.md section 4 say which rows
  are not met and why.

## Rows not met

- **Input noise, white floor (min over 10 kHz-1 MHz)**: 12.27 nV/rtHz at ss/125C against <= 10 nV/rtHz. Reason (docs/spec.md row 12): none written
- **Slew rate, falling (follower, 1 V step)**: 420.7 kV/s at fs/-40C against >= 1 MV/s. Reason (docs/spec.md row 18): none written

## Files

- `datasheet/bode.png`
- `datasheet/datasheet.md`
- `datasheet/layout.png`
- `datasheet/noise.png`
- `datasheet/offset_mc.png`
- `datasheet/step.png`
- `netlist/opamp_ln.spice`
- `netlist/opamp_ln_lvs.spice`
- `signoff.json`
- `signoff.md`
- `sizing.json`
- `views/opamp_ln.lef`
- `views/opamp_ln.sym`
- `views/opamp_ln.va`
- `views/opamp_ln_example.sch`
- `views/opamp_ln_model.json`
- `views/opamp_ln_va.spice`
