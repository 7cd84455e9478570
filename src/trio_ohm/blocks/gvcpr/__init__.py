"""The GVCPR block (issue 18, docs/spec-gvcpr.md): seed 001's five-transistor grounded voltage-controlled positive
resistor with the support circuitry that runs it from fixed rails (rounds 2-3, trio_gvcpr3 signed off: rails.py).
On the shared flow: `trio-ohm build gvcpr -o DIR` (layout, DRC, LVS, extraction); its sizing, benches and
sign-off are its own scripts (`make blocks/gvcpr`)."""
from ...block import Block

BLOCK = Block(
    name="gvcpr",
    package=__name__,
    summary="five-transistor GVCPR of seed 001 with its own rails, overdrive control and bias",
    build_stage="block:build",
    spec_file=None,
    scripts={"size": "python -m trio_ohm.blocks.gvcpr.size (the core, G1-G10); rails.py holds the support circuit",
             "verify": "python -m trio_ohm.blocks.gvcpr.run",
             "signoff": "make blocks/gvcpr (python -m trio_ohm.blocks.gvcpr.signoff -o blocks/gvcpr)"},
)
