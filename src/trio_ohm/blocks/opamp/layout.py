"""Layout of the op-amp (KLayout Python, klayout.db): floorplan, device rows, channel routing, passives.

Floorplan, bottom to top, all blocks left-aligned:

    B4  n-well tp             P pair MP1/MP2 ABBA x 5, dummies DP1
    B1  substrate (vss ring)  N1: MN3/MN4 row A (U3 U4) + M7     N2: MN3/MN4 row B (U4 U3) + MB2 MB1 MB7 MS2
                              N3: MNT, MNC3/MNC4, MS3, MB6, RB (rppd serpentine)
    B2  isolbox (tn)          N pair MN1/MN2, ABBA x 4, dummies DN1 at both ends
    B3  n-well vdd            P1: MP3/MP4 ABBA x 5, dummies DP3     P2: MPT, MPC3/MPC4, M6, MRZ, MB3 MB4 MB5 MB8, MS1
    MIM (cap_cmim, Metal5/TopMetal1) over the upper right corner, its Metal5 plate on out

The order puts each folding node next to both its ends: fbl/fbr (P pair drains, NMOS cascode sources, mirror
drains) between B4 and B1, ftl/ftr (N pair drains, top sources, PMOS cascodes) between B2 and B3.

Every row has a gate channel below it and an S/D channel above it (Metal2 tracks, one per net); strips and gate
heads reach their track by a Metal1 stub and a Via1. A net with tracks in more than one channel (or a pin, or a
net of the passives) gets a vertical Metal3 spine over the rows, at the x that adds the least Metal2 to its
tracks (OpampLayout._place_spines), labelled with the net's name; the sensitive nets (SENSITIVE) get no Metal3
neighbour along their spine, and the fill keeps off their spines (QUIET_NETS). Each block is closed by a tap ring
(Metal1 on Activ) that the tracks cross on Metal2. Matched groups are common centroid: the input pairs and the
top sources ABBA (one row, drains shared by the two fingers of one device), the bottom mirror's series stacks
(B A A B units, sources on vss at both ends) in two rows U3 U4 / U4 U3.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ...kits import sg13g2_layout as T
from ...layout.drawer import Drawer, _g
from ...layout import primitives as P
from ...layout.primitives import Seg

HERE = Path(__file__).resolve().parent
CELL = "opamp"
PINS = ["inp", "inn", "out", "vdd", "vss"]

TAP_W = 0.80            # ring / tap bar width
GAPX = 0.60             # ring inner edge to the first / last Activ of a row (M1.b, pSD.d, Act.b with margin)
TRACK_W = T.R["track_w"]
PITCH = T.R["track_pitch"]
GATE_TO_TRACK = T.R["gate_to_track"]     # Activ bottom (gate side) to the first gate track
SD_TO_TRACK = 0.45                       # tallest Activ top to the first S/D track
TAP_TO_TRACK = 0.35                      # tap edge to a track centre (via pad + M1.b)
ROW_TO_TAP = 0.80                        # Activ to a tap when the channel has no track
# outline to outline of two blocks, by the wells that meet: NW.b1 1.8 between NWells of different nets; NBL.d 2.2
# from nBuLay (0.4 inside the isolbox outline) to another net's NWell; NW.f1 0.62 from an NWell to a P+ tie in TGO
BLOCK_GAP = {("sub", "iso"): 1.0, ("iso", "nwell"): 1.9, ("nwell", "nwell"): 1.9, ("sub", "nwell"): 1.0}
TGO_OVER = 0.30                          # ThickGateOx beyond a ring's outer edge
NW_OVER = 0.62                           # NW.e1: NWell enclosure of an N+ tie in ThickGateOx
ISO_GAP = 0.62                           # NW.f1: isolbox NWell to the p-well's P+ tie
# Metal1 of a tap ring beyond the ring's Activ, outward (inside the block's outline: TGO_OVER / NW_OVER); the cell has
# no free column left for Metal1 fill, and the matched rows keep the fill off, so the rings carry the M1.j density
RING_M1_OUT = {"sub": 0.30, "nwell": 0.50}
COL_GAP = 0.50                           # blocks to the first spine
RPPD_PITCH = 1.90                        # rppd bodies side by side (Sal.b 0.42 between their SalBlocks)
RPPD_W = 1.0
MIM_ISLAND = 1.6                         # Metal5 island of the cz landing (TopVia1 + Via4)
MIM_GAP = 1.2                            # between the MIMs of an array (MIM.b 0.6), under one Metal5 and one TopMetal1 plate
# high-impedance / folding nodes and the compensation node: no Metal3 neighbour along their spines
SENSITIVE = ("o1", "xl", "fbl", "fbr", "ftl", "ftr", "cz")
# nets whose wiring the metal fill keeps away from (layout.fill quiet): floating fill next to a track couples it to
# the neighbouring nets; o1 and the folding nodes cost the most phase margin per fF (NOTES.md, layout round 2)
QUIET_NETS = ("o1", "fbl", "fbr", "ftl", "ftr", "cz")
RES_TGO = 0.20                           # rppd pSD to the edge of the ThickGateOx hole over it


# ------------------------------------------------------------------------------------------------- netlist
def read_netlist(path: Path = HERE / "opamp.spice") -> dict:
    """Instances of the schematic subckt: name -> {nets, model, params (um)}."""
    out = {}
    for ln in path.read_text().splitlines():
        if not ln.startswith("X"):
            continue
        w = ln.split()
        nets = [x for x in w[1:] if "=" not in x]
        model = nets.pop()
        pr = {}
        for x in w[1:]:
            if "=" in x:
                k, v = x.split("=")
                pr[k] = float(v[:-1]) if v.endswith("u") else float(v)
        out[w[0][1:]] = {"nets": nets, "model": model, "p": pr}
    return out


def _fw(dev: dict) -> tuple[float, float]:
    """Finger width and L [um] of an instance."""
    return round(dev["p"]["w"] / dev["p"].get("ng", 1), 4), dev["p"]["l"]


# ------------------------------------------------------------------------------------------------- rows
@dataclass
class Res:
    """rppd serpentine as a row element: n bodies, joined alternately at the bottom and top heads; both
    terminals at the top (n even)."""
    a: str
    b: str
    lengths: list
    w: float = RPPD_W
    x: float = 0.0
    y: float = 0.0
    kind: str = "r"
    name: str = "RB"

    def width(self) -> float:
        return (len(self.lengths) - 1) * RPPD_PITCH + self.w + 2 * P.RPPD_PSD_X

    @property
    def h(self) -> float:
        return max(self.lengths) + P.RPPD_PSD_Y


def seg_simple(N: dict, name: str, kind: str) -> Seg:
    d = N[name]
    dn, g, s, b = d["nets"]
    wf, l = _fw(d)
    n = int(d["p"].get("ng", 1))
    strips = [s if k % 2 == 0 else dn for k in range(n + 1)]
    return Seg(kind, wf, l, [g] * n, strips, [name] * n, name=name)


def seg_stack(N: dict, names: list, kind: str) -> Seg:
    """A series stack drawn as one diffusion: names from the top (drain) device to the bottom one; the
    strips run bottom source ... top drain."""
    devs = [N[n] for n in names][::-1]
    wf, l = _fw(devs[0])
    strips = [devs[0]["nets"][2]] + [d["nets"][0] for d in devs]
    return Seg(kind, wf, l, [d["nets"][1] for d in devs], strips, [n for n in names][::-1], name=names[0])


def seg_abba(N: dict, a: str, b: str, kind: str, units: int | None = None) -> Seg:
    """A and B (common source) as ABBA x units (default: ng / 2 of A, every finger of both devices in the row):
    drains on the even strips, shared by two fingers of one device; the sources on the odd strips."""
    da, db = N[a], N[b]
    units = units or int(da["p"]["ng"]) // 2
    if 2 * units != int(da["p"]["ng"]) or int(db["p"]["ng"]) != int(da["p"]["ng"]):
        raise ValueError(f"{a}/{b}: ABBA x {units} needs ng = {2 * units} on both (ng {da['p']['ng']:g}, {db['p']['ng']:g})")
    wf, l = _fw(da)
    seq = "ABBA" * units
    gates = [(da if c == "A" else db)["nets"][1] for c in seq]
    devs = [a if c == "A" else b for c in seq]
    src = da["nets"][2]
    strips = []
    for k in range(len(seq) + 1):
        if k % 2:
            strips.append(src)
        else:
            c = seq[min(k, len(seq) - 1)]
            strips.append((da if c == "A" else db)["nets"][0])
    return Seg(kind, wf, l, gates, strips, devs, name=f"{a}/{b}")


def seg_stack_unit(N: dict, top: str, bot: str, kind: str) -> list:
    """Unit B A A B of a 2-device series stack (top over bot): vss | bot | mid | top | drain | top | mid | bot | vss."""
    t, b = N[top], N[bot]
    return [(b["nets"][1], b["nets"][0], bot), (t["nets"][1], t["nets"][0], top),
            (t["nets"][1], t["nets"][2], top), (b["nets"][1], b["nets"][2], bot)], b["nets"][2]


def seg_mirror_row(N: dict, order: list, kind: str) -> Seg:
    """Bottom-mirror stacks: units in order, e.g. [("MN3A", "MN3B"), ("MN4A", "MN4B")]; the units share their
    source strips (vss)."""
    gates, strips, devs = [], [], []
    for top, bot in order:
        fs, src = seg_stack_unit(N, top, bot, kind)
        if not strips:
            strips.append(src)
        for g, right, dev in fs:
            gates.append(g)
            strips.append(right)
            devs.append(dev)
    d = N[order[0][0]]
    wf, l = _fw(d)
    return Seg(kind, wf, l, gates, strips, devs, name="+".join(t for t, _ in order))


def dummy(N: dict, name: str, kind: str, fingers_used: list) -> Seg:
    d = N[name]
    net = d["nets"][3]
    wf, l = _fw(d)
    fingers_used.append(name)
    return Seg(kind, wf, l, [net], [net, net], [name], name=name)


@dataclass
class Block:
    name: str
    kind: str                   # n / p
    well: str                   # sub / nwell / iso
    net: str                    # the ring's (bulk) net
    rows: list
    ring: tuple = ()
    outer: tuple = ()
    iso: dict = field(default_factory=dict)


def floorplan(N: dict) -> list:
    used = []
    rbs = [N[k] for k in sorted((k for k in N if re.fullmatch(r"RB\d+", k)), key=lambda k: int(k[2:]))]
    B1 = Block("B1", "n", "sub", "vss", [
        [dummy(N, "DN3A", "n", used), seg_mirror_row(N, [("MN3A", "MN3B"), ("MN4A", "MN4B")], "n"),
         dummy(N, "DN3A", "n", used), seg_simple(N, "M7", "n")],
        [dummy(N, "DN3B", "n", used), seg_mirror_row(N, [("MN4A", "MN4B"), ("MN3A", "MN3B")], "n"),
         dummy(N, "DN3B", "n", used), seg_simple(N, "MB2", "n"), seg_simple(N, "MB1", "n"),
         seg_simple(N, "MB7", "n"), seg_simple(N, "MS2", "n")],
        [seg_simple(N, "MNT", "n"), seg_simple(N, "MNC3", "n"), seg_simple(N, "MNC4", "n"),
         seg_simple(N, "MS3", "n"), seg_stack(N, ["MB6A", "MB6B"], "n"),
         Res(rbs[0]["nets"][0], rbs[-1]["nets"][1], [r["p"]["l"] for r in rbs])],
    ])
    B2 = Block("B2", "n", "iso", "tn", [
        [dummy(N, "DN1", "n", used), seg_abba(N, "MN1", "MN2", "n"), dummy(N, "DN1", "n", used)],
    ])
    B3 = Block("B3", "p", "nwell", "vdd", [
        [dummy(N, "DP3", "p", used), seg_abba(N, "MP3", "MP4", "p"), dummy(N, "DP3", "p", used)],
        [seg_simple(N, "MPT", "p"), seg_simple(N, "MPC3", "p"), seg_simple(N, "MPC4", "p"),
         seg_simple(N, "M6", "p"), seg_simple(N, "MRZ", "p"), seg_simple(N, "MB3", "p"),
         seg_simple(N, "MB4", "p"), seg_simple(N, "MB5", "p"), seg_simple(N, "MB8", "p"),
         seg_stack(N, ["MS1A", "MS1B", "MS1C", "MS1D"], "p")],
    ])
    B4 = Block("B4", "p", "nwell", "tp", [
        [dummy(N, "DP1", "p", used), seg_abba(N, "MP1", "MP2", "p"), dummy(N, "DP1", "p", used)],
    ])
    return [B4, B1, B2, B3]


# ------------------------------------------------------------------------------------------------- router
@dataclass
class Pt:
    net: str
    x: float
    y_from: float               # where the Metal1 stub starts (strip top / gate pad bottom / ring)
    kind: str                   # strip / gate / ring / res


@dataclass
class Chan:
    name: str
    down: bool                  # a gate channel: tracks below the row, stubs go down
    y0: float = 0.0             # first track (nearest the row)
    pts: list = field(default_factory=list)
    nets: list = field(default_factory=list)

    def y(self, net: str) -> float:
        k = self.nets.index(net)
        return _g(self.y0 - k * PITCH) if self.down else _g(self.y0 + k * PITCH)

    def ntracks(self) -> int:
        return len(self.nets)


class OpampLayout:
    def __init__(self, netlist: Path = HERE / "opamp.spice", cell: str = CELL):
        self.N = read_netlist(netlist)
        self.blocks = floorplan(self.N)
        self.D = Drawer(cell)
        self.chans: list[Chan] = []
        self.spines: dict = {}
        self.spine_pts: dict = {}       # net -> extra y points a spine must reach (via stacks of the passives)
        self.keepout = []
        self.quiet = {}                 # layer -> wiring boxes of QUIET_NETS (the metal fill keeps FILL['quiet_away'] off)
        self.info = {}

    # --------------------------------------------------------------------------------------------- nets
    def _net_strips(self) -> dict:
        use = {}
        for b in self.blocks:
            for row in b.rows:
                for s in row:
                    if isinstance(s, Seg):
                        for n in s.strips:
                            use[n] = use.get(n, 0) + 1
        return use

    # --------------------------------------------------------------------------------------------- place
    def build(self):
        use = self._net_strips()
        passive = {n for d in self.N.values() if not d["model"].startswith("sg13_hv") for n in d["nets"]}
        local = {n for n, c in use.items() if c == 1 and n not in PINS and n not in passive}
        y = 0.0
        x_left = 0.0
        iso_pad = P.ISO_RING + ISO_GAP
        for b in self.blocks:
            pad = iso_pad if b.well == "iso" else (NW_OVER if b.well == "nwell" else TGO_OVER)
            inner_w = max(sum(s.width() for s in row) + P.SEG_GAP * (len(row) - 1) for row in b.rows)
            rx0 = x_left + pad
            rx1 = rx0 + 2 * (TAP_W + GAPX) + inner_w
            ry0 = y + pad
            yc = ry0 + TAP_W                       # top of the tap below the current row
            first = None
            for i, row in enumerate(b.rows):
                gch, sch = Chan(f"{b.name}.r{i}.g", True), Chan(f"{b.name}.r{i}.sd", False)
                self._row_points(row, gch, sch, local)
                if i == 0:                      # the ring's own net: a via on the ring's right bar
                    first = gch
                ng = len({p.net for p in gch.pts}) + (1 if i == 0 else 0)
                y_row = _g(yc + (TAP_TO_TRACK + (ng - 1) * PITCH + GATE_TO_TRACK if ng else GATE_TO_TRACK))
                # rows: place x, y
                x = rx0 + TAP_W + GAPX
                for s in row:
                    s.x, s.y = _g(x), y_row
                    x += s.width() + P.SEG_GAP
                gch.y0 = _g(y_row - GATE_TO_TRACK)
                top = y_row + max(s.w if isinstance(s, Seg) else s.h for s in row)
                ns = len({p.net for p in sch.pts})
                sch.y0 = _g(top + SD_TO_TRACK)
                yc = _g(sch.y0 + (ns - 1) * PITCH + TAP_TO_TRACK if ns else top + ROW_TO_TAP)
                # gate / strip points now that the rows are placed
                self._row_points(row, gch, sch, local, placed=True)
                self.chans += [gch, sch]
                b.rows[i] = row
                if i < len(b.rows) - 1:
                    yc += TAP_W             # the tap bar between two rows
            ry1 = yc + TAP_W
            b.ring = (_g(rx0), _g(ry0), _g(rx1), _g(ry1))
            first.pts.append(Pt(b.net, _g(rx1 - TAP_W / 2), None, "ring"))
            b.outer = (rx0 - pad, ry0 - pad, rx1 + pad, ry1 + pad)
            nxt = self.blocks[self.blocks.index(b) + 1].well if b is not self.blocks[-1] else b.well
            y = b.outer[3] + BLOCK_GAP.get((b.well, nxt), BLOCK_GAP.get((nxt, b.well), 2.5))
        for ch in self.chans:
            ch.nets = sorted({p.net for p in ch.pts}, key=lambda n: min(p.x for p in ch.pts if p.net == n))
        # spines: one vertical Metal3 spine per net with tracks in more than one channel (and the pins, cz), each
        # over its own tracks (distributed columns over the rows), so that a track runs only across its own pins
        count = {}
        for ch in self.chans:
            for n in ch.nets:
                count[n] = count.get(n, 0) + 1
        need = sorted({n for n, c in count.items() if c > 1} | set(PINS) | {"cz"})
        self.xmax = _g(max(b.outer[2] for b in self.blocks) + COL_GAP)
        self.ymax_blocks = self.blocks[-1].outer[3]
        self.spines = self._place_spines(need)
        self._draw()

    def _caps(self) -> list:
        """C_c: one MIM (CC), or an array CC1..CCn of equal ones where C_c exceeds the kit's largest MIM device."""
        return [self.N[k] for k in sorted((k for k in self.N if re.fullmatch(r"CC\d*", k)), key=lambda k: int(k[2:] or 0))]

    def _mim_geometry(self) -> dict:
        caps = self._caps()
        side_w, side_l = caps[0]["p"]["w"], caps[0]["p"]["l"]
        cols = math.ceil(math.sqrt(len(caps)))
        rows = math.ceil(len(caps) / cols)
        tw = side_w if cols == 1 else cols * side_w + (cols - 1) * MIM_GAP
        tl = side_l if rows == 1 else rows * side_l + (rows - 1) * MIM_GAP
        e = P.MIM_M5_ENC
        x0 = _g(self.xmax - tw - e - COL_GAP / 2)
        y0 = _g(max(self.ymax_blocks, 0) - tl - e)
        return {"x0": x0, "y0": y0, "w": tw, "l": tl, "ym": _g(y0 + tl / 2),
                "yi": _g(y0 - e - 1.0 - MIM_ISLAND / 2), "cols": cols, "rows": rows, "n": len(caps),
                "side": (side_w, side_l)}

    def _place_spines(self, need: list) -> dict:
        """x of each spine. Ideal x: the one that adds the least Metal2 to the net's tracks (sum over its tracks of
        the distance from the track's pin span; a weighted median). Legalised on a slot grid of the track pitch:
        two spines share a slot only where their y ranges are 1 um apart; a sensitive net (SENSITIVE) keeps both
        neighbour slots empty over its y range (no Metal3 neighbour, 0.72 um instead of 0.21 um to the next
        spine). out and cz stay under the MIM, which they reach by via stacks."""
        mim = self._mim_geometry()
        spans, yr = {}, {}
        for ch in self.chans:
            for n in ch.nets:
                if n in need:
                    xs = [p.x for p in ch.pts if p.net == n]
                    spans.setdefault(n, []).append((min(xs), max(xs)))
                    yr.setdefault(n, []).append(ch.y(n))
        CC = self._caps()[0]["nets"]
        yr.setdefault(CC[1], []).append(mim["ym"])
        yr.setdefault(CC[0], []).append(mim["yi"])
        xlo = _g(min(b.outer[0] for b in self.blocks) + COL_GAP)
        nslot = int((self.xmax - COL_GAP - xlo) / PITCH)
        slot_x = [_g(xlo + TRACK_W / 2 + k * PITCH) for k in range(nslot)]
        mim_ok = [k for k, x in enumerate(slot_x) if mim["x0"] + 2.0 <= x <= mim["x0"] + mim["w"] - 2.0]
        occ = {k: [] for k in range(nslot)}         # slot -> [(y0, y1, net)]
        sens = set(SENSITIVE)

        def cost(n, x):
            return sum(max(0.0, a - x) + max(0.0, x - b) for a, b in spans.get(n, []))

        def clash(k, y0, y1, n):
            for j in (k - 1, k, k + 1):
                for a, b, m in occ.get(j, []):
                    gap = 1.0 if j == k else 0.0
                    if a - gap < y1 and y0 < b + gap and (j == k or n in sens or m in sens):
                        return True
            return False

        order = [n for n in SENSITIVE if n in need] + sorted((n for n in need if n not in sens),
                                                             key=lambda n: -len(spans.get(n, [])))
        out = {}
        for n in order:
            y0, y1 = min(yr[n]) - 0.25, max(yr[n]) + 0.25
            pts = sorted({v for s in spans.get(n, []) for v in s})
            ideal = min(pts, key=lambda x: (cost(n, x), x)) if pts else mim["x0"] + mim["w"] / 2
            allowed = mim_ok if n in CC else range(nslot)
            for k in sorted(allowed, key=lambda k: (cost(n, slot_x[k]), abs(slot_x[k] - ideal))):
                if not clash(k, y0, y1, n):
                    occ[k].append((y0, y1, n))
                    out[n] = slot_x[k]
                    break
            else:
                raise RuntimeError(f"no slot for the spine of {n}")
        self.spine_cost = {n: round(cost(n, x), 2) for n, x in out.items()}
        return out
        self._draw()

    def _row_points(self, row, gch, sch, local, placed=False):
        if not placed:          # only the nets (for the channel heights)
            for s in row:
                if isinstance(s, Seg):
                    for g in s.gates:
                        gch.pts.append(Pt(g, 0, 0, "gate"))
                    for n in s.strips:
                        if n not in local:
                            sch.pts.append(Pt(n, 0, 0, "strip"))
                else:
                    sch.pts += [Pt(s.a, 0, 0, "res"), Pt(s.b, 0, 0, "res")]
            return
        gch.pts.clear()
        sch.pts.clear()
        for s in row:
            if isinstance(s, Seg):
                for k, g in enumerate(s.gates):
                    gx0, gx1 = s.gate_x(k)
                    gch.pts.append(Pt(g, _g((gx0 + gx1) / 2), s.y - P.HEAD_CNT, "gate"))
                for k, n in enumerate(s.strips):
                    if n not in local:
                        sch.pts.append(Pt(n, _g(s.strip_x(k)), s.y + s.w, "strip"))
            else:
                xa = s.x + P.RPPD_PSD_X + s.w / 2
                xb = xa + (len(s.lengths) - 1) * RPPD_PITCH
                sch.pts += [Pt(s.a, _g(xa), None, "res"), Pt(s.b, _g(xb), None, "res")]

    # --------------------------------------------------------------------------------------------- draw
    def _draw(self):
        D = self.D
        for b in self.blocks:
            self._draw_block(b)
        for ch in self.chans:
            self._draw_chan(ch)
        self._draw_mim()
        self._draw_spines()

    def _draw_block(self, b: Block):
        D = self.D
        rx0, ry0, rx1, ry1 = b.ring
        ptap = b.kind == "n"
        P.draw_ring(D, b.ring, TAP_W, ptap)
        if b.well != "iso":         # the ring's Metal1 widened outward (lower tie resistance; Metal1 density, M1.j)
            e = RING_M1_OUT[b.well]
            for bx in ((rx0 - e, ry0 - e, rx1 + e, ry0), (rx0 - e, ry1, rx1 + e, ry1 + e),
                       (rx0 - e, ry0, rx0, ry1), (rx1, ry0, rx1 + e, ry1)):
                D.rect("metal1", *bx)
        # tap bars between rows
        for i in range(len(b.rows) - 1):
            sd = next(c for c in self.chans if c.name == f"{b.name}.r{i}.sd")
            row = b.rows[i]
            top = max(s.y + (s.w if isinstance(s, Seg) else s.h) for s in row)
            ns = len(sd.nets)
            y0 = _g(sd.y0 + (ns - 1) * PITCH + TAP_TO_TRACK if ns else top + ROW_TO_TAP)
            c = TAP_W + 0.2
            P.draw_tap(D, rx0, y0, rx1, y0 + TAP_W, ptap, cnt_box=(rx0 + c, y0, rx1 - c, y0 + TAP_W))
        for row in b.rows:
            for s in row:
                if isinstance(s, Seg):
                    P.draw_mos(D, s)
                else:
                    self._draw_res(s)
        t = TGO_OVER
        self._tgo(b, (rx0 - t, ry0 - t, rx1 + t, ry1 + t))
        if b.well == "nwell":
            D.rect("nwell", *b.outer)
        if b.well == "iso":
            g = ISO_GAP
            iso = P.draw_isolbox(D, (rx0 - g, ry0 - g, rx1 + g, ry1 + g))
            b.iso = iso
            ym = (ry0 + ry1) / 2
            D.rect("metal1", rx1 - TAP_W, ym - 1.0, iso["m1_inner"][2] + 0.1, ym + 1.0)   # p-well tie to the ring
        k = T.FILL["keepout"]           # fill kept off the matched rows (input pairs, top sources, bottom mirror)
        for row in b.rows:
            ms = [s for s in row if isinstance(s, Seg) and ("/" in s.name or "+" in s.name)]
            if ms:
                self.keepout.append((min(s.x for s in ms) - k - 10, min(s.y for s in ms) - k - P.HEAD,
                                     max(s.x + s.width() for s in ms) + k + 10, max(s.y + s.w for s in ms) + k))

    def _tgo(self, b: Block, box):
        """ThickGateOx over the block, with a hole over an rppd (the kit LVS takes no poly resistor in TGO)."""
        D = self.D
        db = D.db
        reg = db.Region(db.DBox(*box).to_itype(D.ly.dbu))
        for row in b.rows:
            for r in row:
                if isinstance(r, Res):
                    hole = (r.x - RES_TGO, r.y - P.RPPD_PSD_Y - RES_TGO, r.x + r.width() + RES_TGO,
                            r.y + r.h + RES_TGO)
                    hole = tuple(_g(v) for v in hole)
                    reg -= db.Region(db.DBox(*hole).to_itype(D.ly.dbu))
        D.top.shapes(D.li("tgo")).insert(reg)

    def _draw_res(self, r: Res):
        D = self.D
        x = r.x + P.RPPD_PSD_X
        pads = []
        for k, l in enumerate(r.lengths):
            pads.append(P.draw_rppd(D, x + k * RPPD_PITCH, r.y, r.w, l))
        for k in range(len(pads) - 1):           # bottom bridges after even bodies, top after odd ones
            key = "bottom" if k % 2 == 0 else "top"
            a, b = pads[k][key], pads[k + 1][key]
            D.rect("metal1", a[0], min(a[1], b[1]), b[2], max(a[3], b[3]))
        r.pads = pads

    def _draw_chan(self, ch: Chan):
        D = self.D
        h = TRACK_W / 2
        for p in ch.pts:
            yt = ch.y(p.net)
            if p.kind == "ring":
                P.draw_via(D, 1, p.x, yt, pad=0.29)
                continue
            if p.kind == "res":
                r = self._res_at(p.x)
                pad = r["top"]
                y_from = pad[3]
            elif p.kind == "gate":
                y_from = p.y_from
            else:
                y_from = p.y_from
            w = 0.20
            D.rect("metal1", p.x - w / 2, min(y_from, yt), p.x + w / 2, max(y_from, yt))
            P.draw_via(D, 1, p.x, yt, pad=0.29)
        for n in ch.nets:
            xs = [p.x for p in ch.pts if p.net == n]
            if n in self.spines:
                xs.append(self.spines[n])
            y = ch.y(n)
            x0, x1 = min(xs) - 0.145, max(xs) + 0.145
            if x1 - x0 < T.R["min_track"]:
                x1 = x0 + T.R["min_track"]
            D.rect("metal2", x0, y - h, x1, y + h)
            if n in self.spines:
                self.spine_pts.setdefault(n, []).append(y)

    def _res_at(self, x):
        for b in self.blocks:
            for row in b.rows:
                for s in row:
                    if isinstance(s, Res):
                        for pd in s.pads:
                            if pd["top"][0] - 1e-6 <= x <= pd["top"][2] + 1e-6:
                                return pd
        raise KeyError(x)

    def _draw_mim(self):
        """cap_cmim in the upper right corner over the top blocks and the spines: Metal5 plate (MINUS) on out,
        TopMetal1 (PLUS) on cz, each taken down to its Metal3 spine by a via stack."""
        D = self.D
        cc = self._caps()[0]
        plus, minus = cc["nets"][0], cc["nets"][1]
        g = self._mim_geometry()
        x0, y0, side_w, side_l = g["x0"], g["y0"], g["w"], g["l"]
        if g["n"] == 1:
            mim = P.draw_mim(D, x0, y0, side_w, side_l)
        else:       # the array: each MIM with its Vmim, then one Metal5 plate and one TopMetal1 plate over them all
            sw, sl = g["side"]
            for k in range(g["n"]):
                P.draw_mim(D, _g(x0 + (k % g["cols"]) * (sw + MIM_GAP)), _g(y0 + (k // g["cols"]) * (sl + MIM_GAP)), sw, sl)
            e = P.MIM_M5_ENC
            mim = {"bottom": (x0 - e, y0 - e, x0 + side_w + e, y0 + side_l + e),
                   "top": (x0 + P.MIM_TM1_IN, y0 + P.MIM_TM1_IN, x0 + side_w - P.MIM_TM1_IN, y0 + side_l - P.MIM_TM1_IN)}
            D.rect("metal5", *mim["bottom"])
            D.rect("topmetal1", *mim["top"])
        self.mim = mim
        # MINUS (Metal5) to its spine: Via4 + Via3 under the plate
        xm = self.spines[minus]
        ym = g["ym"]
        self._via3(xm, ym)
        P.draw_via(D, 4, xm, ym, n=2)
        self.spine_pts.setdefault(minus, []).append(ym)
        # PLUS: TopMetal1 tongue down beyond the Metal5 plate to a TopVia1 on a Metal5 island, then Via4/Via3
        xp = self.spines[plus]
        isl = MIM_ISLAND
        yi = g["yi"]
        D.rect("topmetal1", xp - 1.0, yi - 1.0, xp + 1.0, mim["top"][1] + 1.0)
        D.rect("metal5", xp - isl / 2, yi - isl / 2, xp + isl / 2, yi + isl / 2)
        D.rect("topvia1", xp - 0.21, yi - 0.21, xp + 0.21, yi + 0.21)
        P.draw_via(D, 4, xp, yi, n=2)
        self._via3(xp, yi)
        self.spine_pts.setdefault(plus, []).append(yi)
        self.mim_box = mim["bottom"]

    def _via3(self, x, y):
        """Via3 on a spine: the spine itself is the Metal3 pad (no wider pad next to the neighbour spines)."""
        D = self.D
        v = T.R["via_w"] / 2
        D.rect("via3", x - v, y - v, x + v, y + v)
        D.rect("metal3", x - TRACK_W / 2, y - 0.2, x + TRACK_W / 2, y + 0.2)
        D.rect("metal4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def _draw_spines(self):
        D = self.D
        h = TRACK_W / 2
        ytop = 0.0
        for n, x in self.spines.items():
            ys = self.spine_pts.get(n, [])
            if not ys:
                raise RuntimeError(f"spine {n} reaches nothing")
            y0, y1 = min(ys) - 0.25, max(ys) + 0.25     # M3.d: at least 0.5 um long
            D.rect("metal3", x - h, y0, x + h, y1)
            if n in QUIET_NETS:
                self.quiet.setdefault("metal3", []).append((x - h, y0, x + h, y1))
            for y in ys:
                if y in [c for c in self._track_ys(n)]:
                    P.draw_via(D, 2, x, y, pad=0.29)
            yl = _g(y1 - 0.3)
            D.text(T.PIN_TEXT["metal3"], n, x, yl)      # every spine net named (LVS and the extraction read it)
            if n in PINS:
                D.rect("metal3_pin", x - h, y1 - 0.5, x + h, y1)
            ytop = max(ytop, y1)

    def _track_ys(self, n):
        return [ch.y(n) for ch in self.chans if n in ch.nets]

    # --------------------------------------------------------------------------------------------- out
    def core(self) -> tuple:
        xs0 = [b.outer[0] for b in self.blocks]
        ys1 = [b.outer[3] for b in self.blocks] + [self.mim_box[3]]
        return (_g(min(xs0)), _g(min(b.outer[1] for b in self.blocks)), _g(max(self.xmax, self.mim_box[2] + 0.5)),
                _g(max(ys1)))


def lvs_reference(netlist: Path = HERE / "opamp.spice", cell: str = CELL) -> str:
    """The schematic in the form the kit LVS reads: MOS as M (W total, ng), rppd as a 3-terminal R, the MIM as
    C, the isolbox as D with its tub on a net of its own (the kit LVS extracts the nBuLay terminal on no
    named net; the project does the same for the VCR's well, layout/lvs_netlist.py)."""
    N = read_netlist(netlist)
    L = [f"* LVS reference of {cell}, from {netlist.name} (trio_ohm.blocks.opamp.layout.lvs_reference)",
         f".subckt {cell} {' '.join(PINS)}"]
    rbs = [k for k in N if re.fullmatch(r"RB\d+", k)]
    if rbs:       # the serpentine's bodies in series: the kit LVS combines them into one rppd of the summed length
        ends = [N[rbs[0]]["nets"][0], N[rbs[-1]]["nets"][1], N[rbs[0]]["nets"][2]]
        N = {k: v for k, v in N.items() if k not in rbs[1:]}
        N[rbs[0]] = {"nets": ends, "model": "rppd",
                     "p": {"w": N[rbs[0]]["p"]["w"], "l": round(sum(read_netlist(netlist)[k]["p"]["l"] for k in rbs), 4)}}
        L.append(f"* RB: the {len(rbs)} series bodies {rbs[0]}..{rbs[-1]}, combined as the kit LVS combines them")
    for name, d in N.items():
        m, n, p = d["model"], d["nets"], d["p"]
        if m.startswith("sg13_hv") and len(set(n)) == 1:
            L.append(f"* {name}: dummy, every terminal on {n[0]}: the kit LVS drops a device whose terminals are all "
                     f"one net from the layout, so it is left out here too")
        elif m.startswith("sg13_hv"):
            L.append(f"M{name} {' '.join(n)} {m} W={p['w']:g}u L={p['l']:g}u ng={int(p.get('ng', 1))} m=1")
        elif m == "rppd":
            L.append(f"R{name} {n[0]} {n[1]} {n[2]} rppd w={p['w']:g}u l={p['l']:g}u m=1")
        elif m == "cap_cmim":
            L.append(f"C{name} {n[0]} {n[1]} cap_cmim w={p['w']:g}u l={p['l']:g}u m=1")
        elif m == "isolbox":
            L.append(f"* {name}: isosub and n-well ring both on {n[0]} in the layout; tub on its own net")
            L.append(f"D{name} {n[0]} {name.lower()}_tub {n[2]} isolbox l={p['l']:g}u w={p['w']:g}u")
        else:
            raise ValueError(f"{name}: no LVS form for {m}")
    L.append(f".ends {cell}")
    return "\n".join(L) + "\n"


def draw(out_gds: Path, fill: bool = True, variant: str | None = None) -> dict:
    from .variants import get
    v = get(variant)
    lay = OpampLayout(v.netlist_path, v.cell)
    lay.build()
    D = lay.D
    core = lay.core()
    info = {}
    if fill:
        from ...layout.fill import add_fill
        bbox, info = add_fill(D, core, lay.keepout, quiet=lay.quiet)
    else:
        bbox = core
    D.rect("prboundary", *bbox)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    D.ly.write(str(out_gds))
    x0, y0, x1, y1 = bbox
    iso = next(b for b in lay.blocks if b.well == "iso").iso["outer"]
    return {"gds": str(out_gds), "bbox_um": [round(v, 3) for v in bbox], "area_um2": round((x1 - x0) * (y1 - y0), 1),
            "core_um": [round(v, 3) for v in core], "fill": info,
            "isolbox_um": [round(iso[2] - iso[0], 3), round(iso[3] - iso[1], 3)]}
