"""trio-ohm: three-transistor grounded voltage-controlled resistors (Yuce, Tokat, Yucel 2016) on open PDKs."""
__version__ = "0.1.0"
