"""The op-amp block (src/trio_ohm/blocks/opamp): each test asserts a measured figure against its limit."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from trio_ohm.blocks.opamp import layout as L

HERE = Path(L.__file__).resolve().parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
AREA_LIMIT = 20000.0            # um^2, docs/spec-opamp.md


def test_layout_area_and_isolbox_as_drawn(tmp_path):
    """The drawn cell (with fill) is inside the spec's area, and the schematic's isolbox is the drawn one."""
    info = L.draw(tmp_path / "opamp.gds", fill=True)
    assert info["area_um2"] <= AREA_LIMIT
    assert info["fill"].get("frame_um", 0.0) == 0.0          # the densities are met inside the cell
    iso = L.read_netlist()["ISO"]["p"]
    assert (round(iso["l"], 3), round(iso["w"], 3)) == tuple(info["isolbox_um"])


def test_lvs_reference_covers_the_schematic():
    """Every non-dummy device of opamp.spice is in the LVS reference, with the same W/L."""
    ref = L.lvs_reference()
    N = L.read_netlist()
    rbs = [n for n in N if re.fullmatch(r"RB\d+", n)]
    rline = next(ln for ln in ref.splitlines() if ln.startswith("RRB1 "))     # the series bodies, combined
    assert f"l={sum(N[n]['p']['l'] for n in rbs):g}u" in rline and rline.split()[1:3] == ["rs", "vss"]
    for name, d in N.items():
        if d["model"].startswith("sg13_hv") and len(set(d["nets"])) == 1 or name in rbs:
            continue
        line = next(ln for ln in ref.splitlines() if ln[1:].split()[0] == name)
        if d["model"].startswith("sg13_hv"):
            assert f"W={d['p']['w']:g}u" in line and f"L={d['p']['l']:g}u" in line


def _ngspice(deck: Path, cwd: Path) -> str:
    if not shutil.which("ngspice"):
        pytest.fail("ngspice not installed (a missing tool fails, it does not skip)")
    shutil.copy(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", cwd / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=cwd, env=env, capture_output=True, text=True, timeout=300)
    return p.stdout + p.stderr


def _meas(out: str, key: str) -> float:
    m = re.search(rf"^{key}\s*=\s*(\S+)", out, flags=re.M)
    assert m, f"{key} not measured:\n{out[-2000:]}"
    return float(m.group(1))


def test_schematic_ac_typ(tmp_path):
    """ac_ol bench on the schematic, tt 27 C: DC gain >= 90 dB, unity-gain bandwidth >= 3 MHz."""
    deck = (HERE / "benches" / "ac_ol.cir").read_text().replace(".include ../opamp.spice",
                                                                 f".include {HERE / 'opamp.spice'}")
    (tmp_path / "ac_ol.cir").write_text(deck)
    out = _ngspice(tmp_path / "ac_ol.cir", tmp_path)
    assert _meas(out, "a0_db") >= 90.0
    assert _meas(out, "ugb") >= 3e6


def test_schematic_phase_margin_typ(tmp_path):
    """Unity-gain follower loop (Tian), tt 27 C: phase margin >= 60 deg."""
    deck = (HERE / "benches" / "loop_tian.cir").read_text().replace(".include ../opamp.spice",
                                                                     f".include {HERE / 'opamp.spice'}")
    (tmp_path / "loop_tian.cir").write_text(deck)
    out = _ngspice(tmp_path / "loop_tian.cir", tmp_path)
    assert _meas(out, "pm") >= 60.0


@pytest.mark.slow
def test_drc_clean_and_lvs_match(tmp_path):
    """The generated GDS: the kit's full DRC deck gives 0 items, the kit LVS matches the reference (~1.5 min)."""
    from trio_ohm.checks import run_drc, run_lvs
    gds = tmp_path / "opamp.gds"
    L.draw(gds, fill=True)
    ref = tmp_path / "opamp_lvs.spice"
    ref.write_text(L.lvs_reference())
    assert run_drc(gds, L.CELL, tmp_path / "drc")["count"] == 0
    assert run_lvs(gds, ref, L.CELL, tmp_path / "lvs")["match"]
