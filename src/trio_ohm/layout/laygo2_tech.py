"""A laygo2 (0.6.9) technology derived for IHP SG13G2 from the kit's SG13_dev PCells and the facts in
trio_ohm.kits.sg13g2_layout. Optional: needs `pip install laygo2 gdspy` (laygo2 imports yaml and gdspy
without declaring them). The klayout.db backend does not depend on it.

What is derived:
- templates: one NativeInstanceTemplate per device of a sizing.json (PCell bbox, pins S/D/G where the
  PCell draws them), plus the via templates used by the routing grids;
- grids: a placement grid (5 nm) and two routing grids (M1 vertical / M2 horizontal, M2 / M3) on the
  generator's track pitch, with the via map;
- a layer map name -> [purpose -> (layer, datatype)] for laygo2's GDS export.
Coordinates are integers in database units (1 nm), as laygo2 expects.
"""
from __future__ import annotations

from ..kits import sg13g2_layout as T

LIB = "sg13g2_trio"

# laygo2 layer names -> trio-ohm kit layer keys (drawing / pin / label purposes)
_LAYER_NAMES = {
    "Activ": ("activ", None, None), "GatPoly": ("gatpoly", None, None), "Cont": ("cont", None, None),
    "M1": ("metal1", "metal1_pin", "metal1_text"), "Via1": ("via1", None, None),
    "M2": ("metal2", "metal2_pin", "metal2_text"), "Via2": ("via2", None, None),
    "M3": ("metal3", "metal3_pin", "metal3_text"), "NWell": ("nwell", None, None),
    "pSD": ("psd", None, None), "ThickGateOx": ("tgo", None, None), "prBoundary": ("prboundary", None, None),
}


def layermap() -> dict:
    lm = {}
    for name, (drw, pin, lab) in _LAYER_NAMES.items():
        lm[name] = {"drawing": list(T.L[drw])}
        if pin:
            lm[name]["pin"] = list(T.L[pin])
        if lab:
            lm[name]["label"] = list(T.L[lab])
    return lm


def write_layermap(path) -> str:
    """laygo2's text layer map (name purpose layer datatype), for laygo2.interface.gdspy.export."""
    from pathlib import Path
    lines = ["#layername layerpurpose stream# datatype"]
    for name, purposes in layermap().items():
        for purpose, (ln, dt) in purposes.items():
            lines.append(f"{name} {purpose} {ln} {dt}")
    lines.append(f"text drawing {T.L['text'][0]} {T.L['text'][1]}")
    Path(path).write_text("\n".join(lines) + "\n")
    return str(path)


def _nm(v_um: float) -> int:
    return int(round(v_um / T.DBU))


def device_templates(sizing: dict) -> dict:
    """Template entries {name: {libname, cellname, bbox, pins}} from the PCells of every device."""
    from .klayout_backend import Drawer
    from ..kits.sg13g2 import KIT
    D = Drawer("laygo2_probe")
    out = {}
    for key, d in sizing["devices"].items():
        kind = "nmos" if d["model"] == KIT.nmos.model else "pmos"
        cell, g = D.pcell(kind, T.pcell_params(d["w"], d["l"], int(d.get("ng", 1))))
        pins = {}
        for i, b in enumerate(g["strips"]):
            nm = ("S" if i % 2 == 0 else "D") + (str(i // 2) if len(g["strips"]) > 2 else "")
            pins[nm] = {"xy": [[_nm(b[0]), _nm(b[1])], [_nm(b[2]), _nm(b[3])]], "layer": ["M1", "drawing"],
                        "netname": nm}
        gb = g["gate"]
        pins["G"] = {"xy": [[_nm(gb[0]), _nm(gb[1])], [_nm(gb[2]), _nm(gb[3])]], "layer": ["GatPoly", "drawing"],
                     "netname": "G"}
        bb = g["bbox"]
        out[f"{key}_unit"] = {"libname": T.PCELL_LIB, "cellname": cell.name,
                              "bbox": [[_nm(bb[0]), _nm(bb[1])], [_nm(bb[2]), _nm(bb[3])]], "pins": pins,
                              "pcell": T.PCELL[kind], "params": T.pcell_params(d["w"], d["l"], int(d.get("ng", 1)))}
    for v in ("via1_M1M2", "via2_M2M3"):
        out[v] = {"libname": LIB, "cellname": v, "bbox": [[0, 0], [0, 0]], "pins": {}}
    return out


def grids() -> dict:
    R = T.R
    pitch = _nm(R["track_pitch"])
    w = _nm(R["track_w"])
    stub = _nm(R["stub_w"])
    ext = _nm(R["via_w"] / 2 + R["via_enc"])
    v_pitch = _nm(R["via_w"] + 2 * R["via_enc"] + R["m1_s"] + 0.03)   # M1 stubs with via pads, side by side

    def rgrid(vl, hl, vw, via):
        return {"type": "routing", "primary_grid": "horizontal",
                "vertical": {"scope": [0, v_pitch], "elements": [0], "width": [vw], "extension": [ext],
                             "extension0": [ext], "layer": [[vl, "drawing"]], "pin_layer": [[vl, "pin"]],
                             "xcolor": [None]},
                "horizontal": {"scope": [0, pitch], "elements": [0], "width": [w], "extension": [ext],
                               "extension0": [ext], "layer": [[hl, "drawing"]], "pin_layer": [[hl, "pin"]],
                               "ycolor": [None]},
                "via": {"map": [[via]]}}
    g5 = _nm(T.GRID)
    return {LIB: {
        "placement_basic": {"type": "placement", "vertical": {"scope": [0, g5], "elements": [0]},
                            "horizontal": {"scope": [0, g5], "elements": [0]}},
        "routing_12": rgrid("M1", "M2", stub, "via1_M1M2"),
        "routing_23": rgrid("M3", "M2", w, "via2_M2M3"),
    }}


def tech_params(sizing: dict) -> dict:
    return {"templates": {LIB: device_templates(sizing)}, "grids": grids(), "layermap": layermap(),
            "dbu_um": T.DBU}


def technology(sizing: dict):
    """A laygo2 BaseTechnology with the derived templates and grids."""
    import laygo2
    from laygo2.object.technology import BaseTechnology

    class SG13G2Trio(BaseTechnology):
        def load_tech_templates(self, libname=None):
            ln = libname or LIB
            tlib = laygo2.object.database.TemplateLibrary(name=ln)
            for name, t in self.tech_params["templates"][ln].items():
                pins = {pn: laygo2.object.Pin(xy=p["xy"], layer=p["layer"], netname=p["netname"])
                        for pn, p in t["pins"].items()}
                tmpl = laygo2.object.NativeInstanceTemplate(libname=t["libname"], cellname=t["cellname"],
                                                           bbox=t["bbox"], pins=pins or None)
                tmpl.name = name            # looked up by the trio-ohm device name (m2_unit, ...)
                tlib.append(tmpl)
            self.tech_templates = tlib
            return tlib

    return SG13G2Trio(tech_params(sizing), libname=LIB)


def export_gds(design, tech, path, top: str | None = None) -> str:
    """Write a laygo2 Design to GDS through klayout.db, in 1 nm units, with the instances of device
    templates re-created as the kit's SG13_dev PCell variants (laygo2 0.6.9's own gdspy export writes
    integer coordinates as um and leaves the PCell cells undefined)."""
    import klayout.db as kdb
    from .klayout_backend import load_pcells
    load_pcells()
    ly = kdb.Layout()
    ly.dbu = T.DBU
    cell = ly.create_cell(top or design.name)
    lm = layermap()
    tparams = tech.tech_params["templates"][LIB]
    for r in design.rects.values():
        name, purpose = str(r.layer[0]), str(r.layer[1])
        ln, dt = lm[name][purpose]
        (x0, y0), (x1, y1) = sorted(map(tuple, r.xy.tolist()))
        cell.shapes(ly.layer(ln, dt)).insert(kdb.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)),
                                                   int(max(y0, y1))))
    cache = {}
    for inst in design.instances.values():
        key = next((k for k, t in tparams.items() if t["cellname"] == inst.cellname and "pcell" in t), None)
        if key is None:
            continue        # via templates: vias are drawn by the klayout backend, not here
        t = tparams[key]
        if key not in cache:
            cache[key] = ly.create_cell(t["pcell"], T.PCELL_LIB, t["params"])
        x, y = (int(v) for v in inst.xy)
        cell.insert(kdb.CellInstArray(cache[key].cell_index(), kdb.Trans(x, y)))
    ly.write(str(path))
    return str(path)
