"""Datasheet of a verified build: Markdown with PNG plots and an HTML rendering of the same content.

Reads what build and verify left in the build folder (sizing.json, build.json, verify/results*.json and the
bench logs, whose RESULT lines carry the curves) and the layout picture when the layout stage made one."""
from __future__ import annotations

import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .... import __version__, spice  # noqa: E402
from ....errors import UsageError  # noqa: E402
from ..sizing import fmt_r, load_spec  # noqa: E402
from ....views.plots import plot_layout  # noqa: E402

# Table 1 of the seed paper (Yuce, Tokat, Yucel 2016) and the five-transistor GVCPR of the second seed, as
# printed: the rows a designer compares the generated cell against.
SEED_TABLE1 = [
    ("[1] Wang 1990", "NA", "1 / 4", "1", "0", "+-5 V", "NA", "-"),
    ("[2] Wilson, Chan 1989", "60-200 kohm", "1 / 8", "1", "1", "+-5 V", "NA", "-"),
    ("[5] Yuce et al. 2011", "500-1600 ohm", "0 / 8", "2", "0", "+-1.5 V", "~2 mW", "0.25 um"),
    ("Yuce, Tokat, Yucel 2016", "<= 2.39 kohm", "1 / 2", "1", "0", "+-1.25 V", "0.44 mW", "0.25 um"),
]
GVCPR_5T = {"range": 1750 - 500, "supply": 1.5, "area": 47.32e-12}   # second seed, Table I "This work"
NOMINAL = "typ/27C"


def _bench_log(build: Path, view: str, bench: str, cond: str = "typ_27") -> dict:
    log = build / "benches" / view / cond / f"{bench}.log"
    return spice.parse_results(log.read_text(), str(log)) if log.exists() else {}


def _save(fig, path: Path) -> str:
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path.name


def _where(view: str, cond: str = "typ, 27 C") -> str:
    return f"{view} view, {cond}"


def plot_iv(dc: dict, vcs, out: Path, view: str) -> str | None:
    if not dc:
        return None
    fig, ax = plt.subplots(figsize=(6, 4))
    for k, vc in enumerate(vcs):
        if f"v_{k}" in dc:
            ax.plot(np.asarray(dc[f"v_{k}"]) * 1e3, np.asarray(dc[f"i_{k}"]) * 1e6, label=f"V_C = {vc:.2f} V")
    ax.set(xlabel="V_in - V_sg [mV]", ylabel="I_in [uA]", title=f"I-V, trimmed ({_where(view)})")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    return _save(fig, out)


def plot_req(results: dict, out: Path, view: str) -> str:
    fig, ax = plt.subplots(figsize=(6, 4))
    for key, b in sorted(results["benches"].items()):
        if key.startswith("dc/"):
            _, corner, temp = key.split("/")
            ax.plot(b["vc"], np.asarray(b["req"]) / 1e3, marker=".", label=f"{corner} {temp} C")
    ax.set(xlabel="V_C [V]", ylabel="R_eq [kohm]", title=f"R_eq against V_C (eq. 7'), {view} view, every condition")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    return _save(fig, out)


def plot_z(ac: dict, vcs, out: Path, view: str) -> str | None:
    if not ac:
        return None
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for k, vc in enumerate(vcs):
        if f"f_{k}" in ac:
            f = np.asarray(ac[f"f_{k}"])
            a1.loglog(f, ac[f"zmag_{k}"], label=f"V_C = {vc:.2f} V")
            a2.semilogx(f, np.degrees(ac[f"zph_{k}"]))
    a1.set(ylabel="|Z| [ohm]", title=f"Terminal impedance (eq. 2), {_where(view)}")
    a2.set(xlabel="f [Hz]", ylabel="phase [deg]")
    for a in (a1, a2):
        a.grid(True, which="both", alpha=0.3)
    a1.legend(fontsize=7)
    return _save(fig, out)


def plot_thd(results: dict, out: Path, view: str, spec: dict) -> str | None:
    """THD against amplitude and frequency at R_max, with the spec point (100 mV, 1 MHz) of every condition and
    the limit."""
    b = results["benches"].get("thd_sweep/typ/27")
    if not b:
        return None
    cond, lim = spec["conditions"], spec["rows"]["thd"]["max"]
    vpk, f0 = cond["signal_amplitude"], cond["signal_frequency"]
    cases = b["cases"]
    amp = [c for c in cases if c["label"].startswith("amp_")]
    frq = [c for c in cases if c["label"].startswith("freq_")]
    spec_pts = [(k.split("/", 1)[1], r["thd"]) for k, r in results["benches"].items() if k.startswith("tran/")]
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.8))
    a1.plot([c["vpk"] * 1e3 for c in amp], [c["thd"] for c in amp], marker="o", label="typ 27 C, R_max")
    a2.semilogx([c["freq"] for c in frq], [c["thd"] for c in frq], marker="o", label="typ 27 C, R_max")
    for a, x in ((a1, vpk * 1e3), (a2, f0)):
        a.axhline(lim, color="r", ls="--", label=f"limit {lim:g} %")
        a.plot([x] * len(spec_pts), [t for _, t in spec_pts], "kx", label="spec point, every condition (worst of R_max, R_min)")
    a1.set(xlabel="amplitude [mV peak]", ylabel="THD [%]", title=f"THD vs amplitude, {f0 / 1e6:g} MHz ({view} view)")
    a2.set(xlabel="f [Hz]", ylabel="THD [%]", title=f"THD vs frequency, {vpk * 1e3:g} mV ({view} view)")
    for a in (a1, a2):
        a.grid(True, which="both", alpha=0.3)
        a.set_ylim(0, max(lim * 1.2, a.get_ylim()[1]))
    a1.legend(fontsize=6)
    return _save(fig, out)


def plot_noise(noise: dict, vcs, out: Path, view: str) -> str | None:
    if not noise:
        return None
    fig, ax = plt.subplots(figsize=(6, 4))
    for k, vc in enumerate(vcs):
        if f"f_{k}" in noise:
            ax.loglog(noise[f"f_{k}"], np.asarray(noise[f"sv_{k}"]) * 1e9, label=f"V_C = {vc:.2f} V")
    ax.set(xlabel="f [Hz]", ylabel="noise density [nV/rtHz]", title=f"Terminal voltage noise, {_where(view)}")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    return _save(fig, out)


def plot_mc(results: dict, out: Path, view: str, spec: dict) -> str | None:
    """Untrimmed offset, trimmed residual and pair mismatch at R_max (typ 27 C draws), each with its sigma and the
    spec limit."""
    b = results["benches"].get("mc/typ/27")
    if not b:
        return None
    rows = spec["rows"]
    d = b["draws"][0]
    offs = np.concatenate([d["oa"], d["ob"]]) * 1e3
    trim = np.concatenate([d["ta"], d["tb"]]) * 1e3
    # the row's figure: each cell at its trimmed code (sa, sb); the mid-code (untrimmed) sigma stated beside it
    dr, dr_mid = (100 * (np.asarray(a) - np.asarray(b)) / ((np.asarray(a) + np.asarray(b)) / 2)
                  for a, b in ((d["sa"], d["sb"]), (d["ra"], d["rb"])))
    fig, axes = plt.subplots(1, 3, figsize=(11, 3.6))
    lim3 = rows["offset_untrimmed_3sigma"]["max"] * 1e3
    limt = rows["offset_trimmed"]["max"] * 1e3
    limp = rows["pair_mismatch_sigma"]["max"]
    panels = ((offs, f"untrimmed offset [mV]", f"3 sigma = {3 * offs.std(ddof=1):.2f} mV", (-lim3, lim3),
               f"3 sigma limit +-{lim3:g} mV"),
              (trim, "trimmed offset [mV]", f"max |x| = {abs(trim).max():.2f} mV", (-limt, limt), f"limit +-{limt:g} mV"),
              (dr, "(R_a - R_b)/R at R_max, trimmed codes [%]",
               f"sigma = {dr.std(ddof=1):.3f} % (mid code {dr_mid.std(ddof=1):.3f} %)", (-limp, limp),
               f"sigma limit +-{limp:g} %"))
    for a, (x, lab, stat, lims, limlab) in zip(axes, panels):
        a.hist(x, bins=20)
        for v in lims:
            a.axvline(v, color="r", ls="--", label=limlab if v > 0 else None)
        a.set(xlabel=lab, ylabel="cells" if "offset" in lab else "pairs", title=stat)
        a.legend(fontsize=6)
    fig.suptitle(f"Monte Carlo, {b['runs']} draws (seed {b['seed']}), {_where(view)}", fontsize=9)
    return _save(fig, out)


def plot_biquad(results: dict, out: Path, view: str) -> str | None:
    b = results["benches"].get("biquad/typ/27")
    if not b:
        return None
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.5))
    a1.plot(b["vc"], np.asarray(b["w0"]) / (2 * np.pi * 1e3), "o", label="measured")
    a1.plot(b["vc"], np.asarray(b["w0_ideal"]) / (2 * np.pi * 1e3), "-", label="eq. 20a")
    a1.set(xlabel="V_C [V]", ylabel="f_o [kHz]", title=f"Biquad (Fig. 16) f_o, {_where(view)}")
    a2.plot(b["vc"], b["q"], "o", label="measured")
    a2.plot(b["vc"], b["q_ideal"], "-", label="eq. 20b")
    a2.set(xlabel="V_C [V]", ylabel="Q", title=f"Biquad Q, {_where(view)}")
    for a in (a1, a2):
        a.grid(True, alpha=0.3)
        a.legend(fontsize=7)
    return _save(fig, out)


PLACEMENT_COLOURS = {"A": "#4c72b0", "B": "#dd8452", "": "#bbbbbb"}


def plot_placement(rep: dict, out: Path, cell: str) -> str:
    """The pair's rows as the layout check read them from the GDS (check_layout.json): every finger at its x and
    gate length, named (device and cell), A / B / dummy in colour; the rows bottom to top, each a band of its own
    (heights not to scale), with the cell's centre line."""
    from matplotlib.patches import Patch, Rectangle
    fs = rep["fingers"]
    rows = []                                   # rows: fingers whose gates overlap in y share a band
    for f in sorted(fs, key=lambda f: f["box"][1]):
        for r in rows:
            if f["box"][1] < r["y1"] and f["box"][3] > r["y0"]:
                r["fs"].append(f)
                r["y1"] = max(r["y1"], f["box"][3])
                break
        else:
            rows.append({"y0": f["box"][1], "y1": f["box"][3], "fs": [f]})
    x0 = min(f["box"][0] for f in fs)
    x1 = max(f["box"][2] for f in fs)
    fig, ax = plt.subplots(figsize=(11, 0.55 * len(rows) + 1.2))
    for k, r in enumerate(rows):
        for f in r["fs"]:
            c = "" if f["dummy"] else f["cell"]
            ax.add_patch(Rectangle((f["box"][0], k + 0.08), f["box"][2] - f["box"][0], 0.84, facecolor=PLACEMENT_COLOURS[c],
                                   edgecolor="k", lw=0.3))
            lab = "D" if f["dummy"] else f["name"] + f["cell"]
            ax.text((f["box"][0] + f["box"][2]) / 2, k + 0.5, lab, ha="center", va="center", rotation=90,
                    fontsize=4.5 if f["box"][2] - f["box"][0] < 2.0 else 5.5)
    xc = (x0 + x1) / 2
    centres = {d["device"]: d["centroid_um"]["A"][0] for d in rep["devices"] if d.get("judged") and "centroid_um" in d}
    if centres:
        xc = sum(centres.values()) / len(centres)
    ax.axvline(xc, color="k", ls=":", lw=0.8)
    ax.set_xlim(x0 - 1, x1 + 1)
    ax.set_ylim(0, len(rows))
    ax.set_yticks([k + 0.5 for k in range(len(rows))])
    ax.set_yticklabels([f"y {(r['y0'] + r['y1']) / 2:.1f}" for r in rows], fontsize=6)
    ax.set_xlabel("x [um] (gate length drawn to scale; rows stacked bottom to top, heights not to scale)")
    ok = "PASS" if rep["pass"] else "FAIL"
    ax.set_title(f"{cell}: placement as read from the GDS (layout check {ok}); dotted: the common centroid", fontsize=9)
    ax.legend(handles=[Patch(facecolor=PLACEMENT_COLOURS["A"], label="cell A"),
                       Patch(facecolor=PLACEMENT_COLOURS["B"], label="cell B"),
                       Patch(facecolor=PLACEMENT_COLOURS[""], label="dummy")], fontsize=7, loc="upper left",
              bbox_to_anchor=(1.0, 1.0))
    return _save(fig, out)


def gate_area(data: dict) -> float:
    """Sum of W L over every transistor of one cell (the area the second seed's FoM uses), m^2."""
    d = data["devices"]
    total = 0.0
    units = 2 ** data["trim"]["bits"] - 1
    for key, count in (("m1", 1), ("mp", 1), ("mn", 1), ("m2", 1), ("m3", 1), ("mr", 1), ("mnr", 1),
                       ("m1_trim", units), ("sw", units)):
        x = d[key]
        total += x["w"] * x["l"] * x.get("m", 1) * x.get("ns", 1) * count
    return total


def fom(r_range: float, supply: float, area: float) -> float:
    """Eq. (16) of the second seed: resistor tuning range / (supply voltage x total area)."""
    return r_range / (supply * area)


def _power(data: dict, res: dict) -> float | None:
    """Supply x worst I_q of the last verify, None when I_q was not measured (its simulations failed)."""
    iq = [r.get("worst") for r in res["rows"] if r["row"] == "i_q"]
    return data["supply"] * iq[0] if iq and isinstance(iq[0], (int, float)) else None


def build_datasheet(build: Path, out: Path | None = None) -> dict:
    build = Path(build)
    out = out or build / "datasheet"
    for need in ("sizing.json", "build.json"):
        if not (build / need).exists():
            raise UsageError(f"{build} is not a trio-ohm build folder ({need} missing); run trio-ohm build first")
    from ....verify import load_results
    verified = load_results(build)
    data = json.loads((build / "sizing.json").read_text())
    info = json.loads((build / "build.json").read_text())
    # the curves of the view the verdict is taken on: post-layout (extracted) when the build has a layout
    main_view = "extracted" if "extracted" in verified else ("schematic" if "schematic" in verified else next(iter(verified)))
    res = verified[main_view]
    out.mkdir(parents=True, exist_ok=True)
    vcs = [data["vc"]["min"], data["vc"]["max"]]
    dc = _bench_log(build, main_view, "dc")
    dc_vcs = res["benches"].get("dc/typ/27", {}).get("vc", vcs)
    spec = load_spec()
    plots = {
        "I-V": plot_iv(dc, dc_vcs, out / "iv.png", main_view),
        "R_eq against V_C": plot_req(res, out / "req_vs_vc.png", main_view),
        "Impedance": plot_z(_bench_log(build, main_view, "ac"), vcs, out / "impedance.png", main_view),
        "THD": plot_thd(res, out / "thd.png", main_view, spec),
        # the variants with noise rows run the bench down to 1 Hz (noise_lf): their plot shows that one
        "Noise": plot_noise(_bench_log(build, main_view, "noise_lf") or _bench_log(build, main_view, "noise"), vcs,
                            out / "noise.png", main_view),
        "Monte Carlo": plot_mc(res, out / "monte_carlo.png", main_view, spec),
        "Biquad tracking": plot_biquad(res, out / "biquad.png", main_view),
    }
    blocks = (info.get("layout") or {}).get("blocks") or []
    layout_png = None
    if blocks and blocks[0].get("png") and (build / blocks[0]["png"]).exists():
        src = build / blocks[0]["png"]
        meta_file = src.with_suffix(".json")
        meta = json.loads(meta_file.read_text()) if meta_file.exists() else None
        if meta:
            meta["area_um2"] = blocks[0]["area_um2"]
            layout_png = plot_layout(src, meta, out / "layout.png", blocks[0]["cell"])
        else:
            (out / "layout.png").write_bytes(src.read_bytes())
            layout_png = "layout.png"
    placement = None
    chk = next((b["check_layout"] for b in blocks if b.get("check_layout")), None)
    if chk and (build / chk["json"]).exists():
        rep = json.loads((build / chk["json"]).read_text())
        placement = plot_placement(rep, out / "placement.png", rep.get("cell", info["pair_cell"]))
    typ = res["figures"].get(NOMINAL, {})
    figs = res["figures"]
    # the headline range over every corner and temperature: the widest span, and the span every condition covers
    r_hi = [f["r_max"] for f in figs.values() if "r_max" in f]
    r_lo = [f["r_min"] for f in figs.values() if "r_min" in f]
    span = {"lowest": min(r_lo), "highest": max(r_hi), "all_from": max(r_lo), "all_to": min(r_hi),
            "n": len(r_hi)} if r_hi and r_lo else None
    r_range = data["req"]["max"] - data["req"]["min"]
    ga = gate_area(data)
    ctx = {
        "version": __version__, "data": data, "info": info, "spec": spec, "views": verified, "main_view": main_view,
        "plots": {k: v for k, v in plots.items() if v}, "layout_png": layout_png, "placement_png": placement,
        "placement": chk, "span": span,
        "fmt_r": fmt_r, "seed_table": SEED_TABLE1, "typ": typ,
        "power": _power(data, res),
        "fom": fom(r_range, data["supply"], ga), "gate_area_um2": ga * 1e12,
        "fom_5t": fom(GVCPR_5T["range"], GVCPR_5T["supply"], GVCPR_5T["area"]), "r_range": r_range,
    }
    md = out / "datasheet.md"
    md.write_text(spice.render("views/datasheet.md.j2", **ctx))
    html = out / "datasheet.html"
    html.write_text(spice.render("views/datasheet.html.j2", **ctx))
    return {"markdown": str(md), "html": str(html), "plots": [p for p in plots.values() if p]}
