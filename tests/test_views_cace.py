"""The CACE datasheet: cace_format 5.2 YAML whose limits are the fixed spec's, and testbenches that netlist."""
import json
from pathlib import Path

import yaml

from trio_ohm import netlist, sizing, views
from trio_ohm.kits import get_kit

DATA = Path(__file__).parent / "data" / "example_sizing.json"


def _cace_folder(tmp_path):
    """The example cell's CACE folder (symbol + datasheet YAML): (data, spec, pins, YAML path)."""
    data = json.loads(DATA.read_text())
    spec = sizing.load_spec()
    pins = netlist.cell_pins(data["trim"]["bits"])
    cace = tmp_path / "cace"
    views.write_symbol(data, pins, data["cell"], f"{data['cell']}.spice", cace / "templates", n_analog=5)
    return data, spec, pins, views.write_cace(data, spec, pins, cace)


def test_cace_datasheet_carries_the_spec_and_netlists(tmp_path):
    data, spec, pins, yml = _cace_folder(tmp_path)
    ds = yaml.safe_load(yml.read_text())
    assert str(ds["cace_format"]) == "5.2" and ds["name"] == data["cell"]
    assert list(ds["pins"]) == pins
    p = ds["parameters"]
    rows = spec["rows"]
    assert p["i_q"]["spec"]["i_q"]["maximum"]["value"] == rows["i_q"]["max"]
    assert p["pole"]["spec"]["f_c"]["minimum"]["value"] == rows["pole_at_rmax"]["min"]
    assert p["thd"]["spec"]["thd"]["maximum"]["value"] == rows["thd"]["max"]
    assert p["offset"]["spec"]["offset"]["maximum"]["value"] == rows["offset_trimmed"]["max"]
    assert p["area"]["spec"]["area"]["maximum"]["value"] == rows["area"]["max"]
    kit = get_kit("sg13g2")
    for name, par in p.items():
        tool = par["tool"]
        if isinstance(tool, dict) and "ngspice" in tool:
            sch = yml.parent / "templates" / tool["ngspice"]["template"]
            text = views.xschem_netlist(kit, sch, tmp_path / f"{name}.spice").read_text()
            assert "CACE{" in text and f"x1 IN VC SG VDD VSS" in text


def _cace_substitute(text: str, values: dict) -> str:
    """What CACE does to a testbench: CACE{name} -> value, then CACE[expression] -> its Python value."""
    import re
    for k, v in values.items():
        text = text.replace(f"CACE{{{k}}}", str(v))
    return re.sub(r"CACE\[(.*?)\](?=\s|$)", lambda m: repr(eval(m.group(1))), text, flags=re.M)


def test_cace_testbenches_measure_the_cell(tmp_path):
    """Each testbench, with the conditions filled in as CACE would, runs in ngspice and measures the cell."""
    import re
    from trio_ohm import spice
    data, spec, pins, _ = _cace_folder(tmp_path)
    kit = get_kit("sg13g2")
    (tmp_path / f"{data['cell']}.spice").write_text(netlist.render_cell(data))
    got = {}
    for name in ("r_eq", "i_q", "offset", "pole", "thd"):
        text = views.xschem_netlist(kit, tmp_path / "cace" / "templates" / f"{name}.sch", tmp_path / f"{name}_x.spice").read_text()
        deck = _cace_substitute(text, {"corner": "mos_tt", "temperature": 27, "vdd": data["supply"],
                                       "vsg": data["v_sg"], "vc": data["vc"]["min"], "code": data["trim"]["mid_code"],
                                       "simpath": str(tmp_path), "filename": name, "N": 0})
        deck = re.sub(r"^\*\*\.subckt.*$|^\*\*\.ends.*$", "", deck, flags=re.M)
        spice.write_deck(kit, tmp_path, f"{name}.cir", deck)
        spice.run_deck(kit, tmp_path / f"{name}.cir")
        got[name] = float((tmp_path / f"{name}_0.data").read_text().split()[-1])
    rows = spec["rows"]
    assert abs(got["r_eq"] / data["req"]["max"] - 1) < 0.02
    assert 0 < got["i_q"] < rows["i_q"]["max"]
    assert abs(got["offset"]) < rows["offset_trimmed"]["max"]
    assert got["pole"] > rows["pole_at_rmax"]["min"]
    assert 0 < got["thd"] < rows["thd"]["max"]
