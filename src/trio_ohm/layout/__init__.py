"""Layout stage: klayout.db backend (draw_cell), LVS reference netlist, PNG rendering.

Kit checks (DRC/LVS) live in trio_ohm.checks; every layout process fact in trio_ohm.kits.sg13g2_layout.
"""
from .klayout_backend import draw_cell, load_pcells
from .lvs_netlist import lvs_netlist
from .plan import make_plan
from .render import render_png

__all__ = ["draw_cell", "load_pcells", "lvs_netlist", "make_plan", "render_png"]
