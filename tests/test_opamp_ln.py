"""The low-noise op-amp variant (opamp-ln, docs/spec-opamp-ln.md): each test asserts a measured figure against the
limit of spec-ln.yaml, on the committed opamp_ln.spice."""
from __future__ import annotations

import re
from pathlib import Path

from trio_ohm.blocks import for_variant
from trio_ohm.blocks.opamp import layout as L
from trio_ohm.blocks.opamp.variants import get
from trio_ohm.kits.sg13g2_layout import MIM_MAX_AREA_UM2
from test_opamp import _meas, _ngspice      # the op-amp's deck runner and result reader

V = get("opamp-ln")
SPEC = for_variant("opamp-ln").spec("opamp-ln")


def limit(row: str) -> float:
    r = SPEC["rows"][row]
    return r["max"] if "max" in r else r["min"]


def test_variant_is_the_opamp_block_with_its_own_spec():
    """opamp-ln builds through the op-amp block; its spec differs from the committed op-amp's in the INA's rows."""
    blk = for_variant("opamp-ln")
    assert blk.name == "opamp" and blk.spec()["rows"]["en_white"]["max"] == 25e-9
    assert limit("en_white") == 10e-9 and limit("en_10") == 500e-9 and limit("idd") == 158e-6


def test_mim_array_devices_within_the_kit_maximum():
    """C_c is split into MIM devices no larger than the kit's MIM.g, all alike, in the netlist and the LVS reference."""
    N = L.read_netlist(V.netlist_path)
    caps = [d for k, d in N.items() if re.fullmatch(r"CC\d*", k)]
    assert len(caps) > 1
    assert all(d["p"]["w"] * d["p"]["l"] <= MIM_MAX_AREA_UM2 and d["p"] == caps[0]["p"] for d in caps)
    ref = L.lvs_reference(V.netlist_path, V.cell)
    assert sum(ln.startswith("CCC") for ln in ref.splitlines()) == len(caps)
    assert ref.splitlines()[1].startswith(f".subckt {V.cell} ")


def test_layout_area_and_isolbox_as_drawn(tmp_path):
    """The drawn cell (with fill) is inside the area row, and the schematic's isolbox is the drawn one."""
    info = L.draw(tmp_path / f"{V.cell}.gds", fill=True, variant=V.name)
    assert info["area_um2"] <= limit("area")
    iso = L.read_netlist(V.netlist_path)["ISO"]["p"]
    assert (round(iso["l"], 3), round(iso["w"], 3)) == tuple(info["isolbox_um"])


def _noise(tmp_path: Path, corner: str, temp: int) -> str:
    deck = (V.netlist_path.parent / "benches" / "noise.cir").read_text()
    deck = deck.replace(".include ../opamp.spice", f".include {V.netlist_path}").replace(" opamp\n", f" {V.cell}\n")
    deck = re.sub(r"mos_tt\b", f"mos_{corner}", deck).replace("dio_tt", f"dio_{'tt' if corner in ('fs', 'sf') else corner}")
    deck = re.sub(r"^\.temp .*$", f".temp {temp}", deck, flags=re.M)
    (tmp_path / "noise.cir").write_text(deck)
    return _ngspice(tmp_path / "noise.cir", tmp_path)


def test_schematic_flicker_typ_27(tmp_path):
    """Noise bench on the schematic at tt, 27 C: the 1/f rows (10 Hz, 1 kHz). (The white row, 10 nV/rtHz, is not
    met: 10.0 nV/rtHz here, 12.3 at ss/125 C; docs/unmet.md and docs/spec-opamp-ln.md section 4.)"""
    out = _noise(tmp_path, "tt", 27)
    assert _meas(out, "en_10") <= limit("en_10")
    assert _meas(out, "en_1k") <= limit("en_1k")


def test_schematic_flicker_ss_125(tmp_path):
    """At ss, 125 C (the noisiest condition) the 1/f rows hold (the white row does not: docs/spec-opamp-ln.md)."""
    out = _noise(tmp_path, "ss", 125)
    assert _meas(out, "en_10") <= limit("en_10")
    assert _meas(out, "en_1k") <= limit("en_1k")
