# Op-amp design notes (phase 2, step 1: circuit)

    .venv/bin/python src/trio_ohm/blocks/opamp/size.py        # hand sizing + ngspice refinement -> opamp.spice, sizing.json (~1 min)
    cd src/trio_ohm/blocks/opamp/benches && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b loop_tian.cir   # any bench by hand (tt, 27 C)
    .venv/bin/trio-ohm build opamp -o build/opamp   # layout + fill, full DRC, LVS, Magic extraction (~1 min)
    .venv/bin/trio-ohm verify build/opamp --mc 200 --seed 1 --jobs 1   # every bench x 15 conditions x both views (benches.py)
    .venv/bin/trio-ohm signoff build/opamp -o blocks/opamp             # = make blocks/opamp after the build

Spec, hand analysis and verdicts: `docs/spec-opamp.md`. Measured worst cases: `blocks/opamp/signoff.md`
(before the layout: run.py's results.md, retired with run.py; in git history up to 54c1504).

## What was tried, in order

1. Simple N-pair or P-pair two-stage: rejected on paper. Neither pair alone covers 0.8-2.5 V at ss/-40 C
   (P pair tops out near 2.1 V, N pair starts near 1.05 V), and 90 dB at ff/125 C with two plain stages on
   hv devices leaves no margin. Chosen: complementary N+P pairs into a folded cascode, then a common-source
   stage (still two gain stages, Miller-compensated).
2. NMOS common-source second stage first: the first-stage output then sits at V_GS6 ~ 0.8 V, which leaves no
   room for the NMOS cascode above a bottom mirror with a useful V_ov. Switched to a PMOS driver (o1 near
   2.4 V): the NMOS bottom mirror gets the headroom, the PMOS top sources get the tight side.
3. Bias from a bench `ibias` was possible, but a beta multiplier (rppd resistor) was chosen: G_m ~ 1/R keeps
   UGB and white noise nearly flat over -40..125 C. Price: the current rises ~25 % at 125 C and goes as
   ~1/R^2 with the rppd sheet resistance (see "passive corners").
4. Falling slew first came out at I_top/C_c with I_top = I_tail (2.2 V/us at 27 C, failing cold): the bottom
   mirror starves when one pair is fully steered, so only I_top pulls o1 up. I_top = 1.25 I_tail fixed it.
   Later the class-A sink (I_2/(C_L + C_c)) became the same size of limit, so I_2 stays at 36 uA and C_c was
   taken down to 6.06 pF (f_u target 4.6 MHz).
5. PSRR+ was 88 dB at first: with a PMOS driver PSRR+ ~ G_m R_down, and the NMOS cascode (L = 1 um) plus a
   bottom stack 0.1 V from saturation made R_down small. NMOS cascodes at L = 2 um and the folding node set
   0.1 V above the bottom stack's V_ov: 91-98 dB.
6. CMRR with mismatch was 93 dB minimum: the N tail's g_ds (L = 4 um) and above all the N pair's body effect
   move G_m with V_cm, which turns every other offset into a V_cm dependence. N tail L = 8 um (+1.5 dB) and the
   N pair in an isolated p-well (isolbox) on its own source node tn (+11 dB): 102 dB.
7. Output-side PMOS cascode (MPC4) fell out of saturation at 125 C: |V_TP| of M6 drops 0.13 V while the top
   source needs more V_SD. M6 is made narrower (ngspice sets W6 for >= 0.12 V margin at tt/125 C), which
   costs gm6 (263 uS against the 351 uS a pushed-out p2 would need). Phase margin comes from the nulling
   resistor instead: R_z > 1/gm6 puts a left-half-plane zero on p2; R_z is a triode PMOS like M6 so R_z gm6
   tracks. ngspice raises R_z in 8 % steps until the worst PM over the 15 conditions is >= 69 deg (post-layout:
   R_z is tuned on the extracted view, and C_c is 10 % larger; see layout round 2).
8. Cascode (Ahuja) compensation into the NMOS folding node was tried instead of R_z: flat 75 deg PM but a
   resonance of the cascode node brought the loop back above 0 dB near 25 MHz (unstable). Dropped.
9. Area: a first pass estimated ~22,000 um^2. Cuts: offset budget per pair 0.18 -> 0.21 mV (measured
   3 sigma still 11 % inside), PMOS current sources at V_ov 0.36 V instead of 0.30 V (same offset per unit L,
   area ~ 1/V_ov^2), P tail at L = 4 um, sink at L = 2 um, no dummies on the tails: 17,200 um^2 estimated.

## What limits each row (worst condition)

| row | margin | what sets it |
|---|---|---|
| gain | +42.5 dB | cascodes near saturation at ff/125 C; ample |
| UGB | +65 % extracted (+71 % schematic; was +93 % with C_c 6.06 pF) | G_m/C_c plus the lead of the R_z zero; halves at the ICMR ends (one pair off) |
| phase margin | +13 % extracted (68.0 deg, ff/-40 C), +19 % schematic | R_z at the peak of PM(R_z) on the extracted view, C_c 6.67 pF; o1 and folding-node wiring (layout round 2); gm6 is capped by headroom at 125 C |
| offset | +11 % | area of the four matched pairs (N pair, P pair, top sources, bottom mirror ~ equal shares) |
| CMRR | +12 dB | V_cm dependence of G_m (tails' g_ds) times the offsets |
| PSRR | +11 dB | G_m x the first stage's output resistance on the opposite rail side |
| noise white | +14 % | G_m against the current sources' gm (gm_top + gm_bot ~ G_m) at 125 C |
| noise 1 kHz | +39 % | flicker of the input pairs and current sources; large gate areas help |
| ICMR | +0.4 / +0.7 V | complementary pairs; near 0.3 V (hot) the P pair's offset and gain fall off as its drains (fbl ~0.65-0.9 V) squeeze it; near 3.3 V the N pair's drains (ftl ~2.9 V) |
| swing | +0.1 / +0.2 V | M7's V_DSAT at the bottom, M6 at the top |
| slew | +28 % | I_top/C_c and I_2/(C_L + C_c), both ~3.3 V/us nominal, x0.85 cold |
| supply | +17 % | beta-multiplier current at ss/125 C |
| area | +14 % (estimate) | MIM (4,040 um^2 of C_c) and the offset-driven matched pairs |

Passive corners (information; then `run.py --rc`, now spec.yaml `passive_corners`, run by the sign-off): rppd +-10 % moves all currents by about -17/+20 %:
I_DD 146.6 uA (+2 %) at ss/125 C with res_bcs; falling slew 2.18 V/us (+9 %) at ff/-40 C with res_wcs;
PM >= 63.1 deg. The current spread (temperature x rppd) is the one thing that squeezes both the slew and the
supply rows at once. If layout or a later spec tightens either, the remedies are: a trimmable R_B, a
temperature-compensated reference, or class-AB output + slew boost so that slew no longer scales with I_ref.

## For the layout (what must be preserved)

Matched groups (common centroid / interdigitated, dummies at the ends are already in the netlist):
- MN1/MN2 (N input pair, 8 fingers each) with DN1, inside one isolbox (XISO) whose p-well AND isolation
  n-well connect to tn; no other device in that well. The isolbox junction (nBuLay-substrate) hangs on tn.
- MP1/MP2 (P input pair, 10 fingers each) with DP1, in their own n-well tied to tp (not vdd).
- MP3/MP4 (top sources, 10 fingers each) with DP3; same orientation and L as MB3/MB4/MB5/MPT (pb family).
- MN3/MN4 (bottom mirror, 2-device series stacks, 4 fingers each) with DN3; the stack mid nodes mn3_s1,
  mn4_s1 must not be shared.
- Unit devices of each bias family in one row: nb family MB1, MB2 (4), MB7, MNT (L = 8 um), M7 (L = 2 um);
  pb family MB3, MB4, MB5, MPT (L = 4 um), MP3, MP4.

Sensitive nets:
- o1 (high impedance, first-stage output; also the Miller node): keep its capacitance small and away from out
  except through CC/MRZ; no coupling from vdd/vss lines.
- xl (gate of the bottom mirror), fbl/fbr and ftl/ftr (folding nodes): symmetric routing left/right; their
  parasitic capacitance sets the mirror and cascode poles.
- inp/inn: symmetric, shielded from out and o1.
- nb, pb, vcn, vcp: bias lines; decouple from out; equal IR drop to matched units (route vdd/vss of matched
  rows as a common trunk).
- tn, tp: tail nodes; the isolbox capacitance on tn is already in the schematic.
- cz: between CC and MRZ; keep short. CC's top plate (Metal5/TopMetal1 side, PLUS) on out.

LVS notes: the kit's hv MOS are ngspice subcircuits (X prefix); the LVS reference netlist needs the M prefix
(kit-facts). XISO is an isolbox device that LVS must see; the series stacks (MS1, MB6, MN3, MN4) come out as
separate devices.

## Area estimate

Gate area 4,178 um^2 (+452 um^2 dummies), MIM 4,042 um^2 (63.6 x 63.6 um, 6.06 pF), rppd 1 x 200 um.
Estimate (size.py `area()`): per placement group, sum of device footprints (W_finger + 0.6) x
(ng L + (ng+1) 0.6 um) x 1.15, squared up plus a 3 um guard ring (4 um more for the isolbox), x 1.3 routing;
MIM (side + 2 um)^2; rppd serpentine. Result 17,200 um^2 against 20,000 (+14 %): N-pair group 3,030,
NMOS mirror/bias 3,050, PMOS sources/bias 2,200, P pair 1,170, output 310 (sum x 1.3), MIM 4,300.
If the layout shows the factor is optimistic, the MIM can go over the transistors (it sits between Metal5
and TopMetal1), which frees ~4,000 um^2.

## What is left

- The INA's load: with 20 kOhm to mid-rail the class-A sink limits the low swing to ~1.0-1.1 V
  (docs/spec-opamp.md note 2). Decide the INA's resistor values or a class-AB output.
- UGB at the ICMR ends is ~2.1-4.4 MHz (one pair off); fine for the INA's mid-rail use.
- Passive-corner margins (rppd) are thin for supply current and slew; see above.

## Layout (phase 2, step 2; round 1; the routing and floorplan changed in round 2 below)

`layout.py` (KLayout Python) draws every device itself (`primitives.py`, now the shared `src/trio_ohm/layout/primitives.py`: MOS diffusion with contacted gate
heads, tap strips and rings, isolbox, cap_cmim, rppd body; no kit PCell), then routes by channels: a gate
channel under and an S/D channel over every row, one Metal2 track per net, Metal3 spines in one column on the
right for nets in more than one channel. Blocks bottom to top: NMOS on the substrate (vss ring; mirror rows
U3 U4 / U4 U3, bias, tails, cascodes, the rppd serpentine of 22 bodies in a ThickGateOx hole), the N pair in
its isolbox (tn), the PMOS n-well on vdd (top sources ABBA x 5, bias/cascodes/driver/start-up), the P pair's
n-well on tp. The MIM sits over the upper right corner with its Metal5 plate (MINUS) on out and the top plate
on cz (the schematic now says XCC cz out: a 2-terminal cap, the same circuit; the bottom plate's parasitic then
loads the driven output, not the Rz-Cc node).

LVS reference (`layout.lvs_reference()`), where it differs from opamp.spice: MOS as M with W total and ng;
the isolbox's tub (nBuLay) on a net of its own (the kit LVS names that terminal on no net, as for the VCR's
well); the dummies whose four terminals are one net are left out, because the kit LVS drops such devices from
the layout netlist. The schematic's XISO is now the drawn box (152.44 x 18.685 um, one row of the N pair).

What the extraction showed (tt 27 C): A0 142.8 dB (143.3 schematic), open-loop UGB 6.03 MHz (7.04), follower
PM 62.2 deg (73.1), I_DD 94.6 uA (98.9). The current drops 4 % because the rppd is 22 bodies in series, each
with its two heads (the model's rz), which the one-body schematic does not have. The PM loss comes from the
routing capacitance of the single spine column: every net runs a Metal2 track across the block to the column,
so o1 carries 190 fF of wiring (27 fF to ftr, 26 fF to vcp, 18 fF to fbr, 18 fF to su), xl 370 fF, the folding
nodes 180-270 fF. Remedies, in order of effect: a second spine column (or spines over the rows) so that the
tracks of o1, xl and the folding nodes are short; Metal2 tracks of o1/xl/fb*/ft* with a shield or double
spacing; a larger R_z step in size.py with the extracted view in the loop.

## Layout round 2: the follower's phase margin post-layout (56.3 -> 68 deg extracted)

    .venv/bin/trio-ohm build opamp -o build/opamp
    .venv/bin/python src/trio_ohm/blocks/opamp/size.py --pex build/opamp/pex/opamp_pex.spice   # R_z scan on the extracted view

What costs phase margin, measured (not guessed): the schematic with a capacitor added at one node, loop_tian at
the worst condition ss/125 C (68.45 deg without):

| added C | PM | dPM/dC |
|---|---|---|
| o1 + 50 fF to vss | 66.00 deg | -0.049 deg/fF |
| fbl and fbr + 70 fF each | 66.18 deg | -0.016 deg/fF per node |
| ftl and ftr + 120 fF each | 67.42 deg | -0.004 deg/fF per node |
| o1-out + 10 fF | 67.85 deg | -0.06 deg/fF (adds to C_c without R_z) |
| cz + 50 fF | 68.12 deg | -0.007 deg/fF |
| tn / tp + 100 fF | 67.7 deg | -0.007 deg/fF |
| xl + 200 fF | 70.12 deg | +0.008 deg/fF (mirror pole-zero doublet moves down, below the crossover) |
| vcp, vcn, nb, pb + 100 fF | 68.4-68.6 deg | ~0 |

Why o1 first: with R_z the zero z = 1 / (C_c (1/gm6 - R_z)) sits in the left half plane and cancels the output
pole p2 ~ gm6 C_c / (C_o1 C_L + C_c (C_o1 + C_L)); what remains is the pole of the R_z C_c branch and o1,
p3 ~ 1 / (R_z C_o1), and the folding-node poles gm_c / C_fb (C_fb: the P pair's and the mirror's drain
junctions, several hundred fF). o1 carries little device capacitance (M6's gate, W L = 37.7 um^2, ~0.1-0.15 pF),
so every 10 fF of wiring moves p3 by several per cent; o1 costs three times as much per fF as a folding node. The open-loop UGB itself (G_m / 2 pi C_c) hardly moves with wiring.

What was changed, in order of effect:

1. Routing (layout.py). The single Metal3 spine column at the right edge made every multi-channel net run a
   Metal2 track across the block to the column, and put the spines side by side in alphabetical order (o1 next
   to out and ftr over ~80 um). Now each spine sits over its own tracks, at the x that adds the least Metal2
   (a weighted median of the tracks' pin spans), legalised on a 0.51 um slot grid; o1, xl, fbl, fbr, ftl, ftr
   and cz keep both neighbour slots free along their whole length (0.72 um to the next Metal3 instead of
   0.21 um), and the metal fill keeps 1 um off their spines. The blocks are re-ordered P pair / NMOS / N pair /
   PMOS so that fbl/fbr join two neighbouring blocks (they ran from the top block to the bottom one) and
   ftl/ftr too. Extracted wiring C (C only, fill reduced exactly), before -> after:
   o1 190 -> 36 fF, xl 370 -> 188 fF (150 fF of it the gate tracks over the two mirror rows), fbl/fbr
   180-270 -> 63/55 fF, ftl/ftr -> 137/88 fF (the ABBA rows need both tracks along the whole row: 45 fF
   ftl-ftr), cz -> 46 fF. Area 19,431 -> 17,912 um^2 (the column is gone). The spine nets carry Metal3 labels,
   so the LVS and the extracted netlist name o1, xl, fb*, ft* (build.py takes them out of the port list again).
   Metal1 density (M1.j, 0.35) was the one rule that the column's empty area had been carrying: the tap rings'
   Metal1 is widened outward inside each block's outline (0.3 um on the substrate block, 0.5 um in the
   n-wells), 0.360 without a fill frame.
2. rppd heads in the sizing (size.py). R_B is now 22 rppd bodies in series in the schematic too, as drawn; each
   body has two heads of R_head = rzspec / w = 35 Ohm (resistors_mod.lib) with their own tempco (-950 ppm/K),
   so R_B = 22 (R_sh l_body / w + 2 R_head). Step (a) sizes l_body with the heads included: 8.86 um
   (194.9 um in all instead of 200.46 um, which gave 1.54 kOhm = +3 % too much R and, with I_ref ~ 1/R^2,
   -4 % current post-layout). The schematic and extracted bias currents now agree (I_DD 98.8 uA both at
   tt/27 C; see signoff.md).
3. R_z against the extracted view (size.py --pex): the same 8 %-step scan with MRZ's W replaced in the
   extracted netlist (and the MIM set to the sizing's C_c). With C_c = 6.06 pF, worst PM over the 15
   conditions vs MRZ W (R_z ~ 1/W):

   | MRZ W | 2.17 | 2.0 | 1.835 | 1.69 | 1.555 | 1.43 | 1.315 | 1.21 | 1.115 um |
   |---|---|---|---|---|---|---|---|---|---|
   | extracted worst PM | 55.7 | 58.8 | 61.7 | 64.3 | **64.8** | 62.0 | 58.7 | 55.0 | 51.1 deg |
   | schematic worst PM | 58.5 | 61.7 | 64.8 | 67.5 | **68.5** | 65.9 | 62.8 | 59.4 | 55.4 deg |

   PM(R_z) has one peak: below it the zero does not reach p2, above it the zero sits so low that the loop's
   crossover is pushed out (5.2 -> 7.7 MHz over the scan) into p3 and the folding-node poles. (The old scan
   fell through to its last, smallest W when no W reached 69 deg on the schematic; pick_rz now keeps the
   peak in that case.) With steps 1-2 and R_z at the peak the extracted worst PM was 65.0 deg (ss/125 C),
   which met the >= 63 deg aim, but the rppd/MIM corners (information rows, then `run.py --rc`) took it to
   58.8 deg at ss/125 C with res_bcs (R_B -10 %: +20 % current, so G_m/C_c up) and cap_bcs (C_c -10 %).
4. C_c +10 % (size.py CC_POST_LAYOUT; 6.06 -> 6.67 pF, MIM 63.6 -> 66.7 um square, over the PMOS block, no
   area) and R_z back at the peak for that C_c. The corners push f_u = G_m/(2 pi C_c) up by ~1.2 x 1.1; a
   larger C_c pulls f_u back while p2 (~gm6/C_L,eff) and the folding-node poles stay, so the corner loses
   less. Scan on the extracted view (loop_tian, worst over the 15 conditions | worst over ff/-40, tt/27,
   ss/125 x res_bcs/wcs x cap_bcs/wcs):

   | C_c | MRZ W 1.835 | 1.69 | 1.555 | 1.43 um |
   |---|---|---|---|---|
   | x1.0 | | 64.4 / 57.2 | 65.0 / 58.8 | 62.2 / 55.6 deg |
   | x1.1 | 65.5 / 58.0 | **68.0 / 60.9** | 66.4 / 60.0 | 63.4 / 56.5 deg |
   | x1.2 | 68.8 / 61.3 | 70.5 / 64.1 | 67.6 / 60.9 | 64.3 / 57.3 deg |

   The price is slew and UGB. Falling slew is class-A-sink limited (I_2/(C_L + C_c)) and loses little:
   ff/-40 C 2.63 -> 2.63 (x1.1) / 2.56 (x1.2) V/us, but in the corner res_wcs/cap_wcs 2.28 -> 2.23 (x1.1) /
   2.07 (x1.2) V/us against 2 V/us. Open-loop UGB (ff/-40 C) 5.5 -> 4.95 / 4.77 MHz; in res_wcs/cap_wcs
   4.44 -> 3.99 / 3.81 MHz against 3 MHz. x1.1 keeps both corner figures with margin (PM >= 60.9 deg,
   slew >= 2.23 V/us); x1.2 would trade the slew corner's margin (4 %) for PM. size.py --pex then picks
   W = 1.69 um (the largest W whose extracted worst PM >= 66 deg; the peak of the x1.1 scan).

Result: see signoff.md (both views, 15 conditions, MC 200, passive corners).

Resistance: the sign-off view is C only (as before). `build.py --rc` (Magic extresist) runs, but its netlist
carries about twice the capacitance of the C-only one on every net (c_total 4.27 pF vs 1.55 pF): extresist
moves coupling capacitance to the substrate and can keep the original coupling as well (Magic issue #550), so
that view under-states PM (57.5 deg) for its C, not its R. Its R alone was measured by shorting every
extracted resistor in that netlist (R = 1 mOhm; C_c 6.06 pF, MRZ 1.555 um layout): PM 57.5 -> 57.9 deg, net
by net <= 0.15 deg (o1, cz, vdd, vss). Wiring resistance therefore costs <= 0.4 deg of PM; the C-only view
stands within that.

## Views, datasheet and the committed block (issue 16, parts 3-4)

    make blocks/opamp                                   # trio-ohm build opamp -> trio-ohm signoff (long)
    .venv/bin/trio-ohm views build/opamp                # views and datasheet of a verified build

`views.py` (symbol, LEF, Verilog-A; `views_stage` for the registry), `datasheet.py`, templates in `templates/`. Every
curve is one of `benches/` rendered by `benches.deck_text` (as the verify runner renders it) with `wrdata` lines
added, run through the shared cached `spice.run_deck`.

## On the shared runner (issue 16, part 2)

`benches.py` is the verify runner's interface (trio_ohm.block): the hand decks of `benches/` rendered per condition
(kit sections for the corner, `.temp`, the view's netlist, the internal probes out on the extracted view), parsed
from ngspice's `name = value` lines; `signoff.py` holds the sign-off hooks (passive corners, information figures,
views' checks, these notes' signoff_notes.md). What went, and why it could go: `run.py` (its own condition loop,
uncached runner, Monte Carlo in one process, results.md) and the old `signoff.py` + `committed.py` (their own
json, markdown and the blocks' form): the shared verify runner and sign-off do the same job, and do it the same:
on tt/27, ss/125, ff/-40 C, both views, MC 40 (two chunks of 20 against run.py's one process), all 198 figures
of run.py's rows and information list equal at the digits run.py read from ngspice, and every draw's offset
equal. `ngs.py` stays for `size.py` only: moving the sizing to the shared runner changes how a run is judged
(`spice.run_deck` raises on any error line, `ngs.run` never does) and would need the sizing re-run and opamp.spice
shown unchanged; not done here.

mc_offset: a chunk is a loop over its literal seeds (`foreach sd`), each draw `setseed; reset`, so draw k of any
process is seed k's. Draws print their Vos, CMRR and PSRRs at 12 digits (`set numdgt = 12`): echo prints 6, and a
sigma recomputed from 6-digit values would move the 7th digit of the sign-off's figures. At ff/-40 C seed 21,
ngspice reports "Warning: singular matrix" inside its gmin stepping and then converges (in run.py's one process as
in a chunk starting there, with the same values); the runner accepts that warning for this block
(`spice.run_deck(accept=benches.RECOVERED)`); an op that fails still prints an error, which stays fatal.

What the shared runner found that run.py had let pass: at fs/-40 C (schematic) the supply bench's second start-up
transient (vdd ramped in 100 ns) stopped with "Timestep too small" at 4.0 us (node xa.nb); run.py read I_DD from
the operating point printed before it and dropped the missing start-up flag from its min .. max, so start-up was
never checked there. With Gear integration (`.options method=gear` in supply.cir) the same deck completes: I_DD
within 5 % and out at 1.65 V after both ramps (startup_ok = 1); I_DD of the operating point is unchanged
(86.72023 uA at fs/-40 C either way). Gear alone still stopped in a passive corner (ff/-40 C, res_bcs, cap_wcs,
schematic: 3.6 us, the same node); with steps of at most 5 ns (`tran 20n 60u 0 5n uic`) that one completes too
(startup_ok = 1, I_DD 100.7214 uA).

The macro-model, and what the fit showed. A two-pole-one-zero model cannot hold the open-loop response: above
~2 MHz |A| f rises (x1.8 by 100 MHz) while the phase falls 170 deg more than one pole gives, the signature of a
right-half-plane zero (the feed-forward of C_c and M6's C_gd around R_z). Fitted with one RHP zero, two LHP zeros
and four poles per chain (least squares on ln A, 10 kHz-200 MHz, weight 30 on 2-15 MHz), extracted, tt, 27 C:
F_p (A(f), ac_ol) zeros 3.0 / 8.7 MHz, RHP 42 MHz, poles 5.57 x2 / 103 x2 MHz; F_n (the follower's T(f),
loop_tian) zeros 3.2 / 18.7 MHz, RHP 53 MHz, poles 6.26 x2 / 109 x2 MHz (the pole pairs coincide: the response
wants a complex pair; two real poles hold UGB and PM within the tolerances). The follower's T is not A times a
mirror doublet: fitting T as A x (1 + s/(k w_m))/(1 + s/w_m) left 0.4 MHz of UGB and 3 deg of PM; so the model has
its own chain for inn. A0 143.25 dB, GBW 4.67 MHz (f_1 0.32 Hz), C_in 1.30 pF (inp at 100 kHz), offset 9.7 uV,
I_DD 98.77 uA. Model against the extracted netlist on the same benches: A0 +0.0001 dB, open-loop UGB -0.25 %,
open-loop PM -0.02 deg, follower PM -0.28 deg (71.88 / 72.16), follower loop UGB -0.01 %, I_DD +0.001 %; slew
+1.1 % rising / -0.02 % falling (the tanh limit calibrated by slew_parameter), noise 0 % at 1 kHz, -2.4 % floor.
Tolerances (views.TOLERANCES): A0 0.5 dB, UGBs 2 %, PMs 1 deg, I_DD 1 %.

## Variant opamp-ln (issue 17: the INA's input op-amps)

    .venv/bin/python src/trio_ohm/blocks/opamp/size.py --variant opamp-ln      # PARAMS["opamp-ln"]; opamp_ln.spice, sizing_ln.json
    make blocks/opamp-ln                                                       # build + sign-off, blocks/opamp-ln/

Same circuit and generator, sized for noise (variants.py names its cell, netlist, sizing, spec-ln.yaml and notes).
Spec, hand analysis, measured figures and the two rows not met (white noise at 27/125 C, falling slew):
docs/spec-opamp-ln.md. What the generator gained for it (the committed op-amp unchanged): ABBA unit counts from ng,
C_c as a grid of MIMs when it exceeds the kit's MIM.g, Activ fill thinned under AFil.g1. Flicker shares of the
committed op-amp, measured by scaling each group's W and L by 2 (tt, 27 C, 10 Hz): top sources 44 %, P pair 31 %,
bottom mirror 13 %, N pair 12 %, tails 2 % (PMOS 1/f dominates in this kit).
