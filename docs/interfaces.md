# trio-ohm interfaces: the shared flow, the blocks, and the files between them

## The flow and the blocks at a glance (issue 16)
A block type is one folder under `src/trio_ohm/blocks/`; everything else is the shared flow, which knows a block
only through the object its folder exports (`BLOCK`, a `trio_ohm.block.Block`) and finds the folders itself
(`trio_ohm.blocks`: no list of block names anywhere else; `tests/test_blocks.py` fails when a shared module names a
block folder).

    src/trio_ohm/
      cli.py                  trio-ohm: size / build / verify / views / signoff dispatch through the registry;
                              unmet, kit; a block's own commands (Block.commands) are added to it
      block.py                the Block protocol, Sized / Built, the spec-file loader (load_spec)
      kits/                   THE kit object: get_kit() -> Kit (models, corner sections, devices, tool env) and
                              kit.layout (layers from the kit's layer table, rules from its DRC rule table, PCells,
                              fill targets); kit characterization data
      spice.py  engine.py     ngspice runner (render, simulate, cache), the process / Dask pool
      verify.py               the verify runner: a block's benches over corners x temperatures (+ MC chunks),
                              rows evaluated as its spec file says, results.json / .md, the view verdict
      signoff.py              the sign-off engine: both views over the spec's conditions, views, signoff.md / .json
      unmet.py                docs/unmet.md from blocks/*/signoff.json and each block type's spec
      checks.py  extract.py   the kit's DRC (full deck) and LVS; Magic extraction
      files.py  tools.py      atomic writes and folder swaps; programs on PATH
      characterize.py         kit device parameters (kits/sg13g2_devices.json)
      layout/                 drawer.py (klayout.db drawing on kit layers and PCells), primitives.py (hv MOS
                              fingers, taps, rings, isolbox, cap_cmim, rppd, via stacks), lanes.py (tracks on the
                              kit's pitch), fill.py, render.py (PNG), laygo2_tech.py (laygo2 technology of the kit),
                              stage.py (the drawn cells' DRC and LVS at once, PNG, extraction, their build records)
      views/                  symbol.py (xschem symbol), lef.py (LEF abstract)
      templates/              the shared stages' templates: characterize/, extract/, views/ (symbol, LEF)
      blocks/
        __init__.py           the registry: all_blocks(), get_block(), for_variant(), of_build(), read_record()
        vcr/                  the three-transistor GVCR (variants gain-set, filter-tune, micro-bias, gain-set-ln)
          __init__.py         BLOCK
          spec.yaml           conditions, benches (the verify plan), rows: limit, unit, bench, figure, aggregate
          sizing.py linearity.py variants.py dac.py     sizing (eqs. H1-H4, 7', 5'), the trim DAC
          netlist.py          simulation and LVS netlists, `build` (sizing -> netlists -> layout) and build.json
          stages.py           size / build / views as the shared flow calls them
          benches.py          its benches (Dut, render, run, parsers, MC merge; its figures in results.md)
          signoff.py          its part of the sign-off (CI reference and tolerances, offset after one trim, pair layout)
          cli.py              its own commands: check-layout, spec-evidence
          evidence.py reproduction.py                   docs/spec-evidence.md; the paper's Fig. 6 (Level 1)
          layout/             plan.py (placement), cell.py (CellBuilder floorplan), laygo2_backend.py,
                              backends.py (draw_cell), lvs_netlist.py, stage.py (its cells drawn, the pair check),
                              matching.py (the pair's layout check)
          views/              make.py (views + datasheet of a build), verilog_a.py, cace.py, datasheet.py
          templates/          benches/, netlist/, sizing/, evidence/, reproduction/, extract/ (its terminal
                              check), views/ (datasheet, CACE, Verilog-A)
        opamp/                the two-stage op-amp: BLOCK in __init__.py, block.py (its build on the registry),
                              benches.py (its benches for the verify runner, on its hand-runnable decks benches/),
                              signoff.py (its sign-off hooks), views.py + datasheet.py (its views stage), spec.yaml;
                              size.py (+ ngs.py), layout.py, build.py are its own physics

Data moves one way: kit -> sizing (block) -> netlists (block) -> layout (block floorplan on the shared drawer and
primitives) -> fill, DRC, LVS, extraction (shared) -> benches (block) run by the verify runner (shared) -> rows
(the block's spec file, evaluated by the runner) -> sign-off (shared engine + block hooks) -> views -> unmet.

## Adding a block type
A new block (the GVCPR, the instrumentation amplifier) is one new folder `src/trio_ohm/blocks/<type>/`:
- `__init__.py` with `BLOCK = Block(name="<type>", package=__name__, summary=..., variants=(...),
  size_stage="mod:fn", build_stage="mod:fn", views_stage="mod:fn", benches="mod", signoff="mod",
  spec_file="spec.yaml", commands="mod:LIST")`; any stage it does not offer stays None (the CLI then names the
  script in `scripts`);
- `spec.yaml`: `conditions` (temperatures, corners by the kit's corner names, mc_runs, what its benches read),
  `benches` (name: cost, first / passes, monte_carlo, drift_temps_at, only_at, variants) and `rows` (figure, unit, min / max, bench,
  reads, aggregate, note, without, measured_by, sigma): `trio_ohm.block.load_spec` checks it;
- its stages: `size(kit_name, variant, options, output) -> Sized`, `build(kit, variant, out, options, progress) ->
  Built` (drawn with `trio_ohm.layout.drawer.Drawer` and `trio_ohm.layout.primitives`, filled by
  `trio_ohm.layout.fill.add_fill`; then `trio_ohm.layout.stage`: `kit_checks([Drawn(...)], kit.name)` runs the kit's
  full DRC and LVS of its cells at once and `check_record(...)` makes the PNG, the Magic extraction in its pins'
  order with its drawn wells, and the record for build.json), `views(build_dir, progress, variant)`;
- its benches module for the verify runner (`Dut.from_build`, `run`, `deck_dir`, `merge_mc`, `open_build`,
  `figures`, `report`) and its decks under `templates/` (names must not repeat another folder's; shared templates
  are found too);
- optionally its sign-off hooks (`layout_block`, `record`, `markdown`) and click commands.
Its build folder's build.json records `variant` (how verify, views and signoff find the block type again) and, for
the verify runner and the sign-off, `kit`, `cell`, `views` (`{view: {cell_netlist, pair_netlist}}`, the schematic
first) and `layout.blocks` (the records `layout.stage.check_record` makes).
Nothing outside the folder changes: the registry finds it, `trio-ohm build <variant>` reaches its build stage,
`verify` / `signoff` / `views` of its build folders reach its benches, spec and views through the variant recorded
in build.json, and `trio-ohm unmet` reads its rows from its own spec.

The op-amp joined with **0 shared files changed**: its adapter is `blocks/opamp/__init__.py` (BLOCK) and
`blocks/opamp/block.py` (its build as the registry calls it, `trio-ohm build opamp -o DIR`; it adds the variant
to the build.json its build.py writes), and the former `if variant == "opamp"` in cli.py is gone. Moving its block-neutral `primitives.py` into the shared
`layout/primitives.py` (for the blocks now being designed) changed three import lines of its `layout.py`. Before the
registry (its first step, merged in c3b936e) it had needed 3 shared files: `cli.py` (the build hook),
`kits/sg13g2_layout.py` (the passive and upper-via layers) and the laygo2 technology derived from it.

Putting its benches, sign-off and views on the shared runner (issue 16, part 2: `trio-ohm verify / signoff / views`
on an op-amp build) changed **4 shared files, each a generalisation** (no block named; the VCR's decks, plan and
seed are untouched, and its CI sign-off test, tests/test_signoff_ci.py, still passes against its committed figures):
- `signoff.py`: the plan's Monte Carlo seed from the spec (`conditions.mc_seed`, default 11 as before: the op-amp's
  committed draws are seeds 1..200); the hooks' `record(reps, build)` gets the build folder (the op-amp runs its
  passive corners there; the VCR's `record` takes it and ignores it); a hooks module may add `COPY` globs of its own
  files to the committed folder; `_fmt` prints units it does not know with their SI prefix (V/rtHz, V/s) instead
  of a bare number.
- `spice.py`: `run_deck(..., accept=pattern)`: lines that look fatal but that the bench knows to be recovered from
  (the op-amp's Monte Carlo meets "Warning: singular matrix" inside ngspice's gmin stepping on a few draws, which
  then converge: the same values as in one long run). The default is unchanged.
- `kits/sg13g2.py`: the passive devices' corners (`passive_corners`, `passive_lib_line`: rppd res_bcs/res_wcs, MIM
  cap_bcs/cap_wcs), process facts the op-amp's passive-corner plan needs.
- `block.py`: the docstring of the hooks (record's build, COPY).
The VCR's `blocks/vcr/signoff.py` took the `build` argument of `record`.

## The VCR's sizing.json (written by `trio-ohm size -o DIR`, read by build)
See tests/data/example_sizing.json. Units SI. Keys:
- `cell`: subckt / top-cell name of a single cell (e.g. trio_gain_set); pair = `<cell>_pair`.
- `m2_bulk`: "sub" (M2 bulk = vss, plain p-substrate) or "iso" (M2 in an isolated p-well over nBuLay,
  p-well tied to sg; the isolating n-well / nBuLay tied to vdd).
- `devices.m1`: the always-on M1 unit (PMOS current source).
- `devices.m1_trim`: ONE trim DAC unit (PMOS, gate at internal node gt); trim bit i has 2**i of them, folded into
  fingers of up to 2.4 um (blocks/vcr/dac.py): one device of W = 2**i W_unit, ng = fingers, m = 1.
- `devices.mr`: the DAC reference diode (PMOS, m = trim.n_ref units of m1_trim geometry), d=g=gt, s=b=vdd.
- `devices.mnr`: the DAC reference sink (NMOS, gate sg, source vss); `ns` > 1 means a stack of ns series
  devices (internal nodes nr1..), drain of the top one on gt.
- `devices.sw`: ONE switch unit; bit i's switch has 2**i of them too, folded the same way (blocks/vcr/dac.py).
- `devices.m2`, `devices.m3`: NMOS, same L; W2/W3 = rho (k'_sat/k'_lin, refined by ngspice) so that the
  effective triode k of M2 equals M3's saturated k (the paper's k_n2 = k_n3 for the devices as they are).
- (CHANGED 02:15 UTC: the trim is a mirrored DAC, see below; `m1_trim.ns` is gone; a device may carry `ns`.)
- `trim.bits` B; pins tn0..tn{B-1} are ACTIVE LOW (0 V = finger on, V_DD = off).
- `dummies`: not read by the layout any more; the dummies are the placement plan's (below), and the netlists take
  them from `trio_ohm.blocks.vcr.layout.plan.dummy_units`.

## The VCR cell (single), pins in this order
    .subckt <cell> in vc sg vdd vss tn0 tn1 ... tn{B-1}
- M3   : sg13_hv_nmos  d=in  g=in  s=vss  b=vss   (devices.m3, ng3 fingers of W3/ng3)
- MN   : sg13_hv_nmos  d=gp  g=sg  s=vss  b=vss   one finger of M3's finger geometry (devices.mn): M3's replica
- MNR<k>: sg13_hv_nmos g=sg b=vss, a series stack of devices.mnr.ns fingers of M3's finger geometry:
         MNR0 s=vss d=nr1, MNRk s=nrk d=nr(k+1), the top one d=gt
- MP   : sg13_hv_pmos  d=gp  g=gp  s=vdd  b=vdd   one finger (devices.mp)
- M1   : sg13_hv_pmos  d=in  g=gp  s=vdd  b=vdd   devices.m1.ng fingers (= ng3), mirrors MP
- MR   : sg13_hv_pmos  d=gt  g=gt  s=vdd  b=vdd   n_ref fingers of the DAC unit (devices.mr; blocks/vcr/dac.reference)
- MT<i>: sg13_hv_pmos  d=in  g=gt  s=ts<i> b=vdd  2**i fingers of the trim unit (devices.m1_trim)   trim bit i
- MS<i>: sg13_hv_pmos  d=ts<i> g=tn<i> s=vdd b=vdd 2**i fingers of the switch unit (devices.sw)  its switch
- M2   : sg13_hv_nmos  d=in  g=vc  s=sg   b=in    devices.m2.ng (2) fingers, inside the kit isolbox:
- XISO : isolbox (kit, `.subckt isolbox isosub NWell bn` of diodes.lib) `XISO in in vss isolbox l= w=`: the isolated
         p-well and its NWell ring / nBuLay both on `in`, the substrate (vss) outside; l, w = the drawn outer
         NWell box (`plan.iso_wells`). LVS reference: `DISO in iso_tub vss isolbox l= w=` (see "LVS" below).
- dummies (`plan.dummy_units`, every terminal on one net): MDN<k> one M3 finger on vss (NMOS rows), MDW<k> one M2
  finger on `in` (in the well), MDP<k> one finger on vdd: an M1 finger at the ends of the M1 row, a finger of the
  row's end device (trim unit or switch unit, on the end piece's own diffusion where it ends on vdd) at the ends of
  the DAC rows.

## The VCR pair
    .subckt <cell>_pair ina inb vc sg vdd vss tna0..tna{B-1} tnb0..tnb{B-1}
Simulation: two cells A and B (XA, XB) sharing vc, sg, vdd, vss. Layout and LVS: one cell with each half's own
nets (ina/inb, gpa/gpb, gta/gtb, nra<k>/nrb<k>, tsa<i>/tsb<i>) and device names (M3A, M3B, MNA, ..., MTA<i>, MSB<i>).

## Placement plan (`blocks/vcr/layout/plan.py`): the interface the netlists read
- `make_plan(sizing, pair=False) -> Plan`: rows (`Row`: pieces left to right, gates up or down) in two stacks
  (`nstack`, `pstack`: `Tap` / `Row` bottom to top) and M2's wells (`Well`: isolbox name, net, its row). A `Piece`
  is ONE multi-finger PCell (shared diffusion): `fingers` (each `Finger`: device name, sizing device key, gate net,
  dummy flag; fingers of one name are one device) and `strips` (S/D nets, strips[k] left of finger k). No
  geometry except widths from the derived device model (`kits/sg13g2_laygo2.yaml`).
- `iso_wells(sizing, pair=False) -> [{name, net, l, w}]`: the isolbox PCell parameters [m] of every drawn well (the
  outer NWell box, `well_outer`): single `ISO` on in; pair `ISOA0` (ina), `ISOB` (inb), `ISOA1` (ina).
- `dummy_units(sizing, pair=False) -> [Unit]`: the dummies as drawn (name, device key, nets; one finger each).
- `devices(plan, sizing)`: every drawn device with its nets and finger count (the LVS netlist, `blocks/vcr/layout/lvs_netlist.py`).

## Floorplan (`blocks/vcr/layout/cell.CellBuilder`)
Bottom to top:

    NMOS stack   ptap (vss) | N2: the MNR stack, gates up | gate channel (sg, gt) | N1: M3 + MN, gates down |
                 S/D channel (in, gp) | ptap (vss)
    M2's well    single: beside the NMOS stack; pair: a band A | B | A above it (NBL.c apart)
                 isolbox hole: the p-well's ptap (on in) | M2 row (gates up); contacted ring; vc / sg tracks above
    NWell stack  ntap (vdd) | gate channel (gp) | P1: M1 + MP, gates down | S/D channel shared with DAC0 (in, ts, vdd)
                 | DAC0 up | gate channel (gt, tn) | DAC1 down | ... | ntap (vdd); an ntap strip every plan.lu_rows()
                 DAC rows (LU.a)

Rows (every row has a dummy at both ends):

| row | single | pair |
|---|---|---|
| N2 | [D MNR0..MNR<ns-1>] [D] (one diffusion: the stack's inner nodes are shared strips) | [D MNRA0..MNRA2] [MNRB0..MNRB5] [MNRA3..MNRA5] [D] (A's halves beside B: common centroid; nra3 over a track; every finger of both stacks has its drain, the upper node, on the right) |
| N1 | [D M3 M3] [MN] [M3 M3 D] | [D M3A M3A M3B M3B MNA] [MNB M3B M3B M3A M3A D] |
| well | [D M2 M2 D] | A: [D M2A] [E], B: [D M2B] [M2B D], A: [E] [M2A D] (three wells; E: an edge dummy, M2's finger W at the kit's shortest L, across dev_gap as the two M2B pieces face each other) |
| P1 | [D M1 M1] [MP] [M1 M1 D] | [D M1A M1A M1B M1B] [MPA] [MPB] [M1B M1B M1A M1A D] |
| DAC | bits as [MT<i>][MS<i>] (ts<i> stays inside the item), MR; packed to the cell width (`plan_width`: smallest estimated area) | ABBA in every row: A's items \| B's copy mirrored \| B's \| A's mirrored (see "The pair's DAC") |

### The pair's DAC (`plan.pair_dac_rows`)
Common centroid bit by bit: the items of cell A (bit i >= 1 as parts of at most 2**(i-1) fingers with their
switches, the reference as parts of n_ref // 2) are packed into half rows, each beside B's copy; every row is then
A | B mirrored | B | A mirrored, the mirror image of itself about the cell's centre line, so each bit's A and B
fingers (and their switches, and MR) share their centroid on the centre line and in the same row, and every
finger has a twin of the other orientation. Bit 0 (one unit finger per cell) is a stated exception (docs/spec.md
"Pair layout"): A's [MTA0] [MSA0] between the first and second quarter of one row, B's at the mirror place between
the third and fourth; an odd reference's last finger of each cell likewise. A's DAC nets (gt, tn<i>, ts<i>) then
stand on both outer quarters: in each DAC channel such a net has a track per half (`Channel.halves`) reaching a
spine near its own edge of the cell (`_outer`), the two spines joined by a Metal4 strap over the DAC (Via3 on each;
`_draw_straps`); B's tracks run across the middle to B's spines there; ina reaches the corner spines of its two
wells on its own half. The layout check reads the connectivity up to Metal4.

Wiring: a strip reaches its net's Metal2 track in the channel on the row's S/D side (M1 stub + Via1) or runs straight
into the tap strip of its own net; a group of fingers on one gate net shares a poly head with one contact (the
diode-connected M3, MP, MR and every dummy are contacted on their own strips instead). Tracks are assigned per
channel (the shared `layout/lanes.py`, given the kit's rules and the terminal as its quiet nets: one segment per net, segments share a lane when they do not overlap; a net reached from
both rows gets a segment per side when a stub would pass a foreign via). Nets in several channels meet on Metal3
spines (single: over the well, the terminal's on the well's ring, where its Via1/Via2 stack sits on a ring contact;
pair: mirrored about the centre). Tap strips grow (`tap_h_step`) until the cell, filled inside its own core, meets
every density minimum; each carries a Metal2 strap. Fill keeps `FILL["quiet_away"]` off the terminal's wiring.

Measured (2026-12-17; `trio-ohm size --use V`, `trio-ohm build V --pairs 2`, build.json `area_um2`: boundary with
its fill; laygo2 and klayout.db XOR-identical, kit DRC full deck 0 items, LVS match, layout check PASS):

| variant | single | pair | pair before the DAC's common centroid (same sizing) |
|---|---|---|---|
| gain-set | 2,737 um^2 | 5,498 um^2 | 5,271 um^2 |
| filter-tune | 2,336 um^2 | 4,814 um^2 | - |
| micro-bias | 2,918 um^2 | 5,734 um^2 | about 5,820 um^2 (the height it had) |

(The single cells are unchanged. The sizings are those `trio-ohm size` gives today, with the longer trim unit of
53943a8: they are larger than the committed blocks', 2,350 / 5,153 um^2 for gain-set.) The pair's terminals
(gain-set, extracted, typ 27 C, V_C,min): C_p on ina 191.3 -> 197.6 fF, pole 34.7 -> 33.6 MHz; on inb 173.8 ->
176.9 fF, 38.2 -> 37.5 MHz (the DAC's quarters and M2A's edge dummies).

### The layout check (`blocks/vcr/layout/matching.py`, `trio-ohm check-layout BUILD`)
Reads the pair's GDS, not the plan: a klayout.db LayoutToNetlist on the kit layers (gate = GatPoly over Activ inside
ThickGateOx, PMOS in NWell; S/D = Activ beside it; Activ / GatPoly -> Cont -> Metal1 -> Via1 -> Metal2 -> Via2 ->
Metal3 -> Via3 -> Metal4; pin labels on the Metal1..3 text layers; one device per finger), names every finger
from its nets (the table of its docstring: M2x, M3x, M1x, MPx, MNx, MRx, MTx<i>, MSx<i>, the MNR chain, dummies with
every terminal on one net) and reports per device the gate-area weighted centroid of A and B, dx, dy, every
finger's poly direction and drain side (A's drain-left minus drain-right against B's), the dummies at both ends of
every run of fingers, and the pair's dR/R under a linear V_T gradient (`vt_sensitivity`: ngspice on the cell with
one device's V_T stepped). Limits: spec.yaml `pair_layout` (docs/spec.md "Pair layout"). Writes
`layout/<pair>/check_layout.json` and `.md` beside the GDS; `build` runs it on every pair (build.json
`layout.blocks[].check_layout`, a failure makes the layout unclean, exit 1), the sign-off shows its centroid
table and gradient figure, the datasheet a picture of the rows as read (`placement.png`; docs/pair-placement.png
is the gain-set pair's).

![pair placement](pair-placement.png)

### LVS of the well
The kit LVS (this kit version) extracts the isolbox as a device (S = isolated p-well, I = nBuLay, Bn = substrate),
but never connects its I terminal: nBuLay is connected to nothing else in the deck and its Recog/diode marker
removes the ring's ntap (IHP-Open-PDK issue #875, fix proposed in PR #1059, both open). The reference netlist
therefore gives the tub a net of its own (`iso_tub`, `isob_tub`, ...); the drawn ring is contacted all around
(LU.d) and tied by Metal1 to the p-well tap on the terminal. Magic (the extracted view) merges the NWell ring,
nBuLay and the p-well into the terminal's net; M2's bulk comes out on `in`.

## Kit
`trio_ohm.kits.get_kit("sg13g2")` (or `get_kit()`: `kits.DEFAULT`) returns THE Kit object (src/trio_ohm/kits/sg13g2.py),
the one place of process facts: model lib, corner names and their sections (`kit.corners`, defined once;
`kit.section(corner, mismatch)`, `kit.lib_line(corner, mismatch)`), device names, `kit.env()` (sets
PDK=ihp-sg13g2), `kit.klayout_dir`, `kit.require(*paths)` (the one check that the kit is where $PDK_ROOT says: one
ToolError line), `kit.hv_supply_range()` / `kit.vdd_max` (the 3.3 V devices' supply range, read from the kit's IO
libraries) and `kit.check_operating(supply, vc_min, vc_max)`. `kit.layout` (kits/sg13g2_layout.py) holds the layout
facts, read from the kit's own tables where it has them: every layer's (layer, datatype) from its layer table
(`libs.tech/klayout/tech/sg13g2.lyp`, by name: `LAYER_NAMES`, e.g. "Metal1.filler"), the rules drawn at exactly the
rule value (`RULE_NAMES`: 25 distances on 24 rules such as Cnt_a, M1_b, NBL_c, NW_d1, LU_a) and the density limits (`DENSITY_RULES`)
from the rule table its DRC deck checks (`libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`;
`kit.layout.rule(name)` for any other); the distances drawn larger than a rule and the generator's margins stay
written there (`DRAWN`, the rule in the comment), with the PCell names, fill tiles and LEF layer names. The values
read are the ones that were written before (checked when the change was made: L, R and DENSITY identical).
The shared layout stages get the kit passed down, not imported: `Drawer(name, kit)` carries it (`D.kit`, `D.T` =
its layout facts; fill reads `D.T`), `Channel(rules=kit.layout.R, quiet=...)`, `lef_from_gds(..., kit)`,
`render_png(..., kit=)`, `extract.fill_as_metal(..., kit)` (default: `kits.DEFAULT`). The primitives' module
dimensions (P.CNT, P.HEAD ...) are read once from the default kit object; their draw functions use the drawer's.
Helpers kept single: `files.write_atomic(path, text)` for every result file, `files.stage_folder` +
`files.swap_folder` for result folders, `tools.find_tool(name)` for programs on PATH and `tools.klayout_python()`
for the Python the kit's DRC and LVS scripts run under ($TRIO_OHM_KLAYOUT_PYTHON, $PYTHON_EXE, /opt/eda/bin/python).
ngspice runner: `trio_ohm.spice` (render(template, **ctx), simulate(kit, workdir, name, text, expect=...),
decks print `echo RESULT <name> $&vec`). Templates are looked up by name in src/trio_ohm/templates/ (the shared
stages') and then in every block's templates/ folder (`spice.template_folders()`).

## Layout backends (the VCR)
`trio_ohm.blocks.vcr.layout.backends.draw_cell(sizing, out_gds, pair=False, fill=True, backend="laygo2", warn=print)`
draws the floorplan of `blocks/vcr/layout/cell.CellBuilder` (placement from `blocks/vcr/layout/plan.py`) through a
drawer with four calls: `rect(layer_key, x0, y0, x1, y1)`, `text(layer_key, s, x, y)`, `pcell(kind, params) ->
(handle, geometry)` and `place(handle, x, y)` (um; layer keys of `kit.layout.L`).
- laygo2 (`blocks/vcr/layout/laygo2_backend.py`): a laygo2 Design; devices and wells are instances of the
  ParameterizedInstanceTemplates nmosHV / pmosHV / isolbox whose geometry comes from `kits/sg13g2_laygo2.yaml`
  (derived from the PCells by `trio-ohm kit laygo2-tech`, shared `layout/laygo2_tech.py`, exact for finger
  W >= 0.3 um and L >= 0.45 um; the isolbox's ring, Activ ring and nBuLay insets checked against the PCell at four
  sizes), placed on its placement grid; written through klayout.db, where the instances become SG13_dev PCell
  variants.
- klayout (the shared `layout/drawer.Drawer`): klayout.db directly, geometry read from the PCells.
Both give the same GDS (XOR empty, tests/test_laygo2.py). A device outside the templates' range, or laygo2 not
importable, falls back to klayout with a warning; build.json's `layout.backend` says which drew the cell.

## The op-amp block (`src/trio_ohm/blocks/opamp/`)
One folder holds the whole block: `size.py` (hand analysis, writes `sizing.json` and `opamp.spice`; it runs its own
decks through `ngs.py`), `benches/` (ngspice decks at tt, 27 C, each runnable by hand with `ngspice -b`), `layout.py`
(KLayout Python floorplan) on the shared `layout/primitives.py` (block-neutral device drawers: hv MOS fingers, taps
and rings, isolbox, cap_cmim, rppd, via stacks), `build.py` (fill, the kit's DRC and LVS, Magic extraction, through
the shared `checks.py`, `extract.py`, `layout/fill.py`). On the registry (BLOCK in `__init__.py`): `block.py` (build),
`benches.py` (benches), `signoff.py` (sign-off hooks), `views.views_stage` (views), `spec.yaml`.

    trio-ohm build opamp -o build/opamp
    trio-ohm verify build/opamp [--corners typ,ff,ss,fs,sf] [--mc 200 --seed 1] [--jobs N]
    trio-ohm views build/opamp
    trio-ohm signoff build/opamp -o blocks/opamp        # make blocks/opamp

### Its build.json (block.py adds the shared keys to build.py's record)
`variant` "opamp", `kit`, `pins`, `views` (`schematic`: `netlist/opamp.spice`, a copy of the block's opamp.spice;
`extracted`: `pex/opamp_pex.spice`), `layout` (`blocks`: one record of the drawn cell with DRC, LVS, area, the GDS
and `layout/opamp/opamp_lvs.spice`; `clean`), plus build.py's own (area, box, fill densities, DRC, LVS, extraction);
`sizing.json` is copied beside it. A build folder made before (no `views`) is refused with "rebuild with".

### Its benches on the verify runner (`benches.py`)
`Dut(view, netlist)`; `deck_text(bench, dut, kit, corner, temp, deck_dir, runs, seed, res, cap)` renders
`benches/<bench>.cir` by rewriting, each checked to happen: the MOS and diode `.lib` lines to the kit's sections of
the corner (`Kit.section`, `Kit.diode_corners`), the rppd / MIM lines to a passive corner (`Kit.passive_lib_line`),
`.temp`, `.include ../opamp.spice` to the view's netlist (relative to the deck), the schematic's internal probes out
on another view, and for `mc_offset` the loop over seeds 1..200 into `foreach sd <seeds>` over the chunk's literal
seeds. `run` simulates through `spice.run_deck` (cached) and reads the `name = value` lines (`measures`); mc_offset
prints every draw's Vos, CMRR, PSRR+ and PSRR- at 12 digits (`draws`), its figures (mean, sigma over the draws as the
deck defines it, |mean| + 3 sigma, minima) are computed from them (`mc_figures`), so chunks merge exactly
(`merge_mc`). `figures`: every scalar per condition and bench; `report`: the information figures (no limit) and the
every-condition table in results.md. Decks stay in `<build>/benches/<view>/<corner>_<temp>/`.

The spec's conditions use the kit's corner names (typ, ff, ss, fs, sf; typ = mos_tt), `mc_seed: 1` and
`passive_corners` (the rppd/MIM corners at ff/-40, typ/27, ss/125 on five benches: information, run by the
sign-off hook on both views, reported in signoff.json / signoff.md beside the rows).

### Its committed block (blocks/opamp/), views and datasheet
`trio-ohm signoff` (shared engine) verifies both views over the spec's 15 conditions with MC 200 (seeds 1..200),
calls the views stage, then the hooks: `layout_block` (box, fill densities), `record` (spec, extraction counts,
the information figures per view, the passive corners, the model and symbol checks) and `markdown` (those sections
and the hand-written `signoff_notes.md`); `COPY` adds the example schematic, `opamp_va.spice` and
`opamp_model.json` to the committed views. signoff.json is in the shared form (rows per view with `typ`, `min`,
`max`, `spec_conditions`; `plan`; `failures`; `variant`), which `trio-ohm unmet` reads with the op-amp's spec.
- `views.py`: `opamp.sym` (xschem; pins in the subckt's order inp inn out vdd vss, `.include opamp.spice`) and
  `opamp_example.sch`; the LEF by the shared `views.lef.lef_from_gds`; the Verilog-A macro-model `opamp.va` (module
  `opamp_va`, pins as the subckt; `opamp_va.spice` wraps it as `.subckt opamp` for the benches; compile with
  `views.osdi.compile_osdi`) fitted on the extracted netlist at typ, 27 C, and `opamp_model.json`, the fit
  record with the model-against-netlist check. `run_benches` runs the block's bench decks (`benches.deck_text`,
  curves added by `wrdata`) through the shared cached `spice.run_deck`. `views_stage(build, progress, variant)`
  makes BUILD/views and BUILD/datasheet from the build and its verify results (`signoff_of_results`).
- `datasheet.py`: datasheet.md and PNGs; the spec table is `datasheet.spec_table` of the verify rows (signoff.json
  keeps the same rows); the Monte Carlo histogram is the verify run's draws.

## Third block type: the GVCPR (`src/trio_ohm/blocks/gvcpr/`, issue 18)
Seed 001's grounded voltage-controlled positive resistor, signed off against its own spec (`docs/spec-gvcpr.md`,
data `src/trio_ohm/blocks/gvcpr/spec.yaml`). On the registry as the op-amp is: `__init__.py` (BLOCK, build stage
only) and `block.py` (`trio-ohm build gvcpr -o DIR`: build.py, the variant added to its build.json); sizing,
benches and sign-off are its own scripts (`make blocks/gvcpr`). Round 3 signs off `trio_gvcpr3`: the paper's five
transistors with the support circuitry that runs them from fixed rails (`rails.py`: netlist, hand analysis
G11-G20, operating points; `layout.py`, `build.py`: the one layout/build path). `size.py` stays for the core's
sizing (G1-G10, `sizing.md`, round 1's `trio_gvcpr.spice`); round 1's layout, build and tracking study are
history in docs/spec-gvcpr.md. `run.py` runs the VCR's benches (`blocks/vcr/benches.py` through `verify.plan` /
`verify.run_all` with the VCR's spec as the bench table) on a `benches.Dut` with no trim bits, plus its power deck
(`templates/benches/gvcpr_power.cir.j2`); `signoff.py` writes `blocks/gvcpr/`; `compare.py` `docs/comparison.md`.
Pins `in vc sg vdd vss` in the VCR's order: vdd = 3.3 V and vss = 0 are the project's rails, sg the user's signal
ground (0.78 V), V_C the control; the cell makes vn, vp and M2's gate itself. Its `signoff.json` carries its spec
rows (`spec.rows`), which `unmet.py` reads when the block type has no spec file on the registry.

## Fourth block type, in progress: the instrumentation amplifier (`src/trio_ohm/blocks/ina/`, issue 17)
On the registry with no stage yet (`__init__.py`: BLOCK with its scripts; `trio-ohm build ina` says there is no layout
yet). `size.py` writes the netlists of gain 10 and 100, unchopped and chopped (`ina_g10.spice`, `ina_g100.spice`,
`ina_g10c.spice`, `ina_g100c.spice`) from the committed op-amp (`blocks/opamp/opamp.spice`) and gain-set pair
(`blocks/gain-set-pair/netlist/`), unmodified, with kit rppd resistors; `benches/` the decks (each runnable by hand),
`run.py` runs them over the 15 conditions with Monte Carlo and writes `results.md`. The analysis, the verdict per row
and what the committed cell leaves unmet: docs/spec-ina.md.

