"""Issue #4's matrix on the redesigned cell: gain-set, filter-tune, micro-bias, gain-set-ln; single and pair; --trim-bits 4 and
the trim width the spec needs. Each is drawn by both backends (XOR empty), the laygo2 cell passes the kit's full
DRC deck (density included) and LVS, and stays inside spec row 8's area (3000 um^2 per cell, 6000 the pair); the
pair passes the layout check and fails it with any two matched fingers exchanged. Slow (12 DRC + LVS runs): `make test-all`."""
from __future__ import annotations

import pytest

from test_laygo2 import _xor_count
from test_layout import AREA_SPEC, needs_kit

import laygo2  # noqa: E402,F401  (missing: the module fails to import, a failure, not a skip)


@needs_kit
@pytest.mark.slow
@pytest.mark.parametrize("pair", [False, True], ids=["single", "pair"])
@pytest.mark.parametrize("bits", [4, None], ids=["trim4", "trim-spec"])
@pytest.mark.parametrize("variant", ["gain-set", "filter-tune", "micro-bias", "gain-set-ln"])
def test_variant_drc_lvs_both_backends(tmp_path, variant, bits, pair):
    from trio_ohm.checks import run_drc, run_lvs
    from trio_ohm.kits import get_kit
    from trio_ohm.blocks.vcr.layout.lvs_netlist import lvs_netlist
    from trio_ohm.blocks.vcr.layout.backends import draw_cell
    from trio_ohm.blocks.vcr.netlist import load_sizing
    s = load_sizing(get_kit("sg13g2"), variant, bits, None)
    a = draw_cell(s, tmp_path / "l2.gds", pair=pair, backend="laygo2")
    b = draw_cell(s, tmp_path / "kl.gds", pair=pair, backend="klayout")
    assert (a["backend"], b["backend"]) == ("laygo2", "klayout")
    assert _xor_count(tmp_path / "l2.gds", tmp_path / "kl.gds") == 0
    assert a["area_um2"] <= AREA_SPEC[pair], a["area_um2"]
    (tmp_path / "ref.spice").write_text(lvs_netlist(s, pair))
    drc = run_drc(tmp_path / "l2.gds", a["cell"], tmp_path / "drc")
    assert drc["count"] == 0, drc["items_by_rule"]
    lvs = run_lvs(tmp_path / "l2.gds", tmp_path / "ref.spice", a["cell"], tmp_path / "lvs")
    assert lvs["match"], lvs["log"]
    if pair:            # the layout check passes; any two matched fingers exchanged fail it
        from test_layout_check import every_swap
        from trio_ohm.blocks.vcr.layout.matching import check_pair, gds_fingers, identify
        rep = check_pair(get_kit("sg13g2"), s, tmp_path / "l2.gds", a["cell"], tmp_path)
        assert rep["pass"], rep["failures"]
        fs, named = gds_fingers(tmp_path / "l2.gds", a["cell"])
        identify(fs, named)
        n, failed = every_swap(fs)
        assert n > 0 and failed == n, (failed, n)
    print(f"{variant} bits={s['trim']['bits']} pair={pair}: {a['area_um2']:.0f} um^2, DRC 0, LVS match")
