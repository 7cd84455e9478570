"""Hand analysis and sizing of the five-transistor GVCPR (seed 001, Fig. 2) on the characterized hv devices.

    .venv/bin/python -m trio_ohm.blocks.gvcpr.size [-o DIR]      (writes sizing.json, sizing.md, trio_gvcpr.spice)

The circuit (reconstructed from the paper's eqs. 2-8; its Fig. 2 is not in the text we hold):
    M2  NMOS in triode: d=in g=vc s=sg b=vss          I2 = k2 [(V_C - V_TN2) v - v^2/2]            (paper eq. 2)
    M3  NMOS diode:     d=g=in s=vss b=vss            I3 = k3/2 v^2 for v > 0 (V_GS3 - V_TN = v)  (eq. 4)
    M1  PMOS:           d=y g=in s=vdd b=vdd          I1 = k1/2 v^2 for v < 0 (V_SG1 - |V_TP| = -v)
    M5  NMOS diode:     d=g=y s=vss b=vss             takes I1
    M4  NMOS mirror:    d=in g=y s=vss b=vss          I4 = I1 (eq. 7)
with v = V(in) - V(sg), vdd - sg = |V_TP| and sg - vss = V_TN (the paper's supplies -V_TP and -V_TN about its
ground, which is our signal ground sg). I_in = I2 + I3 + I4 and, with k3 = k1 = k2, the square terms cancel:
R_eq = 1 / (k2 (V_C - V_TN2))                                                                             (eq. 8)

Hand analysis on this kit (numbers: kits/sg13g2_devices.json, typ 27 C unless a corner is named):
  G1  supplies: sg - vss = V_TN,sat(L_n), vdd - sg = |V_TP,sat(L_p)|. M3, M4, M5 and M1 then sit at their
      extrapolated saturation thresholds at v = 0. In this block's frame vss = 0 (the substrate), so
      sg = V_TN,sat and vdd = V_TN,sat + |V_TP,sat| (about 0.61 V and 1.24 V).
  G2  M2's body: on vss, the substrate (the paper ties it to its V_SS = -0.75 V, below -V_TN; our lowest
      potential is -V_TN itself). V_SB2 = sg - vss = V_TN, so V_TN2 = V_T(V_SB = V_TN) (body effect, about
      +0.18 V) and n2 = 1 + gamma / (2 sqrt(2 phi_F + V_SB)).
  G3  eq. 8 with the kit's triode k': R_eq = 1 / (beta2 (V_C - sg - V_TN2)), beta2 = k'_lin W2/L2.
  G4  the square-term cancellation on the body-referenced triode law (I2 = beta2 [V_ov v - n2/2 v^2]):
      k'_sat W3/L3 = n2 k'_lin W2/L2 (the paper's k_N3 = k_N2 with the kit's triode / saturation k').
  G5  the matching condition: k'_sat,p W1/L1 = k'_sat,n W3/L3 (M4 = M5, a 1:1 mirror).
  G6  tuning ratio over a fixed V_C range [V_C,min, V_C,max]: (V_C,max - sg - V_TN2)/(V_C,min - sg - V_TN2),
      smallest where V_TN2 is lowest (ff, 125 C); V_C,max = 3.3 V (the hv gate rating). V_C,min is placed so
      that the ratio holds at that V_TN2 with the margin RATIO_MARGIN.
  G7  pair mismatch at v = 0 (M2 carries R_eq): sigma(dR/R)_pair = sqrt(2) sqrt(A_beta^2 + (A_VT/V_ov2)^2) /
      sqrt(W2 L2), at the smallest V_ov2 (ss, -40 C): W2 L2 from the target, then L2 from W2/L2 (G3).
  G8  quiescent current at v = 0: M3, M1 (and M5, M4) at V_GS = V_T sit in moderate inversion; EKV:
      I_q = 2 n beta U_T^2 ln^2(1 + e^0) = 2 n beta U_T^2 (ln 2)^2 per device (not zero, as the square law says).
  G9  C_p at the terminal: M3's gate-drain (2/3 W3 L3 C_ox at most), M1's gate (W1 L1 C_ox / 2 at threshold),
      half of M2's channel, M4's drain; the pole f_C = 1 / (2 pi R_max C_p).
  G10 signal range: M4 stays saturated for |v| <= V_TN/2 (v < 0), M1 for |v| <= |V_TP|/2, M2 in triode
      for |v| < V_ov2.
Then ngspice on the kit's models at typ, 27 C: the finger width that puts R_eq at V_C,min on R_MAX, and the
M3 finger count (the k3/k2 ratio of G4 in whole fingers) of the least quasi-static THD at 100 mV.

Round 2 (issue 18; the support circuitry's own analysis, G11-G17, is in rails.py, the cell signed off since):
  G1'  the supplies become rails made in the block from replicas: sg - vn = V_GS,NF(I_N), vp - sg = V_SG,PF(I_P);
       M3 and M1 then sit at their replicas' current densities (near J* ~ 2 n k' U_T^2, which goes as T^0.5),
       whatever the corner and temperature.
  G6'  the control, weighed two ways before measuring (over the 15 conditions V_T0 spans ~0.45-0.8 V):
       isolbox, M2's body on its source: V_ov2 = V_C - sg - V_T0; with sg >= 1.1 V (vn > vss at ss/-40 C) and
       g2 <= 3.2 V, ratio = (V_C,max - sg - V_T0,min) / (V_C,min - sg - V_T0,max) ~ 3.0 < 3.5 for 0.2 V of
       overdrive at the highest V_T0: fails by construction.
       level shift on a replica MR of M2: g2 = V_C + V_GS,MR(I_R), so
       V_ov2 = (V_C - sg) + [V_T(V_SB = V_C) - V_T(V_SB = sg)] + (V_GS,MR - V_T,MR): V_T0's movement cancels; the
       ratio is that of V_C - sg (x the body-effect slope), less mobility reduction. Chosen (rails.py).
  The core's devices in trio_gvcpr2/3: M2, M3, M4 as sized here (M4 in 4 fingers), M5 and M1 at 1/4 (K = 4) with
  M1 at L = 1 um and its width re-balanced for the body effect of its source on vp (G5 measured, rails.py).
"""
from __future__ import annotations

import argparse
import json
import math
from pathlib import Path

import numpy as np

from ... import spice
from ...files import write_atomic
from ...kits import get_kit

HERE = Path(__file__).resolve().parent
CELL = "trio_gvcpr"
PAIR = f"{CELL}_pair"
PINS = ["in", "vc", "sg", "vdd", "vss"]
U_T = 0.025852                  # kT/q at 300 K [V]

# Request: the paper's figures (Table I: 500 ohm .. 1.75 kohm, 3.5:1), the project's pair-matching target
R_MAX = 1750.0                  # R_eq at V_C,min, typ 27 C
RATIO = 3.5
RATIO_MARGIN = 0.10             # G6: the fixed range holds RATIO x (1 + margin) in the square law at the lowest V_TN2
VC_MAX = 3.3                    # hv gate rating (kit.vdd_nominal)
PAIR_SIGMA = 0.5                # % (docs/spec-gvcpr.md row 7)
PAIR_MARGIN = 0.15
L_P = 1.0                       # M1's L [um]: its mismatch moves only the v < 0 correction and the offset
N2, N3, N45 = 2, 4, 2           # fingers: M2, M3 (G4 in whole fingers, searched), M4 = M5
VPK = 0.1                       # THD signal [V peak]
SUPPLY_STEPS = (-0.05, -0.025, 0.0, 0.025, 0.05)   # both supplies about the thresholds [V]


def dev(kit, pol: str, corner: str = "typ", temp: str = "27", l_um: float = 1.0) -> dict:
    """Characterized square-law figures of the device at L [um], linear between the characterized lengths."""
    table = kit.characterized()["devices"][pol][corner][temp]
    ls = sorted((float(k[:-1]), k) for k in table if k.endswith("u"))
    lo = max((x for x in ls if x[0] <= l_um), default=ls[0])
    hi = min((x for x in ls if x[0] >= l_um), default=ls[-1])
    a, b = table[lo[1]], table[hi[1]]
    f = 0.0 if hi[0] == lo[0] else (l_um - lo[0]) / (hi[0] - lo[0])
    out = {k: a[k] + f * (b[k] - a[k]) for k in a if isinstance(a[k], float)}
    out["vt_vs_vsb"] = {v: a["vt_vs_vsb"][v] + f * (b["vt_vs_vsb"][v] - a["vt_vs_vsb"][v]) for v in a["vt_vs_vsb"]}
    return out


def vt_at(d: dict, vsb: float) -> float:
    pts = sorted((float(k), v) for k, v in d["vt_vs_vsb"].items())
    return float(np.interp(vsb, [p[0] for p in pts], [p[1] for p in pts]))


def supplies(kit, l_n: float, l_p: float) -> dict:
    """G1: sg - vss = V_TN,sat, vdd - sg = |V_TP,sat| at typ 27 C, on the 5 mV grid of a bench source."""
    vn = round(dev(kit, "n", l_um=l_n)["vt_sat"] / 0.005) * 0.005
    vp = round(dev(kit, "p", l_um=l_p)["vt_sat"] / 0.005) * 0.005
    return {"sg": round(vn, 3), "vdd": round(vn + vp, 3), "vss": 0.0, "v_tn": round(vn, 3), "v_tp": round(vp, 3)}


def vt2_conditions(kit, l_n: float, vsb: float) -> dict:
    """V_TN2 over the 15 conditions. The characterization holds the corners at 27 C and typ at -40/27/125 C;
    a corner at another temperature is estimated as the corner's shift plus the temperature's shift at typ."""
    typ27 = vt_at(dev(kit, "n", "typ", "27", l_n), vsb)
    out = {}
    for c in kit.corners:
        for t in ("-40", "27", "125"):
            out[f"{c}/{t}"] = (vt_at(dev(kit, "n", c, "27", l_n), vsb) + vt_at(dev(kit, "n", "typ", t, l_n), vsb)
                               - typ27)
    return out


def pelgrom(kit, pol: str = "n") -> tuple[float, float]:
    """(A_VT [V um], A_beta [um]) as measured by the characterization's Monte Carlo of the kit's mismatch section."""
    mc = kit.characterized()["devices"][pol]["pelgrom"]["monte_carlo"]
    return mc["avt"] * 1e6, mc["abeta"] * 1e6


def hand(kit, l_n: float = 2.0) -> dict:
    """G1-G10 on the characterized figures; returns every number the sizing and the spec use."""
    s = supplies(kit, l_n, L_P)
    n = dev(kit, "n", l_um=l_n)
    p = dev(kit, "p", l_um=L_P)
    vsb = s["sg"] - s["vss"]
    vt2 = vt_at(n, vsb)                                                    # G2
    n2 = 1 + n["gamma"] / (2 * math.sqrt(n["phi2"] + vsb))
    vt2_all = vt2_conditions(kit, l_n, vsb)
    vt2_lo, vt2_hi = min(vt2_all.values()), max(vt2_all.values())
    # G6: V_C,min so that (V_C,max - sg - V_T2,lo) / (V_C,min - sg - V_T2,lo) = RATIO (1 + margin)
    ov_max_lo = VC_MAX - s["sg"] - vt2_lo
    vc_min = s["sg"] + vt2_lo + ov_max_lo / (RATIO * (1 + RATIO_MARGIN))
    vc_min = round(vc_min / 0.01) * 0.01
    ov_min = vc_min - s["sg"] - vt2                                         # typ
    ov_min_worst = vc_min - s["sg"] - vt2_hi
    beta2 = 1 / (R_MAX * ov_min)                                             # G3
    wl2 = beta2 / n["kp_lin"]
    # G7: W2 L2 from the pair target (A_VT, A_beta of the kit's mismatch section, [V um], [um])
    avt, abeta = pelgrom(kit)
    sig_unit = math.sqrt(2) * math.sqrt(abeta ** 2 + (avt / ov_min_worst) ** 2)      # x 1/sqrt(W L [um^2])
    area2 = (100 * sig_unit / (PAIR_SIGMA / (1 + PAIR_MARGIN))) ** 2
    l2_need = math.sqrt(area2 / wl2)
    wl3 = n2 * n["kp_lin"] / n["kp_sat"] * wl2                               # G4
    wl1 = n["kp_sat"] / p["kp_sat"] * wl3                                    # G5
    beta3 = n["kp_sat"] * wl3
    iq_dev = 2 * 1.3 * beta3 * U_T ** 2 * math.log(2) ** 2                   # G8, n ~ 1.3
    p_q = iq_dev * (s["sg"] - s["vss"]) * 2 + iq_dev * (s["vdd"] - s["vss"])  # M3 + M4 from sg, M1 -> M5 from vdd
    cox = kit.cox_hv * 1e-12                                                 # F/um^2
    c_p = cox * (2 / 3 * wl3 * l_n ** 2 + 0.5 * wl1 * L_P ** 2 + 0.5 * wl2 * l_n ** 2) + 30e-15   # G9 (+30 fF wiring)
    return {"supplies": s, "l_n": l_n, "l_p": L_P, "v_t2": vt2, "n2": n2, "v_t2_range": [vt2_lo, vt2_hi],
            "vc_min": vc_min, "vc_max": VC_MAX, "v_ov2_min": ov_min, "v_ov2_min_worst": ov_min_worst,
            "ratio_square_law_typ": (VC_MAX - s["sg"] - vt2) / ov_min,
            "ratio_square_law_worst": ov_max_lo / (vc_min - s["sg"] - vt2_lo),
            "beta2": beta2, "wl2": wl2, "wl3": wl3, "wl1": wl1, "pair_sigma_unit": sig_unit,
            "area2_for_pair": area2, "l2_for_pair": l2_need, "kp": {"n_lin": n["kp_lin"], "n_sat": n["kp_sat"],
                                                                    "p_sat": p["kp_sat"]},
            "iq_per_device": iq_dev, "power_q": p_q, "c_p": c_p, "pole": 1 / (2 * math.pi * R_MAX * c_p),
            "swing": {"m4_sat": s["v_tn"] / 2, "m1_sat": s["v_tp"] / 2, "m2_triode": ov_min}}


# ------------------------------------------------------------------------------------------------ netlist
def netlist(sz: dict) -> str:
    """The schematic: the cell and a pair of cells (the pair Monte Carlo), kit PSP subckts as X instances."""
    d = sz["devices"]
    s = sz["supplies"]

    def x(name, nets, key):
        e = d[key]
        return (f"X{name} {nets} {e['model']} w={e['w']:.4g}u l={e['l']:.4g}u ng={e['ng']} m=1")
    lines = [f"* {CELL}: five-transistor grounded voltage-controlled positive resistor (seed 001, Fig. 2, eqs. 2-8)",
             "* generated by trio_ohm.blocks.gvcpr.size from the hand analysis on the characterized hv devices",
             f"* supplies (bench sources, not in the block): vss = 0 (substrate, the paper's -V_TN about sg),",
             f"*   sg = {s['sg']} V (signal ground: M2's source), vdd = {s['vdd']} V (sg + |V_TP|)",
             f"* R_eq = 1/(k2 (V_C - V_TN2)) (eq. 8), V_C = {sz['vc']['min']} .. {sz['vc']['max']} V",
             f"* Pins: {' '.join(PINS)}",
             f".subckt {CELL} {' '.join(PINS)}",
             x("M2", "in vc sg vss", "m2"),
             x("M3", "in in vss vss", "m3"),
             x("M1", "y in vdd vdd", "m1"),
             x("M5", "y y vss vss", "m5"),
             x("M4", "in y vss vss", "m4")]
    for k, u in enumerate(sz["dummies"]):
        lines.append(f"XD{k} {u['net']} {u['net']} {u['net']} {u['net']} {d[u['key']]['model']} "
                     f"w={d[u['key']]['wf']:.4g}u l={d[u['key']]['l']:.4g}u ng=1 m=1")
    lines += [f".ends {CELL}", "",
              f"* two cells sharing vc, sg and the supplies (the pair Monte Carlo of the VCR benches)",
              f".subckt {PAIR} ina inb vc sg vdd vss",
              f"XA ina vc sg vdd vss {CELL}",
              f"XB inb vc sg vdd vss {CELL}",
              f".ends {PAIR}", ""]
    return "\n".join(lines)


def devices(kit, wf_n: float, l_n: float, wf_p: float, n1: int, n3: int = N3) -> dict:
    def e(model, wf, l, ng):
        return {"model": model, "wf": round(wf, 3), "w": round(wf * ng, 3), "l": l, "ng": ng}
    nm, pm = kit.nmos.model, kit.pmos.model
    return {"m2": e(nm, wf_n, l_n, N2), "m3": e(nm, wf_n, l_n, n3), "m4": e(nm, wf_n, l_n, N45),
            "m5": e(nm, wf_n, l_n, N45), "m1": e(pm, wf_p, L_P, n1)}


# ------------------------------------------------------------------------------------------------ ngspice
def _dc_deck(kit, net: str, sz: dict, vcs, corner="typ", temp=27.0) -> str:
    s = sz["supplies"]
    body = [f"* gvcpr sizing check: DC I-V at {corner} {temp} C", kit.lib_line(corner), f".include {net}",
            f".temp {temp}", ".options num_threads=1",
            "Vss vss 0 0", f"Vsg sg 0 {s['sg']}", f"Vdd vdd 0 {s['vdd']}", f"Vvc vc 0 {vcs[0]}",
            f"Vin in 0 {s['sg']}", f"X1 in vc sg vdd vss {CELL}", ".control"]
    for k, vc in enumerate(vcs):
        body += [f"alter Vvc dc={vc}", f"dc Vin {s['sg'] - 0.25:.4f} {s['sg'] + 0.25:.4f} 0.002",
                 "let i = -i(Vin)", f"let vv = v(in) - {s['sg']}",
                 f"echo RESULT v_{k} $&vv", f"echo RESULT i_{k} $&i"]
    body += ["echo RESULT done 1", ".endc", ".end"]
    return "\n".join(body) + "\n"


def quasi_static(v, i, vpk=VPK) -> tuple[float, float]:
    """R_eq at the zero-current point and the THD [%] of the terminal voltage for a sinusoidal current of
    amplitude vpk / R_eq (the DC curve read as v(i): the drive of the benches, without the pole)."""
    v, i = np.asarray(v), np.asarray(i)
    j = int(np.argmin(abs(i)))
    p = np.polyfit(v[j - 3:j + 4], i[j - 3:j + 4], 2)
    r = 1 / p[1] if abs(p[0]) < 1e-30 else 1 / np.polyval(np.polyder(p), v[j] - i[j] / p[1])
    t = np.arange(256) / 256
    vv = np.interp(vpk / r * np.sin(2 * np.pi * t), i, v)
    x = np.fft.rfft(vv)
    return float(r), float(100 * math.sqrt(sum(abs(x[m]) ** 2 for m in range(2, 11))) / abs(x[1]))


def measure(kit, sz: dict, work: Path, corner="typ", temp=27.0) -> list[tuple[float, float]]:
    """(R_eq, THD %) at V_C,min and V_C,max."""
    work.mkdir(parents=True, exist_ok=True)
    spice.prepare_dir(kit, work)
    (work / "cell.spice").write_text(netlist(sz))
    vcs = [sz["vc"]["min"], sz["vc"]["max"]]
    res = spice.simulate(kit, work, f"size_{corner}_{temp:g}.cir", _dc_deck(kit, "cell.spice", sz, vcs, corner, temp),
                         expect=("done",))
    return [quasi_static(res[f"v_{k}"], res[f"i_{k}"]) for k in range(len(vcs))]


def size(kit, work: Path, progress=print) -> dict:
    l_n = 2.0
    for _ in range(3):                                                      # G7: V_TN2 and V_ov2 move with L
        l_n = round(max(1.0, hand(kit, l_n)["l2_for_pair"]) * 20) / 20     # on a 50 nm step
    h = hand(kit, l_n)
    wf_n = h["wl2"] * l_n / N2
    k_np = h["kp"]["n_sat"] / h["kp"]["p_sat"]
    sz = {"cell": CELL, "pair_cell": PAIR, "pins": PINS, "supplies": h["supplies"],
          "vc": {"min": h["vc_min"], "max": h["vc_max"]}, "hand": h, "iterations": []}

    def put(wf, n3):
        w1 = k_np * n3 * wf / l_n * L_P                                     # G5 with M3 as drawn
        n1 = 2 * max(1, math.ceil(w1 / 2 / 9.0))                            # fingers of at most 9 um, even
        sz["devices"] = devices(kit, wf, l_n, round(w1 / n1, 2), n1, n3)
        sz["dummies"] = [{"key": "m3", "net": "vss"}, {"key": "m3", "net": "vss"},
                         {"key": "m1", "net": "vdd"}, {"key": "m1", "net": "vdd"}]
    # 1. finger width: R_eq(V_C,min) = R_MAX at typ 27 C (R ~ 1/W: rescale until within 1 %)
    n3 = N3
    put(wf_n, n3)
    for it in range(3):
        (r_hi, thd_hi), (r_lo, thd_lo) = measure(kit, sz, work / f"it{it}")
        sz["iterations"].append({"wf_n": sz["devices"]["m2"]["wf"], "n3": n3, "r_max": r_hi, "r_min": r_lo,
                                 "thd_rmax": thd_hi, "thd_rmin": thd_lo})
        progress(f"gvcpr size: W_f {sz['devices']['m2']['wf']} um, M3 {n3} fingers: R {r_lo:.0f}..{r_hi:.0f} ohm, "
                 f"THD {thd_hi:.2f} / {thd_lo:.2f} %")
        if abs(r_hi / R_MAX - 1) < 0.01:
            break
        put(round(sz["devices"]["m2"]["wf"] * r_hi / R_MAX, 2), n3)
    # 2. M3 (and M1 with it, G5) in whole fingers: the count of least worst THD at typ 27 C
    best = None
    for cand in (n3 - 1, n3, n3 + 1):
        put(sz["devices"]["m2"]["wf"], cand)
        (r_hi, thd_hi), (r_lo, thd_lo) = measure(kit, sz, work / f"n3_{cand}")
        sz["iterations"].append({"wf_n": sz["devices"]["m2"]["wf"], "n3": cand, "r_max": r_hi, "r_min": r_lo,
                                 "thd_rmax": thd_hi, "thd_rmin": thd_lo})
        progress(f"gvcpr size: M3 {cand} fingers: THD {thd_hi:.2f} / {thd_lo:.2f} %")
        if cand % 2 == 0 and (best is None or max(thd_hi, thd_lo) < best[0]):   # even: the common centroid with M2
            best = (max(thd_hi, thd_lo), cand, r_hi, r_lo)
    put(sz["devices"]["m2"]["wf"], best[1])
    sz["typ"] = {"r_max": best[2], "r_min": best[3], "ratio": best[2] / best[3], "thd_worst": best[0]}
    # 3. how narrow the supplies' window is: both supplies moved by d about the thresholds (typ 27 C); a V_T shift
    #    of the devices against fixed supplies is the same move with the opposite sign (corners, temperature)
    sz["supply_window"] = []
    base = dict(sz["supplies"])
    for dv in SUPPLY_STEPS:
        sz["supplies"] = {**base, "sg": round(base["sg"] + dv, 4), "vdd": round(base["vdd"] + 2 * dv, 4)}
        (r_hi, thd_hi), (r_lo, thd_lo) = measure(kit, sz, work / f"supply_{dv:+.3f}")
        sz["supply_window"].append({"d": dv, "r_max": r_hi, "r_min": r_lo, "thd_rmax": thd_hi, "thd_rmin": thd_lo})
        progress(f"gvcpr size: supplies {dv * 1e3:+.0f} mV about V_T: R_max {r_hi:.0f} ohm, THD {thd_hi:.2f} / {thd_lo:.2f} %")
    sz["supplies"] = base
    sz["gate_area_um2"] = round(sum(e["w"] * e["l"] for e in sz["devices"].values()), 2)
    return sz


def markdown(sz: dict) -> str:
    h, d, s = sz["hand"], sz["devices"], sz["supplies"]
    rows = "\n".join(f"| {k.upper()} | {e['model']} | {e['w']:g} | {e['l']:g} | {e['ng']} | {e['wf']:g} |"
                     for k, e in d.items())
    win = "\n".join(f"| {w['d'] * 1e3:+.0f} | {w['r_max']:.0f} | {w['r_min']:.0f} | {w['thd_rmax']:.2f} | {w['thd_rmin']:.2f} |"
                    for w in sz.get("supply_window", []))
    its = "\n".join(f"| {i['wf_n']:g} | {i['n3']} | {i['r_max']:.0f} | {i['r_min']:.0f} | {i['thd_rmax']:.2f} | "
                    f"{i['thd_rmin']:.2f} |" for i in sz["iterations"])
    return f"""# {CELL} sizing (trio_ohm.blocks.gvcpr.size)

Hand analysis (G1-G10 in size.py) on kits/sg13g2_devices.json, typ 27 C, then ngspice at typ 27 C.

## Supplies (G1, G2): bench sources, not part of the block
| node | V | from |
|---|---|---|
| vss | 0 | substrate; the paper's -V_TN about its ground |
| sg | {s['sg']} | signal ground = V_TN,sat of the NMOS at L = {h['l_n']} um (typ 27 C) |
| vdd | {s['vdd']} | sg + |V_TP,sat| = sg + {s['v_tp']} (PMOS at L = {h['l_p']} um) |
| V_C | {sz['vc']['min']} .. {sz['vc']['max']} | G6: V_C,max the hv gate rating; V_C,min for {RATIO}:1 (+{RATIO_MARGIN:.0%}) at the lowest V_TN2 |

M2's threshold with its body on vss (V_SB = {h['supplies']['sg']} V): V_TN2 = {h['v_t2']:.3f} V at typ 27 C,
{h['v_t2_range'][0]:.3f} .. {h['v_t2_range'][1]:.3f} V over the 15 conditions; n2 = {h['n2']:.3f}.

## Hand figures
| figure | value |
|---|---|
| V_ov2 at V_C,min (typ / worst) | {h['v_ov2_min']:.3f} / {h['v_ov2_min_worst']:.3f} V |
| tuning ratio, square law (typ / lowest V_TN2) | {h['ratio_square_law_typ']:.2f} / {h['ratio_square_law_worst']:.2f} |
| beta2 for R_max = {R_MAX:g} ohm (G3) | {h['beta2'] * 1e3:.3f} mA/V^2 (W2/L2 = {h['wl2']:.2f}) |
| W3/L3 (G4: n2 k'_lin / k'_sat) | {h['wl3']:.2f} |
| W1/L1 (G5: k'_sat,n / k'_sat,p) | {h['wl1']:.2f} |
| W2 L2 for pair sigma <= {PAIR_SIGMA} % / (1 + {PAIR_MARGIN}) (G7) | {h['area2_for_pair']:.1f} um^2 -> L2 >= {h['l2_for_pair']:.2f} um |
| quiescent current per device at V_GS = V_T (G8) | {h['iq_per_device'] * 1e6:.2f} uA |
| quiescent power (G8) | {h['power_q'] * 1e6:.2f} uW |
| C_p (G9) / pole at R_max | {h['c_p'] * 1e15:.0f} fF / {h['pole'] / 1e6:.0f} MHz |
| signal range (G10): M4 sat / M1 sat / M2 triode | {h['swing']['m4_sat']:.3f} / {h['swing']['m1_sat']:.3f} / {h['swing']['m2_triode']:.3f} V |

## Devices (um)
| device | model | W | L | fingers | finger W |
|---|---|---|---|---|---|
{rows}

Dummies: {len(sz['dummies'])} ({', '.join(u['key'] + ' on ' + u['net'] for u in sz['dummies'])}). Gate area of the five devices:
{sz['gate_area_um2']} um^2.

## ngspice at typ 27 C (quasi-static THD: 100 mV / R_eq peak current, from the DC curve)
| finger W | M3 fingers | R(V_C,min) | R(V_C,max) | THD at R_max % | THD at R_min % |
|---|---|---|---|---|---|
{its}

Chosen: R {sz['typ']['r_min']:.0f} .. {sz['typ']['r_max']:.0f} ohm ({sz['typ']['ratio']:.2f}:1), worst THD {sz['typ']['thd_worst']:.2f} %.

## The supplies' window (typ 27 C): sg - vss and vdd - sg both moved by d about the thresholds
A device threshold that moves by -d against fixed supplies (corner, temperature: about -1.3 mV/K) is the same move.

| d [mV] | R(V_C,min) | R(V_C,max) | THD at R_max % | THD at R_min % |
|---|---|---|---|---|
{win}
"""


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-o", "--out", default=str(HERE))
    ap.add_argument("--work", default="build/gvcpr/size")
    a = ap.parse_args(argv)
    kit = get_kit("sg13g2")
    sz = size(kit, Path(a.work).resolve())
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    write_atomic(out / "sizing.json", json.dumps(sz, indent=1) + "\n")
    write_atomic(out / "sizing.md", markdown(sz))
    write_atomic(out / f"{CELL}.spice", netlist(sz))
    print(f"gvcpr size: wrote {out}/sizing.json, sizing.md, {CELL}.spice")


if __name__ == "__main__":
    main()
