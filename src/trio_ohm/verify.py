"""Stage 7: verification, the shared runner. Every bench of the block's spec over corners x temperatures (+ Monte
Carlo with local mismatch), run in parallel (one ngspice process per deck, num_threads=1), then every spec row of
the block's spec.yaml is evaluated as the spec says (the bench figure it reads, worst over the conditions): min /
typ / max, limit, margin, PASS / FAIL. The block's benches module (Block.benches) renders, runs and parses its
decks and adds its own figures to the report; this module knows no block by name.

Results: <build>/verify/results.json and results.md; decks and logs under <build>/benches/<view>/<corner>_<temp>/.
"""
from __future__ import annotations

import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import __version__, spice
from .errors import TrioOhmError, UsageError
from .files import clean_stale, stage_folder, swap_folder, write_atomic


@dataclass(frozen=True)
class Job:
    bench: str
    corner: str
    temp: float
    opts: tuple = ()

    @property
    def key(self) -> str:
        return f"{self.bench}/{self.corner}/{self.temp:g}{dict(self.opts).get('part', '')}"

    @property
    def whole(self) -> "Job":
        """The job this one is a chunk of (itself when it is whole)."""
        o = dict(self.opts)
        if "part" not in o:
            return self
        o.pop("part")
        return Job(self.bench, self.corner, self.temp, tuple(o.items()))


MC_CHUNK = 25    # Monte Carlo draws per process: a condition's draws run as chunks in parallel (merged exactly)


def mc_chunks(seed: int, runs: int, chunk: int = MC_CHUNK) -> list[tuple[int, int]]:
    """spice.mc_chunks with the sign-off's chunk size."""
    return spice.mc_chunks(seed, runs, chunk)


def plan(spec: dict, corners, temps, mc_runs: int, seed: int, benches_: tuple | None = None,
         mc_chunk: int = MC_CHUNK) -> list[Job]:
    """Every bench of the spec (or of benches_, in the spec's order) at every condition; Monte Carlo benches in
    chunks of at most mc_chunk draws; longest first (spec `cost`), so the pool finishes together. A bench with
    `only_at: NAME` runs only at the condition the spec's conditions name so (e.g. the datasheet's curves at
    `nominal`), when the plan holds it."""
    jobs = []
    table = spec["benches"]
    names = [b for b in table if benches_ is None or b in benches_]
    for c in corners:
        for t in temps:
            for b in names:
                if not runs_at(spec, b, c, float(t)):
                    continue
                if table[b].get("monte_carlo"):
                    if mc_runs > 0:
                        jobs += _mc_jobs(spec, b, c, float(t), temps, mc_runs, seed, mc_chunk)
                else:
                    jobs.append(Job(b, c, float(t)))
    cost = {b: float(table[b].get("cost", 1)) + float(table[b].get("cost_per_draw", 0)) * min(mc_runs, mc_chunk)
            for b in table}
    return sorted(jobs, key=lambda j: -cost[j.bench])


def runs_at(spec: dict, bench: str, corner: str, temp: float) -> bool:
    """Whether the plan runs `bench` at this condition: everywhere, or only at its `only_at` condition."""
    at = spec["benches"][bench].get("only_at")
    if not at:
        return True
    cond = spec["conditions"][at]
    return corner == cond["corner"] and float(temp) == float(cond["temp"])


def _mc_jobs(spec, bench, corner, t, temps, mc_runs, seed, mc_chunk) -> list[Job]:
    """One Monte Carlo condition as chunks; at the spec's drift_temps_at temperature the draws are set once (the
    trim) and measured again at the other temperatures."""
    at = spec["benches"][bench].get("drift_temps_at")
    t_at = float(spec["conditions"][at]) if at else None
    drift = tuple(float(x) for x in temps if float(x) != t_at) if t_at is not None and t == t_at else ()
    extra = (("drift_temps", drift),) if drift else ()
    chunks = mc_chunks(seed, mc_runs, mc_chunk)
    out = []
    for s0, n in chunks:
        part = (("part", f"_s{s0}"),) if len(chunks) > 1 else ()
        out.append(Job(bench, corner, t, (("runs", n), ("seed", s0)) + extra + part))
    return out


@dataclass
class Outcome:
    job: Job
    result: dict | None = None
    error: str | None = None
    deck: str | None = None
    seconds: float = 0.0
    cache: dict | None = None        # this job's simulation-cache hits / misses / stored


def run_job(benches, dut, kit, root: Path, job: Job) -> Outcome:
    """One bench at one condition (`benches`: the block's benches module). `root` is the build folder as an
    absolute path; every path the outcome records (deck, the log named in an error) is relative to it, so
    results.json does not depend on how the build folder was typed or where it lies."""
    t0 = time.perf_counter()
    before = spice.thread_cache_stats()
    wd = benches.deck_dir(root, dut.view, job.corner, job.temp)

    def cache() -> dict:
        after = spice.thread_cache_stats()
        return {k: after[k] - before[k] for k in after}
    try:
        res = benches.run(job.bench, dut, kit, job.corner, job.temp, wd, **dict(job.opts))
        res["deck"] = _rel(res["deck"], root)
        return Outcome(job, res, None, res["deck"], time.perf_counter() - t0, cache())
    except TrioOhmError as e:
        return Outcome(job, None, _rel(str(e), root), _rel(getattr(e, "deck", None) or str(wd / f"{job.bench}.cir"), root),
                       time.perf_counter() - t0, cache())


def _rel(text: str, root: Path) -> str:
    """Paths under the build folder written relative to it (in a path or inside a message)."""
    return str(text).replace(str(root) + os.sep, "")


BAR_POSITION = {"schematic": 0, "extracted": 1}      # two views verified at once keep a bar each


def run_all(benches, spec: dict, dut, kit, root: Path, jobs: list[Job], workers: int, progress: bool = True,
            scheduler: str | None = None, label: str = "") -> list[Outcome]:
    """Run every job, `workers` ngspice processes at a time (threads here only wait on them). Two phases: the
    spec's `first` benches (the VCR's offset: it searches the trim code of each condition), then every other bench
    with the figures the first ones pass (`passes`: option <- figure, e.g. code <- chosen_code)."""
    bar = None
    if progress:
        from tqdm import tqdm
        bar = tqdm(total=len(jobs), desc=f"verify {label}".strip(), unit="sim", file=sys.stderr, leave=False,
                   position=BAR_POSITION.get(label, 0))
    table = spec["benches"]
    first = [j for j in jobs if table[j.bench].get("first")]
    out = _run_phase(benches, dut, kit, root, first, workers, bar, scheduler)
    passed: dict = {}
    for o in out.values():
        if o.result:
            for opt, fig in (table[o.job.bench].get("passes") or {}).items():
                passed.setdefault((o.job.corner, o.job.temp), []).append((opt, o.result[fig]))
    rest = [Job(j.bench, j.corner, j.temp, j.opts + tuple(passed.get((j.corner, j.temp), ())))
            for j in jobs if not table[j.bench].get("first")]
    out.update(_run_phase(benches, dut, kit, root, rest, workers, bar, scheduler))
    if bar:
        bar.close()
    return [out[j.key] for j in jobs]


def _run_phase(benches, dut, kit, root, jobs, workers, bar, scheduler=None) -> dict[str, Outcome]:
    from . import engine
    out: dict[str, Outcome] = {}
    stopped = False
    try:
        with engine.executor(workers, scheduler) as ex:
            futs = [ex.submit(run_job, benches, dut, kit, root, j) for j in jobs]
            try:
                for f in engine.as_completed(futs):
                    o = f.result()
                    out[o.job.key] = o
                    if bar:
                        bar.update(1)
                        if o.error:
                            bar.write(f"FAILED {o.job.key}: {o.error}")
            except BaseException:
                # interrupted: start nothing more, stop the simulations that run here (their results are not
                # needed: nothing is written); the executor then waits for its threads (a Dask cluster's tasks
                # are cancelled with its client)
                stopped = True
                spice.stop_running()
                for f in futs:
                    f.cancel()
                raise
    finally:
        if stopped:
            spice.allow_running()
    return out


def merge_chunks(benches, outcomes: list[Outcome], check_draws: bool = True) -> list[Outcome]:
    """The chunks of a Monte Carlo run as one outcome (the block's benches.merge_mc), where its first chunk stood;
    a failed chunk fails the whole run."""
    parts: dict[str, list[Outcome]] = {}
    for o in outcomes:
        if o.job.whole is not o.job:
            parts.setdefault(o.job.whole.key, []).append(o)
    out = []
    for o in outcomes:
        if o.job.whole is o.job:
            out.append(o)
        elif parts.get(o.job.whole.key, [None])[0] is o:
            out.append(_merged(benches, parts[o.job.whole.key], check_draws))
    return out


def _merged(benches, ps: list[Outcome], check_draws: bool) -> Outcome:
    ps = sorted(ps, key=lambda o: dict(o.job.opts)["seed"])
    whole = ps[0].job.whole
    runs = sum(dict(o.job.opts)["runs"] for o in ps)
    job = Job(whole.bench, whole.corner, whole.temp, tuple((k, runs if k == "runs" else v) for k, v in whole.opts))
    secs = sum(o.seconds for o in ps)
    bad = next((o for o in ps if o.error), None)
    if bad:
        return Outcome(job, None, bad.error, bad.deck, secs)
    try:
        return Outcome(job, benches.merge_mc([o.result for o in ps], check_draws), None, ps[0].deck, secs)
    except TrioOhmError as e:
        return Outcome(job, None, str(e), ps[0].deck, secs)


def condition(o: Outcome) -> str:
    """The condition of an outcome as results name it: corner/temperatureC."""
    return f"{o.job.corner}/{o.job.temp:g}C"


def layout_area(rows: list[dict], build_dir: Path, spec: dict) -> None:
    """The rows the layout measures (`measured_by: layout`: the area of the drawn cell, fill frame included) from
    the layout stage's record, when the build drew one."""
    try:
        lay = json.loads((Path(build_dir) / "build.json").read_text()).get("layout") or {}
    except (OSError, ValueError):
        return
    for e in rows:
        if spec["rows"][e["row"]].get("measured_by") != "layout" or not lay.get("blocks"):
            continue
        cell = lay["blocks"][0]
        area = float(cell["area_um2"])
        lim = e["max_limit"]
        e.update(values={"layout": area}, min=area, max=area, typ=area, worst=area, worst_condition="layout",
                 margin=lim - area, margin_pct=100 * (lim - area) / lim, status="PASS" if area <= lim else "FAIL",
                 note=f"drawn {cell['cell']} with its density-fill frame (core {cell.get('core_area_um2', '-')} um^2)")


def evaluate(spec: dict, outcomes: list[Outcome]) -> list[dict]:
    """One entry per spec row: min/typ/max over conditions, the worst value against the limit, margin, status.
    Each row reads the figure `reads` of its bench's results (spec.yaml); `without` when that bench did not run."""
    rows = []
    for name, row in spec["rows"].items():
        e = {"row": name, "figure": row.get("figure", ""), "unit": row.get("unit", ""),
             "min_limit": row.get("min"), "max_limit": row.get("max"), "note": row.get("note", "")}
        if "measured_by" in row:
            e.update(status="NOT MEASURED", values={})
            rows.append(e)
            continue
        bench, key = row["bench"], row["reads"]
        alt = row.get("without")
        if alt and not any(o.job.bench == bench for o in outcomes):
            bench, key = alt["bench"], alt["reads"]
            e["note"] = alt.get("note", e["note"])
        vals, failed = {}, []
        for o in outcomes:
            if o.job.bench != bench:
                continue
            if o.error:
                failed.append({"condition": condition(o), "deck": o.deck, "error": o.error})
                continue
            try:
                v = float(o.result[key])
                if not math.isfinite(v):
                    raise ValueError("not finite")
                vals[condition(o)] = v
            except (KeyError, ValueError, TypeError) as err:
                failed.append({"condition": condition(o), "deck": o.deck, "error": f"figure not available: {err}"})
        e["values"] = vals
        e["failed_simulations"] = failed
        if vals:
            typ_key = next((k for k in vals if k.startswith("typ/27")), None)
            e.update(min=min(vals.values()), max=max(vals.values()), typ=vals.get(typ_key) if typ_key else None)
        margins = []
        if vals and e["min_limit"] is not None:
            worst = min(vals.values())
            margins.append((worst - e["min_limit"], worst, min(vals, key=vals.get)))
        if vals and e["max_limit"] is not None:
            worst = max(vals.values())
            margins.append((e["max_limit"] - worst, worst, max(vals, key=vals.get)))
        if margins:
            m, worst, where = min(margins, key=lambda x: x[0])
            lim = e["min_limit"] if e["max_limit"] is None or (e["min_limit"] is not None and worst - e["min_limit"] == m) else e["max_limit"]
            e.update(worst=worst, worst_condition=where, margin=m,
                     margin_pct=100 * m / abs(lim) if lim else None)
        if failed or not vals:
            e["status"] = "FAIL"
        else:
            e["status"] = "PASS" if all(mm[0] >= 0 for mm in margins) else "FAIL"
        rows.append(e)
    return rows


def _fmt(v, unit=""):
    if v is None:
        return "-"
    if isinstance(v, float):
        if unit in ("%", "") and abs(v) < 1e4:
            return f"{v:.4g}"
        pre = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")]
        for s, p in pre:
            if abs(v) >= s:
                return f"{v / s:.4g} {p}{unit}"
        return f"{v:.3g} {unit}"
    return str(v)


def markdown(rep: dict, benches) -> str:
    """results.md: the rows, their notes, failed simulations, then the block's own figures (benches.report)."""
    L = [f"# trio-ohm verify: {rep['cell']} ({rep['view']})", "",
         f"trio-ohm {rep['trio_ohm_version']}; corners {', '.join(rep['corners'])}; temperatures "
         f"{', '.join(f'{t:g}' for t in rep['temps'])} C; Monte Carlo {rep['mc_runs']} draws, seed {rep['seed']}; "
         f"{rep['n_sims']} simulations in {rep['seconds']:.1f} s on {rep['jobs']} processes", "",
         f"**{'PASS' if rep['pass'] else 'FAIL'}**", "",
         "| row | figure | min | typ | max | limit | worst at | margin | status |", "|---|---|---|---|---|---|---|---|---|"]
    for r in rep["rows"]:
        u = r["unit"]
        lim = (f">= {_fmt(r['min_limit'], u)}" if r["min_limit"] is not None else "") + \
              (f"<= {_fmt(r['max_limit'], u)}" if r["max_limit"] is not None else "")
        mp = r.get("margin_pct")
        L.append(f"| {r['row']} | {r['figure']} | {_fmt(r.get('min'), u)} | {_fmt(r.get('typ'), u)} | "
                 f"{_fmt(r.get('max'), u)} | {lim} | {r.get('worst_condition', '-')} | "
                 f"{_fmt(r.get('margin'), u)}{f' ({mp:+.0f} %)' if mp is not None else ''} | {r['status']} |")
    L += ["", "Notes:"]
    for r in rep["rows"]:
        if r["note"]:
            L.append(f"- {r['row']}: {r['note']}")
    if rep["failures"]:
        L += ["", "## Failed simulations", ""]
        for f in rep["failures"]:
            L.append(f"- `{f['deck']}`: {f['error']}")
    L += benches.report(rep)
    L.append("")
    return "\n".join(L)


def check_tools(kit) -> None:
    """Before anything runs: ngspice on PATH and the kit under $PDK_ROOT (one line each, naming the fix)."""
    from . import spice
    spice.ngspice_path()
    kit.require()


# Fields of the report that depend on the machine and the clock, not on the design: kept out of results.json
# (which is byte-identical for the same build, conditions and seed, serial or parallel, cached or not) and
# written to verify/timing.json instead; results.md shows them in its header line.
RUN_FIELDS = ("seconds", "sim_seconds", "jobs", "cache")
# Monte Carlo: draw k uses seed + k (ngspice `setseed`, a C int), so every seed must be at most 2**31-1; and one
# run takes at most MC_MAX draws (benches/mc.cir.j2 keeps every draw in memory and lists every seed).
SEED_MAX = spice.SEED_MAX
MC_MAX = 10_000


def check_args(corners, temps, mc_runs, seed, jobs, kit) -> None:
    if not corners:
        raise UsageError("--corners is empty; give a comma list of typ, fs, sf, ss, ff")
    for c in corners:
        kit.section(c)                                  # one-line error for an unknown corner
    if len(set(corners)) != len(corners):
        raise UsageError(f"--corners names a corner twice: {','.join(corners)}")
    for t in temps:
        if not math.isfinite(t) or not -55.0 <= t <= 175.0:
            raise UsageError(f"temperature {t:g} C is outside the range trio-ohm verifies, -55..175 C")
    if len(set(temps)) != len(temps):
        raise UsageError("--temps names a temperature twice")
    if mc_runs < 0 or 0 < mc_runs < 3:
        raise UsageError(f"--mc must be 0 (no Monte Carlo) or at least 3 draws, not {mc_runs}")
    if mc_runs > MC_MAX:
        raise UsageError(f"--mc {mc_runs} is more than the {MC_MAX} draws one Monte Carlo run takes: ngspice keeps "
                         f"every draw's figures in memory and the deck lists every draw's seed, and at 1-2 s per "
                         f"draw {MC_MAX} draws already take hours per condition (their sigma is within +-1.4 % at "
                         f"95 %); run several seeds instead")
    if not isinstance(seed, int) or seed < 0:
        raise UsageError(f"--seed must be a non-negative integer, not {seed!r}")
    if seed + max(mc_runs, 1) - 1 > SEED_MAX:
        raise UsageError(f"--seed {seed} with --mc {mc_runs} needs seeds up to {seed + max(mc_runs, 1) - 1}; ngspice's "
                         f"setseed takes at most {SEED_MAX} (2**31-1): give --seed {max(0, SEED_MAX - max(mc_runs, 1) + 1)} "
                         f"or less")
    if jobs is not None and jobs < 1:
        raise UsageError(f"--jobs must be at least 1, not {jobs}")


def verify(build_dir: Path, kit, corners, temps=None, mc_runs: int = 40, seed: int = 11, jobs: int | None = None,
           view: str = "schematic", progress: bool = True, write: bool = True, benches_=None,
           variant: str | None = None, mc_chunk: int = MC_CHUNK, scheduler: str | None = None) -> dict:
    """Verify one view of a build with its block's benches and spec (the block found from the build's variant);
    corners None: the spec's verify_corners, temps None: its temperatures."""
    from .blocks import of_build, variant_of
    block = of_build(build_dir, variant)
    B = block.bench_module()
    spec = block.spec(variant or variant_of(build_dir))
    temps = [float(t) for t in (temps if temps else spec["conditions"]["temperatures"])]
    corners = list(spec["conditions"]["verify_corners"] if corners is None else corners)
    check_args(corners, temps, mc_runs, seed, jobs, kit)
    build_dir = Path(build_dir)
    B.open_build(build_dir, variant)
    root = build_dir.resolve()                          # results name paths relative to it: see run_job
    dut = B.Dut.from_build(root, view)
    check_tools(kit)
    workers = jobs or os.cpu_count() or 1
    todo = plan(spec, corners, temps, mc_runs, seed, benches_, mc_chunk)
    t0 = time.perf_counter()
    raw = run_all(B, spec, dut, kit, root, todo, workers, progress, scheduler, label=view)
    cache = {k: sum((o.cache or {}).get(k, 0) for o in raw) for k in spice.CACHE_STATS}
    outcomes = merge_chunks(B, raw, check_draws=dut.use_kit_models)
    seconds = time.perf_counter() - t0
    rows = evaluate(spec, outcomes)
    layout_area(rows, build_dir, spec)
    if mc_runs == 0:
        for r in rows:
            row = spec["rows"][r["row"]]
            if spec["benches"].get(row.get("bench"), {}).get("monte_carlo") and "without" not in row:
                r["note"] = "not measured: --mc 0 runs no Monte Carlo (this row needs it, so it fails)"
    failures = [{"bench": o.job.bench, "condition": condition(o), "deck": o.deck, "error": o.error}
                for o in outcomes if o.error]
    rep = {"trio_ohm_version": __version__, "kit_version": kit.version(), "cell": dut.subckt, "view": view,
           "corners": list(corners), "temps": temps, "mc_runs": mc_runs, "seed": seed,
           "n_sims": len(todo), "mc_iterations": sum(dict(j.opts)["runs"] for j in todo
                                                     if spec["benches"][j.bench].get("monte_carlo")),
           "pass": all(r["status"] != "FAIL" for r in rows) and not failures,
           "rows": rows, "failures": failures, "figures": B.figures(outcomes, spec),
           "benches": {o.job.key: o.result for o in outcomes if o.result is not None},
           # run fields (RUN_FIELDS): not in results.json
           "seconds": seconds, "sim_seconds": {o.job.key: o.seconds for o in outcomes}, "jobs": workers,
           "cache": cache}
    if write:
        write_results(build_dir, rep)
    return rep


def verify_views(build_dir: Path, kit, views: list[str], corners, temps, mc_runs: int, seed: int,
                 jobs: int | None, progress: bool = True, variant: str | None = None,
                 scheduler: str | None = None) -> dict:
    """Verify each view (nothing written; see write_results). On this machine the two views run at once, each
    with the full --jobs: every view ends in a tail where few long Monte Carlo runs keep few cores busy, and the
    other view's simulations fill it (the demo's verify: 136 s one after the other, measured). A cluster
    (--scheduler) already balances its own queue: there they run one after the other."""
    def one(v):
        return verify(build_dir, kit, corners, temps, mc_runs, seed, jobs, v, progress=progress, variant=variant,
                      write=False, scheduler=scheduler)
    if len(views) < 2 or scheduler:
        return {v: one(v) for v in views}
    with ThreadPoolExecutor(max_workers=len(views)) as pool:
        futs = {v: pool.submit(one, v) for v in views}
        return {v: f.result() for v, f in futs.items()}


def results_json(rep: dict) -> str:
    """The deterministic part of the report as text: no wall times, no process count, no cache counts."""
    return json.dumps({k: v for k, v in rep.items() if k not in RUN_FIELDS}, indent=1, default=float) + "\n"


def load_results(build_dir: Path) -> dict:
    """The reports of the last verify run of a build, by view: verify/results*.json, each checked for what the views
    and the datasheet read. A missing folder, a cut or hand-edited file is one UsageError line naming it."""
    build_dir = Path(build_dir)
    files = sorted((build_dir / "verify").glob("results*.json"))
    if not files:
        raise UsageError(f"{build_dir} has no verify results; run trio-ohm verify {build_dir} first")
    out = {}
    for p in files:
        try:
            rep = json.loads(p.read_text())
            if not isinstance(rep, dict):
                raise ValueError("not a JSON object")
            for key, kind in (("view", str), ("rows", list), ("benches", dict), ("figures", dict), ("failures", list)):
                if not isinstance(rep.get(key), kind):
                    raise ValueError(f"'{key}' missing or not a {kind.__name__}")
            if not all(isinstance(r, dict) and "row" in r and "status" in r for r in rep["rows"]):
                raise ValueError("a row without 'row' or 'status'")
        except (OSError, ValueError) as e:
            raise UsageError(f"{p} is damaged ({e}); run trio-ohm verify {build_dir} again") from None
        out[rep["view"]] = rep
    return out


def views_to_run(build_dir: Path, view: str) -> list[str]:
    """--view both: the schematic, then the extracted netlist when the build has one."""
    import json as _json
    from .errors import UsageError
    try:
        views = _json.loads((Path(build_dir) / "build.json").read_text()).get("views", {})
        have = list(views) if isinstance(views, dict) else ["schematic"]
    except (OSError, ValueError, AttributeError):
        have = ["schematic"]                            # open_build in verify() names the real problem
    if view == "both":
        return [v for v in ("schematic", "extracted") if v in have] or ["schematic"]
    if view not in ("schematic", "extracted"):
        raise UsageError(f"--view must be schematic, extracted or both, not {view!r}")
    return [view]


def result_stem(view: str) -> str:
    """results.* for the schematic view, results_<view>.* for any other (the extracted one)."""
    return "results" if view == "schematic" else f"results_{view}"


def write_results(build_dir: Path, reps, extra: dict | None = None) -> Path:
    """<build>/verify/ replaced as a whole by ONE verify run: for each report (one per view) results[_<view>].json,
    .md and timing[_<view>].json, plus any extra files (name -> text, e.g. verdict.md), are written into a
    temporary folder beside it, which then takes its place. Nothing of an earlier run is carried over, so the
    folder never mixes runs (a schematic-only run leaves no extracted results of an older one); an interrupted
    or failed run leaves the previous verify/ untouched."""
    import shutil
    from .blocks import of_build
    build_dir = Path(build_dir)
    reps = [reps] if isinstance(reps, dict) else list(reps)
    benches = of_build(build_dir).bench_module()
    out = build_dir / "verify"
    clean_stale(build_dir, ".verify")
    tmp = stage_folder(build_dir, "verify")
    try:
        for rep in reps:
            stem = result_stem(rep["view"])
            write_atomic(tmp / f"{stem}.json", results_json(rep))
            write_atomic(tmp / f"{stem}.md", markdown(rep, benches))
            write_atomic(tmp / f"timing{stem[len('results'):]}.json",
                         json.dumps({k: rep[k] for k in RUN_FIELDS if k in rep}, indent=1) + "\n")
        for name, text in (extra or {}).items():
            write_atomic(tmp / name, text)
        swap_folder(tmp, out)
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    return out


def compare_views(sch: dict, ext: dict) -> str:
    """Post-layout verdict: every row's worst case on the schematic and on the extracted netlist side by side,
    with the shift the layout causes; the block passes only if the extracted view passes every row."""
    def fmt(r):
        return "-" if r.get("worst") is None else f"{r['worst']:.4g}"
    by_row = {r["row"]: r for r in sch["rows"]}
    lines = [f"# Post-layout verdict: {ext['cell']}", "",
             f"Corners {', '.join(ext['corners'])}; temperatures {', '.join(f'{t:g}' for t in ext['temps'])} C; "
             f"Monte Carlo {ext['mc_runs']} draws, seed {ext['seed']}.", "",
             f"**{'PASS' if ext['pass'] else 'FAIL'}** (extracted view)", "",
             "| row | schematic worst | extracted worst | shift | limit | extracted margin | status |",
             "|---|---|---|---|---|---|---|"]
    for r in ext["rows"]:
        s = by_row.get(r["row"], {})
        shift = "-"
        if s.get("worst") not in (None, 0) and r.get("worst") is not None:
            shift = f"{100 * (r['worst'] / s['worst'] - 1):+.1f} %"
        limit = f">= {r['min_limit']:g}" if r.get("min_limit") is not None else (
            f"<= {r['max_limit']:g}" if r.get("max_limit") is not None else "-")
        margin = "-" if r.get("margin_pct") is None else f"{r['margin_pct']:+.0f} %"
        lines.append(f"| {r['figure']} | {fmt(s)} | {fmt(r)} | {shift} | {limit} | {margin} | {r['status']} |")
    return "\n".join(lines) + "\n"
