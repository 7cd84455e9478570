"""trio-ohm views on a verified build: symbols, Verilog-A, CACE and the datasheet with its plots."""
import json
from pathlib import Path

import pytest
from click.testing import CliRunner

from trio_ohm.cli import main

DATA = Path(__file__).parent / "data" / "example_sizing.json"


def build_verify_views(b: Path, layout: bool):
    run = CliRunner()
    flag = "--layout" if layout else "--no-layout"
    assert run.invoke(main, ["build", "gain-set", flag, "--sizing", str(DATA), "-o", str(b)]).exit_code == 0
    r = run.invoke(main, ["verify", str(b), "--corners", "typ", "--temps", "27", "--mc", "8", "--seed", "3"])
    assert r.exit_code in (0, 1), r.output
    r = run.invoke(main, ["views", str(b)])
    assert r.exit_code == 0, r.output


@pytest.mark.slow
def test_views_with_layout_add_lef_and_the_extracted_view(tmp_path):
    b = tmp_path / "gs"
    build_verify_views(b, layout=True)
    assert (b / "views" / "trio_gain_set.lef").exists()
    ds = (b / "datasheet" / "datasheet.md").read_text()
    assert "### extracted view" in ds and "### schematic view" in ds and "(layout.png)" in ds


def test_views_after_build_and_verify(tmp_path):
    b = tmp_path / "gs"
    run = CliRunner()
    assert run.invoke(main, ["build", "gain-set", "--no-layout", "--sizing", str(DATA), "-o", str(b)]).exit_code == 0
    r = run.invoke(main, ["verify", str(b), "--corners", "typ", "--temps", "27", "--mc", "8", "--seed", "3"])
    assert r.exit_code in (0, 1), r.output
    r = run.invoke(main, ["views", str(b)])
    assert r.exit_code == 0, r.output
    ds = (b / "datasheet" / "datasheet.md").read_text()
    res = json.loads((b / "verify" / "results.json").read_text())
    for row in res["rows"]:
        assert row["figure"] in ds
    for png in ("iv.png", "req_vs_vc.png", "impedance.png", "thd.png", "noise.png", "monte_carlo.png", "biquad.png"):
        assert (b / "datasheet" / png).stat().st_size > 5000
        assert f"({png})" in ds
    html = (b / "datasheet" / "datasheet.html").read_text()
    assert html.count("<tr>") >= len(res["rows"]) + 1
    for f in ("trio_gain_set.sym", "trio_gain_set_pair.sym", "trio_gain_set.va", "trio_gain_set.osdi",
              "cace/trio_gain_set.yaml"):
        assert (b / "views" / f).exists(), f


def test_views_refuses_a_folder_that_is_not_a_build(tmp_path):
    r = CliRunner().invoke(main, ["views", str(tmp_path)])
    assert r.exit_code == 2 and "not a trio-ohm build folder" in r.output
