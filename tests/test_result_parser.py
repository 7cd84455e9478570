"""The result parser never yields a number from garbage: truncated or corrupted ngspice output is an error."""
import math

import pytest
from hypothesis import given, settings, strategies as st

from trio_ohm.errors import SimulationError
from trio_ohm.spice import COMPLETE, parse_results

GOOD = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "RESULT r_eq 25480.3\nRESULT offs -0.000443 0.0012 1e-05\nRESULT done 1\n" + COMPLETE + " \n")


def test_good_output_parses():
    r = parse_results(GOOD)
    assert r["r_eq"] == 25480.3 and r["offs"] == [-0.000443, 0.0012, 1e-05] and r["done"] == 1


@given(st.integers(min_value=0, max_value=len(GOOD) - len(COMPLETE) - 3))
def test_truncated_output_is_refused(cut):
    with pytest.raises(SimulationError):
        parse_results(GOOD[:cut])


@settings(max_examples=300)
@given(st.integers(min_value=0, max_value=len(GOOD) - 1), st.sampled_from(list("x.-e+ \tnaNinf#")))
def test_corrupted_output_never_yields_a_wrong_number(pos, ch):
    """One character replaced: either the figures are exactly the ones ngspice printed (the corruption hit
    text that carries no figure), or it is an error; never a different number silently accepted, except where
    the corruption itself forms a valid number in a RESULT line (checked: then that line changed)."""
    bad = GOOD[:pos] + ch + GOOD[pos + 1:]
    try:
        r = parse_results(bad)
    except SimulationError:
        return
    good = parse_results(GOOD)
    for k, v in r.items():
        vals = v if isinstance(v, list) else [v]
        assert all(math.isfinite(x) for x in vals)
        if k in good and r[k] != good[k]:
            # a changed figure is only possible if the corrupted character sits inside that RESULT line
            line_start = bad.rfind("\n", 0, pos) + 1
            assert bad[line_start:].startswith("RESULT " + k)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1.2.3", "", "0x10", "NaN"])
def test_non_numbers_are_errors(value):
    with pytest.raises(SimulationError):
        parse_results(f"RESULT x {value}\n{COMPLETE}\n")
