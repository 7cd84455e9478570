# Low-noise op-amp (variant opamp-ln) for the INA's input stage: spec (issue 17)

The INA's two input op-amps A1, A2 (docs/spec-ina.md, sections 2.4 and 4.5). Same circuit and layout generator as
the committed op-amp (docs/spec-opamp.md: complementary folded-cascode first stage, PMOS common-source second stage,
Miller C_c with a triode-PMOS R_z, beta-multiplier bias), sized for noise: variant `opamp-ln` of
`src/trio_ohm/blocks/opamp/` (size.py `PARAMS["opamp-ln"]`, cell `opamp_ln`, `opamp_ln.spice`, `sizing_ln.json`,
`spec-ln.yaml`). IHP SG13G2, 3.3 V devices, V_DD = 3.3 V, inputs at 1.65 V, C_L = 5 pF; every row is the worst
case over the 5 MOS corners x -40 / 27 / 125 C (rppd and MIM typical; their corners are information), Monte Carlo
200 draws (seeds 1..200) per condition, on the schematic and the extracted view (the extracted one signs off).

## 1. The table

Every limit below was derived by hand from the INA's budget and written into `spec-ln.yaml` before the design was
simulated (commit e73151a); section 4 holds what was measured.

| figure | committed op-amp | opamp-ln limit | reason |
|---|---|---|---|
| input noise, white (min over 10 kHz-1 MHz) | <= 25 nV/rtHz | **<= 10 nV/rtHz** | 1.1 |
| input noise at 10 Hz | - | **<= 500 nV/rtHz** | 1.2 |
| input noise at 1 kHz | <= 100 nV/rtHz | **<= 50 nV/rtHz** | 1.2 |
| supply current | <= 150 uA | **<= 158 uA** | 1.3 |
| area (drawn) | <= 20,000 um^2 | **<= 26,000 um^2** | 1.4 |
| slew rate (follower, 1 V step) | >= 2 V/us | **>= 1 V/us** | 1.5 |
| unity-gain bandwidth (open loop) | >= 3 MHz | >= 3 MHz (kept) | 1.6 |
| phase margin (follower) | >= 60 deg | >= 60 deg (kept) | 1.6 |
| DC open-loop gain | >= 90 dB | >= 90 dB (kept) | 1.6 |
| offset abs(mean) + 3 sigma | <= 1.5 mV | <= 1.5 mV (kept) | 1.6 |
| CMRR (min over MC) | >= 90 dB | >= 90 dB (kept) | 1.6 |
| PSRR+ / PSRR- (nominal and min over MC) | >= 80 dB | >= 80 dB (kept) | 1.6 |
| input common-mode range | 0.8-2.5 V | 0.8-2.5 V (kept) | 1.6 |
| output swing at 100 kOhm to mid-rail | 0.3-3.0 V | 0.3-3.0 V (kept) | 1.6 |

### 1.1 White noise: <= 10 nV/rtHz

The INA's input-referred density (docs/spec-ina.md 4.5) is
e_INA^2 = e_A1^2 + e_A2^2 + 2 x 4kT R_eq + 2 x 4kT R_eq^2 / R_F + (A3 and its resistors) / G1^2, against
<= 30 nV/rtHz white, i.e. 900 (nV)^2/Hz. The gain network's thermal noise is fixed by the gain (R_F / R_eq) and by
R_eq, which the INA owner chooses (the cell is tunable 8.8-24 kOhm); the op-amps' share is the part a design of
the op-amp can buy down. Allocation: the two op-amps together take at most 2/9 of the power (200 (nV)^2/Hz), the
gain network the remaining 7/9 (26.5 nV/rtHz, which a resistive R_G of 2 x R_eq reaches for R_eq <= 20 kOhm at
27 C): each op-amp e_n <= sqrt(100) = **10 nV/rtHz**, at every condition, since the INA's row is a worst case
over the same 15 conditions. (With the committed op-amps, 15-21.6 nV/rtHz each, the op-amps alone take 450-930
(nV)^2/Hz: the whole budget.) Note for the INA owner: at R_eq = 24 kOhm (V_C,min, 27 C) R_G alone is 28.2 nV/rtHz
and R_F's 9.4 nV/rtHz more, so the INA's 30 nV/rtHz row needs R_eq <= ~20 kOhm whatever the op-amp.

### 1.2 1/f noise: <= 500 nV/rtHz at 10 Hz, <= 50 nV/rtHz at 1 kHz

The INA's row is <= 1 uV/rtHz at 10 Hz (unchopped). Resistors (rppd) add essentially no 1/f; the 1/f sources are
the two op-amps and the gain-set cells' mirrors (4.9 uV/rtHz per committed cell: the INA needs a low-noise cell
anyway, docs/spec-ina.md 4.5). Allocation: half the 1/f power to the op-amps, half to the cells:
2 e_op,10^2 <= (1 uV)^2 / 2 -> e_op(10 Hz) <= **500 nV/rtHz**. At 1 kHz a 1/f density is 10 x lower in voltage
(50 nV/rtHz) and the white floor (<= 10 nV/rtHz) adds in power (51 nV/rtHz); the row keeps **50 nV/rtHz**, so that
the 1/f slope between the two points is checked, not assumed. (Committed op-amp: 726 nV/rtHz at 10 Hz and
60.5 nV/rtHz at 1 kHz, ss/125 C.)

### 1.3 Supply current: <= 158 uA

INA row: <= 500 uA for three op-amps and the VCR pair (docs/spec-ina.md table). A3 stays the committed op-amp (its
noise is divided by G1): <= 124 uA signed off (worst, ss/125 C); the pair <= 2 x 30 uA. Left for A1 + A2:
500 - 124 - 60 = 316 uA, **158 uA** each, worst over the conditions.

### 1.4 Area: <= 26,000 um^2

INA row <= 0.1 mm^2 (unchopped). Its estimate at gain 10 (docs/spec-ina.md 4.6) is 82,000 um^2 with three
committed op-amps (3 x 17,912 um^2): the rest (gain-set pair, rppd, +15 % routing) is 28,300 um^2. With A3 committed,
A1 + A2 may take 100,000 - 28,300 - 17,900 = 53,800 um^2: 26,900 um^2 each; the row keeps 26,000 um^2 (3 % for the
INA's routing around two larger cells). At gain 100 the INA estimate (101,000 um^2) is already over its row with the
committed op-amps: that setting needs the narrower R_F of 4.6 before any op-amp change.

### 1.5 Slew rate: >= 1 V/us

The INA has no settling row; its fastest large signal is a full-swing sine at its bandwidth. A1, A2 outputs swing
at most +-1.35 V around 1.65 V; at the gain-100 bandwidth row (30 kHz) that needs 2 pi x 30 kHz x 1.35 V =
0.25 V/us. The row keeps 4x: **1 V/us** covers full swing up to 118 kHz. The committed op-amp's 2 V/us came from its
own table, not from the INA; in the low-noise op-amp C_c grows with G_m (f_u = G_m / 2 pi C_c), and I_top / C_c
would need I_top (noise and supply current) raised with it to hold 2 V/us.

### 1.6 Kept rows

UGB >= 3 MHz and PM >= 60 deg: the INA's stage-1 bandwidth (f_u / G1) and its chopper frequency (f_ch <= BW1 / 10,
docs/spec-ina.md 2.4 and 5.1) were worked out with the committed op-amp's >= 3 MHz. A0, offset, CMRR, PSRR: the
INA's offset (4.1), CMRR (3) and PSRR (4.3) budgets use the committed op-amp's figures for A1, A2. ICMR: A1, A2
take the INA's inputs directly. Swing at 100 kOhm: A1, A2 drive R_F + R_eq >= 225 kOhm and A3's 100 kOhm units.

## 2. Hand analysis (size.py, `--variant opamp-ln --hand`)

Same equations as docs/spec-opamp.md section 2, on the same characterized figures (typ, 27 C unless noted).

### 2.1 White noise sets G_m and the current-source overdrives

    e_n,white^2 = 16 kT / (3 G_m) (1 + (gm_top + gm_bot) / G_m)          (spec-opamp.md 2.3)

With I_D1 per input device at gm/I_D = g, I_top = a I_tail (top sources, and the bottom mirror carries I_top too),
gm_top = 2 I_top / V_ov,p, gm_bot = 2 I_top / V_ov,b:

    (gm_top + gm_bot) / G_m = 2 a (1/V_ov,p + 1/V_ov,b) / g

The committed op-amp: g = 11, a = 1.25, V_ov 0.36 / 0.55 V: the current sources double the pairs' noise power
(1 + 1.05), G_m = 176 uS, 16.0 nV/rtHz at 27 C, 18.5 at 125 C (hand), 21.6 measured at ss/125 C (x1.17: excess noise
of the hv devices, the cascodes and the second stage). For 10 nV/rtHz measured at the worst condition the hand
figure at 125 C must be <= 10 / 1.17 = 8.5 nV/rtHz, i.e. 4.7x less noise power than the committed op-amp.

The current budget (2.2) allows I_tail = 13 I_ref = 26 uA (I_D1 = 13 uA), I_top = 14 I_ref = 28 uA (a = 1.08; the
top sources must carry the whole N-pair tail when it is fully steered, plus a little cascode current). g = 18
(IC = 1.08, moderate inversion: W/L = 67 N, 256 P) gives gm1 = 234 uS, G_m = 468 uS; V_ov,b = 0.60 V (the bottom
mirror, 0.05 V more than committed; the folding node at 0.70 V still leaves the P pair in saturation at 0.8 V in);
V_ov,p stays 0.36 V (the top sources' headroom against V_SG6 at 125 C is what limited the committed op-amp, NOTES.md
item 7). Then gm_top = 156 uS, gm_bot = 93 uS: 1 + 0.53 in power, and

    e_n = 8.5 nV/rtHz at 27 C, 9.8 nV/rtHz at 125 C (hand)

which is 1.15x above the 8.5 nV/rtHz the measured excess asks for: **the white row is expected to fail by ~10-15 %
at the hot corners** within the 158 uA of 2.2. What would close it: g = 20+ (weak inversion, W/L ~ 400 P; the
P pair's drain capacitance on the folding nodes then costs phase margin), or I_tail 16 units (2.2: +10 uA x 1.25
at 125 C, over the supply row), or a single-pair (not complementary) input stage whose top sources carry only the
cascode current (a new topology for the generator, and the 0.8 V end of the ICMR row then needs the P pair alone).

### 2.2 Current budget

    I_DD = I_ref (2 + 1 + T + 2 T_top + I_2) + I_startup = 2 uA x (2 + 1 + 13 + 28 + 18) + 0.7 uA = 124.7 uA (27 C)

The beta multiplier raises it ~25 % at 125 C (committed: 98.9 -> 123.8 uA): 156 uA against 158 uA. The output stage
stays the committed one (I_2 = 18 units = 36 uA, the same M6): p2 = gm6 / C_L,eff is what the phase margin needs
with f_u at the committed op-amp's 4.2 MHz target.

### 2.3 1/f noise sets the gate areas

Measured on the committed op-amp (tt, 27 C, 564 nV/rtHz at 10 Hz), by drawing each group with W and L doubled (4x
the gate area, same W/L) and reading the power that went: top sources 44 %, P pair 31 %, bottom mirror 13 %, N pair
12 %, tails 2 %, cascodes 0 %. Input-referred, a current source's 1/f power scales with (gm_cs / G_m)^2 / (W L), an
input pair's with (gm_pair / G_m)^2 / (W L). For opamp-ln:

| group | committed share | (gm/G_m)^2 vs committed | W L vs committed | opamp-ln share (of the committed total) |
|---|---|---|---|---|
| top sources | 44 % | (156/468 / 111/176)^2 = 0.28 | 1.0 (370 um^2) | 12 % |
| P pair | 31 % | 1 | 3.0 (693 um^2) | 10 % |
| N pair | 12 % | 1 | 1.5 (840 um^2) | 8 % |
| bottom mirror | 13 % | (93/468 / 73/176)^2 = 0.23 | 1.0 (383 um^2) | 3 % |
| tails | 2 % | | | 2 % |

Sum 35 % of the committed power: 0.59 x 726 = 430 nV/rtHz at 10 Hz and ~36 nV/rtHz at 1 kHz at ss/125 C (hand),
against 500 and 50. The areas are floors (size.py `flicker_wl`) beside the offset areas of spec-opamp.md 2.5; the
offset budget then holds with margin (larger pairs, smaller gm_cs / G_m).

### 2.4 Compensation, slew, area

    C_c = G_m / (2 pi f_u),  f_u = 3 MHz x 1.1 x 1.4 / 1.1 = 4.2 MHz  ->  C_c = 17.7 pF (MIM 108.7 um square)
    SR- = min(I_top / C_c, I_2 / (C_L + C_c)) = min(28 / 17.7, 36 / 22.7) = 1.58 V/us (27 C), x0.85 cold

C_c is 2.7x the committed (G_m is); the MIM sits over the transistors (Metal5 / TopMetal1), so it costs area only
where it overhangs them. R_z: ngspice scans it as for the committed op-amp (worst PM over the 15 conditions), then
again on the extracted view.

## 3. Sizing and layout (what changed against the committed op-amp)

    .venv/bin/python src/trio_ohm/blocks/opamp/size.py --variant opamp-ln          # hand + ngspice (R_z scan), ~2 min
    .venv/bin/trio-ohm build opamp-ln -o build/opamp-ln                               # layout, fill, DRC, LVS, extraction
    .venv/bin/python src/trio_ohm/blocks/opamp/size.py --variant opamp-ln --pex build/opamp-ln/pex/opamp_ln_pex.spice
    make blocks/opamp-ln                                                              # build + sign-off (long)

| | committed opamp | opamp-ln |
|---|---|---|
| tails (each pair) | 8 I_ref = 16 uA | 13 I_ref = 26 uA (7 fingers: the tails match nothing) |
| top sources (each) | 10 I_ref = 20 uA | 14 I_ref = 28 uA |
| output stage I_2 | 18 I_ref = 36 uA | 16 I_ref = 32 uA (2.2: the supply row) |
| input pairs | gm/I_D 11; N 73.6/7.62 um x 8, P 92.5/2.505 um x 10 | gm/I_D 18; N 237.4/3.54 um x 12, P 421.4/1.645 um x 22 (20 um fingers) |
| bottom mirror V_ov | 0.55 V | 0.60 V |
| C_c | 6.67 pF, one MIM 66.7 um | 19.5 pF, 2 x 2 MIMs of 57.0 um (the kit's MIM.g: <= 5625 um^2 per device) |
| R_z (MRZ W, L = 1 um) | 1.69 um | 2.58 um (peak of PM(R_z) on the extracted view) |

C_c is 1.21 x the f_u target's (size.py `cc_post_layout`; the committed op-amp uses 1.10): with 1.10 the first
extracted view kept 63.4 deg worst over the 15 conditions, with 1.21 it keeps 65.2 deg (R_z scan on the extracted
view, MRZ W 2.53 / 2.58 um at the peak). The larger P pair's drains load the folding nodes fbl/fbr.

The generator needed three extensions, none of which changes the committed op-amp (its sizing, its netlist and its
LVS reference are byte-identical; its GDS is geometrically identical by KLayout's LayoutDiff and differs only in the
4 bytes of the GDS header's time stamps):

1. ABBA rows take their unit count from the devices' ng (layout.seg_abba); the committed rows' counts were literals.
2. C_c above the kit's largest MIM device (MIM.g, 5625 um^2, `sg13g2_layout.MIM_MAX_AREA_UM2`) becomes a full grid
   of equal MIMs (size.py N_CC; netlist XCC1..XCCn), drawn under one Metal5 plate and one TopMetal1 plate
   (layout `_draw_mim`, MIM_GAP 1.2 um): the first drawing with one 108.7 um MIM failed MIM.g.
3. The fill thins its Activ tiles where drawn + fill would exceed AFil.g1 (55 %): the wide input pairs bring the
   drawn Activ to 38.9 % and the fill took it to 59.3 % (layout.fill `_thin_activ`, before the GatPoly fill; a cell
   under the limit, as every committed one, keeps its fill unchanged).

Drawn: 161.9 x 141.4 um = 22,889 um^2, kit DRC (full deck) 0 items, LVS match, Magic extraction (C, fill reduced).

## 4. Measured: `make blocks/opamp-ln` (both views, 15 conditions, MC 200 per condition)

`blocks/opamp-ln/signoff.md` (every figure, both views) and `blocks/opamp-ln/datasheet/`. Worst over the 15
conditions on the extracted view (the sign-off's verdict), beside the committed op-amp's (blocks/opamp, extracted):

| row | opamp-ln limit | opamp-ln worst (at) | typ 27 C | verdict | committed opamp worst (at) |
|---|---|---|---|---|---|
| white noise | <= 10 nV/rtHz | 12.27 nV/rtHz (ss/125 C) | 10.01 | **FAIL** (-23 %) | 21.6 nV/rtHz (ss/125 C) |
| noise at 10 Hz | <= 500 nV/rtHz | 410.3 nV/rtHz (ss/125 C) | 320.9 | PASS (+18 %) | 726 nV/rtHz (ss/125 C, schematic; no row) |
| noise at 1 kHz | <= 50 nV/rtHz | 35.3 nV/rtHz (ss/125 C) | 27.9 | PASS (+29 %) | 60.5 nV/rtHz (ss/125 C) |
| supply current | <= 158 uA | 152.3 uA (ss/125 C) | 120.5 | PASS (+4 %) | 124.3 uA (ss/125 C) |
| UGB (open loop) | >= 3 MHz | 4.74 MHz (ff/-40 C) | 6.71 | PASS (+58 %) | 4.95 MHz (ff/-40 C) |
| phase margin (follower) | >= 60 deg | 65.2 deg (ss/125 C) | 74.6 | PASS (+9 %) | 68.0 deg (ff/-40 C) |
| offset abs(mean) + 3 sigma | <= 1.5 mV | 0.892 mV (ff/125 C) | 0.848 | PASS (+41 %) | 1.31 mV (ss/125 C) |
| slew rate, falling | >= 1 V/us | 0.42 V/us (fs/-40 C) | 0.50 | **FAIL** (-58 %) | 2.63 V/us (ff/-40 C) |
| slew rate, rising | >= 1 V/us | 1.91 V/us (ff/-40 C) | 2.48 | PASS (+91 %) | 4.73 V/us (ff/-40 C) |
| DC gain | >= 90 dB | 134.2 dB (ff/125 C) | 147.7 | PASS | 132.3 dB |
| CMRR (min over MC) | >= 90 dB | 108.1 dB (ss/-40 C) | | PASS | 104.0 dB |
| PSRR+ / PSRR- (min over MC) | >= 80 dB | 96.9 / 97.9 dB (ff/-40 C) | | PASS | 91.0 / 92.8 dB |
| ICMR | 0.8-2.5 V | 0.5-3.1 V | | PASS | 0.4-3.2 V |
| swing at 100 kOhm | 0.3-3.0 V | 0.2-3.2 V | | PASS | 0.2-3.2 V |
| area | <= 26,000 um^2 | 22,889 um^2 | | PASS (+12 %) | 17,912 um^2 |

Passive corners (information, as for the committed op-amp: rppd and MIM +-10 % at ff/-40, typ/27, ss/125 C,
extracted): I_DD 179.4 uA (ss/125 C, res_bcs: the beta multiplier's ~1/R^2; committed 146.4 uA), phase margin
57.5 deg (ss/125 C, res_bcs, cap_bcs; committed 60.9 deg), UGB >= 3.50 MHz, falling slew 0.34 V/us, white noise
13.1 nV/rtHz. The rppd spread is the thinnest point of the supply row, as in the committed op-amp (a trimmed or
temperature-compensated R_B would remove it).

White noise per temperature (extracted, all five corners): 8.32-8.50 nV/rtHz at -40 C (pass), 9.92-10.10 nV/rtHz
at 27 C (ff and sf pass, typ, ss and fs fail by <= 1 %), 12.07-12.27 nV/rtHz at 125 C (fail). Falling slew:
0.42-0.44 V/us at -40 C, 0.49-0.51 at 27 C, 0.75-0.79 at 125 C, all 15 conditions fail.

## 5. The two rows not met, why, and what each would cost

**White noise (10 nV/rtHz; 12.3 measured at 125 C).** The hand analysis (2.1) said so before the measurement: within
the 158 uA row the first stage can have G_m ~ 470-500 uS and the current sources add 1 + 0.5 in power; the hv
devices' measured thermal noise is 1.17-1.27 x the 16 kT / 3 G_m figure, and kT itself is 1.33 x at 125 C. The
supply row is at +4 % already (152.3 uA at ss/125 C). What the schematic showed in the design loop (ss/125 C,
before C_c's last +10 %, which does not move the white floor):

| change | white at ss/125 C | what it costs |
|---|---|---|
| as signed off | 12.2 nV/rtHz | - |
| N pair W x2 (gm/I_D -> ~21) | 11.3 | N-pair row 2x taller: ~+2,500 um^2 |
| P pair W x2 | 11.6 | +~2,500 um^2; the P pair's drains load fbl/fbr (phase margin) |
| both pairs W x2 | 10.8 | ~+5,000 um^2 (over the area row); still 8 % over the limit |
| G_m x 1.5 (tails 13 -> 20 units, top sources 14 -> 21) | ~10 (hand) | I_DD +42 uA at 27 C, ~205 uA at ss/125 C (row 158) |

So 10 nV/rtHz at 125 C in this topology needs about 205 uA per op-amp: the INA's 500 uA row would then hold only if
A3 and the VCR pair took <= 90 uA together. Met at -40 C everywhere and at 27 C on two of five corners.

**Falling slew (1 V/us; 0.42-0.79 measured).** Three things add up on the bench's 1 V falling step (1 ns edge):
(1) C_c is 19.5 pF (G_m / 2 pi f_u with G_m 2.7x the committed), so o1 first has to rise ~0.6 V at
I_top / C_c = 1.44 V/us before M6 turns off (~0.4 us of dead time); (2) the class-A sink then discharges C_L + C_c
at I_2 / (C_L + C_c) = 32 uA / 24.5 pF = 1.3 V/us, less the current that o1's continuing rise pulls through C_c:
0.8-0.9 V/us measured between 80 % and 20 % (schematic, ff/-40 C); (3) the input step couples through the large
input pairs' C_gs (the tails tp, tn jump 0.6 / 0.3 V in 5 ns) and dips out by 0.21 V within 1.4 ns, just past the
80 % level (1.95 V), so the bench's t(80 %) is taken at the dip and the figure becomes 0.6 V / (t20 - 6.0 us) =
0.42-0.44 V/us cold. Rising slew passes (1.91 V/us worst). What would meet 1 V/us: a class-AB output stage (the
sink no longer limited to I_2) plus a smaller C_c, or a slew-boost of the first stage; I_2 alone would need ~2x
(+32 uA at 27 C: over the supply row). The limit stays: its reason (1.5) does not depend on this design.

## 6. What next

1. The INA owner decides the noise / current split: either the op-amp's white row moves with a written reason (e.g.
   the INA's R_eq at <= 18 kOhm leaves 12 nV/rtHz to each op-amp within the same 30 nV/rtHz, at 27 C and without
   R_F's own noise), or the INA's supply row gives each input op-amp ~205 uA.
2. Class-AB output (a floating-gate or translinear control of M6 / M7) with C_c split so that the slew no longer
   scales with C_c; the generator's output row would need the extra devices.
3. A single-pair input stage for the INA's mid-rail inputs (A1, A2 see the INA's inputs, 0.8-2.5 V): a P pair alone
   reaches ~2.1 V at ss/-40 C (spec-opamp.md 2.1), so the ICMR row would have to move first.
