"""Verilog-A view: eq. (16) with V_C-dependent a0-a3, C_p, noise and the trim code, fitted from sweeps of a
transistor netlist (schematic or extracted) and compiled by OpenVAF."""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .... import __version__, spice
from .. import evidence
from ....views.osdi import compile_osdi, openvaf_path  # noqa: F401  (the VCR views' names)

K_B = 1.380649e-23
VC_POINTS = 9
U_DEGREE = 3


def sweep_coefficients(kit, data, netlist: Path, work: Path, corner="typ", temp=27.0, code=None) -> dict:
    """a0..a3 (cubic fit over +-V_pk about signal ground) at VC_POINTS values of V_C."""
    code = data["trim"]["mid_code"] if code is None else code
    vcs = np.linspace(data["vc"]["min"], data["vc"]["max"], VC_POINTS)
    vpk = 0.1
    ctx = evidence._ctx(kit, data, netlist, corner, temp, code, vc_list=[float(v) for v in vcs], sweep=vpk, step=0.005)
    spice.simulate(kit, work, "va_fit.cir", spice.render("evidence/iv.cir.j2", **ctx), expect=("done",))
    rows = []
    for k in range(len(vcs)):
        arr = np.loadtxt(work / f"iv_{k}.txt", ndmin=2)
        v, i = arr[:, 0] - data["v_sg"], arr[:, 1]
        rows.append(np.polyfit(v, i, 3)[::-1])          # a0, a1, a2, a3
    return {"vc": vcs, "a": np.array(rows)}


def fit_model(kit, data, netlist: Path, work: Path, source: str, corner="typ", temp=27.0) -> dict:
    """Coefficients as polynomials in V_C, the LSB of the trim, C_p at R_max and the noise factor."""
    mid = data["trim"]["mid_code"]
    bits = range(int(data["trim"]["bits"]))
    with ThreadPoolExecutor() as pool:         # every sweep is its own deck and folder: run them at once
        sweeps = list(pool.map(lambda c: sweep_coefficients(kit, data, netlist, work / c[0], corner, temp, c[1]),
                               [("mid", mid)] + [(f"bit{i}", mid ^ (1 << i)) for i in bits]))
        base = sweeps[0]
        i_bits = bit_currents(data, base, sweeps[1:])
        r_max = 1 / base["a"][0, 1]
        at_f = pool.submit(evidence.ac_tran, kit, data, netlist, mid, float(base["vc"][0]), r_max, work / "ac")
        nf_f = pool.submit(noise_factor, kit, data, netlist, work / "noise", float(base["vc"][0]), r_max, corner, temp)
        at, nf = at_f.result(), nf_f.result()
    i_lsb = i_bits[0]
    center = float(np.mean(base["vc"]))
    u = base["vc"] - center
    coeffs = [np.polyfit(u, base["a"][:, k], U_DEGREE)[::-1].tolist() for k in range(4)]
    return {"cell": data["cell"], "variant": data["variant"], "version": __version__, "source": source,
            "corner": corner, "temp": temp, "vc_center": center, "vc_min": data["vc"]["min"],
            "vc_max": data["vc"]["max"], "coeffs": coeffs, "mid_code": mid, "bits": data["trim"]["bits"],
            "i_lsb": i_lsb, "bit_weights": [i / i_lsb for i in i_bits], "c_p": at["c_p"], "nf": nf}


def bit_currents(data, base: dict, steps: list[dict]) -> list[float]:
    """The current each trim bit adds, from the sweeps at mid code (`base`) and with that one bit toggled (`steps`,
    bit 0 first). The folded DAC (trio_ohm.dac) is not exactly binary: its narrow low bits carry more current per
    unit than the wide fingers."""
    mid = data["trim"]["mid_code"]
    out = []
    for i, step in enumerate(steps):
        code = mid ^ (1 << i)
        added = 1.0 if code & (1 << i) else -1.0
        out.append(added * float(np.mean(base["a"][:, 0] - step["a"][:, 0])))
    return out


def noise_factor(kit, data, netlist, work, vc, r_eq, corner, temp) -> float:
    """Measured terminal current noise over the resistor's 4kT/R, at 100 kHz (above the flicker corner of
    L = 10 um devices, below the pole)."""
    ctx = evidence._ctx(kit, data, netlist, corner, temp, data["trim"]["mid_code"], vc=vc, f_lo=1e5, f_hi=2e5)
    spice.simulate(kit, work, "noise.cir", spice.render("views/noise.cir.j2", **ctx), expect=("done",))
    sv = np.loadtxt(work / "noise.txt", ndmin=2)[0, 1]          # V/sqrt(Hz) at the terminal
    si = (sv / r_eq) ** 2
    return float(si * r_eq / (4 * K_B * (temp + 273.15)))


def write_verilog_a(model: dict, out_dir: Path) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    va = out_dir / f"{model['cell']}.va"
    model = {"bit_weights": [2.0 ** i for i in range(int(model["bits"]))]} | model   # a fit from before bit_weights
    va.write_text(spice.render("views/trio_cell.va.j2", **model))
    return va


def compare_model(kit, data, netlist: Path, osdi: Path, work: Path, code=None, corner="typ", temp=27.0) -> dict:
    """The model and the transistor netlist in one deck: R_eq at each V_C, offset, pole."""
    code = data["trim"]["mid_code"] if code is None else code
    vcs = [float(v) for v in np.linspace(data["vc"]["min"], data["vc"]["max"], 5)]
    ctx = evidence._ctx(kit, data, netlist, corner, temp, code, vc_list=vcs, osdi=str(osdi.resolve()))
    res = spice.simulate(kit, work, "va_check.cir", spice.render("views/va_check.cir.j2", **ctx),
                         expect=("done", "offset_transistor", "offset_model"))
    r_t, r_m = [], []
    for k in range(len(vcs)):
        t, m = np.loadtxt(work / f"t_{k}.txt", ndmin=2), np.loadtxt(work / f"m_{k}.txt", ndmin=2)
        mid = len(t) // 2
        r_t.append(1 / np.gradient(t[:, 1], t[:, 0])[mid])
        r_m.append(1 / np.gradient(m[:, 1], m[:, 0])[mid])
    z = np.loadtxt(work / "z.txt", ndmin=2)
    poles = []
    for col in (1, 2):                                  # wr_singlescale: freq, |Z| transistor, |Z| model
        r0 = z[0, col]
        k = int(np.argmax(z[:, col] < r0 / math.sqrt(2)))
        poles.append(float(z[k, 0]))
    return {"vc": vcs, "r_transistor": r_t, "r_model": r_m,
            "r_error_max": float(max(abs(m / t - 1) for t, m in zip(r_t, r_m))),
            "offset_transistor": res["offset_transistor"], "offset_model": res["offset_model"],
            "pole_transistor": poles[0], "pole_model": poles[1]}
