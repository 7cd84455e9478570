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
    """Expected failures print one line and exit 2; --debug shows the traceback."""

    def invoke(self, ctx):
        try:
            return super().invoke(ctx)
        except TrioOhmError as e:
            if DEBUG["on"]:
                raise
            click.echo(f"trio-ohm: error: {e}", err=True)
            sys.exit(2)


@click.group(cls=Group)
@click.version_option(__version__, prog_name="trio-ohm")
@click.option("--debug", is_flag=True, help="Show tracebacks of expected failures.")
def main(debug):
    """Generator of three-transistor grounded voltage-controlled resistors (GVCR)."""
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
    k = get_kit(kit_name)
    data = characterize.characterize(k, progress=lambda s: click.echo(f"  characterized {s}", err=True))
    click.echo(f"wrote {characterize.write(k, data, output)}")


@main.command()
@click.option("--kit", "kit_name", default="sg13g2", show_default=True)
@click.option("--supply", type=float, default=3.3, show_default=True, help="V_DD [V]; signal ground is V_DD/2.")
@click.option("--req", default=None, help="R_eq range MIN:MAX, e.g. 8k:24k (default: the variant's).")
@click.option("--use", "variant", default="gain-set", show_default=True,
              help="Variant: gain-set, filter-tune or micro-bias.")
@click.option("--trim-bits", type=int, default=None,
              help="Trim bits of M1 (default: as many as the corner spread of a0 needs).")
@click.option("--m2-bulk", type=click.Choice(["sub", "iso"]), default=None,
              help="M2's bulk: p-substrate (sub) or isolated p-well at signal ground (iso); default: the wider.")
@click.option("-o", "--output", type=click.Path(file_okay=False, path_type=Path), default=None,
              help="Folder for sizing.md and sizing.json (default: print the report only).")
def size(kit_name, supply, req, variant, trim_bits, m2_bulk, output):
    """Size one cell: eq. (7) and the a0 balance of eq. (5) on the characterized kit."""
    from . import sizing
    result = sizing.size_cli(kit_name, supply, req, variant, trim_bits, m2_bulk)
    click.echo(result.markdown)
    if output:
        click.echo(f"wrote {', '.join(str(p) for p in sizing.write_report(result, output))}", err=True)
    if not result.feasible:
        sys.exit(1)


@main.command()
@click.argument("variant")
@click.option("--kit", "kit_name", default="sg13g2", show_default=True)
@click.option("--pairs", type=int, default=1, show_default=True, help="Pairs per build: 1 or 2.")
@click.option("--trim-bits", type=int, default=None,
              help="Trim bits of M1 (default: as many as the corner spread of a0 needs).")
@click.option("--m2-bulk", type=click.Choice(["sub", "iso"]), default=None,
              help="M2's bulk: p-substrate (sub) or isolated p-well at signal ground (iso); default: the wider.")
@click.option("--sizing", "sizing_file", type=click.Path(dir_okay=False, path_type=Path), default=None,
              help="Use this sizing.json instead of running the sizing (e.g. tests/data/example_sizing.json).")
@click.option("-o", "--output", type=click.Path(file_okay=False, path_type=Path), required=True,
              help="Build folder (written atomically).")
def build(variant, kit_name, pairs, trim_bits, m2_bulk, sizing_file, output):
    """Sizing -> netlists of the cell and the pair (-> layout) into one build folder."""
    from . import netlist
    from .kits import get_kit
    b = netlist.build(get_kit(kit_name), variant, output, pairs=pairs, trim_bits=trim_bits, sizing_file=sizing_file,
                      m2_bulk=m2_bulk)
    click.echo(f"wrote {output}: {', '.join(b['files'])}")


@main.command()
@click.argument("build_dir", type=click.Path(file_okay=False, exists=True, path_type=Path))
@click.option("--kit", "kit_name", default="sg13g2", show_default=True)
@click.option("--corners", default="typ,fs,sf", show_default=True, help="Comma list of typ, fs, sf, ss, ff.")
@click.option("--temps", default=None, help="Comma list of temperatures [C] (default: those of spec.yaml).")
@click.option("--mc", "mc_runs", type=int, default=40, show_default=True, help="Monte Carlo draws per condition.")
@click.option("--seed", type=int, default=11, show_default=True)
@click.option("--jobs", type=int, default=None, help="Parallel ngspice processes (default: all cores).")
@click.option("--view", default="schematic", show_default=True, help="Netlist view of build.json to verify.")
@click.option("--quiet", is_flag=True, help="No progress bar.")
def verify(build_dir, kit_name, corners, temps, mc_runs, seed, jobs, view, quiet):
    """Every bench over corners x temperatures + Monte Carlo; every spec row with margin and PASS/FAIL."""
    from . import verify as verify_mod
    from .errors import UsageError
    from .kits import get_kit
    try:
        tl = [float(t) for t in temps.split(",")] if temps else None
    except ValueError:
        raise UsageError(f"--temps must be a comma list of numbers, not {temps!r}") from None
    rep = verify_mod.verify(build_dir, get_kit(kit_name), [c.strip() for c in corners.split(",") if c.strip()],
                            tl, mc_runs, seed, jobs, view, progress=not quiet)
    for r in rep["rows"]:
        click.echo(f"{r['status']:>12}  {r['row']}")
    for f in rep["failures"]:
        click.echo(f"  failed simulation: {f['deck']}: {f['error']}", err=True)
    click.echo(f"wrote {build_dir / 'verify' / 'results.md'} ({rep['n_sims']} simulations, {rep['seconds']:.1f} s): "
               f"{'PASS' if rep['pass'] else 'FAIL'}")
    if not rep["pass"]:
        sys.exit(1)


@main.command("views")
@click.argument("build_dir", type=click.Path(path_type=Path))
def views_cmd(build_dir):
    """Symbol, LEF, Verilog-A (OpenVAF), CACE datasheet and datasheet of a verified build."""
    from .views import make_views
    made = make_views(build_dir, progress=lambda msg: click.echo(msg, err=True))
    click.echo(f"wrote {made['datasheet']['markdown']} and {len(made) - 1} views under {build_dir}/views")


@main.command("spec-evidence")
@click.option("-o", "--output", type=click.Path(file_okay=False, path_type=Path), default=Path("docs"),
              show_default=True)
def spec_evidence(output):
    """Size each variant with its defaults and measure every spec row by ngspice (the numbers behind docs/spec.md)."""
    from . import evidence
    summ = evidence.summary(evidence.collect(progress=lambda msg: click.echo(msg, err=True)))
    click.echo(f"wrote {', '.join(str(p) for p in evidence.write(summ, output))}")


if __name__ == "__main__":
    main()
