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
@click.option("--trim-bits", type=int, default=4, show_default=True)
@click.option("-o", "--output", type=click.Path(file_okay=False, path_type=Path), default=None,
              help="Folder for sizing.md and sizing.json (default: print the report only).")
def size(kit_name, supply, req, variant, trim_bits, output):
    """Size one cell: eq. (7) and the a0 balance of eq. (5) on the characterized kit."""
    from . import sizing
    result = sizing.size_cli(kit_name, supply, req, variant, trim_bits)
    click.echo(result.markdown)
    if output:
        click.echo(f"wrote {', '.join(str(p) for p in sizing.write_report(result, output))}", err=True)
    if not result.feasible:
        sys.exit(1)


if __name__ == "__main__":
    main()
