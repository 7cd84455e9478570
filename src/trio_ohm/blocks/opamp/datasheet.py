"""Datasheet of the op-amp block: datasheet.md with PNG plots, its spec table from the verify results.

    trio-ohm views build/opamp        (after trio-ohm verify: views.views_stage writes build/opamp/datasheet/)

Plots (each says its view, corner and temperature): the open-loop gain and the follower's loop gain with UGB and
phase margin marked (extracted solid, schematic dashed, the Verilog-A model dotted), the follower's step
response (1 V and 10 mV) with the slew rates marked, the Monte Carlo histogram of the input offset (extracted,
with sigma and the limit: the draws of the verify run), the input noise density with its limits, and the layout
picture with a scale bar. The curves come from the block's own bench decks (views.run_benches: the decks stay in the
work folder). The spec table and the worst conditions are the verify results' (views.signoff_of_results).
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import yaml  # noqa: E402

from ... import __version__  # noqa: E402
from ...kits import get_kit  # noqa: E402
from . import views as V  # noqa: E402

SPEC = V.HERE / "spec.yaml"
NOMINAL = V.NOMINAL
DISPLAY = {"Hz": (1e-6, "MHz"), "V/s": (1e-6, "V/us"), "A": (1e6, "uA"), "V/rtHz": (1e9, "nV/rtHz")}


def load_spec() -> dict:
    return yaml.safe_load(SPEC.read_text())


def display(value, unit: str, limit=None) -> tuple[float, str]:
    """A figure in the unit a designer reads: MHz, V/us, uA, nV/rtHz; V as mV for a limit below 0.1 V."""
    if value is None:
        return None, unit
    if unit == "V" and limit is not None and abs(limit) < 0.1:
        return value * 1e3, "mV"
    sc, u = DISPLAY.get(unit, (1.0, unit))
    return value * sc, u


def fmt(value, unit: str, limit=None) -> str:
    v, u = display(value, unit, limit)
    if v is None:
        return "-"
    return f"{v:.0f} {u}" if u == "um^2" else f"{v:.4g} {u}".strip()


def _cond(c: str) -> tuple[str, int]:
    corner, t = c.rstrip("C").split("/")
    return corner, int(float(t))


def worst_condition(sign: dict, row: str) -> tuple[str, int]:
    r = next((r for r in sign["rows"]["extracted"] if r["row"] == row), None)
    return _cond(r["worst_condition"]) if r and r.get("worst_condition") else NOMINAL


# ----------------------------------------------------------------------------------------------- simulate
def simulate(kit, schematic: Path, extracted: Path, work: Path, sign: dict, views_dir: Path | None) -> dict:
    """Every curve of the datasheet: {(view, bench, corner, temp): results}; the Monte Carlo draws are the verify
    run's (sign["mc"], by condition)."""
    c_off = worst_condition(sign, "vos3s")
    c_noise = worst_condition(sign, "en_white")
    jobs = []
    for view, nl in (("extracted", extracted), ("schematic", schematic)):
        jobs += [(b, nl, view, *NOMINAL) for b in ("ac_ol", "loop_tian", "tran_step", "noise")]
        if c_noise != NOMINAL:
            jobs.append(("noise", nl, view, *c_noise))
    res = V.run_benches(kit, jobs, work)
    for c, t in dict.fromkeys([NOMINAL, c_off]):
        res[("extracted", "mc_offset", c, t)] = sign["mc"][f"{c}/{t:g}"]
    if views_dir and (Path(views_dir) / f"{V.CELL}.osdi").exists():
        vd = Path(views_dir)
        res.update(V.run_benches(kit, [(b, vd / f"{V.CELL}_va.spice", "verilog-a", *NOMINAL)
                                       for b in ("ac_ol", "loop_tian", "tran_step")], work, osdi=vd / f"{V.CELL}.osdi"))
    res["conditions"] = {"offset": c_off, "noise": c_noise}
    return res


# -------------------------------------------------------------------------------------------------- plots
STYLE = {"extracted": "-", "schematic": "--", "verilog-a": ":"}


def _save(fig, path: Path) -> str:
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path.name


def plot_bode(res: dict, out: Path) -> str:
    """|A| and phase of the open loop (ac_ol) and of the follower's loop gain T (loop_tian), with UGB and PM."""
    fig, (ag, ap) = plt.subplots(2, 1, figsize=(8, 6.5), sharex=True)
    notes = []
    for bench, colour, name in (("ac_ol", "C0", "open loop A (inn at AC ground)"),
                                ("loop_tian", "C3", "follower loop gain T")):
        for view in ("extracted", "schematic", "verilog-a"):
            r = res.get((view, bench, *NOMINAL))
            if not r or "curve" not in r:
                continue
            f, h = V._complex(r["curve"])
            sel = f >= 0.01
            ag.semilogx(f[sel], 20 * np.log10(np.abs(h[sel])), STYLE[view], color=colour, lw=1.3 if view == "extracted"
                        else 1.0, label=f"{name}, {view}")
            ap.semilogx(f[sel], np.degrees(np.unwrap(np.angle(h[sel]))), STYLE[view], color=colour,
                        lw=1.3 if view == "extracted" else 1.0)
            if view == "extracted":
                x = V.crossing(f, h)
                for a in (ag, ap):
                    a.axvline(x["ugb"], color=colour, lw=0.7, alpha=0.6)
                ap.plot([x["ugb"]], [x["pm"] - 180], "o", color=colour)
                ap.annotate(f"PM {x['pm']:.1f} deg", (x["ugb"], x["pm"] - 180), textcoords="offset points",
                            xytext=(8, 8) if bench == "ac_ol" else (-80, -16), fontsize=8, color=colour)
                notes.append(f"{'A' if bench == 'ac_ol' else 'T'}: UGB {x['ugb'] / 1e6:.2f} MHz, PM {x['pm']:.1f} deg")
    ag.axhline(0, color="k", lw=0.6)
    ap.axhline(-180, color="k", lw=0.6)
    ag.set(ylabel="gain [dB]", ylim=(-60, 155),
           title="Open-loop gain A and follower loop gain T: extracted (solid), schematic (dashed), Verilog-A (dotted)\n"
                 "typ, 27 C, V_DD 3.3 V, inputs 1.65 V, C_L 5 pF\n" + f"extracted: {'; '.join(notes)}")
    ap.set(xlabel="frequency [Hz]", ylabel="phase [deg]", ylim=(-300, 10))
    ag.legend(fontsize=7, loc="lower left")
    for a in (ag, ap):
        a.grid(True, which="both", alpha=0.3)
    ag.title.set_fontsize(9)
    return _save(fig, out)


def plot_step(res: dict, out: Path) -> str:
    """The follower's response to a 1 V step up and down and a 10 mV step, slew rates (20-80 %) marked."""
    fig, axes = plt.subplots(1, 3, figsize=(13, 4))
    windows = ((axes[0], 0.9e-6, 2.0e-6, 1e-6, "1 V step up at 1 us"), (axes[1], 5.9e-6, 7.0e-6, 6e-6, "1 V step down at 6 us"))
    for view in ("extracted", "schematic", "verilog-a"):
        r = res.get((view, "tran_step", *NOMINAL))
        if not r or "curve" not in r:
            continue
        t, vo, vi = r["curve"][:, 0], r["curve"][:, 1], r["curve"][:, 2]
        for a, t0, t1, ts, _ in windows:
            sel = (t > t0) & (t < t1)
            a.plot((t[sel] - ts) * 1e9, vo[sel], STYLE[view], color="C0", label=f"out, {view}")
            if view == "extracted":
                a.plot((t[sel] - ts) * 1e9, vi[sel], color="0.6", lw=0.8, label="inp")
        small = (t > 15.9e-6) & (t < 16.6e-6)
        axes[2].plot((t[small] - 16e-6) * 1e9, (vo[small] - 1.65) * 1e3, STYLE[view], color="C0", label=f"out, {view}")
        if view == "extracted":
            axes[2].plot((t[small] - 16e-6) * 1e9, (vi[small] - 1.65) * 1e3, color="0.6", lw=0.8, label="inp")
            for a, (k0, k1, v0, v1, sr, lab, ts) in zip(axes[:2], (("tr20", "tr80", 1.35, 1.95, r["sr_rise"], "SR+", 1e-6),
                                                                   ("tf80", "tf20", 1.95, 1.35, r["sr_fall"], "SR-", 6e-6))):
                a.plot([(r[k0] - ts) * 1e9, (r[k1] - ts) * 1e9], [v0, v1], "r-", lw=2.5, alpha=0.7,
                       label=f"{lab} {sr / 1e6:.2f} V/us (20-80 %)")
    for a, _, _, _, title in windows:
        a.set(xlabel="time after the step [ns]", ylabel="V [V]", title=f"Follower, {title}\ntyp, 27 C, C_L 5 pF")
    axes[2].set(xlabel="time after the step [ns]", ylabel="V - 1.65 V [mV]",
                title="Follower, 10 mV step at 16 us\ntyp, 27 C, C_L 5 pF")
    for a in axes:
        a.grid(True, alpha=0.3)
        a.legend(fontsize=7)
        a.title.set_fontsize(9)
    fig.suptitle("extracted (solid), schematic (dashed), Verilog-A (dotted)", fontsize=9)
    return _save(fig, out)


def plot_mc(res: dict, out: Path, sign: dict, spec: dict) -> str:
    """Histogram of the input offset over the Monte Carlo draws (extracted), at typ/27 and the row's worst."""
    lim = spec["rows"]["vos3s"]["max"] * 1e3
    conds = list(dict.fromkeys([NOMINAL, res["conditions"]["offset"]]))
    fig, axes = plt.subplots(1, len(conds), figsize=(5 * len(conds), 3.8), squeeze=False)
    for a, (c, t) in zip(axes[0], conds):
        r = res[("extracted", "mc_offset", c, t)]
        x = np.asarray(r["draws"]["vos"]) * 1e3
        mean, sig = x.mean(), x.std()            # as the bench: sigma over the draws (population)
        a.hist(x, bins=24, color="C0", alpha=0.8)
        for v in (-lim, lim):
            a.axvline(v, color="r", ls="--", label=f"limit |mean| + 3 sigma <= {lim:g} mV" if v > 0 else None)
        for v in (mean - 3 * sig, mean + 3 * sig):
            a.axvline(v, color="k", ls=":", label="mean +- 3 sigma" if v > mean else None)
        a.set(xlabel="input offset [mV]", ylabel="draws",
              title=f"extracted, {c}, {t} C, {len(x)} draws: sigma {sig:.3f} mV,\n"
                    f"mean {mean * 1e3:.1f} uV, |mean| + 3 sigma {abs(mean) + 3 * sig:.3f} mV")
        a.title.set_fontsize(9)
        a.legend(fontsize=7)
    return _save(fig, out)


def plot_noise(res: dict, out: Path, spec: dict) -> str:
    """Input-referred noise density with the two limits (1 kHz point; white floor over 10 kHz - 1 MHz)."""
    fig, a = plt.subplots(figsize=(7, 4.5))
    conds = list(dict.fromkeys([NOMINAL, res["conditions"]["noise"]]))
    for k, (c, t) in enumerate(conds):
        for view in ("extracted", "schematic"):
            r = res.get((view, "noise", c, t))
            if r and "curve" in r:
                a.loglog(r["curve"][:, 0], r["curve"][:, 1] * 1e9, STYLE[view], color=f"C{k}", label=f"{view}, {c}, {t} C")
    l1k, lw = spec["rows"]["en_1k"]["max"] * 1e9, spec["rows"]["en_white"]["max"] * 1e9
    a.plot([1e3], [l1k], "rv", ms=8, label=f"limit at 1 kHz: {l1k:g} nV/rtHz")
    a.plot([1e4, 1e6], [lw, lw], "r--", label=f"limit of the white floor (min over 10 kHz-1 MHz): {lw:g} nV/rtHz")
    a.set(xlabel="frequency [Hz]", ylabel="input noise [nV/rtHz]", xlim=(1, 1e7),
          title="Input-referred noise density (open loop, inputs 1.65 V, C_L 5 pF)")
    a.grid(True, which="both", alpha=0.3)
    a.legend(fontsize=7)
    return _save(fig, out)


def plot_layout(build: Path, out: Path) -> str | None:
    """The layout picture with a scale bar (the shared views.plots.plot_layout on the build's PNG)."""
    from ...views.plots import plot_layout as shared
    rec = json.loads((build / "build.json").read_text())
    png = build / f"{V.CELL}.png"
    meta_f = png.with_suffix(".json")
    if not png.exists() or not meta_f.exists():
        return None
    meta = dict(json.loads(meta_f.read_text()), area_um2=rec["area_um2"])
    name = shared(png, meta, out, V.CELL)
    from ...signoff import MAX_PNG
    if out.stat().st_size > MAX_PNG:         # the committed PNGs are small: 256 colours (the kit's layer colours kept)
        from PIL import Image
        Image.open(out).convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE,
                                                dither=Image.Dither.NONE).save(out, optimize=True)
    return name


# ---------------------------------------------------------------------------------------------- markdown
def spec_table(sign: dict, spec: dict) -> list[str]:
    """The spec rows of signoff.json: limit, worst on both views (condition), margin, status (extracted)."""
    sch = {r["row"]: r for r in sign["rows"]["schematic"]}
    L = ["| # | figure | limit | extracted worst (at) | schematic worst (at) | margin | status |",
         "|---|---|---|---|---|---|---|"]
    for k, r in enumerate(sign["rows"]["extracted"], 1):
        lim = r["min_limit"] if r.get("min_limit") is not None else r["max_limit"]
        sense = ">=" if r.get("min_limit") is not None else "<="
        s = sch.get(r["row"], {})
        margin = "-" if r.get("margin_pct") is None else f"{r['margin_pct']:+.0f} %"
        L.append(f"| {k} | {r['figure']} | {sense} {fmt(lim, r['unit'], lim)} | {fmt(r['worst'], r['unit'], lim)} "
                 f"({r.get('worst_condition', '-')}) | {fmt(s.get('worst'), r['unit'], lim)} "
                 f"({s.get('worst_condition', '-')}) | {margin} | {r['status']} |")
    return L


def model_table(model: dict) -> list[str]:
    L = ["| figure | Verilog-A | extracted netlist | error | tolerance |", "|---|---|---|---|---|"]
    units = {"a0_db": "dB", "ugb": "Hz", "pm_ol": "deg", "pm": "deg", "ugb_loop": "Hz", "idd": "A", "sr_rise": "V/s",
             "sr_fall": "V/s", "en_1k": "V/rtHz", "en_white": "V/rtHz", "gm_db": "dB"}
    names = {"a0_db": "DC gain", "ugb": "open-loop UGB", "pm_ol": "open-loop phase margin",
             "pm": "follower phase margin", "ugb_loop": "follower loop UGB", "idd": "supply current",
             "sr_rise": "slew rate rising", "sr_fall": "slew rate falling", "en_1k": "noise at 1 kHz",
             "en_white": "noise floor", "gm_db": "follower gain margin"}
    for k, r in model["check"]["rows"].items():
        if r["model"] is None or r["netlist"] is None:
            continue
        u = units.get(k, "")
        err = "-" if r["error"] is None else (f"{r['error']:+.3g} {'dB' if u == 'dB' else 'deg'}" if r["kind"] == "abs"
                                            else f"{100 * r['error']:+.2f} %")
        tol = "information" if r.get("information") else (f"+-{r['tolerance']:g}" + (f" {u}" if r["kind"] == "abs" else "")
                                                           if r["kind"] == "abs" else f"+-{100 * r['tolerance']:g} %")
        L.append(f"| {names.get(k, k)} | {fmt(r['model'], u)} | {fmt(r['netlist'], u)} | {err} | {tol} |")
    return L


def build_datasheet(build: Path, sign: dict, out: Path, views_dir: Path | None = None, work: Path | None = None,
                    progress=print) -> dict:
    """datasheet.md and its plots into out; `sign`: views.signoff_of_results (the verify results of both views)."""
    build, out = Path(build), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    spec = load_spec()
    rec = json.loads((build / "build.json").read_text())
    sch, pex = (build / rec["views"][v]["cell_netlist"] for v in ("schematic", "extracted"))
    kit = get_kit("sg13g2")
    res = simulate(kit, sch, pex, Path(work or build / "datasheet_work"), sign, views_dir)
    plots = {"bode": plot_bode(res, out / "bode.png"), "step": plot_step(res, out / "step.png"),
             "mc": plot_mc(res, out / "offset_mc.png", sign, spec), "noise": plot_noise(res, out / "noise.png", spec),
             "layout": plot_layout(build, out / "layout.png")}
    progress(f"datasheet: {', '.join(p for p in plots.values() if p)}")
    model = None
    if views_dir and (Path(views_dir) / f"{V.CELL}_model.json").exists():
        model = json.loads((Path(views_dir) / f"{V.CELL}_model.json").read_text())
    nom = {b: res.get(("extracted", b, *NOMINAL), {}) for b in ("ac_ol", "loop_tian", "tran_step", "noise")}
    mc = {f"{c}/{t}": res[("extracted", "mc_offset", c, t)] for c, t in dict.fromkeys([NOMINAL, res["conditions"]["offset"]])}
    from .variants import of_cell
    var = of_cell(V.CELL)
    text = V.render("opamp_datasheet.md.j2", version=__version__, sign=sign, spec=spec, rec=rec, plots=plots,
                    cell=var.cell, variant=var.name, spec_file=var.spec, spec_doc=var.doc,
                    spec_table=spec_table(sign, spec), model=model, model_table=model_table(model) if model else None,
                    nom=nom, mc=mc, fmt=fmt, pins=V.PINS)
    (out / "datasheet.md").write_text(text)
    return {"datasheet": str(out / "datasheet.md"), "plots": plots}
