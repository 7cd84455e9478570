"""The op-amp's variants: one circuit and one layout generator, sized per variant (size.py PARAMS), each with its
own cell name, netlist, sizing record and spec file. `opamp` is the committed general-purpose op-amp
(docs/spec-opamp.md); `opamp-ln` the low-noise one for the INA's input stage (docs/spec-opamp-ln.md)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ...errors import UsageError

HERE = Path(__file__).resolve().parent


@dataclass(frozen=True)
class Variant:
    name: str            # what `trio-ohm build NAME` takes and build.json records
    cell: str            # the subckt and the GDS top cell
    netlist: str         # the sized schematic, in this folder (size.py writes it)
    sizing: str          # size.py's record, in this folder
    spec: str            # the spec file, in this folder
    doc: str             # the spec document, relative to the repository
    notes: str = "signoff_notes.md"   # the hand-written notes its signoff.md ends with, in this folder

    @property
    def netlist_path(self) -> Path:
        return HERE / self.netlist

    @property
    def sizing_path(self) -> Path:
        return HERE / self.sizing


VARIANTS = {
    "opamp": Variant("opamp", "opamp", "opamp.spice", "sizing.json", "spec.yaml", "docs/spec-opamp.md"),
    "opamp-ln": Variant("opamp-ln", "opamp_ln", "opamp_ln.spice", "sizing_ln.json", "spec-ln.yaml",
                        "docs/spec-opamp-ln.md", "signoff_notes_ln.md"),
}
DEFAULT = VARIANTS["opamp"]


def get(name: str | None) -> Variant:
    if name is None:
        return DEFAULT
    if name not in VARIANTS:
        raise UsageError(f"unknown op-amp variant {name!r}; known: {', '.join(VARIANTS)}")
    return VARIANTS[name]


def of_cell(cell: str) -> Variant:
    for v in VARIANTS.values():
        if v.cell == cell:
            return v
    raise UsageError(f"no op-amp variant has the cell {cell!r}")
