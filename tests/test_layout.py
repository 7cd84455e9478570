"""Layout stage: the placement plan and the netlists agree, the drawn cell and pair keep their matching and their
wells as planned, the kit's full DRC deck (density included) and its LVS, area (broken layouts: the planted faults
of test_planted.py)."""
from __future__ import annotations

import json
import os
from pathlib import Path

import pytest

DATA = Path(__file__).parent / "data" / "example_sizing.json"
# The kit's DRC deck and the Python that runs it: a test that needs them FAILS when they are missing (never
# skips): the fixture layout_tools in conftest.py names what is missing.
needs_kit = pytest.mark.usefixtures("layout_tools")


def example():
    return json.loads(DATA.read_text())


def small(bits=2):
    """A small variant of the example (fast CI): fewer trim bits, a shorter reference (conftest.small_sizing)."""
    from conftest import small_sizing
    return small_sizing(bits)


def draw_and_check(s, tmp: Path, pair=False, backend="laygo2"):
    from trio_ohm.checks import run_drc, run_lvs
    from trio_ohm.blocks.vcr.layout.lvs_netlist import lvs_netlist
    from trio_ohm.blocks.vcr.layout.backends import draw_cell
    gds = tmp / "cell.gds"
    info = draw_cell(s, gds, pair=pair, backend=backend)
    net = tmp / "cell.spice"
    net.write_text(lvs_netlist(s, pair))
    drc = run_drc(gds, info["cell"], tmp / "drc")
    lvs = run_lvs(gds, net, info["cell"], tmp / "lvs")
    return info, drc, lvs


def _lines(text: str, prefix: str) -> dict:
    """Device lines of a netlist by name (prefix stripped): [terminals, params]."""
    out = {}
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0].startswith(prefix):
            out[w[0][len(prefix):]] = w[1:]
    return out


def test_plan_and_netlists_agree():
    """Pins in order; every device of the circuit in the LVS reference with its nets and its drawn W, L, fingers;
    the schematic holds the same dummies (names, nets, geometry) and the same well as the LVS netlist."""
    from trio_ohm.blocks.vcr import dac
    from trio_ohm.blocks.vcr.layout.lvs_netlist import lvs_netlist
    from trio_ohm.blocks.vcr.layout.plan import make_plan
    from trio_ohm.blocks.vcr.layout.plan import dummy_units, iso_wells
    from trio_ohm.blocks.vcr.netlist import render_cell
    s = example()
    bits = s["trim"]["bits"]
    lvs, sch = lvs_netlist(s), render_cell(s)
    head = next(ln for ln in lvs.splitlines() if ln.startswith(".subckt"))
    assert head.split()[2:] == ["in", "vc", "sg", "vdd", "vss"] + [f"tn{i}" for i in range(bits)]
    m = _lines(lvs, "M")
    d = s["devices"]
    um = lambda v: f"{v * 1e6:g}u"
    expect = {"3": ("in in vss vss", d["m3"]["w"], d["m3"]["ng"]), "N": ("gp sg vss vss", d["mn"]["w"], 1),
              "P": ("gp gp vdd vdd", d["mp"]["w"], 1), "1": ("in gp vdd vdd", d["m1"]["w"], d["m1"]["ng"]),
              "2": ("in vc sg in", d["m2"]["w"], d["m2"]["ng"]),
              "R": ("gt gt vdd vdd", d["mr"]["w"] * d["mr"]["m"], dac.reference(s).fingers)}
    for k in range(d["mnr"]["ns"]):
        lo, hi = ("vss" if k == 0 else f"nr{k}"), ("gt" if k == d["mnr"]["ns"] - 1 else f"nr{k + 1}")
        expect[f"NR{k}"] = (f"{hi} sg {lo} vss", d["mnr"]["w"], 1)
    for i in range(bits):
        expect[f"T{i}"] = (f"in gt ts{i} vdd", 2 ** i * d["m1_trim"]["w"], 2 ** i)
        expect[f"S{i}"] = (f"ts{i} tn{i} vdd vdd", 2 ** i * d["sw"]["w"], 2 ** i)
    for name, (nets, w, ng) in expect.items():
        assert " ".join(m[name][:4]) == nets, name
        assert f"W={um(w)}" in m[name] and f"ng={ng}" in m[name], (name, m[name])
        assert f"X{'M' + name} {nets} " in sch, name            # the schematic has it on the same nets
    # dummies: drawn (plan) = LVS = schematic, one finger each, every terminal on one net
    dums = dummy_units(s)
    plan = make_plan(s)
    ends = [(r.pieces[0].fingers[0], r.pieces[-1].fingers[-1]) for r in plan.rows()]
    assert all(a.dummy and b.dummy for a, b in ends)                      # a dummy at both ends of every row
    assert sorted(u.name for u in dums) == sorted("M" + k for k in m if k.startswith("D")) == \
        sorted(k for k in _lines(sch, "X") if k.startswith("MD"))
    assert {u.s for u in dums if u.name.startswith("MDW")} == {"in"}     # in M2's well: on the terminal
    assert all(len(set(m[u.name[1:]][:4])) == 1 for u in dums)           # every terminal on one net
    # the well: one isolbox on in, in both netlists, the size the plan draws
    (w,) = iso_wells(s)
    assert w["net"] == "in" and f"XISO in in vss isolbox l={w['l'] * 1e6:g}u w={w['w'] * 1e6:g}u" in sch
    assert f"DISO in iso_tub vss isolbox l={w['l'] * 1e6:g}u w={w['w'] * 1e6:g}u" in lvs
    pair = lvs_netlist(s, pair=True)
    assert pair.splitlines()[2].split()[1:8] == ["trio_gain_set_pair", "ina", "inb", "vc", "sg", "vdd", "vss"]
    assert [w["net"] for w in iso_wells(s, pair=True)] == ["ina", "inb", "ina"]


def test_layers_only_in_kit_module():
    """No GDS layer numbers outside the kit layout module (spot check of the backend sources)."""
    import re
    src = Path(__file__).parents[1] / "src" / "trio_ohm" / "layout"
    for f in src.glob("*.py"):
        assert not re.search(r"\(\s*(1|5|8|10|30|31|32|44)\s*,\s*(0|2|22|25|31)\s*\)", f.read_text()), f


def _centroid(b, names: tuple) -> tuple:
    """Mean (x, y) of the gate centres of every finger whose device name is in names."""
    pts = []
    for rp in b.nrows + b.prows + [w.rp for w in b.wells]:
        for pp in rp.pps:
            y0, y1 = rp.act_y(pp)
            for k, f in enumerate(pp.piece.fingers):
                if f.name in names:
                    x0, x1 = pp.gate_x(k)
                    pts.append(((x0 + x1) / 2, (y0 + y1) / 2))
    assert pts, names
    return (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))


def test_pair_common_centroid():
    """As planned and placed: M2A/M2B, M3A/M3B, M1A/M1B, the MNR stacks, the references MRA/MRB and every DAC bit
    i >= 1 (MTA<i>/MTB<i> and their switches) share a centroid in x and y (within 5 nm); the one-finger replicas
    MNA/MNB and MPA/MPB sit side by side at that centroid (mirrored about it), bit 0 mirrored about the centre;
    M2 A | B | A in three wells, each on its own terminal. (The layout check reads the same from the GDS:
    test_layout_check.py.)"""
    import klayout.db  # noqa: F401  (missing: an ImportError, a failure, not a skip)
    from trio_ohm.blocks.vcr.layout.backends import build_cell
    b, _, _ = build_cell(example(), True, "klayout", tap_h=0.8)
    stack = lambda t: tuple(f"MNR{t}{k}" for k in range(example()["devices"]["mnr"]["ns"]))
    bits = example()["trim"]["bits"]
    dac = [((f"M{k}A{i}",), (f"M{k}B{i}",)) for i in range(1, bits) for k in "TS"] + [(("MRA",), ("MRB",))]
    for a, c in ((("M2A",), ("M2B",)), (("M3A",), ("M3B",)), (("M1A",), ("M1B",)), (stack("A"), stack("B")),
                 (("M3A",), ("MNA", "MNB")), (("M1A",), ("MPA", "MPB")), *dac, (("M3A",), ("MTA0", "MTB0"))):
        ca, cb = _centroid(b, a), _centroid(b, c)
        dy = 0.1 if c[0] == "MPA" else 0.005        # MP's finger is wider than M1's: Activ edges aligned, not centres
        if c[0] == "MTA0":                          # bit 0 is in another row: only its x, the centre, is checked
            dy = float("inf")
        assert abs(ca[0] - cb[0]) < 0.005 and abs(ca[1] - cb[1]) < dy, (a, ca, c, cb)
    for a, c in (("MNA", "MNB"), ("MPA", "MPB")):
        ca, cb = _centroid(b, (a,)), _centroid(b, (c,))
        assert abs(ca[0] - cb[0]) < 10.0 and ca[1] == cb[1], (a, ca, c, cb)      # neighbours in one row
    assert [w.well.net for w in b.wells] == ["ina", "inb", "ina"]


def test_single_matching():
    """MN in M3's row with M3's finger geometry, at M3's centroid; MP between M1's fingers at M1's centroid."""
    import klayout.db  # noqa: F401  (missing: an ImportError, a failure, not a skip)
    from trio_ohm.blocks.vcr.layout.backends import build_cell
    b, _, _ = build_cell(example(), False, "klayout", tap_h=0.8)
    for a, c in (("M3", "MN"), ("M1", "MP")):
        ca, cc = _centroid(b, (a,)), _centroid(b, (c,))
        assert abs(ca[0] - cc[0]) < 0.005, (a, ca, c, cc)
    n1 = next(rp for rp in b.nrows if rp.row.name == "N1")
    geo = {(pp.wf, pp.L) for pp in n1.pps}
    assert len(geo) == 1                                      # MN, M3 and the dummies: one finger geometry


def test_wells_drawn_as_planned(tmp_path, example_pair):
    """The isolbox instances in the GDS have the size iso_wells gives the netlists (outer NWell box)."""
    import klayout.db  # noqa: F401  (missing: an ImportError, a failure, not a skip)
    import klayout.db as kdb
    from trio_ohm.kits import sg13g2_layout as T
    from trio_ohm.blocks.vcr.layout.backends import draw_cell
    from trio_ohm.blocks.vcr.layout.plan import iso_wells
    for pair in (False, True):
        s = example()
        info, gds = example_pair if pair else (draw_cell(s, tmp_path / "c.gds", fill=False), tmp_path / "c.gds")
        ly = kdb.Layout()
        ly.read(str(gds))
        top = ly.cell(info["cell"])
        r = kdb.Region(top.begin_shapes_rec(ly.find_layer(*T.L["recog_diode"]))).merged()
        got = sorted((round(p.bbox().width() * ly.dbu, 3), round(p.bbox().height() * ly.dbu, 3)) for p in r.each())
        want = sorted((round(w["l"] * 1e6, 3), round(w["w"] * 1e6, 3)) for w in iso_wells(s, pair))
        assert got == want, (pair, got, want)


@needs_kit
def test_small_cell_drc_lvs_clean(small_build):
    """Fast CI check: the 2-bit variant, built with its pair (conftest.small_build, shared with the planted faults of
    test_planted.py), passes the full DRC deck and LVS, both the cell and the pair; the pair's layout check too."""
    build, code, out = small_build
    assert code == 0, out
    info = json.loads((build / "build.json").read_text())
    blocks = {b["cell"]: b for b in info["layout"]["blocks"]}
    assert set(blocks) == {info["cell"], info["pair_cell"]}
    for b in blocks.values():
        assert b["drc"]["count"] == 0, b["drc"]["items_by_rule"]
        assert b["lvs"]["match"], b["cell"]
        assert b["area_um2"] > 0
    assert blocks[info["pair_cell"]]["check_layout"]["pass"], blocks[info["pair_cell"]]["check_layout"]
    assert info["layout"]["clean"]


# Area (boundary incl. fill) of the example as drawn on 2026-12-17 (the example sizing regenerated with the longer
# trim unit; the pair's DAC common centroid bit by bit: single 2,737 um^2, pair 5,498 um^2) + 3 %: compaction must
# not regress (+10 % would pass the spec's own limit). Spec row 8 asks <= 3000 um^2 per cell (pair 2 x 3000).
AREA_BOUND = {False: 2820.0, True: 5660.0}
AREA_SPEC = {False: 3000.0, True: 6000.0}


@pytest.mark.parametrize("pair", [False, True], ids=["single", "pair"])
def test_example_area_bound(tmp_path, pair, request):
    """Fast: the example (drawn with fill, no checks; the pair is conftest.example_pair) stays inside its measured
    area + 3 % and the spec, its densities inside the kit's windows with no fill frame around the core."""
    import klayout.db  # noqa: F401  (missing: an ImportError, a failure, not a skip)
    from trio_ohm.kits import sg13g2_layout as T
    from trio_ohm.blocks.vcr.layout.backends import draw_cell
    info = request.getfixturevalue("example_pair")[0] if pair else draw_cell(example(), tmp_path / "cell.gds")
    assert info["area_um2"] <= min(AREA_BOUND[pair], AREA_SPEC[pair]), info["area_um2"]
    dens = info["fill"]["density"]
    for lay, (lo, hi) in T.DENSITY.items():
        assert lo <= dens[lay] <= hi, (lay, dens[lay])
    assert info["fill"]["frame_um"] == 0.0


@needs_kit
def test_example_cell_drc_lvs_clean(tmp_path):
    """The example cell (about 45 s) in the fast set: full DRC deck 0, LVS match, area bound, PNG."""
    info, drc, lvs = draw_and_check(example(), tmp_path)
    assert drc["count"] == 0, drc["items_by_rule"]
    assert lvs["match"], lvs["log"]
    assert info["area_um2"] <= AREA_BOUND[False], info["area_um2"]
    from trio_ohm.layout import render_png
    assert render_png(tmp_path / "cell.gds", tmp_path / "cell.png").stat().st_size > 1000


@needs_kit
@pytest.mark.slow
def test_example_pair_drc_lvs_clean(tmp_path):
    info, drc, lvs = draw_and_check(example(), tmp_path, pair=True)
    assert drc["count"] == 0, drc["items_by_rule"]
    assert lvs["match"], lvs["log"]
    assert info["area_um2"] <= AREA_BOUND[True], info["area_um2"]


@needs_kit
@pytest.mark.slow
@pytest.mark.parametrize("bits", [3, 6])
def test_other_trim_widths_drc_lvs_clean(tmp_path, bits):
    info, drc, lvs = draw_and_check(small(bits), tmp_path)
    assert drc["count"] == 0, drc["items_by_rule"]
    assert lvs["match"], lvs["log"]


_DRAW_PAIR = """
import json, sys
from trio_ohm.kits import get_kit
from trio_ohm.blocks.vcr.layout.backends import draw_cell
from trio_ohm.blocks.vcr.netlist import load_sizing
s = load_sizing(get_kit("sg13g2"), "filter-tune", None, None)
print(json.dumps(draw_cell(s, sys.argv[1], pair=True)["area_um2"]))
"""


@needs_kit
def test_the_pair_drawing_does_not_depend_on_the_hash_seed(tmp_path):
    """filter-tune's pair drew 4,506 or 4,676 um^2 by Python's string-hash order (a routing channel's split net
    chosen among tied nets by a set's order; PYTHONHASHSEED 2 and 7 gave the taller one). Drawn under those seeds it
    must be the committed block's drawing."""
    import subprocess
    import sys
    from concurrent.futures import ThreadPoolExecutor
    want = {b["cell"]: b["area_um2"] for b in json.loads(
        (Path(__file__).resolve().parents[1] / "blocks/filter-tune-pair/signoff.json").read_text())["layout"]["blocks"]}
    env = lambda seed: dict(os.environ, PYTHONHASHSEED=str(seed))
    run = lambda seed: subprocess.run([sys.executable, "-c", _DRAW_PAIR, str(tmp_path / f"p{seed}.gds")], env=env(seed),
                                      capture_output=True, text=True, check=True).stdout.split()[-1]
    with ThreadPoolExecutor(2) as pool:
        areas = [float(a) for a in pool.map(run, (2, 7))]
    assert areas == [want["trio_filter_tune_pair"]] * 2, areas
