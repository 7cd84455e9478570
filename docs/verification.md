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
