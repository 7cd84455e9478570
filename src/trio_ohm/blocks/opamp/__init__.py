"""The op-amp block (docs/spec-opamp.md): a two-stage Miller op-amp drawn with the shared layout primitives.
On the shared flow: `trio-ohm build opamp -o DIR`, `trio-ohm verify DIR`, `trio-ohm views DIR`, `trio-ohm signoff
DIR -o blocks/opamp`; its sizing is its own script (size.py)."""
from ...block import Block

BLOCK = Block(
    name="opamp",
    package=__name__,
    summary="two-stage Miller op-amp",
    variants=("opamp", "opamp-ln"),
    build_stage="block:build",
    views_stage="views:views_stage",
    benches="benches",
    signoff="signoff",
    spec_file="spec.yaml",
    spec_files={"opamp-ln": "spec-ln.yaml"},
    scripts={"size": "python src/trio_ohm/blocks/opamp/size.py"},
)
