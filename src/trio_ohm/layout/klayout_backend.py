"""klayout.db layout backend: draws a trio-ohm cell (or pair) from sizing.json with the kit's SG13_dev PCells.

Floorplan (bottom to top)::

    ptap ring (vss) around   [NMOS S/D channel | NMOS row | NMOS gate channel]
    NWell + ntap ring (vdd) around [switch S/D channel | switch row | switch gate channel |
                                    (PMOS S/D channel | PMOS row | PMOS gate channel) x rows]
    M3 spines at the right join the M2 tracks of a net across channels; fill frame around it all.

Every device unit is one PCell instance (ng=1, m=1). Every S/D strip and gate contact reaches its
net's M2 track through an M1 stub of the same shape for all units of a device kind, so matched
nodes (M2/M3 drains and gates, trim fingers) see the same routing parasitics per unit.
All layer numbers and rule values come from trio_ohm.kits.sg13g2_layout.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..kits import sg13g2_layout as T
from .plan import Plan, Unit, dummy_counts, make_plan

_LIB = None


def _db():
    import klayout.db as db
    return db


def load_pcells():
    """Register the kit's SG13_dev PCell library in the pip klayout module (once)."""
    global _LIB
    if _LIB is not None:
        return _LIB
    db = _db()
    lib = db.Library.library_by_name(T.PCELL_LIB)
    if lib is None:
        for p in T.pycell_paths():
            if str(p) not in sys.path:
                sys.path.insert(0, str(p))
        import io
        import contextlib
        with contextlib.redirect_stdout(io.StringIO()):
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        lib = db.Library.library_by_name(T.PCELL_LIB)
    if lib is None:
        from ..errors import ToolError
        raise ToolError(f"PCell library {T.PCELL_LIB} not found under {T.pycell_paths()[0]}")
    _LIB = lib
    return lib


def _g(v: float) -> float:
    """Snap to the manufacturing grid."""
    return round(round(v / T.GRID) * T.GRID, 4)


@dataclass
class Placed:
    unit: Unit
    x0: float          # activ left
    act: tuple         # activ box (x0,y0,x1,y1)
    s: tuple           # S strip box
    d: tuple           # D strip box
    gate: tuple        # gate poly box
    bbox: tuple


@dataclass
class Track:
    net: str
    y: float
    x0: float = 1e9
    x1: float = -1e9
    vias: list = field(default_factory=list)


class Drawer:
    def __init__(self, name: str):
        db = _db()
        load_pcells()
        self.db = db
        self.ly = db.Layout()
        self.ly.dbu = T.DBU
        self.top = self.ly.create_cell(name)
        self._li = {}
        self._pc = {}

    def li(self, key):
        if key not in self._li:
            ln, dt = T.L[key]
            self._li[key] = self.ly.layer(ln, dt)
        return self._li[key]

    def rect(self, key, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1)); y0, y1 = sorted((y0, y1))
        self.top.shapes(self.li(key)).insert(self.db.DBox(_g(x0), _g(y0), _g(x1), _g(y1)))

    def text(self, key, s, x, y):
        self.top.shapes(self.li(key)).insert(self.db.DText(s, self.db.DTrans(_g(x), _g(y))))

    def pcell(self, kind: str, params: dict):
        key = (kind, tuple(sorted(params.items())))
        if key not in self._pc:
            c = self.ly.create_cell(T.PCELL[kind], T.PCELL_LIB, params)
            self._pc[key] = (c, self._geom(c))
        return self._pc[key]

    def _geom(self, c):
        db = self.db
        d = self.ly.dbu

        def boxes(key):
            r = db.Region(c.begin_shapes_rec(self.li(key)))
            return sorted([(b.left * d, b.bottom * d, b.right * d, b.top * d) for b in (p.bbox() for p in r.each())])
        act = db.Region(c.begin_shapes_rec(self.li("activ"))).bbox()
        pins = boxes(T.PCELL_SD_PIN)
        gate = db.Region(c.begin_shapes_rec(self.li("gatpoly"))).bbox()
        bb = c.dbbox()
        return {"act": (act.left * d, act.bottom * d, act.right * d, act.top * d), "s": pins[0], "d": pins[-1],
                "gate": (gate.left * d, gate.bottom * d, gate.right * d, gate.top * d),
                "bbox": (bb.left, bb.bottom, bb.right, bb.top)}

    def place(self, cell, x, y):
        self.top.insert(self.db.DCellInstArray(cell.cell_index(), self.db.DTrans(_g(x), _g(y))))


def _mv(b, dx, dy):
    return (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)


class CellBuilder:
    def __init__(self, sizing: dict, pair: bool):
        self.sz = sizing
        self.plan: Plan = make_plan(sizing, pair)
        self.D = Drawer(self.plan.cell)
        self.tracks: list[Track] = []
        self.keepout = []        # boxes (um) kept clear of fill
        self.blocks = []

    # ---------------------------------------------------------------- devices
    def dev_cell(self, u: Unit):
        d = self.sz["devices"][u.dev]
        kind = "nmos" if d["model"] == self.kit_nmos else "pmos"
        return self.D.pcell(kind, T.pcell_params(d["w"], d["l"], int(d.get("ng", 1))))

    @property
    def kit_nmos(self):
        from ..kits.sg13g2 import KIT
        return KIT.nmos.model

    def row(self, units, y0, x0=0.0):
        """Place units left to right with Activ bottoms at y0."""
        R = T.R
        placed = []
        x = x0
        prev_right = None
        for u in units:
            c, g = self.dev_cell(u)
            ax0 = g["act"][0]
            # leave dev_gap between Activ boxes, but also keep PCell outlines (wells/TGO) apart-or-merged
            if prev_right is None:
                xa = x - g["bbox"][0]
            else:
                xa = prev_right + R["dev_gap"] - ax0
            xa = _g(xa)
            self.D.place(c, xa, y0 - g["act"][1])
            dy = y0 - g["act"][1]
            placed.append(Placed(u, xa, _mv(g["act"], xa, dy), _mv(g["s"], xa, dy), _mv(g["d"], xa, dy),
                                 _mv(g["gate"], xa, dy), _mv(g["bbox"], xa, dy)))
            prev_right = xa + g["act"][2]
        return placed

    def block(self, units, y_base, bottom_nets, top_nets):
        """A row with its S/D channel below and gate channel above. y_base = block bottom.
        Returns (placed, top_y)."""
        R = T.R
        nb, nt = len(bottom_nets), len(top_nets)
        y_row = y_base + 0.5 + R["track_w"] / 2 + (nb - 1) * R["track_pitch"] + R["row_to_track"]
        y_row = _g(y_row)
        placed = self.row(units, y_row)
        wmax = max(p.act[3] for p in placed) - y_row
        bt = {}
        for i, n in enumerate(bottom_nets):
            t = Track(n, _g(y_row - R["row_to_track"] - i * R["track_pitch"]))
            self.tracks.append(t); bt[n] = t
        tt = {}
        y_t0 = y_row + wmax + R["poly_head"] + R["row_to_track"]
        for i, n in enumerate(top_nets):
            t = Track(n, _g(y_t0 + i * R["track_pitch"]))
            self.tracks.append(t); tt[n] = t
        top_y = (y_t0 + (nt - 1) * R["track_pitch"] if nt else y_row + wmax + R["poly_head"]) + R["track_w"] / 2 + 0.5
        D = self.D
        for p in placed:
            # S/D stubs down to the S/D tracks
            for strip, net in ((p.s, p.unit.s), (p.d, p.unit.d)):
                xc = (strip[0] + strip[2]) / 2
                t = bt[net]
                D.rect("metal1", xc - R["stub_w"] / 2, t.y, xc + R["stub_w"] / 2, strip[3])
                self._via1(t, xc)
            # gate: poly head above the Activ, one contact, M1 stub up to the gate track
            gx0, gx1 = p.gate[0], p.gate[2]
            at = p.act[3]
            D.rect("gatpoly", gx0, at, gx1, at + R["poly_head"])
            xc = _g((gx0 + gx1) / 2)
            cy = at + R["cnt_poly_to_act"]
            cw = R["cnt_w"]
            D.rect("cont", xc - cw / 2, cy, xc + cw / 2, cy + cw)
            e = R["m1_cnt_enc"]
            D.rect("metal1", xc - cw / 2 - e, cy - e, xc + cw / 2 + e, cy + cw + e)
            t = tt[p.unit.g]
            D.rect("metal1", xc - R["stub_w"] / 2, cy, xc + R["stub_w"] / 2, t.y)
            self._via1(t, xc)
        # one ThickGateOx over the whole row (the PCells draw one each)
        bx0 = min(p.bbox[0] for p in placed); bx1 = max(p.bbox[2] for p in placed)
        by0 = min(p.bbox[1] for p in placed); by1 = max(p.bbox[3] for p in placed)
        D.rect("tgo", bx0, by0, bx1, max(by1, y_row + wmax + R["poly_head"] + T.R["tgo_enc"]))
        self.blocks.append({"placed": placed, "bbox": (bx0, by0, bx1, by1), "y0": y_base, "y1": top_y})
        return placed, top_y

    def _via1(self, t: Track, xc):
        R = T.R
        h = R["via_w"] / 2
        e = R["via_enc"]
        self.D.rect("via1", xc - h, t.y - h, xc + h, t.y + h)
        self.D.rect("metal1", xc - h - e, t.y - h - e, xc + h + e, t.y + h + e)
        t.x0 = min(t.x0, xc - h - e); t.x1 = max(t.x1, xc + h + e)
        t.vias.append(xc)

    # ---------------------------------------------------------------- rings
    def ring(self, box, kind: str, net: str):
        """Tap ring (Activ+Cont+M1) just outside box; kind 'ptap' (pSD, in PWell) or 'ntap'."""
        R = T.R
        D = self.D
        w = R["tap_w"]
        x0, y0, x1, y1 = box
        ox0, oy0, ox1, oy1 = x0 - w, y0 - w, x1 + w, y1 + w
        for (a, b, c, d) in ((ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)):
            D.rect("activ", a, b, c, d)
            D.rect("metal1", a, b, c, d)
        if kind == "ptap":
            e = R["psd_enc"]
            for (a, b, c, d) in ((ox0 - e, oy0 - e, ox1 + e, y0 + e), (ox0 - e, y1 - e, ox1 + e, oy1 + e),
                                 (ox0 - e, y0, x0 + e, y1), (x1 - e, y0, ox1 + e, y1)):
                D.rect("psd", a, b, c, d)
        # contacts along the ring centre line
        cw, pitch = R["cnt_w"], R["cnt_w"] + R["cnt_s"]
        m = w / 2

        def line(xa, ya, xb, yb):
            n = int(((xb - xa) + (yb - ya)) / pitch)
            for i in range(n):
                cx = xa + (xb - xa) * (i + 0.5) / n
                cy = ya + (yb - ya) * (i + 0.5) / n
                D.rect("cont", cx - cw / 2, cy - cw / 2, cx + cw / 2, cy + cw / 2)
        line(ox0 + m + 0.3, oy0 + m, ox1 - m - 0.3, oy0 + m)
        line(ox0 + m + 0.3, oy1 - m, ox1 - m - 0.3, oy1 - m)
        line(ox0 + m, oy0 + m + 0.6, ox0 + m, oy1 - m - 0.6)
        line(ox1 - m, oy0 + m + 0.6, ox1 - m, oy1 - m - 0.6)
        return (ox0, oy0, ox1, oy1)

    # ---------------------------------------------------------------- build
    def build(self):
        R = T.R
        P = self.plan
        bits = int(self.sz["trim"]["bits"])
        nets = P.cells
        ins = [n["in"] for n in nets]
        ts = [n[f"ts{i}"] for n in nets for i in range(bits)]
        tn = [n[f"tn{i}"] for n in nets for i in range(bits)]
        sub = "sg" if P.iso else "vss"
        # NMOS region
        y = 0.0
        nbot = ins + ["sg", "vss"]
        ntop = ["vc"] + ins + ["vss"]
        self.nmos_placed, ytop_n = self.block(P.nrow, y, nbot, ntop)
        nblock = len(self.blocks) - 1
        # PMOS region: switch row, then PMOS rows
        y_p = ytop_n + 2 * R["ring_gap"] + 2 * R["tap_w"] + R["nw_to_ptap"] + 2 * R["nw_enc_ntap"]
        self.sw_placed, yy = self.block(P.swrow, y_p, ts + ["vdd"], tn)
        self.p_placed = []
        for row in P.prows:
            placed, yy = self.block(row, yy, ins + ts + ["vdd"], ["sg", "vdd"])
            self.p_placed += placed
        # x extents
        xl = min(b["bbox"][0] for b in self.blocks) - 0.5
        xr = max(b["bbox"][2] for b in self.blocks) + 0.5
        # spines: nets with tracks in more than one channel
        by_net = {}
        for t in self.tracks:
            by_net.setdefault(t.net, []).append(t)
        spine_nets = [n for n in by_net if len(by_net[n]) > 1]
        self.spines = {}
        x = xr + 0.5
        for n in spine_nets:
            self.spines[n] = _g(x + R["track_w"] / 2)
            x += R["track_pitch"]
        xr2 = x + 0.5
        # inner boxes
        nbox = (xl, self.blocks[nblock]["y0"], xr2, ytop_n)
        pbox = (xl, y_p, xr2, yy)
        g = R["ring_gap"]
        self.nring = self.ring((nbox[0] - g, nbox[1] - g, nbox[2] + g, nbox[3] + g), "ptap", "vss")
        self.pring = self.ring((pbox[0] - g, pbox[1] - g, pbox[2] + g, pbox[3] + g), "ntap", "vdd")
        e = R["nw_enc_ntap"]
        self.nwell = (self.pring[0] - e, self.pring[1] - e, self.pring[2] + e, self.pring[3] + e)
        self.D.rect("nwell", *self.nwell)
        # tracks: M2 from the left end of the region to the spine (or last via)
        h = R["track_w"] / 2
        for t in self.tracks:
            x0 = min(t.x0, xl + 0.3)
            x1 = max(t.x1, self.spines.get(t.net, t.x1 - h) + h)
            in_n = t.y < ytop_n + 0.1
            if (t.net == "vss" and in_n) or (t.net == "vdd" and not in_n):
                rg = self.nring if in_n else self.pring
                xv = rg[0] + R["tap_w"] / 2
                x0 = xv - h
                self._via_only(xv, t.y)
            t.x0, t.x1 = x0, x1
            self.D.rect("metal2", x0, t.y - h, x1, t.y + h)
        for n, xs in self.spines.items():
            ys = [t.y for t in by_net[n]]
            self.D.rect("metal3", xs - h, min(ys) - h, xs + h, max(ys) + h)
            for yv in ys:
                hv = R["via_w"] / 2
                self.D.rect("via2", xs - hv, yv - hv, xs + hv, yv + hv)
        # pin labels on the M2 tracks (kit LVS reads labels(10, 25)); left end of the first track
        self.pins = {}
        for pn in P.pins:
            t = by_net[pn][0]
            px, py = _g(t.x0 + 0.2), t.y
            self.D.text(T.PIN_TEXT["metal2"], pn, px, py)
            self.D.rect("metal2_pin", t.x0, t.y - h, t.x0 + 0.4, t.y + h)
            self.pins[pn] = (px, py)
        # keep-out for fill: the matched rows (+ keep-out distance)
        k = T.FILL["keepout"]
        for b in self.blocks:
            x0, y0, x1, y1 = b["bbox"]
            if any(p.unit.matched for p in b["placed"]):
                self.keepout.append((x0 - k, y0 - k, x1 + k, y1 + k))
        self.core = (self.nring[0], self.nring[1], self.pring[2], self.nwell[3])
        self.core = (min(self.nring[0], self.nwell[0]), self.nring[1], max(self.nring[2], self.nwell[2]), self.nwell[3])

    def _via_only(self, xv, yv):
        R = T.R
        hv = R["via_w"] / 2
        self.D.rect("via1", xv - hv, yv - hv, xv + hv, yv + hv)


def draw_cell(sizing: dict, out_gds: Path, pair: bool = False, fill: bool = True) -> dict:
    """Draw the cell (or the pair) into out_gds. Returns area [um^2], bbox, pin positions, style."""
    from .fill import add_fill
    out_gds = Path(out_gds)
    b = CellBuilder(sizing, pair)
    b.build()
    bbox = b.core
    info = {}
    if fill:
        bbox, info = add_fill(b.D, b.core, b.keepout)
    x0, y0, x1, y1 = bbox
    b.D.rect("prboundary", x0, y0, x1, y1)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    b.D.ly.write(str(out_gds))
    return {"cell": b.plan.cell, "gds": str(out_gds), "area_um2": round((x1 - x0) * (y1 - y0), 2),
            "bbox_um": [round(v, 3) for v in bbox], "core_bbox_um": [round(v, 3) for v in b.core],
            "pins": b.pins, "style": b.plan.style, "dummies": dummy_counts(b.plan),
            "pmos_rows": len(b.plan.prows), "fill": info}
