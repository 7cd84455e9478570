"""IHP SG13G2 layout process facts: GDS layers, the design rules the generator relies on, PCell
conventions and fill targets; reached as `kit.layout` (trio_ohm.kits.get_kit("sg13g2").layout).

The kit's own tables are read where it has them: the (layer, datatype) of every layer from its layer table
(libs.tech/klayout/tech/sg13g2.lyp), the rule values the generator draws at exactly (RULE_NAMES) and the density
limits (DENSITY_RULES) from the rule table its DRC deck checks (libs.tech/klayout/tech/drc/rule_decks/
sg13g2_tech_default.json). L, R and DENSITY are built from them on first use (a missing kit is then one ToolError
line). Where the generator keeps a larger distance than a rule, the value is written here (DRAWN, the rule minimum
in the comment).
"""
from __future__ import annotations

import json
from pathlib import Path

from .sg13g2 import KIT

DBU = 0.001                     # um per database unit (kit GDS)
GRID = 0.005                    # manufacturing grid [um]

# ---- GDS layers: trio-ohm's key -> the kit's layer name in its layer table (libs.tech/klayout/tech/sg13g2.lyp,
# "<layer>.<purpose>"); the (layer, datatype) pairs are read from that table (kit_layers), not written here.
LAYER_NAMES = {
    "activ": "Activ.drawing", "activ_fill": "Activ.filler",
    "gatpoly": "GatPoly.drawing", "gatpoly_fill": "GatPoly.filler",
    "cont": "Cont.drawing",
    "nsd": "nSD.drawing", "psd": "pSD.drawing",
    "metal1": "Metal1.drawing", "metal1_fill": "Metal1.filler", "metal1_pin": "Metal1.pin", "metal1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing", "metal2_fill": "Metal2.filler", "metal2_pin": "Metal2.pin", "metal2_text": "Metal2.text",
    "via2": "Via2.drawing",
    "metal3": "Metal3.drawing", "metal3_fill": "Metal3.filler", "metal3_pin": "Metal3.pin", "metal3_text": "Metal3.text",
    "via3": "Via3.drawing",
    "metal4": "Metal4.drawing", "metal4_fill": "Metal4.filler",
    "metal5": "Metal5.drawing", "metal5_fill": "Metal5.filler",
    "topmetal1": "TopMetal1.drawing", "topmetal1_fill": "TopMetal1.filler",
    "topmetal2": "TopMetal2.drawing", "topmetal2_fill": "TopMetal2.filler",
    "nwell": "NWell.drawing", "nbulay": "nBuLay.drawing", "recog_diode": "Recog.diode",
    "tgo": "ThickGateOx.drawing",               # ThickGateOx (hv devices)
    "substrate": "Substrate.drawing",
    "text": "TEXT.drawing",
    "prboundary": "prBoundary.drawing",
    # passives and the upper via stack (the shared primitives: MIM capacitor, rppd resistor)
    "via4": "Via4.drawing", "mim": "MIM.drawing", "vmim": "Vmim.drawing", "topvia1": "TopVia1.drawing",
    "polyres": "PolyRes.drawing", "salblock": "SalBlock.drawing", "extblock": "EXTBlock.drawing",
}
# Metal fill layer per metal, bottom to top
METAL_FILL = ["metal1_fill", "metal2_fill", "metal3_fill", "metal4_fill", "metal5_fill"]
TOP_FILL = ["topmetal1_fill", "topmetal2_fill"]
# Layers whose net labels the kit LVS reads (labels(8|10|30, 25))
PIN_TEXT = {"metal1": "metal1_text", "metal2": "metal2_text", "metal3": "metal3_text"}

# ---- PCells (library SG13_dev; parameters are strings with unit suffix) ------------------------
PCELL_LIB = "SG13_dev"
PCELL = {"nmos": "nmosHV", "pmos": "pmosHV", "ptap": "ptap1", "ntap": "ntap1",
         "via": "via_stack", "isolbox": "isolbox"}
# isolbox PCell (libs.tech/klayout/python/sg13g2_pycell_lib/ihp/isolbox_code.py): l, w are its outer NWell box;
# the narrower of its two ring widths, no contact ring (the generator contacts the ring where the wiring allows)
ISOLBOX_PARAMS = {"wellwidth": "1.05u", "cont_ring": "nil"}
MODEL_TO_PCELL = {KIT.nmos.model: "nmosHV", KIT.pmos.model: "pmosHV"}


def drawn_wl(w: float, l: float, ng: int = 1) -> tuple[float, float]:
    """(W, L) [m] as drawn: the finger width W/ng and L snap to the 5 nm grid (half up).
    The LVS netlist uses these values, so a W that is not ng x 5 nm comes out rounded."""
    g = GRID * 1e-6
    wf = int(w / ng / g + 0.5 + 1e-9) * g
    return round(wf * ng, 12), round(int(l / g + 0.5 + 1e-9) * g, 12)


def pcell_params(w: float, l: float, ng: int = 1) -> dict:
    """nmosHV/pmosHV parameters from SI sizes: one instance is ONE device (m=1); the generator draws
    m units as m instances so they can be placed (interdigitated / centroid) individually."""
    wd, ld = drawn_wl(w, l, ng)
    return {"w": f"{round(wd * 1e9)}n", "l": f"{round(ld * 1e9)}n", "ng": int(ng), "m": 1}


# In nmosHV/pmosHV the Metal1 drawing boxes are the S/D contact strips, left to right S, D, S, ...
# (ng+1 strips); GatPoly extends R['gate_ext'] beyond the Activ at both gate ends.
PCELL_SD_STRIPS = "metal1"


def pycell_paths() -> list[Path]:
    kl = KIT.klayout_dir
    return [kl / "python", kl / "python" / "pycell4klayout-api" / "source" / "python"]


# ---- rules used (um) ---------------------------------------------------------------------------
# RULE_NAMES: distances the generator draws at exactly the kit's rule, read from the kit's rule table
# (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json, the values its DRC deck checks): key -> rule name.
RULE_NAMES = {
    "cnt_w": "Cnt_a",  # Cnt.a
    "cnt_s": "Cnt_b1",  # Cnt.b1, the space in large arrays (Cnt.b elsewhere)
    "cnt_act_enc": "Cnt_c",  # Cnt.c
    "cnt_poly_enc": "Cnt_d",  # Cnt.d
    "m1_cnt_enc": "M1_c1",  # M1.c1 0.05 (endcap)
    "m1_w": "M1_a",  # M1.a
    "m1_s": "M1_b",  # M1.b
    "mn_w": "Mn_a",  # Mn.a
    "mn_s": "Mn_b",  # Mn.b
    "via_w": "V1_a",  # V1.a, Vn.a
    "via_enc": "V1_c1",  # V1.c1 / Vn.c1 (endcap; drawn on all sides)
    "gate_ext": "Gat_c",  # Gat.c end cap drawn by the PCell (head starts at the gate end: Gat.d, Cnt.f)
    "via_s": "V1_b",  # V1.b / V2.b (Vn.b): via space
    "nmosi_b": "nmosi_b",  # nmosi.b: nBuLay enclosure of Activ in an isolated p-well
    "nmosi_c": "nmosi_c",  # nmosi.c: NWell to Activ in an isolated p-well
    "tgo_to_act": "TGO_b",  # TGO.b: ThickGateOx to Activ outside it (taps stay out of the rows' ThickGateOx)
    "iso_act_to_nw": "NW_d1",  # NW.d1: NWell (isolbox ring) to N+Activ in ThickGateOx
    "nrow_to_well": "NW_d1",  # substrate N+Activ to an isolbox: NW.d1 0.62; NBL.e 1.0 from nBuLay (0.4 inside)
    "nbl_c": "NBL_c",  # NBL.c: PWell between nBuLay of different nets (the pair's wells)
    "nbl_d": "NBL_d",  # NBL.d: PWell between nBuLay and NWell of different nets
    "nw_b1": "NW_b1",  # NW.b1: PWell between NWells of different nets
    "nw_e": "NW_e",  # NW.e: NWell enclosure of an NWell tie outside ThickGateOx
    "nw_f": "NW_f",  # NW.f: NWell to a substrate tie outside ThickGateOx
    "lu_max": "LU_a",  # LU.a / LU.b: any P+ Activ in NWell (N+ in PWell) this close to a tie
    "psd_enc_tap": "pSD_c1",  # pSD.c1: pSD enclosure of a substrate tie's Activ (in PWell)
}
# DRAWN: distances the generator keeps larger than a rule (the rule minimum is given in the comment), and its own
# margins; written here, the one place.
DRAWN = {
    # Cont
    "cnt_poly_to_act": 0.30,     # Cnt.e 0.14
    # Metal / vias
    "track_w": 0.30,             # routing track width (M2 tracks, M3 spines); <= 0.3 keeps Mn.e (wide) out
    "track_pitch": 0.51,         # track_w + Mn.b 0.21
    "in_track_gap": 0.60,        # extra space around the terminal (in) tracks and spine (less coupling)
    "stub_w": 0.20,              # M1 stubs from gate contacts
    "sd_stub_w": 0.40,           # M1 stubs from S/D strips other than the terminal (Metal1 density M1.j on a compact cell)
    # Poly head over the gate end to take one gate contact
    "poly_head": 0.55,           # above Activ; contact at cnt_poly_to_act (0.30 + Cnt.a 0.16 + Cnt.d 0.07 = 0.53)
    # Devices in a row
    "dev_gap": 0.70,             # Activ to Activ of neighbour devices (pSD.b 0.31 between the PCells' pSD, 0.18 around each Activ)
    "row_to_track": 0.45,        # Activ edge to first track centre (GatPoly ext. 0.18 + pads)
    "m2_pad": 0.38,              # Metal2 pad of a via stack: M2.d 0.144 um^2
    "min_track": 0.50,           # shortest Metal2 track (M2.d 0.144 um^2 at 0.3 um; holds a 0.4 um pin box)
    "m1_min_area": 0.095,        # M1.d 0.09, with the grid rounding
    # generator margins (not rules, but kept here so no geometry literal lives in the backend)
    "block_margin": 0.25,        # around a row+channels block, left of rows, right of spines
    "pin_len": 0.40,             # Metal2 pin box at a track's left end
    # ---- floorplan of rows of multi-finger pieces (layout/plan.py, klayout_backend.CellBuilder)
    "gate_to_track": 0.85,       # Activ edge (gate side) to a track centre: gate contact pad 0.51 + M1.b 0.18 + via pad 0.145
    "tap_to_track": 0.35,        # tap strip edge to a track centre: M1.b 0.18 + via pad half 0.145
    "tap_h": 0.80,               # tap strip height (Activ + Metal1), the least; min Cnt.a + 2 Cnt.c = 0.30
    "tap_h_step": 0.20,          # taller taps in these steps until the cell meets the density minimums
    "tap_h_max": 4.00,           # beyond this the fill frame grows instead
    "strap_inset": 0.05,         # Metal2 strap on a tap strip, inset from its edges (Mn.b to a track's via pad)
    "strap_via_pitch": 1.50,     # Via1 from a tap strip to its strap
    "cnt_pitch": 0.36,           # contacts along a tap strip (Cnt.a 0.16 + Cnt.b 0.18, rounded up)
    "iso_ptap_w": 0.36,          # the isolated p-well's ptap strip (Activ, Cont, Metal1)
    "island_pitch": 5.0,         # contacts on the isolbox ring every this far (LU.d: Activ tie <= 6 um beyond Cont)
    "island": 0.36,              # ring contact island: Cont + Metal1 pad (takes a Via1 with V1.c1 0.05)
    "stub_clear": 0.60,          # a ring contact island this far (centre to centre) from a stub crossing the ring: M1.b
}


# ---- fill (density rules of the kit's density.drc) ---------------------------------------------
DENSITY_RULES = {  # layer: the kit's (min, max) global density rules, read from its rule table
    "activ": ("AFil_g", "AFil_g1"),      # AFil.g / AFil.g1 (drawn + filler)
    "gatpoly": ("GFil_g", None),         # GFil.g (no maximum: 1.0)
    "metal1": ("M1_j", "M1_k"),
    "metal2": ("Mn_j", "Mn_k"), "metal3": ("Mn_j", "Mn_k"), "metal4": ("Mn_j", "Mn_k"), "metal5": ("Mn_j", "Mn_k"),
    "topmetal1": ("TM1_c", "TM1_d"), "topmetal2": ("TM2_c", "TM2_d"),
}
# MIM.g: the largest MIM device (um^2); in the kit's DRC deck (sg13g2_maximal.drc), not in its rule table
MIM_MAX_AREA_UM2 = 5625.0
DENSITY_MARGIN = 0.005           # aim this far inside every limit (density is computed exactly, same boundary as the deck)
FILL = {
    # tile (w, h), pitch (x, y), keep-away from drawn shapes of the listed layers
    # Activ filler tiles, each crossed by a GatPoly filler strip (as the kit filler does; GFil.j end cap 0.18)
    "activ": {"tile": (4.0, 4.0), "pitch": (5.4, 4.45), "small": (1.2, 1.2), "small_pitch": (1.65, 1.65), "small_away": 0.45,
              "away": {"activ": 0.45, "cont": 1.1, "gatpoly": 1.1},   # AFil.c1 0.42, AFil.c 1.1
              "nwell_band": 1.0},                      # AFil.b 0.42, AFil.c/c1, AFil.d (1 um off NWell/nBuLay edges)
    "gatpoly": {"strip_h": 3.4, "strip_h_small": 0.8, "space": 0.8, "endcap": 0.25, "away": {"activ": 1.1, "gatpoly": 0.8, "cont": 1.1, "psd": 1.1},
                "nwell_band": 1.1},                    # GFil.c/d/j, GFil.e (1.1 off NWell/nBuLay edges, as the kit filler)
    "metal": {"tile": (4.2, 4.2), "pitch": (4.7, 4.7), "away": 0.45},     # MFil.a2 <= 5 um, MFil.c 0.42
    "metal_small": {"tile": (1.6, 1.6), "pitch": (2.05, 2.05)},
    "metal_tiny": {"tile": (1.0, 1.0), "pitch": (1.45, 1.45)},
    "metal_pieces": {"min_w": 1.0, "cell": 4.5, "gap": 0.45},          # MnFil.a1 1.0, MnFil.a2 5.0, MnFil.b 0.42
    "activ_pieces": {"min_w": 1.0, "cell": 4.5, "gap": 0.45},          # AFil.a1 1.0, AFil.a 5.0, AFil.b 0.42          # third pass (MnFil.a1 1.0, MnFil.b 0.42)           # second pass in narrow gaps
    "top": {"tile": (7.0, 7.0), "pitch": (10.0, 10.0), "away": 3.0},      # TMnFil.a1 <= 10, TMnFil.b/c 3.0
    "keepout": 1.0,              # fill kept this far from the matched device rows, on keepout_layers
    "keepout_layers": ("activ", "gatpoly", "metal1", "metal2"),   # Metal3 and up may cover them (far from the gates)
    "quiet_away": 1.0,           # metal fill this far from the terminal's wiring, on its metal and the ones beside it
    "edge": 0.5,                 # fill kept this far inside the cell boundary
    "margin_step": 1.0,          # boundary growth per iteration when a density is short
}

# LEF: routing layer names of the kit's technology LEF (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef), by the
# GDS drawing layer of each metal; the cell's pins are labelled on metal1..metal3 (PIN_TEXT).
LEF_LAYERS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5",
              "topmetal1": "TopMetal1", "topmetal2": "TopMetal2"}


# ---- the kit's own tables, read once on first use ------------------------------------------------------------
LAYER_TABLE = "tech/sg13g2.lyp"                             # under the kit's klayout folder
RULE_TABLE = "tech/drc/rule_decks/sg13g2_tech_default.json"
_READ: dict = {}


def kit_layers() -> dict:
    """The kit's layer table: "<layer>.<purpose>" -> (layer, datatype)."""
    if "layers" not in _READ:
        import xml.etree.ElementTree as ET
        path = KIT.klayout_dir / LAYER_TABLE
        KIT.require(path)
        table = {}
        for p in ET.parse(path).getroot().iter("properties"):
            name, src = p.findtext("name"), p.findtext("source")
            if name and src and "/" in src:
                ln, dt = src.split("@")[0].split("/")
                table[name] = (int(ln), int(dt))
        _READ["layers"] = table
    return _READ["layers"]


def kit_rules() -> dict:
    """The kit's rule table (the values its DRC deck checks): rule name -> um or ratio."""
    if "rules" not in _READ:
        path = KIT.klayout_dir / RULE_TABLE
        KIT.require(path)
        _READ["rules"] = json.loads(path.read_text())["drc_rules"]
    return _READ["rules"]


def _layers() -> dict:
    table = kit_layers()
    missing = [n for n in LAYER_NAMES.values() if n not in table]
    if missing:
        from ..errors import ToolError
        raise ToolError(f"kit '{KIT.name}': layers {', '.join(missing)} are not in {KIT.klayout_dir / LAYER_TABLE}")
    return {key: table[name] for key, name in LAYER_NAMES.items()}


def rule(name: str) -> float:
    """One value of the kit's rule table by its name there (e.g. "Cnt_f"), as the DRC deck checks it."""
    return _rule(name)


def _rule(name: str) -> float:
    rules = kit_rules()
    if name not in rules:
        from ..errors import ToolError
        raise ToolError(f"kit '{KIT.name}': rule {name} is not in {KIT.klayout_dir / RULE_TABLE}")
    return float(rules[name])


def _rules() -> dict:
    return {**DRAWN, **{key: _rule(name) for key, name in RULE_NAMES.items()}}


def _density() -> dict:
    return {layer: (_rule(lo), _rule(hi) if hi else 1.0) for layer, (lo, hi) in DENSITY_RULES.items()}


_BUILT = {"L": _layers, "R": _rules, "DENSITY": _density}


def __getattr__(name: str):
    """L, R and DENSITY, built from the kit's tables on first use (PEP 562)."""
    if name in _BUILT:
        value = _BUILT[name]()
        globals()[name] = value
        return value
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
