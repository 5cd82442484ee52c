# loop constants

import numpy as np
import pytest

from cupll import loop_constants


@pytest.mark.parametrize("text, divide", [("", 15), ("8", 8), ("8.0", 8), (" 12 ", 12), ("15.0", 15)])
def test_divide_from_signoff(text, divide):
    print(f"N from SIGNOFF_DIVIDE={text!r}: {divide}")
    assert loop_constants.divide_from({"SIGNOFF_DIVIDE": text}) == divide
    assert loop_constants.divide_from({}) == 15


@pytest.mark.parametrize("text", ["7", "16", "8.5", "eight", "nan", "1e9"])
def test_divide_garbled_fails(text):
    print(f"N from SIGNOFF_DIVIDE={text!r} must fail")
    with pytest.raises(ValueError):
        loop_constants.divide_from({"SIGNOFF_DIVIDE": text})


def test_reference_edges_step():
    print("reference edges: 4 ns apart, 100 ps late from cycle 3")
    edges = loop_constants.reference_edges(1e-9, 5, 3)
    assert np.allclose(np.diff(edges), [4e-9, 4e-9, 4.1e-9, 4e-9], rtol=0, atol=1e-18)
    assert np.allclose(loop_constants.reference_edges(1e-9, 3), [1e-9, 5e-9, 9e-9], rtol=0, atol=1e-18)


def test_reference_pwl_points():
    print("reference PWL: low at 0, a 20 ps ramp up at each edge and down half a period later")
    text = loop_constants.reference_pwl([1e-9], 0.7)
    values = [float(item) for item in text.split()]
    assert values == pytest.approx([0, 0, 1e-9, 0, 1.02e-9, 0.7, 3e-9, 0.7, 3.02e-9, 0], abs=1e-15)
