# trio-ohm

Generator of tunable, matchable grounded resistors for IHP SG13G2 (3.3 V devices `sg13_hv_nmos` /
`sg13_hv_pmos`): the three-transistor grounded voltage-controlled resistor of Yuce, Tokat and Yucel (2016),
with M1 a PMOS current source, M2 an NMOS in triode driven by V_C and M3 a diode-connected NMOS,
R_eq = 1/(k_n (V_C - V_SS - V_TN2 - V_TN3)) (eq. 7), plus a binary current-DAC trim beside M1.

    make setup      # .venv with every Python dependency; checks ngspice, klayout, magic, xschem, openvaf, the kit
    make test       # the fast tests (make test-all adds the slow ones)
    make demo       # the main job on the default design (gain-set)

`make test` and `make demo` each run `make setup` first. The kit is looked for in `$PDK_ROOT/ihp-sg13g2`
(default `/opt/pdk`); `PDK=ihp-sg13g2` is set by trio-ohm itself.

## Flow
Data moves one way; each stage has one module in `src/trio_ohm/` and one folder of templates in
`src/trio_ohm/templates/<stage>/`:

| stage | module | templates | what it makes |
|---|---|---|---|
| kit parameters | `kits/sg13g2.py`, `characterize.py` | `characterize/` | `kits/sg13g2_devices.json`: V_T0, gamma, k', lambda(L) per corner and temperature, Pelgrom check |
| sizing | `sizing.py`, `linearity.py`, `variants.py` | `sizing/` | `sizing.md`, `sizing.json` |
| spec evidence | `evidence.py` | `evidence/` | `docs/spec-evidence.md` (the numbers behind `docs/spec.md`) |
| netlist | `netlist.py` | `netlist/` | simulation and LVS netlists of the cell and the pair |
| layout, DRC/LVS | `layout/`, `checks.py` | `layout/` | GDS (not committed), DRC/LVS reports, PNG |
| benches, verify | `benches.py`, `verify.py` | `benches/` | ngspice decks runnable by hand, results table |
| extraction | `extract.py` | `extract/` | Magic C (and optional R) extraction in the schematic's port order |
| views, datasheet | `views/` (one module per view) | `views/` | xschem symbol, LEF, Verilog-A + .osdi, CACE YAML, datasheet (Markdown, PNG, HTML) |

Process facts (model library, corners, devices, layers, rules) live only in `src/trio_ohm/kits/`.
The fixed spec is `docs/spec.md` (data: `src/trio_ohm/spec.yaml`).

## Commands
    trio-ohm kit characterize --kit sg13g2          # regenerate kits/sg13g2_devices.json (about 10 s)
    trio-ohm size --kit sg13g2 --supply 3.3 --req 20k:30k --use gain-set [-o DIR] [--trim-bits B] [--m2-bulk iso|sub]
    trio-ohm spec-evidence                          # re-measure every spec row for the three variants (about 6 min)
    trio-ohm build gain-set --pairs 2 -o build/gs   # sizing.json, netlists, build.json (layout: see docs/verification.md)
    trio-ohm verify build/gs --corners typ,fs,sf --mc 40 --seed 11   # every bench, every spec row, PASS/FAIL
    trio-ohm views build/gs                          # build/gs/views/ and build/gs/datasheet/datasheet.md

`make demo` runs these four on gain-set (about a minute on 8 cores, a few on 2). Every bench deck stays in
`build/gs/benches/<view>/<corner>_<temp>/` and runs by hand there with `ngspice -b <bench>.cir`; see
docs/verification.md for what each bench measures.

`trio-ohm size` answers in a few seconds: hand analysis of eqs. (5), (7), (8) and (17) on the characterized
figures, then Newton steps on the kit's models by ngspice. It writes the device sizes, the V_C range, I_q,
the predicted a0-a3 at R_min and R_max, THD, C_p and pole, offset, pair mismatch and area, and exits 1 with the
plain reason when a request is beyond one cell: which limit, the numbers, the nearest request one cell can
meet and the smallest family of cells that covers a range too wide for one (for example `--req 8k:24k`).
Without `--trim-bits` it takes the bits the corner spread of the offset needs (7 for the defaults).

Variants: `gain-set` (matched pairs, 20k:30k), `filter-tune` (lowest R, widest band, 10.5k:16k),
`micro-bias` (least current, 22k:33k).

## Tests
`make test` runs the fast tests (a few minutes on 2 cores): the Level-1 reproduction of the paper's Fig. 6
against eq. (17), the stored kit figures against a fresh characterization, the sizing of each variant
measured by ngspice, bad-input handling. `make test-all` adds the slow ones (evidence re-run, full verify).

## When something goes wrong
| message | what to do |
|---|---|
| `trio-ohm: error: unknown kit 'X'; known kits: sg13g2` | use `--kit sg13g2` |
| `trio-ohm: error: cannot read resistance 'X'` | write 8k, 8000, 8e3, 1.2M or 8kohm; no spaces, no sign |
| `kit 'sg13g2' not found: .../.spiceinit is missing` | set `PDK_ROOT` to the folder that holds `ihp-sg13g2` |
| `ngspice is not on PATH` | install ngspice 42 or newer (with OSDI) |
| `ngspice failed: ... (deck: PATH)` | run `ngspice -b` on that deck from its folder; its `.log` is beside it |
| `Not feasible as asked` (exit 1) | read the reason: it names the limit and the nearest request that fits |
| `X is not a trio-ohm build folder` | point `verify` / `views` at the folder `trio-ohm build -o` wrote |
| `magic is not on PATH`, `openvaf is not on PATH`, `xschem is not on PATH` | install the tool or fix PATH |
| `verify` ends with `FAIL` (exit 1) | `verify/results.md` names the row, the worst condition and the margin |

Add `--debug` before the command to see a traceback.
