"""Every bench of the GVCPR over the 15 conditions (5 corners x -40/27/125 C) on one view, and the spec rows.

    .venv/bin/python -m trio_ohm.blocks.gvcpr.run [--view schematic|extracted] [--mc 200] [-j 3]

The VCR's benches (templates/benches: dc, ac, tran, noise, offset, mc) run unchanged: they see a cell through
`benches.Dut` (netlist, subckt, pins `in vc sg vdd vss`, V_C range), and the GVCPR's pins are those five, with
its supplies as the benches' sources: Vss = 0 (the paper's -V_TN about sg, the substrate), Vsg = V_TN (signal
ground, M2's source), Vdd = V_TN + |V_TP| (the paper's -V_TP). The block has no trim (bits = 0): the offset bench
measures the one code, the pair Monte Carlo (mc) draws two cells of the pair subckt with the kit's mismatch
section. One bench of its own, templates/benches/gvcpr_power.cir.j2 (in the same form): the quiescent power from every supply,
since the GVCPR draws from signal ground too (the offset bench reads I(Vdd) only).
Decks stay in build/gvcpr/<view>/benches/<view>/<corner>_<temp>/ and run by hand there with `ngspice -b`.
"""
from __future__ import annotations

import argparse
import json
import math
import time
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

from ... import spice, verify
from ..vcr import benches
from ...kits import get_kit
from . import size as S

HERE = Path(__file__).resolve().parent
BENCHES = ("dc", "ac", "tran", "noise", "offset", "mc")
SPEC = yaml.safe_load((HERE / "spec.yaml").read_text())


def vcr_spec() -> dict:
    """The VCR's spec: its bench table (cost, first / passes, Monte Carlo) orders the verify runner's jobs."""
    from .. import get_block
    return get_block("vcr").spec()


def load_sizing(path: Path = HERE / "sizing.json") -> dict:
    return json.loads(Path(path).read_text())


def pair_file(cell_netlist: Path, out: Path, cell: str = S.CELL, pair: str = S.PAIR) -> Path:
    """A netlist file holding the cell (included) and the pair subckt of two cells (for an extracted cell)."""
    text = (f"* the pair of {cell} cells for the pair Monte Carlo; the cell from {cell_netlist.name}\n"
            f".include {cell_netlist.resolve()}\n"
            f".subckt {pair} ina inb vc sg vdd vss\nXA ina vc sg vdd vss {cell}\nXB inb vc sg vdd vss {cell}\n"
            f".ends {pair}\n")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def make_dut(sz: dict, view: str, netlist: Path) -> benches.Dut:
    s = sz["supplies"]
    return benches.Dut(view=view, netlist=Path(netlist).resolve(), subckt=S.CELL, bits=0, mid_code=0,
                       vc_min=sz["vc"]["min"], vc_max=sz["vc"]["max"], supply=s["vdd"], sg=s["sg"],
                       pair_netlist=Path(netlist).resolve(), pair_subckt=S.PAIR)


def run_power(dut, kit, root: Path, corner: str, temp: float) -> dict:
    wd = benches.deck_dir(root, dut.view, corner, temp)
    vcs = benches.vc_grid(dut, 3)
    ctx = benches._base_context(dut, kit, "power", corner, temp, wd.resolve(), vc=vcs)
    text = spice.render("benches/gvcpr_power.cir.j2", **ctx)
    res = spice.simulate(kit, wd, "power.cir", text, expect=("done",))
    p = [float(res[f"p_{k}"]) for k in range(len(vcs))]
    return {"vc": vcs, "power": p, "idd": [float(res[f"idd_{k}"]) for k in range(len(vcs))],
            "isg": [float(res[f"isg_{k}"]) for k in range(len(vcs))], "p_max": max(p)}


def run_view(sz: dict, view: str, netlist: Path, root: Path, corners, temps, mc: int, seed: int, workers: int,
             progress: bool = True) -> dict:
    """Every bench at every condition; returns {condition: {bench: result}} and the errors."""
    return run_view_dut(make_dut(sz, view, netlist), view, root, corners, temps, mc, seed, workers, progress)


def run_view_dut(dut: benches.Dut, view: str, root: Path, corners, temps, mc: int, seed: int, workers: int,
                 progress: bool = True) -> dict:
    """run_view on a given Dut (a cell other than trio_gvcpr: rails.py's rails.CELL)."""
    kit = get_kit("sg13g2")
    root = Path(root).resolve()
    netlist = dut.netlist
    t0 = time.time()
    spec = vcr_spec()
    jobs = verify.plan(spec, corners, temps, mc, seed, BENCHES)
    with warnings.catch_warnings():
        # the offset bench's trim step (median step between codes) has no value for a cell without trim (one code)
        warnings.filterwarnings("ignore", "Mean of empty slice", RuntimeWarning)
        warnings.filterwarnings("ignore", "invalid value encountered in scalar divide", RuntimeWarning)
        outs = verify.merge_chunks(benches, verify.run_all(benches, spec, dut, kit, root, jobs, workers,
                                                           progress=progress, label=view))
    per, errors = {}, []
    cache = {}
    for o in outs:
        for k, v in (o.cache or {}).items():
            cache[k] = cache.get(k, 0) + v
        c = f"{o.job.corner}/{o.job.temp:g}C"
        if o.error:
            errors.append({"condition": c, "bench": o.job.bench, "error": o.error})
            continue
        r = dict(o.result)
        r.pop("draws", None), r.pop("drift_draws", None)         # keep the figures, not every draw
        per.setdefault(c, {})[o.job.bench] = r
    with ThreadPoolExecutor(workers) as ex:
        futs = {ex.submit(run_power, dut, kit, root, c, float(t)): f"{c}/{float(t):g}C" for c in corners for t in temps}
        for f, c in futs.items():
            try:
                per.setdefault(c, {})["power"] = f.result()
            except Exception as e:                              # a failed simulation fails its row, never hides
                errors.append({"condition": c, "bench": "power", "error": str(e)})
    return {"view": view, "netlist": str(netlist), "conditions": per, "errors": errors,
            "seconds": round(time.time() - t0, 1), "mc": mc, "seed": seed, "cache": cache}


# ------------------------------------------------------------------------------------------------ rows
FIGURE = {
    "tuning_ratio": lambda r: r["dc"]["tuning_ratio"],
    "power": lambda r: r["power"]["p_max"],
    "pole_at_rmax": lambda r: r["ac"]["f_c_at_rmax"],
    "thd": lambda r: r["tran"]["thd"],
    "offset_total": lambda r: r["mc"]["offset_mean_plus_3sigma"],
    "pair_mismatch_sigma": lambda r: r["mc"]["pair_mismatch_sigma"],
}


def evaluate(res: dict, area_um2: float | None) -> list[dict]:
    """One entry per spec row: values per condition, worst against the limit, margin, status (a row with a failed
    simulation or no value FAILs)."""
    rows = []
    for k, (name, row) in enumerate(SPEC["rows"].items(), start=1):
        e = {"row": name, "spec_row": k, "figure": row["figure"], "unit": row["unit"], "min_limit": row.get("min"),
             "max_limit": row.get("max")}
        if name == "area":
            vals = {"layout": area_um2} if area_um2 else {}
        else:
            vals = {}
            for c, r in res["conditions"].items():
                try:
                    vals[c] = float(FIGURE[name](r))
                except (KeyError, TypeError):
                    pass
        failed = [x for x in res["errors"] if x["bench"] == row["bench"]]
        e["values"] = vals
        e["failed_simulations"] = failed
        if not vals:
            e.update(status="FAIL", worst=None, worst_condition=None)
            rows.append(e)
            continue
        lo, hi = e["min_limit"], e["max_limit"]
        where = min(vals, key=vals.get) if lo is not None else max(vals, key=vals.get)
        worst = vals[where]
        lim = lo if lo is not None else hi
        margin = worst - lo if lo is not None else hi - worst
        e.update(worst=worst, worst_condition=where, margin=margin, margin_pct=100 * margin / abs(lim),
                 typ=vals.get("typ/27C", vals.get("layout")), min=min(vals.values()), max=max(vals.values()),
                 status="PASS" if margin >= 0 and not failed else "FAIL")
        rows.append(e)
    return rows


def figures(res: dict) -> dict:
    """Figures that are not spec rows, per condition: R range, a0..a3, C_p, THD at both ends, noise, offsets."""
    out = {}
    for c, r in res["conditions"].items():
        f = {}
        if "dc" in r:
            f.update(r_max=r["dc"]["r_max"], r_min=r["dc"]["r_min"], v0=r["dc"]["v0"], cubic=r["dc"]["a"],
                     req=r["dc"]["req"], vc=r["dc"]["vc"])
        if "ac" in r:
            f.update(c_p_at_rmax=r["ac"]["c_p_at_rmax"], phase_1MHz=r["ac"]["phase_1MHz"])
        if "tran" in r:
            f.update(thd_rmax=r["tran"]["thd_rmax"], thd_rmin=r["tran"]["thd_rmin"])
        if "noise" in r:
            f.update(noise_1k=r["noise"]["sv_1k"], noise_1M=r["noise"]["sv_1M"], noise_int=r["noise"]["v_int"])
        if "offset" in r:
            f.update(offset_nominal=r["offset"]["untrimmed_signed"], i_vdd=r["offset"]["i_q"])
        if "mc" in r:
            f.update(mc_off_mean=r["mc"]["off_mean"], mc_off_sigma=r["mc"]["off_sigma"],
                     mc_offset_3sigma=r["mc"]["offset_3sigma"], mc_dr_sigma_pct=r["mc"]["dr_sigma_pct"])
        if "power" in r:
            f.update(power=r["power"]["power"], i_sg=r["power"]["isg"], i_dd=r["power"]["idd"])
        out[c] = f
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--view", default="schematic", choices=("schematic", "extracted"))
    ap.add_argument("--netlist", default=None, help="cell netlist (default: the schematic, or build/gvcpr/pex)")
    ap.add_argument("--root", default="build/gvcpr")
    ap.add_argument("--corners", default="typ,ff,ss,fs,sf")
    ap.add_argument("--temps", default="-40,27,125")
    ap.add_argument("--mc", type=int, default=200)
    ap.add_argument("--seed", type=int, default=11)
    ap.add_argument("-j", "--jobs", type=int, default=3)
    a = ap.parse_args(argv)
    sz = load_sizing()
    root = Path(a.root).resolve() / a.view
    if a.view == "schematic":
        net = Path(a.netlist) if a.netlist else HERE / f"{S.CELL}.spice"
    else:
        cell = Path(a.netlist) if a.netlist else Path(a.root).resolve() / "layout" / "pex" / f"{S.CELL}.spice"
        net = pair_file(cell, root / f"{S.CELL}_with_pair.spice")
    res = run_view(sz, a.view, net, root, a.corners.split(","), [float(t) for t in a.temps.split(",")], a.mc,
                   a.seed, a.jobs)
    res["rows"] = evaluate(res, None)
    res["figures"] = figures(res)
    (root / "results.json").write_text(json.dumps(res, indent=1, default=float) + "\n")
    for e in res["rows"]:
        print(f"{e['row']:22s} worst {e.get('worst')!s:>24s} at {e.get('worst_condition')} {e['status']}")
    for x in res["errors"]:
        print("ERROR", x)
    print(f"{a.view}: {res['seconds']} s")


if __name__ == "__main__":
    main()
