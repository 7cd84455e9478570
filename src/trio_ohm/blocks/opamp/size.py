#!/usr/bin/env python3
"""Sizing of the trio-ohm INA op-amp: two-stage Miller, complementary folded-cascode first stage,
PMOS common-source second stage, on sg13_hv_nmos / sg13_hv_pmos (IHP SG13G2, 3.3 V).

    .venv/bin/python src/trio_ohm/blocks/opamp/size.py            # hand analysis + ngspice refinement (~1 min on 8 cores)
    .venv/bin/python src/trio_ohm/blocks/opamp/size.py --hand     # hand analysis only (no ngspice), prints the numbers

Writes src/trio_ohm/blocks/opamp/opamp.spice (subckt `opamp inp inn out vdd vss`) and src/trio_ohm/blocks/opamp/sizing.json.

Hand analysis (square law / EKV on the characterized figures of src/trio_ohm/kits/sg13g2_devices.json,
typical corner, 27 C unless a step says otherwise; UT = kT/q, n = slope factor, k' = kp_sat = mu*Cox):

  EKV interpolation    IC = I_D / (2 n k' UT^2 W/L),   gm/I_D = 2 / (n UT (1 + sqrt(1 + 4 IC)))
  square law           I_D = k'/2 W/L V_ov^2,  gm = 2 I_D / V_ov,  g_ds = lambda(L) I_D
  Pelgrom              sigma(dV_T) = A_VT / sqrt(W L)   (per device; a pair difference is sqrt(2) x)

The numbered steps in `hand()` carry their own equations; docs/spec-opamp.md repeats them with the numbers.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[3]
sys.path.insert(0, str(HERE))
import ngs  # noqa: E402
from trio_ohm.blocks.opamp.variants import get as get_variant  # noqa: E402

KIT_JSON = REPO / "src/trio_ohm/kits/sg13g2_devices.json"
GRID = 5e-9
L_MAX = 10e-6          # model validity of the hv devices (kits/sg13g2.py: l_max); longer = series stack
K_B, Q = 1.380649e-23, 1.602176634e-19
N_SLOPE = 1.3          # EKV slope factor assumed for the hv devices (moderate inversion)
C_MIM = 1.5e-15        # F/um^2, cap_cmim area density (cornerCAP.lib cap_typ)
N_CC = 1               # MIM devices of C_c (hand() step 4: more than one when C_c exceeds the kit's MIM.g)
CONDITIONS = [(c, t) for c in ("tt", "ff", "ss", "fs", "sf") for t in (-40, 27, 125)]

# spec (docs/spec-opamp.md) and the design targets = limit with >= 10 % margin where the design allows
SPEC = dict(vdd=3.3, cl=5e-12, ugb=3e6, pm=60.0, vos3s=1.5e-3, en_white=25e-9, en_1k=100e-9,
            sr=2e6, idd=150e-6, rl=100e3)
MARGIN = 1.10

# The variants' design choices (variants.py). "opamp" is the committed sizing (every number below reproduces its
# opamp.spice byte for byte); "opamp-ln" is the low-noise variant of docs/spec-opamp-ln.md (section 3 there: why
# these numbers). units: tail (each pair's tail), top (each top source), i2 (output stage) in I_ref; gmid1 of the
# input pairs; vov = (V_ov of the PMOS current sources, of the NMOS units, of the bottom mirror); pair_wmax: the
# input pairs' finger width cap; tail_ng: the tails' fingers (default: one per unit); cc_post_layout: C_c over the
# f_u target's (default CC_POST_LAYOUT; opamp-ln 1.1 x that: its first extracted view kept 63.4 deg, the wide P
# pair's drains load the folding nodes; docs/spec-opamp-ln.md 2.4); flicker_wl: floors of the gate area W L per device [m^2] set by the 1/f rows
# (docs/spec-opamp-ln.md 3.3), beside the offset areas of step 7; iso_drawn: the isolbox as layout.py draws it.
PARAMS = {
    "opamp": dict(units=dict(tail=8, top=10, i2=18), gmid1=11.0, vov=(0.36, 0.20, 0.55), pair_wmax=10e-6,
                  flicker_wl={}, iso_drawn=(152.44, 18.685)),
    "opamp-ln": dict(units=dict(tail=13, top=14, i2=16), gmid1=18.0, vov=(0.36, 0.20, 0.60), pair_wmax=20e-6,
                     tail_ng=7, cc_post_layout=1.21, flicker_wl=dict(n1=840e-12, p1=693e-12, top=370e-12, bot=383e-12),
                     iso_drawn=(110.36, 29.27)),
}
P = PARAMS["opamp"]
VAR = get_variant("opamp")


def use(name: str) -> None:
    """Size the variant `name` from here on (PARAMS; its files: variants.py)."""
    global P, VAR, ISO_DRAWN, WORK
    P, VAR = PARAMS[name], get_variant(name)
    ISO_DRAWN = P["iso_drawn"]
    WORK = HERE / ("work" if name == "opamp" else f"work-{name}")


def grid(x):
    """Round a length to the 5 nm drawing grid."""
    return round(x / GRID) * GRID


def um(x):
    return f"{x * 1e6:.3f}".rstrip("0").rstrip(".") + "u"


# ----------------------------------------------------------------------------------------------
# kit figures
# ----------------------------------------------------------------------------------------------
class Kit:
    """Characterized square-law figures (V_T0, k' saturated, lambda(L), Pelgrom) per device/corner/T."""

    def __init__(self, path=KIT_JSON):
        self.d = json.loads(Path(path).read_text())["devices"]

    def fig(self, pol, key, L=2e-6, corner="typ", temp=27):
        """Figure `key` of device `pol` ('n'/'p') at length L, log-log interpolated between the
        characterized lengths (lambda ~ 1/L; k', V_T vary slowly)."""
        tab = self.d[pol][corner][str(temp)]
        pts = sorted((float(k[:-1]) * 1e-6, v[key]) for k, v in tab.items())
        if L <= pts[0][0]:
            return pts[0][1] if key != "lambda" else pts[0][1] * pts[0][0] / L
        if L >= pts[-1][0]:
            return pts[-1][1] if key != "lambda" else pts[-1][1] * pts[-1][0] / L
        for (l0, v0), (l1, v1) in zip(pts, pts[1:]):
            if l0 <= L <= l1:
                if key == "lambda":
                    a = math.log(L / l0) / math.log(l1 / l0)
                    return math.exp(math.log(v0) + a * (math.log(v1) - math.log(v0)))
                return v0 + (v1 - v0) * (L - l0) / (l1 - l0)

    def avt(self, pol):
        return self.d[pol]["pelgrom"]["kit"]["avt"]          # V*m (kit value, >= the MC-checked one)


def ut(temp=27):
    return K_B * (temp + 273.15) / Q


def gm_over_id(ic, temp=27):
    return 2.0 / (N_SLOPE * ut(temp) * (1 + math.sqrt(1 + 4 * ic)))


def ic_for_gmid(gmid, temp=27):
    """Invert gm/I_D = 2/(n UT (1+sqrt(1+4 IC)))."""
    s = 2.0 / (N_SLOPE * ut(temp) * gmid) - 1.0
    return (s * s - 1.0) / 4.0


def wl_for_ic(i_d, ic, kp, temp=27):
    return i_d / (ic * 2 * N_SLOPE * kp * ut(temp) ** 2)


# ----------------------------------------------------------------------------------------------
# hand analysis
# ----------------------------------------------------------------------------------------------
def hand(kit: Kit, verbose=True):
    """Hand sizing. Returns (devices, numbers).

    1  Current budget. The bias is a beta multiplier (gm ~ 1/R, current rises ~ T^1.2 as mu falls), so
       the 27 C budget is I_DD(125 C) / 1.3: I_DD,27 <= 150 uA / (1.10 x 1.3) = 105 uA.
       Branches (units of I_ref = 2 uA): core 2, cascode-bias 2 x 1/2, tails 8 + 8 (the NMOS tail draws
       from the top sources), top sources 10 + 10, output stage I_2 = 18 units = 36 uA:
       I_DD = I_ref (2 + 1 + 8 + 20 + 18) + I_startup (0.7 uA) ~ 99 uA.
       Slew: with one pair fully steered, o1 is pulled down by I_top + I_tail,P but pulled up only by
       I_top (the bottom mirror starves), so SR- = I_top/C_c = 2 pi f_u I_top/G_m; SR >= 2 V/us x 1.1 at
       -40 C (bias current x0.85) needs I_top/G_m >= 0.1 V -> I_top = 1.25 I_tail.
    2  Input pairs. I_D1 = I_tail/2 = 8 uA, gm/I_D = 11 (moderate inversion: high gm for noise, still
       compact): IC from gm/I_D, W/L = I_D / (2 n k' UT^2 IC).  G_m = gm_N1 + gm_P1 at mid-rail
       (both pairs on); at either end of the common-mode range one pair is off and G_m halves.
    3  Noise (white, input-referred, folded cascode):  e_n^2 = 16kT/(3 G_m) (1 + (gm_top + gm_bot)/G_m),
       checked at 125 C against 25 nV/rtHz / 1.1.
    4  Compensation. f_u = G_m / (2 pi C_c); target f_u,nom = 3 MHz x 1.1 x 1.4 = 4.6 MHz (x1.4: corner and
       resistor spread of G_m, mirror pole-zero doublet, and the slew rate I_top/C_c of step 1, which
       wants C_c small) -> C_c = G_m/(2 pi f_u). The MIM is square: side = sqrt(C_c/C_a).
       Post-layout, C_c is 10 % larger (f_u target / CC_POST_LAYOUT = 4.2 MHz): on the extracted view the
       follower kept only 58.8 deg in the rppd/MIM corners (res_bcs, cap_bcs at ss/125 C) with 6.06 pF;
       6.67 pF with R_z retuned gives >= 60.9 deg there and 68 deg over the 15 conditions (NOTES.md).
    5  Second stage. Non-dominant pole p2 = gm6 / (C_L + C_o1 (1 + C_L/C_c)) ~ gm6 / C_L,eff; with the
       zero moved off, 60 deg + margin needs p2 >= 2.2 f_u -> gm6 >= 2.2 * 2 pi f_u * 1.1 C_L (314 uS).
       Headroom caps gm6 first: o1 = V_DD - V_SG6 must stay below V_DD - V_SD,top - V_SD,casc at 125 C,
       where |V_TP| of M6 has fallen by ~0.13 V, so M6 runs at gm/I_D ~ 8 (V_SG6 ~ 0.95 V at 27 C;
       ngspice sets W6 for >= 0.12 V of saturation margin on the output-side PMOS cascode at 125 C).
       I_2 = 36 uA: gm6 ~ 290 uS < 350 uS, so p2 is cancelled by the zero of step 6 instead of being
       pushed out. I_2 also sinks the 13.5 uA that 100 kOhm to mid-rail pushes in at 0.3 V; the class-A
       sink limits the falling slew to I_2/(C_L + C_c) ~ 3.2 V/us, as close to the limit as I_top/C_c.
    6  Nulling resistor: a PMOS in triode (gate at vss, source at o1 = V_DD - V_SG6), same device type
       as M6 so that R_z gm6 tracks over corners: R_z = (1 + C_L/C_c)/gm6 puts the zero on p2;
       W/L = 1/(k'_p R_z (V_SG,z - |V_TP|)). ngspice refines W (R_z up in 8 % steps) until the worst
       phase margin over the 15 conditions is >= 69 deg.
    7  Offset. sigma(V_os)^2 = sum_i 2 (gm_i/G_m)^2 A_VT,i^2/(W L)_i over the four matched pairs
       (N pair, P pair, top PMOS sources, bottom NMOS mirror). Budget: 3 sigma <= 1.5 mV / 1.1 with
       8 % kept for beta mismatch, cascodes and systematic offset -> 0.21 mV per pair
       -> (W L)_i = 2 (A_VT gm_i / (G_m 0.21 mV))^2.
    8  Current sources. PMOS family (gate pb) at V_ov = 0.30 V (headroom: V_DD - V_SD,top - V_SD,casc
       must stay above o1 = V_DD - V_SG6), NMOS family (gate nb) at V_ov ~ 0.2 V, L_n = 4 um so that
       lambda_n is small for CMRR (step 9); bottom mirror at V_ov = 0.55 V (its offset weight per area
       is independent of V_ov, sigma ~ A_VT sqrt(2 I k')/(G_m L), but its pole gm/C_gs rises with V_ov).
    9  CMRR with mismatch. In a complementary stage V_os = w V_os,N + (1-w) V_os,P, w = gm_N/G_m; the
       tails' g_ds move w with V_cm: dV_os/dV_cm = w(1-w)(lambda_N,tail + lambda_P,tail)(V_os,N - V_os,P).
   10  Gain. A1 = G_m R_o1, R_o1 = [gm_c r_c (r_bot || r_P)] || [gm_c r_c (r_top || r_N)];
       A2 = gm6 / (g_ds6 + g_ds7).
   11  Beta multiplier: I_ref = 2/(k' (W/L)_1 R^2) (1 - 1/sqrt(K))^2, K = 4 -> R (ngspice refines R).
   12  Cascode gate biases: v_cn = V_GS,casc + V_fb with V_fb = V_ov,bot + 0.2 V; v_cp = V_DD - V_SD,top
       - V_SG,casc with V_SD,top = V_ov,p + 0.15 V; diode-connected long devices at I_ref
       (ngspice refines their L to put the folding nodes at those targets).
    """
    T = 27
    out = {}
    kpn = kit.fig("n", "kp_sat", 4e-6)
    kpp = kit.fig("p", "kp_sat", 4e-6)
    vtn = kit.fig("n", "vt0", 4e-6)
    vtp = kit.fig("p", "vt0", 4e-6)
    An, Ap = kit.avt("n"), kit.avt("p")
    # 1
    iref = 2e-6
    U = P["units"]
    itail = U["tail"] * iref
    itop = U["top"] * iref
    i2 = U["i2"] * iref
    idd = iref * (2 + 1 + U["tail"] + 2 * U["top"] + U["i2"]) + 0.7e-6
    out.update(iref=iref, itail=itail, itop=itop, i2=i2, idd_hand=idd, idd_hand_125=idd * 1.3)
    # 2
    id1 = itail / 2
    gmid1 = P["gmid1"]
    ic1 = ic_for_gmid(gmid1)
    wl_n1 = wl_for_ic(id1, ic1, kit.fig("n", "kp_sat", 8e-6))
    wl_p1 = wl_for_ic(id1, ic1, kit.fig("p", "kp_sat", 3e-6))
    gm1 = gmid1 * id1
    Gm = 2 * gm1
    out.update(ic1=ic1, gm1=gm1, Gm=Gm, wl_ratio_n1=wl_n1, wl_ratio_p1=wl_p1)
    # 8 (needed by 3 and 7)
    vov_p, vov_n, vov_b = P["vov"]
    ibot = itop - id1 + id1          # cascode current (I_top - I_D1) + P-pair drain current I_D1
    gm_top = 2 * itop / vov_p
    gm_bot = 2 * ibot / vov_b
    # 3
    kt125 = K_B * (125 + 273.15)
    en_w = math.sqrt(16 * kt125 / (3 * Gm) * (1 + (gm_top + gm_bot) / Gm))
    en_w27 = math.sqrt(16 * K_B * 300.15 / (3 * Gm) * (1 + (gm_top + gm_bot) / Gm))
    out.update(gm_top=gm_top, gm_bot=gm_bot, en_white_hand_27=en_w27, en_white_hand_125=en_w)
    # 4
    fu = SPEC["ugb"] * MARGIN * 1.4 / P.get("cc_post_layout", CC_POST_LAYOUT)
    cc = Gm / (2 * math.pi * fu)
    global N_CC
    from trio_ohm.kits.sg13g2_layout import MIM_MAX_AREA_UM2
    N_CC = math.ceil(cc / C_MIM / MIM_MAX_AREA_UM2)     # MIM.g: one device at most this large; equal squares,
    cols = math.ceil(math.sqrt(N_CC))                     # a full grid (layout.py: one plate pair over all)
    N_CC = cols * math.ceil(N_CC / cols)
    side = grid(math.sqrt(cc / C_MIM / N_CC) * 1e-6)
    cc_drawn = N_CC * C_MIM * (side * 1e6) ** 2
    out.update(fu_target=fu, cc_hand=cc, mim_side=side, cc=cc_drawn, fu_hand=Gm / (2 * math.pi * cc_drawn))
    if N_CC > 1:
        out.update(mim_count=N_CC)
    # 5
    cl = SPEC["cl"]
    gm6_min = 2.2 * 2 * math.pi * fu * MARGIN * cl
    gmid6 = 8.0
    kpp1 = kit.fig("p", "kp_sat", 1e-6)
    wl6 = wl_for_ic(i2, ic_for_gmid(gmid6), kpp1)
    gm6 = gmid6 * i2
    vsg6 = vtp + 2 * i2 / gm6 * 0.5 + 0.05     # ~ V_T + a weak/moderate-inversion overdrive
    out.update(gm6_min=gm6_min, gm6=gm6, wl_ratio_m6=wl6, vsg6_hand=vsg6)
    # 6
    rz = (1 + cl / cc_drawn) / gm6
    vsg_z = SPEC["vdd"] - vsg6
    vtp_z = vtp + 0.25                             # body effect: source o1 ~0.8 V below the n-well at vdd
    wl_z = 1 / (kit.fig("p", "kp_sat", 1e-6) * rz * (vsg_z - vtp_z))
    out.update(rz_hand=rz, wl_ratio_rz=wl_z)
    # 7
    sig_each = SPEC["vos3s"] / MARGIN / 3 * 0.92 / 2         # four pairs in quadrature, 8 % kept for the rest
    w_n = w_p = 0.5
    WL_n1 = 2 * (An * w_n / sig_each) ** 2
    WL_p1 = 2 * (Ap * w_p / sig_each) ** 2
    WL_top = 2 * (Ap * gm_top / Gm / sig_each) ** 2
    WL_bot = 2 * (An * gm_bot / Gm / sig_each) ** 2
    floor = P["flicker_wl"]          # the 1/f rows' areas, where they ask for more than the offset
    WL_n1, WL_p1 = max(WL_n1, floor.get("n1", 0.0)), max(WL_p1, floor.get("p1", 0.0))
    WL_top, WL_bot = max(WL_top, floor.get("top", 0.0)), max(WL_bot, floor.get("bot", 0.0))
    out.update(sigma_per_pair=sig_each, WL_n1=WL_n1, WL_p1=WL_p1, WL_top=WL_top, WL_bot=WL_bot)
    # geometry from (W/L, W L):  L = sqrt(WL / (W/L)), W = sqrt(WL * W/L)
    def geo(WL, ratio):
        return math.sqrt(WL * ratio), math.sqrt(WL / ratio)
    Wn1, Ln1 = geo(WL_n1, wl_n1)
    Wp1, Lp1 = geo(WL_p1, wl_p1)
    wl_top = 2 * itop / (kpp * vov_p ** 2)
    Wtop, Ltop = geo(WL_top, wl_top)
    kpb = kit.fig("n", "kp_sat", 10e-6)
    wl_bot = 2 * ibot / (kpb * vov_b ** 2)
    Wbot, Lbot = geo(WL_bot, wl_bot)
    wl_un = 2 * iref / (kpn * vov_n ** 2)
    out.update(Wn1=Wn1, Ln1=Ln1, Wp1=Wp1, Lp1=Lp1, Wtop=Wtop, Ltop=Ltop, Wbot=Wbot, Lbot=Lbot,
               wl_unit_n=wl_un, wl_unit_p=2 * iref / (kpp * vov_p ** 2))
    # 9
    Ln_fam, Lp_fam = 4e-6, grid(max(Ltop, 4e-6))
    lam_nt = kit.fig("n", "lambda", 2 * Ln_fam)
    lam_pt = kit.fig("p", "lambda", Lp_fam)
    sig_np = math.sqrt(2 * (An / math.sqrt(WL_n1)) ** 2 + 2 * (Ap / math.sqrt(WL_p1)) ** 2)
    dvos = w_n * (1 - w_n) * (lam_nt + lam_pt) * 3 * sig_np
    out.update(cmrr_mm_hand_db=20 * math.log10(1 / dvos), lam_ntail=lam_nt, lam_ptail=lam_pt)
    # 10
    Lc = 1e-6
    icasc = itop - id1
    gmc = 2 * icasc / 0.15
    rc_n = 1 / (kit.fig("n", "lambda", 2 * Lc) * icasc)
    rc_p = 1 / (kit.fig("p", "lambda", Lc) * icasc)
    r_bot = 1 / (kit.fig("n", "lambda", min(Lbot, 2 * L_MAX)) * ibot)
    r_P = 1 / (kit.fig("p", "lambda", Lp1) * id1)
    r_top = 1 / (lam_pt * itop)
    r_N = 1 / (kit.fig("n", "lambda", Ln1) * id1)
    par = lambda a, b: a * b / (a + b)
    ro1 = par(gmc * rc_n * par(r_bot, r_P), gmc * rc_p * par(r_top, r_N))
    a1 = Gm * ro1
    a2 = gm6 / ((kit.fig("p", "lambda", 1e-6) + lam_nt) * i2)
    out.update(A1_db=20 * math.log10(a1), A2_db=20 * math.log10(a2), A0_hand_db=20 * math.log10(a1 * a2))
    # 11
    wl1 = wl_un
    K = 4
    R = 2 / math.sqrt(2 * iref * kpn * wl1) * (1 - 1 / math.sqrt(K))
    out.update(R_bias_hand=R)
    # 12
    vfb = vov_b + 0.10
    out.update(v_fb_target=vfb, v_sdtop_target=vov_p + 0.15)
    # slew, swing, ICMR (hand)
    out.update(sr_hand=min(itop / cc_drawn, (itop + itail) / cc_drawn, i2 / (cl + cc_drawn)),
               swing_hand=(0.2 + 0.05, SPEC["vdd"] - 0.2),
               icmr_n_on_hand=vtn + 0.1 + vov_n, icmr_p_off_hand=SPEC["vdd"] - vov_p - (vtp + 0.05))
    if verbose:
        for k, v in out.items():
            print(f"  {k:22s} {v if isinstance(v, tuple) else f'{v:.4g}'}")
    return out


# ----------------------------------------------------------------------------------------------
# devices from the hand numbers
# ----------------------------------------------------------------------------------------------
def fingers(w, wmax=10e-6, even=True):
    ng = max(1, math.ceil(w / wmax - 1e-9))
    if even and ng % 2:
        ng += 1
    return ng


def build(h, over=None):
    """Device table: name -> dict(kind, d, g, s, b, w, l, ng, stack, role). `over` overrides fields."""
    over = over or {}

    def dev(kind, d, g, s, b, w, l, ng=None, stack=1, role="", even=True):
        ng = ng or fingers(w, even=even)
        wf = grid(w / ng)
        return dict(kind=kind, d=d, g=g, s=s, b=b, w=wf * ng, l=grid(l), ng=ng, stack=stack, role=role)

    Lp = grid(max(h["Ltop"], 4e-6))
    Ln = 4e-6
    Wup = grid(h["wl_unit_p"] * Lp)            # PMOS unit (I_ref) in the pb family
    Wun = grid(h["wl_unit_n"] * Ln)            # NMOS unit (I_ref) in the nb family
    Lbot_total = h["Lbot"]
    nst = max(1, math.ceil(Lbot_total / L_MAX - 1e-9))
    Lbot = grid(Lbot_total / nst)
    Wbot = h["Wbot"]
    D = {}
    # bias core (beta multiplier) + start-up
    D["MB1"] = dev("n", "nb", "nb", "vss", "vss", Wun, Ln, 1, role="beta-multiplier diode (unit)")
    D["MB2"] = dev("n", "pb", "nb", "rs", "vss", 4 * Wun, Ln, 4, role="beta-multiplier K=4")
    D["MB3"] = dev("p", "pb", "pb", "vdd", "vdd", Wup, Lp, 1, role="PMOS mirror diode (unit)")
    D["MB4"] = dev("p", "nb", "pb", "vdd", "vdd", Wup, Lp, 1, role="PMOS mirror (unit)")
    D["MS1"] = dev("p", "su", "vss", "vdd", "vdd", 0.3e-6, 10e-6, 1, stack=4, role="start-up pull-up (weak, ~0.7 uA)")
    D["MS2"] = dev("n", "pb", "su", "nb", "vss", 1e-6, 1e-6, 1, role="start-up injector")
    D["MS3"] = dev("n", "su", "nb", "vss", "vss", 10e-6, 1e-6, 1, role="start-up pull-down")
    D["MB5"] = dev("p", "vcn", "pb", "vdd", "vdd", Wup / 2, Lp, 1, role="v_cn branch source (1/2 unit)")
    D["MB6"] = dev("n", "vcn", "vcn", "vss", "vss", 0.3e-6, 8e-6, 1, stack=2, role="v_cn diode (2-device stack)")
    D["MB7"] = dev("n", "vcp", "nb", "vss", "vss", Wun / 2, Ln, 1, role="v_cp branch sink (1/2 unit)")
    D["MB8"] = dev("p", "vcp", "vcp", "vdd", "vdd", 1e-6, 3.5e-6, 1, role="v_cp diode")
    # first stage
    # tails: not matched to anything, so their L is chosen for output resistance (CMRR, step 9), W keeps
    # the unit W/L (current ratio 8 up to the small L dependence of V_T and k')
    U = P["units"]
    T, Tp, I2 = U["tail"], U["top"], U["i2"]
    ngt = P.get("tail_ng", T)       # the tails match nothing: fewer, wider fingers keep the rows short
    D["MPT"] = dev("p", "tp", "pb", "vdd", "vdd", T * Wup * 4e-6 / Lp, 4e-6, ngt, role=f"P-pair tail ({T} units, L=4u)")
    D["MNT"] = dev("n", "tn", "nb", "vss", "vss", T * Wun * 2, 2 * Ln, ngt, role=f"N-pair tail ({T} units, L=8u)")
    ng1 = dict(ng=fingers(h["Wp1"], P["pair_wmax"])), dict(ng=fingers(h["Wn1"], P["pair_wmax"]))
    D["MP1"] = dev("p", "fbl", "inn", "tp", "tp", h["Wp1"], h["Lp1"], **ng1[0], role="P input pair (inn)")
    D["MP2"] = dev("p", "fbr", "inp", "tp", "tp", h["Wp1"], h["Lp1"], **ng1[0], role="P input pair (inp)")
    # N pair in its own isolated p-well (kit isolbox) with the well on the common source tn: no body
    # effect, so gm_N and V_GS,N do not move with V_cm (CMRR with mismatch, step 9; ICMR)
    D["MN1"] = dev("n", "ftl", "inn", "tn", "tn", h["Wn1"], h["Ln1"], **ng1[1], role="N input pair (inn), bulk = isolated p-well on tn")
    D["MN2"] = dev("n", "ftr", "inp", "tn", "tn", h["Wn1"], h["Ln1"], **ng1[1], role="N input pair (inp), bulk = isolated p-well on tn")
    D["MP3"] = dev("p", "ftl", "pb", "vdd", "vdd", Tp * Wup, Lp, Tp, role=f"top source ({Tp} units)")
    D["MP4"] = dev("p", "ftr", "pb", "vdd", "vdd", Tp * Wup, Lp, Tp, role=f"top source ({Tp} units)")
    icasc = h["itop"] - h["itail"] / 2
    wl_cp = 2 * icasc / (27e-6 * 0.16 ** 2)
    wl_cn = 2 * icasc / (110e-6 * 0.16 ** 2)
    Lcn = 2e-6                                  # NMOS cascode: gm r_o at V_DS ~2 V sets R_down (PSRR+)
    D["MPC3"] = dev("p", "xl", "vcp", "ftl", "vdd", wl_cp * 1e-6, 1e-6, role="PMOS cascode")
    D["MPC4"] = dev("p", "o1", "vcp", "ftr", "vdd", wl_cp * 1e-6, 1e-6, role="PMOS cascode")
    D["MNC3"] = dev("n", "xl", "vcn", "fbl", "vss", wl_cn * Lcn, Lcn, role="NMOS cascode")
    D["MNC4"] = dev("n", "o1", "vcn", "fbr", "vss", wl_cn * Lcn, Lcn, role="NMOS cascode")
    D["MN3"] = dev("n", "fbl", "xl", "vss", "vss", Wbot, Lbot, stack=nst, role="bottom mirror (diode side)")
    D["MN4"] = dev("n", "fbr", "xl", "vss", "vss", Wbot, Lbot, stack=nst, role="bottom mirror (output side)")
    # second stage + compensation
    D["M6"] = dev("p", "out", "o1", "vdd", "vdd", h["wl_ratio_m6"] * 1e-6, 1e-6, role="output driver (PMOS CS)")
    D["M7"] = dev("n", "out", "nb", "vss", "vss", I2 * Wun / 2, Ln / 2, I2, role=f"output sink ({I2} units, L=2u)")
    D["MRZ"] = dev("p", "cz", "vss", "o1", "vdd", h["wl_ratio_rz"] * 1e-6, 1e-6, 1, role="nulling resistor (triode)")
    for k, v in over.items():
        D[k].update(v)
        if "w" in v or "ng" in v:
            D[k]["w"] = grid(D[k]["w"] / D[k]["ng"]) * D[k]["ng"]
        if "l" in v:
            D[k]["l"] = grid(D[k]["l"])
    return D


MODEL = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
DIO = {"tt": "tt", "ff": "ff", "ss": "ss", "fs": "tt", "sf": "tt"}   # cornerDIO.lib has tt/ff/ss only


def iso_side(D):
    """Side of the square isolbox around the N pair + its dummies: footprint x PACK, + 1.5 um margin."""
    r = D["MN1"]
    devs = [D["MN1"], D["MN2"], dict(w=2 * r["w"] / r["ng"], ng=2, l=r["l"], stack=1)]
    return grid((math.sqrt(sum(footprint(d) for d in devs) * PACK) + 3.0) * 1e-6)
# dummies at both ends of each matched row: all terminals on the rail the row's bulk sits on
DUMMIES = [("DN1", "n", "MN1", "tn"), ("DP1", "p", "MP1", "tp"), ("DP3", "p", "MP3", "vdd"),
           ("DN3", "n", "MN3", "vss")]


# the bias resistor as drawn: RB_BODIES equal rppd bodies in series (layout.py draws one serpentine of them).
# Each body has two contacted heads of R_head = rzspec/w = 35 Ohm (resistors_mod.lib, rppd: rc = 35e-6/w) with
# their own tempco (tc1rc = -950 ppm/K), so R_B = n (R_sh l_body/w + 2 R_head): 22 x 70 Ohm = 1.54 kOhm of heads
# next to ~52 kOhm of body (+3 %; I_ref ~ 1/R^2 -> -6 % if the body length ignored them). The netlist carries the
# n bodies, so step (a) of refine() sizes l_body with the heads (and their tempco) included.
RB_BODIES = 22
# C_c over the pre-layout value (NOTES.md, layout round 2): the extracted view's PM in the passive corners
CC_POST_LAYOUT = 1.10
JOBS = 4        # parallel ngspice runs (the machine is shared)


def netlist(D, rb_l, cc_side, info):
    L = [f"* {VAR.netlist} -- written by src/trio_ohm/blocks/opamp/size.py; do not edit by hand",
         "* two-stage Miller op-amp for the trio-ohm INA: complementary folded-cascode first stage",
         "* (N and P input pairs, PMOS/NMOS cascodes, wide-swing NMOS mirror), PMOS common-source",
         "* second stage, Miller C_c (cap_cmim) with a triode-PMOS nulling resistor; self-biased",
         "* beta-multiplier reference (rppd resistor) with start-up. IHP SG13G2 hv devices, 3.3 V.",
         "* pins: inp inn out vdd vss (no bias pin: the reference is internal)",
         f"* {info}",
         f".subckt {VAR.cell} inp inn out vdd vss"]
    for name, d in D.items():
        L.append(f"* {name}: {d['role']}")
        if d["stack"] == 1:
            L.append(f"X{name} {d['d']} {d['g']} {d['s']} {d['b']} {MODEL[d['kind']]} "
                     f"w={um(d['w'])} l={um(d['l'])} ng={d['ng']} m=1")
        else:
            nodes = [d["d"]] + [f"{name.lower()}_s{i}" for i in range(1, d["stack"])] + [d["s"]]
            for i in range(d["stack"]):
                L.append(f"X{name}{chr(ord('A') + i)} {nodes[i]} {d['g']} {nodes[i + 1]} {d['b']} "
                         f"{MODEL[d['kind']]} w={um(d['w'])} l={um(d['l'])} ng={d['ng']} m=1")
    L.append(f"* bias resistor of the beta multiplier (kit rppd, body on vss): {RB_BODIES} bodies in series, as drawn")
    L.append(f"* (a serpentine); each body carries its two contacted heads (the model's rz), so the heads are counted")
    nodes = ["rs"] + [f"rb_{i}" for i in range(1, RB_BODIES)] + ["vss"]
    for i in range(RB_BODIES):
        L.append(f"XRB{i + 1} {nodes[i]} {nodes[i + 1]} vss rppd w=1u l={um(rb_l)}")
    L.append("* Miller capacitor (kit MIM): bottom plate (Metal5, MINUS) on the low-impedance out, top plate on cz")
    for k in (range(1, N_CC + 1) if N_CC > 1 else [""]):     # an array (layout.py: a grid under one plate pair)
        L.append(f"XCC{k} cz out cap_cmim w={um(cc_side)} l={um(cc_side)}")
    iso = iso_side(D)
    iso_l, iso_w = ISO_DRAWN if ISO_DRAWN else (iso * 1e6, iso * 1e6)     # um
    L.append("* isolated p-well of the N input pair and its dummies (kit isolbox: isosub, NWell, substrate);")
    L.append("* p-well and isolation n-well both on tn, so the large junction is nBuLay-substrate at tn")
    L.append(f"XISO tn tn vss isolbox l={um(iso_l * 1e-6)} w={um(iso_w * 1e-6)}")
    L.append("* dummies: one finger each end of every matched row, all terminals on the row's well/bulk net")
    for name, kind, ref, net in DUMMIES:
        r = D[ref]
        wf = grid(r["w"] / r["ng"])
        for i in range(r["stack"]):
            L.append(f"X{name}{chr(ord('A') + i) if r['stack'] > 1 else ''} {net} {net} {net} {net} "
                     f"{MODEL[kind]} w={um(2 * wf)} l={um(r['l'])} ng=2 m=1")
    L.append(f".ends {VAR.cell}")
    return "\n".join(L) + "\n"


# ----------------------------------------------------------------------------------------------
# ngspice refinement
# ----------------------------------------------------------------------------------------------
WORK = HERE / "work"

OP_DECK = """* size.py refinement: operating point, follower at mid-rail
.lib cornerMOShv.lib mos_{corner}
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_{dio}
.include {net}
.options num_threads=1
.temp {temp}
Vdd vdd 0 3.3
Vin inp 0 1.65
XA inp out out vdd 0 {cell}
CL out 0 5p
.control
op
let idd = -i(vdd)
print v(xa.nb) v(xa.pb) v(xa.fbl) v(xa.ftl) v(xa.ftr) v(xa.o1) v(xa.vcn) v(xa.vcp)
print @n.xa.xmb1.nsg13_hv_nmos[ids] @n.xa.xm7.nsg13_hv_nmos[ids] idd
print @n.xa.xmp4.nsg13_hv_pmos[vdss] @n.xa.xmn3a.nsg13_hv_nmos[vdss]
print @n.xa.xmpc4.nsg13_hv_pmos[vds] @n.xa.xmpc4.nsg13_hv_pmos[vdss]
.endc
.end
"""

AC_DECK = """* size.py refinement: loop gain of the follower (Tian), UGB and phase margin
.lib cornerMOShv.lib mos_{corner}
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_{dio}
.include {net}
.options num_threads=1
.temp {temp}
Vdd vdd 0 3.3
Vin inp 0 1.65
XA inp inn out vdd 0 {cell}
CL out 0 5p
Vi inn out dc 0 ac 0
Ii 0 out dc 0 ac 0
.control
alter Vi acmag = 1
ac dec 20 10 100Meg
let tv = -v(out)/v(inn)
let iv = i(vi)
alter Vi acmag = 0
alter Ii acmag = 1
ac dec 20 10 100Meg
let ti = (1 + i(vi))/(-i(vi))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugbl when tdb=0
meas ac phl find tph at=ugbl
let pm = 180 + phl
print pm
.endc
.end
"""


def sim(deck, tag, **kw):
    WORK.mkdir(exist_ok=True)
    p = WORK / f"{tag}.cir"
    p.write_text(deck.format(cell=VAR.cell, **kw))
    return ngs.measures(ngs.run(p.name, WORK))


def write(D, rb_l, cc_side, path, info=""):
    path.write_text(netlist(D, rb_l, cc_side, info))


def refine(h, D, rb_l, cc_side, verbose=True, do_rz=True):
    """Newton/secant steps on the kit's models (tt, 27 C): R_B for I_ref, the cascode-bias diode
    lengths for the folding-node targets, then the nulling-resistor width for the worst phase margin."""
    WORK.mkdir(exist_ok=True)
    net = WORK / "opamp_refine.spice"

    def op():
        write(D, rb_l[0], cc_side, net)
        return sim(OP_DECK, "op", corner="tt", temp=27, net=net, dio="tt")

    # (a) R_B -> I_ref (I ~ 1/R^a; secant on log R)
    rb = [rb_l[0]]
    for _ in range(6):
        m = op()
        i = m["@n.xa.xmb1.nsg13_hv_nmos[ids]"]
        if abs(i / h["iref"] - 1) < 0.005:
            break
        rb[0] = grid(rb[0] * (i / h["iref"]) ** 0.8)
        rb_l[0] = rb[0]
    # (b) MB6 length -> V(fbl) = V_ov,bot + 0.2 V (the bottom mirror is a 2-device stack: its composite
    #     saturation voltage is ~V_ov of the whole, not V_dsat of the upper device);
    #     MB8 length -> V_DD - V(ftl) = V_dsat(MP3) + 0.15 V
    for _ in range(8):
        m = op()
        e6 = m["v(xa.fbl)"] - h["v_fb_target"]
        e8 = (3.3 - m["v(xa.ftl)"]) - (m["@n.xa.xmp4.nsg13_hv_pmos[vdss]"] + 0.15)
        if abs(e6) < 0.01 and abs(e8) < 0.01:
            break
        # V_GS of a diode at fixed current ~ V_T + sqrt(2I L/(k'W)): dV/dL ~ V_ov/(2L)
        for nm, e, vov in (("MB6", e6, 0.7), ("MB8", e8, 0.55)):
            if abs(e) >= 0.01:
                dl = -e / (vov / (2 * D[nm]["l"] * D[nm]["stack"])) / D[nm]["stack"]
                D[nm]["l"] = grid(min(max(D[nm]["l"] + dl, 0.5e-6), L_MAX))
    m = op()
    if verbose:
        print(f"  refine: R_B {RB_BODIES} x l={um(rb_l[0])} I_ref={m['@n.xa.xmb1.nsg13_hv_nmos[ids]'] * 1e6:.3f} uA, "
              f"I2={m['@n.xa.xm7.nsg13_hv_nmos[ids]'] * 1e6:.2f} uA, V(fbl)={m['v(xa.fbl)']:.3f}, "
              f"V(ftl)={m['v(xa.ftl)']:.3f}, MB6 l={um(D['MB6']['l'])}, MB8 l={um(D['MB8']['l'])}")
    # (c) output driver width -> the output-side PMOS cascode keeps >= 0.12 V of saturation margin at
    #     125 C (V_SG6 falls with V_TP at high temperature while V_SD of the top source grows)
    for _ in range(8):
        write(D, rb_l[0], cc_side, net)
        m = sim(OP_DECK, "op_hot", corner="tt", temp=125, net=net, dio="tt")
        marg = m["@n.xa.xmpc4.nsg13_hv_pmos[vds]"] - m["@n.xa.xmpc4.nsg13_hv_pmos[vdss]"]
        if abs(marg - 0.12) < 0.01:
            break
        # V_SG6 ~ V_T + sqrt(2 I/(k' W/L)): d(V_SG)/d(ln W) ~ -V_ov/2 (~ -0.1 V in moderate inversion)
        D["M6"]["w"] = grid(D["M6"]["w"] * math.exp((marg - 0.12) / 0.1) / D["M6"]["ng"]) * D["M6"]["ng"]
    if verbose:
        print(f"  refine: M6 w={um(D['M6']['w'])} -> MPC4 saturation margin {marg:.3f} V at tt/125 C")
    if not do_rz:
        return D, rb_l[0]
    # (d) nulling resistor: scanned over the 15 conditions (rz_scan); see pick_rz for the choice
    scan = rz_scan(D, lambda w, path: write(D, rb_l[0], cc_side, path), verbose=verbose)
    D["MRZ"]["w"] = pick_rz(scan)
    return D, rb_l[0]


PM_TARGET = 69.0     # worst PM on the schematic (60 + 10 %, + 3 deg for the rppd/MIM corners)


def rz_scan(D, make, verbose=True, tag="", w0=None, n=16):
    """Worst follower PM over the 15 conditions for MRZ widths w0 x 0.92^k (R_z up in 8 % steps); make(w, path)
    writes the netlist with that width. Returns [(w, worst PM, min loop UGB, max loop UGB)]."""
    w0 = w0 or D["MRZ"]["w"]
    cands = sorted({grid(w0 * 0.92 ** k) for k in range(n)}, reverse=True)
    out = []
    for w in cands:
        net = WORK / f"opamp{tag}_rz{int(w * 1e9)}.spice"
        D["MRZ"]["w"] = w
        make(w, net)
        with ThreadPoolExecutor(JOBS) as ex:
            res = list(ex.map(lambda ct: sim(AC_DECK, f"ac{tag}_rz{int(w * 1e9)}_{ct[0]}_{ct[1]}", corner=ct[0],
                                             dio=DIO[ct[0]], temp=ct[1], net=net), CONDITIONS))
        pms = [r.get("pm", 0.0) for r in res]          # a failed run counts as 0 deg
        D["MRZ"]["w"] = w
        ugbs = [r.get("ugbl", 0.0) for r in res]
        out.append((w, min(pms), min(ugbs), max(ugbs)))
        if verbose:
            print(f"  rz{tag}: MRZ w={um(w)}  worst PM {min(pms):.1f} deg, loop UGB {min(ugbs) / 1e6:.2f}-"
                  f"{max(ugbs) / 1e6:.2f} MHz")
    return out


PM_TARGET_PEX = 63.0  # worst PM on the extracted view (60 + 3 deg for the rppd/MIM corners, which move I_ref and C_c)


def rz_on_pex(D, pex: Path, make_sch, cc_side, verbose=True) -> float:
    """Step (d) against the extracted view: the same scan with MRZ's W replaced in the extracted netlist (the
    device whose terminals are cz, vss, o1: layout.py labels those nets); the routing capacitance of o1/cz and
    of the folding nodes is then in the loop. The W is the pick_rz choice on the extracted figures; the
    schematic's worst PM at that W is printed beside it."""
    text = pex.read_text()
    pat = re.compile(r"^(X\S+ cz vss o1 vdd sg13_hv_pmos .*\bw=)(\S+)(.*)$", re.M)
    if len(pat.findall(text)) != 1:
        raise RuntimeError(f"{pex}: MRZ (cz vss o1 vdd) not found once")
    w_drawn = D["MRZ"]["w"]

    side = um(cc_side)
    mim = re.compile(r"^(X\S+ cz out cap_cmim )l=\S+ w=\S+", re.M)
    if len(mim.findall(text)) != N_CC:
        raise RuntimeError(f"{pex}: the MIM (cz out) not found {N_CC} times")
    text = mim.sub(lambda m: f"{m.group(1)}l={side} w={side}", text)     # C_c of this sizing (the plate's own
    # wiring C in the netlist stays that of the drawn MIM: a few fF against pF)

    def make(w, path):
        path.write_text(pat.sub(lambda m: f"{m.group(1)}{um(w)}{m.group(3)}", text))
    scan = rz_scan(D, make, verbose=verbose, tag="_pex", w0=grid(w_drawn / 0.92 ** 4), n=9)
    w = pick_rz(scan, PM_TARGET_PEX + 3.0)
    sch = rz_scan(D, make_sch, verbose=False, tag="_sch", w0=w, n=1)[0]
    if verbose:
        print(f"  rz (extracted): W {um(w)} (drawn {um(w_drawn)}); schematic worst PM at that W {sch[1]:.1f} deg")
    D["MRZ"]["w"] = w
    return w


def pick_rz(scan, target=PM_TARGET):
    """The largest W (smallest R_z, zero farthest out, least UGB stretch) whose worst PM reaches the target;
    if none does, the W of the highest worst PM (the peak of PM(R_z): below it the zero does not reach p2,
    above it the zero sits so low that the loop crosses 0 dB where the third pole bites)."""
    ok = [r for r in scan if r[1] >= target]
    return max(ok)[0] if ok else max(scan, key=lambda r: r[1])[0]


# layout-area estimate (no layout yet): device footprints from the drawn W, L, ng, grouped the way a
# matched layout places them (one well / guard ring per group), plus routing, the MIM and the resistor.
S_D = 0.60      # um, source/drain strip between gates incl. contact (hv rules, rough)
# The isolbox as drawn by layout.py (one row of the N pair, outer NWell box l x w in um; layout.draw() reports it
# as isolbox_um and tests/test_opamp.py checks the two agree). None: the square estimate iso_side().
ISO_DRAWN = (152.44, 18.685)
ISO_EXTRA = 4.0  # um, isolbox (nBuLay + NWell ring) beyond the N-pair group, each side
E_W = 0.30      # um, gate poly end-cap beyond Activ, each side
PACK = 1.15     # packing loss inside a group (abutment gaps, well spacing between rows)
RING = 3.0      # um, guard ring + well spacing on every side of a group
ROUTE = 1.30    # routing channels between groups
GROUPS = {
    "N input pair": ["MN1", "MN2", "DN1"],
    "P input pair (own n-well on tp)": ["MP1", "MP2", "DP1"],
    "PMOS sources, cascodes, P bias (n-well vdd)": ["MP3", "MP4", "DP3", "MPT", "MB3", "MB4", "MB5", "MB8",
                                                     "MPC3", "MPC4"],
    "NMOS mirror, cascodes, N bias": ["MN3", "MN4", "DN3", "MNC3", "MNC4", "MNT", "M7", "MB1", "MB2", "MB6",
                                      "MB7", "MS2", "MS3"],
    "output driver, R_z, start-up (n-well vdd)": ["M6", "MRZ", "MS1"],
}


def footprint(d):
    wf = d["w"] / d["ng"] * 1e6
    return (wf + 2 * E_W) * (d["ng"] * d["l"] * 1e6 + (d["ng"] + 1) * S_D) * d["stack"]


def area(D, rb_l, cc_side):
    """Gate area, and an estimate of the drawn area: per group sum(footprint) x PACK, squared up and
    ringed, x ROUTE; MIM (side + 2 um)^2; rppd (w + 2) x (l/3 + 2) as a 3-leg serpentine."""
    dev = dict(D)
    for name, kind, ref, net in DUMMIES:
        r = D[ref]
        dev[name] = dict(w=2 * r["w"] / r["ng"], ng=2, l=r["l"], stack=r["stack"])
    gate = sum(d["w"] * d["l"] * d["stack"] for d in D.values()) * 1e12
    dummy = sum(dev[n]["w"] * dev[n]["l"] * dev[n]["stack"] for n, *_ in DUMMIES) * 1e12
    groups = {}
    for g, names in GROUPS.items():
        a = sum(footprint(dev[n]) for n in names) * PACK
        side = math.sqrt(a)
        groups[g] = (side + 2 * RING + (2 * ISO_EXTRA if g == "N input pair" else 0)) ** 2
    mos = sum(groups.values()) * ROUTE
    mim = (math.sqrt(N_CC) * cc_side * 1e6 + 2) ** 2
    res = (1 + 2) * (RB_BODIES * rb_l * 1e6 / 3 + 2) * 1.0
    return dict(gate_um2=gate, dummy_gate_um2=dummy, mim_um2=N_CC * (cc_side * 1e6) ** 2,
                rb_um2=RB_BODIES * rb_l * 1e6 * 1.0,
                groups_um2=groups, estimate_um2=mos + mim + res,
                estimate_rule=f"groups: sum(footprint) x {PACK}, squared, + {RING} um ring; x {ROUTE} routing; "
                              "MIM (side+2 um)^2; rppd serpentine")


def main():
    global JOBS
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--variant", default="opamp", choices=sorted(PARAMS), help="which op-amp (variants.py)")
    ap.add_argument("--jobs", type=int, default=JOBS, help="parallel ngspice runs")
    ap.add_argument("--hand", action="store_true", help="hand analysis only")
    ap.add_argument("--no-rz", action="store_true", help="skip the phase-margin scan of the nulling resistor")
    ap.add_argument("--pex", default=None, help="extracted netlist (build.py's pex/opamp_pex.spice): step (d) scans "
                    "R_z on it (MRZ's W replaced in place) and keeps the W of the highest worst PM post-layout")
    a = ap.parse_args()
    JOBS = a.jobs
    use(a.variant)
    kit = Kit()
    print("hand analysis (typ, 27 C unless noted):")
    h = hand(kit)
    D = build(h)
    cc_side = h["mim_side"]
    # rppd 260 Ohm/sq at w = 1 um; per body, less its two 35 Ohm heads
    rb = [grid((h["R_bias_hand"] / RB_BODIES - 2 * 35.0) / 260.0 * 1e-6)]
    if a.hand:
        return
    print("ngspice refinement:")
    if a.no_rz or a.pex:
        prev = json.loads(VAR.sizing_path.read_text())
        D["MRZ"]["w"] = prev["devices"]["MRZ"]["w"]
    D, rbl = refine(h, D, rb, cc_side, verbose=True, do_rz=not (a.no_rz or a.pex))
    if a.pex:
        D["MRZ"]["w"] = rz_on_pex(D, Path(a.pex), lambda w, path: write(D, rbl, cc_side, path), cc_side)
    ar = area(D, rbl, cc_side)
    info = (f"I_ref 2 uA; C_c {N_CC * C_MIM * (cc_side * 1e6) ** 2 * 1e12:.2f} pF; gate area "
            f"{ar['gate_um2']:.0f} um^2 (+{ar['dummy_gate_um2']:.0f} dummies), MIM {ar['mim_um2']:.0f} um^2")
    write(D, rbl, cc_side, VAR.netlist_path, info)
    js = dict(generated_by="src/trio_ohm/blocks/opamp/size.py", kit_figures=str(KIT_JSON.relative_to(REPO)),
              hand={k: (list(v) if isinstance(v, tuple) else v) for k, v in h.items()},
              devices={k: {kk: vv for kk, vv in d.items()} for k, d in D.items()},
              rb=dict(model="rppd", w=1e-6, l=rbl * RB_BODIES, bodies=RB_BODIES, l_body=rbl), cc=dict(model="cap_cmim", w=cc_side, l=cc_side,
                                                             c=N_CC * C_MIM * (cc_side * 1e6) ** 2,
                                                             **({"count": N_CC} if N_CC > 1 else {})),
              area=ar)
    VAR.sizing_path.write_text(json.dumps(js, indent=1) + "\n")
    print(f"wrote {VAR.netlist_path} and {VAR.sizing}; {info}")


if __name__ == "__main__":
    main()
