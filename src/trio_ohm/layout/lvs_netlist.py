"""The reference netlist for the kit LVS (M prefix devices, dummies as drawn), from sizing.json.

Connectivity follows docs/interfaces.md: M1, MNR, MR, MT<i>, MS<i> (2**i units folded as trio_ohm.dac says), M2, M3, and the dummies
the layout draws (counts from the shared placement plan). The drawn guard rings are plain taps
(no ptap1/ntap1 recognition label), so the extraction produces no tap devices and none are listed.
"""
from __future__ import annotations

from .. import dac
from ..kits.sg13g2_layout import drawn_wl
from ..spice import render
from .plan import dummy_counts, make_plan, unit_wl_ng


def _um(v: float) -> str:
    return f"{round(v * 1e9) / 1000:g}u"


def lvs_netlist(sizing: dict, pair: bool = False) -> str:
    plan = make_plan(sizing, pair)
    dev = sizing["devices"]
    bits = int(sizing["trim"]["bits"])
    iso = plan.iso

    def D(name, key, d, g, s, b, m=1):
        x = dev[key]
        wd, ld = drawn_wl(x["w"], x["l"], int(x.get("ng", 1)))
        return {"name": name, "d": d, "g": g, "s": s, "b": b, "model": x["model"], "w": _um(wd),
                "l": _um(ld), "ng": int(x.get("ng", 1)), "m": int(m)}

    def folded(name, key, f: dac.Folded, d, g, s, b):
        """A DAC bit or MR: f.units units as f.fingers fingers (trio_ohm.dac), one device."""
        x = dev[key]
        wd, ld = drawn_wl(x["w"], x["l"])
        return {"name": name, "d": d, "g": g, "s": s, "b": b, "model": x["model"], "w": _um(wd * f.units),
                "l": _um(ld), "ng": f.fingers, "m": 1}

    def drawn(u):
        """A unit exactly as the layout draws it (dummies: one finger of their device)."""
        x = dev[u.dev]
        wd, ld, ng = unit_wl_ng(u, x)
        return {"name": u.name, "d": u.d, "g": u.g, "s": u.s, "b": u.b, "model": x["model"], "w": _um(wd),
                "l": _um(drawn_wl(x["w"], ld)[1]), "ng": ng, "m": 1}
    devices = []
    tags = ["A", "B"] if pair else [""]
    for c, n in enumerate(plan.cells):
        t = tags[c]
        devices.append(D(f"M1{t}", "m1", n["in"], "sg", "vdd", "vdd", dev["m1"].get("m", 1)))
        if "mnr" in dev:
            ns = int(dev["mnr"].get("ns", 1))
            for k in range(ns):
                lo = "vss" if k == 0 else f"{n['nr']}{k}"
                hi = n["gt"] if k == ns - 1 else f"{n['nr']}{k + 1}"
                devices.append(D(f"MNR{t}" + (str(k) if ns > 1 else ""), "mnr", hi, "sg", lo, "vss",
                                 dev["mnr"].get("m", 1)))
        if "mr" in dev:
            devices.append(folded(f"MR{t}", "mr", dac.reference(sizing), n["gt"], n["gt"], "vdd", "vdd"))
        for i in range(bits):
            devices.append(folded(f"MT{t}{i}", "m1_trim", dac.trim_bit(sizing, i), n["in"], n["gt"], n[f"ts{i}"], "vdd"))
            devices.append(folded(f"MS{t}{i}", "sw", dac.switch_bit(sizing, i), n[f"ts{i}"], n[f"tn{i}"], "vdd", "vdd"))
        devices.append(D(f"M2{t}", "m2", n["in"], "vc", "sg", "sg" if iso else "vss", dev["m2"].get("m", 1)))
        devices.append(D(f"M3{t}", "m3", n["in"], n["in"], "vss", "vss", dev["m3"].get("m", 1)))
    dc = dummy_counts(plan)
    devices += [drawn(u) for u in plan.nrow if u.dummy]
    devices += [drawn(u) for r in plan.prows for u in r if u.dummy]
    assert dc["n"] + dc["p"] == sum(1 for d in devices if d["name"].startswith("MD"))
    return render("netlist/cell_lvs.spice.j2", cell=plan.cell, pins=plan.pins, devices=devices, pair=pair,
                  m2_bulk=sizing.get("m2_bulk", "sub"))
