"""Running ngspice on rendered decks: one place that knows how to call the simulator and read it back."""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from .errors import SimulationError, ToolError
from .files import write_atomic

PACKAGE = Path(__file__).resolve().parent


def template_folders() -> list[Path]:
    """Where templates are looked up, by name (e.g. "benches/dc.cir.j2"): the shared stages' folder
    (src/trio_ohm/templates/) first, then every block's own templates/ folder (src/trio_ohm/blocks/<type>/templates/).
    A block's template names must not repeat another folder's (tests/test_blocks.py checks it)."""
    return [PACKAGE / "templates"] + sorted(p for p in (PACKAGE / "blocks").glob("*/templates") if p.is_dir())


TEMPLATES = Environment(loader=FileSystemLoader([str(p) for p in template_folders()]), undefined=StrictUndefined,
                        keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
TEMPLATES.globals["seed_list"] = lambda seed, runs: seed_list(seed, runs)
# Decks report figures as lines "RESULT <name> <value>" (ngspice `echo RESULT name $&vec`).
RESULT_LINE = re.compile(r"^RESULT\s+(\S+)(?:\s+(.*))?$")
FATAL = re.compile(r"(?i)(^error|\berror:|singular matrix|timestep too small|no convergence|"
                   r"transient op failed|could not find|cannot open|unknown subckt)")


# Monte Carlo seeds. ngspice's `setseed` reads a C int, and a seed computed inside a deck (`let s = seed + k`,
# `setseed $&s`) is printed as a real with 6 digits: 1234567 becomes 1.23457E+06 and setseed reads 1. So the
# decks never compute a seed: they loop over the literal seeds `seed_list` writes (`foreach sd 11 12 ...`),
# each an integer from 0 to SEED_MAX, and every Monte Carlo result is checked for repeated draws (distinct_draws).
SEED_MAX = 2 ** 31 - 1


def seed_list(seed: int, runs: int) -> str:
    """The seeds seed .. seed+runs-1 as ngspice words (draw k uses seed + k)."""
    seed, runs = int(seed), int(runs)
    if seed < 0 or seed + runs - 1 > SEED_MAX:
        raise SimulationError(f"Monte Carlo seeds {seed}..{seed + runs - 1} are outside 0..{SEED_MAX} (2**31-1), "
                              f"the range of ngspice's setseed")
    return " ".join(str(seed + k) for k in range(runs))


def distinct_draws(columns, runs: int, what: str, deck: str | None = None) -> None:
    """Monte Carlo draws must differ: `columns` are per-draw figures (each of length runs); draws whose figures
    are all equal are the same draw repeated (a seed not carried to ngspice), and a sigma over them is not a
    sigma. Raises SimulationError naming how many draws were distinct."""
    rows = {tuple(float(c[k]) for c in columns) for k in range(runs)}
    if len(rows) < runs:
        raise SimulationError(f"{what}: only {len(rows)} distinct Monte Carlo draws of {runs} (repeated draws: "
                              f"a sigma over them would be wrong)", deck)


def render(template: str, **context) -> str:
    return TEMPLATES.get_template(template).render(**context)


def ngspice_path() -> str:
    from .tools import find_tool
    return find_tool("ngspice")


def deck_dir(root: Path, view: str, corner: str, temp: float) -> Path:
    """root/benches/<view>/<corner>_<temp>/ (temperature as an integer when it is one, m for minus)."""
    t = f"{temp:g}".replace("-", "m")
    return Path(root) / "benches" / view / f"{corner}_{t}"


def prepare_dir(kit, workdir: Path) -> None:
    """A deck runs from its own folder with the kit's .spiceinit beside it (loads the OSDI PSP models). Safe when
    several benches share the folder and run at once: the file is replaced atomically, and only when it differs."""
    workdir.mkdir(parents=True, exist_ok=True)
    kit.require(kit.spiceinit)
    init = workdir / ".spiceinit"
    src = kit.spiceinit.read_bytes()
    if not init.exists() or init.read_bytes() != src:
        write_atomic(init, src)


def write_deck(kit, workdir: Path, name: str, text: str) -> Path:
    prepare_dir(kit, workdir)
    deck = workdir / name
    deck.write_text(text)
    return deck


def mc_chunks(seed: int, runs: int, chunk: int) -> list[tuple[int, int]]:
    """(first seed, draws) of each chunk of a Monte Carlo run of `runs` draws from `seed`: as few chunks as hold
    `chunk` draws at most, of equal size (40 draws: 20 + 20, not 25 + 15, so that two processes end together).
    Each draw is set by its own seed, so any split gives the same draws in the same order."""
    n = max(1, -(-runs // chunk))
    size = -(-runs // n)
    return [(s, min(size, seed + runs - s)) for s in range(seed, seed + runs, size)]


def run_deck(kit, deck: Path, timeout: float = 600, cache: bool = True, accept: re.Pattern | None = None) -> str:
    """Run one deck in batch mode; return stdout, raising SimulationError on a failure of any kind. `accept`: lines
    that look fatal (FATAL) but that the bench knows to be recovered from (e.g. a singular matrix met during gmin
    stepping that then completes); it judges that itself (every figure it needs must still be printed).

    A finished, successful run is kept in the simulation cache (see `cache_dir`) under the hash of everything
    that decides its output; an identical deck later is answered from there: the same stdout, the same .log
    beside the deck and the same files the deck wrote (wrdata / wr_singlescale / write)."""
    log = deck.with_suffix(".log")
    key = None
    if cache and cache_dir() is not None:
        try:
            key = deck_key(kit, deck)
        except OSError:                                 # an unreadable include: ngspice will say so itself
            key = None
    if key is not None and _restore(key, deck):
        return (_entry(key) / "stdout.txt").read_text()
    started = time.time()
    try:
        proc = _run_tracked([ngspice_path(), "-b", deck.name], deck.parent, kit.env(), timeout)
    except subprocess.TimeoutExpired as e:
        out = e.stdout.decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or "")
        log.write_text(out + f"\n--- killed after {timeout:.0f} s ---\n")
        raise SimulationError(f"ngspice timed out after {timeout:.0f} s; log {log}", str(deck)) from None
    except OSError as e:
        raise ToolError(f"ngspice could not be started ({e}); reinstall ngspice (>= 42, with OSDI) or fix PATH") from None
    log_text = proc.stdout + "\n--- stderr ---\n" + proc.stderr
    log.write_text(log_text)
    fatal = [ln for ln in (proc.stdout + proc.stderr).splitlines()
             if FATAL.search(ln) and not (accept and accept.search(ln))]
    if proc.returncode != 0 or fatal:
        why = fatal[0].strip() if fatal else f"exit code {proc.returncode}"
        if proc.returncode < 0:
            why = f"killed by signal {-proc.returncode}"
        raise SimulationError(f"ngspice failed: {why}; log {log}", str(deck))
    if key is not None and COMPLETE in proc.stdout:
        _store(key, deck, proc.stdout, log_text, started)
    return proc.stdout


# Running ngspice processes, so that an interrupted run (Ctrl-C, SIGTERM) stops them instead of waiting for them
# (verify._run_phase calls stop_running) and leaves no simulator behind.
_RUNNING: set = set()
_STOPPING = threading.Event()


def _run_tracked(cmd, cwd, env, timeout) -> subprocess.CompletedProcess:
    """subprocess.run(cmd, capture_output=True, text=True, timeout=timeout), with the process registered."""
    if _STOPPING.is_set():
        raise SimulationError("not started: the run is being interrupted")
    with subprocess.Popen(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                          stdin=subprocess.DEVNULL) as p:
        with _LOCK:
            _RUNNING.add(p)
        try:
            out, err = p.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            p.kill()
            out, err = p.communicate()
            raise subprocess.TimeoutExpired(cmd, timeout, output=out, stderr=err) from None
        finally:
            with _LOCK:
                _RUNNING.discard(p)
    return subprocess.CompletedProcess(cmd, p.returncode, out, err)


def stop_running() -> None:
    """Kill every ngspice this process started that still runs, and start no new one until the run is over."""
    _STOPPING.set()
    with _LOCK:
        procs = list(_RUNNING)
    for p in procs:
        try:
            p.kill()
        except OSError:
            pass


def allow_running() -> None:
    _STOPPING.clear()


# ----------------------------------------------------------------------------------------- simulation cache
# Key: sha256 over the ngspice version, the deck text, the .spiceinit beside it, and the bytes of every file
# they pull in (.include / .inc / .lib, recursively; osdi / pre_osdi binaries), found as ngspice finds them
# (the deck's folder, then the kit's model folder). Value: stdout, the .log text and the output files.
# Location: $TRIO_OHM_CACHE, else $XDG_CACHE_HOME/trio-ohm/ngspice (~/.cache/trio-ohm/ngspice);
# TRIO_OHM_CACHE=off disables it. Entries are written to a temporary folder and renamed: never half-written.
CACHE_VERSION = "1"
CACHE_STATS = {"hits": 0, "misses": 0, "stored": 0}
_LOCK = threading.Lock()
_PULLS = re.compile(r"^[ \t]*(\.include|\.inc|\.lib|osdi|pre_osdi)[ \t]+(\S+)([ \t]+\S+)?", re.I | re.M)
_WRITES = re.compile(r"^[ \t]*(?:wrdata|wrs2p|write|wrnodev)[ \t]+(\S+)", re.I | re.M)
_FILE_HASH: dict = {}
_NGSPICE_VERSION: dict = {}


def cache_dir() -> Path | None:
    env = os.environ.get("TRIO_OHM_CACHE")
    if env is not None and env.strip().lower() in ("", "0", "off", "no", "false"):
        return None
    if env:
        return Path(env).expanduser()
    base = os.environ.get("XDG_CACHE_HOME") or str(Path.home() / ".cache")
    return Path(base) / "trio-ohm" / "ngspice"


def reset_cache_stats() -> None:
    with _LOCK:
        for k in CACHE_STATS:
            CACHE_STATS[k] = 0


_THREAD = threading.local()      # the same counts per thread: a job's own cache events, whatever runs beside it


def thread_cache_stats() -> dict:
    """This thread's cache counts so far (a job runs in one thread: the difference over the job is its own)."""
    return dict(getattr(_THREAD, "stats", None) or {k: 0 for k in CACHE_STATS})


def _count(what: str) -> None:
    with _LOCK:
        CACHE_STATS[what] += 1
    if getattr(_THREAD, "stats", None) is None:
        _THREAD.stats = {k: 0 for k in CACHE_STATS}
    _THREAD.stats[what] += 1


def ngspice_version() -> str:
    exe = ngspice_path()
    if exe not in _NGSPICE_VERSION:
        try:
            p = subprocess.run([exe, "-v"], capture_output=True, text=True, timeout=60)
            _NGSPICE_VERSION[exe] = (p.stdout + p.stderr).strip()
        except (OSError, subprocess.TimeoutExpired) as e:
            raise ToolError(f"ngspice at {exe} does not run ({e}); reinstall ngspice (>= 42, with OSDI)") from None
    return _NGSPICE_VERSION[exe]


def _resolve(name: str, here: Path, kit) -> Path | None:
    env = kit.env()
    name = re.sub(r"\$\{?(\w+)\}?", lambda m: env.get(m.group(1), m.group(0)), name.strip("'\""))
    p = Path(name)
    for cand in ([p] if p.is_absolute() else [here / p, kit.ngspice_dir / "models" / p]):
        if cand.is_file():
            return cand.resolve()
    return None


def _file_digest(path: Path, kit, seen: set) -> str:
    """Digest of a file and, for a netlist or library, of everything it includes."""
    st = path.stat()
    memo = (str(path), st.st_mtime_ns, st.st_size)
    if memo in _FILE_HASH:
        return _FILE_HASH[memo]
    h = hashlib.sha256()
    data = path.read_bytes()
    h.update(data)
    if path.suffix.lower() != ".osdi" and b"\0" not in data[:4096]:
        h.update(_pulls_digest(data.decode(errors="replace"), path.parent, kit, seen | {str(path)}).encode())
    _FILE_HASH[memo] = h.hexdigest()
    return _FILE_HASH[memo]


def _pulls_digest(text: str, here: Path, kit, seen: set) -> str:
    h = hashlib.sha256()
    for m in _PULLS.finditer(text):
        if m.group(1).lower() == ".lib" and not m.group(3):
            continue                                    # ".lib SECTION" opens a section, pulls in nothing
        f = _resolve(m.group(2), here, kit)
        h.update(f"{m.group(1)} {m.group(2)}\n".encode())
        if f is None:
            h.update(b"<unresolved>")
        elif str(f) not in seen:
            h.update(_file_digest(f, kit, seen).encode())
    return h.hexdigest()


def deck_key(kit, deck: Path) -> str:
    text = deck.read_text()
    init = deck.parent / ".spiceinit"
    init_text = init.read_text() if init.exists() else ""
    h = hashlib.sha256()
    for part in (CACHE_VERSION, ngspice_version(), deck.name, text, init_text,
                 _pulls_digest(text, deck.parent, kit, set()), _pulls_digest(init_text, deck.parent, kit, set())):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()


def _entry(key: str) -> Path:
    return cache_dir() / key[:2] / key


def _restore(key: str, deck: Path) -> bool:
    entry = _entry(key)
    meta_file = entry / "meta.json"
    try:
        meta = json.loads(meta_file.read_text())
        files = {name: (entry / "files" / name).read_bytes() for name in meta["files"]}
        log_text = (entry / "log.txt").read_text()
        (entry / "stdout.txt").stat()
    except (OSError, ValueError, KeyError):
        if meta_file.exists() or entry.exists():
            shutil.rmtree(entry, ignore_errors=True)    # a damaged entry: drop it, the run stores a good one
        _count("misses")
        return False
    for name, data in files.items():
        write_atomic(deck.parent / name, data)
    write_atomic(deck.with_suffix(".log"), log_text)
    _count("hits")
    return True


def _store(key: str, deck: Path, stdout: str, log_text: str, started: float) -> None:
    """Keep a finished run. A deck whose output files cannot all be named is not kept."""
    names = sorted(set(_WRITES.findall(deck.read_text())))
    for n in names:
        f = deck.parent / n
        if "/" in n or "$" in n or not f.is_file() or f.stat().st_mtime < started - 1:
            return
    entry = _entry(key)
    try:
        entry.parent.mkdir(parents=True, exist_ok=True)
        tmp = Path(tempfile.mkdtemp(prefix=f".{key[:12]}.tmp-", dir=entry.parent))
        try:
            (tmp / "files").mkdir()
            for n in names:
                shutil.copyfile(deck.parent / n, tmp / "files" / n)
            (tmp / "stdout.txt").write_text(stdout)
            (tmp / "log.txt").write_text(log_text)
            (tmp / "meta.json").write_text(json.dumps({"deck": str(deck), "files": names}) + "\n")
            tmp.rename(entry)
            _count("stored")
        except OSError:
            shutil.rmtree(tmp, ignore_errors=True)       # another process stored it first, or the disk is full
    except OSError:
        pass                                            # an unwritable cache never fails a simulation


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
