# trio-ohm fixed spec (per cell, IHP SG13G2 hv devices, 3.3 V, mid-rail signal ground)

This is the spec every block is signed off against. The machine-readable form is `src/trio_ohm/blocks/vcr/spec.yaml`
(the benches and `trio-ohm verify` read their limits from it). It started from the user's table; each row
below was confirmed or revised from hand analysis on this process and checked by simulation of the sized
cells (`trio-ohm spec-evidence`, numbers in `docs/spec-evidence.md`) and, post-layout, by the sign-off of the
committed blocks (`blocks/*/signoff.md`). **From here on a limit changes only with a new engineering reason
written beside its row.**

## The cell these rows are written for (since 2026-12-16, issue 12)
Three transistors carry the signal as in the seed paper: M1 (PMOS current source), M2 (NMOS in triode, gate
V_C), M3 (diode-connected NMOS). Two changes against the first cell (M2's isolated well on signal ground, M1's
gate on signal ground):
- **M2's body is on the terminal.** M2 sits in the kit's `isolbox` (nBuLay, NWell ring) and both its isolated
  p-well and the NWell ring are tied to `in`. Its V_BS then follows the signal, which cancels part of M2's own
  square term, so HD2 cancels with W2 > W3 and M2's share of the conductance is larger (row 1). The well's only
  junction left on `in` is the nBuLay-substrate one (the kit's `ddnwpsub`, 70 aF/um^2 against the p-well/NWell
  junction's 970 aF/um^2): the well costs about 25 fF, not 80-110 fF (row 3). The kit's LVS cannot name the
  isolbox's tub (IHP-Open-PDK #875, PR #1059 open), so the LVS reference carries it on a net of its own; Magic's
  extraction sees the ring on `in`, and the extracted view carries the isolbox device as drawn.
- **M1 mirrors a replica of M3.** MN, one finger of M3's own geometry with V_GS = V_SG, feeds the PMOS diode MP;
  M1 (as many fingers of MP's width as M3 has fingers) mirrors it. I1 then follows I3 over process and
  temperature, and the a0 balance of eq. (5) holds without a trim per corner or temperature (row 6). The trim
  DAC's reference MR is fed by MNR, a series stack of M3 fingers, so the DAC's steps follow too.
  The low-noise variant gain-set-ln draws MN as two of M3's fingers and MP as two fingers (mirror M1:MP
  4:2), drawn at the centre of M3's and M1's rows ([D M3 M3] [MN MN] [M3 M3 D]; the pair
  [D M3A M3A M3B M3B] [MNA] [MNB MNB] [MNA] [M3B M3B M3A M3A D], so that A's and B's replicas share the centre).

## Conditions the benches use

| condition | value | why |
|---|---|---|
| supply | 3.3 V single, V_SS = 0 | the hv devices' nominal; `--supply` accepts 1.8-3.6 V for sizing studies (3.6 V: the kit's 3.3 V supply at its fast corner, `Kit.hv_supply_range`) |
| signal ground | 1.65 V (V_DD/2), from a low-impedance reference | M2's source and MN's gate sit on it; in the paper's symmetric form V_DD' = -V_SS' = 1.65 V |
| V_C range | per block, [V_C,min, V_DD], fixed over all conditions (e.g. gain-set 2.38-3.30 V) | written by `trio-ohm size` into sizing.json; a designer drives V_C from one DAC, so the range does not move with corner or temperature |
| temperatures | -40, 27, 125 C (at typ) | industrial range of an instrumentation front end |
| process corners | typ, ff, ss, fs, sf (at 27 C) | the kit's hv corner sections in cornerMOShv.lib; the well junction from cornerDIO.lib (dio_tt at typ, fs, sf: the kit has no skewed diode corner; dio_ff / dio_ss at ff / ss) |
| sign-off | the full cross product: 5 corners x 3 temperatures, both views | a superset of the two lines above; every row of every committed block is judged over it |
| signal | sinusoidal current of 100 mV / R_eq peak, 1 MHz, into the terminal about its zero-current point | the user's table; current drive is how the cell is used in a gain or filter node |
| THD | harmonics 2-10, whole periods after 4 periods of settling | |
| trim | searched per condition (a per-die production trim); "untrimmed" is mid code; trimmed once at 27 C for the offset over temperature | the trim is what absorbs mismatch of a0 (eq. 17) |
| Monte Carlo | kit `_mismatch` sections, `mm_ok=1`, 200 draws for sign-off (40 in CI), seed 11; a condition's draws run in chunks of 25 consecutive seeds (merged exactly) | 200 draws give sigma to about +-10 % (95 %) |
| pole | AC of the terminal impedance at V_C,min (R_max), f_C at -3 dB, C_p = 1/(2 pi R f_C) | schematic during sizing; the extracted netlist for sign-off |

## The rows

| # | figure | user's limit | fixed limit | verdict |
|---|---|---|---|---|
| 1 | Tuning ratio R_max/R_min over the V_C range | >= 2:1 | **>= 2:1** | confirmed (restored; reason below) |
| 2 | Quiescent current (whole cell, supply) | <= 40 uA | <= 40 uA | confirmed |
| 3 | Pole f_C at R_max, C_p from extraction | >= 20 MHz | >= 20 MHz | confirmed |
| 4 | THD at 100 mV peak, 1 MHz | <= 1 % | <= 1 % | confirmed |
| 5 | Zero-current offset, untrimmed, 3 sigma | <= 20 mV | <= 20 mV | confirmed |
| 6 | Zero-current offset after trim | <= 2 mV | <= 2 mV | confirmed, at the trim temperature; the offset over -40..125 C after one 27 C trim is reported beside it (target 2 mV) |
| 7 | Pair mismatch in R_eq, sigma | <= 0.5 % | <= 0.5 % | confirmed |
| 8 | Area | <= 3000 um^2 | <= 3000 um^2 | confirmed |
| 9 | Terminal noise at 10 Hz, R_max (gain-set-ln only) | - (the INA's: <= 1 uV/rtHz at its input) | <= 4.6 uV/rtHz | new, variant row (reason below) |
| 10 | Terminal noise at 100 kHz, R_max (gain-set-ln only) | - (the INA's: <= 30 nV/rtHz white, <= 35 nV/rtHz chopped) | <= 72 nV/rtHz | new, variant row (reason below) |

Rows 9 and 10 apply to the variant gain-set-ln only (`variants:` in spec.yaml): the other variants' plans,
verdicts and sign-offs do not contain them, and their rows keep their numbers.

The post-layout worst cases of the committed blocks, over the full cross product, are at the end of this file
(table "Signed off"); the pre-layout evidence per variant is in `docs/spec-evidence.md`.

### 1. Tuning ratio: 2:1 confirmed (restored from 1.4:1)
Hand analysis, body-referenced square law with slope factor n (the sizing's eqs. H1-H4, `blocks/vcr/sizing.py`). With
M2's body on the terminal, V_BS = v follows the signal and (both ends of M2 inverted)

    I2(v) = beta2 [(V_C' - V_T0) v - (1 - n/2) v^2],    n = 1 + gamma/(2 sqrt(2 phi_F)) = 1.32 (kit, typ)    (H2)
    I3(v) = k3/2 (V_ov3 + v)^2                                                                              (H3)

so a2 = 0 needs beta2 (1 - n/2) = k3/2, i.e. W2/W3 = (k'_sat/k'_lin)/(2 - n) (H4), and eq. (7) becomes

    R_eq = 1 / (beta2 (V_C - V_SG - V_T0) + k3 (V_SG - V_SS - V_T0))                                         (7')

With M2's body on signal ground instead, the square term is -n/2 v^2 and a2 = 0 needs W2 < W3
(k'_sat/k'_lin/n^2): M3, whose conductance V_C does not move, carries most of R_eq and the ratio stays near
(V_DD' - V_SS' - 2 V_T)/(V_C,min - V_SS - 2 V_T), 1.6-1.8 in the square law. With the body on the terminal M2
carries about 1.5 times as much (beta2/k3 = 1/(2 - n) = 1.47 in the square law; 1.7-1.8 in W2/W3 on the kit's
models), so the V_C-controlled part of 7' dominates: the square law gives 2.3:1 up to V_DD.
Measured frontier (`docs/spec-evidence.md`, M2 + M3 with an ideal trim, the fixed V_C range [V_C,min, V_DD],
worst over the 15 conditions, W2/W3 the best of a grid; V_C,min where the quasi-static THD of the 100 mV drive
stays under the column's THD everywhere in the range):

| M2's body on | L | THD <= 1.0 % | 0.9 % | 0.8 % | 0.6 % |
|---|---|---|---|---|---|
| the terminal | 4-10 um | 2.39-2.43 | 2.30-2.38 | 2.25-2.27 | 2.03-2.07 |
| signal ground (the first cell) | 4-10 um | 1.63-1.65 | 1.58-1.63 | 1.56-1.59 | 1.41-1.46 |

Engineering reason: with M2's body on the terminal, one cell holds 2:1 over the full cross product with 20 %
THD margin (the sizer keeps the quasi-static THD within 80 % of the limit everywhere in the range and avoids
W2/W3 near the cliff where the top of the range over-cancels a2); the sign-off measures 2.13-2.25 worst (ff
at 125 C, the least span: it lowers the thresholds, so the fixed V_C range spans less). The limit is the user's 2:1.
The 1.4:1 revision held only for the well on signal ground. Wider ranges than one cell tunes are covered by a
family of cells: `trio-ohm size` names the smallest family (8k:24k takes two).
Why the ratio is taken over the fixed range [V_C,min, V_DD] of each condition: R_eq itself moves about 1.5x
between -40 and 125 C, so the range every condition reaches is narrower than any one condition's; the
datasheet states both (its headline).

### 2. Quiescent current: 40 uA confirmed
I_q = I3 (1 + 1/ng3 + 1/(ng3 ns)): M3's current (eq. 5: k3/2 V_ov3^2), MN's (one of M3's ng3 fingers) and the
DAC reference's (a stack of ns M3 fingers). Since R_max = 1/(beta2 drive2 + k3 V_ov3), I_q R_max is fixed by
the topology (about 0.5 V with the references): 40 uA allows R_max down to about 19 kohm at ff, -40 C, where
the supply current is 1.4x its typ, 27 C value (k' grows faster than V_T falls). The sizer checks the worst of
all 15 conditions by ngspice and refuses a request above the limit; filter-tune sits near it by design.

### 3. Pole at R_max: 20 MHz confirmed
C_p is 2/3 of M3's gate, half of M2's channel (its gate sits on V_C, an AC ground), the drains of M1, M3 and
the DAC, the well's nBuLay-substrate junction (about 25 fF, see above; on signal ground the p-well/NWell
junction would have added 80-110 fF) and the wiring. f_C = 1/(2 pi R_max C_p) at the worst condition, whose
R_max is 1.4-1.45x the typ, 27 C one (ss or typ at 125 C). Extracted, the wiring on `in` is 34-44 fF and C_p
125-145 fF at typ (`docs/interfaces.md`). Pair matching sets L (row 7), so at a fixed matching target C_gate
scales as L^2 / R and f_C as 1/R: the pole is what bounds R_max from above (micro-bias takes that edge).
The sizer's hand C_p (device capacitances plus 45 fF of layout) reads low by 13 fF on gain-set and about 40 fF
on micro-bias, whose longer devices (L = 8 um at 13k:32k) carry more drain and wiring capacitance: at 13k:32k
the sizer predicted 22.1 MHz and the extracted sign-off measured 17.9 MHz (ss, 125 C). micro-bias was moved to
11k:27k for it (extracted: 24.8 MHz); the limit did not change.

### 4. THD at 100 mV peak, 1 MHz: 1 % confirmed
With (H4) met the square terms of M2 and M3 cancel across the range but for the two ends: at V_C,min M2 is in
moderate inversion and M3's square law shows; at V_DD M2's term over-cancels. The sizer places V_C,min and
W2/W3 where the quasi-static THD stays within 80 % of the limit at every condition; the worst in sign-off is
at ss or sf, -40 C (the highest thresholds) at R_max. The 1 MHz transient agrees with the DC curve because the
pole is 25-60 times higher. THD is measured after trim.

### 5. Untrimmed offset, 3 sigma: 20 mV confirmed
V_os = (I1 + I_DAC - I3(0)) R_eq at the mid code. With M1 mirrored from a replica of M3 there is no systematic
part left over process and temperature (the mid-code offset of the nominal cell stays within +-1.6 mV over all
15 conditions, against +-48 mV when M1's gate sat on signal ground); what remains is local mismatch of M3, MN,
MP and M1 (Pelgrom: about 1.1-1.3 % of I3, MN being the narrowest device), i.e. 3 sigma 11-15 mV at R_max.
Confirmed with margin.

### 6. Offset after trim: 2 mV confirmed, at the trim temperature; over temperature reported
The trim is a binary current DAC beside M1: bit i is 2**i unit PMOS fingers (gate gt, each unit its own finger:
exactly binary) with a series PMOS switch (tn<i>, active low); MR (n_ref units) is fed by MNR, a stack of M3
fingers, so the steps follow M3. LSB = 0.6 x the limit / R_max (1.2 mV at R_max, 27 C): the residual after a
trim is half the worst step, R_eq is up to 1.45x higher at 125 C, and after a single trim at 27 C each die's
offset drifts by its mismatch's own temperature coefficient. The range covers the remaining spread of a0 over
the conditions plus 3 sigma of mismatch: 5 bits (the user's example command asks 4; `trio-ohm size` warns
that 4 leave some dies untrimmable at this LSB).
Offset over temperature after one trim at 27 C (every sign-off, Monte Carlo: each draw's cells trimmed once
at 27 C, measured at -40 and 125 C with that code): target 2 mV at every temperature, never worse than 10 mV.
The first cell drifted 40-46 mV; with the mirrored M1 the sign-off measures 1.64-1.90 mV post-layout (LSB at 0.8 x the limit
gave 1.9-2.2 mV: the LSB was lowered to 0.6 x for it). The row itself stays stated at the trim temperature
(the limit does not change); the figure over temperature is in every `signoff.md`.

### 7. Pair mismatch: 0.5 % confirmed
sigma(dR/R) of one cell at R_max is the conductance-share-weighted mismatch of M2 and M3 (eq. 7': shares s2,
s3; each sqrt((A_VT/V_drive)^2 + A_beta^2)/sqrt(W L) with A_VT = 7 mV um, A_beta = 0.5 % um, the kit's), plus
the effect of each cell's offset through the curvature of its I-V at R_max; a pair is sqrt(2) worse. At fixed
W/L it scales as 1/L, so the sizer sets L (5-7 um) by a Monte Carlo of two whole cells at the mid code to the
variant's target (gain-set 80 % of the limit, filter-tune and micro-bias 85 %). It hardly moves with V_C,min
(0.415-0.42 % from 2.38 to 2.50 V, gain-set): M3's share at R_max sets it.
How it is measured: each cell of each draw at its trimmed code (the condition "trim searched per condition":
the cell is used trimmed, and its offset then no longer moves the point on the curve where R_eq is taken); the
same pair at the mid code, about 6-8 % higher, is reported beside it in every verify (`MC dR/R sigma trimmed
(untrimmed)`). Extraction adds about 5-10 %: the kit's mismatch model draws dW per instance, and the extracted
pair keeps the schematic's instance (ng) form.

### 8. Area: 3000 um^2 confirmed
Per cell (the title of this spec): `trio-ohm verify` takes the single cell as drawn, with the density fill the
kit's full DRC deck needs inside its own boundary; a pair is two cells, held to 2 x 3000 um^2. L = 5-7 um for
M2, M3 and their replicas (not 10 um) and a 5-bit DAC drawn as unit fingers bring the drawn cells to 2,068-2,368
um^2 (pairs 4,506-5,190 um^2), DRC 0 on the full deck (density included) and LVS match, in both backends.
gain-set-ln (M2/M3/MN 8.12 um, MP/M1 9 um, two replica fingers each, a 4-bit DAC): 2,519 um^2, pair 5,602 um^2;
with MP/M1 at 10 um its pair drew 6,055 um^2, over 2 x 3000: the pair's area set the mirror's length.

### 9. Terminal noise at 10 Hz, R_max: 4.6 uV/rtHz, gain-set-ln only (new, issue 17)
What is measured: the open-terminal voltage noise density of one cell (`noise_lf` bench: an AC current source
of zero DC current into `in`, `.noise` from 1 Hz to 1 MHz, 10 points per decade), i.e. the cell's terminal
current noise times its impedance R_eq, at V_C,min (R_max, where it is largest) and V_DD, the worst of the two,
the cell at the condition's trim code; worst over the 15 conditions, extracted view.
Why the row exists. The three-op-amp INA takes its gain from a gain-set pair as R_G (docs/spec-ina.md 2.2); its
input-referred noise holds the two cells' terminal noise in quadrature (4.5): with gain-set 5.5-7.6 uV/rtHz at
10 Hz and 71-121 nV/rtHz white over the conditions, far above its rows (1 uV/rtHz at 10 Hz; 30 nV/rtHz white,
35 nV/rtHz chopped, where the chopper at 10-50 kHz leaves the cells' density near 100 kHz, 5.2). The cell's noise
is the flicker noise of the four devices that carry its current, each reaching the terminal with the power
(g_m R_eq)^2 K / (C_ox W L f): M3, the replica MN and the mirror MP (x the mirror's gain ng3 / n_MN in current,
gain-set 4) and M1. Measured on gain-set (typ 27 C, V_C,min, 10 Hz): MN 41 %, MP 37 %, M3 11 %, M1 10 % of
the power, DAC 2 %. At a fixed V_ov that power goes as I / L^2 per device, so MN's and MP's grow with the mirror's
gain at a given L.
Why the INA's own figure is not the limit. 1 uV/rtHz at the INA leaves about 0.5 uV/rtHz per cell (the op-amps
add ~0.6 uV/rtHz each at 10 Hz, 60.5 nV at 1 kHz), ten times below gain-set: 100 times its flicker power, i.e.
about 100 times the gate area of M3, MN, MP and M1 (some 20,000 um^2 of gate per cell against the 3,000 um^2 of
row 8), and M3's and M2's area is bounded by row 3 (C_p) besides. The white rows cannot be met by any R_G of
24 kohm at all: the resistor's own 4kT R is 20 nV/rtHz per half. Those rows stay the INA's (listed there as not
met by a cell), not this cell's.
The limit: what a cell inside rows 2, 3 and 8 can give, held as the variant's objective. The replica is two of
M3's fingers and MP two fingers (mirror M1:MP 4:2: MN's and MP's noise power halved; 1:1 would take the worst supply
current to about 47 uA, row 2), M2/M3 are longer (8.12 um against 7.29: the extracted pole keeps 16 %, row 3),
and the PMOS mirror MP/M1 is 9 um long (the pair at 10 um drew 6,055 um^2, over 2 x row 8). Predicted: 0.7 of
gain-set's 10 Hz noise. The row asks for at most 85 % of gain-set's worst on the same bench (5.48 uV/rtHz, ss/125 C,
V_C,min, mid code, the netlist of blocks/gain-set): at least 1.4 dB less noise power at every condition, the
rest of the margin for the corner spread of the measurement. A variant that does not beat gain-set by that has
no reason to exist; its INA would still be above the INA's 10 Hz row by about 4x (listed in docs/spec-ina.md).

### 10. Terminal noise at 100 kHz, R_max: 72 nV/rtHz, gain-set-ln only (new, issue 17)
Measured as row 9, at 100 kHz: the band the chopped INA keeps (its chopper at 10-50 kHz moves the cells' noise
near f_ch and its odd harmonics into the signal band, docs/spec-ina.md 5.2). There the cell's noise is still
mostly flicker (gain-set 66.8 nV/rtHz typ 27 C, of which the 1/f extrapolated from 1 kHz is about 43 nV) plus the
thermal noise of MN and MP (x the mirror's gain) and of M3. The INA's 35 nV/rtHz chopped row is out of reach
for the reason of row 9 (a 24 kohm R_G half alone is 20 nV/rtHz, two are 28 nV). The limit is set as row 9's:
at most 85 % of gain-set's worst on the same bench (85.3 nV/rtHz, ss/125 C): 72 nV/rtHz.

## Pair layout (`trio-ohm check-layout`, run by `build` on every pair)

The pair's matching as drawn, read back from its GDS by `src/trio_ohm/blocks/vcr/layout/matching.py` (the fingers found by
klayout.db on the kit's layers, named from their nets, the pin labels and the topology, independent of the
placement plan). Data: `spec.yaml` `pair_layout`. A failure makes the layout unclean: `build` exits 1, the
sign-off fails. These limits are new (issue 13); no limit of the rows above changed.

| figure | limit | reason |
|---|---|---|
| Centroid offset of A against B (gate-area weighted), every device with an even number of fingers per cell (M2, M3, M1, the MNR stack, MR, every DAC bit i >= 1 and its switch), in x and in y | <= 0.01 um | The generator places every A finger's twin exactly (the pair is drawn as mirror images about its centre on the 5 nm grid), so the offset is 0 up to grid rounding; 2 grid steps allow that rounding. The limit is set below the smallest offset a single misplaced finger makes: two fingers of A and B exchanged move the centroids apart by their distance times (1/n_A + 1/n_B), at least one finger pitch x 2/n; the tightest case the generator can draw is the 8-bit DAC's MSB switch (0.88 um pitch, 128 fingers per cell: 0.014 um). So any broken placement fails, whatever the gradient it would meet; electrically 0.01 um under 1 mV / 100 um is 1e-7 V of V_T. |
| Orientation: drain-left minus drain-right fingers (poly across x; drain-below minus drain-above for poly across y) and the poly direction, A against B, each of those devices | equal (difference 0) | A tilted implant, pocket implants and the stress of shallow trench isolation make a finger's drain side matter: fingers with the drain on the left and on the right differ in V_T by a few mV in many processes. Equal counts in A and B cancel it in the pair. (The generator mirrors each A finger's twin, so each cell has as many of each; the MNR stacks, series chains in one diffusion, point every finger of A and of B the same way.) |
| Dummies: both ends of every run of fingers are dummies (a run ends where the next gate is more than 2.0 um away) | every run | Poly CD after etch and the STI stress of a finger depend on its neighbours within about 1-2 um; the last finger of a run without a dummy sees an open side its partners do not. 2.0 um is above the generator's spacing of two pieces in a row (1.38 um: dev_gap and the PCells' S/D ends) and below the space between M2's wells (their rings). In M2's A wells the inner neighbour is an edge dummy (M2's finger width, the kit's shortest gate length) across the same 1.38 um as M2B's neighbour in the B well: a full-length finger there would widen each A well by a finger and put 15 fF of isolbox junction on ina (gain-set pair: pole on ina 34.7 -> 31.5 MHz). |
| Pair dR/R (R_A - R_B)/R at V_C,min under a linear V_T gradient of 1 mV / 100 um, along x and along y, from the drawn centroids and each device's sensitivity of R_eq to its V_T (ngspice: the cell with that device's V_T stepped by 1 mV, typ 27 C, mid code) | \|dR/R\| <= 0.005 % | The gradient's error is systematic: it adds to every pair the same way and does not average out like the random mismatch of row 7 (<= 0.5 % sigma; gain-set is sized to 0.425 %, a 15 % margin). 1 mV / 100 um is a mild reference gradient; near the die edge, the package or a hot block an order more is reported. 0.005 % at the reference keeps the error at 0.05 % even at 10x, inside gain-set's 15 % margin to the row-7 limit. A pair placed A beside B (M2 and M3 centroids 15-20 um apart) gives 0.03-0.045 % (2.2 /V of sensitivity x 0.15-0.2 mV), and the planted fault of two M3 fingers of A and B exchanged (M3's centroids 14.4 um apart) 0.013 %: both fail. M2 and M3 set R_eq (sensitivities 1.30-1.37 /V and 0.84-0.87 /V of V_T); M1, MN, MP, MR, MNR and the DAC set the zero-current offset (0.74-0.79 V/V for M1, MN, MP), which the per-cell trim removes: their gradient term is reported in mV beside the figure, not judged. |

Reported, not judged (an odd number of fingers per cell cannot share a mirror-symmetric centroid: one finger of
each cell would have to stand on the centre line): MN and MP (one finger per cell, M3's replica and M1's mirror;
side by side at their device's centroid, 7-8.5 um apart) and bit 0 of the DAC (MT0, MS0: one unit finger per
cell, 1 LSB of 2**B - 1, i.e. 3.2 % of the DAC's range at 5 bits; mirrored about the centre at the quarter
boundaries of one DAC row, 45-48 um apart). Bit 0 is kept one unit finger rather than drawn as two parallel
fingers of the unit width at twice the unit length: that finger would no longer be the DAC's unit device (in the
kit's model a finger's current per W/L depends on its L and W; the DAC was redrawn with identical units for that
reason, row 6), and the offset its place adds is what the trim removes (under 1 mV / 100 um its two fingers differ
by 0.5 mV of V_T: at most 1.5 % of one LSB, the unit running near weak inversion, dI/I = dV_T / (n U_T)).

Measured (2026-12-16, the committed pair blocks `blocks/*-pair/signoff.json`, laygo2 backend; DRC 0, LVS match):

| variant | pair area | largest centroid offset (x / y), judged devices | pair dR/R, gradient along x / y | offset A - B along x |
|---|---|---|---|---|
| gain-set | 5,190 um^2 | 0.0000 / 0.0000 um | +3.6e-05 / 0 % | -0.0026 mV |
| filter-tune | 4,506 um^2 | 0.0000 / 0.0000 um | +1.3e-15 / 0 % | -0.0008 mV |
| micro-bias | 5,154 um^2 | 0.0000 / 0.0000 um | -3.2e-05 / 0 % | -0.0017 mV |
| gain-set-ln | 5,602 um^2 | 0.0000 / 0.0000 um (MN and MP judged: two fingers per cell) | 0 / 0 % | 0 mV |

(The small non-zero figures are MN and MP, whose opposite sensitivities do not cancel to the last printed digit;
in gain-set-ln they share the row's centre, A's halves around B's, and the gradient leaves nothing.)

## Variants (defaults of `trio-ohm size --use NAME`)

| variant | objective | default R request (typ, 27 C) |
|---|---|---|
| gain-set | matched pairs for gain nodes: L by Monte Carlo for 20 % margin on pair mismatch; R_max 24 kohm, the top of the user's 8k:24k gain range | 10k:24k |
| filter-tune | lowest R, widest band: the R_max at which the worst-case supply current keeps about 10 % margin | 9k:21.5k |
| micro-bias | least quiescent current: the highest R_max the extracted pole at the worst condition allows with 5-25 % margin | 11k:27k |
| gain-set-ln | gain-set's range with low noise and a matched zero-current balance, for the INA's R_G (issue 17): replica MN two of M3's fingers and MP two fingers (mirror M1:MP 4:2, not 4:1: its noise power at the terminal halved), M2/M3 longer (pair mismatch aimed at 72 % of its limit: L 8.12 um), the PMOS mirror at 9 um; the supply current (row 2), the extracted pole (row 3) and the pair's area (2 x row 8) bound the three steps. Its own rows 9 and 10 (noise) | 10k:24k |

I_q R_max is fixed by the topology (row 2), so "least current" and "highest R" go together; the pole bounds R_max
from above (row 3), the supply current from below. R_min is what V_DD gives (the whole ratio of the cell).

## Corrections to the seed paper found on the way
- Eq. (17), a1: the term in lambda_p is +k_p1/2 (V_DD - |V_TP|)^2 lambda_p, not minus (from eqs. 15a and 4:
  M1's current falls as V_in rises, which adds conductance). The Level-1 reproduction (tests/test_level1.py)
  matches the corrected form to 1e-4 and shows the printed sign is 1-4 % off.
- Eq. (7) assumes one V_TN and M2's body at V_SS; with M2 on the substrate, R_eq = 1/(k_n (V_C - V_SS - V_TN2 -
  V_TN3)) with V_TN2 at V_SB = V_DD/2 (eq. 12), which costs 0.4 V of control range; with M2's body on its own
  terminal, eq. 7' above.
- k_n2 = k_n3 must hold for the devices as they are: on SG13G2 the diode M3 at V_ov ~ 1 V has 30 % less k' than
  M2 in triode (mobility degradation), so equal W/L does not cancel a2. With M2's body on the terminal the
  body effect adds its own term (H2): W2/W3 = 1.7-1.8 on the kit's models.
- The paper's M1 is biased from the rails: its a0 balance (eq. 5) then drifts with every corner and temperature
  (40-46 mV of offset over -40..125 C here); mirroring M1 from a replica of M3 removes that.

## Signed off

The committed blocks (`make blocks`: size, build, full DRC, LVS, extraction, sign-off over 5 corners x
-40/27/125 C with 200 Monte Carlo draws per condition), extracted view, worst over the cross product (margin
to the limit, condition). Measured 2026-12-16, re-signed on the block-generic flow at 785e1f1 (filter-tune-pair's committed sign-off was of an older drawing: its pair is now 4,506 um^2, the others' figures reproduced exactly); the full reports are
`blocks/*/signoff.md`, the figures not met `docs/unmet.md` (none).

| # | figure | gain-set | gain-set-pair | filter-tune | filter-tune-pair | micro-bias | micro-bias-pair | gain-set-ln | gain-set-ln-pair |
|---|---|---|---|---|---|---|---|---|---|
| 1 | R_max/R_min over the V_C range | 2.25 (+12 %, ff/125C) | 2.25 (+12 %, ff/125C) | 2.13 (+6 %, ff/125C) | 2.13 (+6 %, ff/125C) | 2.23 (+12 %, ff/125C) | 2.23 (+12 %, ff/125C) | 2.27 (+13 %, ff/125C) | 2.27 (+13 %, ff/125C) |
| 2 | Quiescent current | 30.1 uA (+25 %, ff/-40C) | 30.1 uA (+25 %, ff/-40C) | 33.8 uA (+15 %, ff/-40C) | 33.8 uA (+15 %, ff/-40C) | 26.9 uA (+33 %, ff/-40C) | 26.9 uA (+33 %, ff/-40C) | 35.4 uA (+12 %, ff/-40C) | 35.4 uA (+12 %, ff/-40C) |
| 3 | Pole f_C at R_max (C_p from extraction) | 25.7 MHz (+28 %, ss/125C) | 25.7 MHz (+28 %, ss/125C) | 33.7 MHz (+68 %, ss/125C) | 33.7 MHz (+68 %, ss/125C) | 24.8 MHz (+24 %, ss/125C) | 24.8 MHz (+24 %, ss/125C) | 23.1 MHz (+16 %, ss/125C) | 23.1 MHz (+16 %, ss/125C) |
| 4 | THD at 100 mV peak, 1 MHz | 0.776 % (+22 %, ss/-40C) | 0.776 % (+22 %, ss/-40C) | 0.72 % (+28 %, ss/-40C) | 0.72 % (+28 %, ss/-40C) | 0.782 % (+22 %, ss/-40C) | 0.782 % (+22 %, ss/-40C) | 0.739 % (+26 %, ss/-40C) | 0.739 % (+26 %, ss/-40C) |
| 5 | Zero-current offset, untrimmed 3 sigma | 12.6 mV (+37 %, ss/-40C) | 12.7 mV (+36 %, ss/-40C) | 13.9 mV (+30 %, ss/-40C) | 14.0 mV (+30 %, ss/-40C) | 13.2 mV (+34 %, ss/-40C) | 13.9 mV (+30 %, ss/-40C) | 8.44 mV (+58 %, ss/-40C) | 8.40 mV (+58 %, ss/-40C) |
| 6 | Zero-current offset after trim | 0.96 mV (+52 %, ff/-40C) | 1.31 mV (+35 %, typ/-40C) | 1.39 mV (+31 %, ss/-40C) | 1.17 mV (+41 %, fs/-40C) | 1.01 mV (+49 %, sf/27C) | 1.05 mV (+47 %, ss/-40C) | 0.92 mV (+54 %, fs/27C) | 0.98 mV (+51 %, sf/-40C) |
| 7 | Pair mismatch in R_eq, sigma | 0.411 % (+18 %, ss/-40C) | 0.418 % (+16 %, ss/-40C) | 0.426 % (+15 %, ss/-40C) | 0.421 % (+16 %, ss/-40C) | 0.438 % (+12 %, ss/-40C) | 0.44 % (+12 %, ss/-40C) | 0.368 % (+26 %, ss/-40C) | 0.429 % (+14 %, ss/-40C) |
| 8 | Area (per cell) | 2,368 um^2 (+21 %) | 2,368 um^2 (+21 %; pair 5,190) | 2,068 um^2 (+31 %) | 2,068 um^2 (+31 %; pair 4,506) | 2,315 um^2 (+23 %) | 2,315 um^2 (+23 %; pair 5,154) | 2,519 um^2 (+16 %) | 2,519 um^2 (+16 %; pair 5,602) |
| 9 | Terminal noise at 10 Hz, R_max (gain-set-ln only) | - | - | - | - | - | - | 3.67 uV/rtHz (+20 %, ss/125C) | 3.67 uV/rtHz (+20 %, ss/125C) |
| 10 | Terminal noise at 100 kHz, R_max (gain-set-ln only) | - | - | - | - | - | - | 65.4 nV/rtHz (+9 %, ss/125C) | 65.4 nV/rtHz (+9 %, ss/125C) |
| | verdict | PASS | PASS | PASS | PASS | PASS | PASS | PASS | PASS |

Offset over -40..125 C after one trim at 27 C (extracted, Monte Carlo worst per block): 1.64, 1.85, 1.82,
1.79, 1.76, 1.90, 1.38, 1.46 mV (target 2 mV, bound 10 mV).

gain-set-ln and gain-set-ln-pair signed off 2026-12-16 at 071c13a (`make blocks/gain-set-ln blocks/gain-set-ln-pair`).
Its pair's row 7 (0.429 %) is above its single cell's (0.368 %) on the same seeds 11..210; 400 other draws
(seeds 211..610, typ 27 C, extracted) give 0.351 % for the drawn pair and 0.348 % for two extracted single cells,
and 0.387 % for gain-set-pair: the difference is the sample (the same seeds at every condition), not the drawing.
