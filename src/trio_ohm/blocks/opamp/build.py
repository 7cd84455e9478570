"""Build the op-amp: layout (layout.py) with fill, the kit's full DRC and LVS (trio_ohm.checks), a PNG, and Magic
extraction (trio_ohm.extract) into <out>/pex/opamp_pex.spice with the schematic's pins. Writes <out>/build.json.

    .venv/bin/python -m trio_ohm.blocks.opamp.build -o build/opamp      (or: trio-ohm build opamp -o build/opamp)

Nothing it writes is committed (GDS, DRC/LVS databases, extraction output are rebuilt).
"""
from __future__ import annotations

import argparse
import json
import re
import time
from pathlib import Path

from ... import extract
from ...checks import run_drc, run_lvs
from . import layout as L
from .variants import get as get_variant

PEX_MODELS = extract.ALLOWED_MODELS | {"cap_cmim", "rppd"}


def extract_opamp(gds: Path, run_dir: Path, resistance: bool = False, variant: str | None = None) -> dict:
    """Magic extraction (kit tech; C to substrate and coupling, R with resistance=True) of the filled GDS with the
    fill as floating metal (reduced exactly, extract.reduce_floating), the isolbox added as drawn (Magic extracts
    no well junction; extract.add_wells, as the VCR cells), ports in the schematic's order."""
    v = get_variant(variant)
    run_dir.mkdir(parents=True, exist_ok=True)
    src = extract.fill_as_metal(Path(gds), run_dir / f"{v.cell}_fill_as_metal.gds")
    raw = extract.run_magic(src, v.cell, run_dir, resistance=resistance, merge=True)
    text, red = extract.postprocess(internal_labels(raw.read_text(), variant), v.cell, L.PINS)
    bad = extract.device_models(text) - PEX_MODELS
    if bad:
        raise RuntimeError(f"extracted netlist has devices outside the kit models used: {sorted(bad)}")
    text = add_isolbox(text, variant)
    raw.write_text(text)
    return {"netlist": str(raw), **extract.parasitics(text), "floating_nets_removed": red["removed"],
            "resistance": resistance}


def internal_labels(text: str, variant: str | None = None) -> str:
    """layout.py names every spine net with a Metal3 label (so that LVS and the extracted view say o1, xl, fbl ...
    instead of Magic's position names); Magic makes each label a port. The schematic's internal nets are taken
    out of the subckt header again (they stay named inside); a label that is not a schematic net stays a port and
    fails the port check."""
    v = get_variant(variant)
    nets = {n for d in L.read_netlist(v.netlist_path).values() for n in d["nets"]} - set(L.PINS)
    m = re.search(rf"^\.subckt\s+{v.cell}\b([^\n]*(?:\n\+[^\n]*)*)", text, flags=re.M)
    if not m:
        return text
    keep = [p for p in m.group(1).replace("\n+", " ").split() if p not in nets]
    return text[:m.start()] + f".subckt {v.cell} {' '.join(keep)}" + text[m.end():]


def add_isolbox(text: str, variant: str | None = None) -> str:
    """The N pair's isolbox as the kit device on the extracted well net. Magic merges the isolated p-well, its
    NWell ring and the nBuLay into one net (the tail tn, which it names by position) and extracts no junction
    (extract.add_wells says why); the net is the bulk of the only NMOS whose bulk is not vss."""
    iso = L.read_netlist(get_variant(variant).netlist_path)["ISO"]
    wells = set()
    for ln in text.splitlines():
        w = ln.split()
        if ln[:1] in "Xx" and "sg13_hv_nmos" in w:
            nets = [x for x in w[1:] if "=" not in x][:-1]
            if nets[3].split(".")[0] != "vss":     # with R extracted, terminals are sub-nodes (tn.t4 ...)
                wells.add(nets[3].split(".")[0])
    if len(wells) != 1:
        raise RuntimeError(f"expected one isolated p-well net, found {sorted(wells)}")
    net = wells.pop()
    line = (f"XISO {net} {net} vss isolbox l={iso['p']['l']:g}u w={iso['p']['w']:g}u"
            f"\n* trio-ohm: isolbox of the N pair added on the extracted tn ({net}), as drawn")
    i = text.rfind(".ends")
    return text[:i] + line + "\n" + text[i:]


def build(out: Path, resistance: bool = False, progress=print, variant: str | None = None) -> dict:
    v = get_variant(variant)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{v.cell}.gds"
    t0 = time.time()
    info = L.draw(gds, variant=variant)
    ref = out / f"{v.cell}_lvs.spice"
    ref.write_text(L.lvs_reference(v.netlist_path, v.cell))
    progress(f"{v.cell}: drawn, {info['area_um2']:.0f} um^2 ({time.time() - t0:.1f} s); kit DRC (full deck) and LVS")
    drc = run_drc(gds, v.cell, out / "drc")
    lvs = run_lvs(gds, ref, v.cell, out / "lvs")
    progress(f"{v.cell}: DRC {drc['count']} items, LVS {'match' if lvs['match'] else 'MISMATCH'}; extracting")
    from ...layout.render import render_png
    png = render_png(gds, out / f"{v.cell}.png", width=1600, height=1150)
    t1 = time.time()
    pex = extract_opamp(gds, out / "pex", resistance=resistance, variant=variant)
    progress(f"{v.cell}: extracted {pex['capacitors']} C, {pex['resistors']} R ({time.time() - t1:.0f} s)")
    rec = {"cell": v.cell, "area_um2": info["area_um2"], "bbox_um": info["bbox_um"], "isolbox_um": info["isolbox_um"],
           "fill_density": info["fill"].get("density"), "drc": {k: drc[k] for k in ("count", "items_by_rule", "seconds")},
           "lvs": {"match": lvs["match"], "seconds": lvs["seconds"]}, "png": str(png) if png else None,
           "extraction": pex}
    (out / "build.json").write_text(json.dumps(rec, indent=1) + "\n")
    return rec


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-o", "--out", default="build/opamp")
    ap.add_argument("--rc", action="store_true", help="extract R too (Magic extresist)")
    ap.add_argument("--variant", default="opamp", help="op-amp variant (variants.py): opamp, opamp-ln")
    a = ap.parse_args(argv)
    rec = build(Path(a.out), resistance=a.rc, variant=a.variant)
    ok = rec["drc"]["count"] == 0 and rec["lvs"]["match"]
    raise SystemExit(0 if ok else 1)


if __name__ == "__main__":
    main()
