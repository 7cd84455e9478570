"""trio-ohm size: parsing, the verdict on a request, and the sized cell measured by ngspice."""
import json

import pytest
from click.testing import CliRunner

from trio_ohm import blocks
from trio_ohm.blocks.vcr import sizing
from trio_ohm.cli import main
from trio_ohm.errors import UsageError
from trio_ohm.kits import get_kit
from trio_ohm.blocks.vcr.variants import VARIANTS

SPEC = sizing.load_spec()
# every name the registry builds, in its order (a new block folder needs no edit here)
KNOWN = ", ".join(n for b in blocks.all_blocks() for n in b.names())


def test_the_registry_names_every_vcr_variant_and_the_other_blocks():
    names = KNOWN.split(", ")
    assert set(VARIANTS) <= set(names) and {"opamp", "gvcpr", "ina"} <= set(names)
    assert len(names) == len(set(names))


@pytest.mark.parametrize("text,ohms", [("8k", 8e3), ("8K", 8e3), ("8e3", 8e3), ("8000", 8e3), ("8kohm", 8e3),
                                       ("1.2M", 1.2e6), ("24.5k", 24.5e3)])
def test_parse_resistance(text, ohms):
    assert sizing.parse_resistance(text) == pytest.approx(ohms)


BAD = [
    (["--req", "24k:8k"], "MIN must be below MAX"),
    (["--req", "abc"], "must be MIN:MAX"),
    (["--req", "abc:8k"], "cannot read resistance 'abc'"),
    (["--req", "-8k:24k"], "cannot read resistance '-8k'"),
    (["--req", "8 k:24k"], "cannot read resistance '8 k'"),
    (["--req", "8k:24kV"], "cannot read resistance '24kV'"),
    (["--use", "gain"], f"unknown variant 'gain'; known variants: {KNOWN}"),
    (["--kit", "sky130"], "unknown kit 'sky130'; known kits: sg13g2"),
    (["--supply", "5"], "--supply 5 V: the sg13g2 hv devices take 1.8 V to 3.6 V"),
    (["--supply", "1.2"], "--supply 1.2 V"),
    (["--trim-bits", "0"], "--trim-bits 0: give 1 to 8 bits"),
]


@pytest.mark.parametrize("args,msg", BAD)
def test_bad_input_is_one_line_nonzero_and_writes_nothing(tmp_path, args, msg):
    out = tmp_path / "out"
    r = CliRunner().invoke(main, ["size", *args, "-o", str(out)])
    assert r.exit_code == 2
    assert msg in r.output
    assert len(r.output.strip().splitlines()) == 1
    assert not out.exists()


@pytest.fixture(scope="module")
def sized():
    kit = get_kit("sg13g2")
    return {v: sizing.size(kit, v, 3.3, None) for v in VARIANTS}


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_each_variant_sizes_with_defaults(sized, variant):
    res = sized[variant]
    assert res.feasible, res.reasons
    d = res.data
    s = d["simulated"]
    # ngspice puts R_max where it was asked (1 %), R_min at V_DD at or below the request, the offset at mid code
    # near zero, THD inside the goal; the V_C range is [V_C,min, V_DD]
    assert s["r_max"]["r_eq"] == pytest.approx(d["req_asked"]["max"], rel=0.01)
    assert s["r_min"]["r_eq"] <= d["req_asked"]["min"] * 1.001
    assert d["vc"]["max"] == d["supply"]
    assert abs(s["r_max"]["offset"]) < SPEC["rows"]["offset_trimmed"]["max"]
    for end in ("r_max", "r_min"):
        assert s[end]["thd_pct"] <= SPEC["rows"]["thd"]["max"] * sizing.THD_TARGET_FRACTION + 1e-9
    assert d["i_supply_worst"]["value"] <= SPEC["rows"]["i_q"]["max"]
    assert d["trim"]["range_current"] >= d["trim"]["range_needed"]
    assert d["predicted"]["pole_at_rmax"] >= SPEC["rows"]["pole_at_rmax"]["min"]
    # the worst tuning ratio over every spec condition (quasi-static, ideal trim) meets row 1
    assert d["window"]["ratio"] >= SPEC["rows"]["tuning_ratio"]["min"]
    assert min(c["ratio"] for c in d["conditions"].values()) >= SPEC["rows"]["tuning_ratio"]["min"]


def test_mirror_tracks_m3_over_every_condition(sized):
    """M1 mirrors a replica of M3 (MN): the mid-code offset moves by under 0.5 % of I3 R_max over the five corners
    and -40..125 C, where M1 biased from the rails drifted by 10 % (40-46 mV)."""
    for v, res in sized.items():
        assert res.data["a0_spread_rel"] < 0.005, v
        offsets = [c["offset_mid_code"] for c in res.data["conditions"].values()]
        assert max(offsets) - min(offsets) < 0.01 * res.data["req"]["max"] * res.data["i3_sim"], v


def test_variants_keep_their_objectives(sized):
    """filter-tune has the lowest R and widest band, micro-bias the least current, gain-set keeps its pair-matching
    margin (Monte Carlo of M2 + M3); I_q R_max is fixed by the topology, so the least current goes with the highest R."""
    iq = {v: r.data["i_supply_worst"]["value"] for v, r in sized.items()}
    assert iq["micro-bias"] == min(iq.values())
    rmin = {v: r.data["req"]["min"] for v, r in sized.items()}
    assert rmin["filter-tune"] == min(rmin.values())
    limit = SPEC["rows"]["pair_mismatch_sigma"]["max"]
    for v, r in sized.items():
        mc = r.data["pair_sigma_mc"]
        assert mc["sigma"] * 100 <= limit * VARIANTS[v].pair_sigma_target * 1.04, v


def test_low_noise_variant_halves_the_mirror_gain(sized):
    """gain-set-ln: MN is two of M3's fingers and MP two of M1's (mirror 2:1 where gain-set's is 4:1), so the
    replica carries I3/2 and the supply current rises by about I3/4, still inside row 2; the replica's area is
    twice gain-set's at a longer L (the variant's pair-mismatch target is tighter); the PMOS mirror MP/M1 is longer
    still (its flicker noise power falls as 1/L^2), MN keeps M3's fingers (the replica tracks M3)."""
    ln, gs = sized["gain-set-ln"].data, sized["gain-set"].data
    d, g = ln["devices"], gs["devices"]
    assert d["mn"]["ng"] == d["mp"]["ng"] == 2 and d["m3"]["ng"] == d["m1"]["ng"] == 4
    assert d["mn"]["w"] == pytest.approx(d["m3"]["w"] / 2)
    assert d["mn"]["w"] * d["mn"]["l"] > 2 * g["mn"]["w"] * g["mn"]["l"]
    assert d["m3"]["l"] > g["m3"]["l"] and d["mn"]["l"] == d["m3"]["l"]
    assert d["m1"]["l"] == d["mp"]["l"] == pytest.approx(VARIANTS["gain-set-ln"].mirror_l)
    assert d["m1"]["l"] > d["m3"]["l"]
    i_sup = ln["i_supply_worst"]["value"]
    assert gs["i_supply_worst"]["value"] < i_sup <= SPEC["rows"]["i_q"]["max"]


def test_too_wide_range_is_refused_with_reason_nearest_and_family():
    res = sizing.size(get_kit("sg13g2"), "gain-set", 3.3, (8e3, 24e3))
    assert not res.feasible
    why = res.reasons[0]
    assert "wider than one cell can tune" in why and "Nearest one-cell requests" in why
    n_cells = int(why.split("Smallest family covering it: ")[1].split()[0])
    ratio = float(why.split("One cell tunes at most ")[1].split(":")[0])
    assert ratio ** n_cells >= 3.0 > ratio ** (n_cells - 1)


def test_current_limited_request_is_refused():
    res = sizing.size(get_kit("sg13g2"), "filter-tune", 3.3, (2e3, 3e3))
    assert not res.feasible
    assert any("I_q" in r and "limit" in r for r in res.reasons)


def test_cli_writes_reports_and_exits_one_when_infeasible(tmp_path):
    r = CliRunner().invoke(main, ["size", "--req", "8k:24k", "--use", "gain-set", "-o", str(tmp_path)])
    assert r.exit_code == 1
    assert "Not feasible as asked" in r.output
    d = json.loads((tmp_path / "sizing.json").read_text())
    assert d["feasible"] is False and d["req_asked"] == {"min": 8e3, "max": 24e3}
    assert (tmp_path / "sizing.md").read_text().startswith("# trio-ohm sizing: gain-set")


def test_hand_analysis_agrees_with_simulation(sized):
    """The square-law hand analysis (eqs. H1-H4, 7', 5') predicts the diode current I3 at R_max within 25 % and the
    largest tuning ratio within 25 % of what ngspice finds; W2/W3 it underestimates (moderate inversion of M2 at
    V_C,min and mobility degradation), which the window search corrects: the sizing reports both."""
    for v, res in sized.items():
        d = res.data
        assert d["i3_sim"] == pytest.approx(d["hand"]["i3"], rel=0.25), v
        assert d["simulated"]["tuning_ratio"] == pytest.approx(d["hand"]["ratio_max"], rel=0.25), v
        assert 1.0 <= d["devices"]["m2"]["w"] / d["devices"]["m3"]["w"] / d["hand"]["rho_w"] <= 2.0, v


def test_the_written_cell_is_balanced_at_its_mid_code(sized):
    """The sizing's last state is balanced: the cell as written (its final DAC, whatever bit count the measured spread
    of a0 asked for) sits within a trim LSB of signal ground at the mid code (typ, 27 C, V_C,min)."""
    kit = get_kit("sg13g2")
    for v, res in sized.items():
        d = res.data
        f = sizing.simulate_cell(kit, d, [d["vc"]["min"]])[0]
        assert abs(f["offset"]) < d["trim"]["lsb_voltage_at_rmax"], (v, f["offset"])
