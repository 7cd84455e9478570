"""trio-ohm command line. Each command drives one stage of the flow:
kit parameters -> sizing -> netlist -> layout -> DRC/LVS -> extraction -> benches -> views."""
from __future__ import annotations

import sys
from pathlib import Path

import click

from . import __version__
from .errors import TrioOhmError

DEBUG = {"on": False}


class Group(click.Group):
    """Expected failures print one line and exit 2 (1 for a verdict: infeasible request, failing spec row);
    --debug shows the traceback. Click's own usage errors are one line too; Ctrl-C exits 130."""

    def main(self, args=None, prog_name=None, complete_var=None, standalone_mode=True, **extra):
        if not standalone_mode:
            return super().main(args, prog_name, complete_var, standalone_mode, **extra)
        restore = _on_termination()
        try:
            rv = super().main(args, prog_name, complete_var, standalone_mode=False, **extra)
        except click.exceptions.UsageError as e:
            where = f" (see: {e.ctx.command_path} --help)" if e.ctx is not None else ""
            click.echo(f"trio-ohm: error: {e.format_message()}{where}", err=True)
            sys.exit(2)
        except click.exceptions.ClickException as e:
            click.echo(f"trio-ohm: error: {e.format_message()}", err=True)
            sys.exit(e.exit_code)
        except click.exceptions.Abort:
            restore()
            click.echo("trio-ohm: interrupted; results finished before the interruption are kept (verify/ and "
                       "views/ stay as they were) and finished simulations are cached: run the command again",
                       err=True)
            sys.exit(128 + SIGNAL["got"])
        finally:
            restore()
        sys.exit(rv if isinstance(rv, int) else 0)

    def invoke(self, ctx):
        try:
            return super().invoke(ctx)
        except TrioOhmError as e:
            if DEBUG["on"]:
                raise
            click.echo(f"trio-ohm: error: {e}", err=True)
            sys.exit(2)
        except OSError as e:
            # a full disk (or another refusal of the file system) while writing: every command writes through a
            # temporary file or folder, so the previous output is still whole; say which folder and stop
            if DEBUG["on"] or e.errno is None:
                raise
            click.echo(f"trio-ohm: error: {os_error_message(e)}", err=True)
            sys.exit(2)


# SIGTERM and SIGHUP end a run the way Ctrl-C does (temporary folders removed, running simulations stopped, the
# previous output whole, one line, exit 128 + the signal) instead of killing Python where it stands.
SIGNAL = {"got": 2}


def _on_termination():
    """Install the handlers; returns the function that puts the previous ones back."""
    import signal
    import threading
    SIGNAL["got"] = signal.SIGINT
    if threading.current_thread() is not threading.main_thread():
        return lambda: None

    def stop(signum, _frame):
        SIGNAL["got"] = signum
        raise KeyboardInterrupt
    old = {sig: signal.signal(sig, stop) for sig in (signal.SIGTERM, signal.SIGHUP)}

    def restore():
        for sig, handler in old.items():
            signal.signal(sig, handler)
    return restore


# The folder the running command writes (set by each command): named when the disk fills under it.
OUTPUT = {"dir": None}


def os_error_message(e: OSError) -> str:
    from .files import DISK_FULL
    where = OUTPUT["dir"] or (Path(e.filename).parent if e.filename else None)
    if e.errno in DISK_FULL:
        return (f"no space left on the device holding {where or 'the output folder'}: free some space and run the "
                f"command again (the previous output there is unchanged; nothing half-written was kept)")
    return (f"{e.strerror or e}{f': {e.filename}' if e.filename else ''}"
            f"{f' (while writing {where})' if where else ''}; the previous output there is unchanged")


@click.group(cls=Group)
@click.version_option(__version__, prog_name="trio-ohm")
@click.option("--debug", is_flag=True, help="Show tracebacks of expected failures.")
def main(debug):
    """Generator of analog blocks for IHP SG13G2: the three-transistor grounded voltage-controlled resistor (GVCR)
    cells and the blocks of src/trio_ohm/blocks/."""
    DEBUG["on"] = debug


@main.group()
def kit():
    """Process-kit data: characterization of the devices the cell uses."""


@kit.command("characterize")
@click.option("--kit", "kit_name", default="sg13g2", show_default=True)
@click.option("-o", "--output", type=click.Path(dir_okay=False, path_type=Path), default=None,
              help="Where to write the figures (default: the committed file of the kit).")
def kit_characterize(kit_name, output):
    """Extract V_T0, gamma, k', lambda(L) per corner and check the Pelgrom coefficients by Monte Carlo."""
    from . import characterize
    from .kits import get_kit
    from . import verify as verify_mod
    k = get_kit(kit_name)
    if output is not None:
        check_output_dir(Path(output).parent if str(Path(output).parent) else Path("."))
    verify_mod.check_tools(k)
    data = characterize.characterize(k, progress=lambda s: click.echo(f"  characterized {s}", err=True))
    if output is not None:
        Path(output).parent.mkdir(parents=True, exist_ok=True)
    click.echo(f"wrote {characterize.write(k, data, output)}")


@kit.command("laygo2-tech")
@click.option("--kit", "kit_name", default="sg13g2", show_default=True)
@click.option("-o", "--output", type=click.Path(dir_okay=False, path_type=Path), default=None,
              help="Where to write the technology (default: the committed kits/sg13g2_laygo2.yaml).")
def kit_laygo2_tech(kit_name, output):
    """Derive the laygo2 technology (MOS templates, grids, layer map) from the kit's SG13_dev PCells."""
    from .kits import get_kit
    from .errors import UsageError
    from .layout import laygo2_tech
    get_kit(kit_name)
    if kit_name != "sg13g2":
        raise UsageError(f"no laygo2 technology derivation for kit {kit_name!r}")
    if output is not None:
        check_output_dir(Path(output).parent if str(Path(output).parent) else Path("."))
    click.echo(f"wrote {laygo2_tech.write_tech_file(output or laygo2_tech.TECH_FILE)}")


@main.command()
@click.option("--kit", "kit_name", default="sg13g2", show_default=True)
@click.option("--supply", type=float, default=3.3, show_default=True, help="V_DD [V]; signal ground is V_DD/2.")
@click.option("--req", default=None, help="R_eq range MIN:MAX, e.g. 8k:24k (default: the variant's).")
@click.option("--use", "variant", default="gain-set", show_default=True,
              help="Variant: gain-set, filter-tune or micro-bias.")
@click.option("--trim-bits", type=int, default=None,
              help="Trim bits of M1 (default: as many as mismatch and the residual spread of a0 need).")
@click.option("-o", "--output", type=click.Path(file_okay=False, path_type=Path), default=None,
              help="Folder for sizing.md and sizing.json (default: print the report only).")
def size(kit_name, supply, req, variant, trim_bits, output):
    """Size one block of a variant (the VCR: eq. (7) and the a0 balance of eq. (5) on the characterized kit)."""
    from .blocks import for_variant
    size_stage = for_variant(variant).stage("size")
    if output:
        check_output_dir(output)
        OUTPUT["dir"] = output
    sized = size_stage(kit_name, variant, {"supply": supply, "req": req, "trim_bits": trim_bits}, output)
    click.echo(sized.markdown)
    if output:
        click.echo(f"wrote {', '.join(str(p) for p in sized.written)}", err=True)
    if not sized.feasible:
        sys.exit(1)


@main.command()
@click.argument("variant")
@click.option("--kit", "kit_name", default="sg13g2", show_default=True)
@click.option("--pairs", type=int, default=1, show_default=True, help="Pairs per build: 1 or 2.")
@click.option("--trim-bits", type=int, default=None,
              help="Trim bits of M1 (default: as many as mismatch and the residual spread of a0 need).")
@click.option("--sizing", "sizing_file", type=click.Path(dir_okay=False, path_type=Path), default=None,
              help="Use this sizing.json instead of running the sizing (e.g. tests/data/example_sizing.json).")
@click.option("--layout/--no-layout", default=True, show_default=True,
              help="Draw the layout, run the kit's DRC and LVS and extract it (the extracted view).")
@click.option("--layout-backend", type=click.Choice(["laygo2", "klayout"]), default="laygo2", show_default=True,
              help="Draw with laygo2 on the derived SG13G2 technology, or with klayout.db (the same cell); "
                   "laygo2 falls back to klayout.db, with a warning, when it cannot draw the cell.")
@click.option("-o", "--output", type=click.Path(file_okay=False, path_type=Path), required=True,
              help="Build folder (written atomically).")
def build(variant, kit_name, pairs, trim_bits, sizing_file, layout, layout_backend, output):
    """Sizing -> netlists -> layout, DRC, LVS, extraction of a block (VARIANT: a variant or a block type) into one
    build folder. Exits 1 when the layout is not DRC and LVS clean (the build folder is still written, to look at)."""
    from .blocks import for_variant
    from .kits import get_kit
    block = for_variant(variant)
    ctx = click.get_current_context()
    flags = {"pairs": "--pairs", "trim_bits": "--trim-bits", "sizing_file": "--sizing",
             "layout": "--layout" if layout else "--no-layout", "layout_backend": "--layout-backend"}
    block.refuse_build_options({name: flag for name, flag in flags.items()
                                if ctx.get_parameter_source(name) is click.core.ParameterSource.COMMANDLINE})
    build_stage = block.stage("build")
    check_output_dir(output)
    OUTPUT["dir"] = output
    built = build_stage(get_kit(kit_name), variant, output,
                        {"pairs": pairs, "trim_bits": trim_bits, "sizing_file": sizing_file, "layout": layout,
                         "layout_backend": layout_backend}, lambda msg: click.echo(msg, err=True))
    for line in built.lines:
        click.echo(line)
    if not built.clean:
        sys.exit(1)


@main.command()
@click.argument("build_dir", type=click.Path(path_type=Path))
@click.option("--kit", "kit_name", default="sg13g2", show_default=True)
@click.option("--corners", default=None,
              help="Comma list of the kit's corners typ, fs, sf, ss, ff (default: the block spec's verify_corners, "
                   "typ,fs,sf for the VCR).")
@click.option("--temps", default=None, help="Comma list of temperatures [C] (default: those of spec.yaml).")
@click.option("--mc", "mc_runs", type=int, default=40, show_default=True,
              help="Monte Carlo draws per condition; 0 runs none (the rows that need it then fail as not measured).")
@click.option("--seed", type=int, default=11, show_default=True, help="Monte Carlo seed (non-negative integer).")
@click.option("--jobs", type=int, default=None, help="Parallel ngspice processes (default: all cores).")
@click.option("--view", default="both", show_default=True,
              help="schematic, extracted, or both (the extracted view when the build has a layout).")
@click.option("--use", "variant", default=None, help="Refuse the build unless it holds this variant.")
@click.option("--quiet", is_flag=True, help="No progress bar.")
@click.option("--scheduler", default=None,
              help="Run the simulations on a Dask cluster: 'local' (a LocalCluster of --jobs workers) or a scheduler "
                   "address such as tcp://host:8786 whose workers share the build folder (default: this machine).")
def verify(build_dir, kit_name, corners, temps, mc_runs, seed, jobs, view, variant, quiet, scheduler):
    """Every bench over corners x temperatures + Monte Carlo; every spec row with margin and PASS/FAIL."""
    from . import verify as verify_mod
    from .kits import get_kit
    tl = parse_temps(temps)
    cl = [c.strip() for c in corners.split(",") if c.strip()] if corners is not None else None
    OUTPUT["dir"] = build_dir
    from .blocks import of_build
    of_build(build_dir, variant).require("verify")
    from .engine import check_scheduler
    check_scheduler(scheduler)
    views = verify_mod.views_to_run(build_dir, view)
    reps = verify_mod.verify_views(build_dir, get_kit(kit_name), views, cl, tl, mc_runs, seed, jobs,
                                   progress=not quiet, variant=variant, scheduler=scheduler)
    # one run, one swap: every view of this run (and the verdict over both) replace verify/ together, so an
    # interruption in the second view leaves the previous verify/ whole and verify/ never mixes two runs
    extra = {"verdict.md": verify_mod.compare_views(reps["schematic"], reps["extracted"])} if len(reps) == 2 else None
    verify_mod.write_results(build_dir, list(reps.values()), extra)
    for v, rep in reps.items():
        for r in rep["rows"]:
            click.echo(f"{r['status']:>12}  {r['row']} ({v})")
        for f in rep["failures"]:
            click.echo(f"  failed simulation: {f['bench']} at {f['condition']}: {f['error']} "
                       f"(deck {build_dir / f['deck']})", err=True)
        click.echo(f"wrote {build_dir / 'verify' / (verify_mod.result_stem(v) + '.md')} ({rep['n_sims']} simulations, "
                   f"{rep['cache']['hits']} from the cache, {rep['seconds']:.1f} s): {'PASS' if rep['pass'] else 'FAIL'}")
    if extra:
        click.echo(f"wrote {build_dir / 'verify' / 'verdict.md'}: schematic and extracted side by side; post-layout "
                   f"{'PASS' if reps['extracted']['pass'] else 'FAIL'}")
    if not all(r["pass"] for r in reps.values()):
        sys.exit(1)


@main.command("views")
@click.argument("build_dir", type=click.Path(path_type=Path))
@click.option("--use", "variant", default=None, help="Refuse the build unless it holds this variant.")
def views_cmd(build_dir, variant):
    """The views and the datasheet of a verified build (the VCR: symbol, LEF, Verilog-A (OpenVAF), CACE folder)."""
    from .blocks import of_build
    OUTPUT["dir"] = build_dir
    block = of_build(build_dir, variant)
    block.require("views")
    views_stage = block.stage("views")
    made = views_stage(build_dir, lambda msg: click.echo(msg, err=True), variant)
    click.echo(f"wrote {made['datasheet']['markdown']} and {len(made) - 1} views under {build_dir}/views")


@main.command("signoff")
@click.argument("build_dir", type=click.Path(path_type=Path))
@click.option("-o", "--output", type=click.Path(file_okay=False, path_type=Path), required=True,
              help="Block folder to write (e.g. blocks/gain-set-pair); replaced as a whole.")
@click.option("--kit", "kit_name", default="sg13g2", show_default=True)
@click.option("--mc", "mc_runs", type=int, default=None,
              help="Monte Carlo draws per condition (default: the block spec's mc_runs, 200 for the VCR).")
@click.option("--corners", default=None, help="Comma list (default: the block spec's corners, typ,fs,sf,ss,ff).")
@click.option("--temps", default=None, help="Comma list [C] (default: those of the block's spec.yaml).")
@click.option("--jobs", type=int, default=None, help="Parallel ngspice processes (default: all cores).")
@click.option("--sizing-md", type=click.Path(dir_okay=False, path_type=Path), default=None,
              help="sizing.md to copy in (default: BUILD/../sizing/sizing.md when it exists).")
@click.option("--command", "command", default="", help="The command that rebuilds this block (for the report).")
@click.option("--scheduler", default=None,
              help="Run the simulations on a Dask cluster: 'local' (a LocalCluster of --jobs workers) or a scheduler "
                   "address such as tcp://host:8786 whose workers share the build folder (default: this machine).")
def signoff_cmd(build_dir, output, kit_name, mc_runs, corners, temps, jobs, sizing_md, command, scheduler):
    """Sign-off of a built block: verify both views over every corner and temperature with Monte Carlo,
    views, and the committed set (signoff.md/json, sizing, netlists, small views, datasheet) in -o."""
    from . import signoff as S
    from .kits import get_kit
    check_output_dir(output.parent if str(output.parent) else Path("."))
    OUTPUT["dir"] = output
    if sizing_md is None:
        cand = Path(build_dir).parent / "sizing" / "sizing.md"
        sizing_md = cand if cand.exists() else None
    cl = [c.strip() for c in corners.split(",") if c.strip()] if corners is not None else None
    tl = parse_temps(temps)
    from . import verify as verify_mod
    from .blocks import of_build, variant_of
    block = of_build(build_dir)
    block.require("signoff")
    base = S.plan_of(block.spec(variant_of(build_dir)))
    mc_runs = base["mc"] if mc_runs is None else mc_runs
    verify_mod.check_args(cl if cl is not None else base["corners"], tl if tl is not None else base["temps"],
                          mc_runs, base["seed"], jobs, get_kit(kit_name))
    from .engine import check_scheduler
    check_scheduler(scheduler)
    rec = S.signoff(build_dir, output, get_kit(kit_name), mc=mc_runs, jobs=jobs, command=command,
                    sizing_md=sizing_md, progress=lambda m: click.echo(m, err=True), corners=cl, temps=tl,
                    scheduler=scheduler)
    for r in rec["rows"]["extracted"]:
        click.echo(f"{r['status']:>6}  {r['row']}: worst {r.get('worst')} at {r.get('worst_condition')}")
    click.echo(f"wrote {output}/signoff.md: {'PASS' if rec['pass'] else 'FAIL'}")
    if not rec["pass"]:
        sys.exit(1)


@main.command("unmet")
@click.option("--blocks", "blocks_dir", type=click.Path(file_okay=False, path_type=Path), default=Path("blocks"),
              show_default=True, help="Folder of signed-off blocks (NAME/signoff.json).")
@click.option("-o", "--output", type=click.Path(dir_okay=False, path_type=Path), default=Path("docs/unmet.md"),
              show_default=True, help="The list to write (or to check).")
@click.option("--check", "check_only", is_flag=True,
              help="Write nothing; fail (exit 2) when the file is not what the sign-offs give.")
@click.option("--release", is_flag=True,
              help="Write nothing; fail (exit 2) when the file is out of date or holds a row (make release).")
def unmet_cmd(blocks_dir, output, check_only, release):
    """The one list of figures not yet met: one row per block x sign-off row that fails (figure, worst value,
    limit, worst condition), from blocks/*/signoff.json and the spec."""
    from . import unmet
    from .errors import UsageError
    if check_only or release:
        rows = unmet.check(blocks_dir, output)
        if release and rows:
            names = ", ".join(f"{r['block']} {r['row']}" for r in rows)
            raise UsageError(f"release refused: {len(rows)} figure{'s' if len(rows) != 1 else ''} not met "
                             f"({output}): {names}")
        click.echo(f"{output} is up to date: {len(rows)} row{'s' if len(rows) != 1 else ''} not met")
        return
    check_output_dir(output.parent if str(output.parent) else Path("."))
    OUTPUT["dir"] = output.parent
    path, rows = unmet.write(blocks_dir, output)
    click.echo(f"wrote {path}: {len(rows)} row{'s' if len(rows) != 1 else ''} not met")


def parse_temps(temps: str | None) -> list[float] | None:
    """--temps as a list of numbers (None: the spec's); one line when it is not a comma list of numbers."""
    from .errors import UsageError
    if temps is None:
        return None
    try:
        return [float(t) for t in temps.split(",")]
    except ValueError:
        raise UsageError(f"--temps must be a comma list of numbers, not {temps!r}") from None


def check_output_dir(path: Path) -> None:
    """Before a long run: the output folder is a folder we can write into (or can be made)."""
    import os
    import tempfile
    from .errors import UsageError
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise UsageError(f"{path} is a file, not a folder")
    parent = path if path.exists() else next((p for p in path.parents if p.exists()), Path("."))
    try:
        if not parent.is_dir():
            raise OSError(f"{parent} is not a folder")
        if parent == path:                              # an existing folder: leave it untouched
            if not os.access(parent, os.W_OK | os.X_OK):
                raise OSError("permission denied")
        else:
            os.rmdir(tempfile.mkdtemp(prefix=".trio-ohm-probe-", dir=parent))     # can we make a folder there?
    except OSError as e:
        raise UsageError(f"cannot write into {path}: {parent} is not a writable folder ({e})") from None


def add_block_commands(group) -> None:
    """Commands a block type adds (Block.commands), e.g. the VCR's check-layout and spec-evidence."""
    from .blocks import all_blocks
    for blk in all_blocks():
        for cmd in blk.cli_commands():
            group.add_command(cmd)


add_block_commands(main)

if __name__ == "__main__":
    main()
