"""What a block type is to the shared flow (issue 16): one folder src/trio_ohm/blocks/<type>/ whose __init__.py
defines BLOCK = Block(...). The shared stages (kit, spice runner, DRC/LVS, extraction, fill, verify runner,
sign-off, unmet, shared views) know a block only through this object; the registry (trio_ohm.blocks) finds the
folders, so adding a block type touches only its own folder.

A block gives:
- `name` (its folder) and `variants` (the names `trio-ohm build NAME` accepts; the block type's own name by default)
- its stages, each "module:function" inside its folder, imported only when run:
    size(kit_name, variant, options, output) -> Sized      (its hand analysis + ngspice)
    build(kit, variant, out, options, progress) -> Built     (netlists, layout: draw, fill, DRC, LVS, extraction)
    views(build_dir, progress, variant) -> dict             (views and datasheet of a verified build)
  and the module of its benches for the verify runner (`benches`: Dut.from_build(build, view), run(bench, dut, kit,
  corner, temp, workdir, **opts), deck_dir(root, view, corner, temp), merge_mc(parts), open_build(build, variant),
  figures(outcomes, spec) and report(rep) for its results.md), and the module of its part of the sign-off
  (`signoff`: layout_block, record, markdown; see trio_ohm.signoff)
- its spec file (spec.yaml, declarative as a CACE datasheet: conditions, benches, rows with limit, unit, the bench
  figure each reads and how it aggregates; see load_spec) and its templates folder (templates/, looked up by
  trio_ohm.spice.render after the shared one)
- `commands`: click commands of its own (e.g. the VCR's check-layout), added to `trio-ohm` by the CLI
LVS and extraction hints travel with the block's build stage as arguments of the shared calls: its LVS reference
netlist (checks.run_lvs), its ports and drawn wells (extract.extract(pins=, wells=)).
A stage a block does not offer is None: the CLI then says which script of the block does that work.
"""
from __future__ import annotations

import importlib
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .errors import UsageError


@dataclass(frozen=True)
class Sized:
    """What `trio-ohm size` reports: the sizing report (Markdown), whether the request is feasible (not: exit 1)
    and the files written (sizing.md, sizing.json) when an output folder was given."""
    markdown: str
    feasible: bool
    written: list


@dataclass(frozen=True)
class Built:
    """What `trio-ohm build` reports: the record written to build.json, one line per drawn cell, and whether the
    layout is clean (DRC 0, LVS match, the block's own layout checks); not clean exits 1."""
    record: dict
    lines: list
    clean: bool


@dataclass(frozen=True)
class Block:
    name: str
    package: str                         # the block folder's module, "trio_ohm.blocks.<type>"
    summary: str
    variants: tuple = ()
    size_stage: str | None = None        # "module:function", relative to the block's package
    build_stage: str | None = None
    views_stage: str | None = None
    benches: str | None = None           # module of the block's benches (the verify runner's interface, above)
    signoff: str | None = None           # module of its part of the sign-off (layout_block, record, markdown)
    spec_file: str | None = "spec.yaml"
    scripts: dict = field(default_factory=dict)   # stage -> the block's own script for stages not on the shared flow
    commands: str | None = None          # "module:name" of a list of click commands the block adds to trio-ohm
    build_options: tuple = ()            # the `trio-ohm build` options its build stage reads (the others are refused)
    spec_files: dict = field(default_factory=dict)   # variant -> its own spec file (the others use spec_file)

    @property
    def folder(self) -> Path:
        return Path(importlib.import_module(self.package).__file__).resolve().parent

    def names(self) -> tuple:
        return self.variants or (self.name,)

    # what each command of the shared flow needs from a block (Block attributes)
    NEEDS = {"verify": ("benches", "spec_file"), "views": ("views_stage",),
             "signoff": ("benches", "spec_file", "views_stage")}

    def require(self, command: str) -> None:
        """One UsageError line, naming the block's own script, when `command` cannot run on this block."""
        if any(getattr(self, need) is None for need in self.NEEDS[command]):
            how = self.scripts.get(command)
            raise UsageError(f"block '{self.name}' has no {command} on the shared flow" + (f"; run: {how}" if how else ""))

    def refuse_build_options(self, given: dict) -> None:
        """One UsageError line when an option the block's build does not read was given ({name: flag} of those
        given on the command line): refused, not ignored."""
        foreign = [flag for name, flag in given.items() if name not in self.build_options]
        if foreign:
            raise UsageError(f"block '{self.name}' takes no {', '.join(foreign)} in its build")

    def stage(self, which: str):
        """The function of a stage ("size", "build", "views"), or a UsageError naming the block's own script."""
        ref = getattr(self, f"{which}_stage")
        if ref is None:
            how = self.scripts.get(which)
            raise UsageError(f"block '{self.name}' has no {which} stage on the shared flow"
                             + (f"; run: {how}" if how else ""))
        mod, fn = ref.split(":")
        return getattr(importlib.import_module(f"{self.package}.{mod}"), fn)

    def cli_commands(self) -> list:
        if self.commands is None:
            return []
        mod, name = self.commands.split(":")
        return list(getattr(importlib.import_module(f"{self.package}.{mod}"), name))

    def signoff_module(self):
        """The block's sign-off hooks: layout_block(build, block) -> dict, record(reps, build) -> dict (its entries of
        signoff.json), markdown(rec) -> lines (its sections of signoff.md) and optionally COPY (globs of its own
        files the committed folder keeps); None when it has none."""
        return importlib.import_module(f"{self.package}.{self.signoff}") if self.signoff else None

    def bench_module(self):
        if self.benches is None:
            how = self.scripts.get("verify")
            raise UsageError(f"block '{self.name}' has no benches on the shared verify runner"
                             + (f"; run: {how}" if how else ""))
        return importlib.import_module(f"{self.package}.{self.benches}")

    def spec(self, variant: str | None = None) -> dict:
        """The spec file of a variant (its own in spec_files, else the block's), checked: every row names its bench
        figure or says where it is measured. Rows and benches scoped to variants (`variants:`) are kept only for one
        of theirs (none when variant is None)."""
        name = self.spec_files.get(variant, self.spec_file)
        if name is None:
            raise UsageError(f"block '{self.name}' has no spec file")
        return load_spec(self.folder / name, variant)


# ---------------------------------------------------------------------------------------------- the spec file
ROW_KEYS = {"figure", "unit", "min", "max", "bench", "reads", "aggregate", "note", "without", "measured_by", "sigma",
            "variants"}
AGGREGATES = ("worst",)      # the worst value over the conditions, against the row's limit (min: lowest, max: highest)


def load_spec(path: Path, variant: str | None = None) -> dict:
    """A block's spec.yaml: `conditions`, `benches` (the verify plan: bench name -> cost, first, passes, monte_carlo,
    only_at: a condition of `conditions` with a corner and a temp, the only one the bench runs at)
    and `rows` (name -> figure, unit, min and/or max, bench, reads, aggregate, note; `without` gives the bench and
    figure used when the row's bench is not in the plan; `measured_by` names a stage other than the benches, e.g.
    layout; `sigma: true`: a standard deviation over Monte Carlo draws, given its confidence interval in the
    sign-off; `variants`: the row applies to those variants of the block only). A bench may be scoped the same
    way (`variants:` in its entry of `benches`). A row that lacks what the runner needs is one UsageError line.
    The scoped rows and benches are kept only when `variant` is one of theirs: a variant's own figures never enter
    the plan or the verdict of the others."""
    spec = yaml.safe_load(Path(path).read_text())
    benches = spec.get("benches") or {}
    for name, b in benches.items():
        at = (b or {}).get("only_at")
        cond = (spec.get("conditions") or {}).get(at) if at else None
        if at and not (isinstance(cond, dict) and {"corner", "temp"} <= set(cond)):
            raise UsageError(f"{path}: bench {name} only_at '{at}' names no condition with a corner and a temp")
    for name, row in (spec.get("rows") or {}).items():
        unknown = set(row) - ROW_KEYS
        if unknown:
            raise UsageError(f"{path}: row {name} has unknown keys {sorted(unknown)}")
        if "measured_by" in row:
            continue
        if row.get("bench") not in benches or "reads" not in row:
            raise UsageError(f"{path}: row {name} names no bench of the spec's benches and no figure it reads")
        if row.get("aggregate", "worst") not in AGGREGATES:
            raise UsageError(f"{path}: row {name} aggregate must be one of {AGGREGATES}")
        scope = (benches[row["bench"]] or {}).get("variants")
        if scope is not None and ("variants" not in row or not set(row["variants"]) <= set(scope)):
            raise UsageError(f"{path}: row {name} reads bench {row['bench']}, which runs for {scope} only")
    return scoped(spec, variant)


def scoped(spec: dict, variant: str | None) -> dict:
    """The spec as it applies to `variant`: rows and benches with a `variants` list that does not name it left out."""
    keep = lambda entry: "variants" not in (entry or {}) or variant in entry["variants"]
    out = dict(spec)
    out["benches"] = {k: v for k, v in (spec.get("benches") or {}).items() if keep(v)}
    out["rows"] = {k: v for k, v in (spec.get("rows") or {}).items() if keep(v)}
    return out
