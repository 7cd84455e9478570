"""Extraction: the extracted netlist carries parasitics, keeps the schematic's port order, uses only the kit's
hv models, and simulates to the schematic's R_eq. Tolerance: R_eq within 2 % at V_C min and max (the wiring
resistance in series with a 20-30 kohm terminal is ohms; the gap comes from diffusion areas the extraction
computes and the schematic does not)."""
import json
from pathlib import Path

import numpy as np
import pytest

from trio_ohm import evidence, extract, netlist, sizing
from trio_ohm.errors import ToolError
from trio_ohm.kits import get_kit
from trio_ohm.layout import draw_cell

DATA = Path(__file__).parent / "data" / "example_sizing.json"


def small():
    s = json.loads(DATA.read_text())
    s["trim"]["bits"] = 2
    s["trim"]["mid_code"] = 2
    s["devices"]["mr"]["m"] = 2
    return s


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("pex")
    data = small()
    gds = tmp / "cell.gds"
    draw_cell(data, gds)
    pins = netlist.cell_pins(2)
    res = extract.extract(gds, data["cell"], pins, tmp / "pex")
    return data, pins, res, tmp


def test_extracted_netlist_has_parasitics_ports_and_kit_models(extracted):
    data, pins, res, _ = extracted
    text = Path(res["netlist"]).read_text()
    head = next(ln for ln in text.splitlines() if ln.lower().startswith(f".subckt {data['cell']}"))
    assert head.split()[2:] == pins
    assert res["capacitors"] > 20 and res["c_total"] > 50e-15
    assert extract.device_models(text) <= extract.ALLOWED_MODELS
    # the terminal itself carries wiring capacitance
    assert any(ln.startswith("C") and "in" in ln.split()[1:3] for ln in text.splitlines())


def test_port_mismatch_is_an_error():
    text = ".subckt top in vc sg vdd vss tn0\n.ends\n"
    with pytest.raises(ToolError, match="missing \\['tn1'\\]"):
        extract.enforce_ports(text, "top", ["in", "vc", "sg", "vdd", "vss", "tn0", "tn1"])
    reordered = extract.enforce_ports(".subckt top vss in vc sg vdd tn0\n.ends\n", "top",
                                      ["in", "vc", "sg", "vdd", "vss", "tn0"])
    assert reordered.startswith(".subckt top in vc sg vdd vss tn0")


def test_extracted_req_matches_schematic(extracted):
    data, pins, res, tmp = extracted
    kit = get_kit("sg13g2")
    sch = tmp / "sch.spice"
    sch.write_text(netlist.render_cell(data))
    vpk = sizing.load_spec()["conditions"]["signal_amplitude"]
    r = {}
    for name, nl in (("sch", sch), ("pex", Path(res["netlist"]))):
        out = evidence.iv_at(kit, data, nl, "typ", 27.0, data["trim"]["mid_code"], tmp / name)
        r[name] = np.array([out["r_max"]["r_eq"], out["r_min"]["r_eq"]])
    assert np.all(abs(r["pex"] / r["sch"] - 1) < 0.02), r


def test_wrapped_header_is_read_whole():
    """Magic wraps a long port list onto + lines (the pair): every port must still be seen."""
    pins = ["ina", "inb", "vc", "sg", "vdd", "vss"] + [f"tna{i}" for i in range(7)] + [f"tnb{i}" for i in range(7)]
    text = (".subckt p " + " ".join(reversed(pins[:12])) + "\n+ " + " ".join(reversed(pins[12:])) +
            "\nX0 a b c d sg13_hv_nmos w=1u l=1u\n.ends\n")
    out = extract.enforce_ports(text, "p", pins)
    assert out.splitlines()[0] == ".subckt p " + " ".join(pins)
    assert out.splitlines()[1].startswith("X0")


def test_merged_fingers_take_the_pcell_form():
    """Magic's 'w=W M=n' becomes 'w=nW ng=n' (the kit draws dW once per instance: see extract.merged_as_fingers)."""
    from trio_ohm.extract import merged_as_fingers
    line = "X12 sg vc in sg sg13_hv_nmos ad=0.3145p pd=2.53u as=0.17575p ps=1.305u w=0.925u l=10u M=2"
    out = merged_as_fingers(line + "\nX1 a b c d sg13_hv_nmos w=1u l=1u\n").splitlines()
    assert out[0].split()[-1] == "ng=2" and " M=" not in out[0]
    vals = dict(t.split("=") for t in out[0].split()[6:])
    assert abs(float(vals["w"]) - 1.85e-6) < 1e-12 and abs(float(vals["ad"]) - 0.629e-12) < 1e-18
    assert vals["l"] == "10u" and out[1] == "X1 a b c d sg13_hv_nmos w=1u l=1u"
