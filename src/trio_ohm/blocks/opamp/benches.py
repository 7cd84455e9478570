"""The op-amp's benches for the shared verify runner (trio_ohm.verify; the interface: trio_ohm.block). Each bench is
one of the hand-runnable decks of benches/<name>.cir (tt, 27 C, `.include ../opamp.spice`; run by hand with
`ngspice -b`), rendered for a condition and a netlist by rewriting its condition lines, run through the shared cached
runner (spice.run_deck) and parsed from the `name = value` lines ngspice prints (meas / print).

Rendering (deck_text), each rewrite checked to happen:
- `.lib cornerMOShv.lib mos_tt[_mismatch]` and `.lib cornerDIO.lib dio_tt`: the kit's sections of the condition's
  corner (Kit.section, Kit.diode_corners: fs / sf take the typical diodes, the kit has no skewed diode corner);
- `.lib cornerRES.lib res_typ` / `cornerCAP.lib cap_typ`: the passive corners (Kit.passive_lib_line) when a plan
  asks for them (spec.yaml `passive_corners`; otherwise typical, as the 15 conditions are defined);
- `.temp`; `.include ../opamp.spice` -> the view's netlist (relative to the deck's folder);
- on a view other than the schematic, the probes of the schematic's internal devices are dropped (their instance
  names are not in the extracted netlist);
- mc_offset: the loop over seeds 1..200 becomes `foreach sd <seeds>` over the chunk's literal seeds (a seed computed
  in a deck is printed as a 6-digit real), so draw k of a chunk from seed s is the draw of seed s + k in any
  process: chunks merge into the figures of one run (merge_mc). Each draw prints its Vos, CMRR and PSRR at 12 digits;
  the figures (mean, sigma over the draws as the deck defines it, |mean| + 3 sigma, minima) are computed from them.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ... import spice
from ...spice import deck_dir, write_deck  # noqa: F401  (deck_dir: the verify runner reads it from here)
from ...errors import SimulationError, UsageError

HERE = Path(__file__).resolve().parent
BENCH_DIR = HERE / "benches"
CELL = "opamp"
PINS = ("inp", "inn", "out", "vdd", "vss")
MC_BENCH = "mc_offset"
DRAW_KEYS = {"x0": "vos", "c0": "cmrr", "c1": "psrrp", "c2": "psrrn"}     # per-draw prints of mc_offset.cir
# ngspice's operating point warns of a singular matrix inside its gmin stepping on a few Monte Carlo draws (the
# start-up branch of the beta multiplier; e.g. seed 21 at ff/-40 C) and then completes; the draw's values equal
# those of the same seed in one long run. A failed op still prints an error (no convergence, aborted), which stays
# fatal, and every figure and every draw must still be printed.
RECOVERED = re.compile(r"^Warning: singular matrix:")


@dataclass(frozen=True)
class Dut:
    """The netlist a bench drives: the schematic (netlist/opamp.spice) or the extracted one (pex/opamp_pex.spice)."""
    view: str
    netlist: Path
    subckt: str = CELL
    use_kit_models: bool = True

    @classmethod
    def from_build(cls, build_dir: Path, view: str = "schematic") -> "Dut":
        build_dir = Path(build_dir)
        info, _ = open_build(build_dir)
        views = info["views"]
        if view not in views:
            raise UsageError(f"view '{view}' is not in {build_dir / 'build.json'}; known views: {', '.join(views)}")
        return cls(view=view, netlist=(build_dir / views[view]["cell_netlist"]).resolve(), subckt=info["cell"])


def open_build(build_dir, variant: str | None = None):
    """build.json of a `trio-ohm build opamp` folder, checked: the op-amp's, with its views' netlists on disk.
    Returns (record, sizing) as the VCR's open_build does (sizing: the build's sizing.json)."""
    import json
    from ...blocks import read_record
    build_dir = Path(build_dir)
    from .variants import VARIANTS
    info = read_record(build_dir, variant or CELL)
    again = f"trio-ohm build {variant or info.get('variant') or CELL} -o {build_dir}"
    if info.get("variant") not in VARIANTS or (variant not in (None, info.get("variant"))):
        raise UsageError(f"{build_dir} holds variant {info.get('variant')!r}, not "
                         f"{'the op-amp' if variant is None else repr(variant)}; make it with: {again}")
    views = info.get("views")
    if not isinstance(views, dict) or "schematic" not in views:
        raise UsageError(f"{build_dir}/build.json names no views (made before the op-amp joined the shared "
                         f"runner); rebuild with: {again}")
    for v, files in views.items():
        if not (build_dir / files["cell_netlist"]).is_file():
            raise UsageError(f"{build_dir}: the {v} netlist {files['cell_netlist']} is missing; rebuild with: {again}")
    sizing = build_dir / "sizing.json"
    return info, (json.loads(sizing.read_text()) if sizing.is_file() else {})


# ------------------------------------------------------------------------------------------------ rendering
def _sub(text: str, pattern: str, repl, what: str, count_min: int = 1) -> str:
    out, n = re.subn(pattern, repl, text, flags=re.M)
    if n < count_min:
        raise SimulationError(f"bench deck: no line to rewrite for {what} (pattern {pattern!r})")
    return out


def deck_text(bench: str, dut: Dut, kit, corner: str, temp: float, deck_dir: Path, runs: int | None = None,
              seed: int | None = None, res: str = "typ", cap: str = "typ") -> str:
    """benches/<bench>.cir for one condition and netlist (see the module's docstring)."""
    src = BENCH_DIR / f"{bench}.cir"
    if not src.is_file():
        raise UsageError(f"the op-amp has no bench '{bench}' ({src} is missing)")
    s = src.read_text()
    s = _sub(s, r"^\.lib cornerMOShv\.lib mos_tt(_mismatch)?\s*$",
             lambda m: f".lib {kit.model_lib} {kit.section(corner, bool(m.group(1)))}", "the MOS corner")
    s = _sub(s, r"^\.lib cornerDIO\.lib dio_tt\s*$", f".lib {kit.diode_lib} {kit.diode_corners[corner]}",
             "the diode corner")
    for kind, c in (("res", res), ("cap", cap)):
        lib = kit.passive_corners[kind][0]
        s = _sub(s, rf"^\.lib {re.escape(lib)} {kind}_typ(_mismatch)?\s*$",
                 lambda m, kind=kind, c=c: kit.passive_lib_line(kind, c, bool(m.group(1))), f"the {kind} corner")
    s = _sub(s, r"^\.temp .*$", f".temp {temp:g}", "the temperature")
    rel = os.path.relpath(dut.netlist, Path(deck_dir).resolve())
    s = _sub(s, r"^\.include \.\./opamp\.spice\s*$", f".include {rel}", "the netlist")
    if dut.subckt != CELL:         # another variant's cell: the decks instantiate the subckt by name
        s = _sub(s, rf"^(X[A-Z]\s.*\s){CELL}\s*$", rf"\g<1>{dut.subckt}", "the subckt name")
    if dut.view != "schematic":
        s = _without_internal_probes(s)
    if bench == MC_BENCH:
        s = _mc_loop(s, runs if runs is not None else 200, seed if seed is not None else 1)
    return s


def _without_internal_probes(s: str) -> str:
    """The schematic's probes of internal devices (saturation margins, internal nodes) out of the deck."""
    out = []
    for ln in s.splitlines():
        if ln.startswith("save all @n.xa."):
            ln = "save all"
        elif "@n.xa." in ln or "v(xa." in ln:
            continue
        elif ln.startswith("print idd "):
            ln = "print idd"
        out.append(ln)
    return "\n".join(out) + "\n"


def _mc_loop(s: str, runs: int, seed: int) -> str:
    """The hand deck's `while` loop over seeds 1..n as a loop over the literal seeds seed..seed+runs-1."""
    s = _sub(s, r"^let n = \d+\s*$", f"let n = {max(runs, 2)}", "the number of draws")    # vector(1) is a scalar
    s = _sub(s, r"^while k lt n\s*$", f"foreach sd {spice.seed_list(seed, runs)}", "the draw loop")
    s = _sub(s, r"^\s*let seed = k \+ 1\s*\n", "", "the draw's seed")
    return _sub(s, r"^(\s*)setseed \$&seed\s*$", r"\1setseed $sd", "setseed")


# -------------------------------------------------------------------------------------------------- parsing
_LINE = re.compile(r"^\s*([@A-Za-z_][\w.()\[\]@#]*)\s*=\s*([-+0-9.eE]+)\s*$")


def measures(text: str) -> dict:
    """{name: value} of every `name = value` line ngspice printed (meas, print of scalars); the plot prefix dropped
    (tran1.su_slow -> su_slow); the last line of a name wins."""
    out = {}
    for ln in text.splitlines():
        m = _LINE.match(ln)
        if m:
            try:
                out[m.group(1).lower().split(".")[-1]] = float(m.group(2))
            except ValueError:
                pass
    return out


def draws(text: str, runs: int, deck: str | None = None) -> dict:
    """The per-draw prints of mc_offset (x0 c0 c1 c2 of each draw, in order): {vos, cmrr, psrrp, psrrn: [runs]}."""
    out = {k: [] for k in DRAW_KEYS.values()}
    for ln in text.splitlines():
        m = _LINE.match(ln)
        if m and m.group(1) in DRAW_KEYS:
            out[DRAW_KEYS[m.group(1)]].append(float(m.group(2)))
    if any(len(v) != runs for v in out.values()):
        raise SimulationError(f"mc_offset printed {min(len(v) for v in out.values())} draws of {runs}", deck)
    return out


def mc_figures(d: dict) -> dict:
    """The Monte Carlo figures as mc_offset.cir defines them: mean and sigma (over the draws, sqrt(mean((x -
    mean)^2))) of Vos, |mean| + 3 sigma, and the minimum CMRR and PSRR over the draws."""
    vos = np.asarray(d["vos"], dtype=float)
    vmean = float(vos.mean())
    vsig = float(np.sqrt(np.mean((vos - vmean) ** 2)))
    return {"vmean": vmean, "vsig": vsig, "vos3s": abs(vmean) + 3 * vsig, "cmrr_min": float(min(d["cmrr"])),
            "psrrp_min": float(min(d["psrrp"])), "psrrn_min": float(min(d["psrrn"]))}


def spec_of(cell: str) -> dict:
    """The spec of the variant whose cell this is."""
    from . import BLOCK
    from .variants import of_cell
    return BLOCK.spec(of_cell(cell).name)


def expected(bench: str, cell: str = CELL) -> tuple:
    """The figures a bench must give: those its spec rows read."""
    return tuple(r["reads"] for r in spec_of(cell)["rows"].values() if r.get("bench") == bench and "reads" in r)


def run(bench: str, dut: Dut, kit, corner: str, temp: float, workdir: Path, timeout: float = 3600, runs=None,
        seed=None, part: str = "", res: str = "typ", cap: str = "typ", **_ignored) -> dict:
    """Render, simulate and parse one bench; SimulationError (naming the deck) on any failure. Options: runs, seed,
    part (a Monte Carlo chunk), res / cap (passive corners)."""
    if _ignored:
        raise UsageError(f"op-amp bench {bench}: unknown options {sorted(_ignored)}")
    workdir = Path(workdir)
    tag = "" if (res, cap) == ("typ", "typ") else f"_r{res}_c{cap}"
    name = f"{bench}{tag}{part}.cir"
    deck = write_deck(kit, workdir, name, deck_text(bench, dut, kit, corner, temp, workdir, runs, seed, res, cap))
    text = spice.run_deck(kit, deck, timeout, accept=RECOVERED)
    if spice.COMPLETE not in text:
        raise SimulationError("ngspice output ends before its .control section finished", str(deck))
    out = measures(text)
    if bench == MC_BENCH:
        n = 200 if runs is None else int(runs)
        d = draws(text, n, str(deck))
        if dut.use_kit_models:
            spice.distinct_draws([d["vos"], d["cmrr"]], n, f"mc_offset (seeds {seed}..{(seed or 1) + n - 1})", str(deck))
        out = dict(mc_figures(d), runs=n, seed=1 if seed is None else int(seed), draws=d)
    missing = [k for k in expected(bench, dut.subckt) if k not in out or not math.isfinite(out[k])]
    if missing:
        raise SimulationError(f"measurement(s) missing: {', '.join(missing)}; log {deck.with_suffix('.log')}",
                              str(deck))
    out["deck"] = str(deck)
    return out


def merge_mc(parts: list[dict], check_draws: bool = True) -> dict:
    """One Monte Carlo result from chunks of consecutive seeds: the draws joined in seed order, the figures
    computed over all of them (those of one unsplit run: draw k is seed + k wherever it ran)."""
    parts = sorted(parts, key=lambda p: p["seed"])
    for a, b in zip(parts, parts[1:]):
        if a["seed"] + a["runs"] != b["seed"]:
            raise ValueError(f"Monte Carlo chunks do not join: seeds {a['seed']}+{a['runs']} then {b['seed']}")
    d = {k: [x for p in parts for x in p["draws"][k]] for k in DRAW_KEYS.values()}
    runs = sum(p["runs"] for p in parts)
    if check_draws:
        spice.distinct_draws([d["vos"], d["cmrr"]], runs, f"merged mc_offset (seeds {parts[0]['seed']}.."
                             f"{parts[0]['seed'] + runs - 1})", parts[0]["deck"])
    return dict(mc_figures(d), runs=runs, seed=parts[0]["seed"], draws=d, deck=parts[0]["deck"])


# -------------------------------------------------------------------------------------------- verify's report
def figures(outcomes, spec: dict) -> dict:
    """Every scalar figure of every bench per condition ({condition: {bench: {figure: value}}}): the information
    rows of results.md, the datasheet and the sign-off read them."""
    from ...verify import condition
    fig = {}
    for o in outcomes:
        if o.error or o.result is None:
            continue
        scalars = {k: v for k, v in o.result.items() if isinstance(v, float) and k != "deck"}
        fig.setdefault(condition(o), {})[o.job.bench] = scalars
    return fig


# figures that are not spec rows: (bench, figure, label, display scale, display unit)
INFORMATION = [
    ("loop_tian", "ugb_loop", "loop-gain UGB (follower)", 1e-6, "MHz"),
    ("loop_tian", "gm_db", "gain margin (follower)", 1, "dB"),
    ("ac_ol", "pm_ol", "open-loop phase margin (inn at AC ground)", 1, "deg"),
    ("mc_offset", "vmean", "offset mean (MC)", 1e3, "mV"),
    ("mc_offset", "vsig", "offset sigma (MC)", 1e3, "mV"),
    ("icmr", "ugb_lo", "open-loop UGB at ICMR low end", 1e-6, "MHz"),
    ("icmr", "ugb_hi", "open-loop UGB at ICMR high end", 1e-6, "MHz"),
    ("swing", "a0_at_0v3", "A0 at 0.3 V out, 100 kOhm", 1, "dB"),
    ("swing", "a0_at_3v0", "A0 at 3.0 V out, 100 kOhm", 1, "dB"),
    ("tran_step", "t_settle", "settling to 1 mV after 1 V step", 1e6, "us"),
    ("tran_step", "overshoot_pct", "small-step overshoot", 1, "%"),
    ("psrr", "psrrp_1k", "PSRR+ at 1 kHz", 1, "dB"),
    ("psrr", "psrrn_1k", "PSRR- at 1 kHz", 1, "dB"),
    ("noise", "en_100k", "noise at 100 kHz", 1e9, "nV/rtHz"),
    ("supply", "startup_ok", "start-up ok (1 = both ramps)", 1, ""),
]


def information(figs: dict) -> list[dict]:
    """Each information figure's min and max over the conditions, with where."""
    out = []
    for bench, key, label, sc, unit in INFORMATION:
        vals = [(d[bench][key], c) for c, d in figs.items() if key in d.get(bench, {})]
        if vals:
            lo, hi = min(vals), max(vals)
            out.append({"bench": bench, "figure": key, "label": label, "unit": unit, "scale": sc,
                        "min": lo[0], "min_at": lo[1], "max": hi[0], "max_at": hi[1]})
    return out


def report(rep: dict) -> list[str]:
    """The op-amp's sections of results.md after the rows: the information figures (no limit) and every figure of
    the rows' benches per condition."""
    figs = rep["figures"]
    L = ["", "## Information (no limit)", "", "| figure | min | at | max | at |", "|---|---|---|---|---|"]
    for r in information(figs):
        L.append(f"| {r['label']} | {r['min'] * r['scale']:.4g} {r['unit']} | {r['min_at']} | "
                 f"{r['max'] * r['scale']:.4g} {r['unit']} | {r['max_at']} |")
    conds = list(figs)
    keys = [(r["bench"], r["reads"]) for r in spec_of(rep.get("cell", CELL))["rows"].values() if "reads" in r]
    keys += [(b, k) for b, k, *_ in INFORMATION]
    L += ["", "## Every condition (SI units, dB, deg)", "", "| bench | figure | " + " | ".join(conds) + " |",
          "|---|---|" + "---|" * len(conds)]
    for b, k in keys:
        L.append(f"| {b} | {k} | " + " | ".join(f"{figs[c][b][k]:.4g}" if k in figs[c].get(b, {}) else "-"
                                              for c in conds) + " |")
    return L
