"""Times the whole sign-off of one block in one run: sizing, build (layout, fill, DRC, LVS, extraction),
verify on the schematic and on the extracted netlist, views; and the parallel speed-up of verify
(--jobs 1 against all cores, same seed, same numbers).

    .venv/bin/python bench/signoff.py [--variant gain-set] [--pairs 1] [--mc 40] [--corners typ,fs,sf]

Everything runs through the `trio-ohm` command, as a designer would, in a temporary folder.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

TRIO = [sys.executable, "-m", "trio_ohm.cli"]
os.environ["TRIO_OHM_CACHE"] = "off"     # time the simulations, not the simulation cache (README)


def timed(args, cwd) -> float:
    t0 = time.perf_counter()
    proc = subprocess.run(TRIO + args, cwd=cwd, capture_output=True, text=True)
    if proc.returncode not in (0, 1):                   # 1: a row or the layout failed, still timed
        sys.exit(f"trio-ohm {' '.join(args)} failed:\n{proc.stderr[-2000:]}")
    return time.perf_counter() - t0


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--variant", default="gain-set")
    ap.add_argument("--pairs", type=int, default=1)
    ap.add_argument("--mc", type=int, default=40)
    ap.add_argument("--seed", type=int, default=11)
    ap.add_argument("--corners", default="typ,fs,sf")
    a = ap.parse_args()
    with tempfile.TemporaryDirectory(prefix="trio-ohm-signoff-") as tmp:
        tmp = Path(tmp)
        b = tmp / "blk"
        t = {}
        t["size"] = timed(["size", "--use", a.variant, "-o", "sz"], tmp)
        t["build"] = timed(["build", a.variant, "--pairs", str(a.pairs), "-o", str(b)], tmp)
        rec = json.loads((b / "build.json").read_text()).get("layout") or {"blocks": []}
        vargs = ["--corners", a.corners, "--mc", str(a.mc), "--seed", str(a.seed)]
        t["verify schematic"] = timed(["verify", str(b), "--view", "schematic", *vargs], tmp)
        t["verify extracted"] = timed(["verify", str(b), "--view", "extracted", *vargs], tmp)
        t["views"] = timed(["views", str(b)], tmp)
        serial = timed(["verify", str(b), "--view", "schematic", "--jobs", "1", "--corners", "typ", "--mc", "8"], tmp)
        par = timed(["verify", str(b), "--view", "schematic", "--jobs", str(os.cpu_count()), "--corners", "typ",
                     "--mc", "8"], tmp)
    total = sum(t.values())
    print(f"sign-off of {a.variant} (pairs {a.pairs}), {os.cpu_count()} cores: {total:.1f} s wall")
    for k, v in t.items():
        print(f"  {k:18s} {v:7.1f} s  {100 * v / total:5.1f} %")
    for blk in rec["blocks"]:
        print(f"    {blk['cell']}: draw {blk['draw_seconds']} s, DRC {blk['drc']['seconds']} s, "
              f"LVS {blk['lvs']['seconds']} s, extraction {blk['extraction']['seconds']} s")
    print(f"verify (typ, 8 draws) --jobs 1: {serial:.1f} s, --jobs {os.cpu_count()}: {par:.1f} s, "
          f"speed-up {serial / par:.2f}x")


if __name__ == "__main__":
    main()
