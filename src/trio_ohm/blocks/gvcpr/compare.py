"""docs/comparison.md: the three-transistor VCR blocks against the five-transistor GVCPR, measured the same way
(post-layout, extracted view, 5 corners x -40/27/125 C, MC 200), and both papers' published figures.

    .venv/bin/python -m trio_ohm.blocks.gvcpr.compare [--blocks blocks] [-o docs/comparison.md]

Read only from committed files: blocks/<block>/signoff.json (every row, extracted view), the R range at typ 27 C
from blocks/<vcr>/sizing.json (the VCR sign-off keeps no R_eq; the GVCPR's comes from its sign-off figures), the
gate area (sum of W L of every device that is not a dummy) from blocks/<block>/netlist/<cell>.spice. The papers'
figures are the seeds' own text (numbers below, each with where it stands).

FoM (seed 001, eq. 16) = resistor tuning range / (supply voltage x total area): tuning range R_max - R_min [ohm],
supply the total span of the supplies [V] (V_C not counted, as the paper does not count it), total area the sum of
W L of the transistors [m^2]. Its unit is ohm / (V m^2) = 1 / (A m^2) (the paper prints A/m^2); the paper's own
"this work" value is reproduced from its Table I as a check (1.02e14).
"""
from __future__ import annotations

import argparse
import json
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[4]
VCR = ("gain-set", "filter-tune", "micro-bias")
VDD_VCR = 3.3

# The papers' figures (text of /work/shared/seeds; where each stands)
PAPERS = {
    "seed 001 GVCPR (IBM 0.13 um, sim.)": {
        "r_min": 500.0, "r_max": 1750.0, "ratio": 3.5, "power": 178e-9,
        "pole": "flat to 100 MHz (Fig. 8)", "thd": "3.87 % (50 uA into 1 kohm, 100 MHz; Fig. 7)",
        "offset": "not given", "pair": "not given", "area": "47.32 um^2 of gate (Table I); no layout",
        "gate_um2": 47.32, "supply": 0.0408721 + 0.2178731,
        "src": "Table I (0.5k-1.75k, V_TP and V_TN supplies, 47.32 um^2, 178 nW), Section III (V_TN 0.0409 V, V_TP 0.2179 V)"},
    "seed 000 GVCR (TSMC 0.25 um, post-layout sim.)": {
        "r_min": 1330.0, "r_max": 2390.0, "ratio": 2390 / 1330, "power": 0.44e-3,
        "pole": "443 MHz at 1.33 kohm", "thd": "Figs. 12-13 only (no number in the text)",
        "offset": "16.5 mV (nominal, at 1.33 kohm)", "pair": "not given (MC of 5 % V_T only)",
        "area": "about 1100 um^2 drawn; 126.25 um^2 of gate", "gate_um2": 37.5 * 2.5 + 2 * 6.5 * 2.5, "supply": 2.5,
        "src": "Section 4: V_C 0.65-1.25 V gives 2.39k-1.33k, +-1.25 V, 0.44 mW, f_C 443 MHz, offset 16.5 mV, "
               "(W/L)1 = 37.5/2.5, (W/L)2,3 = 6.5/2.5 um, layout about 1100 um^2"},
}


def fom(r_max, r_min, supply, gate_um2) -> float:
    return (r_max - r_min) / (supply * gate_um2 * 1e-12)


def gate_area(netlist: Path) -> float:
    """Sum of W L [um^2] of the cell's devices, dummies (every terminal on one net) left out."""
    total = 0.0
    for ln in netlist.read_text().splitlines():
        if not ln.startswith("X") or "sg13_hv" not in ln:
            continue
        w = ln.split()
        nets = [x for x in w[1:] if "=" not in x][:-1]
        if len(set(nets)) == 1:
            continue
        p = dict(x.split("=") for x in w if "=" in x)
        total += float(p["w"].rstrip("u")) * float(p["l"].rstrip("u"))
    return total


def passing_conditions(rec: dict) -> list[str]:
    """Conditions at which every per-condition row of the extracted view is within its limit."""
    rows = [e for e in rec["rows"]["extracted"] if e["row"] != "area"]
    conds = sorted(set().union(*(e["values"] for e in rows)))

    def ok(e, c):
        v = e["values"].get(c)
        if v is None:
            return False
        return v >= e["min_limit"] if e.get("min_limit") is not None else v <= e["max_limit"]
    return [c for c in conds if all(ok(e, c) for e in rows)]


def _rows(rec: dict) -> dict:
    return {e["row"]: e for e in rec["rows"]["extracted"]}


def measured(blocks: Path) -> dict:
    out = {}
    for b in VCR:
        rec = json.loads((blocks / b / "signoff.json").read_text())
        sz = json.loads((blocks / b / "sizing.json").read_text())
        r = _rows(rec)
        ga = gate_area(blocks / b / "netlist" / f"{rec['cell']}.spice")
        rmin, rmax = sz["req"]["min"], sz["req"]["max"]
        out[b] = {"kind": "VCR, 3 T + trim DAC", "r_min": rmin, "r_max": rmax, "r_src": "sizing.json, schematic",
                  "ratio": r["tuning_ratio"], "power_w": r["i_q"]["worst"] * VDD_VCR, "power_t": r["i_q"]["typ"] * VDD_VCR,
                  "pole": r["pole_at_rmax"], "thd": r["thd"], "off_u": r["offset_untrimmed_3sigma"],
                  "off_t": r["offset_trimmed"], "pair": r["pair_mismatch_sigma"], "area": r["area"]["worst"],
                  "gate": ga, "supply": VDD_VCR, "pass": rec["pass"]}
    g = blocks / "gvcpr" / "signoff.json"
    if g.exists():
        rec = json.loads(g.read_text())
        r = _rows(rec)
        typ = rec["figures"]["extracted"]["typ/27C"]
        out["gvcpr"] = {"kind": "GVCPR, 5 T core + 18 T support", "r_min": typ["r_min"], "r_max": typ["r_max"], "r_src": "sign-off, extracted",
                        "ratio": r["tuning_ratio"], "power_w": r["power"]["worst"], "power_t": r["power"]["typ"],
                        "pole": r["pole_at_rmax"], "thd": r["thd"], "off_tot": r["offset_total"],
                        "pair": r["pair_mismatch_sigma"], "area": r["area"]["worst"], "gate": rec["gate_area_um2"],
                        "supply": rec["supplies"]["vdd"] - rec["supplies"]["vss"], "pass": rec["pass"],
                        "power_worst_at": r["power"]["worst_condition"],
                        "all_pass": passing_conditions(rec), "rows": rec["rows"]["extracted"]}
    return out


SHORT = {"tuning_ratio": "the tuning ratio", "power": "power", "pole_at_rmax": "the pole", "thd": "THD",
         "offset_total": "offset", "pair_mismatch_sigma": "pair mismatch", "area": "area"}


def _unit(e: dict) -> str:
    return {"W": "W", "V": "V", "Hz": "Hz", "%": "%", "um^2": "um^2"}.get(e.get("unit") or "", "")


def _eng(v, unit):
    if unit == "um^2":
        return f"{v:.0f} um^2"
    if unit in ("", "%"):
        return f"{v:.3g}{' %' if unit else ''}"
    for s, p in ((1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n")):
        if abs(v) >= s:
            return f"{v / s:.3g} {p}{unit}"
    return f"{v:.3g} {unit}"


def markdown(m: dict) -> str:
    names = list(m)
    head = "| row | " + " | ".join(f"{n} ({m[n]['kind']})" for n in names) + " | " + " | ".join(PAPERS) + " | best measured |"
    sep = "|" + "---|" * (len(names) + len(PAPERS) + 2)

    def best(key, fn, better):
        vals = {n: fn(m[n]) for n in names if fn(m[n]) is not None}
        pick = (max if better == "max" else min)(vals, key=vals.get)
        return pick

    def wc(e, unit, scale=1.0):
        return f"{_eng(e['worst'] * scale, unit)} ({e['worst_condition']}); typ {_eng(e['typ'] * scale, unit)}"

    rows = []
    rows.append("| R range at typ 27 C | " + " | ".join(f"{_eng(m[n]['r_min'], 'ohm')} .. {_eng(m[n]['r_max'], 'ohm')}"
                                                     for n in names) + " | " +
                " | ".join(f"{_eng(p['r_min'], 'ohm')} .. {_eng(p['r_max'], 'ohm')}" for p in PAPERS.values()) +
                " | none (a sizing choice, not a merit) |")
    specs = [
        ("tuning ratio R_max/R_min, worst", lambda x: x["ratio"]["worst"], "max",
         lambda x: wc(x["ratio"], ""), lambda p: f"{p['ratio']:.2f}"),
        ("power (quiescent), worst", lambda x: x["power_w"], "min",
         lambda x: f"{_eng(x['power_w'], 'W')}; typ {_eng(x['power_t'], 'W')}", lambda p: _eng(p["power"], "W")),
        ("pole f_C at R_max, worst", lambda x: x["pole"]["worst"], "max", lambda x: wc(x["pole"], "Hz"),
         lambda p: p["pole"]),
        ("THD at 100 mV / 1 MHz, worst", lambda x: x["thd"]["worst"], "min", lambda x: wc(x["thd"], "%"),
         lambda p: p["thd"]),
        ("offset, worst (VCR: untrimmed 3 sigma / after trim; GVCPR: no trim, \\|mean\\| + 3 sigma)",
         lambda x: x["off_t"]["worst"] if "off_t" in x else x["off_tot"]["worst"], "min",
         lambda x: (f"{_eng(x['off_u']['worst'], 'V')} / {_eng(x['off_t']['worst'], 'V')}" if "off_t" in x
                    else f"{_eng(x['off_tot']['worst'], 'V')} ({x['off_tot']['worst_condition']}); typ "
                         f"{_eng(x['off_tot']['typ'], 'V')}"), lambda p: p["offset"]),
        ("pair mismatch sigma, worst", lambda x: x["pair"]["worst"], "min", lambda x: wc(x["pair"], "%"),
         lambda p: p["pair"]),
        ("area drawn with fill (gate area)", lambda x: x["area"], "min",
         lambda x: f"{x['area']:.0f} um^2 ({x['gate']:.1f} um^2)", lambda p: p["area"]),
        ("FoM eq. 16, typ 27 C [1/(A m^2)]", lambda x: fom(x["r_max"], x["r_min"], x["supply"], x["gate"]), "max",
         lambda x: f"{fom(x['r_max'], x['r_min'], x['supply'], x['gate']):.3g} ({x['supply']:.3g} V, {x['gate']:.0f} um^2)",
         lambda p: f"{fom(p['r_max'], p['r_min'], p['supply'], p['gate_um2']):.3g} ({p['supply']:.3g} V, {p['gate_um2']:.1f} um^2)"),
    ]
    wins = {}
    for label, key, better, show, paper in specs:
        b = best(label, key, better)
        wins[label] = b
        rows.append(f"| {label} | " + " | ".join(show(m[n]) for n in names) + " | " +
                    " | ".join(paper(p) for p in PAPERS.values()) + f" | **{b}** |")
    rows.append("| sign-off verdict | " + " | ".join("PASS" if m[n]["pass"] else "FAIL" for n in names) + " | " +
                " | ".join("-" for _ in PAPERS) + " | |")
    g = m.get("gvcpr")
    won = [k for k, v in wins.items() if v == "gvcpr"]
    lines = ["# Which tunable resistor on this kit: the three-transistor VCR blocks against the five-transistor GVCPR",
             "", "Generated by `python -m trio_ohm.blocks.gvcpr.compare` from the committed `blocks/*/signoff.json` "
             "(do not edit by hand). Every measured column is post-layout (Magic-extracted view) over the same 15 "
             "conditions (typ, ff, ss, fs, sf x -40, 27, 125 C) with 200 Monte Carlo draws per condition, the VCR's "
             "benches on both cells; 'worst' is over all 15, with its condition. The papers' columns are their own "
             "published simulation figures (other processes, other conditions: not measured the same way, so they "
             "win no row).", "", head, sep] + rows + ["",
             "## Which cell wins which row", ""]
    for label, b in wins.items():
        lines.append(f"- {label}: **{b}**")
    lines += ["", "## Plainly", ""]
    if g:
        others = [n for n in names if n != "gvcpr"]
        least_typ = min(names, key=lambda n: m[n]["power_t"])
        foms = {n: fom(m[n]["r_max"], m[n]["r_min"], m[n]["supply"], m[n]["gate"]) for n in names}
        rank = sorted(foms, key=foms.get, reverse=True).index("gvcpr") + 1
        rows_g = {e["row"]: e for e in g["rows"]}
        fails = [e for e in rows_g.values() if e["status"] != "PASS"]
        passes = [SHORT.get(e["row"], e["row"]) for e in rows_g.values() if e["status"] == "PASS"]
        lines += [
            f"- The GVCPR wins {', '.join(won) if won else 'no row'} of the measured rows. At typ 27 C it draws "
            f"{_eng(g['power_t'], 'W')} (the VCR blocks: {', '.join(_eng(m[n]['power_t'], 'W') for n in others)})"
            + (", the least of all. " if least_typ == "gvcpr" else ". ")
            + f"Its eq. 16 FoM ranks {rank} of {len(names)}: eq. 16 counts the tuning range in ohms, and the GVCPR's "
            f"range sits at a few kilohms against the VCRs' tens of kilohms, on the same {g['supply']:.3g} V supply "
            f"and {g['gate'] / min(m[n]['gate'] for n in others):.1f} times the gate area.",
            f"- Round 3 (docs/spec-gvcpr.md): the paper's five transistors with their support circuitry in the block "
            f"(rails vn, vp from replicas of M3 and M1, M2's overdrive set by V_C through a replica of M2, a "
            f"beta-multiplier bias), from the fixed 3.3 V rail. Sign-off {'PASS' if g['pass'] else 'FAIL'}: it holds "
            f"{', '.join(passes) if passes else 'no row'} over the 15 conditions"
            + (("; it fails " + "; ".join(f"{SHORT.get(e['row'], e['row'])} ({_eng(e['worst'], _unit(e))} at "
                                         f"{e.get('worst_condition') or 'layout'})" for e in fails)
                + " (docs/unmet.md)") if fails else "") + "."]
        lines.append(
            "- Round 1 (the five transistors alone on fixed supplies) failed THD, power, offset and pair mismatch; "
            "its informative study with ideal supplies that track the thresholds (docs/spec-gvcpr.md, Round 1) still "
            "failed: the fixed V_C range met a V_TN2 + sg that moves about 0.6 V over the conditions. That is why "
            "rounds 2-3 set M2's overdrive, not its gate voltage.")
        lines += [
            ("- The VCR blocks pass every row over the 15 conditions on one fixed 3.3 V supply: for an instrumentation "
             "front end that must hold THD, offset and pair matching from -40 to 125 C, the three-transistor cell is the "
             "one to use on this kit. " if not g["pass"] else "- ")
            + f"The GVCPR meets every row at {len(g['all_pass'])} of the 15 conditions"
            + (f" ({', '.join(g['all_pass'])})" if g['all_pass'] else "")
            + f"; at typ 27 C: THD {_eng(g['thd']['typ'], '%')}, offset {_eng(g['off_tot']['typ'], 'V')}, pair mismatch "
            f"{_eng(g['pair']['typ'], '%')}.",
            "- The paper's 178 nW and 47 um^2 do not carry over: on the hv devices the correction devices at their "
            "thresholds sit in moderate inversion (microamperes each at the beta that 1.75 kohm needs), the matching "
            f"target sets L = 3.1 um, and the support circuitry runs from 3.3 V ({g['gate']:.0f} um^2 of gate in all)."]
    lines += ["", "## Sources", "",
              "- VCR rows: `blocks/<block>/signoff.json` rows.extracted (power = I_q x 3.3 V, the current from V_DD; "
              "at zero terminal current the VCR draws no DC current from signal ground); R range at typ 27 C: "
              "`blocks/<block>/sizing.json` req (the VCR sign-off keeps no R_eq); gate area: "
              "`blocks/<block>/netlist/<cell>.spice` without dummies.",
              "- GVCPR rows: `blocks/gvcpr/signoff.json` rows.extracted, figures.extracted['typ/27C'] for the R range; "
              "power from every supply (vdd and signal ground).",
              ] + [f"- {k}: {p['src']}" for k, p in PAPERS.items()] + [
              f"- FoM check: seed 001's own figures give {fom(1750, 500, PAPERS[next(iter(PAPERS))]['supply'], 47.32):.3g} "
              f"(its Fig. 17 plots 'this work' between 1e13 and 1e15)."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--blocks", default=str(ROOT / "blocks"))
    ap.add_argument("-o", "--out", default=str(ROOT / "docs" / "comparison.md"))
    a = ap.parse_args(argv)
    from ...files import write_atomic
    write_atomic(Path(a.out), markdown(measured(Path(a.blocks))))
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
