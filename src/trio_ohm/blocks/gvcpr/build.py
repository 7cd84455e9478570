"""Build the GVCPR cell (rails.py, RL.CELL): layout (layout.py) with fill, the kit's full DRC deck and LVS (trio_ohm.checks),
a PNG, and Magic extraction (trio_ohm.extract) into <out>/pex/<cell>.spice; <out>/build.json.

    .venv/bin/python -m trio_ohm.blocks.gvcpr.build -o build/gvcpr/layout
"""
from __future__ import annotations

import argparse
import json
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ... import extract
from ...checks import run_drc, run_lvs
from . import layout as L
from . import rails as RL


def build(out: Path, progress=print, pex: bool = True) -> dict:
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{RL.CELL}.gds"
    t0 = time.time()
    info = L.draw(gds)
    ref = out / f"{RL.CELL}_lvs.spice"
    ref.write_text(L.lvs_reference())
    progress(f"gvcpr: drawn, {info['area_um2']:.0f} um^2 ({time.time() - t0:.1f} s); kit DRC (full deck) and LVS")
    with ThreadPoolExecutor(2) as ex:
        fd = ex.submit(run_drc, gds, RL.CELL, out / "drc")
        fl = ex.submit(run_lvs, gds, ref, RL.CELL, out / "lvs")
        drc, lvs = fd.result(), fl.result()
    progress(f"gvcpr: DRC {drc['count']} items {drc['items_by_rule'] or ''}, LVS {'match' if lvs['match'] else 'MISMATCH'}")
    from ...layout.render import render_png
    png = render_png(gds, out / f"{RL.CELL}.png", width=1600, height=1400)
    rec = {"cell": RL.CELL, "area_um2": info["area_um2"], "bbox_um": info["bbox_um"], "core_um": info["core_um"],
           "fill_density": info["fill"].get("density"), "matched_row": info["matched_row"],
           "drc": {k: drc[k] for k in ("count", "items_by_rule", "seconds")},
           "lvs": {"match": lvs["match"], "seconds": lvs["seconds"]}, "png": str(png) if png else None,
           "gate_area_um2": RL.gate_area()}
    if pex:
        t1 = time.time()
        x = extract.extract(gds, RL.CELL, RL.PINS, out / "pex", merge=True, fill="metal")
        shutil.copyfile(x["netlist"], out / "pex" / f"{RL.CELL}.spice")
        progress(f"gvcpr: extracted {x['capacitors']} C ({x['c_total'] * 1e15:.0f} fF in all, {time.time() - t1:.0f} s)")
        rec["extraction"] = dict(x)
    rec["seconds"] = round(time.time() - t0, 1)
    (out / "build.json").write_text(json.dumps(rec, indent=1, default=str) + "\n")
    return rec


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-o", "--out", default="build/gvcpr/layout")
    ap.add_argument("--no-pex", action="store_true")
    a = ap.parse_args(argv)
    rec = build(Path(a.out), pex=not a.no_pex)
    raise SystemExit(0 if rec["drc"]["count"] == 0 and rec["lvs"]["match"] else 1)


if __name__ == "__main__":
    main()
