"""The GVCPR block (src/trio_ohm/blocks/gvcpr, issue 18): each test asserts a measured figure against its limit or a
reference (the committed sign-off, the spec, the paper)."""
from __future__ import annotations

import json
import math
from dataclasses import replace
from pathlib import Path

import pytest
import yaml

from trio_ohm import unmet
from trio_ohm.blocks.vcr import benches
from trio_ohm.blocks.gvcpr import compare, layout as L2, rails as RL, run as R, size as S
from trio_ohm.kits import get_kit

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "gvcpr"
SIGNOFF = json.loads((BLOCK / "signoff.json").read_text())
SIZING = R.load_sizing()
KIT = get_kit("sg13g2")


def _typ(view, row):
    return next(e for e in SIGNOFF["rows"][view] if e["row"] == row)["values"]["typ/27C"]


def test_supplies_are_the_thresholds():
    """G1: sg - vss and vdd - sg are the characterized saturation thresholds at typ 27 C (5 mV grid)."""
    s = SIZING["supplies"]
    vtn = S.dev(KIT, "n", l_um=SIZING["devices"]["m2"]["l"])["vt_sat"]
    vtp = S.dev(KIT, "p", l_um=SIZING["devices"]["m1"]["l"])["vt_sat"]
    assert abs((s["sg"] - s["vss"]) - vtn) <= 0.0026
    assert abs((s["vdd"] - s["sg"]) - vtp) <= 0.0026


def test_matching_condition_as_drawn():
    """G4 / G5 on the devices as sized: k'_sat W3/L3 within one M3 finger of n2 k'_lin W2/L2, and M1's saturated k
    equal to M3's (the paper's one matching condition) within 2 %."""
    h, d = SIZING["hand"], SIZING["devices"]
    k2 = h["kp"]["n_lin"] * d["m2"]["w"] / d["m2"]["l"]
    k3 = h["kp"]["n_sat"] * d["m3"]["w"] / d["m3"]["l"]
    k1 = h["kp"]["p_sat"] * d["m1"]["w"] / d["m1"]["l"]
    finger = h["kp"]["n_sat"] * d["m3"]["wf"] / d["m3"]["l"]
    assert abs(k3 - h["n2"] * k2) <= finger
    assert abs(k1 / k3 - 1) < 0.02


def test_sizing_measured_at_typ(tmp_path):
    """ngspice on the committed netlist at typ 27 C: R_eq at V_C,min on the request (1.75 kohm, 2 %), the paper's
    3.5:1 inside the fixed V_C range, quasi-static THD at 100 mV under the 1 % limit at both ends."""
    (r_hi, thd_hi), (r_lo, thd_lo) = S.measure(KIT, SIZING, tmp_path)
    assert abs(r_hi / S.R_MAX - 1) < 0.02
    assert r_hi / r_lo >= S.RATIO
    assert max(thd_hi, thd_lo) <= 1.0


def test_vcr_bench_runs_on_the_gvcpr(tmp_path):
    """The VCR's dc and power benches on the signed-off cell (rails.CELL: pins in vc sg vdd vss, no trim bits)
    reproduce the committed schematic sign-off at typ 27 C (tuning ratio and power within 0.5 %)."""
    net = tmp_path / f"{RL.CELL}.spice"
    net.write_text(RL.netlist(KIT))
    dut = replace(R.make_dut(RL.sizing(), "schematic", net), subckt=RL.CELL, pair_subckt=RL.PAIR)
    dc = benches.run("dc", dut, KIT, "typ", 27.0, tmp_path / "dc")
    assert dc["tuning_ratio"] == pytest.approx(_typ("schematic", "tuning_ratio"), rel=5e-3)
    p = R.run_power(dut, KIT, tmp_path, "typ", 27.0)
    assert p["p_max"] == pytest.approx(_typ("schematic", "power"), rel=5e-3)
    assert p["p_max"] > 0


def test_block_holds_no_ideal_element():
    """The cell (rails.CELL) as committed and as generated: every element inside the cell is a kit hv MOS (no source,
    switch, resistor or controlled source); its netlist is what rails.py generates."""
    text = (R.HERE / f"{RL.CELL}.spice").read_text()
    assert text == RL.netlist(KIT)
    body = text.split(f".subckt {RL.CELL} ")[1].split(f".ends {RL.CELL}")[0].splitlines()[1:]
    elems = [ln.split() for ln in body if ln.strip() and not ln.startswith("*")]
    assert len(elems) == len(RL.SIZES)
    assert all(e[0][0] == "X" and e[5] in (KIT.nmos.model, KIT.pmos.model) for e in elems)


def test_rails_track_the_thresholds(tmp_path):
    """G11, ngspice at typ -40 / 27 / 125 C: the rails the block makes follow the devices' thresholds. M3's V_GS at
    v = 0 (sg - vn, set by its replica NF at a fixed current density) falls with temperature by more than half of
    the characterized V_TN,sat's fall (the rest is the log term of a fixed density, n U_T ln(J/J_spec), which grows
    with T), and M1's V_SG (vp - sg) falls too; the quiescent current from sg (M3 + M4 at v = 0) then stays within
    +-25 % over -40..125 C, where round 1's fixed supplies let it grow 13-fold (blocks/gvcpr history, 124.7 uW)."""
    ops = {t: RL.operating_points_at(KIT, "typ", t, tmp_path / f"op{t}") for t in (-40, 27, 125)}
    vtn = {t: S.dev(KIT, "n", "typ", str(t), RL.SIZES["M3"][3])["vt_sat"] for t in (-40, 27, 125)}
    d_vt = vtn[-40] - vtn[125]
    assert d_vt > 0.15
    assert ops[-40]["vgs3"][0] - ops[125]["vgs3"][0] > 0.5 * d_vt
    assert ops[-40]["vsgp"][0] - ops[125]["vsgp"][0] > 0.5 * d_vt
    isg = [o["isg"][0] for o in ops.values()]
    assert max(isg) / min(isg) < 1.25 ** 2
    assert min(o["vn"][0] for o in ops.values()) > 0.0


def test_layout_draws_the_netlist():
    """layout.check_fingers: every device of the netlist drawn with its fingers and finger width; a device
    whose width changes in the netlist and not in the drawing (M3, drawn in M2's diffusion) is refused."""
    L2.check_fingers()
    saved = RL.SIZES["M3"]
    try:
        RL.SIZES["M3"] = (saved[0], saved[1], saved[2] + 1.0, saved[3], saved[4])
        with pytest.raises(ValueError):
            L2.check_fingers()
    finally:
        RL.SIZES["M3"] = saved


def test_signoff_is_consistent_with_its_rows_and_spec():
    """signoff.json: limits are spec.yaml's, each row's worst is the extreme of its 15 values with the status its
    limit gives, `pass` is (layout clean and every extracted row PASS)."""
    spec = yaml.safe_load((R.HERE / "spec.yaml").read_text())["rows"]
    assert set(SIGNOFF["spec"]["rows"]) == set(spec)
    for view in ("schematic", "extracted"):
        rows = {e["row"]: e for e in SIGNOFF["rows"][view]}
        assert set(rows) == set(spec)
        for name, e in rows.items():
            assert e["min_limit"] == spec[name].get("min") and e["max_limit"] == spec[name].get("max")
            vals = e["values"]
            assert len(vals) == (1 if name == "area" else 15), name
            worst = min(vals.values()) if e["min_limit"] is not None else max(vals.values())
            assert e["worst"] == worst
            ok = worst >= e["min_limit"] if e["min_limit"] is not None else worst <= e["max_limit"]
            assert e["status"] == ("PASS" if ok else "FAIL"), name
    lay = SIGNOFF["layout"]["blocks"][0]
    assert SIGNOFF["layout"]["clean"] == (lay["drc"] == 0 and lay["lvs"])
    assert SIGNOFF["pass"] == (SIGNOFF["layout"]["clean"] and all(e["status"] == "PASS" for e in SIGNOFF["rows"]["extracted"]))
    assert SIGNOFF["plan"]["mc"] == 200 and len(SIGNOFF["plan"]["corners"]) * len(SIGNOFF["plan"]["temps"]) == 15


def test_failing_rows_are_in_the_unmet_list():
    """Every failing extracted row of blocks/gvcpr is one row of docs/unmet.md's list, at its worst condition; no
    VCR row (offset_trimmed, i_q) is asked of the GVCPR (its signoff.json names its own spec)."""
    rows = [u for u in unmet.unmet_rows(ROOT / "blocks") if u["block"] == "gvcpr"]
    failing = {e["row"]: e for e in SIGNOFF["rows"]["extracted"] if e["status"] != "PASS"}
    assert {u["row"] for u in rows} == set(failing)
    for u in rows:
        assert u["condition"] == failing[u["row"]]["worst_condition"]
        assert f"| gvcpr | {u['spec_row']} | {u['row']} |" in (ROOT / "docs" / "unmet.md").read_text()


def test_unmet_reads_a_blocks_own_spec(tmp_path):
    """A sign-off that carries its own spec rows is checked against those: a row it lacks is 'not signed off', the
    project's rows are not asked of it."""
    d = tmp_path / "blocks" / "x"
    d.mkdir(parents=True)
    own = {"alpha": {"figure": "alpha", "unit": "", "min": 1.0}, "beta": {"figure": "beta", "unit": "V", "max": 2.0}}
    rec = {"spec": {"rows": own}, "layout": {"clean": True, "blocks": []},
           "rows": {"extracted": [{"row": "alpha", "worst": 3.0, "status": "PASS", "worst_condition": "typ/27C"}]}}
    (d / "signoff.json").write_text(json.dumps(rec))
    got = unmet.unmet_rows(tmp_path / "blocks")
    assert [(u["row"], u["spec_row"]) for u in got] == [("beta", 2)]


def test_comparison_is_current(tmp_path):
    """docs/comparison.md is what the committed sign-offs give (regenerate: make comparison)."""
    out = tmp_path / "comparison.md"
    compare.main(["--blocks", str(ROOT / "blocks"), "-o", str(out)])
    assert out.read_text() == (ROOT / "docs" / "comparison.md").read_text()


def test_fom_reproduces_the_paper():
    """Eq. 16 computed as compare.fom does, on seed 001's own Table I figures, lands in its Fig. 17 decade
    (1e13..1e15 for 'this work') and above the other references' there (e.g. [9]: 411-800 ohm, +-0.75 V, 57.46 um^2)."""
    p = next(iter(compare.PAPERS.values()))
    f = compare.fom(p["r_max"], p["r_min"], p["supply"], p["gate_um2"])
    assert 1e13 < f < 1e15
    assert f > compare.fom(800, 411, 1.5, 57.46)


@pytest.mark.slow
def test_layout_is_clean(tmp_path):
    """The block's layout as built (rails.CELL): kit DRC full deck 0 items, LVS match, extraction with the
    schematic's ports, area as committed."""
    from trio_ohm.blocks.gvcpr import build as B2
    rec = B2.build(tmp_path / "layout", progress=lambda *_: None)
    assert rec["drc"]["count"] == 0 and rec["lvs"]["match"]
    assert rec["area_um2"] == pytest.approx(SIGNOFF["layout"]["blocks"][0]["area_um2"], abs=0.1)
    head = next(ln for ln in Path(rec["extraction"]["netlist"]).read_text().splitlines() if ln.startswith(".subckt"))
    assert head.split()[2:] == RL.PINS
    assert not math.isnan(rec["extraction"]["c_total"]) and rec["extraction"]["c_total"] > 0
