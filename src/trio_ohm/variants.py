"""The named variants of the family: each a stated objective and a default R request."""
from __future__ import annotations

from dataclasses import dataclass

from .errors import UsageError


@dataclass(frozen=True)
class Variant:
    name: str
    objective: str
    default_req: tuple[float, float]     # ohms (min, max)
    pair_sigma_target: float             # fraction of the spec's pair-mismatch limit the sizing aims at
    min_area_for_matching: bool          # size M2/M3 area from the mismatch target (else from C_p)
    cell: str


VARIANTS = {
    "gain-set": Variant(
        "gain-set", "matched pairs for gain nodes: the highest R whose pair mismatch keeps 15 % margin "
        "to the limit with M2/M3 at the model's longest L (10 um); C_p kept inside the pole limit at R_max",
        (20e3, 30e3), 0.85, True, "trio_gain_set"),
    "filter-tune": Variant(
        "filter-tune", "lowest R and widest band: the largest k_n the quiescent-current limit allows, "
        "M2/M3 no larger than the mismatch limit needs, so C_p and the pole are best",
        (10.5e3, 16e3), 0.6, True, "trio_filter_tune"),
    "micro-bias": Variant(
        "micro-bias", "least quiescent current: I_q R_max = V_ov3^2 / (2 (V_C,min - V_SS - V_TN2 - V_TN3)) is "
        "fixed by the topology, so the least current is the highest R_max, taken close to the edge of the "
        "pair-mismatch limit (M2/M3 at L = 10 um) and the area limit",
        (22e3, 33e3), 0.9, True, "trio_micro_bias"),
}


def get_variant(name: str) -> Variant:
    try:
        return VARIANTS[name]
    except KeyError:
        raise UsageError(f"unknown variant '{name}'; known variants: {', '.join(VARIANTS)}") from None
