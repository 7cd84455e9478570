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
        "gain-set", "matched pairs at the highest R a gain node uses: M2/M3 area set by the pair-mismatch "
        "target with 2x margin in sigma, C_p kept inside the pole limit at R_max",
        (17e3, 25.5e3), 0.5, True, "trio_gain_set"),
    "filter-tune": Variant(
        "filter-tune", "lowest R and widest band: the largest k_n the quiescent-current limit allows, "
        "M2/M3 no larger than the mismatch limit needs, so C_p and the pole are best",
        (8e3, 12e3), 0.8, True, "trio_filter_tune"),
    "micro-bias": Variant(
        "micro-bias", "least quiescent current: I_q = V_ov3^2 / (2 R_max (V_C,min - V_SS - V_TN2 - V_TN3)) "
        "falls with R_max, so the highest R whose pole still meets the limit with the smallest devices",
        (48e3, 72e3), 0.8, True, "trio_micro_bias"),
}


def get_variant(name: str) -> Variant:
    try:
        return VARIANTS[name]
    except KeyError:
        raise UsageError(f"unknown variant '{name}'; known variants: {', '.join(VARIANTS)}") from None
