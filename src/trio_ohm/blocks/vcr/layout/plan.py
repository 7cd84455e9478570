"""Placement plan of a trio-ohm cell (or pair): rows of multi-finger pieces on named nets, no geometry.

Shared by the layout generator, the LVS reference netlist and the simulation netlist, so that all three show
the same devices, dummies and wells. A *piece* is one multi-finger PCell (shared diffusion): fingers left to
right, each on its gate net and belonging to one device of the netlist (fingers of one name are one device),
and the S/D strips between them (strips[k] is left of finger k). A *row* is a line of pieces, a *stack* a column
of rows and tap strips (bottom to top), a *well* a kit isolbox holding one row.

Floorplan (docs/interfaces.md "Floorplan"):

    NWell stack  ntap | P1 (M1/MP, gates down) | DAC rows (trim bits MT<i> beside their switch MS<i>, MR) | ntap
    wells        M2 in its isolbox (single: beside the NMOS stack; pair: a band A | B | A above it)
    NMOS stack   ptap | N2 (MNR stack, gates up) | N1 (M3/MN, gates down) | ptap

Widths come from the derived device model (kits/sg13g2_laygo2.yaml, the PCells' own geometry).
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

from .. import dac
from ....kits import get_kit

T = get_kit().layout            # the kit's layout facts (layers, rules, PCells)
drawn_wl = T.drawn_wl


@dataclass
class Unit:
    """A device (or a dummy) as the netlists see it."""
    name: str
    dev: str             # key into sizing["devices"] (its finger geometry)
    s: str
    g: str
    d: str
    b: str
    dummy: bool = False
    fingers: int = 1
    one_finger: bool = True   # a dummy: one finger of its device (finger width, same L)


@dataclass
class Finger:
    name: str            # the netlist device this finger belongs to
    dev: str             # sizing device key: finger W and L
    g: str
    b: str
    dummy: bool = False


@dataclass
class Piece:
    """One multi-finger PCell: fingers left to right, strips[k] left of finger k (len = fingers + 1)."""
    dev: str
    fingers: list
    strips: list
    matched: bool = False

    @property
    def nf(self) -> int:
        return len(self.fingers)

    def mirrored(self) -> "Piece":
        return Piece(self.dev, self.fingers[::-1], self.strips[::-1], self.matched)


@dataclass
class Row:
    name: str
    pieces: list
    gates_up: bool
    gate_side_nets: tuple = ()   # S/D nets routed to the gate side (the other side holds a tap of another net)
    matched: bool = False


@dataclass
class Tap:
    net: str                     # ptap in the substrate (vss), ntap in the NWell (vdd)


@dataclass
class Well:
    name: str                    # isolbox instance name (XISO..)
    net: str                     # the terminal: isolated p-well and NWell ring
    row: Row


@dataclass
class Plan:
    cell: str
    pins: list
    pair: bool
    cells: list                  # per-cell net maps (one or two)
    nstack: list                 # Tap / Row, bottom to top (substrate)
    wells: list                  # Well, left to right
    wells_beside: bool           # single: the well beside the NMOS stack; pair: a band of its own above it
    pstack: list                 # Tap / Row, bottom to top (NWell)
    style: str = ""
    dac_rows: int = 0

    def rows(self) -> list:
        return ([r for r in self.nstack if isinstance(r, Row)] + [w.row for w in self.wells]
                + [r for r in self.pstack if isinstance(r, Row)])


# ---------------------------------------------------------------------------------------------- nets
def cell_nets(bits: int, suffix: str = "") -> dict:
    n = {k: k for k in ("vc", "sg", "vdd", "vss")}
    for k in ("in", "gp", "gt", "nr"):
        n[k] = k + suffix
    for i in range(bits):
        n[f"tn{i}"] = f"tn{suffix}{i}"
        n[f"ts{i}"] = f"ts{suffix}{i}"
    return n


def pins_of(sizing: dict, pair: bool) -> list:
    bits = int(sizing["trim"]["bits"])
    if pair:
        return (["ina", "inb", "vc", "sg", "vdd", "vss"] + [f"tna{i}" for i in range(bits)]
                + [f"tnb{i}" for i in range(bits)])
    return ["in", "vc", "sg", "vdd", "vss"] + [f"tn{i}" for i in range(bits)]


# ---------------------------------------------------------------------------------------------- geometry of a piece
# An edge dummy: a finger of its device's width at the shortest gate the kit's hv device takes (the derived
# template's l_min): it gives the last finger of a row its neighbouring poly edge at the row's spacing without the
# area (and, in M2's well, the well's junction on the terminal) of a full-length finger.
EDGE = ":edge"


def base_dev(dev: str) -> str:
    """The sizing device of a piece's device key (an edge dummy's key is its device's + EDGE)."""
    return dev.split(":")[0]


def finger_wl(sizing: dict, dev: str) -> tuple[float, float]:
    """(finger W, L) [m] as drawn of one finger of sizing device `dev` (DAC devices: one unit per finger); an edge
    dummy (dev + EDGE) has the device's finger W and the shortest L."""
    d = sizing["devices"][base_dev(dev)]
    ng = int(d.get("ng", 1))
    wd, ld = drawn_wl(d["w"], d["l"], ng)
    if dev.endswith(EDGE):
        ld = round(_mos_rules()["nmos" if is_nmos(sizing, dev) else "pmos"]["valid"]["l_min"] * 1e-6, 12)
    return round(wd / ng, 12), ld


def model_of(sizing: dict, dev: str) -> str:
    return sizing["devices"][base_dev(dev)]["model"]


def is_nmos(sizing: dict, dev: str) -> bool:
    return model_of(sizing, dev) == get_kit().nmos.model


@lru_cache(maxsize=1)
def _mos_rules() -> dict:
    from ....layout.laygo2_tech import load_tech_file
    return load_tech_file()["mos"]


def piece_width(sizing: dict, dev: str, nf: int) -> float:
    """Activ width [um] of a piece of nf fingers of `dev` (the PCells' own geometry, kits/sg13g2_laygo2.yaml)."""
    wf, l = finger_wl(sizing, dev)
    r = _mos_rules()["nmos" if is_nmos(sizing, dev) else "pmos"]
    return round(2 * r["sd_end"] + nf * l * 1e6 + (nf - 1) * r["sd_inner"], 4)


def row_width(sizing: dict, pieces: list) -> float:
    return sum(piece_width(sizing, p.dev, p.nf) for p in pieces) + T.R["dev_gap"] * (len(pieces) - 1)


# ---------------------------------------------------------------------------------------------- pieces
def _alt(a: str, b: str, nf: int) -> list:
    """Strips a b a b ... for nf fingers."""
    return [a if k % 2 == 0 else b for k in range(nf + 1)]


def dummy(name: str, dev: str, net: str) -> Finger:
    return Finger(name, dev, net, net, dummy=True)


class Names:
    """Dummy names in drawing order per kind (MDN: substrate NMOS, MDW: in a well, MDP: PMOS)."""
    def __init__(self):
        self.n = {}

    def __call__(self, kind: str) -> str:
        k = self.n.get(kind, 0)
        self.n[kind] = k + 1
        return f"{kind}{k}"


def replica_fingers(sizing: dict) -> int:
    """MN's fingers (each one of M3's) and MP's: 1, or an even count drawn half on each side of the pair's centre."""
    k = int(sizing["devices"]["mn"].get("ng", 1))
    if k != int(sizing["devices"]["mp"].get("ng", 1)) or (k > 1 and k % 2):
        raise ValueError(f"MN and MP must have the same number of fingers, 1 or even (MN {k}, MP "
                         f"{sizing['devices']['mp'].get('ng', 1)})")
    return k


def n1_single(n: dict, dn: Names, replica: int = 1) -> list:
    """[D M3 M3] [MN] [M3 M3 D]: MN at the centre of M3's fingers (common centroid), dummies at the row ends;
    MN of k fingers: [MN x k] alternating vss / gp, its drains shared."""
    vss, i_, gp, sg = n["vss"], n["in"], n["gp"], n["sg"]
    m3 = lambda: Finger("M3", "m3", i_, vss)
    a = Piece("m3", [dummy(dn("MDN"), "m3", vss), m3(), m3()], [vss, vss, i_, vss], matched=True)
    if replica > 1:
        mn = Piece("mn", [Finger("MN", "mn", sg, vss) for _ in range(replica)], _alt(vss, gp, replica), matched=True)
    else:
        mn = Piece("mn", [Finger("MN", "mn", sg, vss)], [vss, gp], matched=True)
    b = Piece("m3", [m3(), m3(), dummy(dn("MDN"), "m3", vss)], [vss, i_, vss, vss], matched=True)
    return [a, mn, b]


def n1_pair(na: dict, nb: dict, dn: Names, replica: int = 1) -> list:
    """[D M3A M3A M3B M3B MNA] [MNB M3B M3B M3A M3A D] (M3: ABBA per half, both halves mirrored). MN of k (even)
    fingers per cell: [D M3A M3A M3B M3B] [MNA x k/2] [MNB x k] [MNA x k/2] [M3B M3B M3A M3A D], every MN piece
    alternating vss / gp from vss, the row its own mirror image: A's and B's replicas share the row's centre."""
    vss, sg = na["vss"], na["sg"]
    f = lambda n, nm: Finger(nm, "m3", n["in"], vss)
    if replica > 1:
        mn = lambda n, nm, k: Piece("mn", [Finger(nm, "mn", sg, vss) for _ in range(k)], _alt(vss, n["gp"], k),
                                    matched=True)
        a = Piece("m3", [dummy(dn("MDN"), "m3", vss), f(na, "M3A"), f(na, "M3A"), f(nb, "M3B"), f(nb, "M3B")],
                  [vss, vss, na["in"], vss, nb["in"], vss], matched=True)
        mids = [mn(na, "MNA", replica // 2), mn(nb, "MNB", replica), mn(na, "MNA", replica // 2).mirrored()]
        b = Piece("m3", [f(nb, "M3B"), f(nb, "M3B"), f(na, "M3A"), f(na, "M3A"), dummy(dn("MDN"), "m3", vss)],
                  [vss, nb["in"], vss, na["in"], vss, vss], matched=True)
        return [a] + mids + [b]
    a = Piece("m3", [dummy(dn("MDN"), "m3", vss), f(na, "M3A"), f(na, "M3A"), f(nb, "M3B"), f(nb, "M3B"),
                     Finger("MNA", "mn", sg, vss)],
              [vss, vss, na["in"], vss, nb["in"], vss, na["gp"]], matched=True)
    b = Piece("m3", [Finger("MNB", "mn", sg, vss), f(nb, "M3B"), f(nb, "M3B"), f(na, "M3A"), f(na, "M3A"),
                     dummy(dn("MDN"), "m3", vss)],
              [nb["gp"], vss, nb["in"], vss, na["in"], vss, vss], matched=True)
    return [a, b]


def mnr_piece(sizing: dict, n: dict, tag: str, dn: Names) -> Piece:
    """[D MNR0 .. MNR<ns-1>]: the series stack in one diffusion (internal nodes are shared strips), vss end
    with its dummy, top drain on gt."""
    ns = int(sizing["devices"]["mnr"].get("ns", 1))
    vss = n["vss"]
    fingers = [dummy(dn("MDN"), "mnr", vss)] + [Finger(f"MNR{tag}{k}", "mnr", n["sg"], vss) for k in range(ns)]
    strips = [vss, vss] + [f"{n['nr']}{k}" for k in range(1, ns)] + [n["gt"]]
    return Piece("mnr", fingers, strips)


def mnr_pair(sizing: dict, na: dict, nb: dict, dn: Names) -> list:
    """Both reference stacks on a common centroid: [D A0 .. A(h-1)] [B0 .. B(ns-1)] [Ah .. A(ns-1)] [D]: B's stack
    whole in the middle, A's halves beside it (A's middle node nr<h> joined over a track). A series stack in one
    diffusion has every drain on the side of its top node: all of A's and all of B's point the same way (right),
    so the two cells see the same orientation."""
    ns = int(sizing["devices"]["mnr"].get("ns", 1))
    h = ns // 2
    vss, sg = na["vss"], na["sg"]
    f = lambda tag, k: Finger(f"MNR{tag}{k}", "mnr", sg, vss)
    node = lambda n, k: n["gt"] if k == ns else (vss if k == 0 else f"{n['nr']}{k}")
    lo = Piece("mnr", [dummy(dn("MDN"), "mnr", vss)] + [f("A", k) for k in range(h)],
               [vss] + [node(na, k) for k in range(h + 1)])
    mid = Piece("mnr", [f("B", k) for k in range(ns)], [node(nb, k) for k in range(ns + 1)])
    hi = Piece("mnr", [f("A", k) for k in range(h, ns)], [node(na, k) for k in range(h, ns + 1)])
    return [lo, mid, hi, lone_dummy("mnr", vss, dn, "MDN")] if h else [mid, hi, lone_dummy("mnr", vss, dn, "MDN")]


def lone_dummy(dev: str, net: str, dn: Names, kind: str) -> Piece:
    return Piece(dev, [dummy(dn(kind), dev, net)], [net, net])


def m2_pieces(n: dict, dn: Names, halves: str = "both") -> list:
    """M2 in its well: [D M2 M2 D] on one diffusion (single); a pair's wells hold [D M2] / [M2 D] halves."""
    i_, sg = n["in"], n["sg"]
    m2 = lambda: Finger("M2" + n.get("tag", ""), "m2", n["vc"], i_)
    if halves == "both":
        return [Piece("m2", [dummy(dn("MDW"), "m2", i_), m2(), m2(), dummy(dn("MDW"), "m2", i_)],
                      [i_, i_, sg, i_, i_], matched=True)]
    left = Piece("m2", [dummy(dn("MDW"), "m2", i_), m2()], [i_, i_, sg], matched=True)
    return [left] if halves == "left" else [left.mirrored()]


def p1_pieces(ns: list, dn: Names, replica: int = 1) -> list:
    """M1 with its replica MP in the middle: single [D M1 M1] [MP] [M1 M1 D]; pair
    [D M1A M1A M1B M1B] [MPA] [MPB] [M1B M1B M1A M1A D]. MP of k fingers: [MP x k] (single) or
    [MPA x k/2] [MPB x k] [MPA x k/2] (pair), alternating vdd / gp from vdd."""
    vdd = ns[0]["vdd"]
    m1 = lambda n, tag: Finger("M1" + tag, "m1", n["gp"], vdd)
    mp = lambda n, tag: Piece("mp", [Finger("MP" + tag, "mp", n["gp"], vdd)], [vdd, n["gp"]], matched=True)
    if replica > 1:
        mp = lambda n, tag, k=replica: Piece("mp", [Finger("MP" + tag, "mp", n["gp"], vdd) for _ in range(k)],
                                             _alt(vdd, n["gp"], k), matched=True)
    if len(ns) == 1:
        n = ns[0]
        a = lambda: Piece("m1", [dummy(dn("MDP"), "m1", vdd), m1(n, ""), m1(n, "")], [vdd, vdd, n["in"], vdd],
                          matched=True)
        return [a(), mp(n, ""), a().mirrored()]
    na, nb = ns
    a = Piece("m1", [dummy(dn("MDP"), "m1", vdd), m1(na, "A"), m1(na, "A"), m1(nb, "B"), m1(nb, "B")],
              [vdd, vdd, na["in"], vdd, nb["in"], vdd], matched=True)
    b = Piece("m1", [m1(nb, "B"), m1(nb, "B"), m1(na, "A"), m1(na, "A"), dummy(dn("MDP"), "m1", vdd)],
              [vdd, nb["in"], vdd, na["in"], vdd, vdd], matched=True)
    if replica > 1:
        return [a, mp(na, "A", replica // 2), mp(nb, "B"), mp(na, "A", replica // 2).mirrored(), b]
    return [a, mp(na, "A"), mp(nb, "B").mirrored(), b]


# ---------------------------------------------------------------------------------------------- trim DAC
@dataclass
class DacItem:
    """Pieces that belong together in one row (a bit's trim fingers and its switch; or part of MR)."""
    pieces: list
    key: tuple

    def width(self, sizing) -> float:
        return row_width(sizing, self.pieces)


def bit_item(sizing: dict, n: dict, i: int, tag: str, fingers: int | None = None, part: str = "") -> DacItem:
    """Bit i: MT<i> (fingers of the trim unit, ts<i> at both ends) then MS<i> (switch units, vdd at both ends):
    ts<i> stays inside the item. One-finger bits: [in ts] [ts vdd]."""
    k = fingers or 2 ** i
    vdd, ts, i_ = n["vdd"], n[f"ts{i}"], n["in"]
    mt = [Finger(f"MT{tag}{i}", "m1_trim", n["gt"], vdd) for _ in range(k)]
    ms = [Finger(f"MS{tag}{i}", "sw", n[f"tn{i}"], vdd) for _ in range(k)]
    if k == 1:
        return DacItem([Piece("m1_trim", mt, [i_, ts]), Piece("sw", ms, [ts, vdd])], ("bit", i, part))
    return DacItem([Piece("m1_trim", mt, _alt(ts, i_, k)), Piece("sw", ms, _alt(vdd, ts, k))], ("bit", i, part))


def mr_item(n: dict, tag: str, k: int) -> DacItem:
    vdd, gt = n["vdd"], n["gt"]
    return DacItem([Piece("mr", [Finger(f"MR{tag}", "mr", gt, vdd) for _ in range(k)], _alt(vdd, gt, k))],
                   ("mr", k))


def dac_items(sizing: dict, n: dict, tag: str, cap: float) -> list:
    """The DAC of one cell as items no wider than cap [um]: bits B-1..0, then MR; a bit or MR wider than cap is
    split into equal parts (power of two fingers), each part a whole item."""
    bits = int(sizing["trim"]["bits"])
    out = []
    for i in reversed(range(bits)):
        parts = 1
        while parts < 2 ** i and bit_item(sizing, n, i, tag, 2 ** i // parts).width(sizing) > cap:
            parts *= 2
        out += [bit_item(sizing, n, i, tag, 2 ** i // parts, f"{p}/{parts}" if parts > 1 else "")
                for p in range(parts)]
    nref = dac.reference(sizing).units
    parts = 1
    while parts < nref and mr_item(n, tag, nref // parts).width(sizing) > cap:
        parts *= 2
    out += [mr_item(n, tag, nref // parts) for _ in range(parts)]
    return out


def end_dummies(sizing: dict, pieces: list, dn: Names) -> list:
    """One PMOS dummy at both ends of a DAC row: a finger of the end piece's device on vdd, on the piece's own
    diffusion when its end strip is vdd (MS, MR), else a piece of its own."""
    vdd = "vdd"
    out = list(pieces)
    first, last = out[0], out[-1]
    if first.strips[0] == vdd:
        out[0] = Piece(first.dev, [dummy(dn("MDP"), first.dev, vdd)] + first.fingers, [vdd] + first.strips)
    else:
        out.insert(0, lone_dummy(first.dev, vdd, dn, "MDP"))
    last = out[-1]
    if last.strips[-1] == vdd:
        out[-1] = Piece(last.dev, last.fingers + [dummy(dn("MDP"), last.dev, vdd)], last.strips + [vdd])
    else:
        out.append(lone_dummy(last.dev, vdd, dn, "MDP"))
    return out


def pack(sizing: dict, items: list, cap: float) -> list[list]:
    """First-fit decreasing of items (lists of pieces) into rows of content width <= cap [um]."""
    rows: list[list] = []
    gap = T.R["dev_gap"]
    for it in sorted(items, key=lambda x: -x.width(sizing)):
        w = it.width(sizing)
        for r in rows:
            if r["w"] + gap + w <= cap + 1e-9:
                r["items"].append(it)
                r["w"] += gap + w
                break
        else:
            rows.append({"items": [it], "w": w})
    return [r["items"] for r in rows]


def _order_row(items: list) -> list:
    """Items in a row left to right: MR (vdd ends: its dummy shares the diffusion) first, then bits high to low,
    each bit's switch last (its vdd end takes the right-hand dummy)."""
    def key(it):
        return (0, 0, "") if it.key[0] == "mr" else (1, -it.key[1], it.key[2])
    return [p for it in sorted(items, key=key) for p in it.pieces]


def dac_rows(sizing: dict, ns: list, width: float, dn: Names) -> list[tuple[list, bool]]:
    """The DAC rows of one cell (or of the pair: pair_dac_rows), bottom to top: (pieces with their dummies, gates
    up). Rows alternate gates up and down (a channel takes both rows' gate nets, the next both rows' S/D
    strips)."""
    dum = piece_width(sizing, "m1_trim", 1) + T.R["dev_gap"]
    if len(ns) == 1:
        cap = width - 2 * dum
        rows = pack(sizing, dac_items(sizing, ns[0], "", cap), cap)
        return [(end_dummies(sizing, _order_row(r), dn), k % 2 == 0) for k, r in enumerate(rows)]
    return pair_dac_rows(sizing, ns[0], ns[1], (width - T.R["dev_gap"]) / 2 - dum, dn)


# ---------------------------------------------------------------------------------------------- the pair's DAC
# Common centroid bit by bit, ABBA in every row, as the rest of the pair (A outside, B inside): a row's quarters
# hold A's items | the same items of B, mirrored | B's again | A's again, mirrored, so that the row is its own
# mirror image about the cell's centre line and each bit's A and B fingers share their centroid there (x), in
# the same row (y); every finger has a mirror twin of the other orientation. A's nets then lie on both outer
# quarters: in the DAC's channels each has a track per half, reaching a spine on its own half, and the two spines
# are joined by a Metal4 strap over the DAC (klayout_backend._outer); B's tracks run across the middle. Bit 0 is
# one finger per cell and cannot be halved without changing the DAC's unit (docs/interfaces.md "The pair's DAC"):
# A's finger (with its switch) sits between the first and second quarter of one row, B's at the mirror place
# between the third and fourth, so they are mirrored about the centre, not on a common centroid; an odd
# reference's last finger of each cell likewise.
def _to_b(p: Piece, na: dict, nb: dict) -> Piece:
    """The B cell's copy of an A piece: nets and device names mapped A -> B."""
    m = {na[k]: nb[k] for k in na if na[k] != nb[k]}
    fingers = [Finger(f.name.replace("A", "B", 1) if not f.dummy else f.name, f.dev, m.get(f.g, f.g), f.b, f.dummy)
               for f in p.fingers]
    return Piece(p.dev, fingers, [m.get(s, s) for s in p.strips], p.matched)


def _mirror(pieces: list) -> list:
    return [p.mirrored() for p in pieces[::-1]]


def _parts(k: int, fits) -> list[int]:
    """k fingers as the fewest near-equal parts (halving) that each fit: fits(n) -> bool."""
    parts = 1
    while parts < k and not fits(-(-k // parts)):
        parts *= 2
    return [k // parts + (1 if j < k % parts else 0) for j in range(parts)]


@dataclass
class PairItem(DacItem):
    """An item of cell A in a pair's DAC row: on the row's left half it stands beside B's copy (quarters 1 and 2),
    so it takes twice its width and a gap there; a border item (bit 0) stands alone."""
    def width(self, sizing) -> float:
        w = row_width(sizing, self.pieces)
        return w if self.key[0] == "border" else 2 * w + T.R["dev_gap"]


def pair_dac_items(sizing: dict, na: dict, cap: float) -> list:
    """Cell A's items of the pair's DAC rows (each drawn twice per cell: in quarter 1 and, mirrored, in 4): bits
    B-1..1 as parts of at most 2**(i-1) fingers, the reference as parts of n_ref // 2, each part fitting half a
    row (cap) beside B's copy; and the border item: bit 0 [MTA0] [MSA0] with an odd reference's last finger."""
    bits = int(sizing["trim"]["bits"])
    fit = lambda it: it.width(sizing) <= cap
    out = []
    for i in reversed(range(1, bits)):
        item = lambda n, part="": PairItem(bit_item(sizing, na, i, "A", n).pieces, ("bit", i, part))
        ks = _parts(2 ** (i - 1), lambda n: fit(item(n)))
        out += [item(k, f"{p}/{len(ks)}" if len(ks) > 1 else "") for p, k in enumerate(ks)]
    nref = dac.reference(sizing).units
    if nref // 2:
        item = lambda n, part=0: PairItem(mr_item(na, "A", n).pieces, ("mr", n, part))
        out += [item(k, p) for p, k in enumerate(_parts(nref // 2, lambda n: fit(item(n))))]
    border = bit_item(sizing, na, 0, "A").pieces
    if nref % 2:
        border = mr_item(na, "A", 1).pieces + border
    return out + [PairItem(border, ("border",))]


def pair_dac_rows(sizing: dict, na: dict, nb: dict, half: float, dn: Names) -> list[tuple[list, bool]]:
    """The pair's DAC rows, (pieces, gates up): A's items packed into half rows of `half` um (each beside its B
    copy), every row A | B mirrored | B | A mirrored, the border item's A part and B part at the two quarter
    boundaries that are mirror places of each other."""
    out = []
    for k, r in enumerate(pack(sizing, pair_dac_items(sizing, na, half), half)):
        a = _order_row([it for it in r if it.key[0] != "border"])
        brd = [p for it in r if it.key[0] == "border" for p in it.pieces]
        b = [_to_b(p, na, nb) for p in a]
        brd_b = [_to_b(p, na, nb) for p in brd]
        row = a + brd + _mirror(b) + b + _mirror(brd_b) + _mirror(a)
        out.append((end_dummies(sizing, row, dn), k % 2 == 0))
    return out


# ---------------------------------------------------------------------------------------------- the plan
def fixed_width(sizing: dict, pair: bool) -> float:
    """Widest row that is not the DAC's (the floor of the cell width) [um]."""
    p = make_plan(sizing, pair, width=0.0, dac=False)
    ws = [row_width(sizing, r.pieces) for r in p.nstack + p.pstack if isinstance(r, Row)]
    wells = [well_outer(sizing, w.row)[0] for w in p.wells]
    R = T.R
    if pair:
        ws.append(sum(wells) + well_gap() * (len(wells) - 1))
    else:
        n1 = max(row_width(sizing, r.pieces) for r in p.nstack if isinstance(r, Row))
        ws.append(n1 + R["nrow_to_well"] + wells[0])
    return max(ws)


# heights [um] of the area estimate that picks the DAC row width (plan_width): a DAC row with its share of the
# channels, and the rest of the cell (measured on the drawn cells, 2026-12: 3.2-3.6 and 26-31 um single)
EST_DAC_ROW_H = 3.4
EST_FIXED_H = {False: 27.0, True: 38.0}
EST_P1_H = 6.0


def lu_rows() -> int:
    """DAC rows between two ntap strips: every P+ Activ within LU.a of one (estimated with EST_DAC_ROW_H, and P1
    below the first), so up to 2 LU.a of rows between strips."""
    return max(1, int((0.9 * 2 * T.R["lu_max"] - EST_P1_H) / EST_DAC_ROW_H))     # 10 % margin on the estimate


_WIDTHS: dict = {}


def plan_width(sizing: dict, pair: bool) -> float:
    """The cell width [um] the DAC rows are packed to: the one of smallest estimated area, from the widest
    fixed row up (every row count of the DAC once). Searched once per sizing (the tap-height search redraws
    the cell a dozen times with the same plan)."""
    import json
    key = (json.dumps(sizing, sort_keys=True, default=str), pair)
    if key not in _WIDTHS:
        _WIDTHS[key] = _search_width(sizing, pair)
    return _WIDTHS[key]


def _search_width(sizing: dict, pair: bool) -> float:
    w0 = fixed_width(sizing, pair)
    best = None
    seen = set()
    w = w0
    while w < 3 * w0:
        n = make_plan(sizing, pair, width=w).dac_rows
        if n not in seen:
            seen.add(n)
            h = EST_FIXED_H[pair] + EST_DAC_ROW_H * n
            a = w * h
            if best is None or a < best[0] - 1e-9:
                best = (a, w)
        w += 0.5
    return best[1]


def make_plan(sizing: dict, pair: bool = False, width: float | None = None, dac: bool = True) -> Plan:
    bits = int(sizing["trim"]["bits"])
    sfx = ["a", "b"] if pair else [""]
    ns = [cell_nets(bits, s) for s in sfx]
    if width is None:
        width = plan_width(sizing, pair)
    dn = Names()
    vss, vdd = "vss", "vdd"
    # NMOS stack: ptap | N2 (MNR, gates up; its gt strip to the gate channel) | N1 (M3/MN, gates down) | ptap
    if pair:
        n2 = mnr_pair(sizing, ns[0], ns[1], dn)
        n1 = n1_pair(ns[0], ns[1], dn, replica_fingers(sizing))
    else:
        n2 = [mnr_piece(sizing, ns[0], "", dn), lone_dummy("mnr", vss, dn, "MDN")]
        n1 = n1_single(ns[0], dn, replica_fingers(sizing))
    joined = tuple(s_ for p in n2 for s_ in (p.strips[0], p.strips[-1]) if s_ != vss)  # gt, the pair's A middle node
    nstack = [Tap(vss), Row("N2", n2, True, gate_side_nets=joined), Row("N1", n1, False, matched=True), Tap(vss)]
    # M2 in its isolbox(es): the p-well and the NWell ring both on the terminal
    if pair:
        na = dict(ns[0], tag="A")
        nb = dict(ns[1], tag="B")
        # each M2 finger between two poly neighbours: its dummy in its diffusion outside, inside B's two pieces face
        # each other across dev_gap, and A's an edge dummy of their own across the same gap (every run of fingers
        # in a well ends in a dummy on both sides; a full-length dummy would widen each A well by a finger,
        # adding its junction to the terminal: gain-set pair, C_p on ina 191 -> 211 fF, pole -9 %)
        wa0 = m2_pieces(na, dn, "left") + [lone_dummy("m2" + EDGE, na["in"], dn, "MDW")]
        wb = m2_pieces(nb, dn, "left") + m2_pieces(nb, dn, "right")
        wa1 = [lone_dummy("m2" + EDGE, na["in"], dn, "MDW")] + m2_pieces(na, dn, "right")
        wells = [Well("ISOA0", na["in"], Row("WA0", wa0, True, ("sg",), True)),
                 Well("ISOB", nb["in"], Row("WB", wb, True, ("sg",), True)),
                 Well("ISOA1", na["in"], Row("WA1", wa1, True, ("sg",), True))]
    else:
        wells = [Well("ISO", ns[0]["in"], Row("W", m2_pieces(ns[0], dn), True, ("sg",), True))]
    # NWell stack: ntap | P1 (gates down, its vdd strips to the tap below) | DAC rows | ntap
    p1 = p1_pieces(ns, dn, replica_fingers(sizing))
    pstack = [Tap(vdd), Row("P1", p1, False, gate_side_nets=(vdd,), matched=True)]
    nd = 0
    if dac:
        rows = dac_rows(sizing, ns, width, dn)
        every = lu_rows()
        since = 0                                # DAC rows since the last ntap strip
        for k, (pieces, up) in enumerate(rows):
            if since and since % every == 0:       # an ntap strip every lu_rows() DAC rows (LU.a)
                pstack.append(Tap(vdd))
                since = 0
            pstack.append(Row(f"DAC{k}", pieces, up))
            since += 1
            nd += 1
    pstack.append(Tap(vdd))
    style = ("pair: M3A/M3B with MNA/MNB (D AABB MNA | MNB BBAA D) and the MNR stacks in the substrate; M2 in three "
             "isolboxes A | B | A (common centroid); M1A/M1B with MPA/MPB (D AABB MPA | MPB BBAA D); every DAC row "
             "A | B | B | A (each bit on a common centroid, bit 0 mirrored)" if pair else
             "M3 with its replica MN in the middle (D M3 M3 MN | M3 M3 D), the MNR stack in one diffusion; M2 in its "
             "isolbox beside them (D M2 M2 D); M1 with MP in the middle; DAC bits beside their switches")
    return Plan(sizing["cell"] + ("_pair" if pair else ""), pins_of(sizing, pair), pair, ns, nstack, wells,
                not pair, pstack, style, nd)


# ---------------------------------------------------------------------------------------------- wells
def iso_margins() -> tuple[float, float]:
    """(device Activ, ptap Activ) off the hole's edge [um]: NW.d1 / nmosi.c from the NWell ring, and nmosi.b
    from the nBuLay edge, which lies (ring - nBuLay inset) outside the hole."""
    from ....layout.laygo2_tech import load_tech_file
    R = T.R
    iso = load_tech_file()["isolbox"]
    nbl = R["nmosi_b"] - (iso["ring"] - iso["nbl_in"])
    return round(max(R["iso_act_to_nw"], nbl), 4), round(max(R["nmosi_c"], nbl), 4)


def well_hole(sizing: dict, row: Row) -> tuple[float, float]:
    """Inner (hole) size [um] of the isolbox holding row: the row's Activ off the ring on both sides (iso_margins);
    below it the inner ptap, TGO.b off the row's ThickGateOx; above it the same margin."""
    R = T.R
    act, ptap = iso_margins()
    wf, _ = finger_wl(sizing, row.pieces[0].dev)
    tgo = _mos_rules()["nmos"]["outline"][1]            # the PCell's ThickGateOx below its Activ
    x = row_width(sizing, row.pieces) + 2 * act
    y = (ptap + R["iso_ptap_w"] + tgo + R["tgo_to_act"] + wf * 1e6 + act)
    return round(x, 3), round(y, 3)


def well_gap() -> float:
    """Between the outer NWell boxes of two wells on different nets [um]: NBL.c between their nBuLay."""
    from ....layout.laygo2_tech import load_tech_file
    return round(T.R["nbl_c"] - 2 * load_tech_file()["isolbox"]["nbl_in"], 4)


def well_outer(sizing: dict, row: Row) -> tuple[float, float]:
    """Outer size [um] of the isolbox (the PCell's l, w): hole + its NWell ring on both sides."""
    from ....layout.laygo2_tech import load_tech_file
    hx, hy = well_hole(sizing, row)
    ring = 2 * load_tech_file()["isolbox"]["ring"]
    return round(hx + ring, 3), round(hy + ring, 3)


# ---------------------------------------------------------------------------------------------- netlist interface
def devices(plan: Plan, sizing: dict) -> list[dict]:
    """Every drawn device (fingers of one name joined; dummies one each): name, d, g, s, b, dev, fingers.
    S/D of a device from its first finger: drain = the strip that is not the source net... read from the row."""
    out = {}
    for row in plan.rows():
        for p in row.pieces:
            for k, f in enumerate(p.fingers):
                a, b = p.strips[k], p.strips[k + 1]
                e = out.setdefault(f.name, {"name": f.name, "dev": f.dev, "g": f.g, "b": f.b, "fingers": 0,
                                            "dummy": f.dummy, "ends": []})
                e["fingers"] += 1
                e["ends"].append((a, b))
    for e in out.values():
        e["s"], e["d"] = _source_drain(e, sizing, plan)
    return list(out.values())


def _source_drain(e: dict, sizing: dict, plan: Plan) -> tuple[str, str]:
    """(s, d) of a device from its fingers' strips: the source is the supply side (vss / vdd, or the net that
    every finger shares with the series stack below it)."""
    pairs = e["ends"]
    nets = {n for ab in pairs for n in ab}
    if len(nets) == 1:
        n = next(iter(nets))
        return n, n
    sup = [n for n in nets if n in ("vss", "vdd")]
    if sup:
        s = sup[0]
    elif any(n.startswith("sg") or n == "sg" for n in nets):
        s = "sg"
    elif any(n.startswith("ts") for n in nets):          # a trim finger: source on ts<i>
        s = next(n for n in nets if n.startswith("ts"))
    else:                                                 # inside the MNR stack: source = the lower node
        s = min(nets, key=_stack_level)
    d = next(n for n in nets if n != s)
    return s, d


def _stack_level(net: str) -> int:
    digits = "".join(c for c in net if c.isdigit())
    return int(digits) if digits else 1 << 20


def dummy_units(sizing: dict, pair: bool = False) -> list:
    """The dummies as drawn (one finger each, every terminal on one net), in drawing order."""
    plan = make_plan(sizing, pair)
    return [Unit(d["name"], d["dev"], d["s"], d["g"], d["d"], d["b"], dummy=True)
            for d in devices(plan, sizing) if d["dummy"]]


def unit_wl_ng(u: Unit, d: dict) -> tuple:
    """(W, L, ng) a dummy unit is drawn with: one finger of its device."""
    ng = int(d.get("ng", 1))
    wd, ld = drawn_wl(d["w"], d["l"], ng)
    return round(wd / ng, 12), ld, 1


def iso_wells(sizing: dict, pair: bool = False) -> list[dict]:
    """M2's isolbox wells as drawn: name, net, l (x) and w (y) of the isolbox PCell [m] (its outer NWell box)."""
    plan = make_plan(sizing, pair)
    out = []
    for w in plan.wells:
        lx, ly = well_outer(sizing, w.row)
        out.append({"name": w.name, "net": w.net, "l": round(lx * 1e-6, 12), "w": round(ly * 1e-6, 12)})
    return out


def dummy_counts(plan: Plan) -> dict:
    n = p = 0
    for r in plan.rows():
        for pc in r.pieces:
            for f in pc.fingers:
                if f.dummy:
                    if f.name.startswith("MDP"):
                        p += 1
                    else:
                        n += 1
    return {"n": n, "p": p}
