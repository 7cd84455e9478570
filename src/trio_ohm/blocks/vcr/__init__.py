"""The VCR block: the three-transistor grounded voltage-controlled resistor (trio-ohm's main cell, the paper of
/work/shared/seeds/000), with M2's well on the terminal and a mirrored current-DAC trim; single cell or matched
pair. Its variants are the named sizings of variants.py."""
from ...block import Block

BLOCK = Block(
    name="vcr",
    package=__name__,
    summary="three-transistor grounded voltage-controlled resistor (cell and matched pair)",
    variants=("gain-set", "filter-tune", "micro-bias", "gain-set-ln"),
    size_stage="stages:size",
    build_stage="stages:build",
    build_options=("pairs", "trim_bits", "sizing_file", "layout", "layout_backend"),
    views_stage="stages:views",
    benches="benches",
    signoff="signoff",
    spec_file="spec.yaml",
    commands="cli:COMMANDS",
)
