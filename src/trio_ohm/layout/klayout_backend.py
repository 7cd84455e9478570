"""klayout.db layout backend: draws a trio-ohm cell (or pair) from sizing.json with the kit's SG13_dev PCells.

Floorplan (bottom to top)::

    ptap ring (vss) around  sub: [MNR row] [dummy | M2/M3 interdigitated | dummy]
                            iso: [M2 group in its isolated p-well (ptap ring sg, NWell/ntap ring vdd, nBuLay)]
                                 [dummy | M3 | dummy | MNR]   (its S/D channel over the iso rings' outer part)
    NWell + ntap ring (vdd) around  [M1 row (dummies at the ends) + trim DAC rows + switch rows],
                            rows in pairs sharing one gate channel; ntap tie strips only where LU.a needs them
    M3 spines at the right join the M2 tracks of a net across channels (the terminal spine first).

Each row is a channel of M2 tracks below (S/D) and above (gates) the devices. The trim DAC is a stream of
multi-finger PCells (same L, orientation): every bit's 2**i units folded into fingers of up to
trio_ohm.dac.FINGER_W_MAX (shared diffusion), filled into rows (bits B-1..0 nearest M1, each bit's switch
beside it, then MR). Every S/D strip and gate
contact reaches its net's M2 track through an M1 stub (S/D stubs wide for Metal1 density, the terminal's narrow). The terminal (in) tracks run only
from their first via to the spine, with in_track_gap more space on both sides (low C on in).
All layer numbers and rule values come from trio_ohm.kits.sg13g2_layout.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..kits import sg13g2_layout as T
from .plan import Plan, Unit, make_plan, nmos_rows, unit_wl_ng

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
        import contextlib
        import fcntl
        import io
        import tempfile
        # the kit's pycell loader writes fixed-name files in /tmp: serialize concurrent imports
        with open(Path(tempfile.gettempdir()) / "trio_ohm_pycell.lock", "w") as lk:
            fcntl.flock(lk, fcntl.LOCK_EX)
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
    strips: list       # S/D strip boxes, left to right (even index = S, odd = D)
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
        strips = boxes(T.PCELL_SD_STRIPS)       # S/D contact strips left to right: S, D, S, D ...
        gate = db.Region(c.begin_shapes_rec(self.li("gatpoly"))).bbox()
        bb = c.dbbox()
        return {"act": (act.left * d, act.bottom * d, act.right * d, act.top * d), "strips": strips,
                "gate": (gate.left * d, gate.bottom * d, gate.right * d, gate.top * d),
                "bbox": (bb.left, bb.bottom, bb.right, bb.top)}

    def place(self, cell, x, y):
        self.top.insert(self.db.DCellInstArray(cell.cell_index(), self.db.DTrans(_g(x), _g(y))))


def _is_in(n: str) -> bool:
    return n in ("in", "ina", "inb")


def _offsets(nets) -> list:
    """Track offsets in a channel: track_pitch apart, in_track_gap more on both sides of a terminal (in) track."""
    R = T.R
    out = [0.0]
    for a, b in zip(nets[:-1], nets[1:]):
        out.append(out[-1] + R["track_pitch"] + (R["in_track_gap"] if _is_in(a) or _is_in(b) else 0.0))
    return out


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
        return self.D.pcell(kind, T.pcell_params(*unit_wl_ng(u, d)))

    @property
    def kit_nmos(self):
        from ..kits.sg13g2 import KIT
        return KIT.nmos.model

    def row(self, units, y0, x0=0.0, split=None, split_gap=0.0):
        """Place units left to right with Activ bottoms at y0."""
        R = T.R
        placed = []
        x = x0
        prev_right = None
        for k, u in enumerate(units):
            c, g = self.dev_cell(u)
            ax0 = g["act"][0]
            # leave dev_gap between Activ boxes, but also keep PCell outlines (wells/TGO) apart-or-merged
            if prev_right is None:
                xa = x - g["bbox"][0]
            else:
                xa = prev_right + (split_gap if k == split else R["dev_gap"]) - ax0
            xa = _g(xa)
            self.D.place(c, xa, y0 - g["act"][1])
            dy = y0 - g["act"][1]
            placed.append(Placed(u, xa, _mv(g["act"], xa, dy), [_mv(b, xa, dy) for b in g["strips"]],
                                 _mv(g["gate"], xa, dy), _mv(g["bbox"], xa, dy)))
            prev_right = xa + g["act"][2]
        return placed

    def block(self, units, y_base, bottom_nets, top_nets, x0=0.0, split=None, split_gap=0.0,
              flip_units=None, flip_nets=None, flip_gates=None):
        """A row with its S/D channel below and its gate channel above; y_base = block bottom.
        With flip_units, a second row sits above the gate channel with its gate heads facing down
        (it shares the gate channel: its own gate tracks flip_gates above the first row's, so stubs from
        below and from above never meet) and its own S/D channel above it. Returns (placed, top_y)."""
        R = T.R
        nb, nt = len(bottom_nets), len(top_nets)
        ob, ot = _offsets(bottom_nets), _offsets(top_nets)
        y_row = y_base + R["block_margin"] + R["track_w"] / 2 + (ob[-1] if nb else 0.0) + R["row_to_track"]
        y_row = _g(y_row)
        placed = self.row(units, y_row, x0, split, split_gap)
        wmax = max(p.act[3] for p in placed) - y_row
        bt = {}
        for i, n in enumerate(bottom_nets):
            t = Track(n, _g(y_row - R["row_to_track"] - ob[i]))
            self.tracks.append(t); bt[n] = t
        tt = {}
        y_t0 = y_row + wmax + R["poly_head"] + R["row_to_track"]
        for i, n in enumerate(top_nets):
            t = Track(n, _g(y_t0 + ot[i]))
            self.tracks.append(t); tt[n] = t
        y_tl = y_t0 + ot[-1] if nt else y_row + wmax + R["poly_head"]
        top_y = y_tl + R["track_w"] / 2 + R["block_margin"]
        self._wire_row(placed, bt, tt, up=True)
        self._tgo_and_record(placed, y_row, wmax, True, y_base, top_y)
        if flip_units:
            gt2 = {}
            og = _offsets(list(top_nets[-1:]) + list(flip_gates))
            for i, n in enumerate(flip_gates):
                t = Track(n, _g(y_tl + og[i + 1]))
                self.tracks.append(t); gt2[n] = t
            y_tl += og[-1]
            y_row2 = _g(y_tl + R["row_to_track"] + R["poly_head"])
            placed2 = self.row(flip_units, y_row2, x0)
            wmax2 = max(p.act[3] for p in placed2) - y_row2
            st = {}
            y_s0 = y_row2 + wmax2 + R["row_to_track"]
            of = _offsets(flip_nets)
            for i, n in enumerate(flip_nets):
                t = Track(n, _g(y_s0 + of[i]))
                self.tracks.append(t); st[n] = t
            top2 = y_s0 + of[-1] + R["track_w"] / 2 + R["block_margin"]
            self._wire_row(placed2, st, gt2, up=False)
            self._tgo_and_record(placed2, y_row2, wmax2, False, top_y - R["block_margin"], top2)
            placed = placed + placed2
            top_y = top2
        return placed, top_y

    def _wire_row(self, placed, sd_tracks, gate_tracks, up: bool):
        """S/D stubs to the S/D channel (below when up, above otherwise); gate head + contact on the
        other side of the Activ and an M1 stub to the gate channel."""
        R = T.R
        D = self.D
        for p in placed:
            for k, strip in enumerate(p.strips):
                net = p.unit.s if k % 2 == 0 else p.unit.d
                xc = (strip[0] + strip[2]) / 2
                t = sd_tracks[net]
                sw = R["stub_w"] if _is_in(net) else R["sd_stub_w"]     # the terminal's stubs narrow: low C on in
                D.rect("metal1", xc - sw / 2, t.y, xc + sw / 2, strip[3] if up else strip[1])
                self._via1(t, xc)
            gx0, gx1 = p.gate[0], p.gate[2]
            xc = _g((gx0 + gx1) / 2)
            cw = R["cnt_w"]
            e = R["m1_cnt_enc"]
            if up:   # head above the gate ends (bridges the fingers when ng > 1)
                at = p.act[3]
                D.rect("gatpoly", gx0, p.gate[3], gx1, at + R["poly_head"])
                cy = at + R["cnt_poly_to_act"]
            else:    # head below the Activ
                ab = p.act[1]
                D.rect("gatpoly", gx0, ab - R["poly_head"], gx1, p.gate[1])
                cy = ab - R["cnt_poly_to_act"] - cw
            D.rect("cont", xc - cw / 2, cy, xc + cw / 2, cy + cw)
            D.rect("metal1", xc - cw / 2 - e, cy - e, xc + cw / 2 + e, cy + cw + e)
            t = gate_tracks[p.unit.g]
            D.rect("metal1", xc - R["stub_w"] / 2, cy, xc + R["stub_w"] / 2, t.y)
            self._via1(t, xc)

    def _tgo_and_record(self, placed, y_row, wmax, up, y0, y1):
        """One ThickGateOx over the whole row incl. the gate heads (the PCells draw one each)."""
        R = T.R
        bx0 = min(p.bbox[0] for p in placed); bx1 = max(p.bbox[2] for p in placed)
        by0 = min(p.bbox[1] for p in placed); by1 = max(p.bbox[3] for p in placed)
        if up:
            by1 = max(by1, y_row + wmax + R["poly_head"] + R["tgo_enc"])
        else:
            by0 = min(by0, y_row - R["poly_head"] - R["tgo_enc"])
        self.D.rect("tgo", bx0, by0, bx1, by1)
        self.blocks.append({"placed": placed, "bbox": (bx0, by0, bx1, by1), "y0": y0, "y1": y1})

    def _via1(self, t: Track, xc):
        R = T.R
        h = R["via_w"] / 2
        e = R["via_enc"]
        self.D.rect("via1", xc - h, t.y - h, xc + h, t.y + h)
        self.D.rect("metal1", xc - h - e, t.y - h - e, xc + h + e, t.y + h + e)
        t.x0 = min(t.x0, xc - h - e); t.x1 = max(t.x1, xc + h + e)
        t.vias.append(xc)

    # ---------------------------------------------------------------- rings
    def ring(self, box, kind: str, net: str, w: float | None = None):
        """Tap ring (Activ+Cont+M1) just outside box; kind 'ptap' (pSD, in PWell) or 'ntap'."""
        R = T.R
        D = self.D
        w = R["tap_w"] if w is None else w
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
                cx = _g(xa + (xb - xa) * (i + 0.5) / n)
                cy = _g(ya + (yb - ya) * (i + 0.5) / n)
                D.rect("cont", cx - cw / 2, cy - cw / 2, cx + cw / 2, cy + cw / 2)
        ci = R["ring_cnt_inset"]
        line(ox0 + m + ci, oy0 + m, ox1 - m - ci, oy0 + m)
        line(ox0 + m + ci, oy1 - m, ox1 - m - ci, oy1 - m)
        line(ox0 + m, oy0 + m + 2 * ci, ox0 + m, oy1 - m - 2 * ci)
        line(ox1 - m, oy0 + m + 2 * ci, ox1 - m, oy1 - m - 2 * ci)
        return (ox0, oy0, ox1, oy1)

    # ---------------------------------------------------------------- build
    def _order(self, nets):
        """Channel order: the matched node (in) nearest the row, then DAC, trim, supplies."""
        def key(n):
            for i, p in enumerate(("in", "gt", "ts", "tn", "vc", "sg", "nr", "vdd", "vss")):
                if n.startswith(p):
                    return (i, n)
            return (99, n)
        out = sorted(set(nets), key=key)
        if "ina" in out and "inb" in out and len(out) > 2:   # pair: the other nets between the two terminals
            out.remove("inb")
            out.append("inb")
        return out

    def _nets(self, units):
        bot = self._order([u.s for u in units] + [u.d for u in units])
        top = self._order([u.g for u in units])
        return bot, top

    def build(self):
        R = T.R
        P = self.plan
        # NMOS region
        y = 0.0
        nrows = nmos_rows(P)
        if P.iso:
            # bottom: M2 group (dummy, M2 units, dummy) in an isolated p-well: ptap ring (sg) inside an NWell
            # ring (ntap, vdd) over nBuLay; above it the M3 group (dummies at both ends) and MNR in the substrate
            ws = self._iso_width()
            g1 = nrows[0]
            bot, top = self._nets(g1)
            bot = self._order(bot + ["vdd"])
            ring_nets = [n for n in ("sg", "vdd") if n in bot]    # lowest: the tracks over the iso rings are theirs
            bot = [n for n in bot if n not in ring_nets] + ring_nets
            pl1, ytop_n = self.block(g1, ws, bot, top, x0=ws)
            self._iso_rings(self.blocks[-1], len(g1), ws)
            nblock = len(self.blocks) - 1
            # the substrate row's S/D channel may lie over the iso rings' outer part (M2 only; its M1 stubs stay
            # clear of the NWell ring's ntap M1), its Activ NW.d1 (+ margin) off the NWell ring
            bot2, top2 = self._nets(nrows[1])
            ch = R["block_margin"] + R["track_w"] / 2 + _offsets(bot2)[-1] + R["row_to_track"]
            out = self.iso_outer[3]
            y_b = out - (R["nw_ring_w"] - self.iso_tw) / 2 + R["m1_s"] + R["via_w"] / 2 + R["via_enc"] \
                - R["track_w"] / 2
            y_b = max(y_b, out + R["nw_to_nact"] - ch)
            pl2, ytop_n = self.block(nrows[1], _g(y_b), bot2, top2, x0=0.0)
            self.nmos_placed = pl1 + pl2
            for g in nrows[2:]:       # further substrate rows (M3 group above MNR: next to M1, short `in`)
                pl, ytop_n = self.block(g, ytop_n, *self._nets(g), x0=0.0)
                self.nmos_placed += pl
        else:
            # MNR row at the bottom, the matched M2/M3 row on top (next to M1: short `in`)
            self.nmos_placed = []
            yy0 = y
            for g in nrows[::-1]:
                pl, yy0 = self.block(g, yy0, *self._nets(g))
                self.nmos_placed += pl
            ytop_n = yy0
            nblock = len(self.blocks) - len(nrows)
        # PMOS region: switch rows, then PMOS rows; an ntap tie strip between blocks (latch-up LU.a)
        y_p = ytop_n + 2 * R["ring_gap"] + 2 * R["tap_w"] + R["nw_to_ptap"] + 2 * R["nw_enc_ntap"]
        yy = y_p
        self.ties = []
        rows = list(P.prows) + list(P.swrow)     # M1 row first (next to M2/M3: short `in`), switches last
        groups = [rows[i:i + 2] for i in range(0, len(rows), 2)]   # pairs share one gate channel
        y_tie, h_prev = yy, 0.0
        for k, grp in enumerate(groups):
            if k > 0 and (yy - y_tie) + h_prev > T.R["tie_every"]:   # latch-up tie strip only where needed
                self.ties.append(yy + R["ring_gap"] - R["block_margin"])
                yy += 2 * R["ring_gap"] + R["tap_w"] - 2 * R["block_margin"]
                y_tie = yy
            y_start = yy
            bot, top = self._nets(grp[0])
            if len(grp) == 2:
                top2, gates2 = self._nets(grp[1])
                placed, yy = self.block(grp[0], yy, bot, top, flip_units=grp[1], flip_nets=top2,
                                        flip_gates=gates2)
            else:
                placed, yy = self.block(grp[0], yy, bot, top)
            h_prev = yy - y_start
        # x extents
        xl = min(b["bbox"][0] for b in self.blocks) - R["block_margin"]
        xr = max(b["bbox"][2] for b in self.blocks) + R["block_margin"]
        if P.iso:    # the iso well's NWell ring keeps NW.f (nw_to_ptap) off the outer ptap ring on the right too
            xr = max(xr, self.iso_outer[2] + R["nw_to_ptap"] - R["ring_gap"])
        # spines: nets with tracks in more than one channel
        by_net = {}
        for t in self.tracks:
            by_net.setdefault(t.net, []).append(t)
        def ring_tied(n):   # every track of the net ends on its own tap ring: no spine needed
            ts = by_net[n]
            return (n == "vss" and all(t.y < ytop_n for t in ts)) or (n == "vdd" and all(t.y > ytop_n for t in ts))
        spine_nets = sorted([n for n in by_net if len(by_net[n]) > 1 and not ring_tied(n)], key=lambda n: not _is_in(n))
        self.spines, xr2 = self._place_spines(spine_nets, xr)
        # inner boxes
        if P.iso:
            xl = min(xl, 0.0)
        nbox = (xl, 0.0 if P.iso else self.blocks[nblock]["y0"], xr2, ytop_n)
        pbox = (xl, y_p, xr2, yy)
        g = R["ring_gap"]
        self.nring = self.ring((nbox[0] - g, nbox[1] - g, nbox[2] + g, nbox[3] + g), "ptap", "vss")
        self.pring = self.ring((pbox[0] - g, pbox[1] - g, pbox[2] + g, pbox[3] + g), "ntap", "vdd")
        for yt in self.ties:     # tie strips across the PMOS region, merged with the ring sides
            x0, x1 = self.pring[0], self.pring[2]
            yt = _g(yt)
            self.D.rect("activ", x0, yt, x1, yt + R["tap_w"])
            self.D.rect("metal1", x0, yt, x1, yt + R["tap_w"])
            cw, pitch = R["cnt_w"], R["cnt_w"] + R["cnt_s"]
            ci = R["ring_cnt_inset"]
            n = int((x1 - x0 - 2 * R["tap_w"] - 2 * ci) / pitch)
            for i in range(n):
                cx = _g(x0 + R["tap_w"] + ci + (i + 0.5) * (x1 - x0 - 2 * R["tap_w"] - 2 * ci) / n)
                cy = _g(yt + R["tap_w"] / 2)
                self.D.rect("cont", cx - cw / 2, cy - cw / 2, cx + cw / 2, cy + cw / 2)
        e = R["nw_enc_ntap"]
        self.nwell = (self.pring[0] - e, self.pring[1] - e, self.pring[2] + e, self.pring[3] + e)
        self.D.rect("nwell", *self.nwell)
        # tracks: M2 from the left end of the region to the spine (or last via)
        h = R["track_w"] / 2
        for t in self.tracks:
            # M2 from the first via (terminal tracks: as short as they can be) or from the region's left end
            x0 = t.x0 if _is_in(t.net) else min(t.x0, xl + R["ring_cnt_inset"])
            x1 = max(t.x1, self.spines.get(t.net, t.x1 - h) + h)
            in_n = t.y < ytop_n
            rg = None
            if (t.net == "vss" and in_n) or (t.net == "vdd" and not in_n):
                rg = self.nring if in_n else self.pring
            elif P.iso and in_n and t.net in ("sg", "vdd") and t.y < self.iso_outer[3]:
                rg = self.isoptap if t.net == "sg" else self.isonw
                if not (rg[1] + R["tap_w"] / 2 < t.y < rg[3] - R["tap_w"] / 2):
                    rg = None      # a track above the iso rings (substrate row): joined by its spine
            if rg is not None:
                wr = {id(getattr(self, "isonw", None)): getattr(self, "iso_tw", 0.0),
                      id(getattr(self, "isoptap", None)): R["iso_tap_w"]}.get(id(rg), R["tap_w"])
                xv = _g(rg[0] + wr / 2)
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
        # pin labels on the M2 tracks (Metal2 text layer, read by the kit LVS); left end of the first track
        self.pins = {}
        for pn in P.pins:
            t = by_net[pn][0]
            px, py = _g(t.x0 + R["pin_len"] / 2), t.y
            self.D.text(T.PIN_TEXT["metal2"], pn, px, py)
            self.D.rect("metal2_pin", t.x0, t.y - h, t.x0 + R["pin_len"], t.y + h)
            self.pins[pn] = (px, py)
        # keep-out for fill: the matched rows (+ keep-out distance)
        k = T.FILL["keepout"]
        for b in self.blocks:
            x0, y0, x1, y1 = b["bbox"]
            if any(p.unit.matched for p in b["placed"]):
                self.keepout.append((x0 - k, y0 - k, x1 + k, y1 + k))
        self.core = (self.nring[0], self.nring[1], self.pring[2], self.nwell[3])
        self.core = (min(self.nring[0], self.nwell[0]), self.nring[1], max(self.nring[2], self.nwell[2]), self.nwell[3])

    def _place_spines(self, nets, xr):
        """M3 spines (x per net) over the right end of the rows (M3 is free there), ending inside the
        region's right edge xr; terminal spines first, spaced off the rest. Returns (spines, right edge)."""
        R = T.R
        pitch = [R["track_pitch"] + (R["in_track_gap"] if _is_in(n) else 0.0) for n in nets]
        x = xr - R["block_margin"] - sum(pitch) if T.SPINES_OVER_ROWS else xr + R["block_margin"]
        spines = {}
        for n, p in zip(nets, pitch):
            spines[n] = _g(x + R["track_w"] / 2)
            x += p
        return spines, max(xr, x + R["block_margin"])

    def _iso_width(self):
        R = T.R
        return R["ring_gap"] + R["iso_tap_w"] + R["iso_ptap_to_nw"] + R["nw_ring_w"] + R["nw_to_ptap"]

    def _iso_rings(self, blk, k, ws):
        R = T.R
        D = self.D
        pl = blk["placed"][:k]
        x0 = min(p.bbox[0] for p in pl) - R["iso_dev_margin"]
        x1 = max(p.bbox[2] for p in pl) + R["iso_dev_margin"]
        y0, y1 = blk["y0"], blk["y1"]
        g = R["ring_gap"]
        o = R["iso_ring_pull"]
        inner = self.ring((x0 - g, y0 - g + o, x1 + g, y1 + g - o), "ptap", "sg", R["iso_tap_w"])
        e = R["iso_ptap_to_nw"]
        nwi = (inner[0] - e, inner[1] - e, inner[2] + e, inner[3] + e)
        w = R["nw_ring_w"]
        nwo = (nwi[0] - w, nwi[1] - w, nwi[2] + w, nwi[3] + w)
        for (a, b, c, d) in ((nwo[0], nwo[1], nwo[2], nwi[1]), (nwo[0], nwi[3], nwo[2], nwo[3]),
                             (nwo[0], nwi[1], nwi[0], nwi[3]), (nwi[2], nwi[1], nwo[2], nwi[3])):
            D.rect("nwell", a, b, c, d)
        m = R["nbl_in_nw"]
        D.rect("nbulay", nwo[0] + m, nwo[1] + m, nwo[2] - m, nwo[3] - m)
        # ntap ring in the middle of the NWell ring
        tw = self.iso_tw = w - 2 * R["nw_enc_ntap"]
        c = (w - tw) / 2
        self.isonw = self.ring((nwi[0] - c, nwi[1] - c, nwi[2] + c, nwi[3] + c), "ntap", "vdd", tw)
        self.isoptap = inner
        self.iso_outer = nwo

    def _via_only(self, xv, yv):
        R = T.R
        hv = R["via_w"] / 2
        self.D.rect("via1", xv - hv, yv - hv, xv + hv, yv + hv)
