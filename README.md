# trio-ohm

Generator of tunable, matchable grounded resistors for IHP SG13G2 (3.3 V devices `sg13_hv_nmos` /
`sg13_hv_pmos`): the three-transistor grounded voltage-controlled resistor of Yuce, Tokat and Yucel (2016),
with M1 a PMOS current source, M2 an NMOS in triode driven by V_C and M3 a diode-connected NMOS, plus a binary
current-DAC trim beside M1. Two choices of this generator (docs/spec.md): M2's body and its isolated well (the
kit's isolbox) sit on the terminal, which restores the user's 2:1 tuning ratio with THD <= 1 %
(R_eq = 1/(beta2 (V_C - V_SG - V_TN2) + k3 (V_SG - V_SS - V_TN3)), eq. 7'), and M1 mirrors a replica of M3, so
the a0 balance of eq. (5) holds over process and temperature (a trim set once at 27 C holds within 2 mV over
-40..125 C).

    make setup      # .venv with every Python dependency; checks ngspice, klayout, magic, xschem, openvaf, the kit
    make test       # the fast tests (make test-all adds the slow ones)
    make demo       # the main job on the default design (gain-set)
    make blocks     # rebuild and re-verify the six committed VCR blocks/ and blocks/opamp (sign-off; long: see docs/verification.md)
    make blocks/opamp  # the op-amp alone: trio-ohm build opamp + trio-ohm signoff (2 x OPAMP_JOBS ngspice processes)
    make unmet      # docs/unmet.md: the one list of figures not yet met, from blocks/*/signoff.json
    make release    # refuses (one line naming the rows) while docs/unmet.md holds a row; then the fast tests

Committed blocks (`blocks/NAME/`: signoff.md / signoff.json, post-layout over 5 corners x -40/27/125 C with 200
Monte Carlo draws per condition, kit DRC full deck 0, LVS match; what fails is listed in `docs/unmet.md`):

| block type (spec) | blocks | verdict |
|---|---|---|
| VCR grounded resistor (docs/spec.md) | gain-set, filter-tune, micro-bias, gain-set-ln (low noise; its own rows 9-10), each single and -pair | PASS, every row |
| two-stage op-amp (docs/spec-opamp.md) | opamp | PASS, every row (17,912 um^2) |
| low-noise op-amp variant (docs/spec-opamp-ln.md) | opamp-ln | FAIL: white noise (12.3 nV/rtHz, <= 10), falling slew (0.42 V/us, >= 1) |
| seed 001's five-transistor GVCPR (docs/spec-gvcpr.md; docs/comparison.md) | gvcpr | FAIL: power, pair mismatch, area |

In progress, not yet a committed block: the three-op-amp instrumentation amplifier (`src/trio_ohm/blocks/ina/`,
docs/spec-ina.md): the analysis and both gain settings' schematics measured over the 15 conditions
(`src/trio_ohm/blocks/ina/results.md`); no layout yet.

`make test` and `make demo` each run `make setup` first. The kit is looked for in `$PDK_ROOT/ihp-sg13g2`
(default `/opt/pdk`); `PDK=ihp-sg13g2` is set by trio-ohm itself.

## Flow
Data moves one way. The flow is shared and block-generic (issue 16): a block type is one folder
`src/trio_ohm/blocks/<type>/` (its sizing, netlist templates, layout generator, benches and its spec file); the
shared stages know a block only through the `BLOCK` object of its folder, found by the registry
(`trio_ohm.blocks`). docs/interfaces.md draws the folder layout and says how to add a block type.

| stage | shared module | the VCR block (`blocks/vcr/`) | what it makes |
|---|---|---|---|
| kit | `kits/` (THE kit object: models, corners, devices, layers and rules read from the kit's own tables), `characterize.py` | - | `kits/sg13g2_devices.json`: V_T0, gamma, k', lambda(L) per corner and temperature, Pelgrom check |
| sizing | - | `sizing.py`, `linearity.py`, `variants.py`, `dac.py`; `templates/sizing/` | `sizing.md`, `sizing.json` |
| spec evidence | - | `evidence.py`; `templates/evidence/` | `docs/spec-evidence.md` (the numbers behind `docs/spec.md`) |
| netlist | - | `netlist.py`; `templates/netlist/` | simulation and LVS netlists of the cell and the pair |
| layout, DRC/LVS | `layout/` (drawer, primitives, lanes: tracks, fill, render, laygo2_tech), `checks.py` | `layout/` (`plan.py` placement, `cell.py` floorplan, `backends.py`: laygo2 or klayout.db, `stage.py`, `matching.py`) | GDS (not committed), DRC/LVS reports, PNG |
| extraction | `extract.py`; `templates/extract/` | wells and ports given by its `layout/stage.py` | Magic C (and optional R) extraction in the schematic's port order |
| benches, verify | `verify.py` (the runner), `spice.py`, `engine.py` | `benches.py`; `templates/benches/`; `spec.yaml` (rows, benches) | ngspice decks runnable by hand, results table |
| sign-off, unmet | `signoff.py` (engine), `unmet.py` | `signoff.py` (its CI reference, offset after trim, pair layout) | `blocks/NAME/signoff.md/json`, `docs/unmet.md` |
| views, datasheet | `views/` (symbol, LEF) | `views/` (Verilog-A + .osdi, CACE folder, datasheet) | xschem symbol, LEF, Verilog-A, CACE YAML, datasheet (Markdown, PNG, HTML) |

Process facts (model library, corners, devices, layers, rules) live only in `src/trio_ohm/kits/`.
The fixed spec is `docs/spec.md` (data: `src/trio_ohm/blocks/vcr/spec.yaml`). The second block type, the op-amp
(`src/trio_ohm/blocks/opamp/`, docs/spec-opamp.md, data `src/trio_ohm/blocks/opamp/spec.yaml`), is on the same shared
flow (`trio-ohm build opamp`, `verify`, `views`, `signoff`); only its sizing (`size.py`) is its own script.

## Commands
    trio-ohm kit characterize --kit sg13g2          # regenerate kits/sg13g2_devices.json (about 10 s)
    trio-ohm kit laygo2-tech                        # re-derive kits/sg13g2_laygo2.yaml from the SG13_dev PCells (1 s)
    trio-ohm size --kit sg13g2 --supply 3.3 --req 10k:24k --use gain-set [-o DIR] [--trim-bits B]
    trio-ohm spec-evidence                          # re-measure every spec row for the three variants, and the ratio frontier (about 8 min)
    trio-ohm build gain-set --pairs 2 -o build/gs   # sizing.json, netlists, build.json (layout: see docs/verification.md)
    trio-ohm build opamp -o build/opamp              # the op-amp block: layout, fill, DRC, LVS, extraction
    trio-ohm verify build/opamp --mc 200 --seed 1 --jobs 2   # its benches on both views over its spec's 15 conditions
    trio-ohm verify build/gs --corners typ,fs,sf --mc 40 --seed 11   # every bench, every spec row, PASS/FAIL
    trio-ohm check-layout build/gs                   # the pair's matching as drawn (read from its GDS): centroid, dummies, gradient
    trio-ohm views build/gs                          # build/gs/views/ and build/gs/datasheet/datasheet.md
    trio-ohm signoff build/gs -o blocks/gain-set-pair  # both views, 5 corners x 3 temperatures, MC 200 each: signoff.md
    trio-ohm verify build/gs --scheduler local       # the same on a Dask LocalCluster (or --scheduler tcp://host:8786)
    trio-ohm unmet [--check | --release]             # docs/unmet.md from blocks/*/signoff.json (one row per failing block x row)
    make blocks/gvcpr                                # the GVCPR of seed 001: its 5-T core with its own rails, control and bias (docs/spec-gvcpr.md), about 33 min
    make comparison                                  # docs/comparison.md: VCR blocks vs GVCPR vs both papers, from blocks/*/signoff.json

`build` draws the layout by default (`--no-layout` stops at the netlists) with laygo2 on the derived SG13G2
technology; `--layout-backend klayout` draws the same cell with klayout.db (the two GDS XOR to nothing), and a
build falls back to klayout.db, with a warning, when laygo2 cannot draw the cell. Then fill, the kit's full KLayout DRC deck,
its LVS (`--run_mode=deep`) and Magic extraction, with area, DRC count, LVS result and run times in
`build.md`; on the pair, the layout check of its matching (`trio-ohm check-layout`, docs/spec.md "Pair layout":
every matched device's A and B fingers on one centroid, dummies at every row end, orientation, the pair's dR/R
under a V_T gradient); it exits 1 when the layout is not clean or the check fails. `verify` runs every bench on the schematic and, when the
build has a layout, on the extracted netlist (`--view schematic|extracted|both`, default both): results in
`verify/results.md` and `verify/results_extracted.md`, and `verify/verdict.md` puts the two side by side with
the shift the layout causes (the post-layout verdict; the pole row takes C_p from the extracted netlist, the
area row the drawn cell).

`make demo` runs these four on gain-set: 80 s with an empty simulation cache and 41 s warm on 8 cores
(measured 2026-12-17 in a fresh clone after `make setup`, the machine otherwise idle; docs/verification.md "Demo
run time"). Every bench deck stays in
`build/gs/benches/<view>/<corner>_<temp>/` and runs by hand there with `ngspice -b <bench>.cir`; see
docs/verification.md for what each bench measures.

`trio-ohm size` answers in about 10 s on 8 cores (cold, measured 9.4 s for gain-set on an idle machine; seconds from the simulation cache): hand analysis of the
body-referenced square law (eqs. H1-H4, 7', 5' in `blocks/vcr/sizing.py`) on the characterized figures, then ngspice on the
kit's models over all 15 spec conditions (5 corners x -40/27/125 C): the W2/W3 ratio and the fixed V_C range
[V_C,min, V_DD] with the widest worst-case ratio at the THD goal, L of M2/M3 from a Monte Carlo of two whole
cells against the variant's pair-matching target, the scale that puts R_eq at V_C,min on the requested R_max,
MP's width for the a0 balance at the trim's mid code, the DAC from the measured reference current, and the
checks (supply current and the spread of a0 over every condition, the pole with a layout allowance). It writes
the device sizes, the V_C range, every condition's R_max/R_min/ratio/current/offset/THD, C_p and pole, offset
and pair mismatch, and exits 1 with the plain reason when a request is beyond one cell: which limit, the
numbers, the nearest request one cell can meet and the smallest family of cells that covers a range too wide for
one (for example `--req 8k:24k`). R_min is what V_DD gives; a request must not ask for less. Without
`--trim-bits` it takes the bits that mismatch and the residual spread of a0 need (5 for the defaults; the user's
example asks 4: the sizing warns that some dies then stay untrimmable).

Variants (R at typ, 27 C): `gain-set` (matched pairs, 20 % margin on pair mismatch, 10k:24k), `filter-tune`
(lowest R, widest band, 9k:21.5k), `micro-bias` (least current, 11k:27k), `gain-set-ln` (gain-set's range with
a 2:1 replica mirror and longer devices: lower terminal noise and a better-matched zero-current balance for the
INA's R_G, 10k:24k; its own noise rows 9 and 10).

## Figures not yet met
`docs/unmet.md` is the one list of what the committed blocks do not meet: one row per block and sign-off row that
fails (figure, worst value, limit, worst condition), a spec row a sign-off lacks, a layout that is not clean, a
block without a readable signoff.json. `trio-ohm unmet` (`src/trio_ohm/unmet.py`) writes it from
`blocks/*/signoff.json` and each block type's `spec.yaml` (`src/trio_ohm/blocks/<type>/spec.yaml`, found through the block's registry entry), reading whatever rows each sign-off holds; `tests/test_unmet.py` fails while
the committed file is out of date; `.ci/run` prints it at the end of every run, also when the tests fail;
`make release` refuses while it holds a row.

## Tests
`make test` runs the fast tests (a few minutes on 2 cores): the Level-1 reproduction of the paper's Fig. 6
against eq. (17), the stored kit figures against a fresh characterization, the sizing of each variant
measured by ngspice, bad-input handling, and five planted faults (`pytest -m planted`: a fault planted in a
generated GDS or sizing must fail for its stated reason; docs/verification.md), the CI of the committed block
gain-set-pair (`tests/test_signoff_ci.py`: rebuilt on the current flow, its committed figures must reproduce) and the
registry (`tests/test_blocks.py`: every block folder found, no shared module naming a block or importing a kit
module, template names unique, spec files complete, layers and rules read from the kit's tables). Measured
2026-12-17: 400 passed in 3 min 15 s (`.ci/run` on a clean clone with an empty simulation cache, 8 idle cores).
`make test-all` adds the slow ones (evidence re-run, full verify).

## When something goes wrong
Every expected failure is one line on stderr, `trio-ohm: error: ...`, and exit status 2; nothing is written
(a verdict — an infeasible request, a failing spec row, a layout that is not clean — exits 1 instead).
Add `--debug` before the command to see a traceback.

| message | what to do |
|---|---|
| `unknown kit 'X'; known kits: sg13g2` | use `--kit sg13g2` |
| `unknown variant 'X'; known variants: ...` | `gain-set`, `filter-tune`, `micro-bias`, `gain-set-ln` (the VCR cells) or `opamp` |
| `unknown corner 'tt'; known corners: typ, ff, ss, fs, sf` | trio-ohm's corner names, not the kit's sections |
| `block 'opamp' has no size stage on the shared flow; run: ...` | the op-amp's sizing is its own script: run the one the message names |
| `X/build.json names no views (made before the op-amp joined the shared runner); rebuild with: ...` | an op-amp build folder of an older trio-ohm: rebuild it |
| `X/build.json records no variant (not a build of the shared flow)` | the folder was not written by `trio-ohm build` (an op-amp build made by its build.py directly): build it with `trio-ohm build VARIANT -o X` |
| `X holds a build of block 'opamp'; check-layout reads the VCR pair` | check-layout is the VCR pair's check |
| `cannot read resistance 'X'` | write 8k, 8000, 8e3, 1.2M or 8kohm (m / M is mega); no spaces, no sign |
| `resistance 'X' is out of range: trio-ohm reads 1 ohm to 1e+12 ohm` | e.g. `1e400` (infinite as a number): give a resistance in that range |
| `--req 'X' must be MIN:MAX` / `MIN must be below MAX` | e.g. `--req 10k:24k` |
| `Not feasible as asked` (exit 1) | read the reason: it names the limit and the nearest request that fits |
| `--mc must be 0 (no Monte Carlo) or at least 3 draws` | `--mc 0` runs no Monte Carlo; the rows that need it (untrimmed offset, pair mismatch) then FAIL as not measured |
| `--seed must be a non-negative integer`, `Invalid value for '--seed'` | give an integer such as `--seed 11` |
| `--seed S with --mc N needs seeds up to ...; ngspice's setseed takes at most 2147483647 (2**31-1)` | draw k uses seed S + k: give the smaller seed the message names |
| `--mc N is more than the 10000 draws one Monte Carlo run takes: ...` | ngspice keeps every draw in memory; 10,000 draws already take hours per condition: run several seeds instead |
| `--temps must be a comma list of numbers, not 'X'` (verify, signoff) | e.g. `--temps -40,27,125` |
| `--jobs must be at least 1`, `temperature X C is outside ...` | fix the option |
| `block 'opamp' takes no --pairs, --no-layout in its build` | that block's build reads none of the VCR's build options: leave them out |
| `No such option`, `Invalid value for ...`, `Missing argument ...` | see `trio-ohm COMMAND --help` |
| `build folder X does not exist` / `X is not a trio-ohm build folder (it is empty)` | point `verify` / `views` at the folder `trio-ohm build -o` wrote |
| `X was built by trio-ohm A, this is trio-ohm B` | rebuild: `trio-ohm build VARIANT -o X` (the message gives the command) |
| `X holds a 'gain-set' build, not 'filter-tune'` | `--use` named another variant than the build holds; point at the right build |
| `X/build.json is damaged`, `X lacks netlist/...` | a build cut short or edited by hand: rebuild it |
| `-o X is a folder that is not a trio-ohm build and not empty` | build never replaces a folder it did not make; choose another `-o` |
| `sizing file X records an infeasible request` | size again with a request one cell can meet |
| `sizing file X is damaged: trim.bits is nan, not an integer in 1..8` (any key: widths, lengths, counts, V_C, supply), `B/sizing.json is damaged: ...` | the file was edited or cut: size again (`trio-ohm size -o DIR`) and rebuild |
| `...: supply V is outside 1.8 V to 3.6 V, the range the sg13g2 hv devices are operated at` | 3.6 V is the kit's 3.3 V thick-oxide supply at its fast corner (read from the kit, `Kit.hv_supply_range`): size for a supply in range |
| `...: V_C A V .. B V is outside 0 V .. V_DD`, `...: the V_C range A V .. B V is inverted or empty` | V_C drives M2's gate: it must lie between V_SS and V_DD, min below max; size again |
| `docs/unmet.md is out of date with blocks/*/signoff.json; run: trio-ohm unmet ...` (`unmet --check`) | regenerate docs/unmet.md after `make blocks` and commit it |
| `release refused: N figures not met (docs/unmet.md): BLOCK ROW, ...` (`make release`) | the list of figures not yet met holds rows: meet them (or change the spec, with its reason in docs/spec.md) |
| `X has no layout (built with --no-layout)`, `X has no pair layout (built with --pairs 1)` (check-layout) | build with the layout and `--pairs 2` (the command is in the message) |
| `cannot read X as GDS (...)`, `no pin label 'in' ... not a trio-ohm cell` (check-layout) | the pair's GDS is damaged or foreign: rebuild the pair |
| `X has no verify results` | run `trio-ohm verify X` before `trio-ohm views X` |
| `X/verify/results.json is damaged (...)` | cut or edited by hand: run `trio-ohm verify X` again |
| `kit 'sg13g2' not found: .../.spiceinit is missing` | set `PDK_ROOT` to the folder that holds `ihp-sg13g2` (every command checks it before any work) |
| `PDK_ROOT is set but empty; set PDK_ROOT to the folder holding ihp-sg13g2` | set it (e.g. `/opt/pdk`) or unset it (the default is `/opt/pdk`) |
| `no space left on the device holding X: free some space and run the command again` | the disk filled while writing X (a build, a build's verify/, a block): X is as it was before the command; free space and run it again |
| `<reason>: <file> (while writing X); the previous output there is unchanged` | another refusal of the file system (permissions, read-only disk): fix it and run again |
| `ngspice is not on PATH` | install ngspice 42 or newer (with OSDI) |
| `magic is not on PATH`, `openvaf is not on PATH` | install the tool or fix PATH (`build --no-layout` needs no Magic) |
| `the klayout Python module is missing` | `.venv/bin/pip install klayout` (or `make setup`) |
| `ngspice failed: ...; log L (deck: D)` | run `ngspice -b` on that deck from its folder; the log is beside it |
| `ngspice timed out after N s; log L (deck: D)` | the deck does not settle: read the log (gmin / source stepping failures) |
| `measurement 'x' is missing or not finite (deck: D)` | the deck ran but a figure is NaN or absent: read the deck's log |
| `mc bench (seeds A..B): only N distinct Monte Carlo draws of M` (a failed simulation; the sigma rows FAIL) | the draws repeated, so no sigma can be taken from them: a seed did not reach ngspice; report it |
| `openvaf failed on X.va: ...; log L`, `magic extraction failed (...); log L` | read the log named |
| `LVS gave no verdict (killed by signal N, ...); log L` | the kit's LVS script crashed (it is not a mismatch): read the log |
| `ngspice could not be started (...)` | the ngspice on PATH is not a program that runs here: reinstall it |
| `verify` ends with `FAIL` (exit 1) | `verify/results.md` names the row, the worst condition and the margin; a failed simulation is listed with its bench, condition and deck |
| `trio-ohm: interrupted; ...` (exit 130; 143 for SIGTERM, 129 for SIGHUP) | Ctrl-C or a termination signal: the running simulations are stopped, the previous `verify/`, `views/`, `datasheet/`, build or block is untouched; run the command again (finished simulations come from the cache) |

Interrupted runs and the simulation cache:
- `build`, `verify`, `views` and `signoff` write into a temporary folder beside their output (`.NAME.tmp-PID-*`)
  and swap it in at the end (single files, e.g. `size -o`, through a temporary file renamed: `files.write_atomic`):
  an interrupted or failed run, a full disk included, leaves the previous output whole and no half-written file.
  The next run removes the temporary folders of a run whose process is gone.
- One `verify` run replaces `verify/` as a whole: the schematic and the extracted results and `verdict.md` of
  `--view both` are swapped in together (a Ctrl-C in the extracted phase keeps the old folder whole), and a
  `--view schematic` run leaves no extracted results or verdict of an older run beside its own.
- Paths in `results*.json` (decks, logs named in errors) are relative to the build folder: `verify gs` and
  `verify /abs/gs` write the same bytes. Extraction writes the same netlist for the same GDS (Magic's capacitor
  order is normalized, `extract.canonical_caps`), so a rebuilt build verifies to byte-identical `results*.json`
  and the simulation cache hits.
- Monte Carlo draw k uses seed S + k exactly, for every seed up to 2**31-1 (the decks list the seeds; a seed
  computed inside ngspice was printed with 6 digits, so seeds from 1e6 on repeated other seeds' draws), and
  every Monte Carlo result is checked for repeated draws.
- Every successful ngspice run is cached in `$TRIO_OHM_CACHE` (default `~/.cache/trio-ohm/ngspice`, or
  `$XDG_CACHE_HOME/trio-ohm/ngspice`) under the SHA-256 of the deck text, every file it includes (netlists,
  model libraries, recursively), the `.spiceinit` beside it, the OSDI files it loads and `ngspice -v`. A hit
  restores the deck's stdout, its `.log` and the files it wrote with `wrdata`; a failed run is never cached.
  `TRIO_OHM_CACHE=off` disables it; deleting the folder is always safe. A second identical `verify` takes
  seconds and gives a byte-identical `verify/results.json`.
- `verify/results.json` holds no wall-clock figures: the same build, conditions and seed give the same bytes,
  serial or parallel. Times, the process count and the cache hits go to `verify/timing.json` (and the header
  of `results.md`). `size -o` writes the same `sizing.json` for the same request.
