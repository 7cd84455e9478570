# Three-op-amp instrumentation amplifier (issue 17): analysis and spec, first milestone

IHP SG13G2, 3.3 V devices only (`sg13_hv_nmos` / `sg13_hv_pmos`), V_DD = 3.3 V, signal ground / reference 1.65 V.
Built from committed, unmodified blocks: the op-amp (`src/trio_ohm/blocks/opamp/opamp.spice`, signed off:
A0 >= 132 dB, UGB >= 4.95 MHz, offset 3 sigma 1.34 mV, CMRR >= 102 dB, noise 15-21.6 nV/rtHz white and
60.5 nV/rtHz at 1 kHz, I_DD <= 124 uA), the gain-set pair (`blocks/gain-set-pair/netlist/trio_gain_set_pair.spice`,
R_eq 24.0 kOhm at V_C,min = 2.38 V and 8.78 kOhm at V_DD, typ 27 C; 17.1-33.7 kOhm at V_C,min over the 15
conditions; pair mismatch <= 0.5 % sigma; a 5-bit offset trim per cell) and kit rppd resistors. The block is in
`src/trio_ohm/blocks/ina/` (size.py, ina_g10.spice, ina_g100.spice, benches/, run.py, results.md).

Status of this milestone: the analysis (sections 2-5), the unchopped and chopped schematics of both gain
settings, the unchopped figures over the 15 conditions and a first chopped measurement (section 6, `results.md`).
Not done: the ripple filter, the chopped rows over the conditions, the layout, DRC/LVS, extraction, the sign-off
(section 7). Everything measured here is the schematic (pre-layout).

**The first design answer, in one paragraph.** Grounded VCR cells can set a three-op-amp INA's gain only as R_G's
two halves; with the pair's `sg` as R_G's floating midpoint (not the signal ground) the first stage's CM gain is
1 and the gain follows G2 (1 + R_F / R_eq(V_C)) to 0.01 %. But with the committed gain-set cell, the unchopped
INA cannot meet the user's CMRR, PSRR, drift and noise rows, and its gain moves 4-7 % per 100 mV of input CM:
these come from the cell itself (its replica-balanced zero-current point, its trimmed offset drift, its mirror's
noise, eq. 7' with V_sg = V_cm), not from the INA around it. Chopping removes the static ones (measured CMRR
100-114 dB, PSRR- 106-120 dB, offset < 90 uV untrimmed) but not the noise. What the table needs next is a cell
decision (a low-noise, better-matched VCR variant) before any layout of this INA.

## 1. The table: verdict per row, then the fixed table

The user's table, each row confirmed or revised with its reason (sections 2-5 give the analysis, section 6 the
measurements; "measured" = this milestone's schematic figures, `results.md`).

| figure | user: no chopping / chopping | verdict | reason |
|---|---|---|---|
| gain settings, tunable by V_C over the cell's ratio | 10 and 100 / same | confirmed; defined | the setting is the gain at V_C,min (typ, 27 C); V_C up to V_DD raises it by the cell's ratio times (G1-1)/G1: measured 9.95 -> 25.5 and 99.4 -> 268.6 at typ 27 C (section 2.4) |
| gain vs the formula over V_C, after a one-point trim | within 1 % / same | confirmed; defined | formula G2 (1 + R_F / R_eq(V_C)), R_eq of a stand-alone cell of the pair at the same condition (its datasheet curve); trim = one scale factor at V_C,min. Measured <= 0.01 % (section 6) |
| gain error untrimmed (corners) | within 10 % / same | **kept; not met at a fixed V_C** by the committed cell: the block needs V_C from a replica loop (outside it) | G1 - 1 = R_F / R_eq, and the cell's R_eq at a fixed V_C spans 17.1-33.7 kOhm over the 15 conditions (-29 % / +40 % of 24.0 kOhm; the cell's spec has no absolute-R row, only its ratio). No resistor of the INA can track it (rppd moves +-10 % and 1.7 % per 100 K the other way). V_C is the gain control: a one-point trim of V_C per die and temperature, or a third gain-set cell servoed against an rppd (a master-slave loop, one more op-amp) holds the gain to the rppd's ratio accuracy. The limit is not moved: it is met only with V_C from such a loop, which this block does not contain (listed as not met) |
| CMRR at DC, incl. mismatch, gain 10 / 100 | >= 80 / 90 dB / >= 110 dB | **kept; the unchopped mode cannot meet it with the committed cell** (measured 40.2 / 38.7 dB min over the draws); the chopped mode is the INA's CMRR mode (100-114 dB measured, tt 27 C, 3 draws; not yet over the conditions) | every placement of a grounded VCR that sets the gain lets it see the input common mode (section 3). The cell's zero-current balance is a replica (M1 mirrors MN, a finger of M3, from the `sg` gate), so a CM step moves I3 and I1 together; what is left is their mismatch, 1.1-1.3 % of I3 (docs/spec.md row 5): a CM conductance g_cm ~ 1 % of g_m3 per cell, CMRR1 = 1 / (R_eq dg_cm) ~ 40-50 dB, the same at gain 10 and 100. It is a property of the committed cell, not of the placement: 80 dB needs dg_cm 100 x smaller (10^4 x the replica's area). Chopping turns this static CM-to-differential error into an offset that the chopper modulates away; that is the mode that can meet the table. The unchopped limit is not lowered to what the cell gives: it stays, listed as not met, with this reason |
| PSRR at DC | >= 80 dB / >= 100 dB | **kept; not met unchopped** by the committed cell (PSRR- 41.1 / 39.7 dB, PSRR+ 63.2 / 62.5 dB worst at gain 10 / 100, measured); chopped kept | V_SS is the source of M3 and of its replica MN: a V_SS step moves both currents, and their mismatch leaves a differential current, the same mechanism as CMRR (PSRR- 39.7-48.6 dB min over the draws). V_DD reaches the terminal through M1's and MN's output conductances (MN's drain is MP's gate, which follows V_DD) and the DAC's mirror: nominally the same in both cells (PSRR+ 110-133 dB without mismatch), with mismatch 62.5-90 dB, lowest at ff/125 C. Chopping removes both (measured PSRR- 106-120 dB chopped, tt 27 C, 3 draws) |
| input offset, 3 sigma | <= 1.5 mV / <= 20 uV | kept, **defined as after the per-die trim** of the pair's DACs; measured abs(mean) + 3 sigma 1.54 / 1.62 mV at gain 10 / 100 (ff/27 C, 10 draws, largest draw 0.70 / 0.80 mV): marginal, not met as measured; chopped kept (53-87 uV untrimmed, measured) | untrimmed, each cell's zero-current offset (12.6 mV 3 sigma per cell, signed-off pair) appears at the input one to one (section 4.1): several mV. The pair's trim pins are the INA's offset trim (one LSB of either cell moves the INA offset by ~1.15 mV at R_max / G1-independent); residual after trim <= LSB/2 plus op-amp drift |
| offset drift -40..125 C | <= 5 uV/C / <= 0.2 uV/C | **kept; not met unchopped** by the committed cell (8.2 / 9.0 uV/C measured) | each draw trimmed at 27 C, measured at -40 and 125 C with that code (mc.cir step 3). Each cell's trimmed zero-current offset moves 1.64-1.90 mV over -40..125 C (its own sign-off, docs/spec.md row 6) and reaches the input one to one: up to ~2 x 1.9 mV / 165 K = 23 uV/C for the pair in the worst case, 8-9 uV/C over 10 draws. Chopping removes it |
| input noise, white / at 10 Hz | <= 30 nV/rtHz / <= 1 uV/rtHz; chopped <= 35 nV/rtHz flat | **kept; not met** by the committed cell (section 4.5); the route is a low-noise cell | the gain-set cell's own current noise, referred through R_eq, is 4.9 uV/rtHz at 10 Hz and 67 nV/rtHz at 100 kHz per cell (measured, typ 27 C, R_max; a resistor would be 20 nV/rtHz): M1 mirrors a one-finger replica (0.59 x 7.29 um) with gain ng3 = 4, so MN's 1/f and thermal noise reach the terminal x 16 in power. Two cells in the signal path give 5.5-7.6 uV/rtHz at 10 Hz and 71-121 nV/rtHz white (min of 10 and 100 kHz) over the 15 conditions (measured INA; 34-60 nV/rtHz at V_C = V_DD, where R_eq is 2.1-3 x lower). The limits are the user's and reachable with a cell whose mirror is not a single small replica finger; they stay as the target and are listed as not met |
| residual chopping ripple, input-referred | - / <= 5 uV peak | kept (chopped: milestone 2) | section 5.3: with a first-order ripple filter it needs the stage-1 offset trimmed first (the pair's DACs) |
| bandwidth at gain 100 | >= 30 kHz / set by the filter-tune corner, 0.5-5 kHz over V_C | confirmed unchopped at the setting (70.7 kHz worst, measured; at V_C = V_DD, gain 220-316, 24.2 kHz: the row is the gain-100 setting); **chopped revised: 2.0-5.0 kHz (typ) over V_C with an external 3.7 nF, a 2.5:1 range (2.1:1 worst)** | the filter-tune cell tunes R 8.43-21.5 kOhm (2.55:1 typ, 2.13:1 worst, not 10:1), so one capacitor gives a 2.1-2.5:1 corner range, not 0.5-5 kHz. At 8.4-21.5 kOhm a kHz corner needs 3.7-15 nF: 2.5-10 mm^2 of MIM (1.5 fF/um^2), 17-67 x the chopped area limit; the capacitor is off chip (a pin), section 5.4 |
| THD, 1 kHz, 1 Vpp out, gain 10 | <= -60 dBc / same | confirmed | the two cells are driven in antiphase, so their even-order terms cancel in the difference; measured -71.1 dBc worst (ss/-40 C) |
| supply current | <= 500 uA / <= 600 uA | confirmed | 3 op-amps (<= 124 uA each) + the pair (<= 2 x 30 uA): <= 432 uA worst by the blocks' sign-offs; measured 436.5 uA worst (ff/125 C), 383 uA at typ 27 C |
| area | <= 0.1 mm^2 / <= 0.15 mm^2 | confirmed by estimate (no layout yet) | three op-amps as drawn 3 x 17,912 um^2, the pair 5,498 um^2, rppd: gain 10 about 10,000 um^2, gain 100 about 25,000 um^2; plus ~15 % routing: about 80,000 / 97,000 um^2 (section 4.6). Gain 100 is the tight one |

### The fixed table (the limits the INA blocks are signed off against)

Conditions: worst over 5 corners x -40/27/125 C and Monte Carlo (200 draws for sign-off), post-layout,
input-referred; V_cm = ref = 1.65 V; V_C = V_C,min unless stated; the offset rows after the per-die trim of the
pair's DACs (pins tna*, tnb*), trimmed at 27 C.

| figure | no chopping | chopping |
|---|---|---|
| gain settings (gain at V_C,min, typ 27 C), tunable by V_C over the cell's ratio | 10 and 100 | same |
| gain vs G2 (1 + R_F / R_eq(V_C)) over V_C, after a one-point trim | within 1 % | same |
| gain error untrimmed | within 10 % (needs V_C from a replica loop outside the block; at a fixed V_C the cell's R_eq spread, -29 / +40 %, is not met) | same |
| CMRR at DC, gain 10 / 100, incl. mismatch (min over the draws) | >= 80 / 90 dB (not met by the committed cell: section 3) | >= 110 dB |
| PSRR+ / PSRR- at DC (min over the draws) | >= 80 / 80 dB (not met by the committed cell: section 4.3) | >= 100 dB |
| input offset, 3 sigma, after the per-die trim of the pair's DACs | <= 1.5 mV | <= 20 uV |
| offset drift -40..125 C, after one trim at 27 C | <= 5 uV/C (not met by the committed cell) | <= 0.2 uV/C |
| input noise, white / at 10 Hz | <= 30 nV/rtHz / <= 1 uV/rtHz (not met by the committed cell) | <= 35 nV/rtHz flat (not met by the committed cell) |
| residual chopping ripple at the output, input-referred | - | <= 5 uV peak |
| bandwidth at gain 100 | >= 30 kHz at the setting | 2.0-5.0 kHz over V_C (typ), external 3.7 nF |
| THD, 1 kHz, 1 Vpp out, gain 10 | <= -60 dBc | same |
| supply current | <= 500 uA | <= 600 uA |
| area | <= 0.1 mm^2 | <= 0.15 mm^2 (without the external capacitor) |

## 2. Where grounded resistors can set the gain

The cell is a grounded resistor: between its terminal `in` and its signal ground `sg` conducts M2 (triode, gate
V_C, body on `in`), and from `in` to the rails conduct M3 (diode to V_SS) and M1 (PMOS from V_DD) whose currents
balance at V_in = V_sg because M1 mirrors MN, a finger of M3 with its gate on `sg`. Small-signal, at the
zero-current point (eq. 7' of docs/spec.md):

    i_in = (g2 + g3) (v_in - v_sg) + g_cm v_sg,     g2 = beta2 (V_C - V_SG - V_T0),  g3 = k3 V_ov3,
    g_cm = g_m3 - g_m(MN) x ng3 (+ the DAC's share)  ~ 0 by the replica, ~ 1 % of g_m3 by its mismatch        (C1)

The three-op-amp INA has four resistor places: R_G (between A1's and A2's inverting inputs), the two R_F,
and the difference stage's four. Only R_G and the difference stage's ground leg have an end on a fixed node.

### 2.1 R_G split into two grounded halves, midpoint on the signal ground

Each half then is R_eq from A1's (A2's) inverting input to 1.65 V: two separate non-inverting amplifiers,

    V_oa - 1.65 = G1 (V_inp - 1.65),   G1 = 1 + R_F / R_eq     for the differential AND the common mode        (S1)

* common-mode range: the first stage amplifies V_cm - 1.65 V by G1. With the op-amp's swing 0.3-3.0 V:
  |V_cm - 1.65 V| <= 1.35 V / G1 = 135 mV at gain 10 and 27 mV at G1 = 50; and each cell sees V_cm - 1.65 V plus
  the signal, within the +-100 mV its THD row allows. Measured (dc bench with the midpoint on a 1.65 V source,
  gain 10, typ): V_cm = 1.45 V drives both first-stage outputs to 0.05 V, 1.85 V to 3.28 V.
* CMRR: the CM reaches the output through the two gains' difference, CMRR1 = G1 / dG1 = 1 / (dR/R): with the
  pair's 0.42 % sigma (signed off), 3 sigma ~ 38 dB.
This placement is only usable with the input's CM held at the signal ground, which an INA cannot assume.

### 2.2 R_G split into two halves, the pair's `sg` as R_G's own midpoint (the chosen one)

The pair has one `sg` pin for both cells. Left unconnected to anything else it is R_G's midpoint, as in the
classic INA: for a differential signal, by symmetry, it stays where the CM is and each cell is R_eq to an AC
ground (M2 to the midpoint, M3/M1 to the rails); for a common-mode signal the midpoint follows (its DC is set by
KCL: the two M2 currents must cancel, so V_sg = V_na = V_nb at V_d = 0), M2 carries nothing (V_DS = 0) and
M3's and M1's current changes cancel by the replica (C1). Then

    G1 = 1 + R_F / R_eq(V_C, V_sg = V_cm),   A_cm1 = 1 + R_F g_cm,   CM-to-differential: R_F dg_cm           (S1')
    CMRR1 = G1 / (R_F dg_cm) ~ 1 / (R_eq dg_cm)   (independent of G)                                           (S3)

Measured (typ 27 C, gain 10, no mismatch): A_cm1 = 1.06 (V_cm 1.45 -> 1.85 V moves each first-stage output
by 0.425 V, against 4 V with the midpoint on 1.65 V); the gain follows the formula within 8 ppm over V_C
(84 ppm at gain 100). What the floating midpoint does not remove:

* the mismatch term dg_cm of (S3): it sets the unchopped CMRR (section 3);
* the gain's dependence on V_cm. With the midpoint at V_cm, eq. 7' reads
  1/R_eq = beta2 (V_C - V_cm - V_T0) + k3 (V_cm - V_SS - V_T0), so dG1/dV_cm = R_F (k3 - beta2) (with the body
  terms): V_C is referred to ground, not to the midpoint. Measured (`cmr.cir`, typ 27 C, gain 10): +6.5 % at
  V_cm = 1.55 V, -3.9 % at 1.75 V, +15 % at 1.45 V; at all 15 conditions the gain stays within 1 % only inside
  1.65 +- 0.05 V (the bench's 0.1 V grid shows 1.65-1.75 V) and within 10 % over 1.45-1.55 .. 1.75-2.15 V. Above
  V_cm ~ V_C,min - V_TN (2.05-2.45 V at V_C,min) M2 turns off, the midpoint has no DC path and the stage fails
  (the outputs rail). So the floating midpoint buys a CM gain of 1 (the CM no longer rails the first stage, as
  it does in 2.1) but not a CM range for the gain: that needs V_C to follow the midpoint with a slope near
  1 - k3/beta2 (a V_C generator that follows V_cm; one more amplifier), or an input CM held at 1.65 V by the
  application (a bridge at mid-supply). Checked with a bench source as that generator (`cmr_vctrack.cir`, gain
  10, typ 27 C, V_C = 2.38 V + a (V_cm - 1.65 V)): a = 0.5 keeps the gain within -0.7 / +1.1 % over V_cm
  1.15-1.75 V and within 5.3 % over 1.05-1.95 V (a = 0: +15 % at 1.45 V; a = 0.7-1.0 over-compensate, -6 to -7 %
  at 1.55 V); above ~2.4 V the stage still fails. This is a property of any use of the cell with its `sg` not on a fixed
  node, and is written here as the first design answer: with the committed cell, a three-op-amp INA whose gain
  is set by grounded VCRs works at a CM within about +-50 mV (1 % gain) to +-100-400 mV (10 %) of 1.65 V.

### 2.3 The difference stage's ground leg, or a T-network

A grounded VCR as the difference amplifier's R4 (non-inverting leg to ref) has a floating rppd R2 as its
partner: the CMRR then rests on a VCR matching an rppd over V_C and temperature (R_eq moves 1.5 x over
temperature, rppd 1.7 %): below 20 dB. A T-network (R_a, R_b floating, the VCR from their node to ground) makes
the feedback R_a + R_b + R_a R_b / R_eq, but the non-inverting leg would need the same impedance to ground,
which a grounded element in a T cannot give (it gives R_a + R_b || R_eq). Matched grounded resistors at both
inputs of A3 change only its noise gain, not its gain. Rejected.

### 2.4 Chosen topology and sizing (size.py)

    stage 1  A1, A2 non-inverting, R_F (rppd, 1 um wide) from each output to its inverting input, the gain-set
             pair between the inverting inputs, its sg = the floating midpoint (internal net cm)
    stage 2  A3 difference amplifier of identical rppd units R_u = 100 kOhm (2 x 771 um): R1 = R3 = R_u,
             R2 = R4 = G2 units in series
    G = G2 (1 + R_F / R_eq(V_C)),  setting at R_eq = R_max = 24.02 kOhm (V_C,min, typ 27 C)

| setting | G1 | G2 | R_F | G at V_DD (typ 27 C) | why |
|---|---|---|---|---|---|
| 10 | 10 | 1 | 216.2 kOhm (1 x 836 um) | 25.5 measured | all gain in stage 1: A3's errors / G1 |
| 100 | 50 | 2 | 1.177 MOhm (1 x 4554 um) | 268.6 measured | G2 = 2 keeps R_F at 1.2 MOhm (area) and raises A3's CMRR3 = G1 (1 + G2) / Delta |

Loading: each op-amp output sees R_F + R_eq >= 225 kOhm and R_u = 100 kOhm (the op-amp's class-A output wants
>= 100 kOhm, docs/spec-opamp.md note 2). Stage-1 bandwidth f_u / G1: ~500 kHz at G1 = 10, ~100 kHz at 50, so
the gain-100 bandwidth is ~90 kHz at the setting and ~33 kHz at the top of the V_C range (G1 = 135).

## 3. CMRR budget per stage (unchopped)

| stage | mechanism | formula | figure |
|---|---|---|---|
| A1, A2 | op-amp CMRR (min over MC 102 dB each), their difference | input-referred directly | ~99 dB |
| stage 1 network | cells' CM conductance mismatch dg_cm (C1) | CMRR1 = 1 / (R_eq dg_cm) | hand: dg_cm ~ sqrt(2) x 1.2 % x g_m3, g_m3 ~ 0.4 / R_eq: 47 dB at 1 sigma, 38 dB at 3 sigma; measured (whole INA) 38.7-47.8 dB min over 10 draws per condition, 39-90 dB over all draws, the same at gain 10 and 100 |
| A3 network | rppd ratio mismatch Delta of R1..R4 | CMRR3 = G1 (1 + G2) / Delta | Delta sigma 0.088 % (G2 = 1) / 0.076 % (G2 = 2): 77.6 dB / 96.3 dB at 3 sigma |
| A3 | op-amp CMRR, referred through G1 | ~ G1 x 102 dB | > 120 dB |

The rppd mismatch is the kit's (`resistors_mod_mismatch.lib`: smm_rsh 1.5 % um, smm_w, smm_l): measured
sigma(dR/R) of a pair 0.274 % at 2 x 40 um and 0.0614 % at 8 x 160 um, i.e. 2.45 % um / sqrt(W L) per pair
(1.73 % um per resistor); the difference stage's units (2 x 771 um, 1542 um^2) give 0.044 % per resistor. What
the difference stage's matching must be: Delta such that CMRR3 >= the INA limit + 6 dB, i.e. Delta (3 sigma) <=
G1 (1 + G2) 10^(-(L + 6)/20): for the user's 80 dB at gain 10 that is 0.1 % (units of >= 1,100 um^2); for 90 dB at
gain 100, 0.15 %. The units drawn meet both; the stage-1 term does not, and it sets the row (section 1).

## 4. Offset, noise and the other budgets (unchopped)

### 4.1 Offset
Each cell's zero-current offset V_z (12.6 mV 3 sigma per cell untrimmed, signed off) makes a current V_z / R_eq
that flows through R_F: the INA's input offset is V_z,A - V_z,B, one to one, independent of G1. The op-amps add
V_os1 - V_os2 (0.44 mV sigma each: 1.9 mV 3 sigma for the pair) and A3's V_os3 (1 + G2) / (G1 G2) (0.27 mV
3 sigma at gain 10). Untrimmed 3 sigma is therefore ~18 mV. The pair's DACs trim the total: one LSB of cell A
or B moves the INA's offset by +-I_LSB R_eq = 1.15 mV (at R_max) whatever G1; the trim range +-16 LSB each
covers it. Residual <= LSB / 2 = 0.58 mV plus the DAC's DNL (measured largest draw 0.70 mV at gain 10): uniform
quantization alone is 3 sigma = 3 x LSB / sqrt(12) = 1.0 mV, so the 1.5 mV row is met only with little margin
(measured 1.54 mV abs(mean) + 3 sigma on 10 draws at ff/27 C: not met as measured).
Drift after one 27 C trim: each cell's mismatch has its own tempco (the pair's sign-off: <= 1.9 mV over
-40..125 C per cell at the cell's terminal), the op-amps' drift, and R_eq's 1.5 x change over temperature
scaling the trimmed currents: measured per draw (mc.cir step 3).

### 4.2 Gain accuracy
Loop gain error 1 / (A0 beta) ~ G1 / 4e6: < 0.003 %. R_F / R_eq: the cell's R_eq at the midpoint (V_sg = V_cm)
is its stand-alone R_eq at sg = 1.65 V: formula error <= 0.01 % (measured). Untrimmed: the cell's spread (row 3).

### 4.3 PSRR
V_DD: the op-amps (>= 91 dB MC) and the cells: MN's drain is MP's gate (V_DD - V_SG,P), so a V_DD step changes
MN's current by its output conductance and M1's by its own, and the DAC's mirror follows V_DD too; nominally the
same in both cells (measured 110-133 dB without mismatch), with mismatch 62.5-90 dB (worst ff/125 C). V_SS: M3 and
MN share it, mismatch as for CMRR (C1): PSRR- ~ 1 / (R_eq dg_ss), measured 39.7-48.6 dB min over the draws.

### 4.4 THD
Each cell sees +-V_d / 2 (+-25 mV peak at gain 10, 1 Vpp out), in antiphase: the even-order terms of the two
cells are common mode (the midpoint moves at 2 f) and the difference cancels them; the cells' odd terms at
25 mV are ~ (25/100)^2 of their 100 mV figure. Measured -75.2 dBc at typ 27 C, -71.1 dBc worst (ss/-40 C).

### 4.5 Noise
The INA's input-referred density is e_n^2 = e_A1^2 + e_A2^2 + (i_nA^2 + i_nB^2) R_eq^2 + 4 kT R_eq^2 / R_F x 2 +
(A3 and its resistors) / G1^2. The op-amps give 15-21.6 nV/rtHz white each (21-31 nV/rtHz for two) and 60.5
nV/rtHz at 1 kHz. A resistor as R_G would add sqrt(2 x 4 kT R_eq) = 28 nV/rtHz: the user's 30 nV/rtHz white is
already tight with ideal resistors (the op-amp's noise would need to fall to ~10 nV/rtHz). The committed cell
is much noisier than a resistor: its terminal current noise, referred by R_eq (measured alone, typ 27 C, R_max,
noise.cir-style .noise through a current sense) is 16.8 uV/rtHz at 1 Hz, 4.86 uV at 10 Hz, 426 nV at 1 kHz,
138 nV at 10 kHz and 67 nV at 100 kHz: 1/f up to beyond 100 kHz. M1 mirrors MN (one finger, 0.59 x 7.29 um,
4.3 um^2) with gain ng3 = 4, so MN's and MP's gate noise reach the terminal x 16 in power, and both are small.
Nothing in the INA can lower that (the cells' noise current sees R_F on one side and the input on the other);
the remedy is a cell whose M1 mirror has a replica of area comparable to M3 (a low-noise variant of the VCR
generator) - outside this block, and listed as not met.

### 4.6 Area (estimate, no layout yet)
Op-amp as drawn 17,912 um^2 x 3 = 53,736; the pair 5,498 (drawn, gain-set pair); rppd at ~1.6 um pitch per um
of width: R_F 2 x 836 um x 1.6 = 2,700 (gain 10) / 2 x 4,554 um x 1.6 = 14,600 (gain 100); R_u units 2 um wide at
~3 um pitch: 4 x 771 x 3 = 9,300 / 6 x 771 x 3 = 13,900; routing and fill +15 %: ~82,000 um^2 (gain 10) and
~101,000 um^2 (gain 100). Gain 100 sits at the limit: R_F narrower (0.5 um) would halve its area at a 0.5 %
rppd mismatch that only moves the gain (not the CMRR).

## 5. Chopper scheme (analysis; the chopped schematic is milestone 2)

### 5.1 Where the choppers sit
* CH1 at the INA's inputs (four hv transmission gates, clock phi / phi_b from a bench source): swaps inp/inn.
* The demodulator in A3 itself: A3's two resistor networks swap roles (feedback <-> reference leg) with its
  op-amp inputs, so A3's own offset and its rppd mismatch are chopped too (a single-ended output cannot be
  demodulated by a switch after it). What stage 1 does statically - op-amp offsets, the cells' offsets, the
  CM-to-differential conversion of (S3), the V_SS term - comes out of A3 as a square wave at f_ch: CMRR and PSRR-
  become offset-like and are removed; that is why the chopped column can keep 110 / 100 dB.
* f_ch: the modulated signal must pass stage 1 (bandwidth f_u / G1 ~ 500 kHz at G1 = 10, 100 kHz at 50):
  f_ch <= BW1 / 10, i.e. ~50 kHz at gain 10 and ~10 kHz at gain 100; settling error ~ 2 f_ch tau.

### 5.2 Noise when chopped
Chopping moves the 1/f noise out of the band only where its corner is below f_ch. The cells' corner is above
100 kHz (section 4.5): at f_ch = 10-50 kHz the chopped floor is the cells' density there, ~sqrt(2) x (100-140)
nV/rtHz, so the chopped 35 nV/rtHz row is out of reach with the committed cell (listed, as in 4.5).

### 5.3 Residual ripple
The ripple is the stage-1 offset (and the CM error) up-modulated: a square wave of peak V_os,in G at the
output. A first-order filter at f_c attenuates its fundamental by f_c / f_ch: with f_c = 5 kHz and f_ch = 50 kHz
only 10x, so 5 uV input-referred needs V_os,in <= ~40 uV before chopping: the pair's trim (residual ~0.6 mV) is
not enough; a second filter order or a ripple-reduction loop is needed. Kept as the limit; milestone 2.

### 5.4 The ripple filter with the filter-tune cell
A grounded R sets a pole where a current drives a node with R and C to ground; a first-order low-pass with unit
DC gain and a grounded R is x - HP(x), HP = series C into the grounded R (corner 1 / (2 pi R C)): A3 can form it
as a four-input difference. The cell's R is 8.43-21.5 kOhm (typ; filter-tune pair sizing), ratio 2.55 typ and
2.13 worst: one capacitor gives a 2.1-2.55:1 corner range, not 10:1 (0.5-5 kHz would need two capacitors or
four cells). The capacitor: C = 1 / (2 pi R f_c): 3.7 nF for 2.0-5.0 kHz (R 21.5 -> 8.43 kOhm), 14.8 nF for
0.5-1.26 kHz; at 1.5 fF/um^2 (MIM) that is 2.5-10 mm^2, so it is an external capacitor on a pin. On chip, the
0.15 mm^2 limit allows ~60 pF (40,000 um^2 of MIM): a corner of 120-310 kHz, above any usable f_ch. The chopped
bandwidth row is revised to 2.0-5.0 kHz (typ 27 C) with an external 3.7 nF; over temperature the corner follows
R_eq (R_max 15.2-30.4 kOhm over the 15 conditions at V_C,min).

## 6. Measured (schematic): the worst cases

`src/trio_ohm/blocks/ina/results.md` holds every row's worst case, its condition and the per-condition table,
written by `run.py` from the benches (each a hand-runnable ngspice deck in `benches/`):

| bench | what | how |
|---|---|---|
| dc.cir | gain over V_C and against the formula, supply current, nominal CM gain and PSRR | DC sweeps of V_C at +-vd; a stand-alone cell and R_F's rppd in the deck give the formula |
| mc.cir | untrimmed and trimmed offset, CMRR, PSRR+, PSRR-, drift, per Monte Carlo draw | per draw: a trim sweep of both cells' codes (5 points, 10 LSB apart), the code at the interpolated zero; at that code one DC sweep steps V_cm, V_DD, V_SS by continuation; a DC sweep of the temperature -40..125 C at the same code |
| noise.cir | input-referred density at 10 Hz, 1 kHz, 10 kHz, 100 kHz | .noise against the differential drive, V_C,min and V_DD |
| ac.cir | -3 dB bandwidth | AC, V_C,min and V_DD |
| thd.cir | THD, 1 kHz, 1 Vpp out | transient 8 ms, DFT of the last 5 whole periods, harmonics 2-10 |
| cmr.cir | gain and offset against V_cm 0.65-2.85 V | two DC sweeps of V_cm at +-vd |
| chop.cir | the chopped INA: offset, CMRR, PSRR-, unfiltered ripple | transient with the bench clock (20 kHz), averages over 8 whole periods per window |

Chopped noise (the issue asks to say which method and why): not measured in this milestone. ngspice's
transient analysis carries no device noise (its `trnoise` is an independent source a bench would have to add
beside every device, with each device's own 1/f and thermal density), so a transient-noise run of this circuit
would measure only what the bench author put in. The method for milestone 2 is PSS-style averaging: the
.noise of the circuit in each clock phase (a linear time-invariant circuit per phase), folded by the chopper's
square-wave spectrum (the density at k f_ch +- f reaches baseband with the weight 8 / (pi^2 k^2), k odd). It
is what section 5.2's estimate rests on (the cells' density at f_ch dominates).

Worst cases over the 15 conditions (5 corners x -40/27/125 C), schematic, unchopped, Monte Carlo 10 draws per
condition (the mismatch rows; 11-50 s per draw, the machine shared), limits of the fixed table; mc.cir as
committed (trim: the interpolated code, then the best of it and its two neighbours) for both gains.

| row | limit | gain 10: worst (at) | gain 100: worst (at) | verdict |
|---|---|---|---|---|
| gain at V_C,min vs the setting, untrimmed | within 10 % | +34.6 % (ff/-40), -24.9 % (ss/125) | +37.7 % (ff/-40), -27.1 % (ss/125) | not met (the cell's R_eq spread) |
| gain vs the formula over V_C, one-point trim | within 1 % | 0.0024 % | 0.010 % | met |
| CMRR at DC, min over the draws | >= 80 / 90 dB | 40.2 dB (ff/-40) | 38.7 dB (tt/-40) | not met (cell, section 3) |
| PSRR+ / PSRR- at DC, min over the draws | >= 80 dB | 63.2 (ff/125) / 41.1 dB (ff/-40) | 62.5 (ff/125) / 39.7 dB (tt/-40) | not met (cell, 4.3) |
| input offset abs(mean) + 3 sigma, after trim | <= 1.5 mV | 1.54 mV (ff/27; largest draw 0.70 mV) | 1.62 mV (ff/27; largest draw 0.80 mV) | not met as measured (marginal at gain 10: quantization of LSB/2 = 0.58 mV alone is 1.0 mV at 3 sigma; 10 draws) |
| untrimmed offset abs(mean) + 3 sigma (information) | - | 10.9-22.9 mV | 11.9-24.5 mV | the cells' zero-current offsets, one to one |
| drift after one 27 C trim, largest over the draws | <= 5 uV/C | 8.2 uV/C (ss/27) | 9.0 uV/C (ss/27) | not met (cell, row 6 of docs/spec.md) |
| noise white (min of 10 kHz, 100 kHz) / at 10 Hz | <= 30 nV / 1 uV/rtHz | 110.5 nV / 6.8 uV (ss/125) | 121.4 nV / 7.6 uV (ss/125) | not met (cell, 4.5) |
| bandwidth at the setting | >= 30 kHz | - | 70.7 kHz (ff/-40) | met |
| THD 1 kHz 1 Vpp out | <= -60 dBc | -71.1 dBc (ss/-40) | (-98 dBc and below: 10 mVpp at the input) | met |
| supply current | <= 500 uA | 436.5 uA (ff/125) | 436.4 uA (ff/125) | met |
| CM range (information): gain within 1 % / 10 % of its 1.65 V value | - | < +-0.1 V / 1.45-1.55 .. 1.75-2.25 V | < +-0.1 V / 1.55 .. 1.75-2.15 V | section 2.2 |

Chopped, gain 10 (`chop.cir`, f_ch 20 kHz, untrimmed, no ripple filter, tt 27 C, 3 draws; a check of the
reduced-tolerance transient, reltol 1e-5, on draw 1 agrees within 2 dB): input offset -87 .. +53 uV, CMRR
100-114 dB, PSRR- 106-120 dB, unfiltered ripple 9-21 mV peak-to-peak input-referred. Chopping does what section
5.1 says (CMRR and PSRR- from ~40 dB to >= 100 dB, offset from mV to tens of uV); the residual offset is the
untrimmed stage-1 offset times the settling error at 20 kHz (section 5.3) and the ripple needs the filter and a
trim before chopping.

Run times: the 15 conditions x 2 gains, nominal benches (dc, noise, ac, thd, cmr) about 15 min with 3 ngspice
at once; Monte Carlo 10 draws x 15 conditions x 2 gains about 55 min with 2 at once (11 s per draw at typ,
up to 40 s where operating points need gmin and source stepping); chop.cir 3 draws 10 min.

## 6b. The cell decision, measured: the low-noise blocks (2026-12-16, second session on this issue)

The two blocks section 7 asked for were designed and signed off on their own specs: `blocks/gain-set-ln`,
`blocks/gain-set-ln-pair` (PASS: a 4:2 replica mirror, longer M2/M3/MN and MP/M1; docs/spec.md rows 9-10) and
`blocks/opamp-ln` (FAIL on white noise 12.3 nV/rtHz at ss/125 C against 10, and falling slew; docs/spec-opamp-ln.md).
Put into this INA's gain-10 and gain-100 schematics by hand (the committed netlists with the pair and A1/A2
swapped; `noise.cir` unchanged, typ 27 C, mid trim code, input-referred, V_C,min = the gain setting):

| INA (typ 27 C, V_C,min) | 10 Hz | 1 kHz | 10 kHz ("white" of the bench) | 100 kHz |
|---|---|---|---|---|
| gain 10, committed pair and op-amps | 6.24 uV/rtHz | 547 nV | 179 nV | 89.4 nV |
| gain 10, gain-set-ln pair | 4.22 uV | 377 nV | 128 nV | 70.1 nV |
| gain 10, gain-set-ln pair + opamp-ln as A1, A2 | 4.17 uV | 373 nV | 126 nV | 67.1 nV |
| gain 100, committed | 6.78 uV | 595 nV | 194 nV | 95.9 nV |
| gain 100, gain-set-ln pair + opamp-ln as A1, A2 | 4.54 uV | 406 nV | 136 nV | 71.7 nV |

What it says: the two R_G cells are the INA's noise. The low-noise cell takes a third off (-3.4 dB at 10 Hz, as
its own rows say); the low-noise op-amps change the total by 1-4 %, because the cells' 1/f noise reaches past
100 kHz (the "white" density at 10 kHz is still the cells' flicker). The rows (1 uV/rtHz at 10 Hz, 30 nV/rtHz
white, 35 nV/rtHz chopped) stay 4x (10 Hz) and 2-4x (white) away with the best cell of this topology inside its
own area and pole rows (docs/spec.md row 9: some 100x the gate area would be needed at 10 Hz). Chopping at
10-50 kHz removes the 10 Hz row's problem but leaves the cells' density at the chopping frequency (about 70 nV at
100 kHz, more below it): the chopped 35 nV row needs a chopping frequency well above 100 kHz or a lower R_G.
The decision this leaves for the project owner: an R_G that is not this cell (or smaller R_eq with larger R_F
loading the op-amps), or noise rows revised with a written reason; nothing in the INA's own circuit can lower it.

## 7. What is done, what is left

Done (this milestone): the analysis above; the unchopped schematic of gain 10 and gain 100 from the committed
op-amp and gain-set pair (unmodified) and kit rppd; the chopped schematic of both (hv transmission gates, clock
pins ck / ckb); the benches as hand-runnable decks and a runner over the 15 conditions with Monte Carlo; the
measured worst cases (`results.md`); tests (`tests/test_ina.py`).

Left:
* The unchopped rows not met are not met by the committed cell (CMRR, PSRR-, drift, noise, untrimmed gain
  error, CM range of the gain): the next step is a cell change (a VCR variant whose replica and mirror are sized
  for matching and noise, not for the pole) or the V_C generator that follows V_cm - a decision for the
  project owner before any layout of this INA.
* Chopped: the ripple filter (four-input A3 with the filter-tune pair and an external 3.7 nF, section 5.4),
  a trim before chopping (the residual offset, 53-87 uV untrimmed, scales with the stage-1 offset x 4 f_ch tau),
  the ripple with its filter, chopped noise, the chopped rows over the 15 conditions.
* Monte Carlo 200 at every condition (10 per condition here: 11 s per draw and decks that share the machine).
* Layout, DRC, LVS, extraction, the post-layout sign-off, `blocks/ina-*`, views, datasheet.
