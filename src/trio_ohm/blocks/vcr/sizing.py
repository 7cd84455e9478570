"""Stage 2: sizing. Hand analysis of the cell with M2's body on the terminal (eqs. H1-H4 and 7' below, on the
characterized kit figures), then ngspice on the kit's models over every spec condition: the M2/M3 ratio and the
fixed V_C range that give the widest worst-case tuning ratio at the THD goal, the scale that puts R_max where it
was asked, the mirror that balances a0 (eq. 5), the trim DAC, and the checks (I_q, pole, pair mismatch).

Voltages inside are referred to signal ground (supply/2): V_DD' = +supply/2, V_SS' = -supply/2, as in the paper's
symmetric supplies. Absolute voltages (what a bench applies) are written with an "abs" suffix or in the report.

The cell (docs/interfaces.md): M3 a diode of ng3 fingers; M2 in a kit isolbox whose p-well and isolation n-well
are tied to the terminal; M1 (ng3 fingers) mirrors MP, fed by MN = one finger of M3 at V_GS = V_SG, so that
I1/I3 holds over process and temperature; the DAC's reference MR is fed by MNR, a stack of M3 fingers. (A variant
may draw MN and MP as more fingers, Variant.replica_fingers: the mirror's gain ng3 / fingers falls.)

Hand analysis, body-referenced square law with slope factor n (strong inversion, both ends of M2 inverted):
  (H1) n = 1 + gamma / (2 sqrt(2 phi_F))                       slope factor of M2 at V_SB = 0
  (H2) I2(v) = beta2 [(V_C' - V_T0) v - (1 - n/2) v^2]          M2, body on the terminal: V_BS follows v
  (H3) I3(v) = k3/2 (V_ov3 + v)^2,  k3 = k'_sat W3/L            M3, diode, V_ov3 = V_SG - V_SS - V_T0
  (H4) a2 = 0  <=>  beta2 (1 - n/2) = k3/2  <=>  W2/W3 = (k'_sat/k'_lin) / (2 - n)
  (7') R_eq = 1 / (beta2 (V_C - V_SG - V_T0) + k3 (V_SG - V_SS - V_T0))
  (5') I1 + I_DAC(mid) = I3(0) = k3/2 V_ov3^2                   the a0 balance
With M2's body on its source instead, (H2) has -n/2 v^2 and (H4) needs W2 < W3 (k'_sat/k'_lin/n^2): a larger
share of the conductance is then M3's, fixed by V_SS, which is what limits the tuning ratio of that connection.
"""
from __future__ import annotations

import copy
import json
import math
import os
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ... import __version__, spice
from . import dac, linearity
from ...files import write_atomic
from ...errors import UsageError
from ...kits import get_kit
from .variants import get_variant

SPEC_FILE = Path(__file__).with_name("spec.yaml")
GRID = 5e-9
L_MAX = 10e-6                # model validity (kit: L <= 10 um)
SW_W, SW_L = 0.6e-6, 0.5e-6
TRIM_VOV = 0.15              # V_ov of the DAC units: short units (the DAC's rows set much of the cell's width) with
                             # unit matching still far inside the trim's step (trimmed offset, row 6)
TRIM_W = 0.3e-6              # DAC unit width (drawn one unit per finger: every bit exactly 2**i identical fingers)
TRIM_LSB_FRACTION = 0.6      # LSB x R_max at 27 C over the trimmed-offset limit. The residual after a 27 C trim is about
                             # half the worst step and grows with R_eq (1.45x at 125 C) and with each draw's drift:
                             # 0.8 left 1.9-2.2 mV over -40..125 C after one 27 C trim (gain-set, 200 draws), 0.6
                             # 1.4-1.7 mV; 5 bits still cover +-18 mV, beyond 3 sigma of the untrimmed offset
N_REF_MIN = 8                # the reference diode MR is at least this many DAC units (its mismatch shifts every code)
N_REF_TARGET = 32            # MNR's stack is chosen for about this many MR units: fewer M3 fingers in the stack (each
                             # as long as M3) for more, much smaller MR units (drawn area: micro-bias 2,910 -> 2,410
                             # um^2 with TRIM_VOV 0.2 -> 0.15; the reference current adds about 3 % to I_q)
THD_TARGET_FRACTION = 0.8    # the sizer keeps the quasi-static THD within 80 % of the spec limit over the V_C range
M3_FINGER_W_MIN = 0.35e-6    # M3 fingers (and their replicas MN, MNR) no narrower: the narrow-width effect is steep below
M3_FINGERS_MAX = 8
M3_FINGERS_DRAWN = 4         # the layout plan draws M3 as 2 + 2 fingers about its replica (layout/plan.py n1_*)
V_SG_MIRROR = None           # MP's V_SG target: the signal ground (then M1, MP and MN all see |V_DS| = V_SG)
RHO_COARSE = tuple(np.round(np.arange(1.1, 2.01, 0.1), 3))    # trial W2/W3 over the hand value (H4), first pass
RHO_FINE = (0.94, 0.97, 1.0, 1.03, 1.06)                       # second pass, around the first answer
VC_STEP = 0.02               # V_C grid of the window search [V] (the first pass takes every second point)
FOOT_W, FOOT_SD = 0.6e-6, 0.8e-6   # area estimate: poly end caps; contacted S/D strip
C_LAYOUT = 45e-15            # terminal wiring, drains and the isolbox n-well to substrate junction (estimate,
                             # checked against the extracted cells: docs/spec.md row 3)
UT = 0.0259


def load_spec() -> dict:
    """The VCR's spec (spec.yaml), read and checked by the shared loader."""
    from ...block import load_spec as load
    return load(SPEC_FILE)


# ---------------------------------------------------------------------------------------------- input parsing
_VALUE = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([kKmM]?)(?:ohm|Ohm|OHM|Ω)?\s*$")
R_READ = (1.0, 1e12)            # the resistances --req takes [ohm]: finite, and far beyond any one cell either way
_SCALE = {"": 1.0, "k": 1e3, "K": 1e3, "m": 1e6, "M": 1e6}   # a resistance in milliohms is never meant here


def parse_resistance(text: str) -> float:
    """'8k', '8K', '8e3', '8000', '8kohm', '1.2M' -> ohms. A sign, a space inside or other units are refused."""
    m = _VALUE.match(text)
    if not m or " " in text.strip():
        raise UsageError(f"cannot read resistance '{text}': write e.g. 8k, 8000, 8e3, 1.2M or 8kohm")
    value = float(m.group(1)) * _SCALE[m.group(2)]
    if value <= 0:
        raise UsageError(f"resistance '{text}' must be positive")
    if not R_READ[0] <= value <= R_READ[1]:         # 1e400 reads as inf: refused here, not deep in the sizing
        raise UsageError(f"resistance '{text}' is out of range: trio-ohm reads {R_READ[0]:g} ohm to {R_READ[1]:g} ohm")
    return value


def parse_range(text: str) -> tuple[float, float]:
    parts = text.split(":")
    if len(parts) != 2:
        raise UsageError(f"--req '{text}' must be MIN:MAX, e.g. 8k:24k")
    lo, hi = (parse_resistance(p) for p in parts)
    if lo >= hi:
        raise UsageError(f"--req '{text}': MIN must be below MAX (got {fmt_r(lo)} >= {fmt_r(hi)})")
    return lo, hi


def fmt_r(r: float) -> str:
    return f"{r / 1e3:.3g}k" if r < 1e6 else f"{r / 1e6:.3g}M"


def snap(x: float) -> float:
    return round(x / GRID) * GRID


# ---------------------------------------------------------------------------------------------- kit figures
@dataclass
class Figures:
    """Square-law figures of one device at one length, corner and temperature (from the characterization)."""
    vt0: float
    vt_sb: dict
    gamma: float
    phi2: float
    kp_sat: float
    kp_lin: float
    lam: float

    @property
    def n(self) -> float:
        """Slope factor at V_SB = 0 (eq. H1)."""
        return 1 + self.gamma / (2 * math.sqrt(self.phi2))


def figures(char: dict, pol: str, l: float, corner: str = "typ", temp: float = 27.0) -> Figures:
    """Figures at length l, interpolated between the characterized lengths."""
    table = char["devices"][pol][corner][f"{temp:g}"]
    ls = sorted(table, key=lambda s: float(s[:-1]))
    xs = [float(s[:-1]) * 1e-6 for s in ls]
    pick = lambda key: float(np.interp(l, xs, [table[s][key] for s in ls]))
    near = table[min(ls, key=lambda s: abs(float(s[:-1]) * 1e-6 - l))]
    return Figures(pick("vt0"), near["vt_vs_vsb"], pick("gamma"), pick("phi2"), pick("kp_sat"),
                   pick("kp_lin"), pick("lambda"))


# ---------------------------------------------------------------------------------------------- the sizing
@dataclass
class SizingResult:
    feasible: bool
    data: dict
    reasons: list = field(default_factory=list)
    markdown: str = ""


def _device(model, w, l, m=1, ng=1, **extra):
    return {"model": model, "w": snap(w), "l": snap(l), "ng": int(ng), "m": int(m), **extra}


def conditions(kit, spec) -> list[tuple[str, float]]:
    """Every spec condition: each kit corner at each spec temperature (the sign-off cross product)."""
    return [(c, float(t)) for c in kit.corners for t in spec["conditions"]["temperatures"]]


def size(kit, variant, supply: float, req: tuple[float, float] | None, trim_bits: int | None = None,
         refine: bool = True) -> SizingResult:
    """Hand analysis (eqs. H1-H4, 7', 5' on the characterized figures), then, unless refine is off, ngspice on
    the kit's models over every spec condition; the verdict on the request comes from the last of the two."""
    spec = load_spec()
    rows, cond = spec["rows"], spec["conditions"]
    v = get_variant(variant) if isinstance(variant, str) else variant
    if not (kit.vdd_min <= supply <= kit.vdd_max):
        raise UsageError(f"--supply {supply:g} V: the {kit.name} hv devices take {kit.vdd_min:g} V to {kit.vdd_max:g} V")
    if trim_bits is not None and not (1 <= trim_bits <= 8):
        raise UsageError(f"--trim-bits {trim_bits}: give 1 to 8 bits")
    asked = tuple(req or v.default_req)
    char = kit.characterized()
    vs = supply / 2
    vpk = cond["signal_amplitude"]
    thd_goal = rows["thd"]["max"] * THD_TARGET_FRACTION
    hand = hand_analysis(kit, char, v, asked, vs, vpk, thd_goal, rows)
    reasons, warnings = list(hand.pop("reasons")), []
    data = {
        "trio_ohm_version": __version__, "kit": kit.name, "kit_version": char["kit_version"],
        "variant": v.name, "objective": v.objective, "cell": v.cell, "supply": supply, "v_sg": vs,
        "m2_bulk": "in", "req": {"min": asked[0], "max": asked[1]}, "req_asked": {"min": asked[0], "max": asked[1]},
        "vc": {"min": hand["vc_min"] + vs, "max": min(hand["vc_max"] + vs, supply)},
        "k_n": hand["k3"], "i_q": hand["i_q"], "hand": hand,
        "thresholds": {"vtn2": hand["vt0"], "vtn3": hand["vt0"], "vtp": hand["vtp"]},
        "devices": initial_devices(kit, char, hand, vs, v.replica_fingers), "dummies": {"n": 2, "p": 2},
    }
    data["trim"] = trim_design(kit, data, rows, trim_bits, hand)
    if refine and not reasons:
        ok, why = _refine(kit, data, rows, asked, thd_goal, vpk, spec, trim_bits)
        reasons += why
    if data["trim"].get("warning"):
        warnings.append(data["trim"]["warning"])
    data["predicted"] = predict(kit, data, vpk)
    pole, lim = data["predicted"]["pole_at_rmax"], rows["pole_at_rmax"]["min"]
    if refine and not reasons and pole < lim:
        r_ok = data["req"]["max"] * pole / lim
        reasons.append(f"pole at R_max {pole / 1e6:.1f} MHz (C_p {data['predicted']['c_p'] * 1e15:.0f} fF estimated with "
                       f"{C_LAYOUT * 1e15:.0f} fF of layout, at the worst condition's R_max "
                       f"{fmt_r(data['predicted']['r_max_worst'])}) is below the {lim / 1e6:g} MHz limit: M2/M3 are as long "
                       f"as pair matching needs; the highest R_max that keeps the pole is about {fmt_r(r_ok)}")
    data["operating_checks"] = eq8_checks(data, vs, vpk)
    feasible = not reasons
    data["feasible"] = feasible
    res = SizingResult(feasible, data, reasons + warnings)
    res.markdown = report_markdown(res, rows)
    return res


# ---------------------------------------------------------------------------------------------- hand analysis
def m2_current(beta2, vc, vt0, n, v):
    """I2(v) of M2 with its body on the terminal, body-referenced square law with regions (eq. H2 in triode):
    I = F(V_GB, V_SB) - F(V_GB, V_DB), F = beta/(2n) max(V_GB - V_T0 - n V_XB, 0)^2; terminal at v, source at 0."""
    vgb = vc - v
    f = lambda vxb: beta2 / (2 * n) * np.maximum(vgb - vt0 - n * vxb, 0.0) ** 2
    return f(-v) - f(0.0)


def hand_thd(rho_k, vc, vt0, n, vov3, vpk) -> tuple[float, float]:
    """(R_eq, THD %) of the hand law (H2 + H3) for a current drive of V_pk / R_eq, k3 = 1."""
    v = np.linspace(-3 * vpk, 3 * vpk, 1201)
    i = m2_current(rho_k, vc, vt0, n, v) + 0.5 * (np.maximum(vov3 + v, 0.0) ** 2 - vov3 ** 2)
    g = np.gradient(i, v)
    r = 1 / float(np.interp(0.0, v, g))
    return r, linearity.thd_current_driven(linearity.invert(v, i), vpk / r)


def hand_analysis(kit, char, v, asked, vs, vpk, thd_goal, rows) -> dict:
    """Eqs. H1-H4, 7', 5' on the typical figures: W2/W3, the lowest V_C whose THD meets the goal, k3 from R_max
    there, the largest ratio one cell tunes with V_C up to V_DD, L from the pair-mismatch target, I_q."""
    r_min, r_max = asked
    n_fig = figures(char, "n", 6e-6)
    p_fig = figures(char, "p", 6e-6)
    n = n_fig.n
    rho_k = 1 / (2 - n)                                            # beta2/k3 (H4)
    vt0, vov3 = n_fig.vt0, vs - n_fig.vt0
    vc_lo = None
    for vc in np.arange(vt0, vs + 1e-9, 0.01):
        if hand_thd(rho_k, vc, vt0, n, vov3, vpk)[1] <= thd_goal:
            vc_lo = float(vc)
            break
    vc_lo = vs if vc_lo is None else vc_lo
    g = lambda vc: rho_k * max(vc - vt0, 0.0) + vov3               # R_eq^-1 / k3 (7')
    k3 = 1 / (r_max * g(vc_lo))
    ratio = g(vs) / g(vc_lo)
    vc_hi = vt0 + (1 / (k3 * r_min) - vov3) / rho_k
    reasons = []
    if r_max / r_min > ratio * 1.05:
        reasons.append(range_verdict(r_min, r_max, ratio, 2 * vs, vc_lo + vs, vt0, vt0, vpk, thd_goal,
                                     "square-law hand analysis, eqs. H2-H4 and 7'"))
    i3 = k3 / 2 * vov3 ** 2
    fingers = _m3_fingers(k3 / n_fig.kp_sat * 6e-6)
    i_q = i3 * (1 + v.replica_fingers / fingers + 1 / (fingers * 4))
    lim = rows["i_q"]["max"]
    if i_q > lim:
        r_ok = r_max * i_q / lim
        reasons.append(f"R_max = {fmt_r(r_max)} needs k_n3 = {k3 * 1e6:.0f} uA/V^2 and I_q = k3/2 V_ov3^2 (eq. 5') plus "
                       f"the mirror references = {i_q * 1e6:.1f} uA, above the {lim * 1e6:.0f} uA limit; the lowest R_max "
                       f"within it is about {fmt_r(r_ok)} (range {fmt_r(r_ok / ratio)}:{fmt_r(r_ok)}).")
    return {"n": n, "rho_k": rho_k, "rho_w": rho_k * n_fig.kp_sat / n_fig.kp_lin, "vt0": vt0, "vtp": p_fig.vt0,
            "vov3": vov3, "vc_min": vc_lo, "vc_max": vc_hi, "k3": k3, "beta2": rho_k * k3, "ratio_max": ratio,
            "i3": i3, "i_q": i_q, "l": _l_for_matching(kit, v, k3, rho_k, vc_lo - vt0, vov3, n_fig, rows),
            "reasons": reasons}


def _m3_fingers(w3: float) -> int:
    """Even number of M3 fingers, as many as keep them >= M3_FINGER_W_MIN (MN is one of them: I_ref = I3/ng)."""
    ng = int(w3 / M3_FINGER_W_MIN) // 2 * 2
    return max(2, min(M3_FINGERS_MAX, ng))


def _l_for_matching(kit, v, k3, rho_k, vdrive2, vov3, n_fig, rows) -> float:
    """L of M2 and M3 from the pair-mismatch target at R_max: per cell sigma(dR/R) = sqrt(s2^2 s_g2^2 + s3^2 s_g3^2)
    with the conductance shares s of eq. 7' and s_g = sqrt((A_VT/V_drive)^2 + A_beta^2)/sqrt(W L); with W/L fixed,
    W L = (W/L) L^2, so sigma scales as 1/L. M2's drive at V_C,min is taken no smaller than 4 U_T (moderate
    inversion: its g_m/I does not grow beyond that)."""
    pel = kit.pelgrom_from_kit()["n"]
    g2, g3 = rho_k * max(vdrive2, 0.0), vov3
    s2, s3 = g2 / (g2 + g3), g3 / (g2 + g3)
    wl3 = k3 / n_fig.kp_sat
    wl2 = rho_k * k3 / n_fig.kp_lin
    sg2 = math.hypot(pel["avt"] / max(vdrive2, 4 * UT), pel["abeta"]) / math.sqrt(wl2)   # times 1/L
    sg3 = math.hypot(pel["avt"] / vov3, pel["abeta"]) / math.sqrt(wl3)
    per_cell = math.hypot(s2 * sg2, s3 * sg3)
    target = rows["pair_mismatch_sigma"]["max"] / 100 * v.pair_sigma_target / math.sqrt(2)
    return min(max(per_cell / target, 2 * kit.nmos.l_min), L_MAX)


def range_verdict(r_min, r_max, ratio, supply, vc_min_abs, vt2, vt3, vpk, thd_goal, basis) -> str:
    """The plain reason a range is too wide for one cell, the nearest one-cell requests and the smallest family."""
    n_cells = math.ceil(math.log(r_max / r_min) / math.log(ratio))
    edges = [r_min * (r_max / r_min) ** (k / n_cells) for k in range(n_cells + 1)]
    return (f"tuning range {fmt_r(r_min)}:{fmt_r(r_max)} ({r_max / r_min:.2f}:1) is wider than one cell can tune "
            f"({basis}): R_max/R_min = (beta2 (V_C,max - V_SG - V_TN2) + k3 V_ov3)/(beta2 (V_C,min - V_SG - V_TN2) "
            f"+ k3 V_ov3) (eq. 7') with V_C,max = V_DD = {supply:g} V and V_C,min = {vc_min_abs:.2f} V, where M2 still "
            f"conducts enough at +{vpk * 1e3:.0f} mV to hold THD <= {thd_goal:g} % at every spec condition (eq. 8; below "
            f"it the diode M3 alone sets R_eq and its square law distorts); V_TN2 = {vt2:.2f} V, V_TN3 = {vt3:.2f} V. "
            f"One cell tunes at most {ratio:.2f}:1. Nearest one-cell requests: {fmt_r(r_min)}:{fmt_r(r_min * ratio)} or "
            f"{fmt_r(r_max / ratio)}:{fmt_r(r_max)}. Smallest family covering it: {n_cells} cells, "
            + ", ".join(f"{fmt_r(edges[k])}:{fmt_r(edges[k + 1])}" for k in range(n_cells)) + ".")


def initial_devices(kit, char, hand, vs, replica: int = 1) -> dict:
    """Devices from the hand analysis: M3 (ng3 fingers) and M2 at L; MN `replica` M3 fingers; MNR a stack of M3
    fingers; MP `replica` fingers at V_SG = V_sg; M1 ng3 fingers of MP's finger width (I1 ~ I3, the DAC's mid code
    fills the rest: eq. 5'). The DAC devices come with the trim design. The mirror's gain ng3 / replica multiplies
    the power of MN's and MP's noise at the terminal (their own current noise grows only with their current)."""
    l = snap(hand["l"])
    nf = figures(char, "n", l)
    pf = figures(char, "p", l)
    w3 = hand["k3"] / nf.kp_sat * l
    ng3 = min(_m3_fingers(w3), M3_FINGERS_DRAWN)
    w3 = snap(w3 / ng3) * ng3
    w2 = hand["rho_w"] * w3
    ng2 = 2
    i_ref1 = hand["i3"] / ng3
    vsg = V_SG_MIRROR or vs
    wp = 2 * i_ref1 / (pf.kp_sat * (vsg - pf.vt0) ** 2) * l
    wp = max(wp, kit.pmos.w_min)
    if replica > 1:
        return {"m3": _device(kit.nmos.model, w3, l, ng=ng3),
                "m2": _device(kit.nmos.model, snap(w2 / ng2) * ng2, l, ng=ng2),
                "mn": _device(kit.nmos.model, snap(w3 / ng3) * replica, l, ng=replica),
                "mnr": _device(kit.nmos.model, w3 / ng3, l, ns=4),
                "mp": _device(kit.pmos.model, snap(wp) * replica, l, ng=replica),
                "m1": _device(kit.pmos.model, snap(wp) * ng3, l, ng=ng3)}
    return {"m3": _device(kit.nmos.model, w3, l, ng=ng3), "m2": _device(kit.nmos.model, snap(w2 / ng2) * ng2, l, ng=ng2),
            "mn": _device(kit.nmos.model, w3 / ng3, l),
            "mnr": _device(kit.nmos.model, w3 / ng3, l, ns=4),
            "mp": _device(kit.pmos.model, wp, l),
            "m1": _device(kit.pmos.model, snap(wp) * ng3, l, ng=ng3)}


def trim_design(kit, data, rows, bits, hand) -> dict:
    """The binary trim DAC: LSB = TRIM_LSB_FRACTION of the trimmed-offset limit at R_max; its reference current
    from MNR (ns M3 fingers in series, so I_ref ~ I3 / (ng3 ns) tracks M3) into MR of n_ref units; the range must
    cover the residual spread of a0 over the spec conditions (the mirror tracks, so this is small) plus 3 sigma of
    local mismatch of M3, MN, MP and M1 (Pelgrom). bits=None takes the bits needed."""
    d = data["devices"]
    r_max = data["req"]["max"]
    i3 = data.get("i3_sim", hand["i3"])
    lim = rows["offset_trimmed"]["max"]
    lsb_target = TRIM_LSB_FRACTION * lim / r_max
    ng3 = d["m3"]["ng"]
    i_ref = data.get("i_ref_dac_sim")
    if i_ref is None:                     # first pass: choose the stack for about N_REF_TARGET units
        # an even stack: the pair's two stacks then share a centroid (layout/plan.py)
        ns = max(2, 2 * round(i3 / (ng3 * N_REF_TARGET * lsb_target) / 2))
        d["mnr"]["ns"] = ns
        i_ref = i3 / (ng3 * ns)
    n_ref = max(N_REF_MIN, 2 * round(i_ref / lsb_target / 2))   # even: the pair's two MR share a centroid
    lsb = i_ref / n_ref
    pf = figures(kit.characterized(), "p", 3e-6)
    wl_u = 2 * lsb / (pf.kp_sat * TRIM_VOV ** 2)
    l_u = min(max(TRIM_W / wl_u, 2 * kit.pmos.l_min), L_MAX)
    sigma = offset_sigma_rel(kit, d)
    spread = data.get("a0_spread_rel", 0.01)
    need_rel = spread + 3 * sigma
    i_range_needed = 2 * need_rel * i3
    bits_needed = max(2, math.ceil(math.log2(i_range_needed / lsb + 1)))
    bits = bits or bits_needed
    out = {"bits": bits, "mid_code": 2 ** (bits - 1), "active_low": True, "lsb_current": lsb, "n_ref": n_ref,
           "i_ref": i_ref, "lsb_voltage_at_rmax": lsb * r_max, "range_current": (2 ** bits - 1) * lsb,
           "range_needed": i_range_needed, "bits_needed": bits_needed, "a0_spread_rel": spread,
           "offset_sigma_rel": sigma}
    d["m1_trim"] = _device(kit.pmos.model, TRIM_W, l_u)
    d["mr"] = _device(kit.pmos.model, TRIM_W, l_u, m=n_ref)
    d["sw"] = _device(kit.pmos.model, SW_W, SW_L)
    if bits < bits_needed:
        out["warning"] = (f"--trim-bits {bits}: the spread of a0 over the spec conditions ({spread * 100:.2f} % of I3) "
                          f"plus 3 sigma of mismatch ({3 * sigma * 100:.2f} %) needs {i_range_needed * 1e6:.2f} uA of "
                          f"range at an LSB of {lsb * 1e9:.0f} nA (from the {lim * 1e3:g} mV trimmed-offset limit at "
                          f"R_max = {fmt_r(r_max)}); that takes {bits_needed} bits; {bits} bits cover "
                          f"{out['range_current'] * 1e6:.2f} uA, so some dies stay untrimmable")
    return out


def offset_sigma_rel(kit, d) -> float:
    """sigma(a0)/I3 from local mismatch (Pelgrom, kit coefficients): M3 and its replica MN at V_ov3, MP and M1 at
    their V_ov; each device's current sigma sqrt((2 A_VT/V_ov)^2 + A_beta^2)/sqrt(W L), plus dw/W per instance."""
    pel = kit.pelgrom_from_kit()
    vov_n, vov_p = 0.97, 0.97

    def s(dev, pol, vov):
        x = d[dev]
        area = x["w"] * x["l"] * 1e12
        a = pel[pol]
        return math.hypot(math.hypot(2 * a["avt"] * 1e6 / vov, a["abeta"] * 1e6) / math.sqrt(area), a["dw"] / x["w"])
    return math.sqrt(s("m3", "n", vov_n) ** 2 + s("mn", "n", vov_n) ** 2 + s("mp", "p", vov_p) ** 2
                     + s("m1", "p", vov_p) ** 2)


# ---------------------------------------------------------------------------------------------- ngspice
def _ctx(kit, corner, temp) -> dict:
    return {"corner": corner, "temp": temp, "lib_line": kit.lib_line(corner)}


def core_sweep(kit, cells: list[dict], vc_list, corner, temp, v_sg, sweep=0.2, step=0.005) -> list[list[dict]]:
    """M2 + M3 of each candidate (no M1, ideal trim) at every V_C: [candidate][vc] -> R_eq, THD at zero current."""
    vpk = load_spec()["conditions"]["signal_amplitude"]
    with tempfile.TemporaryDirectory(prefix="trio-ohm-size-") as tmp:
        tmp = Path(tmp)
        text = spice.render("sizing/core.cir.j2", cells=cells, vc_list=list(vc_list), v_sg=v_sg, sweep=sweep,
                            step=step, **_ctx(kit, corner, temp))
        spice.simulate(kit, tmp, "core.cir", text, expect=("done",))
        out = [[None] * len(vc_list) for _ in cells]
        for k in range(len(vc_list)):
            arr = np.loadtxt(tmp / f"core_{k}.txt", ndmin=2)
            v = arr[:, 0] - v_sg
            for j in range(len(cells)):
                out[j][k] = zero_current_figures(v, arr[:, j + 1], vpk)
    return out


def zero_current_figures(v: np.ndarray, i: np.ndarray, vpk: float) -> dict:
    """R_eq and the quasi-static THD [%] of a current drive of V_pk/R_eq about the zero-current point, the current
    balanced there as an ideal trim would (the offset does not enter)."""
    i0 = float(np.interp(0.0, v, i))
    r = float(1 / np.interp(0.0, v, np.gradient(i, v)))
    return {"r_eq": r, "thd_pct": linearity.thd_current_driven(linearity.invert(v, i - i0), vpk / r), "i0": i0}


def simulate_cell(kit, data, vc_list, corner="typ", temp=27.0, sweep=0.15, step=0.005) -> list[dict]:
    """DC sweeps of the sized cell (trim at mid code) around signal ground; per V_C: R at zero current, offset,
    cubic a0..a3 over +-V_pk, the quasi-static THD of a current drive of V_pk/R, supply current and the two
    reference currents (MN, MNR)."""
    ctx = dict(vc_list=list(vc_list), sweep=sweep, step=step, **_cell_ctx(data), **_ctx(kit, corner, temp))
    vpk = load_spec()["conditions"]["signal_amplitude"]
    with tempfile.TemporaryDirectory(prefix="trio-ohm-size-") as tmp:
        tmp = Path(tmp)
        spice.simulate(kit, tmp, "cell.cir", spice.render("sizing/cell.cir.j2", **ctx), expect=("done",))
        out = []
        for k, vc in enumerate(vc_list):
            arr = np.loadtxt(tmp / f"cell_{k}.txt", ndmin=2)     # V(in), I(in), I(supply), I(MN), I(MNR)
            vin, iin = arr[:, 0] - data["v_sg"], arr[:, 1]
            at0 = lambda col: float(np.interp(0.0, vin, arr[:, col]))
            out.append(iv_figures(vin, iin, vpk) | {"vc": float(vc), "i_supply": at0(2), "i_mn": at0(3),
                                                    "i_mnr": at0(4), "a0": at0(1)})
    return out


def iv_figures(vin: np.ndarray, iin: np.ndarray, vpk: float) -> dict:
    """From one I-V table about signal ground: offset (V at I = 0), R_eq there, cubic fit a0..a3 over +-V_pk,
    quasi-static THD [%] for a sinusoidal current of V_pk/R_eq."""
    order = np.argsort(iin)
    v_os = float(np.interp(0.0, iin[order], vin[order]))
    g = np.gradient(iin, vin)
    r = float(1 / np.interp(v_os, vin, g))
    sel = np.abs(vin) <= vpk + 1e-9
    a3, a2, a1, a0 = np.polyfit(vin[sel], iin[sel], 3)
    thd = linearity.thd_current_driven(lambda i: np.interp(i, iin[order], vin[order]) - v_os, vpk / r)
    return {"offset": v_os, "r_eq": r, "a": [float(a0), float(a1), float(a2), float(a3)], "thd_pct": thd}


def _pool_map(fn, items):
    with ThreadPoolExecutor() as pool:
        return list(pool.map(fn, items))


def _cell_ctx(data) -> dict:
    """The sized devices as the sizing decks draw them: the mid code's DAC units as one device."""
    d = data["devices"]
    mid = int(data["trim"]["mid_code"])
    return dict(supply=data["supply"], v_sg=data["v_sg"], mid_code=mid, m1=d["m1"], mp=d["mp"], mn=d["mn"],
                mnr=d["mnr"], m2=d["m2"], m3=d["m3"],
                mt=dac.spice_device(d["m1_trim"], dac.fold(mid, d["m1_trim"]["w"])),
                sw=dac.spice_device(d["sw"], dac.fold(mid, d["sw"]["w"])),
                mr=dac.spice_device(d["mr"], dac.reference(data)))


def sizing_chunk(runs: int) -> int:
    """Draws per ngspice process of the sizer's Monte Carlo: one chunk per core this process may use (the sizer
    runs alone; the chunks run in parallel and give the same draws per seed, so the sizing does not depend on it)."""
    return -(-runs // max(1, len(os.sched_getaffinity(0))))


SIZING_MC_RUNS = 100          # draws of the sizer's pair Monte Carlo (sign-off takes 200 at every condition)


def pair_sigma(kit, data, vc_list, runs=SIZING_MC_RUNS, seed=11, corner="typ", temp=27.0) -> list[float]:
    """sigma of (R_a - R_b)/R of two sized cells (mid code) by Monte Carlo of the kit's local mismatch, per V_C;
    the draws (seeds seed .. seed+runs-1) run in chunks (sizing_chunk) in parallel processes."""
    def chunk(part):
        first, n = part
        with tempfile.TemporaryDirectory(prefix="trio-ohm-size-") as tmp:
            text = spice.render("sizing/pair_mc.cir.j2", vc_list=list(vc_list), runs=n, seed=first, corner=corner,
                                temp=temp, lib_line=kit.lib_line(corner, mismatch=True), **_cell_ctx(data))
            res = spice.simulate(kit, Path(tmp), "pair_mc.cir", text, expect=tuple(f"d_{k}" for k in range(len(vc_list))))
            return [np.atleast_1d(res[f"d_{k}"])[:n] for k in range(len(vc_list))]
    parts = _pool_map(chunk, spice.mc_chunks(seed, runs, max(2, sizing_chunk(runs))))
    return [float(np.std(np.concatenate([p[k] for p in parts]), ddof=1)) for k in range(len(vc_list))]


def scale_length(data, f: float) -> None:
    """L of every device sized with M3 (M2, M3, MN, MNR, MP, M1) times f, widths too: W/L and currents hold."""
    for key in ("m2", "m3", "mn", "mnr", "mp", "m1"):
        x = data["devices"][key]
        x["l"] = snap(x["l"] * f)
        x["w"] = snap(x["w"] * f / x["ng"]) * x["ng"]


def lengthen_mirror(data, l: float) -> None:
    """The PMOS mirror MP and M1 at length l (longer than M3's), W/L kept: their currents hold while the flicker
    noise power each puts on the terminal falls as 1/L^2 (at a fixed V_ov, S_I ~ g_m^2 / (W L) ~ I / L^2) and their
    mismatch as 1/L. MN stays M3's fingers: a replica of another length tracks M3 less over temperature (tried:
    the mid-code offset moved 1.2 mV over -40..27 C at typ against 0.4 mV)."""
    for key in ("mp", "m1"):
        x = data["devices"][key]
        f = l / x["l"]
        x["l"] = snap(l)
        x["w"] = snap(x["w"] * f / x["ng"]) * x["ng"]


def window_search(kit, data, conds, thd_goal, vc_grid, factors) -> dict:
    """W2/W3 and the fixed V_C range with the widest worst-case ratio at THD <= goal over every condition.
    Each trial W2 is a candidate in one deck per condition; the range [V_C,min, V_DD]: V_C,min the lowest grid
    point from which every condition meets the goal up to the top. Trials near a cliff (the goal met only by a
    narrow margin in W2) are avoided: a trial counts only if its neighbours also reach 95 % of its ratio."""
    d = data["devices"]
    w2 = d["m2"]["w"]
    cands = [{"m2": dict(d["m2"], w=snap(w2 * f / d["m2"]["ng"]) * d["m2"]["ng"]), "m3": d["m3"]} for f in factors]
    runs = _pool_map(lambda ct: core_sweep(kit, cands, vc_grid, ct[0], ct[1], data["v_sg"]), conds)
    res = []
    for j in range(len(cands)):
        thd = np.array([[runs[c][j][k]["thd_pct"] for k in range(len(vc_grid))] for c in range(len(conds))])
        r = np.array([[runs[c][j][k]["r_eq"] for k in range(len(vc_grid))] for c in range(len(conds))])
        ok = (thd <= thd_goal).all(axis=0)
        lo = None
        for k in range(len(vc_grid) - 1, -1, -1):
            if not ok[k]:
                break
            lo = k
        ratio = float((r[:, lo] / r[:, -1]).min()) if lo is not None and lo < len(vc_grid) - 1 else 0.0
        res.append({"w2": cands[j]["m2"]["w"], "lo": lo, "ratio": ratio, "r": r, "thd": thd})
    score = []
    for j, x in enumerate(res):
        nb = [res[i]["ratio"] for i in (j - 1, j + 1) if 0 <= i < len(res)]
        score.append(x["ratio"] if all(y >= 0.95 * x["ratio"] for y in nb) else 0.5 * x["ratio"])
    best = res[int(np.argmax(score))]
    if best["lo"] is None:
        return {"ok": False}
    worst_c = int(np.argmin(best["r"][:, best["lo"]] / best["r"][:, -1]))
    return {"ok": True, "w2": best["w2"], "vc_min": float(vc_grid[best["lo"]]), "ratio": best["ratio"],
            "worst": f"{conds[worst_c][0]}/{conds[worst_c][1]:g}C",
            "thd_max": float(best["thd"][:, best["lo"]:].max()),
            "r_max_spread": float(best["r"][:, best["lo"]].max() / best["r"][conds.index(("typ", 27.0)), best["lo"]]),
            "trials": [{"w2": x["w2"], "ratio": x["ratio"], "vc_min": None if x["lo"] is None else float(vc_grid[x["lo"]])}
                       for x in res]}


def balance(kit, data, rows, r_max_req, trim_bits) -> None:
    """One scale on M2, M3, MN, MNR, MP and M1 puts R_eq at V_C,min on R_max (typ, 27 C); MP's width zeroes a0 at
    the mid code (Newton: a wider MP gives M1 less current); the DAC from the measured reference current."""
    d = data["devices"]
    vc_min = data["vc"]["min"]
    for _ in range(3):
        f = simulate_cell(kit, data, [vc_min])[0]
        scale = f["r_eq"] / r_max_req
        for key in ("m2", "m3", "mn", "mnr", "mp", "m1"):
            d[key]["w"] = snap(d[key]["w"] * scale / d[key]["ng"]) * d[key]["ng"]
        f = simulate_cell(kit, data, [vc_min])[0]
        i1 = f["i_mn"] * d["m1"]["w"] / d["mp"]["w"]          # about: the mirror's current
        mp_w = d["mp"]["w"] * i1 / max(i1 + f["a0"], 0.5 * i1)
        ng_p = d["mp"]["ng"]
        d["mp"]["w"] = snap(mp_w) if ng_p == 1 else snap(mp_w / ng_p) * ng_p
        data["i3_sim"] = i1 + f["a0"] + data["trim"]["mid_code"] * data["trim"]["lsb_current"]
        data["i_ref_dac_sim"] = f["i_mnr"]
        data["trim"] = trim_design(kit, data, rows, trim_bits, data["hand"])


def _refine(kit, data, rows, asked, thd_goal, vpk, spec, trim_bits):
    """ngspice on the kit's models. 1) W2/W3 and V_C,min over every condition (window_search: a coarse pass over
    the hand value, then a fine one around the answer); 2) L (at fixed W/L) from the pair-mismatch target by Monte
    Carlo, each L scaled to R_max and balanced (`balance`); 3) R_min at V_DD (typ, 27 C) against the request;
    4) the checks over every condition: supply current, the spread of a0 (the trim's range), the tuning ratio, the
    pole with C_LAYOUT added. Returns (feasible, reasons)."""
    d = data["devices"]
    vs, supply = data["v_sg"], data["supply"]
    r_min_req, r_max_req = asked
    conds = conditions(kit, spec)
    # V_C grid from 0.4 V below V_SG + V_T0 (M2 barely on) to V_DD, ending exactly on V_DD
    vt0 = data["hand"]["vt0"]
    grid = np.round(supply - VC_STEP * np.arange(int((supply - (vs + vt0 - 0.4)) / VC_STEP) + 1)[::-1], 4)
    win = None
    for factors, g in ((RHO_COARSE, grid[::-2][::-1]), (RHO_FINE, grid)):
        win = window_search(kit, data, conds, thd_goal, g, factors)
        if not win["ok"]:
            return False, [f"no V_C up to {supply:g} V keeps THD <= {thd_goal:g} % at every spec condition"]
        d["m2"]["w"] = win["w2"]
    data["window"] = win
    data["vc"]["min"] = win["vc_min"]
    # L from the pair-mismatch target (sigma ~ 1/L at fixed W/L), by Monte Carlo of two balanced cells at the mid
    # code; each L is scaled to R_max and balanced first
    target = rows["pair_mismatch_sigma"]["max"] / 100 * get_variant(data["variant"]).pair_sigma_target
    for _ in range(3):
        balance(kit, data, rows, r_max_req, trim_bits)
        sig = max(pair_sigma(kit, data, [win["vc_min"], supply]))
        f = sig / target
        if abs(f - 1) < 0.02 or d["m3"]["l"] * f > L_MAX:
            break
        scale_length(data, f)
    mirror_l = get_variant(data["variant"]).mirror_l
    if mirror_l and mirror_l > d["m3"]["l"]:
        lengthen_mirror(data, mirror_l)
        balance(kit, data, rows, r_max_req, trim_bits)
        sig = max(pair_sigma(kit, data, [win["vc_min"], supply]))
    data["pair_sigma_mc"] = {"sigma": sig, "target": target, "runs": SIZING_MC_RUNS, "condition": "typ/27C",
                             "devices": "two cells, mid code"}
    # every condition at the mid code: supply current, the spread of a0 (the trim's range), the ratio over the fixed
    # range; when the range needs another bit count (or reference) the cell is balanced again for its mid code
    for _ in range(3):
        allc = _pool_map(lambda ct: simulate_cell(kit, data, [data["vc"]["min"], supply], ct[0], ct[1]), conds)
        rel = [x[0]["a0"] * x[0]["r_eq"] for x in allc]       # volts of offset at R_max from a0 (mid code)
        data["a0_spread_rel"] = float((max(rel) - min(rel)) / 2 / (data["i3_sim"] * r_max_req))
        before = (data["trim"]["bits"], data["trim"]["n_ref"])
        data["trim"] = trim_design(kit, data, rows, trim_bits, data["hand"])
        if (data["trim"]["bits"], data["trim"]["n_ref"]) == before:
            break
        balance(kit, data, rows, r_max_req, trim_bits)
    iw = max((x[0]["i_supply"], f"{c} {t:g} C") for x, (c, t) in zip(allc, conds))
    data["i_supply_worst"] = {"value": iw[0], "condition": iw[1]}
    data["conditions"] = {f"{c}/{t:g}C": {"r_max": x[0]["r_eq"], "r_min": x[1]["r_eq"], "ratio": x[0]["r_eq"] / x[1]["r_eq"],
                                          "i_supply": x[0]["i_supply"], "offset_mid_code": x[0]["offset"],
                                          "thd_rmax": x[0]["thd_pct"], "thd_rmin": x[1]["thd_pct"]}
                          for x, (c, t) in zip(allc, conds)}
    # typ 27 C over the grid; the range is [V_C,min, V_DD]: the cell's whole ratio (row 1 is taken over it), R_min at
    # typ 27 C is what V_DD gives and must be at or below the request
    figs = simulate_cell(kit, data, grid)
    vcs = np.array([x["vc"] for x in figs])
    rs = np.array([x["r_eq"] for x in figs])
    lo = int(np.searchsorted(vcs, win["vc_min"] - 1e-9))
    reasons = []
    typ_ratio = float(rs[lo] / rs[-1])
    data["vc"]["max"] = float(supply)
    data["req"]["min"] = float(rs[-1])
    if rs[-1] > r_min_req * 1.001:
        reasons.append(range_verdict(r_min_req, r_max_req, typ_ratio, supply, vcs[lo], data["thresholds"]["vtn2"],
                                     data["thresholds"]["vtn3"], vpk, thd_goal,
                                     "ngspice on the kit's models, typ, 27 C; V_C,min from every spec condition"))
    data["req"]["max"] = float(rs[lo])
    end = simulate_cell(kit, data, [data["vc"]["min"], data["vc"]["max"]])
    data["simulated"] = {"corner": "typ", "temp": 27.0, "r_max": end[0], "r_min": end[1],
                         "tuning_ratio": end[0]["r_eq"] / end[1]["r_eq"], "window_ratio": typ_ratio,
                         "vc_grid": vcs.tolist(), "r_grid": rs.tolist(), "thd_grid": [x["thd_pct"] for x in figs]}
    lim = rows["i_q"]["max"]
    if iw[0] > lim:
        reasons.append(f"supply current {iw[0] * 1e6:.1f} uA at {iw[1]} (ngspice) exceeds the {lim * 1e6:g} uA limit: "
                       f"R_max = {fmt_r(r_max_req)} needs that much k_n3 (I_q = k3/2 V_ov3^2 plus the references, "
                       f"eq. 5'); the lowest R_max within it is about {fmt_r(r_max_req * iw[0] / lim)}")
    return not reasons, reasons


# ---------------------------------------------------------------------------------------------- predictions
def predict(kit, data, vpk) -> dict:
    """C_p and pole at R_max (device capacitances by hand plus C_LAYOUT), offset sigma, pair mismatch (hand),
    area estimate."""
    d = data["devices"]
    cox, cj, ext = kit.cox_hv, kit.cj_hv, kit.diff_ext
    area = lambda x: x["w"] * x["l"] * x["m"] * x.get("ns", 1)
    t = data["trim"]
    trim_drains = (2 ** t["bits"] - 1) * d["m1_trim"]["w"]
    # M3: 2/3 of its gate (saturated); M2: its channel is on `in` and sg, the gate on vc: half of W L Cox on `in`
    c_p = (2 / 3 * cox * area(d["m3"]) + 0.5 * cox * area(d["m2"])
           + cj * ext * (d["m3"]["w"] + d["m1"]["w"] + trim_drains) + C_LAYOUT)
    out = {"c_p": c_p}
    r_worst = max((x["r_max"] for x in data.get("conditions", {}).values()), default=data["req"]["max"])
    out["r_max_worst"] = r_worst
    out["pole_at_rmax"] = 1 / (2 * math.pi * r_worst * c_p)
    out["offset_sigma"] = t["offset_sigma_rel"] * data.get("i3_sim", data["hand"]["i3"]) * data["req"]["max"]
    n_fig = figures(kit.characterized(), "n", d["m3"]["l"])
    hand = data["hand"]
    wl_scale = (d["m3"]["w"] / d["m3"]["l"]) / (hand["k3"] / n_fig.kp_sat)
    k3 = hand["k3"] * wl_scale
    out["pair_mismatch_sigma_pct"] = 100 * math.sqrt(2) * _cell_sigma(kit, d, hand, data["vc"]["min"] - data["v_sg"], k3)
    foot = lambda w, l, m=1: (w + FOOT_W) * (l + 2 * FOOT_SD) * m
    units = 2 ** t["bits"] - 1 + t["n_ref"]
    dev_area = (sum(foot(x["w"], x["l"], x["m"] * x.get("ns", 1)) for x in (d["m1"], d["m2"], d["m3"], d["mnr"], d["mn"], d["mp"]))
                + units * foot(TRIM_W, d["m1_trim"]["l"]) + (2 ** t["bits"] - 1) * foot(SW_W, SW_L))
    out["area_um2"] = (math.sqrt(1.6 * dev_area) + 2 * 3e-6) ** 2 * 1e12
    return out


def _cell_sigma(kit, d, hand, vc_min_rel, k3) -> float:
    pel = kit.pelgrom_from_kit()["n"]
    vdrive2 = vc_min_rel - hand["vt0"]
    g2, g3 = hand["rho_k"] * max(vdrive2, 0.0), hand["vov3"]
    s2, s3 = g2 / (g2 + g3), g3 / (g2 + g3)
    a2 = d["m2"]["w"] * d["m2"]["l"] * 1e12
    a3 = d["m3"]["w"] * d["m3"]["l"] * 1e12
    sg2 = math.hypot(pel["avt"] * 1e6 / max(vdrive2, 4 * UT), pel["abeta"] * 1e6) / math.sqrt(a2)
    sg3 = math.hypot(pel["avt"] * 1e6 / hand["vov3"], pel["abeta"] * 1e6) / math.sqrt(a3)
    return math.hypot(s2 * sg2, s3 * sg3)


def eq8_checks(data, vs, vpk) -> list:
    """Eq. (8) at both ends of the V_C range and both signal peaks (signal-ground coordinates)."""
    t = data["thresholds"]
    vc_lo = data["vc"]["min"] - vs
    return [
        {"what": f"M3 on at -V_pk: V_in - V_TN - V_SS = {-vpk - t['vtn3'] + vs:.2f} V >= 0", "ok": -vpk - t["vtn3"] + vs >= 0},
        {"what": f"M1 saturated at +V_pk: V_SD1 = {vs - vpk:.2f} V >= V_SG1 - |V_TP| (V_SG1 ~ {vs:.2f} V)",
         "ok": vs - vpk >= vs - t["vtp"]},
        {"what": f"M2 conducts at +V_pk: V_C - V_SG - V_TN2 = {vc_lo - t['vtn2']:.2f} V >= -{4 * UT:.2f} V (moderate "
                 f"inversion; the window is set by THD)", "ok": vc_lo - t["vtn2"] >= -4 * UT},
        {"what": f"V_C,max = {data['vc']['max']:.2f} V within the supply {data['supply']:g} V",
         "ok": data["vc"]["max"] <= data["supply"] + 1e-9},
    ]


# ---------------------------------------------------------------------------------------------- reports
def report_markdown(res: SizingResult, rows: dict) -> str:
    d = res.data
    dv = d["devices"]
    P = d["predicted"]
    h = d["hand"]
    um = lambda x: f"{x * 1e6:.2f}"
    lines = [f"# trio-ohm sizing: {d['variant']} ({d['cell']})", "",
             f"Kit {d['kit']} ({d['kit_version']}), supply {d['supply']:g} V, signal ground {d['v_sg']:g} V. "
             f"Objective: {d['objective']}.", ""]
    if not res.feasible:
        lines += ["**Not feasible as asked.**", ""] + [f"- {r}" for r in res.reasons] + [""]
    elif res.reasons:
        lines += ["Notes:", ""] + [f"- {r}" for r in res.reasons] + [""]
    lines += ["| quantity | value |", "|---|---|",
              f"| R_eq range (typ, 27 C) | {fmt_r(d['req']['min'])} .. {fmt_r(d['req']['max'])} |",
              f"| V_C range (fixed over every condition) | {d['vc']['min']:.3f} V .. {d['vc']['max']:.3f} V |",
              f"| M2 body and well | on the terminal (kit isolbox, p-well and n-well on `in`) |",
              f"| hand: slope factor n (H1), beta2/k3 (H4), W2/W3 | {h['n']:.3f}, {h['rho_k']:.3f}, {h['rho_w']:.3f} |",
              f"| hand: k3, V_C,min, ratio up to V_DD | {h['k3'] * 1e6:.1f} uA/V^2, {h['vc_min'] + d['v_sg']:.2f} V, {h['ratio_max']:.2f}:1 |"]
    if "window" in d:
        w = d["window"]
        lines.append(f"| ngspice: W2/W3, worst ratio over the spec conditions | {dv['m2']['w'] / dv['m3']['w']:.3f}, "
                     f"{w['ratio']:.3f}:1 at {w['worst']} (quasi-static THD <= {w['thd_max']:.2f} %) |")
    if "i_supply_worst" in d:
        lines.append(f"| supply current, worst | {d['i_supply_worst']['value'] * 1e6:.1f} uA at {d['i_supply_worst']['condition']} |")
    lines += ["", "| device | model | W [um] | L [um] | ng | m | note |", "|---|---|---|---|---|---|---|"]
    notes = (("m1", "current source, gate gp (mirror of MP)"), ("mp", "mirror diode, fed by MN"),
             ("mn", "replica: one M3 finger at V_GS = V_SG"), ("mnr", "DAC reference: a stack of M3 fingers"),
             ("mr", "DAC reference diode, n_ref units"), ("m1_trim", "DAC unit; bit i = 2^i units"),
             ("sw", "switch unit, gate tn<i> (active low)"), ("m2", "triode, gate V_C, body on the terminal"),
             ("m3", "diode"))
    for key, note in notes:
        x = dv.get(key)
        if key == "mn" and x and x["ng"] > 1:
            note = f"replica: {x['ng']} M3 fingers at V_GS = V_SG (mirror {dv['m1']['ng']}:{x['ng']})"
        if not x:
            continue
        extra = f" ({x['ns']} in series)" if x.get("ns", 1) > 1 else ""
        lines.append(f"| {key.upper()} | {x['model']} | {um(x['w'])} | {um(x['l'])} | {x['ng']} | {x['m']} | {note}{extra} |")
    t = d["trim"]
    lines += ["", f"Trim: {t['bits']} bits, mid code {t['mid_code']}, LSB {t['lsb_current'] * 1e9:.0f} nA "
              f"({t['lsb_voltage_at_rmax'] * 1e3:.2f} mV at R_max), range {t['range_current'] * 1e6:.2f} uA "
              f"(needed {t['range_needed'] * 1e6:.2f} uA: a0 spread {t['a0_spread_rel'] * 100:.2f} % + 3 sigma "
              f"{3 * t['offset_sigma_rel'] * 100:.2f} % of I3, {t['bits_needed']} bits).", ""]
    if P:
        lines += [f"C_p estimate {P['c_p'] * 1e15:.0f} fF; pole at the worst R_max ({fmt_r(P['r_max_worst'])}) "
                  f"{P['pole_at_rmax'] / 1e6:.1f} MHz (limit {rows['pole_at_rmax']['min'] / 1e6:g} MHz). Offset sigma "
                  f"(untrimmed) {P['offset_sigma'] * 1e3:.2f} mV (3 sigma {3 * P['offset_sigma'] * 1e3:.1f} mV, limit "
                  f"{rows['offset_untrimmed_3sigma']['max'] * 1e3:g} mV). Pair mismatch sigma (hand) "
                  f"{P['pair_mismatch_sigma_pct']:.3f} % (limit {rows['pair_mismatch_sigma']['max']:g} %). Area estimate "
                  f"{P['area_um2']:.0f} um^2 (limit {rows['area']['max']:g} um^2).", ""]
    if "simulated" in d:
        s = d["simulated"]
        lines += [f"ngspice check (typ, 27 C, trim at mid code): R_eq {s['r_min']['r_eq']:.0f} .. {s['r_max']['r_eq']:.0f} ohm "
                  f"(ratio {s['tuning_ratio']:.3f}), offset {s['r_max']['offset'] * 1e3:.2f} mV, quasi-static THD at "
                  f"100 mV {s['r_max']['thd_pct']:.3f} % (R_max) / {s['r_min']['thd_pct']:.3f} % (R_min).", ""]
    if "conditions" in d:
        lines += ["| condition | R_max | R_min | ratio | I_supply [uA] | offset, mid code [mV] | THD R_max / R_min [%] |",
                  "|---|---|---|---|---|---|---|"]
        for k, c in d["conditions"].items():
            lines.append(f"| {k} | {fmt_r(c['r_max'])} | {fmt_r(c['r_min'])} | {c['ratio']:.3f} | {c['i_supply'] * 1e6:.1f} | "
                         f"{c['offset_mid_code'] * 1e3:.2f} | {c['thd_rmax']:.3f} / {c['thd_rmin']:.3f} |")
        lines.append("")
    lines += ["Operating constraints, eq. (8):", ""] + [f"- [{'x' if c['ok'] else ' '}] {c['what']}"
                                                      for c in d["operating_checks"]]
    return "\n".join(lines) + "\n"


def write_report(res: SizingResult, out: Path) -> list[Path]:
    """sizing.md and sizing.json, each written to a temporary name first and renamed."""
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in (("sizing.json", json.dumps(res.data, indent=1, sort_keys=True, default=float) + "\n"),
                       ("sizing.md", res.markdown)):
        paths.append(write_atomic(out / name, text))
    return paths


def size_variant(kit, variant: str, trim_bits: int | None = None, req=None, supply: float = 3.3, **kw) -> SizingResult:
    kit = get_kit(kit) if isinstance(kit, str) else kit
    return size(kit, variant, supply, req, trim_bits, **kw)


def size_cli(kit_name, supply, req_text, variant, trim_bits) -> SizingResult:
    kit = get_kit(kit_name)
    v = get_variant(variant)
    req = parse_range(req_text) if req_text is not None else None
    kit.require()                                       # a wrong or empty PDK_ROOT: one line, before any work
    return size(kit, v, supply, req, trim_bits)
