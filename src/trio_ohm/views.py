"""Stage 8: views of a verified cell. This part: the Verilog-A model (eq. 16 with V_C-dependent a0-a3, C_p,
noise, trim code), fitted from sweeps of a transistor netlist (schematic or extracted) and compiled by OpenVAF."""
from __future__ import annotations

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import __version__, evidence, spice
from .errors import ToolError

K_B = 1.380649e-23
VC_POINTS = 9
U_DEGREE = 3


def openvaf_path() -> str:
    exe = shutil.which("openvaf")
    if not exe:
        raise ToolError("openvaf is not on PATH; install OpenVAF 23.5 (https://openvaf.semimod.de) or add it to PATH")
    return exe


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
    base = sweep_coefficients(kit, data, netlist, work / "mid", corner, temp, mid)
    step = sweep_coefficients(kit, data, netlist, work / "mid1", corner, temp, mid + 1)
    i_lsb = float(np.mean(base["a"][:, 0] - step["a"][:, 0]))
    center = float(np.mean(base["vc"]))
    u = base["vc"] - center
    coeffs = [np.polyfit(u, base["a"][:, k], U_DEGREE)[::-1].tolist() for k in range(4)]
    r_max = 1 / base["a"][0, 1]
    at = evidence.ac_tran(kit, data, netlist, mid, float(base["vc"][0]), r_max, work / "ac")
    nf = noise_factor(kit, data, netlist, work / "noise", float(base["vc"][0]), r_max, corner, temp)
    return {"cell": data["cell"], "variant": data["variant"], "version": __version__, "source": source,
            "corner": corner, "temp": temp, "vc_center": center, "vc_min": data["vc"]["min"],
            "vc_max": data["vc"]["max"], "coeffs": coeffs, "mid_code": mid, "bits": data["trim"]["bits"],
            "i_lsb": i_lsb, "c_p": at["c_p"], "nf": nf}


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
    va.write_text(spice.render("views/trio_cell.va.j2", **model))
    return va


def compile_osdi(va: Path) -> Path:
    osdi = va.with_suffix(".osdi")
    proc = subprocess.run([openvaf_path(), va.name, "-o", osdi.name], cwd=va.parent, capture_output=True, text=True)
    if proc.returncode != 0 or not osdi.exists():
        raise ToolError(f"openvaf failed on {va}: {(proc.stderr or proc.stdout).strip().splitlines()[-1:]}")
    return osdi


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


# ------------------------------------------------------------------------------------------------ xschem symbol
SYM_HALF_W, SYM_PIN_STEP, SYM_PIN_LEN = 80, 20, 20


def symbol_pins(pins: list[str], n_left: int) -> tuple[list[dict], int]:
    """Analog pins on the left, the trim pins on the right, in netlist order (xschem keeps the B-box order)."""
    left, right = pins[:n_left], pins[n_left:]
    half_h = SYM_PIN_STEP * (max(len(left), len(right)) + 1) // 2 + 10
    out = []
    for side, group in ((-1, left), (1, right)):
        for k, name in enumerate(group):
            x_in = side * SYM_HALF_W
            out.append({"name": name, "x1": x_in + side * SYM_PIN_LEN, "x2": x_in, "y": -half_h + 20 + k * SYM_PIN_STEP,
                        "tx": x_in - side * 5, "flip": 0 if side < 0 else 1})
    return out, half_h


def write_symbol(data: dict, pins: list[str], name: str, netlist_name: str, out_dir: Path, n_analog: int) -> Path:
    from .sizing import fmt_r
    sym_pins, half_h = symbol_pins(pins, n_analog)
    sym = out_dir / f"{name}.sym"
    out_dir.mkdir(parents=True, exist_ok=True)
    sym.write_text(spice.render("views/cell.sym.j2", pins=sym_pins, half_w=SYM_HALF_W, half_h=half_h,
                                netlist_name=netlist_name,
                                r_text=f"{fmt_r(data['req']['min'])}..{fmt_r(data['req']['max'])}"))
    (out_dir / f"{name}_example.sch").write_text(
        spice.render("views/example.sch.j2", cell=name, sym=sym.name, pins=sym_pins, half_h=half_h))
    return sym


def xschem_netlist(kit, sch: Path, out: Path) -> Path:
    exe = shutil.which("xschem")
    if not exe:
        raise ToolError("xschem is not on PATH; install xschem 3.4 or add it to PATH")
    rc = kit.root / "libs.tech" / "xschem" / "xschemrc"
    proc = subprocess.run([exe, "-n", "-s", "-q", "-x", "--rcfile", str(rc), "-o", str(out.parent), "-N", out.name,
                           str(sch)], cwd=sch.parent, env=kit.env(), capture_output=True, text=True, timeout=120)
    if proc.returncode != 0 or not out.exists():
        raise ToolError(f"xschem could not netlist {sch}: {(proc.stderr or proc.stdout).strip()[-300:]}")
    return out


# ------------------------------------------------------------------------------------------------ LEF
PIN_USE = {"vdd": "POWER", "vss": "GROUND"}


def lef_from_gds(gds: Path, cell: str, pins: list[str], out: Path) -> dict:
    """MACRO with SIZE = the top cell's bounding box, each pin as the metal shapes under its label (the layer
    the kit LVS reads the label from), and OBS as the merged metal of every layer minus nothing (the block is
    opaque to a router on the layers it uses)."""
    import klayout.db as kdb

    from .kits import sg13g2_layout as lay
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ToolError(f"{gds} has no cell {cell}")
    dbu = layout.dbu
    box = top.dbbox()
    # macro coordinates: lower-left corner at 0,0; the GDS origin sits at (-left, -bottom) (FOREIGN)
    um = lambda b: (b.left - box.left, b.bottom - box.bottom, b.right - box.left, b.top - box.bottom)
    found: dict[str, dict] = {}
    for metal, text_layer in lay.PIN_TEXT.items():
        li_text = layout.find_layer(*lay.L[text_layer])
        li_metal = layout.find_layer(*lay.L[metal])
        if li_text is None or li_metal is None:
            continue
        metal_region = kdb.Region(top.begin_shapes_rec(li_metal)).merged()
        it = top.begin_shapes_rec(li_text)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text() and sh.text_string in pins:
                pt = it.trans() * sh.text.trans.disp
                under = metal_region.interacting(kdb.Region(kdb.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1)))
                rects = [um(p.bbox().to_dtype(dbu)) for p in under.each()]
                if rects:
                    found.setdefault(sh.text_string, {}).setdefault(lay.LEF_LAYERS[metal], []).extend(rects)
            it.next()
    missing = [p for p in pins if p not in found]
    if missing:
        raise ToolError(f"{gds}: no metal under the label of pin(s) {', '.join(missing)}")
    obs = {}
    for metal, name in lay.LEF_LAYERS.items():
        for key in (metal, f"{metal}_fill"):               # drawn metal and density fill both block routing
            li = layout.find_layer(*lay.L[key]) if key in lay.L else None
            if li is not None and not kdb.Region(top.begin_shapes_rec(li)).is_empty():
                obs[name] = [um(box)]
    pin_rows = [{"name": p, "direction": "INOUT", "use": PIN_USE.get(p, "SIGNAL"), "ports": found[p]} for p in pins]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(spice.render("views/cell.lef.j2", version=__version__, cell=cell, gds_name=Path(gds).name,
                                x0=box.left, y0=box.bottom, width=box.width(), height=box.height(), pins=pin_rows,
                                obs=obs))
    return {"lef": str(out), "width": box.width(), "height": box.height(), "pins": {p: found[p] for p in pins}}


# ------------------------------------------------------------------------------------------------ CACE datasheet
def _cace_bodies(data: dict, freq: float, vpk: float) -> dict[str, str]:
    """ngspice text of each CACE testbench; results go to CACE{simpath}/CACE{filename}_CACE{N}.data."""
    out = "CACE{simpath}/CACE{filename}_CACE{N}.data"
    vs = data["v_sg"]
    i_pk = vpk / data["req"]["max"]
    harmonics = " + ".join(f"h{k} * h{k}" for k in range(2, 11))
    dft = "\n".join(f"let h{k} = sqrt(mean(v * sin(2 * pi * {k} * {freq} * t)) ^ 2 + mean(v * cos(2 * pi * {k} * {freq} * t)) ^ 2)"
                    for k in range(1, 11))
    return {
        "r_eq": f"VIN IN 0 {vs}\n.control\ndc VIN {vs - 0.005} {vs + 0.005} 0.005\n"
                f"let r_eq = 0.01 / (i(VIN)[0] - i(VIN)[2])\necho $&r_eq > {out}\n.endc",
        "i_q": f".control\nop\nlet i_q = -i(VDD)\necho $&i_q > {out}\n.endc",
        "offset": f".control\nop\nlet offset = v(IN) - v(SG)\necho $&offset > {out}\n.endc",
        "pole": f"IIN 0 IN dc 0 ac 1\n.control\nac dec 40 1e4 1e10\nlet z = mag(v(IN))\nlet zc = z[0] / sqrt(2)\n"
                f"let k = 0\nwhile z[k] > zc\n  let k = k + 1\nend\nlet f_c = frequency[k]\nlet f_c = real(f_c)\n"
                f"echo $&f_c > {out}\n.endc",
        "thd": f"IIN 0 IN dc 0 sin(0 {i_pk:.6e} {freq})\n.control\n"
               f"tran {1 / freq / 128:.6e} {14 / freq:.6e} {4 / freq:.6e} {1 / freq / 128:.6e}\n"
               f"linearize v(IN)\nlet t = time\nlet v = v(IN) - mean(v(IN))\n{dft}\n"
               f"let thd = 100 * sqrt({harmonics}) / h1\necho $&thd > {out}\n.endc",
    }


def xschem_escape(text: str) -> str:
    """xschem property strings escape backslash, braces and double quotes."""
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')


spice.TEMPLATES.filters.setdefault("xschem_escape", xschem_escape)


def write_cace(data: dict, spec: dict, pins: list[str], out_dir: Path, n_analog: int = 5) -> Path:
    """cace/<cell>.yaml (cace_format 5.2) and cace/templates/<bench>.sch, with the cell's symbol beside them."""
    import datetime
    cell = data["cell"]
    rows, cond = spec["rows"], spec["conditions"]
    sym_pins, half_h = symbol_pins(pins, n_analog)
    templates = out_dir / "templates"
    templates.mkdir(parents=True, exist_ok=True)
    for name, body in _cace_bodies(data, cond["signal_frequency"], cond["signal_amplitude"]).items():
        code = spice.render("views/cace/bench_code.spice.j2", bits=data["trim"]["bits"], body=body)
        (templates / f"{name}.sch").write_text(spice.render("views/cace/bench.sch.j2", name=name, cell=cell,
                                                            pins=sym_pins, half_h=half_h, code=code))
    describe = {"in": ("the resistor terminal", "signal"), "vc": ("control voltage V_C", "signal"),
                "sg": ("signal ground, V_DD/2 from a low-impedance reference", "signal"),
                "vdd": ("supply", "power"), "vss": ("ground", "ground")}
    pin_rows = []
    for p in pins:
        text, kind = describe.get(p, (f"trim bit {p[2:]} (active low)", "digital"))
        pin_rows.append({"name": p, "description": text, "type": kind,
                         "vmin": 0 if kind != "power" else None, "vmax": data["supply"] if kind != "power" else None})
    yml = out_dir / f"{cell}.yaml"
    yml.write_text(spice.render("views/cace/datasheet.yaml.j2", cell=cell, version=__version__,
                                description=f"trio-ohm {data['variant']}: three-transistor grounded voltage-controlled "
                                            f"resistor, {data['req']['min']:.0f}-{data['req']['max']:.0f} ohm",
                                date=datetime.date.today().isoformat(), pins=pin_rows, supply=data["supply"],
                                v_sg=data["v_sg"], vc_min=data["vc"]["min"], vc_max=data["vc"]["max"],
                                mid_code=data["trim"]["mid_code"], temps=list(cond["temperatures"]), rows=rows,
                                vpk=cond["signal_amplitude"], freq=cond["signal_frequency"]))
    return yml
