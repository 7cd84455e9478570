"""The one list of figures not yet met (issue 13, part 4): docs/unmet.md, generated from the committed
blocks/*/signoff.json and each block type's spec (src/trio_ohm/blocks/<type>/spec.yaml).

One row per block x row that fails: every row of a block's sign-off (its extracted view, the post-layout
verdict) whose status is not PASS, whatever rows the sign-off holds (a row the spec does not know yet is listed
too); a spec row the sign-off lacks ("not signed off"); a block whose layout is not DRC/LVS clean; a block folder
without a readable signoff.json. Each with the figure, the worst value, the limit and the worst condition.

    trio-ohm unmet                      # write docs/unmet.md from blocks/
    trio-ohm unmet --check              # exit 2 when docs/unmet.md is not what blocks/ give (tests/test_unmet.py)
    trio-ohm unmet --release            # exit 2 while the list holds a row (make release)
"""
from __future__ import annotations

import json
from pathlib import Path

from .errors import UsageError
from .files import write_atomic

HEADER = "# Figures not yet met"


def spec_rows_of(rec: dict) -> dict:
    """The spec rows of the block type a sign-off record is of (by the variant it records); none when the record
    names no block type with a spec file (its own rows are then listed as they are)."""
    from .blocks import for_variant
    try:
        block = for_variant(str(rec.get("variant") or rec.get("block")))
    except UsageError:
        return {}
    try:
        variant = str(rec.get("variant") or rec.get("block"))
        return block.spec(variant)["rows"] if (block.spec_file or variant in block.spec_files) else {}
    except (UsageError, OSError, KeyError, TypeError) as e:
        raise ValueError(f"the spec of block type '{block.name}' is unreadable ({str(e).splitlines()[0][:60]})") from None


def _fmt_unit(v, unit: str) -> str:
    """signoff._fmt, with the unit written when _fmt has no scale of its own for it (dB, deg, V/s ...)."""
    from .signoff import _fmt
    s = _fmt(v, unit)
    return f"{s} {unit}" if unit and v is not None and s == f"{v:.4g}" else s


def _limit_unit(r: dict) -> str:
    u = r["unit"]
    return (f">= {_fmt_unit(r['min_limit'], u)}" if r.get("min_limit") is not None
            else f"<= {_fmt_unit(r['max_limit'], u)}")


def unmet_rows(blocks_dir: Path, spec_rows: dict | None = None) -> list[dict]:
    """The rows of the list, in block order (sorted names) and, per block, in the sign-off's row order; spec_rows
    (default: each block's own spec) gives the rows a sign-off must hold."""
    given = spec_rows
    blocks_dir = Path(blocks_dir)
    if not blocks_dir.is_dir():
        raise UsageError(f"{blocks_dir} is not a folder of blocks (blocks/NAME/signoff.json)")
    out = []
    for block in sorted(p for p in blocks_dir.iterdir() if p.is_dir()):
        f = block / "signoff.json"
        try:
            rec = json.loads(f.read_text())
            rows = rec["rows"]["extracted"]
            if not isinstance(rows, list) or not all(isinstance(r, dict) and "row" in r for r in rows):
                raise ValueError("rows.extracted is not a list of rows")
            spec_rows = spec_rows_of(rec) if given is None else given
        except (OSError, ValueError, KeyError, TypeError) as e:
            out.append({"block": block.name, "spec_row": "-", "row": "sign-off", "figure": "signoff.json",
                        "worst": "missing or damaged" if f.exists() else "missing", "limit": "-",
                        "condition": str(e).splitlines()[0][:80] if f.exists() else "-"})
            continue
        # a block type without a spec file on the registry whose sign-off names its own rows (blocks/gvcpr:
        # docs/spec-gvcpr.md) is checked against those
        own = (rec.get("spec") or {}).get("rows") if isinstance(rec.get("spec"), dict) else None
        if not spec_rows and isinstance(own, dict) and own:
            spec_rows = own
        order = {name: k + 1 for k, name in enumerate(spec_rows)}
        lay = rec.get("layout") or {}
        if not lay.get("clean", False):
            bad = "; ".join(f"{b.get('cell')}: DRC {b.get('drc')} items, LVS {'match' if b.get('lvs') else 'MISMATCH'}"
                            + (f", layout check {'PASS' if b['check_layout'].get('pass') else 'FAIL'}"
                               if isinstance(b.get("check_layout"), dict) else "")
                            for b in lay.get("blocks", [])) or "no layout"
            out.append({"block": block.name, "spec_row": "-", "row": "layout", "figure": "DRC and LVS clean",
                        "worst": bad, "limit": "0 DRC items, LVS match", "condition": "layout"})
        have = set()
        for r in rows:
            have.add(r["row"])
            if r.get("status") == "PASS":
                continue
            unit = r.get("unit") or spec_rows.get(r["row"], {}).get("unit", "")
            lim = dict(r)
            if lim.get("min_limit") is None and lim.get("max_limit") is None:
                srow = spec_rows.get(r["row"], {})
                lim.update(min_limit=srow.get("min"), max_limit=srow.get("max"), unit=unit)
            worst = r.get("worst")
            out.append({"block": block.name, "spec_row": r.get("spec_row") or order.get(r["row"], "-"),
                        "row": r["row"], "figure": r.get("figure") or spec_rows.get(r["row"], {}).get("figure", ""),
                        "worst": _fmt_unit(worst, unit) if isinstance(worst, (int, float)) else
                        f"not measured ({r.get('status', '?')})",
                        "limit": _limit_unit(lim) if lim.get("min_limit") is not None or lim.get("max_limit") is not None
                        else "-",
                        "condition": r.get("worst_condition") or "-"})
        for name, srow in spec_rows.items():
            if name not in have:
                lim = {"unit": srow.get("unit", ""), "min_limit": srow.get("min"), "max_limit": srow.get("max")}
                out.append({"block": block.name, "spec_row": order[name], "row": name, "figure": srow.get("figure", ""),
                            "worst": "not signed off (the row is not in signoff.json)",
                            "limit": _limit_unit(lim) if srow.get("min") is not None or srow.get("max") is not None else "-",
                            "condition": "-"})
    return out


def markdown(rows: list[dict], blocks_dir: Path) -> str:
    lines = [HEADER, "",
             f"Generated by `trio-ohm unmet` from `{Path(blocks_dir).name}/*/signoff.json` (the extracted view: the "
             f"post-layout verdict) and each block type's `src/trio_ohm/blocks/<type>/spec.yaml`; do not edit by hand. A test fails when this file is "
             f"not what the committed sign-offs give, and `make release` refuses while it holds a row.", "",
             f"**{len(rows)} row{'s' if len(rows) != 1 else ''} not met.**", ""]
    if rows:
        lines += ["| block | spec row | row | figure | worst | limit | worst condition |",
                  "|---|---|---|---|---|---|---|"]
        lines += [f"| {r['block']} | {r['spec_row']} | {r['row']} | {r['figure']} | {r['worst']} | {r['limit']} | "
                  f"{r['condition']} |" for r in rows]
        lines.append("")
        lines.append("Why each row is not met and what would meet it: the block type's spec (docs/spec.md for the "
                     "VCR cells, docs/spec-<type>.md for the others: the row's section) and each block's signoff.md.")
    else:
        lines.append("Every row of every block is met.")
    return "\n".join(lines) + "\n"


def generate(blocks_dir: Path) -> tuple[str, list[dict]]:
    rows = unmet_rows(blocks_dir)
    return markdown(rows, blocks_dir), rows


def write(blocks_dir: Path, out: Path) -> tuple[Path, list[dict]]:
    text, rows = generate(blocks_dir)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    return write_atomic(out, text), rows


def check(blocks_dir: Path, out: Path) -> list[dict]:
    """The committed list is what the committed sign-offs give, or one UsageError line."""
    text, rows = generate(blocks_dir)
    try:
        have = Path(out).read_text()
    except OSError:
        have = None
    if have != text:
        raise UsageError(f"{out} is {'missing' if have is None else 'out of date'} with {blocks_dir}/*/signoff.json; "
                         f"run: trio-ohm unmet --blocks {blocks_dir} -o {out}")
    return rows
