"""The GVCPR on the shared flow: its build as the registry calls it (trio-ohm build gvcpr -o DIR): the cell signed
off since round 3, rails.CELL (build.py). Its sizing, benches and sign-off stay its own scripts."""
from __future__ import annotations

import json
from pathlib import Path

from ...block import Built
from ...files import write_atomic


def build(kit, variant: str, out: Path, options: dict, progress) -> Built:
    """Layout, fill, the kit's full DRC and LVS, Magic extraction (build.py); it reads no build option (the CLI
    refuses one given: BLOCK.build_options is empty)."""
    from .build import build as build_gvcpr
    rec = build_gvcpr(out, progress=progress)
    build_json = Path(out) / "build.json"
    write_atomic(build_json, json.dumps(dict(json.loads(build_json.read_text()), variant=variant), indent=1) + "\n")
    line = (f"wrote {out}: {rec['cell']} {rec['area_um2']:.0f} um^2, DRC {rec['drc']['count']} items, "
            f"LVS {'match' if rec['lvs']['match'] else 'MISMATCH'}, extracted {rec['extraction']['netlist']}")
    return Built(rec, [line], clean=rec["drc"]["count"] == 0 and rec["lvs"]["match"])
