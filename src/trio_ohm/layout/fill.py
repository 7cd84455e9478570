"""Fill drawn inside the cell boundary so that the kit's density rules pass on the cell alone. The kit's facts
(layers, density limits, fill tiles) come with the drawer (D.T, trio_ohm.layout.drawer.Drawer).

Tiles (filler datatype 22, ignored by LVS) are placed on a grid wherever a whole tile fits in the
allowed region of its layer: inside the boundary, clear of the matched-device keep-out boxes and the
rule distances to drawn shapes (MFil/AFil/GFil), over the DAC, M1 and the routing too; only the matched
rows keep FILL['keepout'] on the layers next to the devices (FILL['keepout_layers']). Metal goes in three tile sizes, Activ in two, each Activ tile crossed by a
GatPoly strip (one strip per horizontal run of small tiles). A layer above its maximum loses tiles evenly.
Only when a layer stays below its minimum does the boundary grow by a frame (FILL['margin_step']).
"""
from __future__ import annotations



def _region(D, keys):
    db = D.db
    r = db.Region()
    for k in keys:
        r += db.Region(D.top.begin_shapes_rec(D.li(k)))
    return r.merged()


def _um(D, v):
    return int(round(v / D.ly.dbu))


def _box(D, b):
    return D.db.Box(_um(D, b[0]), _um(D, b[1]), _um(D, b[2]), _um(D, b[3]))


def _tiles(D, bound, tile, pitch, offset=(0.0, 0.0)):
    db = D.db
    r = db.Region()
    tw, th = _um(D, tile[0]), _um(D, tile[1])
    px, py = _um(D, pitch[0]), _um(D, pitch[1])
    bb = bound.bbox()
    y = bb.bottom + _um(D, offset[1])
    while y + th <= bb.top:
        x = bb.left + _um(D, offset[0])
        while x + tw <= bb.right:
            r.insert(db.Box(x, y, x + tw, y + th))
            x += px
        y += py
    return r


def _fit(tiles, allowed):
    """Tiles lying wholly inside allowed: AND them, keep the pieces that are still whole tiles
    (tiles never touch each other, so a whole piece is a whole tile)."""
    import klayout.db as db
    sizes = {(b.width(), b.height()) for b in (p.bbox() for p in tiles.each())}
    out = db.Region()
    for p in (tiles & allowed).each():
        b = p.bbox()
        if p.is_box() and (b.width(), b.height()) in sizes:
            out.insert(b)
    return out


def _pieces(D, inner, allowed, P):
    """What is left of allowed, opened to the fill's minimum width and cut into cells of at most P['cell'],
    P['gap'] apart: fill in the narrow columns the tile grids miss (between the strips of long-gate rows)."""
    w = _um(D, P["min_w"])
    h = w // 2
    r = allowed.sized(-h).sized(h)
    cells = _tiles(D, inner, (P["cell"], P["cell"]), (P["cell"] + P["gap"], P["cell"] + P["gap"]))
    out = (r & cells).sized(-h).sized(h).merged()
    gap = _um(D, P["gap"])
    for _ in range(8):                  # pieces meeting at a corner, or left too close where a neck was opened away:
        bad = out.width_check(w) + out.space_check(gap)     # cut there and open again
        if bad.is_empty():
            break
        cut = D.db.Region()
        g = _um(D, D.T.GRID)
        for ep in bad.each():
            b = ep.bbox().enlarged(w, w)          # snapped outwards: a check may report off-grid projections
            cut.insert(D.db.Box(b.left // g * g, b.bottom // g * g, -(-b.right // g) * g, -(-b.top // g) * g))
        out = (out - cut).sized(-h).sized(h).merged()
    return out


def _quiet_region(D, quiet, key):
    """Where the metal fill of layer `key` may not go: FILL['quiet_away'] around the terminal's wiring on the same
    metal and on the metals right below and above (a tile there couples the terminal to everything else)."""
    db = D.db
    names = [k.replace("_fill", "") for k in D.T.METAL_FILL]
    i = names.index(key)
    r = db.Region()
    for lay in names[max(0, i - 1):i + 2]:
        for b in quiet.get(lay, []):
            r.insert(_box(D, b))
    return r.sized(_um(D, D.T.FILL["quiet_away"]))


def _thin_activ(D, fills: list, area: float) -> list:
    """Activ fill where drawn + fill would exceed AFil.g1's maximum (a cell dense in wide devices): the tiles of
    every pass dropped evenly (spread over the cell, as the metal fill is) until the density is back at the middle
    of its window; done before the GatPoly fill, whose strips sit on the Activ tiles that stay. A cell under the
    maximum keeps its fill unchanged."""
    db = D.db
    lo, hi = D.T.DENSITY["activ"]
    drawn = _region(D, ["activ"])
    total = db.Region()
    for f in fills:
        total += f
    a = (drawn + total).merged().area() * D.ly.dbu ** 2
    if a / area <= hi - 4 * D.T.DENSITY_MARGIN:
        return fills
    fill_area = total.merged().area() * D.ly.dbu ** 2
    frac = min(1.0, (a - (lo + hi) / 2 * area) / fill_area) if fill_area else 0.0
    out = []
    for f in fills:
        keep, acc = db.Region(), 0.0
        for p in sorted(f.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
            acc += frac
            if acc >= 1.0:
                acc -= 1.0
                continue
            keep.insert(p)
        out.append(keep)
    return out


def _fill_once(D, bbox, keepout, write=True, quiet=None):
    db = D.db
    F = D.T.FILL
    edge = F["edge"]
    area = (bbox[2] - bbox[0]) * (bbox[3] - bbox[1])
    inner = db.Region(_box(D, (bbox[0] + edge, bbox[1] + edge, bbox[2] - edge, bbox[3] - edge)))
    ko = db.Region()
    for k in keepout:
        ko.insert(_box(D, k))
    base = inner - ko
    free = inner                      # the upper metals may cover the matched rows (FILL["keepout_layers"])
    nwell = _region(D, ["nwell", "nbulay"])
    out = {}
    new = {}
    # Activ filler: away from Activ/Cont/GatPoly; not within 1 um of any NWell/nBuLay edge
    A = F["activ"]
    blk = db.Region()
    for k, d in A["away"].items():
        blk += _region(D, [k]).sized(_um(D, d))
    band = nwell.sized(_um(D, A["nwell_band"])) - nwell.sized(-_um(D, A["nwell_band"]))
    a_allowed = base - blk - band
    af = _fit(_tiles(D, inner, A["tile"], A["pitch"]), a_allowed)
    # second Activ pass with small tiles in what is left (off the big tiles)
    rest = a_allowed - af.sized(_um(D, A["small_away"]))
    af_small = _fit(_tiles(D, inner, A["small"], A["small_pitch"]), rest)
    rest = rest - af_small.sized(_um(D, A["small_away"]))
    pieces = _pieces(D, inner, rest, F["activ_pieces"])
    af, af_small, pieces = _thin_activ(D, [af, af_small, pieces], area)
    new["activ_fill"] = af + af_small + pieces
    # GatPoly filler: one strip across the middle of every big Activ tile, end caps beyond the tile
    G = F["gatpoly"]
    blk = db.Region()
    for k, d in G["away"].items():
        blk += _region(D, [k]).sized(_um(D, d))
    blk += nwell.sized(_um(D, G["nwell_band"])) - nwell.sized(-_um(D, G["nwell_band"]))
    allowed = base - blk
    strips = db.Region()
    ec, sh = _um(D, G["endcap"]), _um(D, G["strip_h"])
    for p in af.each():
        b = p.bbox()
        yc = (b.bottom + b.top) // 2
        strips.insert(db.Box(b.left - ec, yc - sh // 2, b.right + ec, yc + sh // 2))
    gf = _fit(strips, allowed)
    sh2 = _um(D, G["strip_h_small"])
    sp = _um(D, G["space"])
    allowed2 = allowed - gf.sized(sp)
    # small tiles: one strip across each horizontal run of neighbouring tiles (GFil.b 0.7, GFil.c 0.8 between
    # runs, GFil.j end caps at the run ends); a run that does not fit whole falls back to single-tile strips
    rows = {}
    for p in af_small.each():
        b = p.bbox()
        rows.setdefault(b.bottom, []).append(b)
    pitch = _um(D, A["small_pitch"][0])
    cands = []
    for yb, bs in sorted(rows.items()):
        bs.sort(key=lambda q: q.left)
        run = [bs[0]]
        for q in bs[1:] + [None]:
            if q is not None and q.left - run[-1].left == pitch:
                run.append(q)
                continue
            yc = (run[0].bottom + run[0].top) // 2
            whole = db.Box(run[0].left - ec, yc - sh2 // 2, run[-1].right + ec, yc + sh2 // 2)
            if (db.Region(whole) - allowed2).is_empty():
                cands.append(whole)
            else:
                cands += [db.Box(r.left - ec, yc - sh2 // 2, r.right + ec, yc + sh2 // 2) for r in run]
            run = [q] if q is not None else []
    keep2 = db.Region()
    for c in cands:
        if not (db.Region(c) - allowed2).is_empty():
            continue
        if (keep2 & db.Region(c.enlarged(sp - 1, sp - 1))).is_empty():
            keep2.insert(c)
    gf = gf + keep2
    new["gatpoly_fill"] = gf
    # Metal1..5 filler
    M = F["metal"]
    S = F["metal_small"]
    for i, key in enumerate(D.T.METAL_FILL):
        drawn = _region(D, [key.replace("_fill", "")])
        allowed = (base if key.replace("_fill", "") in F["keepout_layers"] else free) - drawn.sized(_um(D, M["away"]))
        allowed -= _quiet_region(D, quiet or {}, key.replace("_fill", ""))
        big = _fit(_tiles(D, inner, M["tile"], M["pitch"]), allowed)
        rest = allowed - big.sized(_um(D, M["away"]))
        small = _fit(_tiles(D, inner, S["tile"], S["pitch"]), rest)
        rest = rest - small.sized(_um(D, M["away"]))
        tiny = _fit(_tiles(D, inner, F["metal_tiny"]["tile"], F["metal_tiny"]["pitch"]), rest)
        rest = rest - tiny.sized(_um(D, M["away"]))
        new[key] = big + small + tiny + _pieces(D, inner, rest, F["metal_pieces"])
    TP = F["top"]
    for key in D.T.TOP_FILL:
        drawn = _region(D, [key.replace("_fill", "")])
        allowed = free - drawn.sized(_um(D, TP["away"]))
        new[key] = _fit(_tiles(D, inner, TP["tile"], TP["pitch"]), allowed)
    # densities (drawn + filler) over the boundary; where a layer would exceed its maximum, fill tiles are
    # dropped (evenly spread over the cell) until it is back at the middle of its window
    dens = {}
    for lay, (lo, hi) in D.T.DENSITY.items():
        drawn = _region(D, [lay])
        f = new.get(lay + "_fill", db.Region())
        a = (drawn + f).merged().area() * D.ly.dbu ** 2
        if a / area > hi - 4 * D.T.DENSITY_MARGIN and lay + "_fill" in new and lay not in ("activ", "gatpoly"):
            target = (lo + hi) / 2 * area
            tiles = sorted(f.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
            excess = a - target
            keep = db.Region()
            step_area = sum(p.area() for p in tiles) * D.ly.dbu ** 2
            frac = min(1.0, excess / step_area) if step_area else 0.0
            acc = 0.0
            for p in tiles:
                acc += frac
                if acc >= 1.0:
                    acc -= 1.0
                    continue
                keep.insert(p)
            new[lay + "_fill"] = keep
            f = keep
            a = (drawn + f).merged().area() * D.ly.dbu ** 2
        dens[lay] = a / area
    if write:
        for key, r in new.items():
            D.top.shapes(D.li(key)).insert(r)
    out["density"] = {k: round(v, 4) for k, v in dens.items()}
    return dens, out


def add_fill(D, core, keepout, quiet=None):
    """Grow a fill frame around core until every density is inside its limits (with margin)."""
    F = D.T.FILL
    m = D.T.DENSITY_MARGIN
    frame = 0.0
    for _ in range(40):
        bbox = (core[0] - frame, core[1] - frame, core[2] + frame, core[3] + frame)
        dens, out = _fill_once(D, bbox, keepout, write=False, quiet=quiet)
        short = [k for k, (lo, hi) in D.T.DENSITY.items() if dens[k] < lo + m]
        over = [k for k, (lo, hi) in D.T.DENSITY.items() if dens[k] > hi - m]
        if not short:
            break
        frame += F["margin_step"]
    dens, out = _fill_once(D, bbox, keepout, write=True, quiet=quiet)
    out["frame_um"] = frame
    out["over"] = over
    return bbox, out


def shortfall(D, core, keepout, quiet=None) -> list:
    """Layers below their density minimum (with margin) when the core alone is filled (no frame)."""
    dens, _ = _fill_once(D, core, keepout, write=False, quiet=quiet)
    return [k for k, (lo, hi) in D.T.DENSITY.items() if dens[k] < lo + D.T.DENSITY_MARGIN]
