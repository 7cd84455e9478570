"""Layout of the GVCPR cell (rails.py, RL.CELL: the GVCPR core with its rails, overdrive control and bias), KLayout Python on
the op-amp's block-neutral primitives, in three rows (round 1's two-row floorplan grown by the support circuitry):

    N  substrate, ptap ring on vss:  [DN] [M3 M3 M2 M2 M3 M3] [M5 M4 M4 M4 M4] [DN] [MR x4] [NF x2] [NS]
       the core's matched row as round 1 (M2 / M3 on one centroid, dummies at both ends), then the replicas
    P  NWell, ntap ring on vdd:      [M1 x2] [PF x2] [PS] [PL] [PA PB] [PO1 x2] [PO3 PO4] [PO2 x2]
    B  substrate, ptap ring on vss:  [RR] [NA] [NB x4] [S1] [ND] [NO1 x2]     (the bias generator)

Each row has its gate channel below (Metal2 tracks, one per net) and its S/D channel above; a strip or gate head
reaches its track by a Metal1 stub and a Via1; a strip or gate on the row's ring net goes straight into the
ring. Every net leaves its row on a Metal3 spine in a column right of the rows (Via2 on its tracks); the rings of
vdd and vss reach their spines by a Metal2 strap along the ring's bottom bar (RR's gate is on vdd, PL's drain
on vss). in, vc, sg are pins on their spines; vdd, vss are labelled on the N and P rings. Fill (layout/fill.py)
kept off the matched row and the terminal's wiring, as round 1.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ...kits import get_kit
from ...layout.drawer import Drawer, _g
from ...layout import primitives as P
from ...layout.primitives import Seg
from . import rails as RL

T = get_kit().layout             # the kit's layout facts (layers, rules, fill)
TAP_W = 0.80            # ring bar width
GAPX = 0.60             # ring inner edge to the first Activ of a row
PITCH = T.R["track_pitch"]
TRACK_W = T.R["track_w"]
GATE_TO_TRACK = T.R["gate_to_track"]     # Activ bottom to the first gate track
SD_TO_TRACK = 0.45                       # Activ top to the first S/D track
TAP_TO_TRACK = 0.35                      # ring bar edge to a track centre
ROW_TO_TAP = 1.00                        # Activ to the ring bar where the channel has no track
TGO_OVER = 0.30                          # ThickGateOx beyond the ring's outer edge
NW_OVER = 0.62                           # NW.e1: NWell enclosure of the ntap in ThickGateOx
BLOCK_GAP = 1.0                          # substrate block outline to the NWell (as the op-amp's sub/nwell)
SPINE_GAP = 1.0                          # block outline to the first spine
SPINE_PITCH = 0.80                       # spines apart (M3.b 0.21; wider: the terminal's spine couples less)
STUB_W = 0.20
CELL = RL.CELL
PINS = RL.PINS
QUIET = ("in",)
# Spines nearest the rows first: the FVF loops' high-impedance nodes (e, d, f) and the mirror node y, whose wiring
# capacitance set the extracted THD (round 3: removing the extracted capacitors of e alone took the typ 27 C THD
# from 1.33 % to 0.83 %, of d to 1.09 %, of y to 1.14 %, of f to 1.22 %; all of them: 0.40 %, the schematic's).
SPINES = ("e", "d", "y", "f", "in", "vp", "vn", "g2", "sg", "vc", "nb", "pb", "nd", "r", "vdd", "vss")
RING_LABEL = {"N": "vss", "P": "vdd"}         # one label per supply net, on these rows' rings


@dataclass
class Block:
    name: str
    kind: str
    ring_net: str
    pieces: list
    ring: tuple = ()
    outer: tuple = ()
    gate_y: dict = field(default_factory=dict)
    sd_y: dict = field(default_factory=dict)
    order: dict = field(default_factory=dict)    # side -> tracks nearest the row first; "shield": a ring-net track

    def nets(self, side: str) -> list:
        """The tracks of the gate (side "g") or S/D channel: the block's order (every net it uses, each once,
        shields between the nets that swing and the high-impedance ones) or first-use order."""
        used = []
        for s in self.pieces:
            for n in (s.gates if side == "g" else s.strips):
                if n != self.ring_net and n not in used:
                    used.append(n)
        want = self.order.get(side)
        if want is None:
            return used
        nets = [n for n in want if n != "shield"]
        if sorted(nets) != sorted(used):
            raise ValueError(f"row {self.name} {side}: order {nets} is not the nets used {used}")
        return [f"{self.ring_net}#{k}" if n == "shield" else n for k, n in enumerate(want)]


def _seg(key: str, gates: list, strips: list, devs: list = None) -> Seg:
    nets, pol, w, l, ng = RL.SIZES[key]
    return Seg(pol, round(w / ng, 3), l, gates, strips, devs or [key] * len(gates), name=key)


def _alt(a: str, b: str, ng: int) -> list:
    """The strips of ng fingers alternating between nets a and b, a at both ends when ng is even."""
    return [a if k % 2 == 0 else b for k in range(ng + 1)]


def _dummy(kind: str, w: float, l: float, net: str, name: str) -> Seg:
    return Seg(kind, w, l, [net], [net, net], [name], name=name)


def pieces() -> dict:
    """The rows' diffusions; every device's fingers as RL.SIZES gives them (checked by lvs_reference)."""
    wn, ln = RL.SIZES["M2"][2] / RL.SIZES["M2"][4], RL.SIZES["M2"][3]
    main = Seg("n", wn, ln, ["in", "in", "g2", "g2", "in", "in"], ["in", "vn", "in", "sg", "in", "vn", "in"],
               ["M3", "M3", "M2", "M2", "M3", "M3"], name="M2/M3")
    m45 = Seg("n", RL.SIZES["M4"][2] / RL.SIZES["M4"][4], ln, ["y"] * 5, ["y", "vn", "in", "vn", "in", "vn"],
              ["M5", "M4", "M4", "M4", "M4"], name="M4/M5")
    # MR left of the matched row, so that M4/M5 (y) and NF/NS (d) sit nearest the spines
    n_row = [_seg("MR", ["g2"] * 4, ["vc", "g2", "vc", "g2", "vc"]),
             _dummy("n", wn, ln, "vss", "DN0"), main, m45, _dummy("n", wn, ln, "vss", "DN1"),
             _seg("NF", ["sg"] * RL.SIZES["NF"][4], _alt("vn", "d", RL.SIZES["NF"][4])),
             _seg("NS", ["d"], ["vn", "vss"])]
    # the mirrors left, the vp rail's devices right, next to the spines: the nets that swing (e, f, y) and vp
    # get short tracks
    p_row = [Seg("p", RL.SIZES["PA"][2], RL.SIZES["PA"][3], ["pb", "pb"], ["nb", "vdd", "pb"], ["PA", "PB"], name="PA/PB"),
             _seg("PO3", ["pb"], ["nd", "vdd"]),
             _seg("PO2", ["pb"], ["vdd", "g2"]),
             _seg("PO4", ["pb"], ["vdd", "f"]),
             _seg("PO1", ["pb"], ["vdd", "d"]),
             _seg("PS", ["f"], ["vdd", "vp"]),
             _seg("PL", ["e"], ["vss", "f"]),
             _seg("PF", ["sg"] * 6, ["e", "vp", "e", "vp", "e", "vp", "e"]),
             _seg("M1", ["in"] * RL.SIZES["M1"][4], _alt("y", "vp", RL.SIZES["M1"][4]))]
    b_row = [_seg("RR", ["vdd"], ["r", "vss"]),
             _seg("NA", ["nb"], ["nb", "vss"]),
             _seg("NB", ["nb"] * RL.SIZES["NB"][4], _alt("r", "pb", RL.SIZES["NB"][4])),
             _seg("S1", ["sg"], ["pb", "nb"]),
             _seg("ND", ["nd"], ["nd", "vss"]),
             _seg("NO1", ["nd"], ["vss", "e"])]
    return {"N": n_row, "P": p_row, "B": b_row}


# Channel tracks, nearest the row first. Measured on the extracted view: Metal2 tracks at the 0.51 um pitch couple
# ~0.25 fF/um, and the first-use order put the FVF nodes that swing (e 0.34 V, f 0.25 V, y 0.12 V at 1 MHz) beside
# the high-impedance bias gate pb and the vp rail over 70 um (16-19 fF each): vp rippled 17 mV and the THD was
# 4-6 %. So: a ring-net shield track between the nets that swing and those that must stay still.
ORDER = {
    "N": {"g": ["in", "sg", "g2", "shield", "y", "d"],
          "s": ["in", "sg", "vn", "shield", "y", "shield", "g2", "vc", "d"]},
    "P": {"g": ["pb", "sg", "shield", "e", "f", "in"],
          "s": ["y", "vp", "shield", "e", "f", "vss", "d", "shield", "g2", "nd", "pb", "nb"]},
    "B": {"g": ["vdd", "nb", "sg", "nd"],
          "s": ["r", "pb", "nb", "nd", "shield", "e"]},
}


class Gvcpr2Layout:
    def __init__(self):
        pc = pieces()
        self.blocks = [Block("N", "n", "vss", pc["N"], order=ORDER["N"]), Block("P", "p", "vdd", pc["P"], order=ORDER["P"]),
                       Block("B", "n", "vss", pc["B"], order=ORDER["B"])]
        self.D = Drawer(CELL)
        self.spine_x: dict = {}
        self.quiet: dict = {}
        self.keepout: list = []

    def place(self):
        y = 0.0
        widths = {b.name: sum(s.width() for s in b.pieces) + P.SEG_GAP * (len(b.pieces) - 1) for b in self.blocks}
        pads = {b.name: TGO_OVER if b.kind == "n" else NW_OVER for b in self.blocks}
        right = max(2 * pads[n] + 2 * (TAP_W + GAPX) + w for n, w in widths.items())
        for b in self.blocks:
            pad = pads[b.name]
            width = widths[b.name]
            # every row ends at the same right edge, next to the spines: the shortest tracks to them
            rx0, ry0 = _g(right - pad - 2 * (TAP_W + GAPX) - width), y + pad
            rx1 = rx0 + 2 * (TAP_W + GAPX) + width
            yc = ry0 + TAP_W
            gn, sn = b.nets("g"), b.nets("s")
            y_row = _g(yc + TAP_TO_TRACK + (max(1, len(gn)) - 1) * PITCH + GATE_TO_TRACK)
            x = rx0 + TAP_W + GAPX
            for s in b.pieces:
                s.x, s.y = _g(x), y_row
                x += s.width() + P.SEG_GAP
            b.gate_y = {n: _g(y_row - GATE_TO_TRACK - k * PITCH) for k, n in enumerate(gn)}
            top = y_row + max(s.w for s in b.pieces)
            b.sd_y = {n: _g(top + SD_TO_TRACK + k * PITCH) for k, n in enumerate(sn)}
            ry1 = (max(b.sd_y.values()) + TAP_TO_TRACK if b.sd_y else top + ROW_TO_TAP) + TAP_W
            b.ring = (_g(rx0), _g(ry0), _g(rx1), _g(ry1))
            b.outer = (rx0 - pad, ry0 - pad, rx1 + pad, ry1 + pad)
            y = b.outer[3] + BLOCK_GAP
        x_sp = max(b.outer[2] for b in self.blocks) + SPINE_GAP
        self.spine_x = {n: _g(x_sp + k * SPINE_PITCH) for k, n in enumerate(SPINES)}

    def draw(self):
        D = self.D
        spine_ys: dict = {}
        for b in self.blocks:
            P.draw_ring(D, b.ring, TAP_W, ptap=b.kind == "n")
            rx0, ry0, rx1, ry1 = b.ring
            t = TGO_OVER
            D.rect("tgo", rx0 - t, ry0 - t, rx1 + t, ry1 + t)
            if b.kind == "p":
                D.rect("nwell", *b.outer)
            pts = {}
            for s in b.pieces:
                g = P.draw_mos(D, s)
                for k, (x, _) in enumerate(g["strips"]):
                    net = s.strips[k]
                    if net == b.ring_net:
                        D.rect("metal1", x - STUB_W / 2, s.y, x + STUB_W / 2, ry1 - TAP_W / 2)
                    else:
                        yt = b.sd_y[net]
                        D.rect("metal1", x - STUB_W / 2, s.y + s.w / 2, x + STUB_W / 2, yt)
                        P.draw_via(D, 1, x, yt, pad=0.29)
                        pts.setdefault(("sd", net), []).append(x)
                for k, (x, ypad) in enumerate(g["gates"]):
                    net = s.gates[k]
                    if net == b.ring_net:
                        D.rect("metal1", x - STUB_W / 2, ry0 + TAP_W / 2, x + STUB_W / 2, ypad)
                    else:
                        yt = b.gate_y[net]
                        D.rect("metal1", x - STUB_W / 2, yt, x + STUB_W / 2, ypad)
                        P.draw_via(D, 1, x, yt, pad=0.29)
                        pts.setdefault(("g", net), []).append(x)
            for (side, net), xs in pts.items():
                yt = (b.sd_y if side == "sd" else b.gate_y)[net]
                x1 = self.spine_x[net]
                D.rect("metal2", min(xs) - 0.145, yt - TRACK_W / 2, x1 + 0.145, yt + TRACK_W / 2)
                P.draw_via(D, 2, x1, yt, pad=0.29)
                spine_ys.setdefault(net, []).append(yt)
                if net in QUIET:
                    self.quiet.setdefault("metal2", []).append((min(xs) - 0.145, yt - TRACK_W / 2, x1 + 0.145,
                                                                yt + TRACK_W / 2))
            for ys in (b.gate_y, b.sd_y):
                for key, yt in ys.items():
                    if "#" in key:          # a shield: the ring's net, from inside the ring's left bar to its spine
                        x1 = self.spine_x[b.ring_net]
                        D.rect("metal2", rx0 + TAP_W + 0.3, yt - TRACK_W / 2, x1 + 0.145, yt + TRACK_W / 2)
                        P.draw_via(D, 2, x1, yt, pad=0.29)
                        spine_ys.setdefault(b.ring_net, []).append(yt)
            # the ring's net to its spine: Via1 on the bottom bar's right end, Metal2 along the bar's centre line
            yb = _g(ry0 + TAP_W / 2)
            xr = _g(rx1 - TAP_W / 2)
            P.draw_via(D, 1, xr, yb, pad=0.29)
            D.rect("metal2", xr - 0.145, yb - TRACK_W / 2, self.spine_x[b.ring_net] + 0.145, yb + TRACK_W / 2)
            P.draw_via(D, 2, self.spine_x[b.ring_net], yb, pad=0.29)
            spine_ys.setdefault(b.ring_net, []).append(yb)
            if RING_LABEL.get(b.name) == b.ring_net:
                lx, ly = _g((rx0 + rx1) / 2), _g(ry0 + TAP_W / 2)
                D.text(T.PIN_TEXT["metal1"], b.ring_net, lx, ly)
                D.rect("metal1_pin", lx - 0.3, ry0 + 0.1, lx + 0.3, ry0 + TAP_W - 0.1)
            if b.name == "N":
                first, main, last = (next(s for s in b.pieces if s.name == n) for n in ("DN0", "M2/M3", "DN1"))
                k = T.FILL["keepout"]
                self.keepout.append((first.x - k, main.y - k - P.HEAD, last.x + last.width() + k,
                                     main.y + main.w + k))
        for net, ys in spine_ys.items():
            x = self.spine_x[net]
            y0, y1 = min(ys) - 0.25, max(ys) + 0.25
            if y1 - y0 < 2.0:
                y1 = y0 + 2.0
            D.rect("metal3", x - TRACK_W / 2, y0, x + TRACK_W / 2, y1)
            if net in QUIET:
                self.quiet.setdefault("metal3", []).append((x - TRACK_W / 2, y0, x + TRACK_W / 2, y1))
            if net in PINS and net not in ("vdd", "vss"):
                D.text(T.PIN_TEXT["metal3"], net, x, _g(y1 - 0.3))
                D.rect("metal3_pin", x - TRACK_W / 2, y1 - 0.5, x + TRACK_W / 2, y1)

    def core(self) -> tuple:
        x1 = max(self.spine_x.values()) + SPINE_GAP
        return (0.0, 0.0, _g(x1), _g(max(b.outer[3] for b in self.blocks)))


def _density(D, bbox, key: str) -> float:
    db = D.db
    r = (db.Region(D.top.begin_shapes_rec(D.li(key))) + db.Region(D.top.begin_shapes_rec(D.li(key + "_fill")))).merged()
    return r.area() * D.ly.dbu ** 2 / ((bbox[2] - bbox[0]) * (bbox[3] - bbox[1]))


def thin_activ(D, bbox) -> dict:
    """layout/fill.py thins a metal above its maximum but never Activ (each Activ tile carries its GatPoly strip);
    where its fill frame grows (here: 5 um), the frame's Activ tiles alone cover about 67 % and the cell ends over
    AFil.g1 (55 %). Drop Activ tiles evenly, each with the GatPoly fill that crosses it, down to the middle of the
    window (AFil.g 35 % .. AFil.g1 55 %), keeping GatPoly above GFil.g."""
    db = D.db
    lo, hi = T.DENSITY["activ"]
    before = _density(D, bbox, "activ")
    if before <= hi - T.DENSITY_MARGIN:
        return {"activ_before": round(before, 4), "dropped": 0}
    area = (bbox[2] - bbox[0]) * (bbox[3] - bbox[1])
    af = D.top.shapes(D.li("activ_fill"))
    gf = D.top.shapes(D.li("gatpoly_fill"))
    tiles = sorted(af.each(), key=lambda s: (s.bbox().bottom, s.bbox().left))
    excess = (before - (lo + hi) / 2) * area / D.ly.dbu ** 2
    frac = min(1.0, excess / sum(s.polygon.area() for s in tiles))
    acc, dropped = 0.0, 0
    for s in tiles:
        acc += frac
        if acc < 1.0:
            continue
        acc -= 1.0
        box = s.bbox()
        for g in list(gf.each_overlapping(box)):
            gf.erase(g)
        af.erase(s)
        dropped += 1
    return {"activ_before": round(before, 4), "activ_after": round(_density(D, bbox, "activ"), 4),
            "gatpoly_after": round(_density(D, bbox, "gatpoly"), 4), "dropped": dropped}


def lvs_reference() -> str:
    """The schematic in the kit LVS's form (M devices, W total, ng); the dummies are dropped by the kit LVS."""
    model = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
    out = [f"* LVS reference of {CELL} (trio_ohm.blocks.gvcpr.layout.lvs_reference)", f".subckt {CELL} {' '.join(PINS)}"]
    for name, (nets, pol, w, l, ng) in RL.SIZES.items():
        out.append(f"M{name} {nets} {model[pol]} W={w:g}u L={l:g}u ng={ng} m=1")
    out += ["* dummies: 2 NMOS fingers with every terminal on vss (dropped by the kit LVS)", f".ends {CELL}"]
    return "\n".join(out) + "\n"


def check_fingers():
    """Every device of RL.SIZES drawn with its fingers and finger width (the layout cannot drift from the netlist)."""
    got: dict = {}
    for row in pieces().values():
        for s in row:
            for d in s.devs:
                if d.startswith("D"):
                    continue
                n, w = got.get(d, (0, s.w))
                if abs(w - s.w) > 1e-6:
                    raise ValueError(f"{d}: fingers of {w} and {s.w} um")
                got[d] = (n + 1, s.w)
    for name, (_, _, w, l, ng) in RL.SIZES.items():
        if name not in got or got[name][0] != ng or abs(got[name][1] * ng - w) > 1e-3:
            raise ValueError(f"{name}: drawn {got.get(name)}, netlist W {w} ng {ng}")


def draw(out_gds: Path, fill: bool = True) -> dict:
    check_fingers()
    lay = Gvcpr2Layout()
    lay.place()
    lay.draw()
    D = lay.D
    core = lay.core()
    info = {}
    if fill:
        from ...layout.fill import add_fill
        bbox, info = add_fill(D, core, lay.keepout, quiet=lay.quiet)
        info["activ_thinned"] = thin_activ(D, bbox)
    else:
        bbox = core
    D.rect("prboundary", *bbox)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    D.ly.write(str(out_gds))
    x0, y0, x1, y1 = bbox
    return {"gds": str(out_gds), "bbox_um": [round(v, 3) for v in bbox], "area_um2": round((x1 - x0) * (y1 - y0), 1),
            "core_um": [round(v, 3) for v in core], "fill": info,
            "matched_row": {"M2": [2, 3], "M3": [0, 1, 4, 5], "M4": [7, 8, 9, 10], "M5": [6]}}
