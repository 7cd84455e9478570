"""The op-amp on the shared flow: its build as the registry calls it (trio-ohm build opamp -o DIR), with the
build.json keys the shared verify runner and sign-off read (variant, kit, views, layout.blocks). Its sizing stays
its own script (size.py)."""
from __future__ import annotations

from pathlib import Path

from ...block import Built


def build(kit, variant: str, out: Path, options: dict, progress) -> Built:
    """Layout, fill, the kit's full DRC and LVS, Magic extraction (build.py); it reads no build option (the CLI
    refuses one given: BLOCK.build_options is empty)."""
    from .build import build as build_opamp
    rec = build_opamp(out, progress=progress, variant=variant)
    rec = record_shared(Path(out), variant, kit.name)
    line = (f"wrote {out}: {rec['cell']} {rec['area_um2']:.0f} um^2, DRC {rec['drc']['count']} items, "
            f"LVS {'match' if rec['lvs']['match'] else 'MISMATCH'}, extracted {rec['extraction']['netlist']}")
    return Built(rec, [line], clean=rec["drc"]["count"] == 0 and rec["lvs"]["match"])


def record_shared(out: Path, variant: str, kit_name: str) -> dict:
    """build.py's record with what the shared flow reads: `variant` (trio_ohm.blocks.of_build finds the block type by
    it), `kit`, `views` (the schematic's and the extracted netlist, relative to the build: the verify runner's
    views), `layout.blocks` (DRC, LVS, area of the drawn cell: the sign-off's layout and the area row) and the files
    the sign-off copies into the committed block (sizing.json, netlist/opamp.spice, layout/opamp/opamp_lvs.spice)."""
    import json
    import shutil
    from ...files import write_atomic
    from . import layout as L
    from .variants import get
    v = get(variant)
    c = v.cell
    rec = json.loads((out / "build.json").read_text())
    (out / "netlist").mkdir(exist_ok=True)
    shutil.copy2(v.netlist_path, out / "netlist" / f"{c}.spice")
    shutil.copy2(v.sizing_path, out / "sizing.json")
    (out / "layout" / c).mkdir(parents=True, exist_ok=True)
    shutil.copy2(out / f"{c}_lvs.spice", out / "layout" / c / f"{c}_lvs.spice")
    pex = Path(rec["extraction"]["netlist"])
    cell = {"cell": c, "area_um2": rec["area_um2"], "drc": rec["drc"], "lvs": rec["lvs"],
            "gds": f"{c}.gds", "lvs_netlist": f"layout/{c}/{c}_lvs.spice"}
    rec.update(variant=variant, kit=kit_name, pins=list(L.PINS),
               views={"schematic": {"cell_netlist": f"netlist/{c}.spice"},
                      "extracted": {"cell_netlist": f"pex/{pex.name}"}},
               layout={"blocks": [cell], "clean": rec["drc"]["count"] == 0 and bool(rec["lvs"]["match"])})
    write_atomic(out / "build.json", json.dumps(rec, indent=1) + "\n")
    return rec
