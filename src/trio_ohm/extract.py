"""Stage 6: parasitic extraction of the built (filled) layout by Magic: C to substrate and coupling, optionally
R (extresist). The extracted subckt keeps the schematic's ports in the schematic's order, checked here: a port
missing or extra is an error, never a silent miswire."""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from pathlib import Path

from . import spice
from .errors import ToolError
from .kits import get_kit

ALLOWED_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
FLATTEN = ("*HV*", "*tap*", "via*", "*via_stack*")


def magic_path() -> str:
    exe = shutil.which("magic")
    if not exe:
        raise ToolError("magic is not on PATH; install Magic 8.3 (http://opencircuitdesign.com/magic) or add it to PATH")
    return exe


def run_magic(gds: Path, topcell: str, run_dir: Path, resistance: bool = False, kit_name: str = "sg13g2",
              timeout: float = 1800) -> Path:
    kit = get_kit(kit_name)
    run_dir.mkdir(parents=True, exist_ok=True)
    magicrc = kit.root / "libs.tech" / "magic" / f"{kit.pdk}.magicrc"
    if not magicrc.exists():
        raise ToolError(f"kit '{kit.name}' not found: {magicrc} is missing; set PDK_ROOT to the folder holding {kit.pdk}")
    exe = magic_path()
    out = run_dir / f"{topcell}_pex.spice"
    script = run_dir / "extract.tcl"
    script.write_text(spice.render("extract/magic_pex.tcl.j2", topcell=topcell, gds=str(Path(gds).resolve()),
                                   run_dir=str(run_dir.resolve()), out=str(out.resolve()), resistance=resistance,
                                   flatten=FLATTEN, kit=kit.name, pdk=kit.pdk, magicrc=magicrc,
                                   script_name=script.name))
    log = run_dir / "extract.log"
    out.unlink(missing_ok=True)                         # a netlist left by an earlier run is never taken for this one's
    t0 = time.time()
    try:
        proc = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name],
                              cwd=run_dir, env=kit.env(), capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        partial = e.stdout.decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or "")
        log.write_text(partial + f"\n--- killed after {timeout:.0f} s ---\n")
        raise ToolError(f"magic extraction timed out after {timeout:.0f} s; log {log}") from None
    except OSError as e:
        raise ToolError(f"magic could not be started ({e}); reinstall Magic 8.3 or fix PATH") from None
    log.write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr + f"\n--- {time.time() - t0:.1f} s ---\n")
    if proc.returncode != 0 or not out.exists():
        why = f"killed by signal {-proc.returncode}" if proc.returncode < 0 else f"exit {proc.returncode}"
        raise ToolError(f"magic extraction failed ({why}); log {log}")
    return out


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)([^\n]*(?:\n\+[^\n]*)*)", re.I | re.M)   # with + continuation lines


def enforce_ports(text: str, topcell: str, pins: list[str]) -> str:
    """Rewrite the top subckt header into the schematic's pin order; any difference in the set is an error."""
    for m in _SUBCKT.finditer(text):
        if m.group(1) != topcell:
            continue
        got = m.group(2).replace("\n+", " ").split()
        missing, extra = [p for p in pins if p not in got], [p for p in got if p not in pins]
        if missing or extra:
            raise ToolError(f"extracted {topcell} ports differ from the schematic: missing {missing or 'none'}, "
                            f"extra {extra or 'none'} (a pin label is off its metal, or two pins are shorted)")
        return text[:m.start()] + f".subckt {topcell} {' '.join(pins)}" + text[m.end():]
    raise ToolError(f"extracted netlist has no subckt {topcell}")


def device_models(text: str) -> set[str]:
    models = set()
    for line in text.splitlines():
        if line[:1] in ("X", "M", "x", "m"):
            words = [w for w in line.split() if "=" not in w]
            models.add(words[-1])
    return models


def parasitics(text: str) -> dict:
    """Count and sum the extracted capacitors and resistors (a netlist without them was not extracted)."""
    caps, ress = [], []
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0][0] in "Cc" and len(w) >= 4:
            caps.append(_value(w[3]))
        elif w[0][0] in "Rr" and len(w) >= 4:
            ress.append(_value(w[3]))
    return {"capacitors": len(caps), "c_total": sum(caps), "resistors": len(ress)}


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _value(text: str) -> float:
    m = re.match(r"^([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def extract(gds: Path, topcell: str, pins: list[str], run_dir: Path, resistance: bool = False,
            kit_name: str = "sg13g2") -> dict:
    """Extract, check ports and models, and write run_dir/<topcell>_pex.spice in schematic port order."""
    raw = run_magic(gds, topcell, run_dir, resistance, kit_name)
    text = enforce_ports(raw.read_text(), topcell, pins)
    bad = device_models(text) - ALLOWED_MODELS
    if bad:
        raise ToolError(f"extracted netlist uses devices outside the kit's hv models: {sorted(bad)}; log {run_dir / 'extract.log'}")
    raw.write_text(text)
    return {"netlist": str(raw), **parasitics(text)}
