"""Shared fixtures."""
from pathlib import Path

import pytest
from click.testing import CliRunner

from trio_ohm.cli import main

DATA = Path(__file__).parent / "data" / "example_sizing.json"


@pytest.fixture(scope="module")
def build_dir(tmp_path_factory):
    """A netlist-only build of the example gain-set sizing, one per test module (modules may change it)."""
    out = tmp_path_factory.mktemp("build") / "gs"
    r = CliRunner().invoke(main, ["build", "gain-set", "--no-layout", "--sizing", str(DATA), "-o", str(out)])
    assert r.exit_code == 0, r.output
    return out
