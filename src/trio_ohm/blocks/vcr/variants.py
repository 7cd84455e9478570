"""The named variants of the family: each a stated objective and a default R request."""
from __future__ import annotations

from dataclasses import dataclass

from ...errors import UsageError


@dataclass(frozen=True)
class Variant:
    name: str
    objective: str
    default_req: tuple[float, float]     # ohms (min, max)
    pair_sigma_target: float             # fraction of the spec's pair-mismatch limit the sizing aims at
    min_area_for_matching: bool          # size M2/M3 area from the mismatch target (else from C_p)
    cell: str
    replica_fingers: int = 1             # MN's fingers (each one of M3's) and MP's: the mirror M1:MP is ng3 : this
    mirror_l: float | None = None        # MP and M1 this long [m] (W/L kept) when longer than M3 (else M3's L)


VARIANTS = {
    "gain-set": Variant(
        "gain-set", "matched pairs for gain nodes: M2/M3 long enough (L, by Monte Carlo) that the pair mismatch "
        "keeps 20 % margin to its limit; R_max = 24 kohm, the top of the user's 8k:24k gain range",
        (10e3, 24e3), 0.8, True, "trio_gain_set"),
    "filter-tune": Variant(
        "filter-tune", "lowest R and widest band: the R_max at which the worst-case supply current keeps about "
        "10 % margin to its limit (I_q R_max is fixed by the topology, eq. 5'), M2/M3 no longer than pair "
        "matching needs, so C_p and the pole are best",
        (9e3, 21.5e3), 0.85, True, "trio_filter_tune"),
    "micro-bias": Variant(
        "micro-bias", "least quiescent current: I_q R_max is fixed by the topology (eq. 5'), so the least current "
        "is the highest R_max, taken where the extracted pole at the worst condition keeps about 5-10 % margin to "
        "its limit (the hand C_p of the sizer reads about 40 fF low on this cell: docs/spec.md row 3)",
        (11e3, 27e3), 0.85, True, "trio_micro_bias"),
    "gain-set-ln": Variant(
        "gain-set-ln", "gain-set's range with low noise and a matched zero-current balance, for the INA's R_G "
        "(docs/spec-ina.md 4.5, issue 17): the replica MN is two of M3's fingers and MP two fingers (mirror M1:MP "
        "4:2, not 4:1), and M2/M3 and the mirror are longer (pair mismatch aimed at 72 % of its limit), so the mirror's "
        "1/f and thermal noise and the replica's mismatch reach the terminal less; the PMOS mirror MP/M1 at 9 um "
        "(its flicker power falls as 1/L^2; the pair's area, 2 x row 8, bounds it); the supply current (row 2) and "
        "the extracted pole (row 3) bound the other two steps; R_max = 24 kohm as gain-set",
        (10e3, 24e3), 0.72, True, "trio_gain_set_ln", replica_fingers=2, mirror_l=9e-6),
}


def get_variant(name: str) -> Variant:
    try:
        return VARIANTS[name]
    except KeyError:
        raise UsageError(f"unknown variant '{name}'; known variants: {', '.join(VARIANTS)}") from None
