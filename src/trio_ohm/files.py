"""Writing results so that an interruption never leaves a half-written folder a later step could trust."""
from __future__ import annotations

import os
import shutil
from pathlib import Path


def swap_folder(new: Path, dest: Path) -> None:
    """Put the finished folder `new` in the place of `dest`: the old one is renamed aside, the new one renamed
    in, the old one removed. Until the second rename the previous `dest` is intact (or restorable from
    `.<name>.old-PID`, see verify.clean_stale)."""
    old = None
    if dest.exists():
        old = dest.parent / f".{dest.name}.old-{os.getpid()}"
        dest.rename(old)
    new.rename(dest)
    if old is not None:
        shutil.rmtree(old, ignore_errors=True)
