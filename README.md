# trio-ohm

Generator of tunable, matchable grounded resistors for IHP SG13G2 (3.3 V devices `sg13_hv_nmos` /
`sg13_hv_pmos`): the three-transistor grounded voltage-controlled resistor of Yuce, Tokat and Yucel (2016),
with M1 a PMOS current source, M2 an NMOS in triode driven by V_C and M3 a diode-connected NMOS,
R_eq = 1/(k_n (V_C - V_SS - V_TN2 - V_TN3)) (eq. 7).

    make setup      # .venv with every Python dependency; checks ngspice, klayout, magic, xschem, openvaf, the kit
    make test       # the fast tests (make test-all adds the slow ones)
    make demo       # the main job on the default design (gain-set)

## Flow
Data moves one way; each stage has one module in `src/trio_ohm/` and one folder of templates in
`src/trio_ohm/templates/<stage>/`:

| stage | module | what it makes |
|---|---|---|
| kit parameters | `kits/sg13g2.py`, `characterize.py` | `kits/sg13g2_devices.json` (V_T0, gamma, k', lambda, Pelgrom) |
| sizing | `sizing.py`, `linearity.py`, `variants.py` | `sizing.md`, `sizing.json` |

## Commands
    trio-ohm kit characterize --kit sg13g2
    trio-ohm size --kit sg13g2 --supply 3.3 --req 8k:24k --use gain-set [-o DIR]

The fixed spec is `docs/spec.md`.
