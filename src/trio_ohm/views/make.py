"""trio-ohm views DIR: every view of a verified build, written into DIR/views/ and DIR/datasheet/."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

from ..errors import UsageError
from ..kits import get_kit
from ..sizing import load_spec
from .cace import write_cace
from .datasheet import build_datasheet
from .lef import lef_from_gds
from .symbol import write_symbol
from .verilog_a import compile_osdi, fit_model, write_verilog_a


def make_views(build: Path, progress=print) -> dict:
    build = Path(build).resolve()
    if not (build / "build.json").exists():
        raise UsageError(f"{build} is not a trio-ohm build folder (no build.json); run trio-ohm build first")
    info = json.loads((build / "build.json").read_text())
    data = json.loads((build / "sizing.json").read_text())
    kit = get_kit(info["kit"])
    out = build / "views"
    out.mkdir(exist_ok=True)
    cell, pair = info["cell"], info["pair_cell"]
    views = info["views"]
    source = "extracted" if "extracted" in views else "schematic"
    cell_nl = build / views[source]["cell_netlist"]
    # the symbol points at the schematic netlist, copied beside it
    for view_name, key in (("schematic", "cell_netlist"), ("schematic", "pair_netlist")):
        shutil.copyfile(build / views[view_name][key], out / Path(views[view_name][key]).name)
    made = {"symbol": str(write_symbol(data, info["pins"]["cell"], cell, f"{cell}.spice", out, n_analog=5)),
            "pair_symbol": str(write_symbol(data, info["pins"]["pair"], pair, f"{pair}.spice", out, n_analog=6))}
    progress(f"views: symbols {cell}.sym, {pair}.sym")
    fit = fit_model(kit, data, cell_nl, build / "views_work", source)
    va = write_verilog_a(fit, out)
    made["verilog_a"] = str(va)
    made["osdi"] = str(compile_osdi(va))
    progress(f"views: Verilog-A fitted from the {source} netlist, compiled by OpenVAF")
    layout = info.get("layout") or {}
    gds = build / layout["gds"] if layout.get("gds") else None
    if gds and gds.exists():
        made["lef"] = lef_from_gds(gds, cell, info["pins"]["cell"], out / f"{cell}.lef")["lef"]
        progress(f"views: LEF {cell}.lef")
    else:
        progress("views: no layout in this build, so no LEF")
    cace = out / "cace"
    write_symbol(data, info["pins"]["cell"], cell, f"{cell}.spice", cace / "templates", n_analog=5)
    made["cace"] = str(write_cace(data, load_spec(), info["pins"]["cell"], cace))
    progress("views: CACE datasheet")
    made["datasheet"] = build_datasheet(build)
    progress(f"views: datasheet {made['datasheet']['markdown']}")
    shutil.rmtree(build / "views_work", ignore_errors=True)
    return made
