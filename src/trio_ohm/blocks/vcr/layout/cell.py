"""klayout.db layout backend and the floorplan builder (CellBuilder) of a trio-ohm cell or pair.

The builder draws layout/plan.py's rows through a drawer with four calls (rect, text, pcell, place), so that
the laygo2 backend (laygo2_backend.py) runs the very same floorplan. Bottom to top::

    NMOS stack   ptap (vss) | N2: MNR stack, gates up | gate channel | N1: M3/MN, gates down | S/D channel | ptap
    M2 wells     isolbox: inner ptap (on the terminal), M2 row (gates up); single: beside the NMOS stack
    channel      vc / sg tracks above the wells
    NWell stack  ntap (vdd) | gate channel | P1: M1/MP, gates down | S/D channel | DAC rows ... | ntap

Every row is a line of multi-finger PCells (layout/plan.py pieces). A row's S/D strips reach the channel on its
S/D side (or, for the nets the plan names, the gate side) through M1 stubs, or run straight into the tap strip
of their own net; its gates are joined by a poly head per group of fingers on one net, contacted once (or on
the strips of the gate's own net: diode-connected devices and dummies, which then need no track). Tracks
(Metal2) are assigned per channel (layout/lanes.py); nets that appear in more than one channel are joined by
Metal3 spines over the cell (the terminal's spine over the well's ring, where the well's terminal tap meets
it). All layer numbers and rule values come from trio_ohm.kits.sg13g2_layout.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ....kits import get_kit
from ....layout.lanes import Channel
from .plan import Plan, Row, Tap, finger_wl, is_nmos, iso_margins, make_plan, well_gap, well_hole

from ....layout.drawer import Drawer, _db, _g, load_pcells  # noqa: F401  (the shared drawer)

T = get_kit().layout            # the kit's layout facts (layers, rules, PCells)


def is_in(net: str) -> bool:
    """The terminal (in; ina, inb on the pair): its tracks and spine are kept apart from the other nets."""
    return net in ("in", "ina", "inb")


# ---------------------------------------------------------------------------------------------- placed objects
@dataclass
class PP:
    """A placed piece: PCell handle, its geometry at the origin, the origin (x, y)."""
    piece: object
    kind: str
    handle: object
    g: dict
    x: float
    wf: float
    L: float
    y: float = 0.0

    def act(self):
        a = self.g["act"]
        return (self.x + a[0], self.y + a[1], self.x + a[2], self.y + a[3])

    def strip_x(self, k: int) -> float:
        s = self.g["strips"][k]
        return _g(self.x + (s[0] + s[2]) / 2)

    def gate_x(self, k: int) -> tuple[float, float]:
        s = self.g["strips"]
        pitch = s[1][0] - s[0][0]
        x0 = self.x + self.g["gate"][0] + k * pitch
        return x0, x0 + self.L

    def bbox(self):
        b = self.g["bbox"]
        return (self.x + b[0], self.y + b[1], self.x + b[2], self.y + b[3])


@dataclass
class Group:
    """Consecutive fingers of one piece on one gate net, joined by one poly head."""
    pp: PP
    k0: int
    k1: int
    net: str
    dummy: bool
    ties: list = field(default_factory=list)   # strip indices contacted on the head (gate = that strip's net)
    lane: bool = False                         # the head reaches a gate track
    pad_x: float = 0.0                         # x of the contact the gate stub leaves from


@dataclass
class RP:
    """A placed row: pieces left to right, Activ edges aligned on the S/D side (y_sd)."""
    row: Row
    pps: list
    kind: str
    h: float
    y_sd: float = 0.0
    groups: list = field(default_factory=list)

    @property
    def up(self) -> bool:
        return self.row.gates_up

    def act_y(self, pp: PP) -> tuple[float, float]:
        return (self.y_sd, self.y_sd + pp.wf) if self.up else (self.y_sd - pp.wf, self.y_sd)

    def gate_edge(self, pp: PP) -> float:
        return self.act_y(pp)[1] if self.up else self.act_y(pp)[0]

    def edges(self) -> tuple[float, float]:
        return (self.y_sd, self.y_sd + self.h) if self.up else (self.y_sd - self.h, self.y_sd)

    def bbox(self):
        bs = [p.bbox() for p in self.pps]
        return (min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs), max(b[3] for b in bs))

    def ext(self) -> float:
        """PCell outline beyond the Activ in y (ThickGateOx / NWell of the PCell) [um]."""
        return max(p.g["act"][1] - p.g["bbox"][1] for p in self.pps)


@dataclass
class TapP:
    net: str
    x0: float = 0.0
    x1: float = 0.0
    y0: float = 0.0
    h: float = 0.0

    @property
    def y1(self) -> float:
        return self.y0 + self.h


@dataclass
class WellP:
    well: object
    rp: RP
    handle: object
    g: dict                     # isolbox geometry at its origin (lower left of the hole)
    x: float = 0.0              # origin
    y: float = 0.0
    vias: list = field(default_factory=list)    # top corners ("l" / "r") taking the terminal's via stack

    def box(self, key):
        b = self.g[key]
        return (self.x + b[0], self.y + b[1], self.x + b[2], self.y + b[3])


def _canonical(g: dict) -> dict:
    """A device's geometry [um] rounded to 1e-6 um (below the 1 nm database unit): the PCell read-back and laygo2's
    template model give the same numbers with different last bits, and a midpoint on half a grid step (a gate of an
    odd number of 5 nm steps) was then snapped one way by one backend and the other way by the other."""
    out = {}
    for k, v in g.items():
        if isinstance(v, (list, tuple)) and v and isinstance(v[0], (list, tuple)):
            out[k] = type(v)(tuple(round(x, 6) for x in t) for t in v)
        elif isinstance(v, (list, tuple)):
            out[k] = type(v)(round(x, 6) for x in v)
        else:
            out[k] = v
    return out


class CellBuilder:
    def __init__(self, sizing: dict, pair: bool, tap_h: float | None = None):
        self.tap_h = tap_h or T.R["tap_h"]     # tap strips: taller ones carry the Activ / Metal density
        self.sz = sizing
        self.plan: Plan = make_plan(sizing, pair)
        self.D = Drawer(self.plan.cell)
        self.keepout = []        # boxes (um) kept clear of fill
        self.pins = {}
        self.R = T.R
        self._vias = {}
        self.quiet = {}          # layer -> boxes of the terminal's wiring (the fill keeps off them)
        self.straps = {}         # net -> y of the Metal4 strap joining its two spines (the pair's DAC)

    # ================================================================ build
    def build(self):
        self._place_x()
        self._connect()
        self._spines()
        for ch in self.channels:
            ch.assign(splittable=lambda n: n in self.spines)
        self._place_y()
        self._draw()

    # ---------------------------------------------------------------- x
    def _pp(self, piece, x_act0: float) -> PP:
        kind = "nmos" if is_nmos(self.sz, piece.dev) else "pmos"
        wf, l = finger_wl(self.sz, piece.dev)
        params = T.pcell_params(wf * piece.nf, l, piece.nf)
        handle, g = self.D.pcell(kind, params)
        g = _canonical(g)
        return PP(piece, kind, handle, g, _g(x_act0 - g["act"][0]), round(wf * 1e6, 4), round(l * 1e6, 4))

    def _row(self, row: Row, x0: float) -> RP:
        """Pieces left to right from Activ x0, dev_gap apart."""
        pps, x = [], x0
        for p in row.pieces:
            pp = self._pp(p, x)
            pps.append(pp)
            x = pp.act()[2] + self.R["dev_gap"]
        kind = pps[0].kind
        return RP(row, pps, kind, max(p.wf for p in pps))

    def _row_w(self, row: Row) -> float:
        rp = self._row(row, 0.0)
        return rp.pps[-1].act()[2] - rp.pps[0].act()[0]

    def _place_x(self):
        P, R = self.plan, self.R
        nrows = [r for r in P.nstack if isinstance(r, Row)]
        prows = [r for r in P.pstack if isinstance(r, Row)]
        wn = max(self._row_w(r) for r in nrows)
        wp = max(self._row_w(r) for r in prows)
        hole = [well_hole(self.sz, w.row) for w in P.wells]
        ring = 0.0
        wells = []
        for w, (hx, hy) in zip(P.wells, hole):
            handle, g = self.D.pcell("isolbox", self._iso_params(hx, hy))
            ring = g["hole"][0] - g["outer"][0]
            wells.append(WellP(w, None, handle, g))
        wl = [hx + 2 * ring for hx, _ in hole]
        if P.wells_beside:
            band = wn + R["nrow_to_well"] + wl[0]
        else:
            gap = well_gap()
            band = sum(wl) + gap * (len(wl) - 1)
        width = max(wn, wp, band)
        xc = width / 2
        self.width = width
        # NMOS rows: centred (pair) or left-aligned with the well beside them (single)
        self.nrows = []
        for r in nrows:
            w = self._row_w(r)
            self.nrows.append(self._row(r, 0.0 if P.wells_beside else _g(xc - w / 2)))
        # wells
        if P.wells_beside:
            xw = [wn + R["nrow_to_well"]]
        else:
            xw, x = [], _g(xc - band / 2)
            for lw in wl:
                xw.append(x)
                x += lw + gap
        for wp_, x_out, (hx, hy) in zip(wells, xw, hole):
            wp_.x = _g(x_out + ring)
            wp_.rp = self._row(wp_.well.row, wp_.x + iso_margins()[0])
        self.wells = wells
        # the terminal's via stacks: single on the left top corner; pair A wells on their inner corner, B both
        if P.wells_beside:
            wells[0].vias = ["l"]
        else:
            wells[0].vias, wells[1].vias, wells[2].vias = ["r"], ["l", "r"], ["l"]
        # NWell rows centred on the cell
        self.prows = [self._row(r, _g(xc - self._row_w(r) / 2)) for r in prows]
        # taps over their stack's PCell outlines
        nb = [rp.bbox() for rp in self.nrows]
        pb = [rp.bbox() for rp in self.prows]
        h = _g(self.tap_h)
        self.ntaps = [TapP(t.net, _g(min(b[0] for b in nb)), _g(max(b[2] for b in nb)), h=h)
                      for t in P.nstack if isinstance(t, Tap)]
        self.ptaps = [TapP(t.net, _g(min(b[0] for b in pb)), _g(max(b[2] for b in pb)), h=h)
                      for t in P.pstack if isinstance(t, Tap)]

    def _iso_params(self, hx: float, hy: float) -> dict:
        from ....layout.laygo2_tech import iso_params
        ring = self._iso_ring()
        return iso_params(hx + 2 * ring, hy + 2 * ring)

    def _iso_ring(self) -> float:
        from ....layout.laygo2_tech import load_tech_file
        return load_tech_file()["isolbox"]["ring"]

    # ---------------------------------------------------------------- connections
    def _stack_items(self, stack, rows, taps):
        """The placed taps and rows of a plan stack in its order, and the channels between consecutive items."""
        rows, taps = iter(rows), iter(taps)
        items = [next(taps) if isinstance(it, Tap) else next(rows) for it in stack]
        chans = [Channel(f"{type(a).__name__}-{type(b).__name__}", rules=T.R, quiet=is_in)
                 for a, b in zip(items[:-1], items[1:])]
        return items, chans

    def _connect(self):
        P = self.plan
        self.net_use = self._net_use()
        self.nitems, self.nchans = self._stack_items(P.nstack, self.nrows, self.ntaps)
        self.pitems, self.pchans = self._stack_items(P.pstack, self.prows, self.ptaps)
        self.wchan = Channel("wells", rules=T.R, quiet=is_in)
        self.channels = self.nchans + [self.wchan] + self.pchans
        for items, chans in ((self.nitems, self.nchans), (self.pitems, self.pchans)):
            for k in range(1, len(items) - 1):
                rp = items[k]
                if isinstance(rp, TapP):
                    continue
                below, above = (chans[k - 1], items[k - 1]), (chans[k], items[k + 1])
                sd, gate = (below, above) if rp.up else (above, below)
                self._row_connections(rp, sd, gate, sd_side="hi" if rp.up else "lo")
        for w in self.wells:
            self._row_connections(w.rp, (None, TapP(w.well.net)), (self.wchan, None), sd_side="hi")

    def _net_use(self) -> dict:
        """How many strips and gates of the whole plan sit on each net (a net on one strip only is local)."""
        use = {}
        for r in self.plan.rows():
            for p in r.pieces:
                for s in p.strips:
                    use[s] = use.get(s, 0) + 1
                for f in p.fingers:
                    use[f.g] = use.get(f.g, 0) + 1
        return use

    def _groups(self, rp: RP) -> list:
        out = []
        for pp in rp.pps:
            fs = pp.piece.fingers
            k = 0
            while k < len(fs):
                j = k
                while (j + 1 < len(fs) and not fs[k].dummy and not fs[j + 1].dummy and fs[j + 1].g == fs[k].g):
                    j += 1
                grp = Group(pp, k, j, fs[k].g, fs[k].dummy)
                st = pp.piece.strips
                if grp.dummy:            # the dummy's gate on its own strip: the one at the piece end if any
                    cand = [i for i in (k, j + 1) if st[i] == grp.net]
                    ends = [i for i in cand if i in (0, len(fs))]
                    grp.ties = [(ends or cand)[-1]] if cand else []
                else:                    # diode: the strips of the gate's net inside the group (or at a piece end)
                    grp.ties = [i for i in range(k, j + 2) if st[i] == grp.net and
                                (k < i <= j or i in (0, len(fs)))]
                out.append(grp)
                k = j + 1
        return out

    def _row_connections(self, rp: RP, sd, gate, sd_side: str):
        """Connection points of a row's strips and gate heads in its two neighbouring channels (or taps)."""
        R = self.R
        rp.groups = self._groups(rp)
        untied = {g.net for g in rp.groups if not g.ties}
        gside = "lo" if sd_side == "hi" else "hi"
        tied_skip = set()
        for grp in rp.groups:
            if not grp.ties:
                grp.lane = True
                ks = list(range(grp.k0, grp.k1 + 1))
                k = ks[(len(ks) - 1) // 2] if not rp.row.name.startswith("W") else ks[-1]
                grp.pad_x = _g(sum(grp.pp.gate_x(k)) / 2)
            elif not grp.dummy and (grp.net in untied or not is_in(grp.net)):
                grp.lane = True
                grp.pad_x = grp.pp.strip_x(grp.ties[len(grp.ties) // 2])
                tied_skip.update((id(grp.pp), i) for i in grp.ties)
            if grp.lane:
                ch = gate[0]
                ch.add(grp.net, grp.pad_x, gside, R["stub_w"], ("pad", rp, grp))
        for pp in rp.pps:
            for k, net in enumerate(pp.piece.strips):
                if self.net_use.get(net, 0) <= 1 and net not in self.plan.pins:
                    continue                       # a node inside a series stack: the shared strip itself
                if (id(pp), k) in tied_skip:
                    continue
                to_gate = net in rp.row.gate_side_nets
                ch, far = gate if to_gate else sd
                side = gside if to_gate else sd_side
                w = R["stub_w"] if is_in(net) else R["sd_stub_w"]
                if pp.L < 1.0:
                    w = R["stub_w"]               # short gates: the stub stays clear of the gate contacts
                tap = isinstance(far, TapP) and far.net == net
                if ch is None:                    # the well's inner ptap (the well's own net) right below
                    assert tap, (rp.row.name, net)
                    continue
                ch.add(net, pp.strip_x(k), side, w, ("strip", rp, pp, k), tap=tap)

    # ---------------------------------------------------------------- spines
    def _spines(self):
        """Metal3 spines (x per net): nets with tracks in more than one channel, the terminal (its well), the
        supplies (their taps). The supplies on the left edge, the rest beside the terminal's spine."""
        R = self.R
        P = self.plan
        for ch in self.channels:
            ch.build_segments()
        count = {}
        for ch in self.channels:
            for n in ch.nets():
                count[n] = count.get(n, 0) + 1
        ins = [c["in"] for c in P.cells]
        nets = sorted(n for n, c in count.items() if c > 1 and n not in ins and n not in ("vss", "vdd"))
        self.spines = {}                         # net -> [x, ...]
        pitch = R["track_pitch"]
        gap = R["in_track_gap"]
        inset = R["track_w"] / 2 + R["block_margin"]
        self.spines["vss"] = [_g(self.ntaps[0].x0 + inset)]
        self.spines["vdd"] = [_g(self.ptaps[0].x0 + inset)]
        corner = {}
        for w in self.wells:
            o, h = w.box("outer"), w.box("hole")
            for c in w.vias:
                x = _g((o[0] + h[0]) / 2) if c == "l" else _g((o[2] + h[2]) / 2)
                corner.setdefault(w.well.net, []).append(x)
        for n, xs in corner.items():
            self.spines[n] = xs
        if P.pair:       # mirrored about the centre: cell A's spines to the left, B's to the right
            xc = self.width / 2
            self.spines.setdefault("sg", [_g(xc)])
            base = {v: k for k, v in P.cells[0].items()}
            a = sorted((base[n], n) for n in nets if n in base and n != "sg" and P.cells[1][base[n]] != n)
            for i, (k, n) in enumerate(a):
                d = gap + (i + 1) * pitch
                self.spines[n] = [_g(xc - d)]
                self.spines[P.cells[1][k]] = [_g(xc + d)]
        else:            # right of the terminal's (over the well); sg last: the wells' sg track meets no other net
            x = corner[ins[0]][0] + gap
            for n in sorted(nets, key=lambda n: (n == "sg", n)):
                x += pitch
                self.spines[n] = [_g(x)]
        if P.pair:       # cell A's DAC nets on both outer quarters: a track per half, a spine near each edge
            self._outer(a, xc, pitch)
        for ch in self.channels:
            for n in ch.nets():
                if self.spines.get(n):          # recorded for a segment split later too
                    ch.reach(n, self.spines[n], xc if P.pair else None)
        # a well's via corner that no track of its net passes is dropped (the well keeps its other one)
        for w in self.wells:
            o, h = w.box("outer"), w.box("hole")
            for c in list(w.vias):
                x = _g((o[0] + h[0]) / 2) if c == "l" else _g((o[2] + h[2]) / 2)
                n = w.well.net
                if len(w.vias) > 1 and not any(s.x0 - 1e-6 <= x <= s.x1 + 1e-6
                                               for ch in self.channels for s in ch.segments_of(n)):
                    w.vias.remove(c)
                    self.spines[n] = [v for v in self.spines[n] if abs(v - x) > 1e-6]

    def _outer(self, a: list, xc: float, pitch: float):
        """The pair's DAC rows are ABBA (layout/plan.py "the pair's DAC"): cell A's DAC nets stand on both outer
        quarters. In every channel beside a DAC row each A net has a track per half (Channel.halves), reaching a
        spine on its own half: the terminal its well corners, the others a spine near that edge of the cell, the
        two joined by a Metal4 strap (_draw_straps). B's tracks run across the middle to B's spines there."""
        P = self.plan
        dac = [ch for ch in self.pchans if any(isinstance(it, RP) and it.row.name.startswith("DAC")
                                               for it in self._beside(ch))]
        ins = {c["in"] for c in P.cells}
        own = {v for k, v in P.cells[0].items() if k not in ("vdd", "vss", "sg", "vc")}
        sides = {}
        for ch in dac:
            for pt in ch.points:
                if pt.net in own and not pt.tap:
                    sides.setdefault(pt.net, set()).add(pt.x < xc)
        nets = sorted(n for n, v in sides.items() if len(v) == 2)      # (bit 0 stands on one side only)
        x0 = max(self.spines["vss"][0], self.spines["vdd"][0])
        k = 0
        for n in nets:
            if n not in ins:
                k += 1
                xl = _g(x0 + k * pitch)
                self.spines[n] = self.spines.get(n, []) + [xl, _g(2 * xc - xl)]
                self.straps[n] = None                               # y set by _place_y
        for ch in dac:
            ch.centre = xc
            ch.halves |= set(nets) & ch.nets()
            ch.build_segments()

    def _beside(self, ch) -> list:
        """The two stack items a channel lies between."""
        for items, chans in ((self.nitems, self.nchans), (self.pitems, self.pchans)):
            if ch in chans:
                k = chans.index(ch)
                return [items[k], items[k + 1]]
        return []

    # ---------------------------------------------------------------- y
    def _off(self, item, facing_up: bool) -> float:
        """Distance from an item's edge to the first track centre of the channel on that side."""
        R = self.R
        if isinstance(item, (TapP, WellP)):
            return R["tap_to_track"]
        sd_faces = item.up != facing_up        # the row's S/D side is the one facing the channel
        return R["row_to_track"] if sd_faces else R["gate_to_track"]

    def _min_gap(self, lo, hi) -> float:
        """Edge to edge minimum between two stacked items without tracks."""
        R = self.R
        if isinstance(lo, TapP) or isinstance(hi, TapP):
            row = hi if isinstance(lo, TapP) else lo
            if isinstance(row, TapP):
                return 0.0
            return row.ext() + R["tgo_to_act"]
        return self._off(lo, True) + self._off(hi, False)

    def _stack_y(self, items, chans, y0: float) -> float:
        """Stack items bottom to top from y0 (bottom of the first tap); returns the top of the last."""
        y = y0
        for k, it in enumerate(items):
            if k == 0:
                self._set_bottom(it, y)
                continue
            lo, ch = items[k - 1], chans[k - 1]
            top = self._top(lo)
            bottom = top + self._min_gap(lo, it)
            if ch.lanes:
                ch.y0 = _g(top + self._off(lo, True))
                bottom = max(bottom, ch.y0 + ch.height() + self._off(it, False))
            self._set_bottom(it, _g(bottom))
        return self._top(items[-1])

    def _set_bottom(self, it, y):
        if isinstance(it, TapP):
            it.y0 = _g(y)
        else:
            it.y_sd = _g(y if it.up else y + it.h)

    def _top(self, it) -> float:
        return it.y1 if isinstance(it, TapP) else it.edges()[1]

    def _place_y(self):
        R = self.R
        P = self.plan
        top_n = self._stack_y(self.nitems, self.nchans, 0.0)
        ring_nbl = self.wells[0].g["nbulay"][0] - self.wells[0].g["outer"][0]
        # wells: single beside the NMOS stack from its bottom, pair in a band above it (NW.f off the ptap)
        y_out = 0.0 if P.wells_beside else _g(top_n + R["nw_f"])
        for w in self.wells:
            hy0 = w.g["hole"][1] - w.g["outer"][1]
            w.y = _g(y_out + hy0)
            h = w.box("hole")
            ptap_top = h[1] + iso_margins()[1] + R["iso_ptap_w"]
            w.rp.y_sd = _g(ptap_top + w.rp.ext() + R["tgo_to_act"])
        wtop = max(w.box("outer")[3] for w in self.wells)
        yi = max(self._island_y(w, "t") for w in self.wells)     # the ring's top islands and via stacks
        self.wchan.y0 = _g(yi + max(R["island"] / 2 + R["tap_to_track"], R["m2_pad"] / 2 + R["mn_s"] + R["track_w"] / 2))
        y_nw = max(top_n + R["nw_f"], wtop + max(R["nw_b1"], R["nbl_d"] - ring_nbl))
        tap_bottom = y_nw + R["nw_e"]
        if self.wchan.lanes:
            tap_bottom = max(tap_bottom, self.wchan.y0 + self.wchan.height() + R["tap_to_track"])
        self.y_nw = _g(tap_bottom - R["nw_e"])
        self.top_p = self._stack_y(self.pitems, self.pchans, _g(tap_bottom))
        if self.straps:     # stacked about the middle of the DAC rows, a track pitch apart (Metal4 over the rows)
            rows = [it for it in self.pitems if isinstance(it, RP) and it.row.name.startswith("DAC")]
            yc = (rows[0].edges()[0] + rows[-1].edges()[1]) / 2
            for k, n in enumerate(sorted(self.straps)):
                self.straps[n] = _g(yc + R["track_pitch"] * ((k + 1) // 2) * (1 if k % 2 else -1))

    def _island_y(self, w: WellP, side: str) -> float:
        o, h = w.box("outer"), w.box("hole")
        return _g((o[3] + h[3]) / 2) if side == "t" else _g((o[1] + h[1]) / 2)

    # ================================================================ draw
    def _draw(self):
        for rp in self.nrows + self.prows + [w.rp for w in self.wells]:
            self._draw_row(rp)
        for t in self.ntaps + self.ptaps:
            self._draw_tap(t)
        for w in self.wells:
            self._draw_well(w)
        for ch in self.channels:
            self._draw_channel(ch)
        self._draw_spines()
        self._draw_wells_and_oxide()
        self._draw_pins()
        self._record()

    # ---------------------------------------------------------------- rows
    def _draw_row(self, rp: RP):
        R, D = self.R, self.D
        for pp in rp.pps:
            ay0, _ = rp.act_y(pp)
            pp.y = _g(ay0 - pp.g["act"][1])
            D.place(pp.handle, pp.x, pp.y)
        for grp in rp.groups:
            self._draw_head(rp, grp)
        for pp in rp.pps:               # a strip on a node inside a series stack: Metal1 long enough for M1.d
            for k, net in enumerate(pp.piece.strips):
                if self.net_use.get(net, 0) <= 1 and net not in self.plan.pins:
                    xs, sw = pp.strip_x(k), pp.g["strips"][k][2] - pp.g["strips"][k][0]
                    ay0, ay1 = rp.act_y(pp)
                    need = R["m1_min_area"] / sw - (ay1 - ay0)
                    if need > 0:
                        ys = (ay0 - need, ay0) if rp.up else (ay1, ay1 + need)
                        D.rect("metal1", xs - sw / 2, ys[0], xs + sw / 2, ys[1])

    def _head_y(self, rp: RP, pp: PP) -> tuple[float, float, float]:
        """(poly head from, to; contact bottom) on the gate side of pp."""
        R = self.R
        e = rp.gate_edge(pp)
        ext = pp.g["gate"][3] - pp.g["act"][3]
        cw = R["cnt_w"]
        if rp.up:
            return e + ext, e + R["poly_head"], e + R["cnt_poly_to_act"]
        return e - R["poly_head"], e - ext, e - R["cnt_poly_to_act"] - cw

    def _draw_head(self, rp: RP, grp: Group):
        R, D = self.R, self.D
        pp = grp.pp
        x0, x1 = pp.gate_x(grp.k0)[0], pp.gate_x(grp.k1)[1]
        cw, e = R["cnt_w"], R["m1_cnt_enc"]
        half = cw / 2 + R["cnt_poly_enc"]
        for i in grp.ties:
            xs = pp.strip_x(i)
            x0, x1 = min(x0, xs - half), max(x1, xs + half)
        py0, py1, cy = self._head_y(rp, pp)
        D.rect("gatpoly", x0, py0, x1, py1)
        pads = [pp.strip_x(i) for i in grp.ties] + ([grp.pad_x] if grp.lane and not grp.ties else [])
        ge = rp.gate_edge(pp)
        for xc in pads:
            D.rect("cont", xc - cw / 2, cy, xc + cw / 2, cy + cw)
            D.rect("metal1", xc - cw / 2 - e, cy - e, xc + cw / 2 + e, cy + cw + e)
        sw = pp.g["strips"][0][2] - pp.g["strips"][0][0]
        for i in grp.ties:          # the strip's Metal1 on to its contact on the head
            xs = pp.strip_x(i)
            D.rect("metal1", xs - sw / 2, ge, xs + sw / 2, cy + cw / 2)

    # ---------------------------------------------------------------- taps
    def _draw_tap(self, t: TapP):
        R, D = self.R, self.D
        x0, x1, y0, y1 = t.x0, t.x1, t.y0, t.y1
        D.rect("activ", x0, y0, x1, y1)
        D.rect("metal1", x0, y0, x1, y1)
        if t.net == "vss":
            e = R["psd_enc_tap"]
            D.rect("psd", x0 - e, y0 - e, x1 + e, y1 + e)
        yc = _g((y0 + y1) / 2)
        self._contacts_along(x0, x1, yc)
        # a Metal2 strap on the tap (supply resistance, Metal2 density), joined to it every strap_via_pitch
        i = R["strap_inset"]
        D.rect("metal2", x0 + i, y0 + i, x1 - i, y1 - i)
        n = max(1, int((x1 - x0 - 2 * i - R["via_w"]) / R["strap_via_pitch"]))
        for k in range(n + 1):
            self._via1(_g(x0 + i + R["via_w"] / 2 + R["via_enc"] + k * (x1 - x0 - 2 * i - R["via_w"] - 2 * R["via_enc"]) / n),
                       yc, t.net)

    def _contacts_along(self, x0, x1, yc):
        R, D = self.R, self.D
        cw, p = R["cnt_w"], R["cnt_pitch"]
        inset = R["cnt_act_enc"] + cw / 2
        n = max(1, int((x1 - x0 - 2 * inset) / p) + 1)
        span = (n - 1) * p
        xs0 = (x0 + x1) / 2 - span / 2
        for i in range(n):
            xc = _g(xs0 + i * p)
            D.rect("cont", xc - cw / 2, _g(yc) - cw / 2, xc + cw / 2, _g(yc) + cw / 2)

    # ---------------------------------------------------------------- wells
    def _draw_well(self, w: WellP):
        R, D = self.R, self.D
        D.place(w.handle, w.x, w.y)
        h, o = w.box("hole"), w.box("outer")
        # the isolated p-well's tie (on the terminal) along the bottom of the hole
        m = iso_margins()[1]
        px0, px1 = h[0] + m, h[2] - m
        py0 = h[1] + m
        py1 = py0 + R["iso_ptap_w"]
        D.rect("activ", px0, py0, px1, py1)
        e = R["psd_enc_tap"]
        D.rect("psd", px0 - e, py0 - e, px1 + e, py1 + e)
        self._contacts_along(px0, px1, (py0 + py1) / 2)
        # the row's terminal strips straight down onto it
        for pp in w.rp.pps:
            for k, net in enumerate(pp.piece.strips):
                if net == w.well.net:
                    xs = pp.strip_x(k)
                    sw = R["stub_w"]
                    D.rect("metal1", xs - sw / 2, py0, xs + sw / 2, w.rp.y_sd)
        # contact islands on the NWell ring's Activ: every island_pitch (LU.d), clear of the stubs that cross it
        stubs = [p.x for p in self.wchan.points if p.src[1] is w.rp]
        isl = R["island"]
        xl, xr = _g((o[0] + h[0]) / 2), _g((o[2] + h[2]) / 2)
        yb, yt = self._island_y(w, "b"), self._island_y(w, "t")
        bottom = self._spread(xl, xr)
        top = self._spread(xl, xr, avoid=stubs)
        side = self._spread(yb, yt)
        pts = [(x, yb) for x in bottom] + [(x, yt) for x in top] + [(xl, y) for y in side] + [(xr, y) for y in side]
        for (x, y) in sorted(set(pts)):
            self._island(x, y)
        # Metal1: the ptap on to the ring (bottom islands) and up the ring's side to each via corner
        D.rect("metal1", px0, py0, px1, py1)
        for x in bottom:
            D.rect("metal1", x - isl / 2, yb, x + isl / 2, py1)
        for c in w.vias:
            xs = xl if c == "l" else xr
            D.rect("metal1", xs - isl / 2, yb - isl / 2, xs + isl / 2, yt + isl / 2)
            D.rect("metal1", min(xs, px0), py0, max(xs, px1), py1)
            self._via_stack(xs, self._via_y(w, xs), w.well.net)

    def _spread(self, a: float, b: float, avoid=()) -> list:
        """Island positions from a to b (both ends included), at most island_pitch apart, clear of `avoid`."""
        R = self.R
        pitch, clear = R["island_pitch"], R["stub_clear"]
        n = max(1, int((b - a) / pitch + 0.999))
        out = []
        for i in range(n + 1):
            x = a + (b - a) * i / n
            for dx in [0.0] + [s * 0.05 * k for k in range(1, 60) for s in (-1, 1)]:
                y = x + dx
                if a - 1e-9 <= y <= b + 1e-9 and all(abs(y - s) >= clear for s in avoid):
                    out.append(_g(y))
                    break
        return sorted(set(out))

    def _island(self, x, y):
        R, D = self.R, self.D
        cw, isl = R["cnt_w"], R["island"]
        D.rect("cont", x - cw / 2, y - cw / 2, x + cw / 2, y + cw / 2)
        D.rect("metal1", x - isl / 2, y - isl / 2, x + isl / 2, y + isl / 2)

    def _via_stack(self, x, y, net: str):
        """Via1 + Metal2 pad + Via2 onto a spine at (x, y)."""
        R, D = self.R, self.D
        e = R["m2_pad"] / 2
        self._via1(x, y, net)
        D.rect("metal2", x - e, y - e, x + e, y + e)
        self._via2(x, y, net)

    # ---------------------------------------------------------------- channels
    def _draw_channel(self, ch: Channel):
        R, D = self.R, self.D
        for p in ch.points:
            kind = p.src[0]
            rp = p.src[1]
            if kind == "strip":
                pp = p.src[2]
                ay0, ay1 = rp.act_y(pp)
                y_from = ay1 if p.side == "lo" else ay0        # the edge facing the channel
            else:
                y_from = self._head_y(rp, p.src[2].pp)[2] + R["cnt_w"] / 2
            if p.tap:
                t = self._tap_for(ch, p.side)
                y_to = (t.y0 + t.y1) / 2
            else:
                y_to = ch.lane_y(p)
                self._via1(p.x, y_to, p.net, stub_w=p.w)
            D.rect("metal1", p.x - p.w / 2, y_from, p.x + p.w / 2, y_to)
            if is_in(p.net):
                self._quiet("metal1", p.x - p.w / 2, y_from, p.x + p.w / 2, y_to)
        h = R["track_w"] / 2
        e = R["via_w"] / 2 + R["via_enc"]
        for s in ch.segments.values():
            n, y = s.net, ch.seg_y(s)
            x0, x1 = s.x0 - e, s.x1 + e
            short = R["min_track"] - (x1 - x0)
            if short > 0:                       # M2.d / a pin box: a track of one via made long enough
                x1 += short
            D.rect("metal2", x0, y - h, x1, y + h)
            if is_in(n):
                self._quiet("metal2", x0, y - h, x1, y + h)
            for x in self.spines.get(n, []):
                if s.x0 - 1e-6 <= x <= s.x1 + 1e-6:
                    self._via2(x, y, n)

    def _tap_for(self, ch: Channel, side: str) -> TapP:
        for items, chans in ((self.nitems, self.nchans), (self.pitems, self.pchans)):
            if ch in chans:
                k = chans.index(ch)
                return items[k] if side == "hi" else items[k + 1]
        raise AssertionError(ch.name)

    def _via1(self, x, y, net: str, stub_w: float = 0.0):
        """Via1 with its Metal1 pad; a second via of the same track closer than V1.b shares the first (the pads
        joined), and so does one whose Metal1 stub (stub_w wide) would pass the other's closer than M1.b."""
        self._via("via1", "metal1", x, y, net, horizontal=True, stub_w=stub_w)

    def _via2(self, x, y, net: str):
        """Via2 on a spine; one closer than V2.b to another on the same spine shares it (Metal2 joined)."""
        self._via("via2", "metal2", x, y, net, horizontal=False)

    def _via(self, via, pad, x, y, net: str, horizontal: bool, stub_w: float = 0.0):
        R, D = self.R, self.D
        h = R["via_w"] / 2
        e = h + R["via_enc"]
        key = (via, net, _g(y)) if horizontal else (via, net, _g(x))
        pos = _g(x) if horizontal else _g(y)
        near = [q for q, w in self._vias.get(key, [])
                if abs(q - pos) < max(R["via_w"] + R["via_s"], (w + stub_w) / 2 + R["m1_s"])]
        if near:
            q = near[0]
            if horizontal:
                D.rect(pad, min(q, x) - e, y - e, max(q, x) + e, y + e)
            else:
                t = R["track_w"] / 2
                D.rect(pad, x - t, min(q, y) - t, x + t, max(q, y) + t)
            return
        self._vias.setdefault(key, []).append((pos, stub_w))
        D.rect(via, x - h, y - h, x + h, y + h)
        if horizontal:
            D.rect(pad, x - e, y - e, x + e, y + e)

    # ---------------------------------------------------------------- spines
    def _draw_spines(self):
        R, D = self.R, self.D
        h = R["track_w"] / 2
        # the supplies: a via stack on every tap of theirs under the left spine
        for t in self.ntaps + self.ptaps:
            x = self.spines[t.net][0]
            self._via_stack(x, _g((t.y0 + t.y1) / 2), t.net)
        # one M3 line per (x, net): the supplies share the left x but not the height (NMOS below, NWell above)
        for n, xs in self.spines.items():
            for x in xs:
                ys = [y for y in self._spine_points(n, x)]
                if len(ys) < 2:
                    continue
                y0, y1 = min(ys) - h, max(ys) + h
                short = R["min_track"] - (y1 - y0)          # M3.d: a spine of two close points made long enough
                if short > 0:
                    y0, y1 = y0 - short / 2, y1 + short / 2
                D.rect("metal3", x - h, y0, x + h, y1)
                if is_in(n):
                    self._quiet("metal3", x - h, y0, x + h, y1)
        self._draw_straps()

    def _draw_straps(self):
        """Metal4 from a net's spine on one half to its spine on the other, a Via3 on each (the pair's DAC)."""
        R, D = self.R, self.D
        h = R["via_w"] / 2
        e = h + R["via_enc"]
        t = R["track_w"] / 2
        for n, y in sorted(self.straps.items()):
            xs = [x for x in self.spines[n] if self._spine_points(n, x)]      # the spines a track reaches
            D.rect("metal4", min(xs) - e, y - t, max(xs) + e, y + t)
            for x in xs:
                D.rect("via3", x - h, y - h, x + h, y + h)

    def _quiet(self, layer: str, x0, y0, x1, y1):
        """A shape of the terminal's net: the fill keeps FILL['quiet_away'] from it (layout.fill)."""
        self.quiet.setdefault(layer, []).append((x0, y0, x1, y1))

    def _spine_points(self, net: str, x: float) -> list:
        ys = []
        for ch in self.channels:
            for s in ch.segments_of(net):
                if s.x0 - 1e-6 <= x <= s.x1 + 1e-6:
                    ys.append(ch.seg_y(s))
        if net == "vss":
            ys += [_g((t.y0 + t.y1) / 2) for t in self.ntaps]
        elif net == "vdd":
            ys += [_g((t.y0 + t.y1) / 2) for t in self.ptaps]
        for w in self.wells:
            if w.well.net == net:
                o, h = w.box("outer"), w.box("hole")
                for c in w.vias:
                    xs = _g((o[0] + h[0]) / 2) if c == "l" else _g((o[2] + h[2]) / 2)
                    if abs(xs - x) < 1e-6:
                        ys.append(self._via_y(w, xs))
        if ys and self.straps.get(net) is not None:     # a spine reached by a track meets the net's strap
            ys.append(self.straps[net])
        return ys

    def _via_y(self, w: WellP, x: float) -> float:
        """Height of a well's via stack on its ring side at x: the island nearest the top that no track crosses
        within Mn.b of its Metal2 pad (another net's would short; its own would leave a notch)."""
        R = self.R
        clear = R["m2_pad"] / 2 + R["mn_s"] + R["track_w"] / 2
        others = [ch.seg_y(s) for ch in self.channels for s in ch.segments.values()
                  if s.x0 - clear <= x <= s.x1 + clear]
        ys = self._spread(self._island_y(w, "b"), self._island_y(w, "t"))
        for y in sorted(ys, reverse=True):
            if all(abs(y - o) >= clear for o in others):
                return y
        raise RuntimeError(f"no place on {w.well.name}'s ring for its via stack")

    # ---------------------------------------------------------------- wells, oxide, outline
    def _draw_wells_and_oxide(self):
        R, D = self.R, self.D
        for items in (self.nitems, self.pitems):       # one ThickGateOx over the rows between two taps
            groups, cur = [], []
            for it in items:
                if isinstance(it, TapP):
                    if cur:
                        groups.append(cur)
                    cur = []
                else:
                    cur.append(it.bbox())
            for bs in groups:
                D.rect("tgo", min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs),
                       max(b[3] for b in bs))
        for w in self.wells:
            D.rect("tgo", *w.rp.bbox())
        e = R["nw_e"]
        x0 = min(t.x0 for t in self.ptaps) - e
        x1 = max(t.x1 for t in self.ptaps) + e
        self.nwell = (x0, self.y_nw, x1, _g(self.ptaps[-1].y1 + e))
        D.rect("nwell", *self.nwell)

    def _draw_pins(self):
        R, D = self.R, self.D
        h = R["track_w"] / 2
        for pn in self.plan.pins:
            if pn in ("vss", "vdd"):
                t = (self.ntaps if pn == "vss" else self.ptaps)[0]
                x, y = _g(t.x0 + R["pin_len"]), _g((t.y0 + t.y1) / 2)
                D.text(T.PIN_TEXT["metal1"], pn, x, y)
                D.rect("metal1_pin", t.x0, t.y0, t.x0 + 2 * R["pin_len"], t.y1)
                self.pins[pn] = (x, y)
                continue
            found = [(ch, s) for ch in self.channels for s in ch.segments_of(pn)]
            if not found:
                raise AssertionError(f"pin {pn} has no track")
            ch, s = found[0]
            e = R["via_w"] / 2 + R["via_enc"]
            x0, y = s.x0 - e, ch.seg_y(s)
            D.text(T.PIN_TEXT["metal2"], pn, _g(x0 + R["pin_len"] / 2), y)
            D.rect("metal2_pin", x0, y - h, x0 + R["pin_len"], y + h)
            self.pins[pn] = (_g(x0 + R["pin_len"] / 2), y)

    def _record(self):
        k = T.FILL["keepout"]
        for rp in self.nrows + self.prows + [w.rp for w in self.wells]:
            if rp.row.matched:
                b = rp.bbox()
                self.keepout.append((b[0] - k, b[1] - k, b[2] + k, b[3] + k))
        xs0 = [t.x0 for t in self.ntaps] + [self.nwell[0]] + [w.box("outer")[0] for w in self.wells]
        xs1 = [t.x1 for t in self.ntaps] + [self.nwell[2]] + [w.box("outer")[2] for w in self.wells]
        self.core = (_g(min(xs0)), 0.0, _g(max(xs1)), self.nwell[3])
