"""The op-amp's part of the sign-off (trio_ohm.signoff runs it through Block.signoff): what signoff.json and
signoff.md hold beyond the shared rows. The layout's fill densities and box; the extraction's counts; the views'
checks (the xschem symbol driven as a follower, the Verilog-A model against the extracted netlist); the figures
without a limit (benches.INFORMATION, min .. max per view); and the passive corners (spec.yaml `passive_corners`,
information: the rppd resistor's and the MIM capacitor's own corners at three MOS conditions, run here on both
views through the verify runner's benches, cached), each figure's worst against its row's limit; then the
hand-written notes (signoff_notes.md).
"""
from __future__ import annotations

import os
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ...errors import SimulationError
from . import benches as B

HERE = Path(__file__).resolve().parent
JOBS = int(os.environ.get("TRIO_OHM_OPAMP_JOBS", "3"))                    # ngspice processes of the passive corners at a time (shared machine: TRIO_OHM_OPAMP_JOBS)
# files of the views the committed block keeps beyond the shared set (signoff.COPY): the example schematic, the
# model's subckt wrapper and its fit record
COPY = [("views/*_example.sch", "views"), ("views/*_va.spice", "views"), ("views/*_model.json", "views")]


def layout_block(build: Path, block: dict) -> dict:
    rec = json.loads((Path(build) / "build.json").read_text())
    return {"bbox_um": rec.get("bbox_um"), "fill_density": rec.get("fill_density")}


def passive_corners(build: Path, kit, progress=None) -> dict:
    """spec.yaml's passive_corners on both views: per row the worst value over conditions x (res, cap) corners."""
    from . import BLOCK
    build = Path(build).resolve()
    spec = BLOCK.spec(json.loads((build / "build.json").read_text()).get("variant"))
    pc = spec["passive_corners"]
    jobs = [(view, b, c, float(t), r, cc) for view in ("schematic", "extracted") for b in pc["benches"]
            for c, t in pc["conditions"] for r, cc in pc["combinations"]]
    duts = {v: B.Dut.from_build(build, v) for v in ("schematic", "extracted")}

    def one(job):
        view, b, c, t, r, cc = job
        try:
            return B.run(b, duts[view], kit, c, t, B.deck_dir(build / "passive", view, c, t), res=r, cap=cc)
        except SimulationError as e:                  # reported beside the figures, never dropped silently
            return {"error": str(e).replace(str(build) + "/", "")}
    with ThreadPoolExecutor(JOBS) as ex:
        results = list(ex.map(one, jobs))
    out = {"conditions": pc["conditions"], "combinations": pc["combinations"], "rows": {},
           "failures": [dict(view=v, bench=b, condition=f"{c}/{t:g}C, res_{r}, cap_{cc}", error=res["error"])
                        for (v, b, c, t, r, cc), res in zip(jobs, results) if "error" in res]}
    for key in pc["rows"]:
        row = spec["rows"][key]
        lo = row.get("min") is not None
        entry = {"figure": row["figure"], "unit": row["unit"], "limit": row["min"] if lo else row["max"],
                 "sense": ">=" if lo else "<="}
        for view in ("schematic", "extracted"):
            vals = [(res[row["reads"]], f"{c}/{t:g}C, res_{r}, cap_{cc}")
                    for (v, b, c, t, r, cc), res in zip(jobs, results)
                    if v == view and b == row["bench"] and "error" not in res]
            w = min(vals) if lo else max(vals)
            entry[view] = {"worst": w[0], "at": w[1],
                           "margin_pct": 100 * ((w[0] - entry["limit"]) if lo else (entry["limit"] - w[0])) / abs(entry["limit"])}
        out["rows"][key] = entry
    return out


def record(reps: dict, build: Path | None = None, kit=None) -> dict:
    """The op-amp's entries of signoff.json (see the module's docstring)."""
    from ...kits import get_kit
    build = Path(build)
    rec = json.loads((build / "build.json").read_text())
    ex = rec.get("extraction", {})
    views = build / "views"
    from .variants import get
    out = {"spec": f"blocks/opamp/{get(rec.get('variant')).spec}",
           "extraction": {k: ex[k] for k in ("capacitors", "resistors", "resistance", "c_total") if k in ex},
           "information": {v: B.information(r["figures"]) for v, r in reps.items()},
           "passive_corners": passive_corners(build, kit or get_kit(rec.get("kit", "sg13g2")))}
    model = views / f"{rec.get('cell', B.CELL)}_model.json"
    xs = build / "views_work" / "xschem.json"
    if model.is_file():
        out["model_check"] = json.loads(model.read_text())["check"]
    if xs.is_file():
        out["symbol_check"] = json.loads(xs.read_text())
    return out


def _v(value, unit):
    from .datasheet import fmt
    return fmt(value, unit)


def markdown(rec: dict) -> list[str]:
    L = []
    if rec.get("symbol_check") or rec.get("model_check"):
        s, m = rec.get("symbol_check"), rec.get("model_check")
        L += ["", "## Views", ""]
        if s:
            L.append(f"- Symbol netlisted by xschem (`{s['instance']}`) and driven as a follower: out - inp "
                     f"{s['err_lo'] * 1e6:+.1f} uV at 1.0 V, {s['err_hi'] * 1e6:+.1f} uV at 2.3 V, I_DD {s['idd'] * 1e6:.1f} uA")
        if m:
            L.append(f"- Verilog-A model against the {m['against']} netlist at {m['condition']}: "
                     f"**{'PASS' if m['pass'] else 'FAIL'}** (" + ", ".join(
                         f"{k} {r['error']:+.3g}" for k, r in m["rows"].items()
                         if not r.get("information") and r.get("error") is not None) + "; datasheet/datasheet.md)")
    info = rec.get("information") or {}
    if info:
        ext = {r["figure"]: r for r in info.get("extracted", [])}
        L += ["", "## Information (no limit): min .. max over the conditions", "",
              "| figure | schematic | extracted |", "|---|---|---|"]
        for r in info.get("schematic", []):
            e = ext.get(r["figure"])
            cell = lambda x: f"{x['min'] * x['scale']:.4g} .. {x['max'] * x['scale']:.4g} {x['unit']}" if x else "-"
            L.append(f"| {r['label']} | {cell(r)} | {cell(e)} |")
    pc = rec.get("passive_corners")
    if pc:
        L += ["", "## Passive corners (information: not part of the conditions above)", "",
              "rppd res_bcs / res_wcs (sheet resistance -10 % / +10 %; the beta multiplier's I_ref goes as ~1/R^2) and "
              "MIM cap_bcs / cap_wcs (C_c -10 % / +10 %), at " + ", ".join(f"{c}/{t} C" for c, t in pc["conditions"])
              + " (spec.yaml `passive_corners`).", "",
              "| figure | limit | schematic worst (at) | extracted worst (at) | extracted margin |", "|---|---|---|---|---|"]
        for key, r in pc["rows"].items():
            L.append(f"| {r['figure']} | {r['sense']} {_v(r['limit'], r['unit'])} | {_v(r['schematic']['worst'], r['unit'])} "
                     f"({r['schematic']['at']}) | {_v(r['extracted']['worst'], r['unit'])} ({r['extracted']['at']}) | "
                     f"{r['extracted']['margin_pct']:+.0f} % |")
        L += [f"- failed: {f['view']} {f['bench']} at {f['condition']}: {f['error']}" for f in pc.get("failures", [])]
    from .variants import get
    notes = HERE / get(rec.get("variant")).notes
    if notes.is_file():
        L += ["", notes.read_text().rstrip()]
    return L
