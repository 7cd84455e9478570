"""The shared klayout.db drawer: rectangles and texts on the kit's layers, the kit's SG13_dev PCells placed with
their geometry read back. Every block's layout generator draws through it (or through a drawer with the same four
calls: rect, text, pcell, place), so layer numbers and PCell names come from the kit object only.

    from trio_ohm.layout.drawer import Drawer
    D = Drawer("my_cell")                       # a klayout.db Layout with one top cell, the kit's PCells loaded
    D.rect("metal1", 0, 0, 1, 0.2)              # um, kit layer keys (kits/sg13g2_layout.L)
    cell, geom = D.pcell("nmos", {"w": "1u", "l": "0.45u", "ng": 2, "m": 1})
    D.place(cell, 2.0, 0.0)
    D.ly.write("my_cell.gds")
"""
from __future__ import annotations

import sys
from pathlib import Path

from functools import lru_cache

from ..kits import get_kit

_LIBS: dict = {}        # PCell library name -> klayout Library, registered once


def _db():
    import klayout.db as db
    return db


def load_pcells(kit=None):
    """Register the kit's PCell library (SG13_dev) in the pip klayout module (once)."""
    T = (kit or get_kit()).layout
    if T.PCELL_LIB in _LIBS:
        return _LIBS[T.PCELL_LIB]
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
    _LIBS[T.PCELL_LIB] = lib
    return lib


@lru_cache(maxsize=None)
def _grid() -> float:
    return get_kit().layout.GRID


def _g(v: float) -> float:
    """Snap to the kit's manufacturing grid."""
    return round(round(v / _grid()) * _grid(), 4)


class Drawer:
    """klayout.db drawing: rects and texts on kit layers, SG13_dev PCells with their geometry read back. The kit
    (default: trio_ohm.kits.DEFAULT) travels with the drawer: D.T is its layout facts, which fill reads."""

    def __init__(self, name: str, kit=None):
        db = _db()
        self.kit = kit or get_kit()
        self.T = self.kit.layout
        load_pcells(self.kit)
        self.db = db
        self.ly = db.Layout()
        self.ly.dbu = self.T.DBU
        self.top = self.ly.create_cell(name)
        self._li = {}
        self._pc = {}

    @classmethod
    def of_layout(cls, ly, top, kit=None) -> "Drawer":
        """A drawer over a klayout.db Layout made elsewhere (e.g. exported from a laygo2 Design)."""
        D = cls.__new__(cls)
        D.db, D.ly, D.top = _db(), ly, top
        D.kit = kit or get_kit()
        D.T = D.kit.layout
        D._li, D._pc = {}, {}
        return D

    def li(self, key):
        if key not in self._li:
            ln, dt = self.T.L[key]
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
            c = self.ly.create_cell(self.T.PCELL[kind], self.T.PCELL_LIB, params)
            self._pc[key] = (c, self._iso_geom(c) if kind == "isolbox" else self._geom(c))
        return self._pc[key]

    def _box(self, r):
        d = self.ly.dbu
        b = r.bbox()
        return (b.left * d, b.bottom * d, b.right * d, b.top * d)

    def _reg(self, c, key):
        return self.db.Region(c.begin_shapes_rec(self.li(key))).merged()

    def _geom(self, c):
        strips = sorted(self._box(self.db.Region(p)) for p in self._reg(c, self.T.PCELL_SD_STRIPS).each())
        bb = c.dbbox()
        return {"act": self._box(self._reg(c, "activ")), "strips": strips, "gate": self._box(self._reg(c, "gatpoly")),
                "bbox": (bb.left, bb.bottom, bb.right, bb.top)}

    def _iso_geom(self, c):
        """isolbox: outer NWell box, its hole, the Activ ring's outer and inner edge, nBuLay."""
        nw, act = self._reg(c, "nwell"), self._reg(c, "activ")
        hole = self.db.Region(nw.bbox()) - nw
        ahole = self.db.Region(act.bbox()) - act
        return {"outer": self._box(nw), "hole": self._box(hole), "act_outer": self._box(act),
                "act_inner": self._box(ahole), "nbulay": self._box(self._reg(c, "nbulay"))}

    def place(self, cell, x, y):
        self.top.insert(self.db.DCellInstArray(cell.cell_index(), self.db.DTrans(_g(x), _g(y))))
