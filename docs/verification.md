# Build and verification (issue 3)

    trio-ohm build gain-set [--pairs 1|2] [--trim-bits B] [--sizing FILE] -o build/gs
    trio-ohm verify build/gs --corners typ,fs,sf [--temps -40,27,125] --mc 40 --seed 11 [--jobs N] [--view schematic]
    .venv/bin/python bench/verify.py          # serial vs parallel timing of the default verify

## build
`trio-ohm build VARIANT` finds the block type of the variant in the registry (`trio_ohm.blocks.for_variant`) and
calls its build stage. For the VCR (`blocks/vcr/stages.build` -> `blocks/vcr/netlist.build()`) it runs the sizing
(`sizing.size_variant`) or reads `--sizing FILE`, renders `blocks/vcr/templates/netlist/cell.spice.j2` (cell, and cell + `<cell>_pair`) with the pins and devices of
docs/interfaces.md, and writes, through a temporary folder renamed at the end:

| file | what |
|---|---|
| sizing.json | the sizing used |
| netlist/<cell>.spice, netlist/<cell>_pair.spice | simulation netlists (kit devices only) |
| build.json | version, kit, variant, pairs, trim bits, pins in order, `views` (netlist per view) |
| build.md | human summary |

The layout stage hooks in at `netlist.layout_hook()` (`blocks/vcr/layout/stage.py`): it returns extra `views` (e.g. `extracted`, with its
own `cell_netlist` / `pair_netlist`) that go into build.json; `verify --view extracted` then runs the same
benches on them (a bench only sees a `benches.Dut`: netlist path, subckt name, pins, V_C range).

## benches (blocks/vcr/templates/benches/*.cir.j2, parsed in blocks/vcr/benches.py)
Decks land in `<build>/benches/<view>/<corner>_<temp>/<bench>.cir` with the kit's `.spiceinit` beside them;
`cd` there and `PDK=ihp-sg13g2 ngspice -b <bench>.cir` reruns one by hand. Every deck prints `RESULT` lines.
All decks: ideal supplies V_DD, V_SS = 0, signal ground sg, V_C; trim pins at the condition's trim code
(verify runs the offset benches first (spec.yaml `benches: offset: {first: true, passes: {code: chosen_code}}`)
and passes each condition's best code to dc, ac, tran, thd_sweep, noise and biquad: docs/spec.md "trim searched per condition"; mc starts at the mid code and searches its own);
`.options num_threads=1 rshunt=1e12` (1 Tohm per node: the op of nodes behind an off trim switch
converges without gmin stepping).

| bench | what it measures |
|---|---|
| dc | terminal forced to sg + v, v in +-0.4 V, 7 V_C points: R_eq at zero current (local slope at the zero crossing), zero-current voltage, cubic fit a0..a3 of eq. (16) over +-100 mV around sg; tuning ratio |
| ac | unit AC current at zero DC current, V_C min / max: \|Z\|, phase, f_C where \|Z\| = R/sqrt 2, C_p = 1/(2 pi R f_C) (eq. 2) |
| tran | sinusoidal current of amplitude 100 mV / R_eq (R_eq measured in the deck by AC at 1 kHz) at 1 MHz, at R_max and R_min; DFT over 10 whole periods after 4 of settling, 128 samples per period (within 0.1 % of 256), harmonics 2..10 |
| thd_sweep | THD vs amplitude (25..400 mV) and vs frequency (0.1..10 MHz), same method; the datasheet's curves, so it runs at the spec's `nominal` condition only (typ, 27 C: spec.yaml `only_at: nominal`; at the other 14 conditions x 2 views it was 13 % of a sign-off's CPU and read by nothing) |
| noise | `.noise` at the terminal (open: ideal current source): density at 1 kHz / 1 MHz, integral 1 kHz..10 MHz |
| offset | zero-current node voltage minus sg for all 2**B codes at V_C min / max (one process); best code, residual, mid-code (untrimmed) offset, I_q from V_DD |
| mc | pair, kit `_mismatch` section, `setseed seed+k` + `reset` per draw, all draws in one process: R of both cells (AC), untrimmed offsets, then each cell trimmed by successive approximation at V_C min (+ better of c, c+1) and its residual at both V_C |
| biquad | Fig. 16 DVCC biquad, DVCC ideal per eq. (18) (E + zero-volt V + F sources); R1..R3 = cells, C1 = C2 = 50 pF; band-pass V_o1/V_i1 fitted to K s/(s^2 + s w0/Q + w0^2); w0, Q against eqs. (20a/20b) with each cell's R_eq measured by a probe copy at the same V_C |

The Fig. 16 connectivity is rebuilt from eqs. (19a/19b) (the figure itself is not in the text):
DVCC1 Y1 = V_o1, Y2 = V_i2, X1 -> R3, Z1 -> node a with C1; DVCC2 Y1 = V_i1, Y2 = a, X2 -> R1, Z2 -> V_o1 with
C2 and R2. Then V_o1 = R2 (s C1 R3 V_i1 + V_i2) / D and V_o2 = V_i2 - V_o1 (= -V_X1), which are eqs. (19a/19b).

## spec rows (blocks/vcr/spec.yaml: each row's limit, unit, bench, the figure it reads and how it aggregates;
## evaluated by the shared runner, verify.evaluate)
| row | bench | figure |
|---|---|---|
| tuning_ratio | dc | R_max / R_min over the V_C range |
| i_q | offset | current from V_DD at the condition's trim code, worst V_C |
| pole_at_rmax | ac | f_C at V_C min (schematic: device-model C only, until an extracted view exists) |
| thd | tran | worst of R_max, R_min, trimmed cell |
| offset_untrimmed_3sigma | mc | 3 sigma of both cells' offsets at the mid code, worst V_C (docs/spec.md row 5: local mismatch only; the corner's systematic mean is reported beside it) |
| offset_trimmed | mc (offset when --mc 0: the row's `without`) | worst \|residual\| after trim over draws, cells and V_C |
| pair_mismatch_sigma | mc | sigma of (R_a - R_b)/R, worst V_C |
| area | - | `measured_by: layout`: the drawn cell's area from build.json (NOT MEASURED without a layout) |

Each row: min / typ (typ corner, 27 C) / max over conditions, limit, worst condition, margin, PASS/FAIL. A failed
simulation is listed with its deck and fails the rows that need it; verify exits 1 when any row fails.
Same seed -> the same numbers, serial or parallel (checked by bench/verify.py and tests).

Conditions: verify runs the full cross product of the named corners and the spec's temperatures (spec.md asks
for temperatures at typ and corners at 27 C; the cross product is a superset).

## Robustness (issue 8)
- `verify` checks its arguments and the build before anything runs: corners (trio-ohm names: typ, fs, sf, ss,
  ff), temperatures (-55..175 C), `--mc` (0 = no Monte Carlo: `offset_trimmed` falls back to the nominal cell's
  best code, `offset_untrimmed_3sigma` and `pair_mismatch_sigma` FAIL as not measured; 1 and 2 are refused, as
  are negatives, and more than `verify.MC_MAX` = 10,000), `--seed` (non-negative integer; seed + draws - 1 at most
  2**31-1, ngspice's `setseed`), `--jobs` (>= 1), `--use VARIANT` (the build must hold it),
  and the build folder (`netlist.open_build`: exists, complete, made by this trio-ohm version). Then ngspice
  and the kit. Each failure is one line, exit 2, nothing written.
- `verify/` is written as a whole through `.verify.tmp-PID-*` and a rename; `results.json` carries no
  wall-clock fields (`verify.RUN_FIELDS`: `seconds`, `sim_seconds`, `jobs`, `cache` go to `timing.json`), so the
  same build, conditions and seed give byte-identical JSON, serial or parallel, cached or not.
- A Ctrl-C (or SIGTERM / SIGHUP) cancels the benches not yet started, stops the running ngspice processes
  (`spice.stop_running`) and writes nothing; the next run
  reuses every finished simulation from the cache (`spice.run_deck`; key and location in README, "When
  something goes wrong"). `spice.CACHE_STATS` counts hits, misses and stored entries.
- A failed simulation (ngspice error, crash, timeout, missing or non-finite measurement, a bench that cannot be
  evaluated) is listed under `failures` with bench, condition, deck and error (the error names the log), and
  fails every row that needed it (`failed_simulations` of the row).
- `views` makes `views/` and `datasheet/` in `.views.tmp-PID-*` and swaps both in at the end; it checks ngspice,
  OpenVAF, the kit (and the klayout module when there is a GDS) before it starts.

## Sign-off of the committed blocks (issue 7)

    make blocks                      # all eight: gain-set, filter-tune, micro-bias, gain-set-ln, each single and -pair
    make blocks/gain-set-pair        # one block (build/blocks/NAME/ is its work folder, blocks/NAME/ the result)
    make -j2 blocks BLOCK_JOBS=4     # two blocks at a time, 4 ngspice processes each (8 cores)
    trio-ohm signoff BUILD -o blocks/NAME [--mc 200] [--jobs N]    # what the make target runs after size + build

A block target runs `trio-ohm size --use V -o build/blocks/NAME/sizing`, `trio-ohm build V --pairs P --sizing ...`
(layout, fill, the kit's full DRC deck, LVS, extraction) and `trio-ohm signoff` (the shared engine
`src/trio_ohm/signoff.py` with the VCR's own part, `src/trio_ohm/blocks/vcr/signoff.py`), which
verifies both views over the sign-off plan, makes the views and writes `blocks/NAME/`: `signoff.md`,
`signoff.json`, `sizing.md/json`, the simulation and LVS netlists, the symbols, the LEF, the Verilog-A source and
the datasheet (Markdown + PNG). GDS, raw files, extraction output, OSDI and HTML stay in `build/` (`.gitignore`
refuses them under `blocks/`). `make blocks` keeps going past a failing block and ends with one PASS/FAIL line
per block; its exit status is 0 only when all six pass.

**Plan** (`signoff.plan_of` the block's spec.yaml conditions): corners typ, fs, sf, ss, ff x -40, 27, 125 C (the full cross product, a superset of
docs/spec.md's "temperatures at typ, corners at 27 C"; signoff.md shows the worst over the spec's own conditions in
a column beside the verdict), every bench, on the schematic and on the extracted view, with Monte Carlo of 200
draws (seeds 11..210) at **every** one of the 15 conditions on both views, so the mismatch rows (untrimmed offset
3 sigma, pair mismatch sigma) are judged at their worst condition. Each sigma carries its 95 % chi-square interval
(200 draws: 0.911 .. 1.110 x sigma). The verdict is the extracted view's; the schematic's worst is beside it.

**Run time**: see "bench/signoff.py" below (measured with the simulation cache off). A `make blocks/NAME` is
about 12-14 min on this 8-core machine (shared with other simulations, load 15-22); the benches are 4,000-4,300
CPU-s per block (both views, 2 x 15 conditions, 2 x 15 Monte Carlo runs of 200 draws), so about 35 min per block
on 2 idle cores. Six blocks: about 1 h 20 min on 8 cores with `make blocks` (one after the other, every core
each), a little less with `make -j2 blocks BLOCK_JOBS=4`.

**Extraction of the redesigned cell** (M2 in its isolbox on the terminal, 2026-12-16): Magic merges the isolated
p-well, its tap, the NWell ring and nBuLay into the terminal's net (M2 comes out `X.. in vc sg in`), but its tech
extracts no well junction at all ("TBD ... a proper solution would be to model as a diode"), so `extract(...,
wells=plan.iso_wells(...))` (`blocks/vcr/layout/plan.py`) adds the kit isolbox device(s) as drawn (`XISO in in vss isolbox l= w=`, the pair's
three wells on ina / inb) to the extracted netlist: a device, not a parasitic, as in the schematic.
`blocks/vcr/benches.terminal_check` (template `blocks/vcr/templates/extract/check.cir.j2`) runs one deck on either view: zero-current op of the terminal,
|Z| at 1 kHz (R_eq), the -3 dB pole. Measured on the default sizings (typ, 27 C, V_C,min, mid code):

| variant | R_eq schematic / extracted | f_C schematic / extracted | C_p schematic / extracted | wiring C on `in` |
|---|---|---|---|---|
| gain-set | 24,018 / 24,018 ohm | 67.4 / 48.6 MHz | 98 / 136 fF | 36.9 fF |
| filter-tune | 20,553 / 20,553 ohm | 85.5 / 61.8 MHz | 91 / 125 fF | 33.7 fF |
| micro-bias | 35,974 / 35,974 ohm | 44.3 / 30.5 MHz | 100 / 145 fF | 44.3 fF |

(The schematic's C_p includes the isolbox junction; the extracted adds the wiring and its fill: the fill keeps
`FILL["quiet_away"]` off the terminal's metal, which took gain-set from 40.6 to 36.9 fF.) The pair (gain-set):
ina 45.8 fF, inb 37.3 fF of wiring: A's two wells sit at both ends of the A | B | A band.

**Extraction** (`extract.py`, changed for sign-off):
- Parallel fingers are merged by Magic (`ext2spice merge aggressive`) and written back in the PCell's own form,
  w = n W, ng = n, with AS/AD/PS/PD the instance totals (`extract.merged_as_fingers`): the form the schematic
  uses. The kit's mismatch model (sg13g2_moshv_mod_mismatch.lib) scales delvto and factuo by 1/sqrt(m W L) but
  draws dW and dL once per instance on its W, so Magic's own M=n form (w = W, M = n) gives one finger's width the
  whole device's dW: n times the relative W error. Measured below.
- Fill. On the committed layouts the tiles are on the filler datatype 22, which the kit's Magic tech reads as
  m1fill..m7fill, types with no extraction rule: **before, the fill was not extracted at all** (no capacitance,
  no shielding), so the pole was optimistic. Now (`extract(fill="metal")`, the default) a copy of the GDS with the
  metal fill on the drawing layers is extracted, so every tile is a floating net with its real couplings, and
  `reduce_floating` removes every net that touches no device and no port exactly: a floating net carries no DC
  path, so its voltage follows capacitive division and the kept nets see the Schur complement
  C_aa - C_af C_ff^-1 C_fa of the capacitance matrix (exact at every frequency for a capacitive network; the
  only loss is couplings below 1e-4 of the largest net C, which are added to the net's C to ground). This is
  the same whatever the layout does with its fill (drawn metal or filler datatype). Activ/GatPoly fill stays
  filler (as metal, a tile crossed by its poly strip would extract as a transistor).

Measured (gain-set, typ, 27 C; AC at V_C,min; pair Monte Carlo with 200 draws; machine shared, so times are
relative):

| layout | extraction | caps (cell / pair) | devices (cell / pair) | C on `in` | f_C at R_max | C_p | pair MC | dR/R sigma |
|---|---|---|---|---|---|---|---|---|
| c8f51d4 (3,923 um^2) | before: fingers separate, fill not extracted | 158 / 378 | 69 / 130 | 37.3 fF | 36.17 MHz | 147.1 fF | 109 s | 0.347 % |
| c8f51d4 | now: merged, fill extracted and reduced | 139 / 303 | 25 / 45 | 51.1 fF | 32.47 MHz | 163.8 fF | 37 s (2.9x) | 0.368 % |
| 34e049d (8,890 um^2) | before | 162 / 539 | 288 / 566 | 75.6 fF | 27.81 MHz | 191.1 fF | 5.9 s per draw | - |
| 34e049d | fill as floating metal, not reduced | 29,701 / - | - / 43 | 126.0 fF to tiles | 22.254 MHz (AC 522 s) | 238.82 fF | > 180 s per draw (stopped after 31 CPU-min, 10 draws unfinished) | - |
| 34e049d | now | 168 / 376 | - / 43 | 117.5 fF | 22.25 MHz (AC ~1 s) | 238.8 fF | 0.3 s per draw (20x) | - |

The reduced netlist gives the unreduced one's pole to 4 digits with 1/180 of the capacitors. The fill adds
15-50 fF to C_p: the pole at typ drops by 10-20 %; the sign-off's worst pole (ss, 125 C) on c8f51d4 is 22.2 MHz
(+11 % margin) with the fill, where the old extraction would have reported more. The two sigma figures (0.347 and
0.368 %) agree within the 95 % interval of 200 draws (+-10 %) at typ, 27 C; at ss, 125 C they do not. **Merge form (measured)**, gain-set-pair, ss, 125 C, 200 draws, extracted pair mismatch: Magic's M=n
form 0.431 %, every finger its own device (`TRIO_OHM_PEX_MERGE=0`, 347 s instead of about 100 s) 0.336 %, the
PCell form w = n W, ng = n (now the default) 0.312 %, schematic 0.291 %. M=n over-stated the mismatch by about
40 %; separate fingers draw dW per finger, which the kit does not do for one multi-finger PCell (its schematic
form is one instance); the ng form is the kit's own model of the drawn device, and the remaining +7 % against
the schematic is inside the +-10 % interval of 200 draws.

**CI** (`tests/test_signoff_ci.py`, in the fast set): rebuilds gain-set-pair from scratch (size, build with layout),
asserts the sizing equals the committed one, DRC 0 and LVS match for the cell and the pair, the area, then runs
`blocks/vcr/signoff.CI_PLAN` (extracted view, typ and ss at 27 C, 20 MC draws, the row benches dc, ac, tran, offset, mc) and
compares every figure with `ci_reference` of the committed `blocks/gain-set-pair/signoff.json`. The MC reference
is computed from the first 20 draws of the 200 of the sign-off run: the same seeds give the same draws, so the
tolerances are tight. Tolerances and their reasons: `blocks/vcr/signoff.TOLERANCES` (one place). A layout, sizing or model
change that moves a figure beyond them fails CI until the block is regenerated (`make blocks/gain-set-pair`).
Measured: 52 s on 2 cores (taskset -c 0,1) with an empty simulation cache, build with layout included.

### bench/signoff.py: the whole sign-off of one block in one run

    .venv/bin/python bench/signoff.py --variant gain-set --pairs 1 --mc 200 [--jobs N] [--json FILE]

Runs size -> build -> signoff through the `trio-ohm` command with the simulation cache off, then reports the
wall time, the time of each stage (size, draw, fill, DRC, LVS, extraction, benches per view, views; draw and fill
are split by drawing the cell once more without fill), the CPU-seconds of the benches with a 2-core estimate, and
the parallel speed-up of the benches (the same reduced verify with --jobs 1 and with every core).

**Measured 2026-12-17 00:01 UTC** on this tree (gain-set single, all 8 cores, `--jobs 8`, the machine otherwise
idle, simulation cache off): **254.9 s wall (4.2 min), PASS**; the sign-off command 227.7 s wall, 1,770 CPU-s,
parallel efficiency CPU-s / (wall x cores) = **0.97**. Issue 15's goals (<= 300 s, >= 0.85) are met.

| stage | s | % of wall |
|---|---|---|
| size | 9.4 | 3.7 |
| draw (fill below the timing noise) | 1.9 | 0.8 |
| DRC and LVS of the cell (at once) | 14.4 | 5.6 |
| extraction | 0.7 | 0.3 |
| build other (netlists, PNG, start-up) | 0.6 | 0.2 |
| benches schematic / extracted (run at once, 15 conditions, MC 200) | 222.2 / 200.4 | 87.2 / 78.6 |
| views | 3.9 | 1.5 |
| signoff other (report, copies) | 1.4 | 0.6 |
| **wall** | **254.9** | |

Longest single simulation 176 s (wall, while 16 processes share 8 cores); reduced verify speed-up 3.0x on 8 cores.
The same bench on the tree before this round, on the same idle machine that evening: 306.2 s wall, 2,147 CPU-s,
efficiency 0.97 (and 373 s / 2,364 CPU-s earlier the same day with the machine less quiet). What changed:

* **thd_sweep runs where it is read** (spec.yaml `only_at: nominal`): it draws the datasheet's THD-vs-amplitude and
  -frequency curves, which views/datasheet.py reads at typ 27 C only; at the other 14 conditions x 2 views it was
  8.2 s each (10 transients of 14 periods), 13 % of the sign-off's CPU, read by nothing. The spec rows' THD (the
  tran bench) still runs at all 15 conditions. No signed-off figure moves (the committed sign-offs stand).
* **The sizer's Monte Carlo in one chunk per core** (spice.mc_chunks, shared with verify: same draws per seed):
  13.0 -> 9.4 s; the sizing is byte-identical (sizing.json and sizing.md compared).
* **The Verilog-A fit's sweeps at once** (mid code and each trim bit toggled, then its AC and noise decks): views
  5.7 -> 3.9 s; the model file is byte-identical.

Where the rest goes, measured on single decks (one core, the pair's mc deck, extracted, typ 27 C): a Monte Carlo
draw is about 220-280 ms: `setseed; reset` 55-65 ms, 15-19 operating points of about 6 ms (21 Newton iterations
from the junction guess, the PSP load dominating) and 4 one-point AC analyses. Two levers that were tried and
measured, and why they do not help:
* **Several pair copies per reset** (the lever the last round named): 10 copies of the pair in one deck make a
  reset cost 710 ms, 71 ms per copy, against 65 ms for one. The reset's cost is per device instance, not a fixed
  parse of the model library: the kit's hv device subcircuit includes `sg13g2_moshv_parm.lib` inside itself
  (sg13g2_moshv_mod_mismatch.lib), so every instance re-evaluates the parameter file with its `agauss` draws.
  Nothing to amortise; the draws stay one per reset.
* **16 processes on 8 cores** (each view's pool has --jobs workers and the two views run at once): 4 copies of the
  mc deck on 2 cores took 9.0 s wall / 17.5 CPU-s at once, 9.8 s / 18.7 CPU-s two at a time: oversubscription costs
  nothing measurable, so one shared pool would not lower the CPU-s.
* The kit's DRC split into tables (`run_drc.py --mp 2`): 57.5 s wall / 102 CPU-s against 21.4 s / 19.8 CPU-s in one
  process (each table reloads the layout): kept single.

Why the schematic benches once cost twice the extracted ones (issue 15): they do not per simulation. Measured at
typ 27 C on the same build, a few processes at a time: the pair's mc deck 0.26 s per draw schematic, 0.28 s
extracted; the other benches alike within 30 %, the extracted ones the slower (dc 0.91 / 1.08 s, tran 1.75 /
1.96 s, thd_sweep 8.2 / 8.3 s). The 480 s / 240 s of the first measurement below were the two views run one after
the other on a machine shared with another engineer's simulations (load 10-20); run at once, as now, their wall
times are 222 / 200 s (each view's wall includes the time the other's processes hold the cores).

The earlier measurement, before the chunked Monte Carlo and the concurrent checks and views:

gain-set single, layout c8f51d4 (3,923 um^2 cell), all 8 cores (`--jobs 8`), the machine shared with another
engineer's simulations (load 10-20), simulation cache off:

| stage | s | % of wall |
|---|---|---|
| size | 2.8 | 0.4 |
| draw + fill (fill below the timing noise of a re-draw, < 0.5 s) | 1.0 | 0.1 |
| DRC (kit's full deck, density included) | 15.6 | 2.1 |
| LVS | 3.8 | 0.5 |
| extraction (fill as metal, reduced) | 3.6 | 0.5 |
| build other (netlists, PNG, start-up) | 0.7 | 0.1 |
| benches schematic (15 conditions, 8 benches, MC 200 at each) | 480.3 | 63.6 |
| benches extracted (the same) | 240.4 | 31.9 |
| views | 4.0 | 0.5 |
| signoff other (report, copies) | 2.3 | 0.3 |
| **wall** | **754.6 (12.6 min)** | |

Benches: 4,249 CPU-s, longest single simulation 353 s (a 200-draw Monte Carlo at 125 C): about 35 min on 2
cores. Parallel speed-up of the benches, measured on the reduced verify (extracted, typ + ss at 27 C, MC 20: 10
simulations): --jobs 1 32.3 s, --jobs 8 8.9 s, 3.6x (bounded by its longest simulation; the sign-off has 120
simulations per view, so CPU-s / wall = 4,249 / 721 = 5.9 cores busy on average). An earlier run on the 8,890 um^2
layout, 6 cores: 13.4 min wall, 3,838 CPU-s, speed-up 2.6x on 6 cores.

## Layout faults found and fixed 2026-12-17 (the slow layout matrix)
* `tests/test_layout_matrix.py[filter-tune-trim-spec-single]` (slow, `make test-all`) failed: laygo2 and klayout.db
  drew one gate pad of filter-tune's cell 5 nm apart (XOR 11; micro-bias's 4-bit pair likewise, XOR 18). The pad
  sits on the gate's midpoint, which for a gate of an odd number of 5 nm steps (L = 1.705 um) falls on half a grid
  step, and `_g` rounded a float whose last bits differed between the PCell read-back and laygo2's template model.
  The device geometry is now rounded to 1e-6 um (below the 1 nm database unit) before anything is computed from it
  (`cell._canonical`): both backends XOR-equal on all 4 variants x single/pair x 4/spec bits, and every laygo2
  drawing (the committed blocks') is XOR-identical to before; the two klayout.db drawings moved to laygo2's.
  (Tried first and reverted: snapping the midpoint by integer arithmetic, which moved committed pads.)
* Found with it, and fixed: **the same pair drew differently from one run to the next.** `draw_cell(filter-tune,
  pair)` gave 4,506.27 um^2 or 4,676.27 um^2 (tap strips 2 um taller) depending on Python's string-hash seed
  (PYTHONHASHSEED 2 and 7 of 1-8 gave 4,676): when a routing channel had stubs too close to a foreign via, the net
  to split was the most frequent of the conflicting nets, ties broken by a set's iteration order
  (`layout/lanes.py`). Ties now go to the last net by name. Drawn with PYTHONHASHSEED=2, all 32 drawings (4 variants
  x single/pair x 4/spec bits x both backends) were XOR-identical to the same drawings made before the fix in a run
  whose hash order gave the committed areas (filter-tune-pair 4,506.27 um^2): the committed blocks are the drawing
  every run now gives. This was probably the "stale" filter-tune-pair sign-off of the
  last round (4,676 vs 4,506 um^2).

* Fixed too (present at 15fe8c8 for every hash seed tried): `test_layout_matrix[filter-tune-trim4-pair]` (filter-tune
  with `--trim-bits 4`, pair; not a committed block) failed the kit DRC with 6 M1.b items: two Via1s of one net on
  one Metal2 track, 0.47 um apart (more than V1.b, so each had its own), with 0.4 um Metal1 stubs leaving them in
  opposite directions, 0.07 um corner to corner. A via now shares its neighbour's (pads joined) also when the two
  stubs would pass closer than M1.b, not only the vias closer than V1.b. Only that drawing changes (4 shapes); the
  slow matrix passes all 16 (DRC 0, LVS match, both backends XOR-equal, area, layout check).

## Layout check and planted faults (issue 13)

    trio-ohm check-layout build/gs                  # the pair of a --pairs 2 build: table, exit 1 on a broken limit

`check-layout` (and `build`, on every pair) reads the pair's fingers from its GDS and judges the common centroid,
the orientation, the end dummies and the gradient figure against docs/spec.md "Pair layout"
(`blocks/vcr/layout/matching.py`; what it reads: docs/interfaces.md "The layout check"). It writes
`layout/<pair>/check_layout.json` / `.md`; bad input (no build, no layout, a single-cell build, an unreadable
GDS, a GDS without the pin labels) is one line, exit 2, nothing written. Its V_T sensitivities are ngspice
runs of the cell in a temporary folder (cached like every run): about 3 s for the whole check.

**Planted faults** (`tests/test_planted.py`, marker `planted`, in `make test`). Each fault is made by editing a
generated GDS or sizing, never through an option the generator reads, and each test first shows the unbroken
control passing. One `trio-ohm build gain-set --pairs 2` of the small example (2 trim bits; `conftest.small_build`,
made once per session and shared by the xdist workers under a lock) serves (b)-(e) and the small-cell DRC/LVS test.

| fault | how it is planted | what must happen (asserted) | time (2 cores) |
|---|---|---|---|
| (a) M3 widened against M2 | sizing.json: M3's W x 3 (MN kept), `build --no-layout`, `verify` schematic at typ and ss 27 C, MC 3, benches offset, tran, mc | THD row FAIL (1.50 % at ss; the control 0.32 %), trimmed-offset row FAIL (345 mV; control 0.60 mV) | 2-5 s |
| (b) M2's gate opened | every Cont of net vc (M2's gate head) deleted from the cell's GDS | LVS mismatch; Magic extraction of the broken GDS: dc bench tuning ratio about 1.0 (the built cell's extracted view: >= 2.0) | 7 s |
| (c) V_C shorted to the input | a Metal2 path (track width) from the vc track to an in track, touching no other net | LVS mismatch | 6 s |
| (d) a well spacing cut | an NWell piece at NW.b1 / 2 beside the PMOS NWell | the kit DRC reports NW.b1 | 25 s |
| (e) the pair off-centroid | on the pair's GDS the drain stubs of two M3A and two M3B fingers exchanged (tracks lengthened on their lanes) | DRC 0, LVS match, the layout check FAILs naming M3 (dx 14.36 um; its gradient figure 0.013 % fails too) | 33 s |

Not caught by the kit deck (found while planting (d)): an NWell piece joined to the PMOS NWell and brought 0.9 um
from M2's isolbox ring (NW.b1 asks 1.8 um between NWells of different nets) gives DRC 0: the deck's net-based well
spacings do not see the isolbox, whose nBuLay belongs to no net (IHP-Open-PDK issue #875).
`tests/test_layout_check.py` also exchanges every two fingers of the judged devices in the example pair's GDS (the
gain-set default) that could trade places (same device type, W and L; different device or cell): each of the
6,000-odd exchanges fails the check's verdict.

**Run time** of the default suite with the planted faults (`taskset -c 0,1 .venv/bin/python -m pytest -q -n 2`,
2026-12-17, the machine shared, load about 3): 9 min 17 s with an empty simulation cache
(`TRIO_OHM_CACHE` an empty folder), 7 min 37 s with a warm one; 330 passed, the 4 failures those of the committed
blocks and spec evidence being regenerated (tests/test_signoff_ci.py, test_spec_evidence.py). The planted faults
take about 2.5 CPU-min of it: the shared small build 75-85 s (two DRC runs), (e) 33 s, (d) 20-26 s, (a) 13 s with
an empty cache, (b) 8 s, (c) 5 s.


## Demo run time (issue 15)
`make demo` in a fresh clone after `make setup`, 8 cores, the machine otherwise idle (2026-12-17 00:07 UTC):
**80 s** with an empty simulation cache (`TRIO_OHM_CACHE` a new folder), **41 s** warm (the same command again);
the goals are 3 min and 90 s. Before this round, measured 2026-12-16 with the machine shared (load 4-6): 2 min 44 s
cold, 63 s warm; before the round that made DRC/LVS and the views concurrent: 4 min 30 s cold, 1 min 48 s warm.
Warm, the time is the layout stage (drawing, DRC, LVS and extraction are not cached), sizing and views from the
cache. The demo's verify (typ, fs, sf at 27 C) runs thd_sweep at typ 27 C only, as the sign-off does.

## CACE, trio-ohm and plain ngspice side by side (issue 15, bench/cace_compare.py)

    .venv/bin/python bench/cace_compare.py [--jobs 2|1] [--repeats 3] [--cpus 0,1] [--no-cace]

The same work three ways, in one run: the dc bench's I-V sweep (V_SG +-0.4 V, 2 mV steps, mid code) at tt, fs, sf
x V_C min / max (6 sweeps) and the pair Monte Carlo of 40 draws (seeds 11..50) x 2 V_C at tt, 27 C, each draw with
R, offsets and the trim search of the mc bench. (a) trio-ohm: `verify.run_all` on the bench decks (render, ngspice,
parse; the draws in `verify.mc_chunks`). (b) The floor: the same decks, written beforehand, run by bare
`ngspice -b`, all 40 draws in one process. (c) CACE 2.13.0 (`cace ... -s schematic -p iv mc_pair -j N`) on the
datasheet `trio-ohm views` writes into views/cace/ (`blocks/vcr/views/make.cace_folder`). CACE is not a trio-ohm dependency: the bench
makes build/cace-venv and installs `cace>=2,<3` from PyPI into it on first use (it prints so). The cell is
tests/data/example_sizing.json (netlists only), the simulation cache is off, the run holds 2 cores
(`sched_setaffinity`, inherited by ngspice, xschem and CACE) and every path runs `--jobs` simulations at a time. It
also checks that the three paths give the same figures.

**Measured** 2026-12-16, this machine (8 x Intel Xeon, 24 GiB; the bench on cores 0,1 while a sign-off job used the
others: load 8-17), medians of 3 repeats:

| jobs | (a) trio-ohm | (b) floor | (c) CACE | trio-ohm / floor (goal <= 1.2) | trio-ohm / CACE (goal <= 0.3) | run |
|---|---|---|---|---|---|---|
| 1 | 19.97 s | 20.07 s | 33.51 s | 0.995 | 0.596 | 3 min 40 s |
| 2 (default) | 11.93 s | 19.19 s | 24.23 s | 0.622 | 0.492 | 2 min 55 s |

Floor per unit (one deck at a time): 250-280 ms per DC sweep, 410-460 ms per draw. The figures: the floor's are
trio-ohm's to the digit; CACE's 6 sweeps give R_eq within 4.6e-7 (its `wrdata` prints 9 digits, the dc bench's
`echo` 6) and its 40 draws are trio-ohm's draws, all 18 figures of each (R, offsets, trimmed offsets and R of both
cells at both V_C, both trim codes) identical. At jobs 2 trio-ohm runs the draws as two chunks of 20 in parallel; the
floor keeps them in one process by definition, so there trio-ohm is below the floor.

**Where the time goes** (measured on single decks, one core):
- ngspice start with the kit's .spiceinit (4 OSDI libraries): under 10 ms; parsing the kit's model library: about
  70 ms per process. Not a per-draw cost in trio-ohm or the floor (one process per deck or chunk).
- Per draw, `setseed; reset` (the mismatch section's parameters drawn again, the circuit rebuilt) is about 135 ms of
  the 410 ms; the other 275 ms are the draw's 11 operating points and 4 one-point AC analyses. The reset is what
  gives each draw its own mismatch in one process and is the same in the floor and in trio-ohm.
- trio-ohm's Python: rendering 14 ms (dc) / 40 ms (mc), parsing 2-4 ms per deck: trio-ohm / floor = 0.995 at jobs 1,
  inside the +-10 % spread of repeats on the shared machine. Nothing to fix there.
- CACE: one run folder, one xschem netlisting (about 70 ms) and one fresh ngspice (model library parsed again) per
  draw and per sweep, plus its Python: a draw in its own process takes 0.58 s against 0.41 s in the floor's loop;
  in all 13-14 s over the floor at jobs 1, 5 s at jobs 2.

**The 0.3x CACE goal is not met, and no runner can meet it on this work**: the issue's reference (CACE 9.4 s, floor
2.15 s, 25 ms per sweep, 53 ms per draw) has the simulations at a quarter of CACE's time. Here a draw is about 8x
heavier (the cell carries the 5-bit trim DAC and 12 dummies, and each draw runs the trim search) and a sweep 10x, so
the floor alone is 0.60x (jobs 1) / 0.79x (jobs 2) of CACE; reaching 0.3x would mean doing less simulation, which
changes the figures.

**How CACE does Monte Carlo** (cace 2.13): it has no mismatch model of its own. A parameter with `collate:
iterations` runs one simulation per value of the `iterations` condition (its own run folder, xschem netlist and
ngspice process) and collects the runs' columns into lists; the draw comes from the testbench (the kit's `_mismatch`
section and a seed). Its reserved `CACE{random}` is the time in ms, the same for runs started together and never
reproducible, so `mc_pair` computes `setseed CACE[CACE{seed} + CACE{iterations} - 1]` (condition `seed`, 11) and runs
the mc bench's own `.control` text for one draw (`benches/_mc_control.j2`, shared with mc.cir.j2): iteration k is
verify's draw k. CACE judges each draw's figures against limits (the trimmed offsets against the spec's); a sigma
(pair mismatch, 3 sigma offset) would need its experimental user `script`, so those rows stay with `trio-ohm verify`.

**What changed for this**:
- views/cace/ now runs in CACE as written: `paths.root` is the folder itself, with xschem/<cell>.sch (the cell's
  devices as a code block: CACE always netlists the DUT from a schematic), the symbol and an xschemrc (the kit's),
  netlist/schematic/<cell>.spice, and every testbench includes `CACE{DUT_path}` (CACE makes the DUT symbol a
  primitive). Before, the testbenches did not include the cell and the trim pins used `int()` and `>>`, which CACE's
  expression evaluator refuses: the datasheet did not run in CACE. New parameters `iv` and `mc_pair`.
- A Monte Carlo chunk of one draw failed ("indexing a scalar"): a length-1 ngspice vector is a scalar. The deck now
  holds its vectors with length 2 when it has one draw and the parser reads the draws only (decks of 2 or more draws
  are byte-identical to before).
- `verify.mc_chunks` makes equal chunks (40 draws: 20 + 20 instead of 25 + 15; 26: 13 + 13 instead of 25 + 1): the
  same draws and figures, two processes that end together (the longest chunk 20 % shorter at jobs 2).

## The op-amp block on the shared flow (issue 16)

    make blocks/opamp [OPAMP_JOBS=1] [BLOCK_MC=200] [OPAMP_OUT=blocks/opamp]
    trio-ohm build opamp -o build/opamp && trio-ohm signoff build/opamp -o blocks/opamp --jobs 1

Work folder build/blocks/opamp/ (log build/blocks/opamp.log): [1/2] `trio-ohm build opamp` (layout, fill, full DRC,
LVS, Magic extraction; build.json with the shared keys), [2/2] `trio-ohm signoff` (the shared engine): both views
over the spec's 15 conditions (corners typ, ff, ss, fs, sf x -40, 27, 125 C) with BLOCK_MC Monte Carlo draws each
(seeds 1..200, spec `mc_seed`), each view OPAMP_JOBS ngspice processes at a time (the two views at once); then the
views stage (symbol netlisted by xschem and driven as a follower; LEF; Verilog-A fitted on the extracted netlist at
typ, 27 C, compiled, held against it; the datasheet) and the op-amp's hooks (the passive corners on both views, the
information figures, the views' checks). The bench decks (blocks/opamp/benches/*.cir, rendered by
blocks/opamp/benches.py) stay in `<build>/benches/<view>/<corner>_<temp>/`, the passive corners' in
`<build>/passive/benches/...`; each reruns by hand with `ngspice -b`.

**Reproduction of run.py** (the runner this replaced), reduced plan, measured 2026-12-16: tt/27, ss/125, ff/-40 C,
both views, MC 40 (seeds 1..40; the shared runner in two chunks of 20, run.py in one process), run.py of 54c1504
(54 runs, 183 s on 3 threads) against `trio-ohm verify --corners typ,ss,ff --temps 27,125,-40 --mc 40 --seed 1`
(the cross product, 9 conditions; 90 simulations per view, 392 s with both views at once, 3 processes each): all
198 figures of run.py's rows and information list equal at the digits run.py read from ngspice (6 or 7), and all
240 per-draw offsets equal at the 6 digits run.py's log prints. The first try failed one chunk: ngspice's
"Warning: singular matrix" inside gmin stepping (ff/-40 C, the chunk from seed 21; run.py's one process printed the
same warning and went on), which the shared runner took as fatal; the op-amp's benches now accept that warning
(`spice.run_deck(accept=)`), and the chunk's draws are run.py's.

**Regeneration of blocks/opamp** (2026-12-16, simulation cache cold for the 15-condition plan, the machine shared):
schematic view 27.5 min on 2 processes (240 simulations: 120 bench runs and 120 Monte Carlo chunks of 25 draws,
72 from the reduced runs' cache), extracted view 44 min on 1 process with a second verify of it in the reverse
corner order on 2 processes for its last 14 min (3 processes in all); then the sign-off 5.9 min (the supply decks
again after their change below, the views 20 s, 120 passive-corner runs). About 53 min wall from the start of the
benches. Result: PASS; **all 38 rows' worst values (19 rows x 2 views) and every passive-corner worst equal to the
committed ones of 54c1504 to 7 significant digits**; DRC 0, LVS match, 17,912 um^2. The worst condition differs
only where values tie exactly (ICMR 0.4 / 3.2 V and swing 0.2 / 3.2 V are points of a 0.1 V grid): the shared
runner names the first condition in the spec's corner order (typ/125C, ff/125C), run.py named the smallest by name.
The corner names are the kit's (typ for tt). `make blocks/opamp` afterwards (cache warm): 70 s, the extracted
netlist byte-identical, the same signoff.json rows and passive corners.

What the shared runner found: run.py had read I_DD from the supply bench's operating point and silently dropped the
start-up flag when the 100 ns start-up ramp stopped with "Timestep too small" (fs/-40 C, schematic; and, with Gear
alone, ff/-40 C, res_bcs, cap_wcs): start-up was never checked there. supply.cir now integrates with Gear at steps
of at most 5 ns; both complete (start-up ok). I_DD (the operating point) is unchanged.

Tests: `tests/test_opamp_verify.py`: the op-amp through the shared runner at typ/27 C (6 draws in two chunks of 3,
every row judged, each non-Monte-Carlo figure equal to the committed sign-off's typ figure, the chunks equal to
one process) in the default suite, 38 s on 2 cores (taskset -c 0,1, cache off); and, marked slow, a fresh
`trio-ohm build opamp` verified without Monte Carlo at the committed rows' worst conditions, each equal to the
committed worst (6 min 4 s with the cache off, 2 processes; 54 s warm). The fast suite: 367 passed in 4 min 39 s (`pytest -n 3`, cache warm).
