# GVCPR block spec (seed 001: five-transistor grounded voltage-controlled positive resistor)

The spec `blocks/gvcpr` is signed off against. The machine-readable form is
`src/trio_ohm/blocks/gvcpr/spec.yaml`; the hand analysis of the core (eqs. G1-G10) is in
`src/trio_ohm/blocks/gvcpr/size.py` and its numbers in `src/trio_ohm/blocks/gvcpr/sizing.md`; that of the support
circuitry rounds 2-3 added (G11-G20) in `src/trio_ohm/blocks/gvcpr/rails.py`, the cell signed off since round 3
(`trio_gvcpr3`; round 2's `trio_gvcpr2` is the same circuit at other currents and another drawing). Each row starts from the paper's figure (Table I and
Section III of seed 001), confirmed or revised by the hand analysis on this kit's characterized hv devices
(`kits/sg13g2_devices.json`), with its reason. **From here on a limit changes only with a new engineering reason
written beside its row.** A row the block does not meet stays failing and is listed in `docs/unmet.md`.

## The circuit (reconstructed from eqs. 2-8; the text we hold has no Fig. 2)
M2 NMOS in triode (gate V_C, source signal ground sg, drain the terminal); M3 diode-connected NMOS from the
terminal to the negative supply (on for v > 0: I3 = k/2 v^2); M1 PMOS with its gate on the terminal and its source
on the positive supply (on for v < 0: I1 = k/2 v^2) into the diode M5, mirrored by M4 back onto the terminal.
The negative supply sits V_TN below sg and the positive one |V_TP| above it, so M3 and M1 start to conduct at
v = 0 and their square-law currents cancel M2's -k v^2 / 2 on both sides: R_eq = 1 / (k (V_C - V_TN2)) (eq. 8),
with one matching condition k_P1 = k_N2 = k_N3 = k_N4 = k_N5.

## Round 3: the same circuit at lower I_R and I_P, drawn for the loops' nodes (the cell signed off: `trio_gvcpr3`)
Round 2 failed four rows post-layout: power 29.8 uW, THD 1.87 % (schematic 0.52 %), pair mismatch 1.10 %, area
6878 um^2. Round 3 measured where each figure comes from before changing anything; the circuit (devices, nets) is
round 2's, the currents I_R and I_P and the drawing are new. Conditions below: ngspice, the block's benches, "MC n"
the pair Monte Carlo draws (seeds 11..), R_max = V_C,min; "extracted" is Magic's netlist of the drawn cell.

**The extracted THD is node loading, not coupling** (round 2's layout, extracted, typ 27 C, THD 1.33 %; the
extracted capacitors removed by net): all of them 0.40 % (the schematic's 0.39 %); only the couplings between two
signal nets 1.07 %; every capacitor of e 0.83 %, of d 1.09 %, of y 1.14 %, of f 1.22 %, of vp 1.29 %, of vn, nd,
nb, pb or in 1.31-1.33 %. e and d are the FVF loops' high-impedance nodes, y the M5/M4 mirror node; their wiring
(e ~36 fF, d ~55 fF, y ~85 fF, mostly to vdd/vss and the shield tracks) slows the loops at 1-2 MHz (G20). The
drawing therefore shortens those nets (extracted THD typ 27 C / ss 125 C, area):

| layout step | THD typ 27 C | THD ss/125C | area |
|---|---|---|---|
| round 2 as signed off | 1.33 % | 1.87 % | 6878 um^2 |
| rows right-aligned on the spine column; spines e, d, y, f nearest the rows; MR left of the matched row (M4/M5, NF/NS nearest the spines); M1 in 4 fingers, NB in 8 | 1.07 % | 1.50 % | 6111 um^2 |
| (tried, not kept) the shields beside y removed, y beside in: y-in 27 fF | 1.14 % | 1.59 % | 5950 um^2 |
| (tried, not kept) y the outermost track beside vc | 1.11 % | 1.55 % | 6003 um^2 |
| NF in 2 fingers (13.5 um, the core row's height), NO1, PO1, PO2 in 1 finger | 0.94 % | 1.31 % | 5443 um^2 |

**The currents, measured on that drawing** (extracted, MC 10; THD typ 27 C / ss 125 C / sf 125 C, power at
ff/-40 C, the worst): I_P = 5 I_ref (NO1 2.0/8): 1.00 / 1.50 / 1.39 %, 27.3 uW. I_R = 6 I_ref: 0.88 / 1.20 / 1.21 %,
29.1 uW. I_R = 4: 0.81 / 1.00 / 1.09 %, 28.1 uW. I_R = 4, I_P = 5: 0.75 / 1.13 / 1.07 %, 25.4 uW. **I_R = 3, I_P = 5:
0.63 / 0.90 / 0.92 %, 24.9 uW (chosen)**. I_R = 2, I_P = 5: 0.73 / 0.79 / 1.03 %, 24.4 uW. I_R = 3, I_P = 5,
I_N = 5: 0.60 / 1.01 / 0.92 %, 23.7 uW. I_R = 3, I_P = 4.5: ss/125C 1.01 %, 23.5 uW. Round 2 had raised I_R to 8
I_ref to keep g2 stiff against M2's C_gd; measured on the extracted cell the lower I_R wins: g2 = V_C + V_GS,MR
sits ~n U_T ln(8/3) lower, V_ov2 at V_C,min is smaller and R_max higher (typ 27 C 2.04 -> 2.22 kohm), and the
THD at R_max falls (G18); the tuning ratio rises (worst 3.93 -> 4.32) and the offset with R_max (worst ~18 mV,
row 5's margin ~10 %). The chosen set over the 15 conditions (extracted, MC 60): THD worst 0.92 % (sf/125C), power
24.9 uW (ff/-40C), pair 0.84-0.91 % (MC 60; the sign-off's MC 200 reads 0.90-1.02 %), offset <= 18.0 mV
(ff/125C), ratio >= 4.32, pole >= 89 MHz.

**Power <= 10 uW, measured against the other rows** (schematic, MC 50; typ 27 C / ff -40 C / ss 125 C):
- the core and its replicas at 1/3 the beta (W/3 at the same L; I_N, I_P, I_R / 3): 9.65 / 12.7 / 7.8 uW, THD
  0.67 / 0.75 / 0.63 %, but pair 1.44 / 1.57 / 1.33 %: at a fixed L the mismatch grows as sqrt(R);
- the same with the core's L x sqrt(3) (5.4 um, gate area kept; M1, PF at 1.5 um): 9.5 / 12.5 / 7.6 uW, pair
  1.04 / 1.15 / 0.95 %, but THD 2.85 / 2.94 / 3.39 % (3.67 % at sf/125C), and 3.1 % with I_R restored to 8 I_ref:
  the correction devices' f_T at their threshold density falls as 1/L^2 and the correction lags at 1 MHz (G9's
  L from the pair row is also the speed limit). The remaining 3 uW at ff/-40C are the bias (4 branches of I_ref
  from 3.3 V), unscaled.
So the power row conflicts with the pair row (at the L that 1 MHz allows) and, through I_N, I_P and I_R, with the
extracted THD; this round takes power only where THD allows (29.8 -> ~25 uW).

**Pair mismatch 0.5 %, measured by contributor** (round 2's cell, schematic, typ 27 C, R_max, MC 100, the kit's
mismatch switched off (mm_ok = 0) on every device but the named ones; all on: 0.97 %): M5 0.35 %, M1 0.31 %, M2
0.31 %, M4 0.15 %, M3 0.10 %, MR 0.19 %; bias NA, NB, RR, S1 0.46 %; PA, PB 0.30 %; PO1..PO4 0.19 %; NF, NS
0.16 %; PF, PS, PL, ND, NO1 0.47 %; the core M1..M5 together 0.65 %, the support (all but the core and MR) 0.84 %.
Ten contributors of 0.1-0.5 % each: the correction currents at v = 0 (g_m3 and K g_m1, ~20 % of 1/R_eq each) move
exponentially with every V_T between a replica and its core device and with the bias (weak inversion: dI/I =
dV_T / n U_T). Measured changes (schematic, typ 27 C / ss 125 C / ff -40 C, MC 100): the bias and mirrors at the
same W/L with L x 2 (NA, NB 4 um, PMOS mirrors 12 um, ND, NO1 16 um; ~+330 um^2 of gate, the P and B rows ~45 um
wider): 0.90 / 0.84 % (THD 0.41 / 0.45 %); the same devices W x 4 at the same L (free in the rows' height):
0.96 / 0.90 / 1.05 % (in weak inversion g_m/I rises as sigma V_T falls); M1, PF at L 1.5 um (area x 2.25):
1.04 / 0.97 / 1.13 %; NO1 mirrored from NA directly (ND, PO3 removed) at I_P = 4.5 I_ref with the long-L bias:
0.64 / 0.60 / 0.69 %, but THD 0.98 / 1.31 / 0.77 % on the schematic (a cascode on NO1's drain: 1.06 / 1.38 %, not the
e -> nb coupling; not understood, not adopted). Halving the pair figure needs every contributor's area x 4: about
3500 um^2 of gate against the cell's 864 um^2, more than the area row by itself (rows 6 and 7 conflict at this
topology). A pair of cells sharing one support set would leave the core and MR: 0.67 % at typ 27 C (0.65 % and
0.19 %), still above 0.5 % at round 2's core sizes, and its pair would be a second drawn cell (not done). The chosen currents
move the pair figure 1.10 -> 1.02 % (signed off, MC 200; lower I_R and I_P: MR and M1 at other densities).

**Area**: 864 um^2 of gate in 5443 um^2 (16 %): three rows, each with a gate and an S/D channel (one Metal2 track per
net and row, 6-12 per channel) and a ring, and 16 Metal3 spines; the long-L bias devices (RR 27 um, the 6-8 um
mirrors) set the rows' widths. 3000 um^2 would need about twice this density: a floorplan with shared channels
and the bias folded under the core, not tried in this round.

## Round 2: what was added to the paper's cell and why (`trio_gvcpr2`, superseded by round 3's currents and drawing)
Round 1 signed off the five transistors alone, on bench sources at the typ 27 C thresholds: it passed only at typ
and fs 27 C (THD 7.76 %, offset 124 mV, power 124.7 uW, pair 1.11 % at the worst conditions; history below). Round
2 keeps the paper's core recognisable (M1..M5: one device in triode, the others at their thresholds, one matching
condition) and adds, as support circuitry inside the block (drawn, in the LVS netlist, counted in power and area),
what makes it work over the 15 conditions from the project's fixed rails:

| added | devices | why (hand analysis in rails.py) |
|---|---|---|
| negative rail vn = sg - V_GS(NF) | NF (replica of M3: same L, source on vn, body on vss), NS (shunt), PO1 (I_N = 6 I_ref) | G11: M3's V_GS at v = 0 becomes NF's at a fixed current density, the threshold of its own corner and temperature (and of its body effect, V_SB = vn); G12: a flipped voltage follower, so M3, M4, M5 return up to ~25 uA into vn without moving it |
| positive rail vp = sg + V_SG(PF) | PF (replica of M1: same L, source on vp, body on vdd), PS (shunt from vdd), PL + PO4 (level shift to PS's gate), ND/NO1/PO3 (I_P = 6 I_ref) | G11 for M1. PL keeps PF in saturation: without it PS's gate sits above vp at light load, PF falls into triode and vp leaves the threshold (measured: THD 5-6 % until PL was added; 2.4 % before, when an undersized PS hid it) |
| M2's gate g2 = V_C + V_GS(MR) | MR (replica of M2: same L, body on vss), PO2 (I_R = 8 I_ref) | G13: V_ov2 = (V_C - sg) + [V_T(V_SB = V_C) - V_T(V_SB = sg)] + (V_GS,MR - V_T,MR): the process and temperature parts of V_TN2 cancel (round 1's ~0.6 V of sg + V_TN2 movement), so the user's fixed V_C range sets M2's overdrive, not its gate voltage |
| bias I_ref ~ 0.2 uA | NA, NB (8x), RR (NMOS in triode, gate on vdd), PA/PB, S1 (start-up) | a weak-inversion beta multiplier: I = n U_T ln 8 / R_on; the densities the replicas need are near the extrapolated-threshold density J* ~ 2 n k' U_T^2, which is nearly constant over -40..125 C (mu T^2 ~ T^0.5); S1 (gate on sg) injects current only while nb is low |
| M4 : M5 = 4 : 1 | M5, M1 at 1/4 | G17: I_1(0) from vdd (3.3 V) falls 4-fold; M4 keeps its size |

Weighed by hand before measuring (G13, G14): **M2's body on its source in an isolbox** removes the body effect
(V_TN2 = V_T0, 0.45-0.8 V over the 15 conditions) but leaves that movement: with sg >= 1.1 V (vn must stay above
vss at ss/-40 C) and g2 <= 3.2 V, a fixed V_C range gives (V_C,max - sg - V_T0,min) / (V_C,min - sg - V_T0,max) ~ 3.0
at the lowest V_T0 for 0.2 V of overdrive at the highest: the 3.5:1 row fails by construction. **The level shift on
a replica of M2** cancels the movement instead, needs no second well, and its costs are MR's V_T mismatch (G16)
and a high-impedance gate node. **Chosen: the level shift**, then measured. What the measurements added:
- g2 couples to the terminal through M2's gate-drain capacitance (~0.2 pF in triode): at I_R = 0.2 uA (1/g_m,MR
  ~ 170 kohm) g2 carried 17 % of v at 1 MHz and the transient THD was 2.0-2.7 % where the quasi-static THD was
  0.3-1.0 %. I_R = 1.7 uA (PO2 8x) brings it to <= 0.8 % at 1 MHz; it costs ~5 uW. (A bypass capacitor would need
  ~20 pF; a regulated diode needs a second well and is slower than 1 MHz at uA currents.)
- M1 and PF at L = 1 um: at L = 3 um (for matching) their f_T at the threshold density is a few MHz and the
  correction lags at 1 MHz.
- sg = 0.78 V: the lowest signal ground that keeps vn > 0 at ss/-40 C (vn = 0.07 V there; NS in triode), which
  leaves g2 the most headroom under vdd (G14).
- The extracted view: the first layout (channel tracks in first-use order, every track run to its spine across
  the row) gave THD 3.7-5.7 % on the extracted view against <= 0.80 % on the schematic. Probing the rails in the
  extracted transient (typ 27 C, R_max): vp rippled 17.6 mV at 1 MHz (schematic 1.5 mV) and vn 4.6 mV at 2 MHz
  (1.6 mV). The Metal2 tracks couple ~0.25 fF/um at their 0.51 um pitch: the FVF nodes that swing (e 0.34 V, f
  0.25 V, y 0.12 V) sat beside vp and the bias gate pb over ~70 um (16-19 fF each), and the wiring loaded the
  FVFs' high-impedance nodes d and e, whose loop gain at 1-2 MHz is g_m,follower / (2 pi f C_node). Two changes:
  the channel tracks ordered with ring-net shield tracks between the nets that swing and the high-impedance ones,
  the vp rail's devices moved next to the spines (extracted THD at typ 27 C 4.8 % -> 2.6 %); and the FVF
  followers at 3x current and width (NF 27 um, PF 31.8 um, I_N = I_P = 1.2 uA: 2.6 % -> 1.3 %), at ~+5 uW.

What round 2 does not fix, and why (measured; the rows stay failing in docs/unmet.md):
- **power**: the block now takes its currents from 3.3 V (vdd: the replicas' and the bias's currents, I_1 through
  PS, I_R) and from sg (M3 + M4 at v = 0). The support circuitry is counted, as the row requires.
- **pair mismatch**: each cell has its own rails and bias (as each VCR cell has its own M1 bias), so the
  mismatch of its replicas and mirrors moves its correction currents at v = 0, which carry ~20 % of 1/R_eq each
  (g_m3 and K g_m1 in moderate inversion). The V_T-sensitivity analysis at typ 27 C (per device, 1 sigma of its
  Pelgrom V_T: dR/R) puts NA, M1, ND, M5, M2, PB, PF, MR each at 0.14-0.28 %, 0.65 % for one cell in all, 0.91 %
  for the pair; a pair at 0.5 % would need each of those devices ~4x larger.
- **area**: the support circuitry (18 devices, long-L mirrors, the 27 um triode resistor, the FVF followers at
  3x) drawn in three rows takes the cell to 6878 um^2, 2.3 times the 3000 um^2 row.

## Round 1: fixed supplies at the typ 27 C thresholds (superseded by round 2; kept for its reasons)

| node | value | how |
|---|---|---|
| vss | 0 V | the negative supply (the paper's -V_TN about its ground) and the substrate: M3, M4, M5 have body = source, as in the paper; M2's body sits here too |
| sg | 0.625 V | signal ground, M2's source: V_TN,sat of the NMOS at L = 3.1 um, typ 27 C (G1) |
| vdd | 1.245 V | the positive supply: sg + |V_TP,sat| of the PMOS at L = 1 um, typ 27 C (G1) |
| V_C | 1.83 .. 3.3 V, fixed | V_C,max the hv gate rating; V_C,min for 3.5:1 (+10 %) at the lowest V_TN2 (G6) |

Where the hv devices' thresholds make these supplies awkward, and what was chosen:
1. **The supplies are the thresholds.** The cell works only while sg - vss = V_TN and vdd - sg = |V_TP| hold to a
   few tens of mV (sizing.md, "the supplies' window", ngspice at typ 27 C: the quasi-static THD at 100 mV,
   0.59 % at R_max with the supplies on the thresholds, is 1.1 % / 2.5 % with both supplies 25 mV low / high and
   2.5 % / 4.7 % at 50 mV). The hv thresholds move about 45 mV between
   corners and 0.1-0.15 V between 27 C and either end of -40..125 C (kits/sg13g2_devices.json), more than that
   window. Fixed supplies therefore leave a dead zone at -40 C (M3 and M1 do not turn on within 100 mV: the
   square term of M2 stays) and bias M3, M4 and M1 well above threshold at 125 C (quiescent current, a large
   zero-current offset, overlapping corrections). **Chosen: fixed sources at the typ 27 C thresholds**, as the
   paper does (its supplies are the thresholds of its nominal model) and as a front end with fixed references
   gets. Supplies that track the thresholds (a replica V_GS per rail) would be a second circuit with its own power
   and area, which neither the paper nor this block counts; it is not drawn and not signed off. Measured anyway as
   an informative study (round 1's tracking.py, removed in round 3; extracted view, ideal tracking sources): it does not rescue
   the cell either, because the fixed V_C range then meets an sg + V_TN2 that moves by about 0.6 V over the
   conditions (THD 7.2 % at ss/-40 C, where M2 is left with about 0.1 V of overdrive at V_C,min; tuning ratio 2.66
   at ff/125 C).
2. **M2's body.** The paper returns it to V_SS = -0.75 V, below -V_TN; here the lowest potential is vss itself
   (the substrate), so V_SB2 = 0.625 V and the body effect raises V_TN2 to 0.85 V (0.69-0.99 V over the 15
   conditions, G2). V_C must then exceed sg + 0.85 V: the control range 1.83-3.3 V lies above the cell's own
   positive supply (1.245 V), so the control needs the 3.3 V rail although the cell runs from 1.25 V.
3. **Headroom.** The rails span 1.245 V, far inside the 3.3 V rating; the signal is bounded by M4 and M1 leaving
   saturation at |v| = V_TN/2 and |V_TP|/2, about 0.31 V (G10): 100 mV peak is inside.
4. **Power.** At V_GS = V_T the correction devices are in moderate inversion, not off: the quiescent current per
   device is about 2 n beta U_T^2 (ln 2)^2 (G8), 1.7 uA at the beta that R_max = 1.75 kohm needs.

## Conditions (as the VCR blocks)
Corners typ, ff, ss, fs, sf (cornerMOShv.lib) x -40, 27, 125 C, every row over all 15 on the schematic and the
extracted view; Monte Carlo 200 draws per condition (kit `_mismatch` sections, seeds 11..210); signal 100 mV /
R_eq peak current at 1 MHz into the terminal about its zero-current point, THD of harmonics 2-10 after 4 periods.
The benches are the VCR's (`templates/benches`, on a `benches.Dut` with no trim bits) plus the block's power deck.

## The rows

| # | figure | paper (seed 001) | fixed limit | verdict |
|---|---|---|---|---|
| 1 | Tuning ratio R_max/R_min over the fixed V_C range | 3.5:1 (0.5k-1.75k) | **>= 3.5** | confirmed |
| 2 | Quiescent power, every supply | 178 nW | **<= 10 uW** | revised (G8) |
| 3 | Pole f_C at R_max, C_p extracted | flat to 100 MHz | **>= 20 MHz** | revised (use; row 6 sets L) |
| 4 | THD at 100 mV peak, 1 MHz | 3.87 % at 50 mV, 100 MHz | **<= 1 %** | revised (use) |
| 5 | Zero-current offset, \|mean\| + 3 sigma, no trim | - | **<= 20 mV** | from the project (use) |
| 6 | Pair mismatch in R_eq, sigma | - | **<= 0.5 %** | from the project (use) |
| 7 | Area, drawn with its fill | 47.32 um^2 of gate | **<= 3000 um^2** | from the project (use) |

"Use": the block is offered to the same designer as the VCR cells (a tunable resistor for an instrumentation
front end), so a row the paper does not give, or gives for another use, takes the project's limit for that use
(docs/spec.md rows 3-8), with the hand analysis below saying whether the GVCPR can meet it.

### 1. Tuning ratio >= 3.5: confirmed
Eq. 8 over a fixed V_C range: (V_C,max - sg - V_TN2)/(V_C,min - sg - V_TN2). It is smallest where V_TN2 is lowest
(ff, 125 C: 0.69 V); V_C,min = 1.83 V gives 3.87 there in the square law (G6; 5.15 at typ). Mobility reduction at
the top of the range takes part of the 10 % margin.

### 2. Power <= 10 uW: revised from 178 nW
G8: the correction devices sit at V_GS = V_T and carry about 1.7 uA each in moderate inversion at the beta that
R_max = 1.75 kohm needs (beta ~ 1 / (R_max V_ov2)); M3, M4 from sg and M1 -> M5 from vdd give about 4 uW at typ,
27 C. The paper's 178 nW would need a beta 20 times smaller, i.e. R_eq 20 times larger than its own range.
The limit: a designer takes the GVCPR over the VCR (gain-set: 22 uA from 3.3 V, 72 uW) for its power; at 10 uW
it takes at least 7 times less. The hand analysis also says the fixed supplies will not hold it at 125 C: a
threshold 0.1-0.15 V below the supply puts M3, M4, M1 in strong inversion (beta/2 (0.1 V)^2 ~ 10 uA each).
**Round 2** (no limit change): the block now includes its rails, its level shift and its bias, and the row
counts every supply as before (vdd x I(vdd) + sg x I(sg) - V_C x I(V_C)). The limit's reason holds as it stood:
the VCR blocks it is compared with carry their own bias too, so 10 uW is still the "7 times less" a designer would
choose the GVCPR for. Measured (ngspice, schematic, terminal open, V_C,min; 0 V probes in a copy of the netlist):
the five core transistors alone, from their own rails, dissipate (sg - vn)(I3 + I4) + (vp - vn) I1 = 5.4 uW at
typ 27 C (7.4 uW at ff/-40 C): the paper's core would meet the row; the support circuitry (I_R = 1.7 uA into g2,
the rails' replicas at 1.2 uA each and their shunts, the bias, all from 3.3 V) takes the cell to 22.6 uW at typ
27 C and 29.8 uW at ff/-40 C (signed off).

### 3. Pole >= 20 MHz: revised from "flat to 100 MHz"
The paper's devices (47 um^2 of gate) give a pole above 100 MHz. Row 6 sets L2 = 3.1 um (G7), and with it
526 um^2 of gate: C_p ~ 0.93 pF (G9), 98 MHz at R_max typ, about half that where R_max is highest. The use needs
20 MHz (docs/spec.md row 3: the pole must sit 20x above the 1 MHz signal); the paper's 100 MHz would need
L ~ 1.4 um and a pair mismatch near 1 %.

### 4. THD <= 1 % at 100 mV, 1 MHz: revised from 3.87 %
The use needs 1 % (docs/spec.md row 4). Hand analysis: with G4 (k'_sat W3/L3 = n2 k'_lin W2/L2) the square terms
cancel in the square law; what is left comes from the moderate inversion of M3/M1 at small v. ngspice at typ
27 C (sizing.md): 0.59 % at R_max, 0.63 % at R_min. The supplies' window (awkwardness 1) says it will not hold at
-40 C and 125 C with fixed supplies. **Round 2**: the rails keep M3 and M1 at a fixed current density (G11) and
M2's overdrive is V_C's (G13); the dynamic part at 1 MHz (g2's coupling, the rails' loops) is what the support
circuit's sizing was chosen against (round 2 section above).

### 5. Offset |mean| + 3 sigma <= 20 mV (no trim)
The GVCPR has no trim, so the systematic zero-current offset counts: V_os = -(I3(0) + I4(0)) R_eq, with I3(0),
I4(0) the moderate-inversion currents of G8 (about -6 mV at R_max, typ 27 C); mismatch adds little (the currents
are small). The project's untrimmed limit (docs/spec.md row 5) is 20 mV. At 125 C the currents grow ~10x (row 2).
**Round 2**: I3(0) + I4(0) are set by the replicas' densities (G11, G15), about 6 uA at every condition; the
offset then grows only with R_eq (as 1/mu: 1.5x from 27 C to 125 C).

### 6. Pair mismatch <= 0.5 %
G7 with the kit's Pelgrom figures (A_VT = 6.7 mV um, A_beta = 0.62 % um, the characterization's Monte Carlo) at
the smallest V_ov2 (0.22 V): W2 L2 >= 101 um^2 for 0.5 % / 1.15, so L = 3.1 um. The hand figure counts M2 only;
M3 and M4 conduct at v = 0 and add their V_T mismatch (more where they conduct more: 125 C).
**Round 2** (G16): each cell has its own rails, level shift and bias, and the pair Monte Carlo draws two whole
cells. The replicas' and mirrors' mismatch moves each cell's correction currents at v = 0 (g_m3 and K g_m1, each
~20 % of 1/R_eq); a V_T-sensitivity analysis (1 sigma of each device's Pelgrom V_T, ngspice, typ 27 C, the
signed-off sizes) gives 0.65 % for one cell, 0.91 % for the pair (signed off: 1.01 % at typ 27 C with the beta
mismatch), spread over NA, M1, ND, M5, M2, PB, PF, MR (0.14-0.28 % each).

### 7. Area <= 3000 um^2
The paper gives 47.32 um^2 as the sum of W L, not a layout; the project's cell limit is 3000 um^2 drawn with its
density fill. The gate area (526 um^2) is reported beside it and is what eq. 16's FoM uses. **Round 2**: the
support circuitry is drawn in the cell and counted (three rows, rings and spines as round 1's floorplan).

## Signed off, round 3 (2026-12-16, `make blocks/gvcpr`: `trio_gvcpr3`, 15 conditions, MC 200; FAIL)
Layout: kit DRC full deck 0 items, LVS match, 5443 um^2 with its fill (864.45 um^2 of gate); source 0bdfd53; run
time 1982 s (schematic 949 s, extracted 1012 s, 3 ngspice processes, the machine shared).

| # | row | limit | worst (extracted) | at | typ 27 C | schematic worst | status | round 2 (extracted worst) |
|---|---|---|---|---|---|---|---|---|
| 1 | tuning ratio | >= 3.5 | 4.32 | ss/125C | 4.48 | 4.32 | PASS | 3.91 |
| 2 | power | <= 10 uW | 24.9 uW | ff/-40C | 18.8 uW | 24.9 uW | FAIL | 29.8 uW |
| 3 | pole at R_max | >= 20 MHz | 89.4 MHz | ss/125C | 136 MHz | 58.3 MHz | PASS | 94.0 MHz |
| 4 | THD 100 mV, 1 MHz | <= 1 % | 0.919 % | sf/125C | 0.634 % | 0.527 % | PASS | 1.87 % |
| 5 | offset abs(mean) + 3 sigma | <= 20 mV | 18.1 mV | ff/125C | 13.0 mV | 17.9 mV | PASS | 17.6 mV |
| 6 | pair mismatch sigma | <= 0.5 % | 1.02 % | ff/-40C | 0.946 % | 1.18 % | FAIL | 1.10 % |
| 7 | area | <= 3000 um^2 | 5443 um^2 | layout | - | - | FAIL | 6878 um^2 |

Against round 2: THD 1.87 -> 0.92 % (now passing, 8 % margin), power 29.8 -> 24.9 uW, pair mismatch 1.10 -> 1.02 %,
area 6878 -> 5443 um^2; the tuning ratio gains margin (3.91 -> 4.32), the pole (94 -> 89 MHz) and the offset
(17.6 -> 18.1 mV, margin 12 -> 9 %) give a little of theirs. Still failing, with the measured reason (Round 3
section above): power (the support from 3.3 V: I_N, I_P, I_R and the bias; scaling the core down trades it
against pair mismatch, a longer L against THD), pair mismatch (ten contributors of 0.1-0.5 % each, every one
needing ~4x its area), area (the channel-and-spine floorplan at 16 % gate density).

## Signed off, round 2 (2026-12-16, `make blocks/gvcpr`: `trio_gvcpr2`, 15 conditions, MC 200; FAIL)
Layout: kit DRC full deck 0 items, LVS match, 6878 um^2 with its fill (885.65 um^2 of gate, 405 um^2 of it the core);
run time 2503 s (schematic ~17 min, extracted ~17 min, 3 ngspice processes, the machine shared).

| # | row | limit | worst (extracted) | at | typ 27 C | schematic worst | status |
|---|---|---|---|---|---|---|---|
| 1 | tuning ratio | >= 3.5 | 3.91 | ss/125C | 4.12 | 3.91 | PASS |
| 2 | power | <= 10 uW | 29.8 uW | ff/-40C | 22.6 uW | 29.8 uW | FAIL |
| 3 | pole at R_max | >= 20 MHz | 94.0 MHz | ss/125C | 141 MHz | 53.0 MHz | PASS |
| 4 | THD 100 mV, 1 MHz | <= 1 % | 1.87 % | ss/125C | 1.33 % | 0.52 % | FAIL |
| 5 | offset abs(mean) + 3 sigma | <= 20 mV | 17.6 mV | ff/125C | 13.1 mV | 17.4 mV | PASS |
| 6 | pair mismatch sigma | <= 0.5 % | 1.10 % | ff/-40C | 1.01 % | 1.19 % | FAIL |
| 7 | area | <= 3000 um^2 | 6878 um^2 | layout | - | - | FAIL |

Against round 1: THD 7.76 % -> 1.87 %, offset 124 mV -> 17.6 mV (now passing), power 125 uW -> 29.8 uW, pair
mismatch 1.11 % -> 1.10 %, area 2819 -> 6878 um^2 (the support circuitry); the tuning ratio now holds by
construction (3.91 worst, 4.12 typ), the pole with margin. What is left, measured:
- THD: the schematic passes everywhere (worst 0.52 %); the extracted view does not (1.03-1.87 %, worst where R_max
  is highest, 125 C). It is the wiring's coupling into the rails' loops (round 2 section): each step that cut it
  (shield tracks, 3x FVF current) halved the extracted THD. Left to try: FVF followers at higher current again
  (power), or the rails' high-impedance nodes (d, e) on short dedicated tracks with a grounded shield on both
  sides, drawn by hand rather than by the channel router. Measured and not adopted: the FVF followers at 6x
  instead of 3x (NF 54 um, PF 63.6 um) give 1.01 / 1.43 / 1.41 % at typ 27 C / ss 125 C / sf 125 C on the
  extracted view (3x: 1.33 / 1.87 / 1.82 %) for 8244 um^2 and more power: the wiring's load on the loops is no
  longer the main part; in the extracted transient at typ 27 C the rails still ripple more than on the schematic
  (vn 2.4 mV at 2 MHz against 1.6 mV, vp 3.3 mV at 1 MHz against 1.5 mV) and the terminal's second harmonic is
  1.3 mV against 0.6 mV.
- power: the core alone is within the row (5.5 uW at typ 27 C from its own rails); the support circuitry from
  3.3 V is not (row 2).
- pair mismatch: the per-cell rails and bias (row 6, G16).
- area: the support circuitry in a three-row floorplan.

## Signed off, round 1 (2026-12-16, the five transistors alone on fixed supplies; FAIL; superseded)

| # | row | limit | worst (extracted) | at | typ 27 C | status |
|---|---|---|---|---|---|---|
| 1 | tuning ratio | >= 3.5 | 3.67 | fs/125C | 4.33 | PASS |
| 2 | power | <= 10 uW | 124.7 uW | ff/125C | 9.19 uW | FAIL |
| 3 | pole at R_max | >= 20 MHz | 20.6 MHz | sf/125C | 97.7 MHz | PASS |
| 4 | THD 100 mV, 1 MHz | <= 1 % | 7.76 % | ss/-40C | 0.65 % | FAIL |
| 5 | offset abs(mean) + 3 sigma | <= 20 mV | 124.3 mV | ff/125C | 15.2 mV | FAIL |
| 6 | pair mismatch sigma | <= 0.5 % | 1.11 % | sf/125C | 0.41 % | FAIL |
| 7 | area | <= 3000 um^2 | 2819 um^2 | layout | - | PASS |

What the hand analysis missed: G8 reads the quiescent current at V_GS = V_T about 2.3x low (9.2 uW measured at
typ 27 C against 4.2 uW; offset -14.8 mV against about -6 mV): the kit's hv devices carry more current at their
extrapolated saturation threshold than the EKV interpolation with n = 1.3 gives. G7 counted M2 only: at typ 27 C the
measured pair sigma is 0.41 % against 0.43 % predicted at the worst V_ov2, but where M3 and M4 conduct strongly
(125 C) it doubles. The four failing rows are listed in docs/unmet.md; the rows' per-condition values are in
`blocks/gvcpr/signoff.md`, the comparison with the VCR blocks and both papers in `docs/comparison.md`.
