"""Sign-off of one block (issue 7), the shared engine: verify a built block over every condition of its spec on
the schematic and the extracted view, with Monte Carlo on every condition, make its views, and write the committed
set into blocks/<name>/: signoff.md, signoff.json, sizing, netlists, small views and the datasheet.

    trio-ohm signoff BUILD -o blocks/gain-set-pair [--mc 200] [--jobs N]

The sign-off plan (plan_of the block's spec.yaml conditions; for the VCR: corners typ, fs, sf, ss, ff x temperatures
-40, 27, 125 C, the full cross product, a superset of docs/spec.md's "temperatures at typ, corners at 27 C"), every
bench, both views, Monte Carlo of mc_runs draws (seeds 11..210) at every one of the 15 conditions on both views.
Rows the spec marks `sigma: true` (the VCR's untrimmed offset 3 sigma and pair mismatch sigma) are judged at their
worst condition and carry their 95 % chi-square confidence interval (200 draws: -9 % / +11 %).

The block type's own part (Block.signoff; the VCR's: the CI reference and tolerances, the offset
over temperature after one trim, the pair's layout check) is added to signoff.json and signoff.md by its hooks
(layout_block(build, block), record(reps, build), markdown(rec), and COPY: globs of its own files to commit).
"""
from __future__ import annotations

import json
import math
import re
import shutil
import subprocess
import time
from pathlib import Path


from . import __version__
from .errors import UsageError
from .files import clean_stale, stage_folder, swap_folder, write_atomic

SEED = 11           # Monte Carlo draws of a sign-off: seeds SEED .. SEED + mc - 1


def plan_of(spec: dict) -> dict:
    """The sign-off plan from the block's spec: every corner and temperature of its conditions (the full cross
    product), Monte Carlo mc_runs draws at each, from seed mc_seed (default SEED)."""
    c = spec["conditions"]
    return {"corners": list(c["corners"]), "temps": [float(t) for t in c["temperatures"]], "mc": int(c["mc_runs"]),
            "seed": int(c.get("mc_seed", SEED))}
TOOLS = {"ngspice": ["ngspice", "-v"], "klayout": ["klayout", "-v"],
         "magic": ["magic", "-dnull", "-noconsole", "--version"], "netgen": ["netgen", "-batch", "quit"],
         "openvaf": ["openvaf", "--version"]}
ROOT = Path(__file__).resolve().parents[2]          # the repository: a spec's `document` is relative to it


def tool_versions() -> dict:
    out = {}
    for name, cmd in TOOLS.items():
        if not shutil.which(cmd[0]):
            out[name] = "not on PATH"
            continue
        try:
            p = subprocess.run(cmd, capture_output=True, text=True, timeout=30, stdin=subprocess.DEVNULL)
            text = (p.stdout + p.stderr).strip()
        except (OSError, subprocess.TimeoutExpired) as e:
            out[name] = f"unknown ({e})"
            continue
        m = re.search(r"(ngspice-\d+\S*|KLayout \S+|Netgen \S+|OpenVAF\S*[^\n]*|^\d+\.\d+\.\d+)", text, re.M)
        out[name] = m.group(1).strip() if m else (text.splitlines()[0] if text else "unknown")
    return out


def source_state() -> str:
    """The git commit of the generator that made the block, '+dirty' when the work tree had changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              timeout=10).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "src"], cwd=ROOT, capture_output=True,
                               text=True, timeout=10).stdout.strip()
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return (head or "unknown") + ("+dirty" if dirty else "")


def sigma_ci(sigma: float, n: int, conf: float = 0.95) -> tuple[float, float]:
    """Two-sided chi-square confidence interval of a standard deviation estimated from n draws."""
    from scipy.stats import chi2
    a = 1 - conf
    return (sigma * math.sqrt((n - 1) / chi2.ppf(1 - a / 2, n - 1)),
            sigma * math.sqrt((n - 1) / chi2.ppf(a / 2, n - 1)))


def spec_reasons(spec: dict) -> dict:
    """The spec's document (`document:` in its spec.yaml, e.g. docs/spec.md): the '### N. ...' section of each row
    (its engineering reason), by row number."""
    doc = ROOT / spec.get("document", "")
    if not spec.get("document") or not doc.is_file():
        return {}
    text = doc.read_text()
    out = {}
    for m in re.finditer(r"^### (\d+)\. ([^\n]*)\n(.*?)(?=^### |^## |\Z)", text, re.M | re.S):
        out[int(m.group(1))] = (m.group(2).strip() + ". " + " ".join(m.group(3).split()))
    return out


def _row_number(spec: dict) -> dict:
    return {name: i + 1 for i, name in enumerate(spec["rows"])}


def row_summary(rows: list[dict], spec: dict, n_mc: int, mc_benches: dict) -> list[dict]:
    """Each row's worst case, condition, margin, status; sigma rows with their chi-square interval."""
    reasons, numbers = spec_reasons(spec), _row_number(spec)
    out = []
    for r in rows:
        e = {k: r.get(k) for k in ("row", "figure", "unit", "min_limit", "max_limit", "worst", "worst_condition",
                                    "margin", "margin_pct", "status", "typ", "min", "max")}
        e["spec_row"] = numbers.get(r["row"])
        # the conditions docs/spec.md names (temperatures at typ, corners at 27 C), a subset of the cross product
        vals = {c: v for c, v in (r.get("values") or {}).items() if c.startswith("typ/") or c.endswith("/27C")
                or c == "layout"}
        if vals:
            lo_lim, hi_lim = r.get("min_limit"), r.get("max_limit")
            key = min(vals, key=vals.get) if lo_lim is not None else max(vals, key=vals.get)
            ok = (lo_lim is None or vals[key] >= lo_lim) and (hi_lim is None or vals[key] <= hi_lim)
            e["spec_conditions"] = {"worst": vals[key], "at": key, "status": "PASS" if ok else "FAIL"}
        if spec["rows"].get(r["row"], {}).get("sigma") and r.get("worst") is not None and n_mc > 2:
            lo, hi = sigma_ci(r["worst"], n_mc)
            e["ci95"] = [lo, hi]
            lim = r.get("max_limit")
            e["ci95_upper_within_limit"] = bool(lim is not None and hi <= lim)
        if r["status"] != "PASS":
            e["reason"] = reasons.get(e["spec_row"], "")
        out.append(e)
    return out


def _fmt(v, unit):
    if v is None:
        return "-"
    if unit == "V":
        return f"{v * 1e3:.3f} mV"
    if unit == "A":
        return f"{v * 1e6:.2f} uA"
    if unit == "W":                             # blocks/gvcpr: quiescent power
        return f"{v * 1e6:.2f} uW"
    if unit == "Hz":
        return f"{v / 1e6:.2f} MHz"
    if unit == "%":
        return f"{v:.3f} %"
    if unit == "um^2":
        return f"{v:.0f} um^2"
    if unit in ("", "dB", "deg"):
        return f"{v:.4g} {unit}".strip()
    from .verify import _fmt as engineering          # any other unit with its SI prefix (60.53 nV/rtHz)
    return engineering(float(v), unit)


def _limit(r):
    u = r["unit"]
    return f">= {_fmt(r['min_limit'], u)}" if r.get("min_limit") is not None else f"<= {_fmt(r['max_limit'], u)}"


def markdown(rec: dict, hooks=None) -> str:
    """signoff.md: the header, every row (extracted worst, schematic worst, sigma intervals, spec conditions), the
    block's own sections (hooks.markdown), the rows not met, failed simulations and the files."""
    lay = rec["layout"]
    L = [f"# Sign-off: {rec['block']} ({rec['cell']})", "",
         f"**{'PASS' if rec['pass'] else 'FAIL'}** (post-layout: the extracted view must pass every row)", "",
         f"- Rebuild: `{rec['command']}`",
         f"- trio-ohm {rec['trio_ohm_version']} (source {rec.get('source', '-')}); kit {rec['kit_version']}; tools: "
         + ", ".join(f"{k} {v}" for k, v in rec["tools"].items()),
         f"- Conditions: corners {', '.join(rec['plan']['corners'])} x {', '.join(f'{t:g}' for t in rec['plan']['temps'])} C "
         f"on the schematic and the extracted view; Monte Carlo {rec['plan']['mc']} draws (seeds {rec['plan']['seed']}.."
         f"{rec['plan']['seed'] + rec['plan']['mc'] - 1}) at every condition; sigma rows with their 95 % chi-square interval",
         f"- Layout: " + "; ".join(f"{b['cell']}: DRC {b['drc']} items (full kit deck, density included), LVS "
                                   f"{'match' if b['lvs'] else 'MISMATCH'}, {b['area_um2']:.0f} um^2"
                                   + (f", layout check {'PASS' if b['check_layout']['pass'] else 'FAIL'}"
                                      if b.get("check_layout") else "")
                                   for b in lay["blocks"]),
         f"- Extraction: Magic, {'parallel fingers merged into the PCell form (w = n W, ng = n, as in the schematic)' if rec.get('pex_merged', True) else 'every finger its own device'}, "
         f"metal fill extracted as floating metal and removed exactly (extract.reduce_floating)",
         f"- Run time {rec['seconds']['total']:.0f} s on {rec['jobs']} processes "
         f"(schematic {rec['seconds']['schematic']:.0f} s, extracted {rec['seconds']['extracted']:.0f} s, "
         f"views {rec['seconds']['views']:.0f} s); simulations from the ngspice cache: "
         + ", ".join(f"{v} {s['from_cache']} of {s['run']}" for v, s in rec["simulations"].items()), "",
         "The verdict is over the full cross product (15 conditions); the column 'spec conditions' is the worst over "
         "the conditions docs/spec.md names (temperatures at typ, corners at 27 C).", "",
         "| # | row | limit | worst (extracted) | at | margin | schematic worst | 95 % CI of sigma | spec conditions | status |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    sch = {r["row"]: r for r in rec["rows"]["schematic"]}
    for r in rec["rows"]["extracted"]:
        u = r["unit"]
        ci = f"{_fmt(r['ci95'][0], u)} .. {_fmt(r['ci95'][1], u)}" if r.get("ci95") else "-"
        mp = f" ({r['margin_pct']:+.0f} %)" if r.get("margin_pct") is not None else ""
        s = r.get("spec_conditions")
        sc = f"{_fmt(s['worst'], u)} at {s['at']} {s['status']}" if s else "-"
        L.append(f"| {r['spec_row']} | {r['figure']} | {_limit(r)} | {_fmt(r.get('worst'), u)} | "
                 f"{r.get('worst_condition') or '-'} | {_fmt(r.get('margin'), u)}{mp} | "
                 f"{_fmt(sch.get(r['row'], {}).get('worst'), u)} | {ci} | {sc} | {r['status']} |")
    L += hooks.markdown(rec) if hooks else []
    fails = [r for r in rec["rows"]["extracted"] if r["status"] != "PASS"]
    if fails:
        L += ["", "## Rows not met", ""]
        for r in fails:
            L.append(f"- **{r['figure']}**: {_fmt(r.get('worst'), r['unit'])} at {r.get('worst_condition')} against "
                     f"{_limit(r)}. Reason (docs/spec.md row {r['spec_row']}): {r.get('reason') or 'none written'}")
    if rec.get("failures"):
        L += ["", "## Failed simulations", ""] + [f"- {f['view']}: {f['bench']} at {f['condition']}: {f['error']}"
                                                   for f in rec["failures"]]
    L += ["", "## Files", ""] + [f"- `{f}`" for f in rec["files"]] + [""]
    return "\n".join(L)


COPY = [  # (source glob relative to the build, destination subfolder)
    ("sizing.json", "."), ("netlist/*.spice", "netlist"), ("layout/*/*_lvs.spice", "netlist"),
    ("layout/*/check_layout.md", "layout"),
    ("views/*.sym", "views"), ("views/*.lef", "views"), ("views/*.va", "views"),
    ("datasheet/*.md", "datasheet"), ("datasheet/*.png", "datasheet"),
]
MAX_PNG = 400_000   # bytes: "small PNG plots"


def collect(build: Path, out: Path, sizing_md: Path | None, extra=()) -> list[str]:
    """COPY (and a block's own `extra` globs, its sign-off hooks' COPY) from the build into the block folder."""
    files = []
    for pattern, sub in list(COPY) + list(extra):
        for f in sorted(build.glob(pattern)):
            if f.suffix == ".png" and f.stat().st_size > MAX_PNG:
                continue
            d = out / sub
            d.mkdir(parents=True, exist_ok=True)
            shutil.copy2(f, d / f.name)
            files.append(str((d / f.name).relative_to(out)))
    if sizing_md and Path(sizing_md).exists():
        shutil.copy2(sizing_md, out / "sizing.md")
        files.append("sizing.md")
    return files


def signoff(build: Path, out: Path, kit, mc: int | None = None, jobs: int | None = None, command: str = "",
            block: str | None = None, sizing_md: Path | None = None, progress=print, corners=None,
            temps=None, scheduler: str | None = None) -> dict:
    """Verify both views over the block's sign-off plan (plan_of its spec; corners, temps, mc override it), make
    its views and write the committed set into out/ (swapped in whole). The block type's own part of the record
    and the report come from its signoff module (Block.signoff)."""
    from .blocks import of_build
    from . import verify as V
    blk = of_build(build)
    make_views = blk.stage("views")
    hooks = blk.signoff_module()
    build, out = Path(build), Path(out)
    clean_stale(out.parent, f".{out.name}")
    info, _ = blk.bench_module().open_build(build)
    if "extracted" not in info.get("views", {}):
        raise UsageError(f"{build} has no layout (extracted view); sign-off needs `trio-ohm build` with the layout")
    spec = blk.spec(info.get("variant"))
    base = plan_of(spec)
    mc = base["mc"] if mc is None else mc
    plan = dict(base, mc=mc, corners=list(corners or base["corners"]), temps=list(temps or base["temps"]))
    t0 = time.time()
    progress(f"signoff: verify schematic and extracted at once: {len(plan['corners']) * len(plan['temps'])} "
             f"conditions, MC {mc} each")
    reps = V.verify_views(build, kit, ["schematic", "extracted"], plan["corners"], plan["temps"], mc, plan["seed"],
                          jobs, progress=False, scheduler=scheduler)
    secs = {}
    for view, rep in reps.items():
        secs[view] = rep["seconds"]
        progress(f"signoff: verify {view} {'PASS' if rep['pass'] else 'FAIL'} ({secs[view]:.0f} s)")
    V.write_results(build, [reps["schematic"], reps["extracted"]],
                    {"verdict.md": V.compare_views(reps["schematic"], reps["extracted"])})
    t = time.time()
    make_views(build, progress)
    secs["views"] = time.time() - t
    secs["total"] = time.time() - t0
    lay = info.get("layout") or {}
    blocks = [{"cell": b["cell"], "drc": b["drc"]["count"], "lvs": b["lvs"]["match"], "area_um2": b["area_um2"],
               "drc_by_rule": b["drc"].get("items_by_rule", {}), **(hooks.layout_block(build, b) if hooks else {})}
              for b in lay.get("blocks", [])]
    ext = info["views"]["extracted"]
    pex = build / (ext.get("pair_netlist") or ext["cell_netlist"])
    merged = any(re.search(r"\sng=\d", ln) for p in pex.parent.glob("*.spice") for ln in p.read_text().splitlines()
                 if ln[:1] in "Xx")
    rows = {v: row_summary(reps[v]["rows"], spec, mc, {}) for v in reps}
    clean = bool(blocks) and all(b["drc"] == 0 and b["lvs"] and b.get("check_layout", {}).get("pass", True)
                                 for b in blocks)
    rec = {"block": block or out.name, "cell": info["cell"], "variant": info["variant"], "pairs": info.get("pairs"),
           "trio_ohm_version": __version__, "source": source_state(), "kit_version": kit.version(), "tools": tool_versions(),
           "command": command or f"make blocks/{out.name}", "plan": plan, "jobs": reps["extracted"]["jobs"],
           "layout": {"blocks": blocks, "clean": clean}, "pex_merged": merged,
           "pass": clean and reps["extracted"]["pass"], "rows": rows,
           "failures": [dict(f, view=v) for v, r in reps.items() for f in r["failures"]],
           **(hooks.record(reps, build) if hooks else {}),
           "seconds": {k: round(v, 1) for k, v in secs.items()},
           "simulations": {v: {"run": r["n_sims"], "from_cache": r["cache"].get("hits", 0)} for v, r in reps.items()}}
    tmp = stage_folder(out.parent, out.name)
    try:
        files = collect(build, tmp, sizing_md, getattr(hooks, "COPY", ()))
        rec["files"] = sorted(files + ["signoff.md", "signoff.json"])
        write_atomic(tmp / "signoff.json", json.dumps(rec, indent=1, default=float) + "\n")
        write_atomic(tmp / "signoff.md", markdown(rec, hooks))
        swap_folder(tmp, out)
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    return rec
