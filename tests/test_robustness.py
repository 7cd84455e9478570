"""Missing tools and kit: one line naming what is missing and how to get it, no traceback, nothing written."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

TRIO = [sys.executable, "-m", "trio_ohm.cli"]


def _run(args, env_changes, tmp_path):
    env = dict(os.environ, **env_changes)
    return subprocess.run(TRIO + args, env=env, capture_output=True, text=True, cwd=tmp_path)


def _path_without(tool: str, tmp_path: Path) -> str:
    """PATH with every folder holding `tool` replaced by a folder of links to everything else in it."""
    keep = []
    for folder in os.environ["PATH"].split(os.pathsep):
        if folder and (Path(folder) / tool).exists():
            shadow = tmp_path / ("shadow" + str(len(keep)))
            shadow.mkdir(exist_ok=True)
            for f in Path(folder).iterdir():
                if f.name != tool and not (shadow / f.name).exists():
                    (shadow / f.name).symlink_to(f)
            keep.append(str(shadow))
        else:
            keep.append(folder)
    return os.pathsep.join(keep)


def test_missing_ngspice_is_named(tmp_path):
    r = _run(["size", "--use", "gain-set", "-o", "out"], {"PATH": _path_without("ngspice", tmp_path)}, tmp_path)
    assert r.returncode == 2
    assert "ngspice is not on PATH" in r.stderr and "Traceback" not in r.stderr
    assert not (tmp_path / "out").exists()


def test_missing_kit_is_named(tmp_path):
    r = _run(["kit", "characterize", "-o", "x.json"], {"PDK_ROOT": str(tmp_path / "nokit")}, tmp_path)
    assert r.returncode == 2
    assert "kit 'sg13g2' not found" in r.stderr and "set PDK_ROOT" in r.stderr
    assert "Traceback" not in r.stderr
    assert not (tmp_path / "x.json").exists()


def test_debug_shows_the_traceback(tmp_path):
    r = _run(["--debug", "size", "--req", "24k:8k"], {}, tmp_path)
    assert r.returncode != 0 and "Traceback" in r.stderr
