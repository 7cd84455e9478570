"""Views of the op-amp block: the xschem symbol, the LEF abstract (read from the drawn GDS by the shared
trio_ohm.views.lef) and a Verilog-A macro-model fitted to the extracted netlist at tt, 27 C, compiled by OpenVAF
and held against that netlist on the same bench decks (benches/).

    .venv/bin/python -m trio_ohm.blocks.opamp.views --build build/opamp -o build/opamp/views

    trio-ohm views build/opamp          (the registry's views stage: views_stage, after trio-ohm verify)

Every measurement is one of the block's own bench decks (benches/*.cir, rendered for a corner, temperature and
netlist by benches.deck_text, as the verify runner renders them) with, where a curve is needed, `wrdata` lines added
to its control block; the decks stay in the work folder and run by hand there (`ngspice -b <bench>.cir`).
"""
from __future__ import annotations

import os
import argparse
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from jinja2 import ChoiceLoader, FileSystemLoader

from ... import __version__, spice
from ...kits import get_kit

from . import benches as B

HERE = Path(__file__).resolve().parent
CELL = B.CELL
PINS = list(B.PINS)
NOMINAL = ("typ", 27)        # the kit's typical corner, 27 C: where the model is fitted and checked
JOBS = int(os.environ.get("TRIO_OHM_OPAMP_JOBS", "3"))                    # ngspice processes at a time (shared machine: TRIO_OHM_OPAMP_JOBS)
TEMPLATES = spice.TEMPLATES.overlay(loader=ChoiceLoader([FileSystemLoader(str(HERE / "templates")),
                                                         spice.TEMPLATES.loader]))


def render(name: str, **ctx) -> str:
    return TEMPLATES.get_template(name).render(**ctx)


# ------------------------------------------------------------------------------------------------- symbol
# xschem keeps the B-box order for @pinlist: inp inn out vdd vss, the subckt's order. (x1, y1) is the pin's
# outer end, where a wire or label connects.
SYMBOL_PINS = [
    {"name": "inp", "label": "+ inp", "dir": "inout", "x1": -80, "y1": 30, "x2": -60, "y2": 30, "tx": -55, "ty": 22, "flip": 0},
    {"name": "inn", "label": "- inn", "dir": "inout", "x1": -80, "y1": -30, "x2": -60, "y2": -30, "tx": -55, "ty": -38, "flip": 0},
    {"name": "out", "label": "out", "dir": "inout", "x1": 80, "y1": 0, "x2": 60, "y2": 0, "tx": 45, "ty": -20, "flip": 1},
    {"name": "vdd", "label": "vdd", "dir": "inout", "x1": 0, "y1": -60, "x2": 0, "y2": -30, "tx": 5, "ty": -60, "flip": 1},
    {"name": "vss", "label": "vss", "dir": "inout", "x1": 0, "y1": 60, "x2": 0, "y2": 30, "tx": 5, "ty": 45, "flip": 1},
]


def write_symbol(out_dir: Path, netlist_name: str = "opamp.spice") -> Path:
    """opamp.sym (a triangle, pins in the subckt's order, `.include netlist_name` as its SPICE definition) and
    opamp_example.sch (the symbol with a net label on every pin), which netlists with the kit's xschemrc."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    sym = out_dir / f"{CELL}.sym"
    sym.write_text(render("opamp.sym.j2", pins=SYMBOL_PINS, netlist_name=netlist_name,
                          note="two-stage op-amp, 3.3 V, C_L 5 pF"))
    (out_dir / f"{CELL}_example.sch").write_text(render("opamp_example.sch.j2", cell=CELL, sym=sym.name,
                                                        pins=SYMBOL_PINS))
    return sym


# ---------------------------------------------------------------------------------------------------- LEF
def write_lef(gds: Path, out: Path) -> dict:
    """The LEF abstract from the drawn (filled) GDS: SIZE = the cell's box, each pin the metal under its label."""
    from ...views.lef import lef_from_gds
    return lef_from_gds(Path(gds), CELL, PINS, Path(out))


# ------------------------------------------------------------------------------------------- bench runs
# Curves a bench writes besides its measures (appended to its control block before `.endc`).
CURVES = {
    "ac_ol": ["set wr_singlescale", "wrdata curve.txt v(out) i(vin)",
              "op", "let vos_sys = v(out) - v(inp)", "print vos_sys"],
    "loop_tian": ["set wr_singlescale", "wrdata curve.txt t"],
    "tran_step": ["set wr_singlescale", "wrdata curve.txt v(out) v(inp)"],
    "noise": ["set wr_singlescale", "wrdata curve.txt en"],
}


def bench_deck(kit, bench: str, netlist: Path, view: str, deck_dir: Path, corner: str = NOMINAL[0],
               temp: float = NOMINAL[1], osdi: Path | None = None) -> str:
    """The block's bench deck for one condition on `netlist` (benches.deck_text, as the verify runner renders it),
    with the bench's curve lines and, for a Verilog-A view, `pre_osdi` of the compiled model."""
    dut = B.Dut(view=view, netlist=Path(netlist).resolve(), subckt=CELL)
    deck = B.deck_text(bench, dut, kit, corner, float(temp), deck_dir)
    extra = CURVES.get(bench, [])
    if extra:
        i = deck.rfind(".endc")
        deck = deck[:i] + "\n".join(extra) + "\n" + deck[i:]
    if osdi is not None:
        deck = deck.replace(".control\n", f".control\npre_osdi {Path(osdi).resolve()}\n", 1)
    return deck


def run_bench(job: tuple) -> dict:
    """One bench at one condition: {measure: value, ...} plus `curve` (the columns of curve.txt). Runs through the
    shared, cached ngspice runner."""
    kit, bench, netlist, view, work, corner, temp, osdi = job
    d = (Path(work) / view / bench / f"{corner}_{temp:g}").resolve()
    deck = B.write_deck(kit, d, f"{bench}.cir", bench_deck(kit, bench, netlist, view, d, corner, temp, osdi))
    out = spice.run_deck(kit, deck, timeout=3600, accept=B.RECOVERED)
    res = B.measures(out)
    if (d / "curve.txt").exists() and bench in CURVES:
        res["curve"] = np.loadtxt(d / "curve.txt", ndmin=2)
    return res


def run_benches(kit, jobs: list[tuple], work: Path, osdi: Path | None = None) -> dict:
    """jobs: (bench, netlist, view, corner, temp); results keyed (view, bench, corner, temp). JOBS at a time."""
    full = [(kit, b, nl, v, work, c, t, osdi) for b, nl, v, c, t in jobs]
    with ThreadPoolExecutor(JOBS) as ex:
        res = list(ex.map(run_bench, full))
    return {(v, b, c, t): r for (b, nl, v, c, t), r in zip(jobs, res)}


# ---------------------------------------------------------------------------------------- the model fit
# The macro-model: out = A0/(1 + s/w1) * (F_p(s) v_inp - F_n(s) v_inn) (+ offset), each F a chain of first-order
# sections with F(0) = 1: two left-half-plane zeros, one right-half-plane zero and four poles. The measured
# open-loop gain A(f) (ac_ol: inn at AC ground) is F_p's, the unity-gain follower's loop gain T(f) (loop_tian:
# T = F_n's path with the follower's own loading) is F_n's, so one model holds both the open-loop UGB and the
# follower's phase margin. The RHP zero is measured, not assumed: above ~2 MHz |A| f rises while the phase
# falls (the feed-forward of C_c and M6's C_gd around R_z), which no LHP zero or pole pair reproduces.
N_LHP, N_POLES = 2, 4
FIT_BAND = (1e4, 2e8)                 # Hz: the fitted range of A(f) and T(f)
FOCUS = (2e6, 1.5e7, 30.0)            # the band about the unity-gain frequencies weighted x30 (UGB and PM)


def _chain(params, f) -> np.ndarray:
    """F(s) of one chain: params = log10 of [f_rhp, f_z1, f_z2, f_p1..f_p4] (Hz)."""
    v = 10 ** np.asarray(params)
    s = 1j * np.asarray(f)
    out = 1 - s / v[0]
    for z in v[1:1 + N_LHP]:
        out = out * (1 + s / z)
    for p in v[1 + N_LHP:]:
        out = out / (1 + s / p)
    return out


def _dominant(a0: float, fp1: float, f) -> np.ndarray:
    return a0 / (1 + 1j * np.asarray(f) / fp1)


def _fit_chain(f, h, a0, fp1) -> np.ndarray:
    from scipy.optimize import least_squares
    sel = (f > FIT_BAND[0]) & (f < FIT_BAND[1])
    w = np.where((f[sel] > FOCUS[0]) & (f[sel] < FOCUS[1]), FOCUS[2], 1.0)

    def residual(p):
        e = np.log(_dominant(a0, fp1, f[sel]) * _chain(p, f[sel]) / h[sel])    # ln|ratio| + i (phase error)
        return np.concatenate([w * e.real, w * e.imag])
    x0 = np.log10([4e7] + list(np.geomspace(2e6, 5e7, N_LHP)) + list(np.geomspace(3e6, 1.5e8, N_POLES)))
    return least_squares(residual, x0).x


def crossing(f, h) -> dict:
    """Unity-gain frequency (log interpolation), phase margin there, and the gain margin at -180 deg."""
    f = np.asarray(f)
    g = 20 * np.log10(np.abs(h))
    ph = np.degrees(np.unwrap(np.angle(h)))
    k = int(np.argmax(g < 0))
    lf = np.interp(0.0, [g[k], g[k - 1]], [np.log10(f[k]), np.log10(f[k - 1])])
    out = {"ugb": float(10 ** lf), "pm": float(180 + np.interp(lf, np.log10(f), ph))}
    k2 = int(np.argmax(ph < -180))
    if k2 > 0:
        l180 = np.interp(-180.0, [ph[k2], ph[k2 - 1]], [np.log10(f[k2]), np.log10(f[k2 - 1])])
        out["gm_db"] = float(-np.interp(l180, np.log10(f), g))
    return out


def _complex(curve) -> tuple:
    return curve[:, 0], curve[:, 1] + 1j * curve[:, 2]


def slew_parameter(sr_meas: float, gbw: float) -> float:
    """The model's slew limit SR = I_lim / C_1 that gives sr_meas as the bench measures it (0.6 V over the 20-80 %
    time of a 1 V follower step). The input stage gives i = I_lim tanh(v_d / v_sat), v_sat = I_lim / g_m, and the
    dominant node integrates it: dv/dt = SR tanh((1 - v) / v_sat), v_sat = SR / (2 pi GBW) (g_m / C_1 = 2 pi GBW);
    the 20-80 % slope 0.6 / integral(dv / (dv/dt)) is set equal to sr_meas by fixed point."""
    v = np.linspace(0.2, 0.8, 2001)
    sr = sr_meas
    for _ in range(100):
        vsat = sr / (2 * math.pi * gbw)
        slope = 0.6 / np.trapezoid(1.0 / (sr * np.tanh((1 - v) / vsat)), v)
        if abs(slope / sr_meas - 1) < 1e-9:
            break
        sr *= sr_meas / slope
    return float(sr)


FIT_BENCHES = ("ac_ol", "loop_tian", "tran_step", "supply", "noise", "swing", "icmr")


def measure(kit, netlist: Path, view: str, work: Path, corner=NOMINAL[0], temp=NOMINAL[1], osdi: Path | None = None,
            benches=FIT_BENCHES) -> dict:
    """The fit's measurements (or the model's, with osdi) at one condition: {bench: results}."""
    res = run_benches(kit, [(b, netlist, view, corner, temp) for b in benches], work, osdi)
    return {b: res[(view, b, corner, temp)] for b in benches}


def fit_model(meas: dict, corner=NOMINAL[0], temp=NOMINAL[1], view="extracted") -> dict:
    """Every model parameter from the measurements of one view at one condition (see the module's comment)."""
    f, h = _complex(meas["ac_ol"]["curve"])
    ft, t = _complex(meas["loop_tian"]["curve"])
    flat = (f > 1e3) & (f < 1e5)                          # |A| f constant here: the gain-bandwidth product
    gbw = float(np.median(np.abs(h[flat]) * f[flat]))
    a0 = float(abs(h[0]))
    for _ in range(5):                                     # A(f0) = A0 / |1 + j f0/fp1|, fp1 = GBW / A0
        a0 = float(abs(h[0]) * math.hypot(1.0, f[0] * a0 / gbw))
    fp1 = gbw / a0
    chain_p = _fit_chain(f, h, a0, fp1)
    chain_n = _fit_chain(ft, t, a0, fp1)
    sw, ic, ns = meas["swing"], meas["icmr"], meas["noise"]
    tr = meas["tran_step"]
    kf = max(ns["en_1k"] ** 2 - ns["en_white"] ** 2, 0.0) * 1e3      # e_n^2(f) = e_w^2 + kf / f
    c = meas["ac_ol"]["curve"]                             # inp's admittance -i(Vin) = j w C_in at 100 kHz
    k = int(np.argmin(np.abs(c[:, 0] - 1e5)))
    cin = float(-c[k, 4] / (2 * math.pi * c[k, 0]))
    return {"cell": CELL, "version": __version__, "view": view, "corner": corner, "temp": temp,
            "a0": a0, "a0_db": 20 * math.log10(a0), "fp1": fp1, "gbw": gbw,
            "chain_p": (10 ** chain_p).tolist(), "chain_n": (10 ** chain_n).tolist(),
            "vos": meas["ac_ol"]["vos_sys"], "idd": meas["supply"]["idd"],
            "sr_rise": slew_parameter(tr["sr_rise"], gbw), "sr_fall": slew_parameter(tr["sr_fall"], gbw),
            "vcm_lo": ic["icmr_lo"], "vcm_hi": ic["icmr_hi"], "vout_lo": sw["swing_lo"], "vout_hi": sw["swing_hi"],
            "en_white": ns["en_white"], "kf": kf, "cin": cin,
            "fit_from": {"a0_db": meas["ac_ol"]["a0_db"], "ugb": meas["ac_ol"]["ugb"], "pm_ol": meas["ac_ol"]["pm_ol"],
                         "pm": meas["loop_tian"]["pm"], "ugb_loop": meas["loop_tian"]["ugb_loop"],
                         "sr_rise": tr["sr_rise"], "sr_fall": tr["sr_fall"], "en_1k": ns["en_1k"],
                         "en_white": ns["en_white"], "icmr_lo": ic["icmr_lo"], "icmr_hi": ic["icmr_hi"],
                         "swing_lo": sw["swing_lo"], "swing_hi": sw["swing_hi"]},
            "analytic": {"open_loop": crossing(f, _dominant(a0, fp1, f) * _chain(chain_p, f)),
                         "follower_loop": crossing(ft, _dominant(a0, fp1, ft) * _chain(chain_n, ft))}}


def sections(chain: list) -> list[dict]:
    """A chain as first-order sections for the Verilog-A: (1 + s/z)/(1 + s/p) pairs, the RHP zero's
    (1 - s/z_r) with a pole, the last pole alone: zeros in ascending order, each beside the pole nearest it."""
    rhp, lhp, poles = chain[0], sorted(chain[1:1 + N_LHP]), sorted(chain[1 + N_LHP:])
    zeros = [(z, 1.0) for z in lhp] + [(rhp, -1.0)]
    out = []
    for k, p in enumerate(poles):
        z = zeros[k] if k < len(zeros) else (None, 0.0)
        out.append({"tz": 0.0 if z[0] is None else z[1] / (2 * math.pi * z[0]), "tp": 1 / (2 * math.pi * p),
                    "fz": z[0], "rhp": z[1] < 0, "fp": p})
    return out


def write_verilog_a(model: dict, out_dir: Path, signoff: dict | None = None) -> Path:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    va = out_dir / f"{CELL}.va"
    va.write_text(render("opamp.va.j2", m=model, sp=sections(model["chain_p"]), sn=sections(model["chain_n"]),
                         guaranteed=_guaranteed(signoff)))
    return va


def _guaranteed(signoff: dict | None) -> dict:
    """The worst extracted figures over the conditions, for the model's header, in the units it prints (MHz, mV,
    V/us, uA), from the extracted view's rows of verify (or of a signoff.json: the same row entries)."""
    if not signoff:
        return {}
    scale = {"Hz": 1e-6, "V/s": 1e-6, "A": 1e6}
    out = {}
    for r in signoff["rows"]["extracted"]:
        if r.get("worst") is None:
            continue
        lim = r["max_limit"] if r.get("max_limit") is not None else r.get("min_limit")
        sc = 1e3 if r["unit"] == "V" and lim is not None and abs(lim) < 0.1 else scale.get(r["unit"], 1.0)
        out[r["row"]] = r["worst"] * sc
    return out


def model_netlist(out_dir: Path) -> Path:
    """opamp_va.spice: the model as a subckt with the transistor netlist's name and pins (for the benches)."""
    p = Path(out_dir) / f"{CELL}_va.spice"
    p.write_text(f"* trio-ohm {__version__}: the Verilog-A macro-model of {CELL} (load {CELL}.osdi with pre_osdi)\n"
                 f".subckt {CELL} {' '.join(PINS)}\nN1 {' '.join(PINS)} {CELL}_va_model\n.ends\n"
                 f".model {CELL}_va_model {CELL}_va\n")
    return p


def compile_model(va: Path, log_dir: Path | None = None) -> Path:
    from ...views.osdi import compile_osdi
    return compile_osdi(Path(va), log_dir=log_dir)


# Model against transistor netlist (typ, 27 C, C_L 5 pF): the figures the check holds and their tolerances.
# Reasons: A0 is a fitted constant (0.5 dB covers the 0.01 Hz reading); UGB and PM come from the fitted pole and
# zero chains, whose residual in the 2-15 MHz band is a few 0.1 % in |A| and a few 0.1 deg in phase; I_DD is a
# constant of the model. Slew: the fixed-point calibration ignores the small-signal chains' delay (information).
TOLERANCES = {"a0_db": ("abs", 0.5, "dB"), "ugb": ("rel", 0.02, ""), "pm_ol": ("abs", 1.0, "deg"),
              "pm": ("abs", 1.0, "deg"), "ugb_loop": ("rel", 0.02, ""), "idd": ("rel", 0.01, "")}
INFORMATION = {"sr_rise": "rel", "sr_fall": "rel", "en_1k": "rel", "en_white": "rel", "gm_db": "abs"}
CHECK_BENCHES = ("ac_ol", "loop_tian", "supply", "tran_step", "noise")


def figures(meas: dict) -> dict:
    """The checked and the information figures of one set of measurements."""
    out = {}
    for bench, keys in (("ac_ol", ("a0_db", "ugb", "pm_ol")), ("loop_tian", ("pm", "ugb_loop", "gm_db")),
                        ("supply", ("idd",)), ("tran_step", ("sr_rise", "sr_fall")), ("noise", ("en_1k", "en_white"))):
        for k in keys:
            if k in meas.get(bench, {}):
                out[k] = meas[bench][k]
    return out


def compare(model_figs: dict, ref_figs: dict) -> dict:
    """Each checked figure: model, transistor netlist, error and pass against TOLERANCES; then the information."""
    rows = {}
    for k, (kind, tol, unit) in TOLERANCES.items():
        m, r = model_figs.get(k), ref_figs.get(k)
        err = None if m is None or r is None else (m - r if kind == "abs" else m / r - 1)
        rows[k] = {"model": m, "netlist": r, "error": err, "tolerance": tol, "kind": kind,
                   "pass": err is not None and abs(err) <= tol}
    for k, kind in INFORMATION.items():
        m, r = model_figs.get(k), ref_figs.get(k)
        err = None if m is None or r is None or (kind == "rel" and r == 0) else (m - r if kind == "abs" else m / r - 1)
        rows[k] = {"model": m, "netlist": r, "error": err, "kind": kind, "information": True}
    return rows


def check_model(kit, osdi: Path, model_nl: Path, ref: dict, work: Path) -> dict:
    """Run CHECK_BENCHES on the model (typ, 27 C) and compare with the transistor netlist's figures."""
    got = measure(kit, model_nl, "verilog-a", work, osdi=osdi, benches=CHECK_BENCHES)
    rows = compare(figures(got), figures(ref))
    return {"rows": rows, "pass": all(r["pass"] for r in rows.values() if not r.get("information")),
            "curves": {b: got[b].get("curve") for b in ("ac_ol", "loop_tian", "tran_step") if b in got}}


# -------------------------------------------------------------------------------------------- all views
def xschem_check(kit, out_dir: Path, work: Path, netlist: Path) -> dict:
    """Netlist the example schematic with xschem (the kit's xschemrc) and drive that netlist, with `netlist` as
    opamp.spice beside it, as a follower at 1.0 V and 2.3 V (templates/symbol_check.cir.j2): out - inp at both
    and I_DD, with the instance line xschem wrote."""
    import shutil
    from ...views.symbol import xschem_netlist
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    net = xschem_netlist(kit, Path(out_dir).resolve() / f"{CELL}_example.sch", work / "example.spice")
    shutil.copyfile(netlist, work / f"{CELL}.spice")
    libs = "\n".join(ln for ln in (HERE / "benches" / "supply.cir").read_text().splitlines() if ln.startswith(".lib "))
    deck = render("symbol_check.cir.j2", netlist=net.name, libs=libs, corner="tt", temp=27, deck="symbol_check.cir")
    res = spice.simulate(kit, work, "symbol_check.cir", deck, expect=("err_lo", "err_hi", "idd"))
    inst = next((ln for ln in net.read_text().splitlines() if ln.lower().startswith("x1 ")), "")
    return {"instance": inst, "err_lo": res["err_lo"], "err_hi": res["err_hi"], "idd": res["idd"]}


def make_views(build: Path, out: Path, work: Path, signoff: dict | None = None, progress=print) -> dict:
    """Symbol, LEF, Verilog-A (+ .osdi, the fit record opamp_model.json) of a built op-amp into `out`."""
    kit = get_kit("sg13g2")
    build, out, work = Path(build), Path(out), Path(work)
    out.mkdir(parents=True, exist_ok=True)
    rec = json.loads((build / "build.json").read_text())
    pex = build / rec["views"]["extracted"]["cell_netlist"]
    made = {"symbol": str(write_symbol(out, f"{CELL}.spice")), "example": str(out / f"{CELL}_example.sch")}
    made["lef"] = write_lef(build / f"{CELL}.gds", out / f"{CELL}.lef")["lef"]
    progress(f"views: symbol {CELL}.sym, LEF {CELL}.lef")
    meas = measure(kit, pex, "extracted", work / "fit")
    model = fit_model(meas)
    va = write_verilog_a(model, out, signoff)
    osdi = compile_model(va, log_dir=work)
    nl = model_netlist(out)
    progress(f"views: Verilog-A fitted on the extracted netlist ({NOMINAL[0]}, {NOMINAL[1]} C) and compiled: {osdi.name}")
    chk = check_model(kit, osdi, nl, meas, work / "check")
    model["check"] = {"condition": f"{NOMINAL[0]}/{NOMINAL[1]}", "against": "extracted", "rows": chk["rows"],
                      "pass": chk["pass"]}
    (out / f"{CELL}_model.json").write_text(json.dumps(model, indent=1) + "\n")
    progress("views: model vs extracted: " + ", ".join(
        f"{k} {r['model']:.4g}/{r['netlist']:.4g}" for k, r in chk["rows"].items() if r["model"] is not None))
    made.update(verilog_a=str(va), osdi=str(osdi), model_netlist=str(nl), model=model)
    return made


def signoff_of_results(build: Path) -> dict:
    """What the datasheet and the model's header read of a verified build (trio-ohm verify's results of both views):
    the rows per view, the conditions, the Monte Carlo draws and seeds, the per-draw offsets per condition."""
    from ...verify import load_results
    reps = load_results(build)
    if "extracted" not in reps:
        from ...errors import UsageError
        raise UsageError(f"{build} has no verify results of the extracted view; run trio-ohm verify {build} first")
    ext = reps["extracted"]
    return {"pass": bool(ext["pass"]), "conditions": [f"{c}/{t:g}" for c in ext["corners"] for t in ext["temps"]],
            "mc_draws": {v: r["mc_runs"] for v, r in reps.items()}, "seed": ext["seed"],
            "rows": {v: r["rows"] for v, r in reps.items()},
            "mc": {k.split("/", 1)[1]: b for k, b in ext["benches"].items() if k.startswith(B.MC_BENCH + "/")}}


def use_variant(name: str | None) -> None:
    """The views and the datasheet of one variant: its cell names the files and the model, its spec the limits
    (module-wide: one views stage makes one variant's views)."""
    global CELL
    from . import datasheet
    from .variants import get
    v = get(name)
    CELL = v.cell
    datasheet.SPEC = HERE / v.spec


def views_stage(build_dir: Path, progress=print, variant: str | None = None) -> dict:
    """The views stage of the shared flow (Block.views_stage): symbol, LEF, Verilog-A (+ its check) into
    BUILD/views, the datasheet into BUILD/datasheet, from the build and its verify results."""
    from .datasheet import build_datasheet
    build = Path(build_dir)
    info, _ = B.open_build(build, variant)
    use_variant(info.get("variant"))
    sign = signoff_of_results(build)
    made = make_views(build, build / "views", build / "views_work", signoff=sign, progress=progress)
    made["xschem"] = xschem_check(get_kit("sg13g2"), build / "views", build / "views_work" / "symbol",
                                  build / "netlist" / f"{CELL}.spice")
    (build / "views_work" / "xschem.json").write_text(json.dumps(made["xschem"], indent=1) + "\n")
    ds = build_datasheet(build, sign, build / "datasheet", views_dir=build / "views", work=build / "datasheet_work",
                         progress=progress)
    made["datasheet"] = {"markdown": ds["datasheet"], "plots": ds["plots"]}
    return made


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build/opamp", help="a `trio-ohm build opamp` folder")
    ap.add_argument("-o", "--out", default=None, help="views folder (default BUILD/views)")
    ap.add_argument("--signoff", default=None, help="a signoff.json (worst figures for the model's header)")
    a = ap.parse_args(argv)
    build = Path(a.build)
    out = Path(a.out) if a.out else build / "views"
    sign = json.loads(Path(a.signoff).read_text()) if a.signoff else None
    made = make_views(build, out, build / "views_work", sign)
    return 0 if made["model"]["check"]["pass"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
