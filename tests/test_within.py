# ---------------------------------------------------------------------------
# test_within.py    model's within-class figure against the array
# ---------------------------------------------------------------------------

import pytest

from hakpuf import within
from hakpuf.bits import ReadError

MODEL = [("offset_sigma_mv", 36.0), ("within_pct", 4.2), ("within_pct", 3.9), ("noise_pct", 3.4)]


def test_model_within_is_keyed_by_temperature():
    assert within.model_within(MODEL) == {"-40": 4.2, "85": 3.9}


@pytest.mark.parametrize("values", [MODEL[:2], MODEL + [("within_pct", 5.0)], []])
def test_model_within_needs_both_temperatures(values):
    with pytest.raises(ReadError, match="within-class figures"):
        within.model_within(values)


def test_margin_is_model_less_array_in_both_orders():
    predicted = {"-40": 4.2, "85": 3.9}
    measured = {"-40": 1.2, "85": 9.8}
    assert within.margins(predicted, measured) == pytest.approx({"-40": 3.0, "85": -5.9})
    assert within.margins(measured, predicted) == pytest.approx({"-40": -3.0, "85": 5.9})


def test_margin_needs_both_temperatures():
    with pytest.raises(ReadError, match="85 C"):
        within.margins({"-40": 4.2, "85": 3.9}, {"-40": 1.2})


def test_figures_carry_release_in_millivolts():
    values = within.figures({"-40": 4.2, "85": 3.9}, {"-40": 1.2, "85": 9.8},
                            {"-40": (0.002, 0.0001), "25": (-0.004, 0.0003), "85": (0.45, 0.07)})
    names = [name for name, _ in values]
    assert names.count("within_margin_pp") == 2
    assert dict(values)["array_pct"] == 9.8
    assert [value for name, value in values if name == "within_margin_pp"] == pytest.approx([3.0, -5.9])
    assert [value for name, value in values if name == "release_split_mv"] == pytest.approx([0.1, 0.3, 70.0])
    assert [value for name, value in values if name == "release_vpuf_mv"] == pytest.approx([2.0, 4.0, 450.0])
