"""Running ngspice on rendered decks: one place that knows how to call the simulator and read it back."""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from .errors import SimulationError, ToolError

TEMPLATES = Environment(loader=PackageLoader("trio_ohm", "templates"), undefined=StrictUndefined,
                        keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
# Decks report figures as lines "RESULT <name> <value>" (ngspice `echo RESULT name $&vec`).
RESULT_LINE = re.compile(r"^RESULT\s+(\S+)(?:\s+(.*))?$")
FATAL = re.compile(r"(?i)(^error|\berror:|singular matrix|timestep too small|no convergence|"
                   r"transient op failed|could not find|cannot open|unknown subckt)")


def render(template: str, **context) -> str:
    return TEMPLATES.get_template(template).render(**context)


def ngspice_path() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise ToolError("ngspice is not on PATH; install ngspice (>= 42, with OSDI) or add it to PATH")
    return exe


def prepare_dir(kit, workdir: Path) -> None:
    """A deck runs from its own folder with the kit's .spiceinit beside it (loads the OSDI PSP models)."""
    workdir.mkdir(parents=True, exist_ok=True)
    if not kit.spiceinit.exists():
        raise ToolError(f"kit '{kit.name}' not found: {kit.spiceinit} is missing; set PDK_ROOT to the folder holding {kit.pdk}")
    shutil.copyfile(kit.spiceinit, workdir / ".spiceinit")


def write_deck(kit, workdir: Path, name: str, text: str) -> Path:
    prepare_dir(kit, workdir)
    deck = workdir / name
    deck.write_text(text)
    return deck


def run_deck(kit, deck: Path, timeout: float = 600) -> str:
    """Run one deck in batch mode; return stdout, raising SimulationError on a failure of any kind."""
    log = deck.with_suffix(".log")
    try:
        proc = subprocess.run([ngspice_path(), "-b", deck.name], cwd=deck.parent, env=kit.env(),
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {timeout:.0f} s", str(deck)) from None
    log.write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    fatal = [ln for ln in (proc.stdout + proc.stderr).splitlines() if FATAL.search(ln)]
    if proc.returncode != 0 or fatal:
        why = fatal[0].strip() if fatal else f"exit code {proc.returncode}"
        raise SimulationError(f"ngspice failed: {why}; log {log}", str(deck))
    return proc.stdout


COMPLETE = "Note: Simulation executed from .control section"


def parse_results(stdout: str, deck: str | None = None) -> dict[str, float | list[float]]:
    """Collect RESULT lines. A value that is not a finite number is an error, never a figure, and so is output
    that stops before ngspice's closing note of the .control section (a truncated line can look like a number)."""
    lines = stdout.splitlines()
    done = [k for k, ln in enumerate(lines) if ln.strip() == COMPLETE]
    last_result = max((k for k, ln in enumerate(lines) if RESULT_LINE.match(ln.strip())), default=-1)
    if not done or done[-1] < last_result:
        raise SimulationError("ngspice output ends before its .control section finished (truncated or killed)", deck)
    out: dict[str, float | list[float]] = {}
    for line in lines:
        m = RESULT_LINE.match(line.strip())
        if not m:
            continue
        name, raw = m.group(1), (m.group(2) or "").split()
        try:
            vals = [float(v) for v in raw]
        except ValueError:
            raise SimulationError(f"measurement '{name}' is not a number: {' '.join(raw)!r}", deck) from None
        if not vals or not all(math.isfinite(v) for v in vals):
            raise SimulationError(f"measurement '{name}' is missing or not finite", deck)
        out[name] = vals[0] if len(vals) == 1 else vals
    return out


def simulate(kit, workdir: Path, name: str, text: str, expect: tuple[str, ...] = (), timeout: float = 600) -> dict:
    deck = write_deck(kit, workdir, name, text)
    res = parse_results(run_deck(kit, deck, timeout), str(deck))
    missing = [k for k in expect if k not in res]
    if missing:
        raise SimulationError(f"measurement(s) missing: {', '.join(missing)}", str(deck))
    return res
