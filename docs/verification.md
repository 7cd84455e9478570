# Build and verification (issue 3)

    trio-ohm build gain-set [--pairs 1|2] [--trim-bits B] [--m2-bulk sub|iso] [--sizing FILE] -o build/gs
    trio-ohm verify build/gs --corners typ,fs,sf [--temps -40,27,125] --mc 40 --seed 11 [--jobs N] [--view schematic]
    .venv/bin/python bench/verify.py          # serial vs parallel timing of the default verify

## build
`trio_ohm.netlist.build()` runs the sizing (`sizing.size_variant`) or reads `--sizing FILE`, renders
`templates/netlist/cell.spice.j2` (cell, and cell + `<cell>_pair`) with the pins and devices of
docs/interfaces.md, and writes, through a temporary folder renamed at the end:

| file | what |
|---|---|
| sizing.json | the sizing used |
| netlist/<cell>.spice, netlist/<cell>_pair.spice | simulation netlists (kit devices only) |
| build.json | version, kit, variant, pairs, trim bits, pins in order, `views` (netlist per view) |
| build.md | human summary |

The layout stage hooks in at `netlist.layout_hook()`: it returns extra `views` (e.g. `extracted`, with its
own `cell_netlist` / `pair_netlist`) that go into build.json; `verify --view extracted` then runs the same
benches on them (a bench only sees a `benches.Dut`: netlist path, subckt name, pins, V_C range).

## benches (templates/benches/*.cir.j2, parsed in benches.py)
Decks land in `<build>/benches/<view>/<corner>_<temp>/<bench>.cir` with the kit's `.spiceinit` beside them;
`cd` there and `PDK=ihp-sg13g2 ngspice -b <bench>.cir` reruns one by hand. Every deck prints `RESULT` lines.
All decks: ideal supplies V_DD, V_SS = 0, signal ground sg, V_C; trim pins at the condition's trim code
(verify runs the offset benches first and passes each condition's best code to dc, ac, tran, thd_sweep, noise
and biquad: docs/spec.md "trim searched per condition"; mc starts at the mid code and searches its own);
`.options num_threads=1 rshunt=1e12` (1 Tohm per node: the op of nodes behind an off trim switch
converges without gmin stepping).

| bench | what it measures |
|---|---|
| dc | terminal forced to sg + v, v in +-0.4 V, 7 V_C points: R_eq at zero current (local slope at the zero crossing), zero-current voltage, cubic fit a0..a3 of eq. (16) over +-100 mV around sg; tuning ratio |
| ac | unit AC current at zero DC current, V_C min / max: \|Z\|, phase, f_C where \|Z\| = R/sqrt 2, C_p = 1/(2 pi R f_C) (eq. 2) |
| tran | sinusoidal current of amplitude 100 mV / R_eq (R_eq measured in the deck by AC at 1 kHz) at 1 MHz, at R_max and R_min; DFT over 10 whole periods after 4 of settling, 128 samples per period (within 0.1 % of 256), harmonics 2..10 |
| thd_sweep | THD vs amplitude (25..400 mV) and vs frequency (0.1..10 MHz), same method |
| noise | `.noise` at the terminal (open: ideal current source): density at 1 kHz / 1 MHz, integral 1 kHz..10 MHz |
| offset | zero-current node voltage minus sg for all 2**B codes at V_C min / max (one process); best code, residual, mid-code (untrimmed) offset, I_q from V_DD |
| mc | pair, kit `_mismatch` section, `setseed seed+k` + `reset` per draw, all draws in one process: R of both cells (AC), untrimmed offsets, then each cell trimmed by successive approximation at V_C min (+ better of c, c+1) and its residual at both V_C |
| biquad | Fig. 16 DVCC biquad, DVCC ideal per eq. (18) (E + zero-volt V + F sources); R1..R3 = cells, C1 = C2 = 50 pF; band-pass V_o1/V_i1 fitted to K s/(s^2 + s w0/Q + w0^2); w0, Q against eqs. (20a/20b) with each cell's R_eq measured by a probe copy at the same V_C |

The Fig. 16 connectivity is rebuilt from eqs. (19a/19b) (the figure itself is not in the text):
DVCC1 Y1 = V_o1, Y2 = V_i2, X1 -> R3, Z1 -> node a with C1; DVCC2 Y1 = V_i1, Y2 = a, X2 -> R1, Z2 -> V_o1 with
C2 and R2. Then V_o1 = R2 (s C1 R3 V_i1 + V_i2) / D and V_o2 = V_i2 - V_o1 (= -V_X1), which are eqs. (19a/19b).

## spec rows (verify.py ROWS; limits read from spec.yaml)
| row | bench | figure |
|---|---|---|
| tuning_ratio | dc | R_max / R_min over the V_C range |
| i_q | offset | current from V_DD at the condition's trim code, worst V_C |
| pole_at_rmax | ac | f_C at V_C min (schematic: device-model C only, until an extracted view exists) |
| thd | tran | worst of R_max, R_min, trimmed cell |
| offset_untrimmed_3sigma | mc | 3 sigma of both cells' offsets at the mid code, worst V_C (docs/spec.md row 5: local mismatch only; the corner's systematic mean is reported beside it) |
| offset_trimmed | mc (offset when --mc 0) | worst \|residual\| after trim over draws, cells and V_C |
| pair_mismatch_sigma | mc | sigma of (R_a - R_b)/R, worst V_C |
| area | - | NOT MEASURED here (layout stage) |

Each row: min / typ (typ corner, 27 C) / max over conditions, limit, worst condition, margin, PASS/FAIL. A failed
simulation is listed with its deck and fails the rows that need it; verify exits 1 when any row fails.
Same seed -> the same numbers, serial or parallel (checked by bench/verify.py and tests).

Conditions: verify runs the full cross product of the named corners and the spec's temperatures (spec.md asks
for temperatures at typ and corners at 27 C; the cross product is a superset).

## Robustness (issue 8)
- `verify` checks its arguments and the build before anything runs: corners (trio-ohm names: typ, fs, sf, ss,
  ff), temperatures (-55..175 C), `--mc` (0 = no Monte Carlo: `offset_trimmed` falls back to the nominal cell's
  best code, `offset_untrimmed_3sigma` and `pair_mismatch_sigma` FAIL as not measured; 1 and 2 are refused, as
  are negatives), `--seed` (non-negative integer), `--jobs` (>= 1), `--use VARIANT` (the build must hold it),
  and the build folder (`netlist.open_build`: exists, complete, made by this trio-ohm version). Then ngspice
  and the kit. Each failure is one line, exit 2, nothing written.
- `verify/` is written as a whole through `.verify.tmp-PID-*` and a rename; `results.json` carries no
  wall-clock fields (`verify.RUN_FIELDS`: `seconds`, `sim_seconds`, `jobs`, `cache` go to `timing.json`), so the
  same build, conditions and seed give byte-identical JSON, serial or parallel, cached or not.
- A Ctrl-C cancels the benches not yet started, waits for the running ones and writes nothing; the next run
  reuses every finished simulation from the cache (`spice.run_deck`; key and location in README, "When
  something goes wrong"). `spice.CACHE_STATS` counts hits, misses and stored entries.
- A failed simulation (ngspice error, crash, timeout, missing or non-finite measurement, a bench that cannot be
  evaluated) is listed under `failures` with bench, condition, deck and error (the error names the log), and
  fails every row that needed it (`failed_simulations` of the row).
- `views` makes `views/` and `datasheet/` in `.views.tmp-PID-*` and swaps both in at the end; it checks ngspice,
  OpenVAF, the kit (and the klayout module when there is a GDS) before it starts.

## Sign-off of the committed blocks (issue 7)

    make blocks                      # all six: gain-set, filter-tune, micro-bias, each single and -pair
    make blocks/gain-set-pair        # one block (build/blocks/NAME/ is its work folder, blocks/NAME/ the result)
    make -j2 blocks BLOCK_JOBS=4     # two blocks at a time, 4 ngspice processes each (8 cores)
    trio-ohm signoff BUILD -o blocks/NAME [--mc 200] [--jobs N]    # what the make target runs after size + build

A block target runs `trio-ohm size --use V -o build/blocks/NAME/sizing`, `trio-ohm build V --pairs P --sizing ...`
(layout, fill, the kit's full DRC deck, LVS, extraction) and `trio-ohm signoff` (`src/trio_ohm/signoff.py`), which
verifies both views over the sign-off plan, makes the views and writes `blocks/NAME/`: `signoff.md`,
`signoff.json`, `sizing.md/json`, the simulation and LVS netlists, the symbols, the LEF, the Verilog-A source and
the datasheet (Markdown + PNG). GDS, raw files, extraction output, OSDI and HTML stay in `build/` (`.gitignore`
refuses them under `blocks/`). `make blocks` keeps going past a failing block and ends with one PASS/FAIL line
per block; its exit status is 0 only when all six pass.

**Plan** (`signoff.PLAN`): corners typ, fs, sf, ss, ff x -40, 27, 125 C (the full cross product, a superset of
docs/spec.md's "temperatures at typ, corners at 27 C"; signoff.md shows the worst over the spec's own conditions in
a column beside the verdict), every bench, on the schematic and on the extracted view, with Monte Carlo of 200
draws (seeds 11..210) at **every** one of the 15 conditions on both views, so the mismatch rows (untrimmed offset
3 sigma, pair mismatch sigma) are judged at their worst condition. Each sigma carries its 95 % chi-square interval
(200 draws: 0.911 .. 1.110 x sigma). The verdict is the extracted view's; the schematic's worst is beside it.

**Run time** (gain-set-pair, today's 17,150 um^2 pair, 8 cores shared with another engineer's simulations,
load 15-22): 12.4 min for the whole target (size, build 1.3 min, schematic verify 7.2 min, extracted verify
3.4 min, views); the benches took 2470 + 1590 CPU-s. On 2 idle cores: about (2470 + 1590) / 2 s, i.e. 35 min
(estimate; the machine was not idle, so CPU-s are inflated; the bench below measures gain-set single).
Six blocks on 8 cores: about 6 x 10 min, about an hour.

**Extraction** (`extract.py`, changed for sign-off):
- Parallel fingers are merged by Magic (`ext2spice merge aggressive`): 566 devices of the pair become 43
  instances with M=n. The kit's mismatch scales delvto and factuo by 1/sqrt(m W L), so n merged fingers have the
  statistics of n separate ones (the W/L-mismatch terms dw/dl are drawn once per instance instead of per finger: a
  second-order difference for W >= 0.3 um, L >= 0.5 um). Extracted MC of the pair at typ, 27 C: 61 s -> 3.0 s for
  10 draws (20x); the pole is unchanged (27.81 vs 27.85 MHz).
- Fill. The tiles are on the filler datatype 22, which the kit's Magic tech reads as m1fill..m7fill, types with no
  extraction rule: **before, the fill was not extracted at all** (no capacitance, no shielding), so the pole was
  optimistic. Now (`fill="metal"`, the default) a copy of the GDS with the metal fill on the drawing layers is
  extracted, every tile becomes a floating net (29,700 capacitors for one cell), and `reduce_floating` removes the
  floating nets exactly: a floating net carries no DC path, so its voltage follows capacitive division and the kept
  nets see the Schur complement C_aa - C_af C_ff^-1 C_fa of the capacitance matrix (exact at every frequency for a
  capacitive network), written back as coupling caps between the kept nets plus caps to ground. Activ/GatPoly fill
  stays filler (drawn, a tile crossed by its poly strip would extract as a transistor).

| gain-set cell, typ 27 C | capacitors | C on `in` | f_C at R_max | C_p | AC run |
|---|---|---|---|---|---|
| fill ignored, fingers separate (before) | 162 | 75.6 fF | 27.81 MHz | 191.1 fF | 1.2 s |
| fill ignored, fingers merged | 162 | 75.6 fF | 27.85 MHz | 190.8 fF | - |
| fill as floating metal, raw | 29,701 | 126.0 fF (to tiles) | 22.254 MHz | 238.82 fF | 522 s |
| fill as floating metal, reduced exactly (now) | 168 | 117.5 fF | 22.25 MHz | 238.8 fF | ~1 s |

The reduced netlist gives the raw one's pole to 4 digits at 1/180 of the capacitors; the fill adds 48 fF to C_p
and moves the pole from 27.8 to 22.3 MHz at typ (15.5 MHz at ss, 125 C: the pole row fails on today's layout).

**CI** (`tests/test_signoff_ci.py`, in the fast set): rebuilds gain-set-pair from scratch (size, build with layout),
asserts the sizing equals the committed one, DRC 0 and LVS match for the cell and the pair, the area, then runs
`signoff.CI_PLAN` (extracted view, typ and ss at 27 C, 20 MC draws, the row benches dc, ac, tran, offset, mc) and
compares every figure with `ci_reference` of the committed `blocks/gain-set-pair/signoff.json`. The MC reference
is computed from the first 20 draws of the 200 of the sign-off run: the same seeds give the same draws, so the
tolerances are tight. Tolerances and their reasons: `signoff.TOLERANCES` (one place). A layout, sizing or model
change that moves a figure beyond them fails CI until the block is regenerated (`make blocks/gain-set-pair`).
