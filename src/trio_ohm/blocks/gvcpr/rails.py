"""GVCPR rounds 2-3 (issue 18): the paper's five-transistor core with its support circuitry drawn in the block, so
that it runs from the project's fixed rails (vdd = 3.3 V, vss = 0 V) and a fixed signal ground sg, over the 15
conditions: the cell signed off (round 3: trio_gvcpr3; layout.py, build.py, signoff.py -> blocks/gvcpr/).

    .venv/bin/python -m trio_ohm.blocks.gvcpr.rails [--mc 200] [-j 3]      (schematic only: trio_gvcpr3.spice,
                                                                            blocks/gvcpr/round2.*; the sign-off is
                                                                            make blocks/gvcpr)

Cell trio_gvcpr3, pins in vc sg vdd vss (the benches' Dut, as round 1), vdd = 3.3 V, vss = 0, sg = SG (a fixed
signal ground the user provides, as for any grounded resistor). Devices (model, W total / L um, fingers): SIZES.

    core (the paper's Fig. 2, one triode device, one matching condition):
      M2 in g2 sg vss   triode               M3 in in vn vss   diode, v > 0 correction
      M1 y in vp vdd    PMOS, v < 0          M5 y y vn vss / M4 in y vn vss   mirror 1:K back onto the terminal
    support (added, not in the paper):
      NF d sg vn vss / NS vn d vss vss         the negative rail vn: flipped voltage follower (FVF) on a replica of M3
      PF e sg vp vdd / PS vp e vdd vdd         the positive rail vp: FVF on a replica of M1
      MR g2 g2 vc vss + PO2                    the control level shift: M2's gate = V_C + V_GS of a replica of M2
      NA, NB (K_B x), RR, PA, PB, PO1, NO1, S1 the bias: weak-inversion beta multiplier, NMOS triode resistor,
                                               start-up device gated by sg

Hand analysis (round 1's G1-G10 in size.py hold for the core; these are the support circuit's):
  G11 the rails follow the thresholds. NF carries the fixed current I_N = 6 I_ref (PO1) at V_GS = sg - vn; the FVF
      loop (NS shunts whatever M3, M4, M5 return) holds that current, so vn = sg - V_GS,NF(I_N) whatever the load.
      NF and M3 have the same L, the same source (vn) and body (vss), so at v = 0 M3 sits at NF's current density:
      I_3(0) = I_N (W3/W_NF) and V_GS3 - V_T3 = V_GS,NF - V_T,NF, including the body effect of V_SB = vn. The same
      for M1 on PF: vp = sg + V_SG,PF(I_P), I_1(0) = I_P (W1/W_PF), both with the source on vp and the body on vdd.
      The paper's condition (supplies = thresholds) becomes a current density: J = I/(W/L) near the density at the
      extrapolated threshold, J* ~ 2 n k' U_T^2 (moderate inversion), which goes as mu T^2 ~ T^0.5: nearly
      constant over -40..125 C, so a nearly constant bias current keeps the rails on the thresholds.
  G12 the rails' load regulation: the FVF output resistance is 1 / (g_m,NF r_o,NF g_m,NS); vn moves by
      I_load / (g_m,NS A_NF) instead of I_load / g_m,NF (a plain follower), so the 0..25 uA that M3, M4 return
      over a 100 mV period move vn by well under the 25 mV window of round 1's sizing.md.
  G13 M2's overdrive from V_C: g2 = V_C + V_GS,MR(I_R), MR with M2's L; V_ov2 = g2 - sg - V_T2(V_SB = sg)
      = (V_C - sg) + [V_T(V_SB = V_C) - V_T(V_SB = sg)] + (V_GS,MR - V_T,MR). The thresholds' process and
      temperature parts cancel (round 1's 0.6 V of movement); left: the body-effect difference (a fixed, monotonic
      function of V_C - sg: slope 1 + (n - 1)) and MR's own V_GS - V_T at I_R (weak inversion, -50..-100 mV).
      Tuning ratio = V_ov2(V_C,max) / V_ov2(V_C,min) / (1 + theta (V_ov,max - V_ov,min)) (mobility reduction).
  G14 headroom: g2 <= vdd - V_SD,sat(PO2) ~ 3.2 V, g2 = sg + V_T2(sg) + V_ov2, so V_ov2,max ~ 3.2 - sg - V_T2,max;
      sg as low as vn allows: vn = sg - V_GS,NF >= ~0.05 V at the highest V_TN (ss, -40 C), NS then in triode.
  G15 offset: v0 = -(I_3(0) + I_4(0)) R_eq (no trim), = -J (W3/L3 + W4/L4) / (beta2 V_ov2): set by the density
      J (G11) and V_ov2,min, not by beta; R_eq grows as 1/mu at 125 C and v0 with it.
  G16 pair mismatch: MR's V_T adds to M2's in V_ov2: sigma(dR/R) ~ sqrt(2) A_VT sqrt(1/(W2 L2) + 1/(W_R L_R)) /
      V_ov2,min (+ A_beta), plus the rails' replicas through the quiescent currents (second order).
  G17 power: vdd (I_ref x 2 + I_N + I_R + I_P + I_1(0)) + sg (I_3(0) + I_4(0)); K = M4/M5 reduces I_1(0) by K.
  Round 3 (trio_gvcpr3; measured, docs/spec-gvcpr.md "Round 3"):
  G18 I_R = 3 I_ref (PO2 1.8/6, was 8 I_ref): g2 = V_C + V_GS,MR(I_R) sits ~nU_T ln(8/3) ~ 35 mV lower, so V_ov2 at
      V_C,min is smaller and R_max higher (typ 27 C 2.02 -> 2.22 kohm), the tuning ratio higher (worst 3.91 -> 4.32)
      and the extracted THD at R_max lower (typ 27 C 0.94 -> 0.63 %, worst 1.31 -> 0.92 %), against round 2's
      reading that a stiff g2 (1/g_m,MR) was needed against M2's C_gd: measured, the slower g2 costs less than
      the overdrive gains; the offset grows with R_max (worst ~18 mV of 20).
  G19 I_P = 5 I_ref (NO1 2.0/8, was 6): I_1(0) and I_P from vdd 1/6 lower (-1.3 uW typ 27 C); M1 nearer its
      threshold, THD +0.1 % at 125 C (within G18's gain).
  G20 the FVF loops' high-impedance nodes e, d and the mirror node y are slowed by their wiring capacitance:
      the extracted THD was 1.33 % against the schematic's 0.39 % at typ 27 C, and removing every extracted
      capacitor restored 0.40 % (e alone: 0.83 %, d 1.09 %, y 1.14 %, f 1.22 %). The layout puts their spines
      first, right-aligns the rows on the spines, folds NF (2 fingers), NO1, PO1, PO2 (1 finger) and NB, M1 (8, 4).
"""
from __future__ import annotations

import argparse
import json
import time
from dataclasses import replace
from pathlib import Path

from ...files import write_atomic
from ...kits import get_kit
from . import run as R

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
CELL = "trio_gvcpr3"
PAIR = f"{CELL}_pair"
PINS = ["in", "vc", "sg", "vdd", "vss"]
VDD = 3.3
SG = 0.78                 # G14: vn >= ~0.05 V at ss/-40 C, the least M2 body effect and the most headroom
VC = (1.15, 2.1)          # G13/G14: the widest overdrive range below g2 ~ 3.2 V; ratio >= 3.5 at every condition
K = 4                     # M4 : M5

# (net list, polarity, W total [um], L [um], fingers); chosen from the measured sweeps (build/gvcpr/rails notes in
# docs/spec-gvcpr.md): M2/M3/M4 as round 1, M1 for the square-term balance with its body on vdd, replica widths for
# the densities of least worst THD over the 15 conditions.
SIZES = {
    "M2": ("in g2 sg vss", "n", 29.44, 3.1, 2),
    "M3": ("in in vn vss", "n", 58.88, 3.1, 4),
    "M4": ("in y vn vss", "n", 29.44, 3.1, 4),
    "M5": ("y y vn vss", "n", 7.36, 3.1, 1),
    "M1": ("y in vp vdd", "p", 17.2, 1.0, 4),
    "MR": ("g2 g2 vc vss", "n", 58.88, 3.1, 4),
    "NF": ("d sg vn vss", "n", 27.0, 3.1, 2),
    "NS": ("vn d vss vss", "n", 4.0, 1.0, 1),
    "PF": ("e sg vp vdd", "p", 31.8, 1.0, 6),
    "PS": ("vp f vdd vdd", "p", 2.0, 3.0, 1),
    "PL": ("vss e f vdd", "p", 1.0, 3.0, 1),
    "NA": ("nb nb vss vss", "n", 4.0, 2.0, 1),
    "NB": ("pb nb r vss", "n", 32.0, 2.0, 8),
    "RR": ("r vdd vss vss", "n", 0.3, 27.0, 1),
    "S1": ("pb sg nb vss", "n", 0.45, 5.0, 1),
    "PA": ("nb pb vdd vdd", "p", 0.6, 6.0, 1),
    "PB": ("pb pb vdd vdd", "p", 0.6, 6.0, 1),
    "PO1": ("d pb vdd vdd", "p", 3.6, 6.0, 1),
    "PO2": ("g2 pb vdd vdd", "p", 1.8, 6.0, 1),
    "PO3": ("nd pb vdd vdd", "p", 0.6, 6.0, 1),
    "PO4": ("f pb vdd vdd", "p", 0.6, 6.0, 1),
    "ND": ("nd nd vss vss", "n", 0.4, 8.0, 1),
    "NO1": ("e nd vss vss", "n", 2.0, 8.0, 1),
}
CORE = ("M2", "M3", "M4", "M5", "M1")


def netlist(kit) -> str:
    model = {"n": kit.nmos.model, "p": kit.pmos.model}
    lines = [f"* {CELL}: the five-transistor GVCPR of seed 001 (M1..M5) with its support circuitry in the block:",
             "* threshold-tracking rails vn, vp (flipped voltage followers on replicas of M3 and M1), M2's overdrive set",
             "* by V_C (level shift on a replica of M2), a weak-inversion beta-multiplier bias with its start-up.",
             f"* generated by trio_ohm.blocks.gvcpr.rails; vdd = {VDD} V, vss = 0, sg = {SG} V, V_C = {VC[0]} .. {VC[1]} V",
             f"* Pins: {' '.join(PINS)}", f".subckt {CELL} {' '.join(PINS)}"]
    for name, (nets, pol, w, l, ng) in SIZES.items():
        lines.append(f"X{name} {nets} {model[pol]} w={w:.4g}u l={l:.4g}u ng={ng} m=1")
    lines += [f".ends {CELL}", "", "* two cells sharing vc, sg and the rails, each with its own support circuitry",
              f".subckt {PAIR} ina inb vc sg vdd vss", f"XA ina vc sg vdd vss {CELL}", f"XB inb vc sg vdd vss {CELL}",
              f".ends {PAIR}", ""]
    return "\n".join(lines)


def sizing() -> dict:
    """The dict run.make_dut reads (supplies and V_C range)."""
    return {"cell": CELL, "supplies": {"vdd": VDD, "sg": SG, "vss": 0.0}, "vc": {"min": VC[0], "max": VC[1]}}


ROLE = {"M2": "core: triode, R_eq = 1/(beta2 V_ov2)", "M3": "core: v > 0 correction (diode to vn)",
        "M4": "core: v < 0 correction (mirror of M5, K = 4)", "M5": "core: mirror diode", "M1": "core: v < 0 sense (PMOS)",
        "MR": "control: replica of M2, g2 = V_C + V_GS,MR", "PO2": "control: I_R into MR",
        "NF": "vn rail: FVF follower, replica of M3", "NS": "vn rail: FVF shunt", "PO1": "vn rail: I_N into NF",
        "PF": "vp rail: FVF follower, replica of M1", "PS": "vp rail: FVF shunt", "PL": "vp rail: level shift to PS",
        "PO4": "vp rail: PL bias", "PO3": "vp rail: I_P mirror in", "ND": "vp rail: I_P mirror diode",
        "NO1": "vp rail: I_P into PF", "NA": "bias: beta multiplier (1x)", "NB": "bias: beta multiplier (8x)",
        "RR": "bias: triode resistor (gate on vdd)", "PA": "bias: PMOS mirror", "PB": "bias: PMOS mirror diode",
        "S1": "bias: start-up (gated by sg)"}


def sizing_record() -> dict:
    """What the sign-off records as the block's sizing (blocks/gvcpr/sizing.json)."""
    kit = get_kit("sg13g2")
    model = {"n": kit.nmos.model, "p": kit.pmos.model}
    return {**sizing(), "pair_cell": PAIR, "pins": PINS, "k_mirror": K,
            "devices": {n: {"nets": nets, "model": model[pol], "w": w, "l": l, "ng": ng, "wf": round(w / ng, 4),
                            "role": ROLE[n]} for n, (nets, pol, w, l, ng) in SIZES.items()},
            "gate_area_um2": gate_area(), "gate_area_core_um2": gate_area(CORE), "operating_points": operating_points()}


def _op_deck(kit, corner: str, temp: float) -> str:
    b = [f"* {CELL} operating point, {corner} {temp} C", kit.lib_line(corner), f".include {CELL}.spice", f".temp {temp}",
         ".options num_threads=1 rshunt=1e12", f"Vdd vdd 0 {VDD}", "Vss vss 0 0", f"Vsg sg 0 {SG}", f"Vvc vc 0 {VC[0]}",
         "Iin 0 in 0", f"X1 in vc sg vdd vss {CELL}", ".control"]
    for k, vc in enumerate(VC):
        b += [f"alter Vvc dc={vc}", "op", "let idd = -i(Vdd)", "let isg = -i(Vsg)", f"let v0 = v(in) - {SG}",
              f"let vgs3 = {SG} - v(x1.vn)", f"let vsgp = v(x1.vp) - {SG}",
              *(f"echo RESULT {n}_{k} $&{n}" for n in ("idd", "isg", "v0", "vgs3", "vsgp")),
              f"echo RESULT g2_{k} $&v(x1.g2)", f"echo RESULT vn_{k} $&v(x1.vn)", f"echo RESULT vp_{k} $&v(x1.vp)",
              "destroy all"]
    return "\n".join(b + ["echo RESULT done 1", ".endc", ".end"]) + "\n"


def operating_points_at(kit, corner: str, temp: float, work: Path) -> dict:
    """The rails and M2's gate at V_C,min / V_C,max, terminal open, at one condition."""
    from ... import spice
    wd = Path(work)
    spice.prepare_dir(kit, wd)
    (wd / f"{CELL}.spice").write_text(netlist(kit))
    r = spice.simulate(kit, wd, "op.cir", _op_deck(kit, corner, float(temp)), expect=("done",))
    return {n: [float(r[f"{n}_{k}"]) for k in range(len(VC))]
            for n in ("idd", "isg", "v0", "vgs3", "vsgp", "g2", "vn", "vp")}


def operating_points(work: Path = ROOT / "build" / "gvcpr" / "op") -> dict:
    """operating_points_at over the 15 conditions (the replicas tracking the thresholds)."""
    kit = get_kit("sg13g2")
    return {f"{c}/{float(t):g}C": operating_points_at(kit, c, t, Path(work) / f"{c}_{t}")
            for c in kit.corners for t in R.SPEC["conditions"]["temperatures"]}


def sizing_markdown(sz: dict) -> str:
    rows = "\n".join(f"| {n} | {d['nets']} | {d['model']} | {d['w']:g} | {d['l']:g} | {d['ng']} | {d['role']} |"
                      for n, d in sz["devices"].items())
    ops = "\n".join(f"| {c} | {o['vn'][0]:.3f} | {o['vgs3'][0]:.3f} | {o['vp'][0]:.3f} | {o['vsgp'][0]:.3f} | "
                     f"{o['g2'][0]:.2f} .. {o['g2'][1]:.2f} | {o['idd'][0] * 1e6:.2f} | {o['isg'][0] * 1e6:.2f} | "
                     f"{o['v0'][0] * 1e3:.1f} |" for c, o in sorted(sz["operating_points"].items()))
    return f"""# {CELL} sizing (trio_ohm.blocks.gvcpr.rails; core sized by size.py, G1-G10)

vdd = {sz['supplies']['vdd']} V, vss = 0, sg = {sz['supplies']['sg']} V (the user's signal ground), V_C =
{sz['vc']['min']} .. {sz['vc']['max']} V. Gate area {sz['gate_area_um2']} um^2 ({sz['gate_area_core_um2']} um^2 the core).
The support devices' sizes were chosen from measured sweeps over the 15 conditions (docs/spec-gvcpr.md, "Round 2").

| device | nets (d g s b) | model | W [um] | L [um] | fingers | role |
|---|---|---|---|---|---|---|
{rows}

## Operating point over the 15 conditions (terminal open, V_C = V_C,min; g2 at V_C,min .. V_C,max)
sg - vn is M3's V_GS at v = 0 (NF's, G11); vp - sg is M1's V_SG (PF's). They follow the thresholds.

| condition | vn [V] | sg - vn [V] | vp [V] | vp - sg [V] | g2 [V] | I(vdd) [uA] | I(sg) [uA] | zero-current point [mV] |
|---|---|---|---|---|---|---|---|---|
{ops}
"""


def gate_area(names=None) -> float:
    return round(sum(w * l for n, (_, _, w, l, _) in SIZES.items() if names is None or n in names), 2)


def run(mc: int, seed: int, jobs: int, work: Path) -> dict:
    kit = get_kit("sg13g2")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    net = HERE / f"{CELL}.spice"
    write_atomic(net, netlist(kit))
    sz = sizing()
    dut = R.make_dut(sz, "schematic", net)
    dut = replace(dut, subckt=CELL, pair_subckt=PAIR)
    corners = list(kit.corners)
    temps = [float(t) for t in R.SPEC["conditions"]["temperatures"]]
    res = R.run_view_dut(dut, "schematic", work, corners, temps, mc, seed, jobs)
    res["rows"] = R.evaluate(res, None)
    res["figures"] = R.figures(res)
    res.update(cell=CELL, supplies=sz["supplies"], vc=sz["vc"], sizes=SIZES, gate_area_um2=gate_area(),
               gate_area_core_um2=gate_area(CORE))
    return res


def markdown(res: dict) -> str:
    lines = ["# GVCPR round 2: the core with its own rails, overdrive control and bias (schematic)", "",
             f"Generated by `python -m trio_ohm.blocks.gvcpr.rails` from round2.json: cell `{res['cell']}` "
             f"(src/trio_ohm/blocks/gvcpr/{res['cell']}.spice), schematic view, 15 conditions, MC {res['mc']} "
             f"(seeds {res['seed']}..{res['seed'] + res['mc'] - 1}), {res['seconds']} s. vdd = {res['supplies']['vdd']} V, "
             f"vss = 0, sg = {res['supplies']['sg']} V, V_C = {res['vc']['min']} .. {res['vc']['max']} V. "
             "**Not a sign-off**: the layout of this cell is not drawn yet (no DRC, LVS, extraction, area); the "
             "extracted view is missing, so the block's verdict stays FAIL (blocks/gvcpr/signoff.json, round 1).", "",
             f"Gate area: {res['gate_area_um2']} um^2 in all, {res['gate_area_core_um2']} um^2 of it the five core devices.", "",
             "| # | row | limit | worst (schematic) | at | typ 27 C | status |", "|---|---|---|---|---|---|---|"]
    for e in res["rows"]:
        if e["row"] == "area":
            lines.append(f"| {e['spec_row']} | {e['figure']} | {R.SPEC['rows']['area'].get('max')} um^2 | not drawn | - | - | FAIL |")
            continue
        from .signoff import _fmt
        lim = (f">= {_fmt(e['min_limit'], e['unit'])}" if e.get("min_limit") is not None
               else f"<= {_fmt(e['max_limit'], e['unit'])}")
        lines.append(f"| {e['spec_row']} | {e['figure']} | {lim} | {_fmt(e.get('worst'), e['unit'])} | "
                     f"{e.get('worst_condition')} | {_fmt(e.get('typ'), e['unit'])} | {e['status']} |")
    lines += ["", "## Per condition", "",
              "| condition | R_min .. R_max [ohm] | ratio | THD % | power [uW] | offset [mV] | pair sigma % | pole [MHz] |",
              "|---|---|---|---|---|---|---|---|"]
    vals = {e["row"]: e["values"] for e in res["rows"]}
    for c in sorted(res["figures"]):
        f = res["figures"][c]

        def g(row, s=1.0, fmt="{:.3g}"):
            v = vals.get(row, {}).get(c)
            return "-" if v is None else fmt.format(v * s)
        rr = f"{f['r_min']:.0f} .. {f['r_max']:.0f}" if "r_min" in f else "-"
        lines.append(f"| {c} | {rr} | {g('tuning_ratio')} | {g('thd')} | {g('power', 1e6)} | "
                     f"{g('offset_total', 1e3)} | {g('pair_mismatch_sigma')} | {g('pole_at_rmax', 1e-6)} |")
    lines += ["", f"Failed simulations: {len(res['errors'])}" + "".join(f"\n- {x}" for x in res["errors"])]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mc", type=int, default=200)
    ap.add_argument("--seed", type=int, default=11)
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--work", default="build/gvcpr/rails")
    ap.add_argument("-o", "--out", default=str(ROOT / "blocks" / "gvcpr"))
    ap.add_argument("--md-only", action="store_true", help="rewrite round2.md from the committed round2.json")
    ap.add_argument("--netlist-only", action="store_true", help="write the cell's netlist (CELL.spice) and stop")
    a = ap.parse_args(argv)
    out = Path(a.out)
    if a.netlist_only:
        write_atomic(HERE / f"{CELL}.spice", netlist(get_kit("sg13g2")))
        return
    if a.md_only:
        write_atomic(out / "round2.md", markdown(json.loads((out / "round2.json").read_text())))
        return
    t0 = time.time()
    res = run(a.mc, a.seed, a.jobs, Path(a.work))
    res["seconds"] = round(time.time() - t0, 1)
    write_atomic(out / "round2.json", json.dumps(res, indent=1, default=float) + "\n")
    write_atomic(out / "round2.md", markdown(res))
    for e in res["rows"]:
        print(f"{e['row']:22s} worst {e.get('worst')!s:>24s} at {e.get('worst_condition')} {e['status']}")
    print(f"{res['seconds']} s")


if __name__ == "__main__":
    main()
