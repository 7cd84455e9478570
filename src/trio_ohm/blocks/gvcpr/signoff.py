"""The GVCPR sign-off: sizing, layout (DRC / LVS / extraction), every bench over the 15 conditions on the schematic
and the extracted view, MC 200 each; writes the committed folder blocks/gvcpr/ (signoff.md, signoff.json with a
top-level `pass`, netlists, sizing, datasheet PNGs).

    .venv/bin/python -m trio_ohm.blocks.gvcpr.signoff -o blocks/gvcpr [--mc 200] [-j 3]    (make blocks/gvcpr)

The verdict is the extracted view's: every row must pass over the 15 conditions and the layout must be clean.
Round 3: the cell signed off is rails.CELL, trio_gvcpr3 (rails.py, layout.py, build.py): the paper's five-transistor core
(sized by size.py, G1-G10) with the support circuitry that lets it run from fixed rails over the 15 conditions.
"""
from __future__ import annotations

import argparse
import json
import shutil
import subprocess
import time
from dataclasses import replace
from pathlib import Path

from ...files import stage_folder, swap_folder, write_atomic
from ...kits import get_kit
from . import build as B2
from . import layout as L2
from . import rails as RL
from . import run as R

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]


def _fmt(v, unit):
    if v is None:
        return "-"
    if unit in ("", "%", "um^2"):
        return f"{v:.4g}{' ' + unit if unit else ''}"
    for s, p in ((1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(v) >= s:
            return f"{v / s:.4g} {p}{unit}"
    return f"{v:.3g} {unit}"


def _limit(r):
    return f">= {_fmt(r['min_limit'], r['unit'])}" if r.get("min_limit") is not None else f"<= {_fmt(r['max_limit'], r['unit'])}"


def _tools() -> dict:
    from ... import spice
    import re
    m = re.search(r"ngspice-\S+", spice.ngspice_version())
    out = {"ngspice": m.group(0) if m else "?"}
    for name, args in (("klayout", ["klayout", "-v"]), ("magic", ["magic", "--version"])):
        try:
            p = subprocess.run(args, capture_output=True, text=True, timeout=20)
            out[name] = ((p.stdout or p.stderr).strip().splitlines() or ["?"])[0][:60]
        except (OSError, subprocess.TimeoutExpired):
            out[name] = "not found"
    return out


def _cache_off() -> bool:
    from ... import spice
    return spice.cache_dir() is None


def _source() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    except OSError:
        return "?"


def plots(res: dict, lay: dict, out: Path) -> list[str]:
    """Datasheet pictures from the measured result sets (extracted view unless named)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out.mkdir(parents=True, exist_ok=True)
    files = []
    ext = res["extracted"]["figures"]
    conds = sorted(ext)
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for c in conds:
        f = ext[c]
        if "req" in f:
            ax.plot(f["vc"], [r / 1e3 for r in f["req"]], "-", lw=2.2 if c == "typ/27C" else 0.8,
                    color="k" if c == "typ/27C" else None, label=c if c in ("typ/27C", "ss/-40C", "ff/125C") else None)
    ax.set_xlabel("V_C [V]"); ax.set_ylabel("R_eq [kohm]"); ax.grid(alpha=.3); ax.legend()
    ax.set_title("GVCPR R_eq vs V_C, extracted, 15 conditions (typ 27 C bold)")
    fig.tight_layout(); fig.savefig(out / "req_vs_vc.png", dpi=110); plt.close(fig); files.append("req_vs_vc.png")
    rows = [("thd", "THD at 100 mV, 1 MHz [%]", 1, 1.0), ("power", "quiescent power [uW]", 1e6, 10.0),
            ("offset_total", "offset |mean| + 3 sigma [mV]", 1e3, 20.0),
            ("pair_mismatch_sigma", "pair mismatch sigma [%]", 1, 0.5)]
    fig, axs = plt.subplots(2, 2, figsize=(11, 7))
    for ax, (name, label, scale, lim) in zip(axs.flat, rows):
        e = next(r for r in res["extracted"]["rows"] if r["row"] == name)
        vals = [e["values"].get(c, float("nan")) * scale for c in conds]
        ax.bar(range(len(conds)), vals, color=["tab:red" if v > lim else "tab:green" for v in vals])
        ax.axhline(lim, color="k", ls="--", lw=1)
        ax.set_xticks(range(len(conds))); ax.set_xticklabels(conds, rotation=70, fontsize=7)
        ax.set_title(label + " (limit dashed)", fontsize=9)
        if max(vals) / max(min(v for v in vals if v > 0), 1e-12) > 30:
            ax.set_yscale("log")
    fig.tight_layout(); fig.savefig(out / "rows_by_condition.png", dpi=110); plt.close(fig)
    files.append("rows_by_condition.png")
    if lay.get("png") and Path(lay["png"]).exists():
        shutil.copyfile(lay["png"], out / "layout.png")
        files.append("layout.png")
    return files


def signoff(out: Path, mc: int = 200, seed: int = 11, jobs: int = 3, work: Path = Path("build/gvcpr"),
            progress=print) -> dict:
    """Round 3 (issue 18): the block is rails.CELL (trio_gvcpr3), the paper's core with its support circuitry."""
    t0 = time.time()
    kit = get_kit("sg13g2")
    work = Path(work).resolve()
    write_atomic(HERE / f"{RL.CELL}.spice", RL.netlist(kit))
    sz = RL.sizing_record()
    progress("gvcpr signoff: [1/3] layout, kit DRC (full deck), LVS, extraction")
    lay = B2.build(work / "layout", progress=progress)
    clean = lay["drc"]["count"] == 0 and lay["lvs"]["match"]
    corners = list(kit.corners)
    temps = [float(t) for t in R.SPEC["conditions"]["temperatures"]]
    res = {}
    for view in ("schematic", "extracted"):
        progress(f"gvcpr signoff: [{2 if view == 'schematic' else 3}/3] {view}: 15 conditions, MC {mc}")
        if view == "schematic":
            net = HERE / f"{RL.CELL}.spice"
        else:
            net = R.pair_file(work / "layout" / "pex" / f"{RL.CELL}.spice", work / view / f"{RL.CELL}_with_pair.spice",
                              RL.CELL, RL.PAIR)
        dut = replace(R.make_dut(sz, view, net), subckt=RL.CELL, pair_subckt=RL.PAIR)
        r = R.run_view_dut(dut, view, work / view, corners, temps, mc, seed, jobs, progress=False)
        r["rows"] = R.evaluate(r, lay["area_um2"])
        r["figures"] = R.figures(r)
        res[view] = r
    ok = clean and all(e["status"] == "PASS" for e in res["extracted"]["rows"])
    stage = stage_folder(Path(out).parent, Path(out).name)
    (stage / "netlist").mkdir()
    shutil.copyfile(HERE / f"{RL.CELL}.spice", stage / "netlist" / f"{RL.CELL}.spice")
    (stage / "netlist" / f"{RL.CELL}_lvs.spice").write_text(L2.lvs_reference())
    write_atomic(stage / "sizing.json", json.dumps(sz, indent=1) + "\n")
    write_atomic(stage / "sizing.md", RL.sizing_markdown(sz))
    files = ["datasheet/" + f for f in plots(res, lay, stage / "datasheet")]
    spec_rows = {k: {kk: v[kk] for kk in ("figure", "unit", "min", "max") if kk in v} for k, v in R.SPEC["rows"].items()}
    rec = {"block": "gvcpr", "cell": RL.CELL, "variant": "gvcpr", "source": _source(), "kit_version": kit.version(),
           "tools": _tools(), "command": "make blocks/gvcpr",
           "spec": {"file": "docs/spec-gvcpr.md", "rows": spec_rows},
           "plan": {"corners": corners, "temps": temps, "mc": mc, "seed": seed}, "jobs": jobs,
           "supplies": sz["supplies"], "vc": sz["vc"], "gate_area_um2": sz["gate_area_um2"],
           "layout": {"blocks": [{"cell": RL.CELL, "drc": lay["drc"]["count"], "lvs": lay["lvs"]["match"],
                                  "area_um2": lay["area_um2"], "drc_by_rule": lay["drc"]["items_by_rule"]}],
                      "clean": clean, "bbox_um": lay["bbox_um"], "fill_density": lay["fill_density"],
                      "matched_row": lay["matched_row"], "extraction_c_total": lay["extraction"]["c_total"]},
           "pass": ok,
           "rows": {v: [{k: e.get(k) for k in ("row", "spec_row", "figure", "unit", "min_limit", "max_limit", "worst",
                                               "worst_condition", "margin", "margin_pct", "status", "typ", "min", "max",
                                               "values")} for e in res[v]["rows"]] for v in res},
           "failures": [{"view": v, "row": e["row"], "worst": e.get("worst"), "at": e.get("worst_condition")}
                        for v in res for e in res[v]["rows"] if e["status"] != "PASS"],
           "errors": {v: res[v]["errors"] for v in res},
           "cache": {v: res[v]["cache"] for v in res}, "cache_off": _cache_off(),
           "figures": {v: res[v]["figures"] for v in res},
           "seconds": {"layout": lay["seconds"], **{v: res[v]["seconds"] for v in res},
                       "total": round(time.time() - t0, 1)}}
    rec["files"] = sorted(["signoff.md", "signoff.json", "sizing.json", "sizing.md", f"netlist/{RL.CELL}.spice",
                           f"netlist/{RL.CELL}_lvs.spice"] + files)
    keep = [f for f in ("round2.json", "round2.md") if (Path(out) / f).exists()]
    for f in keep:              # rails.py's schematic study has its own command: carried over as it is
        shutil.copyfile(Path(out) / f, stage / f)
    rec["files"] = sorted(rec["files"] + keep)
    write_atomic(stage / "signoff.json", json.dumps(rec, indent=1, default=float) + "\n")
    write_atomic(stage / "signoff.md", markdown(rec))
    swap_folder(stage, Path(out))
    return rec


def markdown(rec: dict) -> str:
    ext = {e["row"]: e for e in rec["rows"]["extracted"]}
    sch = {e["row"]: e for e in rec["rows"]["schematic"]}
    lay = rec["layout"]["blocks"][0]
    lines = [f"# Sign-off: gvcpr ({rec['cell']})", "",
             f"**{'PASS' if rec['pass'] else 'FAIL'}** (post-layout: the extracted view must pass every row of "
             f"docs/spec-gvcpr.md)", "",
             f"- Rebuild: `{rec['command']}`",
             f"- source {rec['source']}; kit {rec['kit_version']}; tools: " + ", ".join(f"{k} {v}" for k, v in rec['tools'].items()),
             f"- Conditions: corners {', '.join(rec['plan']['corners'])} x {', '.join(f'{t:g}' for t in rec['plan']['temps'])} C on the "
             f"schematic and the extracted view; Monte Carlo {rec['plan']['mc']} draws (seeds {rec['plan']['seed']}.."
             f"{rec['plan']['seed'] + rec['plan']['mc'] - 1}) at every condition",
             f"- Bench sources (docs/spec-gvcpr.md): the rails vdd {rec['supplies']['vdd']} V and vss 0 V, the user's signal "
             f"ground sg {rec['supplies']['sg']} V, V_C {rec['vc']['min']} .. {rec['vc']['max']} V; the cell makes its own "
             f"rails vn, vp, M2's gate g2 and its bias (rounds 2-3: the support circuitry is part of the block, counted in "
             f"power and area)",
             f"- Layout: DRC {lay['drc']} items (full kit deck, density included), LVS "
             f"{'match' if lay['lvs'] else 'MISMATCH'}, {lay['area_um2']:.0f} um^2 with its fill; gate area "
             f"{rec['gate_area_um2']} um^2; extraction: Magic, fingers merged into the PCell form, fill extracted as "
             f"floating metal and removed exactly",
             f"- Run time: layout {rec['seconds']['layout']} s, schematic {rec['seconds']['schematic']} s, extracted "
             f"{rec['seconds']['extracted']} s, total {rec['seconds']['total']} s (3 ngspice processes); "
             + ("ngspice cache off: every simulation ran" if rec["cache_off"] else
                "simulations from the ngspice cache (decks unchanged since an earlier run): "
                + ", ".join(f"{v} {c.get('hits', 0)} of {c.get('hits', 0) + c.get('misses', 0)}"
                            for v, c in rec['cache'].items())), "",
             "| # | row | limit | worst (extracted) | at | margin | typ 27 C (extracted) | schematic worst | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, e in ext.items():
        s = sch[name]
        m = f"{_fmt(e['margin'], e['unit'])} ({e['margin_pct']:+.0f} %)" if e.get("margin") is not None else "-"
        lines.append(f"| {e['spec_row']} | {e['figure']} | {_limit(e)} | {_fmt(e['worst'], e['unit'])} | "
                     f"{e['worst_condition']} | {m} | {_fmt(e.get('typ'), e['unit'])} | {_fmt(s.get('worst'), s['unit'])} | "
                     f"{e['status']} |")
    lines += ["", "Rows that fail stay failing (docs/unmet.md); why: docs/spec-gvcpr.md, \"Round 3\".", "",
              "## Per condition (extracted)", "",
              "| condition | R_min .. R_max | ratio | THD % | power | offset mean / 3 sigma | pair sigma % | C_p at R_max | pole |",
              "|---|---|---|---|---|---|---|---|---|"]
    f = rec["figures"]["extracted"]
    for c in sorted(f):
        x = f[c]
        v = {n: ext[n]["values"].get(c) for n in ext}
        lines.append(f"| {c} | {_fmt(x.get('r_min'), 'ohm')} .. {_fmt(x.get('r_max'), 'ohm')} | {_fmt(v['tuning_ratio'], '')} | "
                     f"{_fmt(v['thd'], '')} | {_fmt(v['power'], 'W')} | "
                     f"{_fmt(x['mc_off_mean'][0] if 'mc_off_mean' in x else None, 'V')} / "
                     f"{_fmt(x.get('mc_offset_3sigma'), 'V')} | {_fmt(v['pair_mismatch_sigma'], '')} | "
                     f"{_fmt(x.get('c_p_at_rmax'), 'F')} | {_fmt(v['pole_at_rmax'], 'Hz')} |")
    t = f.get("typ/27C", {})
    if "cubic" in t:
        lines += ["", "## The VCR's benches at typ 27 C (extracted)", "",
                  "| V_C [V] | R_eq | zero-current point | a0 | a1 | a2 | a3 (I = a0 + a1 v + a2 v^2 + a3 v^3, +-0.1 V) |",
                  "|---|---|---|---|---|---|---|"]
        for vc, r, v0, a in zip(t["vc"], t["req"], t["v0"], t["cubic"]):
            lines.append(f"| {vc:g} | {_fmt(r, 'ohm')} | {_fmt(v0, 'V')} | {_fmt(a[0], 'A')} | {a[1] * 1e3:.4g} mA/V | "
                         f"{a[2] * 1e3:.4g} mA/V^2 | {a[3] * 1e3:.4g} mA/V^3 |")
        lines += ["", "| figure | at V_C,min (R_max) | at V_C,max (R_min) |", "|---|---|---|",
                  f"| THD, 100 mV / 1 MHz | {t['thd_rmax']:.3g} % | {t['thd_rmin']:.3g} % |",
                  f"| phase of Z at 1 MHz | {t['phase_1MHz'][0]:.3g} deg | {t['phase_1MHz'][-1]:.3g} deg |",
                  f"| noise density at 1 kHz | {t['noise_1k'][0] * 1e9:.3g} nV/rtHz | {t['noise_1k'][-1] * 1e9:.3g} nV/rtHz |",
                  f"| noise density at 1 MHz | {t['noise_1M'][0] * 1e9:.3g} nV/rtHz | {t['noise_1M'][-1] * 1e9:.3g} nV/rtHz |",
                  f"| noise, 1 kHz .. 10 MHz | {t['noise_int'][0] * 1e6:.3g} uV rms | {t['noise_int'][-1] * 1e6:.3g} uV rms |",
                  f"| offset, nominal (offset bench) | {_fmt(t['offset_nominal'][0], 'V')} | {_fmt(t['offset_nominal'][-1], 'V')} |",
                  f"| offset, MC mean / sigma | {_fmt(t['mc_off_mean'][0], 'V')} / {_fmt(t['mc_off_sigma'][0], 'V')} | "
                  f"{_fmt(t['mc_off_mean'][-1], 'V')} / {_fmt(t['mc_off_sigma'][-1], 'V')} |",
                  f"| pair mismatch sigma | {t['mc_dr_sigma_pct'][0]:.3g} % | {t['mc_dr_sigma_pct'][-1]:.3g} % |",
                  f"| supply currents vdd / sg | {_fmt(t['i_dd'][0], 'A')} / {_fmt(t['i_sg'][0], 'A')} | "
                  f"{_fmt(t['i_dd'][-1], 'A')} / {_fmt(t['i_sg'][-1], 'A')} |",
                  f"| C_p at R_max | {_fmt(t['c_p_at_rmax'], 'F')} | |"]
    errs = [x for v in rec["errors"].values() for x in v]
    lines += ["", f"Failed simulations: {len(errs)}" + ("".join(f"\n- {x}" for x in errs) if errs else "."), "",
              "## Files", ""] + [f"- `{p}`" for p in rec["files"]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-o", "--out", default="blocks/gvcpr")
    ap.add_argument("--md-only", action="store_true", help="rewrite signoff.md from the committed signoff.json")
    ap.add_argument("--mc", type=int, default=200)
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--work", default="build/gvcpr")
    a = ap.parse_args(argv)
    if a.md_only:
        write_atomic(Path(a.out) / "signoff.md", markdown(json.loads((Path(a.out) / "signoff.json").read_text())))
        return
    rec = signoff(Path(a.out), a.mc, jobs=a.jobs, work=Path(a.work))
    for e in rec["rows"]["extracted"]:
        print(f"blocks/gvcpr: {e['row']:22s} {_fmt(e['worst'], e['unit']):>14s} at {e['worst_condition']}: {e['status']}")
    print(f"blocks/gvcpr: {'PASS' if rec['pass'] else 'FAIL'} ({rec['seconds']['total']} s)")
    raise SystemExit(0 if rec["pass"] else 1)


if __name__ == "__main__":
    main()
