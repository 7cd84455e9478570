"""Stage 6: benches. Each bench is an ngspice deck rendered from templates/benches/<name>.cir.j2 and a parser
that turns its RESULT lines into figures.

A bench sees the device under test only through a `Dut` (netlist path, subckt name, pins, V_C range), so the
same benches run on the schematic netlist of `trio-ohm build` or, later, on an extracted netlist
(view "extracted") or on a test harness of ideal parts (view "harness", no model library).
"""
from __future__ import annotations

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ... import spice
from ...spice import deck_dir, write_deck  # noqa: F401  (deck_dir: the verify runner reads it from here)
from ...errors import SimulationError, UsageError

K_BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Dut:
    """What a bench needs to know about the cell it drives."""
    view: str                    # "schematic", "extracted", "harness"
    netlist: Path                # file holding the cell subckt (and the pair subckt, if pair_subckt is set)
    subckt: str
    bits: int
    mid_code: int
    vc_min: float
    vc_max: float
    supply: float = 3.3
    sg: float = 1.65
    pair_netlist: Path | None = None
    pair_subckt: str | None = None
    use_kit_models: bool = True  # False for a harness of ideal parts: no .lib line
    i_q_expected: float | None = None

    @classmethod
    def from_build(cls, build_dir: Path, view: str = "schematic") -> "Dut":
        """The cell and pair netlists written by `trio-ohm build` into build_dir."""
        from .netlist import open_build
        build_dir = Path(build_dir)
        bj = build_dir / "build.json"
        b, s = open_build(build_dir)                    # one-line errors for a missing, foreign or stale build
        if not 0 <= int(s["trim"]["mid_code"]) < 2 ** int(s["trim"]["bits"]):
            raise UsageError(f"{build_dir}/sizing.json is damaged: trim.mid_code {s['trim']['mid_code']} is outside "
                             f"0..{2 ** int(s['trim']['bits']) - 1} for {s['trim']['bits']} trim bits; rebuild it")
        views = b["views"]
        if view not in views:
            raise UsageError(f"view '{view}' is not in {bj}; known views: {', '.join(views)}")
        v = views[view]
        return cls(view=view, netlist=(build_dir / v["cell_netlist"]).resolve(), subckt=b["cell"],
                   bits=int(s["trim"]["bits"]), mid_code=int(s["trim"]["mid_code"]),
                   vc_min=float(s["vc"]["min"]), vc_max=float(s["vc"]["max"]),
                   supply=float(s.get("supply", 3.3)), sg=float(s.get("v_sg", s.get("supply", 3.3) / 2)),
                   pair_netlist=(build_dir / v["pair_netlist"]).resolve() if v.get("pair_netlist") else None,
                   pair_subckt=b.get("pair_cell"), i_q_expected=s.get("i_q"))

    def trim_pins(self, code: int, prefix: str = "tn") -> list[tuple[str, bool]]:
        """(pin, finger_on) for a trim code: bit i of the code set = finger i on (pin at 0 V, active low)."""
        return [(f"{prefix}{i}", bool(code >> i & 1)) for i in range(self.bits)]


def code_pins(dut: Dut, code: int) -> list[tuple[str, bool]]:
    return dut.trim_pins(code)


# ----------------------------------------------------------------------------------------------- rendering
def _base_context(dut: Dut, kit, bench: str, corner: str, temp: float, deck_dir: Path, mismatch=False,
                  pair=False, vc=None, options=""):
    netlist = dut.pair_netlist if pair else dut.netlist
    if pair and (netlist is None or not dut.pair_subckt):
        raise UsageError(f"bench '{bench}' needs the pair netlist, which view '{dut.view}' does not have")
    code = dut.mid_code
    pins = dut.trim_pins(code)
    if pair:
        pins = dut.trim_pins(code, "tna") + dut.trim_pins(code, "tnb")
    return dict(bench=bench, view=dut.view, corner=corner, temp=temp, mismatch=mismatch,
                subckt=dut.pair_subckt if pair else dut.subckt,
                netlist=os.path.relpath(netlist, deck_dir), deck_name=f"{bench}.cir",
                lib_line=kit.lib_line(corner, mismatch) if dut.use_kit_models else "",
                options=options, supply=dut.supply, sg=dut.sg,
                vc=list(vc if vc is not None else (dut.vc_min, dut.vc_max)),
                trim_pins=pins, trim_nodes=[p for p, _ in pins])


def vc_grid(dut: Dut, n: int = 7) -> list[float]:
    return [round(float(v), 6) for v in np.linspace(dut.vc_min, dut.vc_max, n)]


def ctx_dc(dut, kit, corner, temp, deck_dir, n_vc=7, vspan=0.4, vstep=0.002, vfit=0.1):
    """Sweep +-vspan (wide enough to hold the zero-current point of an untrimmed cell); the cubic of
    eq. (16) is fitted over +-vfit around signal ground."""
    c = _base_context(dut, kit, "dc", corner, temp, deck_dir, vc=vc_grid(dut, n_vc))
    c.update(vspan=vspan, vstep=vstep, vfit=vfit)
    return c


def ctx_ac(dut, kit, corner, temp, deck_dir, fstart=1e3, fstop=10e9, ppd=50):
    c = _base_context(dut, kit, "ac", corner, temp, deck_dir)
    c.update(fstart=fstart, fstop=fstop, ppd=ppd)
    return c


THD_PERIODS = 10        # periods in the DFT window
THD_SETTLE = 4          # periods dropped before it (docs/spec.md: 4 periods of settling)
THD_PPP = 128           # samples per period in the window (THD within 0.1 % of 256)


def thd_cases(dut: Dut, vpk=0.1, freq=1e6):
    """(label, V_C, V_pk, f): the spec row's cases, 100 mV / 1 MHz at R_max and R_min."""
    return [("rmax", dut.vc_min, vpk, freq), ("rmin", dut.vc_max, vpk, freq)]


def thd_sweep_cases(dut: Dut, vpk=0.1, freq=1e6, amps=(0.025, 0.05, 0.2, 0.4), freqs=(1e5, 3e5, 3e6, 1e7)):
    """THD vs amplitude and vs frequency at R_max (V_C min) and R_min (amplitude only)."""
    cases = [(f"amp_{a:g}", dut.vc_min, a, freq) for a in amps]
    cases += [(f"rmin_amp_{a:g}", dut.vc_max, a, freq) for a in amps[-2:]]
    cases += [(f"freq_{f:g}", dut.vc_min, vpk, f) for f in freqs]
    return cases


def ctx_tran(dut, kit, corner, temp, deck_dir, cases=None, f_req=1e3, bench="tran"):
    c = _base_context(dut, kit, bench, corner, temp, deck_dir)
    rows = []
    for label, vc, vpk, f in (cases or thd_cases(dut)):
        T = 1.0 / f
        rows.append(dict(label=label, vc=vc, vpk=vpk, freq=f, tstep=f"{T / THD_PPP:.6g}",
                         tstart=f"{T * THD_SETTLE:.6g}", tstop=f"{T * (THD_SETTLE + THD_PERIODS):.6g}",
                         tmax=f"{T / THD_PPP:.6g}"))
    c.update(cases=rows, f_req=f_req, options="reltol=1e-4 vntol=1e-8 abstol=1e-14")
    return c


def ctx_noise(dut, kit, corner, temp, deck_dir, fstart=1e3, fstop=10e6, ppd=20):
    c = _base_context(dut, kit, "noise", corner, temp, deck_dir)
    c.update(fstart=fstart, fstop=fstop, ppd=ppd)
    return c


def ctx_noise_lf(dut, kit, corner, temp, deck_dir, fstart=1.0, fstop=1e6, ppd=10):
    """The noise bench down to 1 Hz (10 points per decade: 10 Hz, 1 kHz and 100 kHz are grid points)."""
    c = _base_context(dut, kit, "noise_lf", corner, temp, deck_dir)
    c.update(fstart=fstart, fstop=fstop, ppd=ppd)
    return c


def ctx_offset(dut, kit, corner, temp, deck_dir):
    c = _base_context(dut, kit, "offset", corner, temp, deck_dir)
    c.update(codes=[dict(code=k, pins=dut.trim_pins(k)) for k in range(2 ** dut.bits)])
    return c


def ctx_mc(dut, kit, corner, temp, deck_dir, runs=40, seed=11, f_req=1e3, search="sar", drift_temps=()):
    """search: "full" tries every trim code per draw (the best code, as a production trim finds it; 6x slower,
    on the example cell at fs/125 C, 40 draws, it gave the same worst residual as "sar");
    "sar" is a successive approximation + the better of c, c+1 (B + 2 operating points per draw).
    drift_temps: temperatures at which each draw's trimmed cells are measured again with the code found here
    (a single trim at this condition's temperature; `option temp` keeps the draw)."""
    if search not in ("full", "sar"):
        raise UsageError(f"trim search must be 'full' or 'sar', not {search!r}")
    c = _base_context(dut, kit, "mc", corner, temp, deck_dir, mismatch=True, pair=True)
    c.update(runs=int(runs), seed=int(seed), f_req=f_req, mid_code=dut.mid_code, bits=dut.bits, search=search,
             drift_temps=[float(t) for t in drift_temps])
    return c


def ctx_biquad(dut, kit, corner, temp, deck_dir, c1=50e-12, c2=50e-12, n_vc=4, cells=None, ppd=200):
    c = _base_context(dut, kit, "biquad", corner, temp, deck_dir, vc=vc_grid(dut, n_vc))
    r_guess = 20e3
    f0 = 1 / (2 * math.pi * math.sqrt(c1 * c2) * r_guess)
    c.update(c1=c1, c2=c2, cells=cells or {"R1": dut.subckt, "R2": dut.subckt, "R3": dut.subckt},
             ppd=ppd, fstart=f"{f0 / 30:.4g}", fstop=f"{f0 * 30:.4g}")
    return c


# ----------------------------------------------------------------------------------------------- parsing
def _arr(res, key):
    v = res[key]
    return np.atleast_1d(np.asarray(v, dtype=float))


_vec = _arr


def parse_dc(res, ctx):
    """Per V_C: R_eq (small signal at zero current), zero-current voltage, cubic fit I = a0 + a1 v + a2 v^2 + a3 v^3."""
    out = {"vc": ctx["vc"], "req": [], "v0": [], "a": []}
    for k, _ in enumerate(ctx["vc"]):
        v, i = _arr(res, f"v_{k}"), _arr(res, f"i_{k}")
        fit = abs(v) <= ctx["vfit"] + 1e-9
        a3, a2, a1, a0 = np.polyfit(v[fit], i[fit], 3)
        # zero-current point: crossing of the sweep, then a local quadratic for the slope there
        s = np.sign(i)
        idx = np.where(s[:-1] * s[1:] <= 0)[0]
        if len(idx):
            j = idx[np.argmin(abs(v[idx]))]
            v0 = float(v[j] - i[j] * (v[j + 1] - v[j]) / (i[j + 1] - i[j]))
        else:   # offset beyond the sweep: take the cubic's root nearest 0
            roots = np.roots([a3, a2, a1, a0])
            roots = roots[abs(roots.imag) < 1e-12].real
            v0 = float(roots[np.argmin(abs(roots))]) if len(roots) else 0.0
        near = abs(v - v0) <= max(0.01, 3 * abs(v[1] - v[0]))
        if near.sum() < 3:
            raise SimulationError(f"zero-current point {v0:.3f} V is outside the +-{ctx['vspan']} V sweep "
                                  f"at V_C = {ctx['vc'][k]}", ctx.get("deck"))
        p = np.polyfit(v[near] - v0, i[near], 2)
        out["req"].append(float(1.0 / p[1]))
        out["v0"].append(v0)
        out["a"].append([float(a0), float(a1), float(a2), float(a3)])
    r = out["req"]
    out.update(r_max=max(r), r_min=min(r), tuning_ratio=max(r) / min(r))
    return out


def _crossing(x, y, level):
    """First x where y falls through level (log-x interpolation)."""
    for j in range(1, len(y)):
        if y[j - 1] >= level > y[j]:
            lx0, lx1 = math.log(x[j - 1]), math.log(x[j])
            return math.exp(lx0 + (level - y[j - 1]) * (lx1 - lx0) / (y[j] - y[j - 1]))
    return None


def parse_ac(res, ctx):
    """Per V_C: low-frequency |Z|, pole f_C where |Z| = R/sqrt(2), C_p = 1/(2 pi R f_C), phase at 1 MHz."""
    out = {"vc": ctx["vc"], "r_lf": [], "f_c": [], "c_p": [], "phase_1MHz": []}
    for k, _ in enumerate(ctx["vc"]):
        f, zm, zp = _arr(res, f"f_{k}"), _arr(res, f"zmag_{k}"), _arr(res, f"zph_{k}")
        r = float(zm[0])
        fc = _crossing(f, zm, r / math.sqrt(2))
        if fc is None:
            raise SimulationError(f"no pole below {f[-1]:.3g} Hz at V_C = {ctx['vc'][k]}", ctx.get("deck"))
        out["r_lf"].append(r)
        out["f_c"].append(fc)
        out["c_p"].append(1 / (2 * math.pi * r * fc))
        out["phase_1MHz"].append(float(np.degrees(np.interp(math.log(1e6), np.log(f), zp))))
    k = int(np.argmax(out["r_lf"]))
    out.update(f_c_at_rmax=out["f_c"][k], c_p_at_rmax=out["c_p"][k], r_max=out["r_lf"][k])
    return out


def thd_of(v: np.ndarray, periods: int, harmonics: int = 10) -> tuple[float, float]:
    """THD [%] and fundamental amplitude from a uniformly sampled window of whole periods (plain DFT)."""
    n = (len(v) - 1) // periods * periods if len(v) % periods else len(v)
    x = np.fft.rfft(v[:n]) / n * 2
    fund = abs(x[periods])
    h = [abs(x[periods * m]) for m in range(2, harmonics + 1) if periods * m < len(x)]
    return float(100 * math.sqrt(sum(a * a for a in h)) / fund), float(fund)


def parse_tran(res, ctx):
    out = {"cases": []}
    for k, c in enumerate(ctx["cases"]):
        v = _arr(res, f"v_{k}")
        n = THD_PERIODS * THD_PPP
        if len(v) < n:
            raise SimulationError(f"tran case {c['label']}: {len(v)} samples, expected {n}", ctx.get("deck"))
        thd, amp = thd_of(v[:n], THD_PERIODS)
        out["cases"].append(dict(label=c["label"], vc=c["vc"], vpk=c["vpk"], freq=c["freq"],
                                 req=float(res[f"req_{k}"]), thd=thd, v_fund=amp))
    by = {c["label"]: c for c in out["cases"]}
    if "rmax" in by and "rmin" in by:
        out.update(thd_rmax=by["rmax"]["thd"], thd_rmin=by["rmin"]["thd"],
                   thd=max(by["rmax"]["thd"], by["rmin"]["thd"]))
    return out


def ctx_thd_sweep(dut, kit, corner, temp, deck_dir, cases=None, f_req=1e3):
    return ctx_tran(dut, kit, corner, temp, deck_dir, cases or thd_sweep_cases(dut), f_req, bench="thd_sweep")


def parse_noise(res, ctx):
    out = {"vc": ctx["vc"], "sv_1k": [], "sv_1M": [], "v_int": [], "temp": ctx["temp"]}
    for k, _ in enumerate(ctx["vc"]):
        f, sv = _arr(res, f"f_{k}"), _arr(res, f"sv_{k}")
        lf = np.log(f)
        out["sv_1k"].append(float(np.exp(np.interp(math.log(1e3), lf, np.log(sv)))))
        out["sv_1M"].append(float(np.exp(np.interp(math.log(1e6), lf, np.log(sv)))))
        out["v_int"].append(float(res[f"vtot_{k}"]))
    out.update(v_int_max=max(out["v_int"]), sv_1k_max=max(out["sv_1k"]))
    return out


NOISE_LF_AT = {"10": 10.0, "1k": 1e3, "100k": 1e5}     # figure suffix -> frequency [Hz]


def parse_noise_lf(res, ctx):
    """Terminal voltage noise density (the cell's current noise times its impedance, open terminal) per V_C at
    10 Hz, 1 kHz and 100 kHz; the worst (highest) over V_C of each: the R_max end, where the cell is noisiest."""
    out = {"vc": ctx["vc"], "temp": ctx["temp"]}
    for k, _ in enumerate(ctx["vc"]):
        f, sv = _arr(res, f"f_{k}"), _arr(res, f"sv_{k}")
        for key, at in NOISE_LF_AT.items():
            out.setdefault(f"sv_{key}", []).append(float(np.exp(np.interp(math.log(at), np.log(f), np.log(sv)))))
    for key in NOISE_LF_AT:
        out[f"sv_{key}_max"] = max(out[f"sv_{key}"])
    return out


def parse_offset(res, ctx):
    """Offset per code and V_C; the chosen code minimizes the worst |offset| over V_C; untrimmed = mid code."""
    off = np.array([_arr(res, f"off_{k}") for k, _ in enumerate(ctx["vc"])])    # [vc, code]
    iq = np.array([_arr(res, f"iq_{k}") for k, _ in enumerate(ctx["vc"])])
    worst = abs(off).max(axis=0)
    best = int(np.argmin(worst))
    mid = ctx["mid_code"]
    return dict(vc=ctx["vc"], offset=off.tolist(), chosen_code=best, residual=float(worst[best]),
                untrimmed=float(worst[mid]), untrimmed_signed=off[:, mid].tolist(),
                i_q=float(iq[:, best].max()), i_q_mid_code=float(iq[:, mid].max()), trim_step=float(np.median(abs(np.diff(off, axis=1)))))


def parse_mc(res, ctx):
    # a sigma row must never pass on repeated draws (e.g. seeds that did not reach ngspice): all draws distinct
    # (a harness of ideal parts, without the kit's mismatch section, has nothing to draw)
    runs = ctx["runs"]

    def _arr(res, key):                 # a one-draw deck holds its vectors with length 2 (mc.cir.j2): the draws only
        return _vec(res, key)[:runs]

    if ctx.get("lib_line", "x"):
        spice.distinct_draws([_arr(res, f"{n}_0") for n in ("ra", "rb", "oa", "ob")], ctx["runs"],
                             f"mc bench (seeds {ctx['seed']}..{ctx['seed'] + ctx['runs'] - 1})", ctx.get("deck"))
    out = {"vc": ctx["vc"], "runs": ctx["runs"], "seed": ctx["seed"], "draws": [], "drift_draws": {}}
    for k, _ in enumerate(ctx["vc"]):
        out["draws"].append({n: _arr(res, f"{n}_{k}").tolist() for n in ("ra", "rb", "oa", "ob", "ta", "tb", "sa", "sb")})
    # the same draws trimmed here and measured at the other temperatures (a single trim: the offset's drift)
    for ti, t in enumerate(ctx.get("drift_temps", [])):
        out["drift_draws"][f"{t:g}"] = [{c: _arr(res, f"{c}_{ti}_{k}").tolist() for c in ("xa", "xb")}
                                        for k in range(len(ctx["vc"]))]
    out["codes_a"] = [int(round(x)) for x in _arr(res, "ca")]
    out["codes_b"] = [int(round(x)) for x in _arr(res, "cb")]
    return mc_aggregate(out)


def _sigma(x) -> float:
    """Sample standard deviation; not a number for a single value (a one-draw chunk, before it is merged)."""
    return float(np.std(x, ddof=1)) if len(x) > 1 else math.nan


def mc_aggregate(out: dict) -> dict:
    """The figures of a Monte Carlo result from its per-draw lists (the same for one run or merged chunks)."""
    out.update(dr_sigma_pct=[], dr_mean_pct=[], off_mean=[], off_sigma=[], trimmed_abs_max=[],
               dr_untrimmed_sigma_pct=[])
    for d in out["draws"]:
        # R_eq of each cell at its trimmed code (the cell as it is used: docs/spec.md row 7); at the mid code beside
        ra, rb = np.asarray(d["sa"]), np.asarray(d["sb"])
        dr = (ra - rb) / ((ra + rb) / 2)
        ua, ub = np.asarray(d["ra"]), np.asarray(d["rb"])
        out["dr_untrimmed_sigma_pct"].append(float(100 * _sigma((ua - ub) / ((ua + ub) / 2))))
        off = np.concatenate([d["oa"], d["ob"]])
        out["dr_sigma_pct"].append(float(100 * _sigma(dr)))
        out["dr_mean_pct"].append(float(100 * dr.mean()))
        out["off_mean"].append(float(off.mean()))
        out["off_sigma"].append(float(_sigma(off)))
        out["trimmed_abs_max"].append(float(max(np.abs(d["ta"]).max(), np.abs(d["tb"]).max())))
    # worst |offset| per other temperature over draws x cells x V_C
    out["drift"] = {t: float(max(max(np.abs(x["xa"]).max(), np.abs(x["xb"]).max()) for x in per_vc))
                    for t, per_vc in out["drift_draws"].items()}
    out["trimmed_max"] = max(out["trimmed_abs_max"])
    out["pair_mismatch_sigma"] = max(out["dr_sigma_pct"])
    # docs/spec.md row 5: the local-mismatch part only (the corner's systematic offset is the trim's job)
    out["offset_3sigma"] = max(3 * s for s in out["off_sigma"])
    out["offset_mean_plus_3sigma"] = max(abs(m) + 3 * s for m, s in zip(out["off_mean"], out["off_sigma"]))
    return out


def merge_mc(parts: list[dict], check_draws: bool = True) -> dict:
    """One Monte Carlo result from chunks of consecutive seeds (in seed order): draw k of the whole run is draw k
    of its chunk (`setseed seed + k; reset` per draw), so the merged figures are those of one unsplit run."""
    parts = sorted(parts, key=lambda p: p["seed"])
    for a, b in zip(parts, parts[1:]):
        if a["seed"] + a["runs"] != b["seed"]:
            raise ValueError(f"Monte Carlo chunks do not join: seeds {a['seed']}+{a['runs']} then {b['seed']}")
    first = parts[0]
    out = {"vc": first["vc"], "runs": sum(p["runs"] for p in parts), "seed": first["seed"],
           "draws": [{n: [x for p in parts for x in p["draws"][k][n]] for n in first["draws"][k]}
                     for k in range(len(first["draws"]))],
           "drift_draws": {t: [{c: [x for p in parts for x in p["drift_draws"][t][k][c]] for c in ("xa", "xb")}
                               for k in range(len(v))] for t, v in first["drift_draws"].items()},
           "codes_a": [c for p in parts for c in p["codes_a"]], "codes_b": [c for p in parts for c in p["codes_b"]]}
    if check_draws:
        spice.distinct_draws([np.asarray(out["draws"][0][n]) for n in ("ra", "rb", "oa", "ob")], out["runs"],
                             f"merged Monte Carlo (seeds {out['seed']}..{out['seed'] + out['runs'] - 1})", first["deck"])
    out = mc_aggregate(out)
    out["deck"], out["trim_code"] = first["deck"], first["trim_code"]
    return out


def fit_bandpass(f, h):
    """omega_o, Q, K of H = K s / (s^2 + s omega_o/Q + omega_o^2) from complex samples near the peak:
    Im(1/H) omega = (omega^2 - omega_o^2)/K and Re(1/H) = omega_o/(Q K), both linear least squares."""
    w = 2 * math.pi * np.asarray(f)
    pk = int(np.argmax(abs(h)))
    sel = (w > w[pk] / 3) & (w < w[pk] * 3)
    g = 1 / h[sel]
    alpha, beta = np.polyfit(w[sel] ** 2, g.imag * w[sel], 1)
    K = 1 / alpha
    w0 = math.sqrt(-beta / alpha)
    Q = w0 / (K * float(np.mean(g.real)))
    return w0, Q, K


def parse_biquad(res, ctx):
    c1, c2 = ctx["c1"], ctx["c2"]
    out = {"vc": ctx["vc"], "w0": [], "q": [], "w0_ideal": [], "q_ideal": [], "w0_err_pct": [], "q_err_pct": [],
           "r": []}
    for k, _ in enumerate(ctx["vc"]):
        f = _arr(res, f"f_{k}")
        h = _arr(res, f"hr_{k}") + 1j * _arr(res, f"hi_{k}")
        r1, r2, r3 = (float(x) for x in _arr(res, f"r_{k}"))
        w0, q, _ = fit_bandpass(f, h)
        w0i = 1 / math.sqrt(c1 * c2 * r1 * r3)           # eq. (20a)
        qi = r2 * math.sqrt(c2 / (c1 * r1 * r3))         # eq. (20b)
        out["w0"].append(w0); out["q"].append(q); out["w0_ideal"].append(w0i); out["q_ideal"].append(qi)
        out["w0_err_pct"].append(100 * (w0 / w0i - 1)); out["q_err_pct"].append(100 * (q / qi - 1))
        out["r"].append([r1, r2, r3])
    out["w0_err_max_pct"] = max(abs(e) for e in out["w0_err_pct"])
    out["q_err_max_pct"] = max(abs(e) for e in out["q_err_pct"])
    return out


@dataclass(frozen=True)
class Bench:
    name: str
    template: str
    context: callable
    parse: callable
    expect: tuple = ("done",)


BENCHES = {b.name: b for b in (
    Bench("dc", "benches/dc.cir.j2", ctx_dc, parse_dc),
    Bench("ac", "benches/ac.cir.j2", ctx_ac, parse_ac),
    Bench("tran", "benches/tran.cir.j2", ctx_tran, parse_tran),
    Bench("thd_sweep", "benches/tran.cir.j2", ctx_thd_sweep, parse_tran),
    Bench("noise", "benches/noise.cir.j2", ctx_noise, parse_noise),
    Bench("noise_lf", "benches/noise.cir.j2", ctx_noise_lf, parse_noise_lf),
    Bench("offset", "benches/offset.cir.j2", ctx_offset, parse_offset),
    Bench("mc", "benches/mc.cir.j2", ctx_mc, parse_mc),
    Bench("biquad", "benches/biquad.cir.j2", ctx_biquad, parse_biquad),
)}


def render(name: str, dut: Dut, kit, corner: str, temp: float, workdir: Path, **opts) -> tuple[Path, dict]:
    """Write the deck (and the kit's .spiceinit) into workdir; return its path and the context used."""
    b = BENCHES[name]
    code = opts.pop("code", None)
    part = opts.pop("part", "")                 # a chunk of a bench split over processes (mc: its seeds)
    ctx = b.context(dut, kit, corner, temp, Path(workdir).resolve(), **opts)
    ctx["mid_code"] = dut.mid_code
    ctx["trim_code"] = dut.mid_code
    if code is not None and name not in ("offset", "mc"):      # those two sweep / search the code themselves
        if not 0 <= int(code) < 2 ** dut.bits:
            raise UsageError(f"trim code {code} is outside 0..{2 ** dut.bits - 1}")
        pins = dut.trim_pins(int(code))
        ctx.update(trim_pins=pins, trim_nodes=[p for p, _ in pins], trim_code=int(code))
    ctx["deck_name"] = f"{name}{part}.cir"
    deck = write_deck(kit, Path(workdir), ctx["deck_name"], spice.render(b.template, **ctx))
    ctx["deck"] = str(deck)
    return deck, ctx


def run(name: str, dut: Dut, kit, corner: str, temp: float, workdir: Path, timeout: float = 900, **opts) -> dict:
    """Render, simulate and parse one bench. Raises SimulationError (naming the deck) on any failure."""
    deck, ctx = render(name, dut, kit, corner, temp, workdir, **opts)
    res = spice.parse_results(spice.run_deck(kit, deck, timeout), str(deck))
    missing = [k for k in BENCHES[name].expect if k not in res]
    if missing:
        raise SimulationError(f"measurement(s) missing: {', '.join(missing)}", str(deck))
    try:
        out = BENCHES[name].parse(res, ctx)
    except (KeyError, ValueError, ZeroDivisionError, np.linalg.LinAlgError) as e:
        raise SimulationError(f"bench '{name}' could not be evaluated: {e!r}", str(deck)) from None
    out["deck"] = str(deck)
    out["trim_code"] = ctx["trim_code"]
    return out


# ---------------------------------------------------------------------------------------------- one cell's terminal
def terminal_check(kit, data: dict, netlist_path: Path, vc: float, work: Path, corner: str = "typ", temp: float = 27.0,
          code: int | None = None) -> dict:
    """R_eq (|Z| at 1 kHz at zero terminal current), pole f_C, C_p = 1 / (2 pi R f_C), the terminal's
    zero-current voltage and the supply current of one cell (schematic or extracted netlist): what the layout
    must keep. A bit set in the trim code turns its finger on (tn<i> at 0 V); default: the sizing's mid code.
    Template extract/check.cir.j2 (this block's templates)."""
    import math
    bits = int(data["trim"]["bits"])
    code = int(data["trim"]["mid_code"]) if code is None else code
    text = spice.render("extract/check.cir.j2", subckt=data["cell"], netlist=str(Path(netlist_path).resolve()),
                        vc=vc, code=code, corner=corner, temp=temp, deck_name="check.cir",
                        lib_line=kit.lib_line(corner), supply=data["supply"], sg=data["v_sg"], bits=bits)
    r = spice.simulate(kit, Path(work), "check.cir", text, expect=("v_in", "r_ac", "f_c"))
    r["c_p"] = 1 / (2 * math.pi * r["r_ac"] * r["f_c"])
    return r


# ---------------------------------------------------------------------------------------------- verify's report
def open_build(build_dir, variant: str | None = None):
    """The build folder checked (netlist.open_build: complete, this version, the variant asked)."""
    from .netlist import open_build as _open
    return _open(build_dir, variant)


def figures(outcomes, spec: dict) -> dict:
    """Figures that are not spec rows, per condition (verify's results: results.md, the datasheet, sign-off)."""
    from ...verify import condition
    fig = {}
    for o in outcomes:
        if o.error:
            continue
        c, r = condition(o), o.result
        d = fig.setdefault(c, {})
        if o.job.bench == "dc":
            d.update(r_max=r["r_max"], r_min=r["r_min"], cubic_at_rmax=r["a"][0], cubic_at_rmin=r["a"][-1])
        elif o.job.bench == "ac":
            d.update(f_c_at_rmax=r["f_c_at_rmax"], c_p_at_rmax=r["c_p_at_rmax"])
        elif o.job.bench == "tran":
            d.update(thd_rmax=r["thd_rmax"], thd_rmin=r["thd_rmin"])
        elif o.job.bench == "thd_sweep":
            d.update(thd_sweep={cc["label"]: cc["thd"] for cc in r["cases"]})
        elif o.job.bench == "noise":
            d.update(noise_1k=r["sv_1k"], noise_1M=r["sv_1M"], noise_int_1k_10M=r["v_int"])
        elif o.job.bench == "noise_lf":
            d.update({f"noise_lf_{k}": r[f"sv_{k}"] for k in NOISE_LF_AT})
        elif o.job.bench == "offset":
            d.update(offset_untrimmed=r["untrimmed_signed"], chosen_code=r["chosen_code"],
                     offset_residual=r["residual"], trim_step=r["trim_step"])
        elif o.job.bench == "mc":
            d.update(mc_dr_sigma_pct=r["dr_sigma_pct"], mc_dr_untrimmed_sigma_pct=r["dr_untrimmed_sigma_pct"],
                     mc_off_mean=r["off_mean"], mc_off_sigma=r["off_sigma"],
                     mc_off_mean_plus_3sigma=r["offset_mean_plus_3sigma"],
                     mc_trimmed_abs_max=r["trimmed_abs_max"])
            if r.get("drift"):
                d.update(mc_offset_after_trim_at={f"{o.job.temp:g}": r["trimmed_max"], **r["drift"]})
        elif o.job.bench == "biquad":
            d.update(biquad_w0_err_pct=r["w0_err_pct"], biquad_q_err_pct=r["q_err_pct"],
                     biquad_f0=[w / (2 * math.pi) for w in r["w0"]])
    # trim set once at 27 C and kept (docs/spec.md row 6: the drift is reported beside the row)
    offs = {(o.job.corner, o.job.temp): o.result for o in outcomes if o.job.bench == "offset" and o.result}
    for (corner, temp), r in offs.items():
        ref = offs.get((corner, float(spec["conditions"]["trim_temperature"])))
        if ref is not None:
            code = ref["chosen_code"]
            fig[f"{corner}/{temp:g}C"]["offset_with_27C_code"] = max(abs(row[code]) for row in r["offset"])
    return fig


def report(rep: dict) -> list[str]:
    """The VCR's sections of results.md after the rows: the other figures per condition, the offset over temperature
    after one trim (Monte Carlo), and the nominal cell's trim kept from the trim temperature."""
    from ...verify import _fmt
    from . import BLOCK
    trim_temp = float(BLOCK.spec()["conditions"]["trim_temperature"])
    L = []
    L += ["", "## Other figures (per condition; lists are V_C min / max, biquad over its V_C grid; all benches "
          "but offset and mc run at the condition's best code)", "",
          "| condition | R_max | R_min | f_C(R_max) | C_p | THD R_max / R_min [%] | nominal offset at mid code [mV] | "
          "nominal best code | its residual [mV] | MC offset mean [mV] | MC offset sigma [mV] | MC trimmed max [mV] | "
          "MC dR/R sigma trimmed (untrimmed) [%] | noise 1k-10M [uV rms] | biquad w0 / Q err [%] |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, d in rep["figures"].items():
        g = d.get
        def lst(x, s=1.0, f="{:.3g}"):
            return "/".join(f.format(v * s) for v in x) if x else "-"
        L.append(f"| {c} | {_fmt(g('r_max'), 'ohm')} | {_fmt(g('r_min'), 'ohm')} | {_fmt(g('f_c_at_rmax'), 'Hz')} | "
                 f"{_fmt(g('c_p_at_rmax'), 'F')} | {lst([g('thd_rmax'), g('thd_rmin')] if g('thd_rmax') is not None else None)} | "
                 f"{lst(g('offset_untrimmed'), 1e3)} | {g('chosen_code', '-')} | "
                 f"{_fmt(g('offset_residual', 0) * 1e3) if g('offset_residual') is not None else '-'} | "
                 f"{lst(g('mc_off_mean'), 1e3)} | {lst(g('mc_off_sigma'), 1e3)} | {lst(g('mc_trimmed_abs_max'), 1e3)} | "
                 f"{lst(g('mc_dr_sigma_pct'))} ({lst(g('mc_dr_untrimmed_sigma_pct'))}) | {lst(g('noise_int_1k_10M'), 1e6)} | "
                 f"{lst(g('biquad_w0_err_pct'), 1, '{:+.2f}')} / {lst(g('biquad_q_err_pct'), 1, '{:+.2f}')} |")
    mc_drift = {c: d["mc_offset_after_trim_at"] for c, d in rep["figures"].items() if "mc_offset_after_trim_at" in d}
    if mc_drift:
        temps = sorted({t for v in mc_drift.values() for t in v}, key=float)
        L += ["", f"## Offset over temperature after a single trim at {trim_temp:g} C (Monte Carlo: each draw's cells "
              f"trimmed once, then kept): worst |offset| over draws, cells and V_C [mV]", "",
              "| corner | " + " | ".join(f"{t} C" for t in temps) + " |", "|---|" + "---|" * len(temps)]
        L += [f"| {c.split('/')[0]} | " + " | ".join(f"{v[t] * 1e3:.3g}" if t in v else "-" for t in temps) + " |"
              for c, v in mc_drift.items()]
    drift = {c: d["offset_with_27C_code"] for c, d in rep["figures"].items() if "offset_with_27C_code" in d}
    if drift:
        L += ["", "## Trim set at 27 C and kept (nominal cell): worst |offset| over V_C", "",
              "| condition | offset [mV] |", "|---|---|"]
        L += [f"| {c} | {v * 1e3:.3g} |" for c, v in drift.items()]
    return L
