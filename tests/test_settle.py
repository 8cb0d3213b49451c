import pytest

from benches import settle_maj3
from ovtl import cells


def test_allowances_by_hand():
    # with one bias unit there are four levels, so at 3.0 V delta/2 is 0.375 V and 5% of it 18.75 mV;
    # a weight-1 plate and the bias plate move phi by a quarter of their step, and the threshold
    # plate of 2.5 units moves t by 2.5 quarters of its step
    found = settle_maj3.allowances(cells.load("ovtl_crtl_maj3"), 3.0)
    assert found == pytest.approx({"PA": 0.075, "PB": 0.075, "PC": 0.075, "PU": 0.075, "PT": 0.03})


def test_a_cell_without_weights_fails():
    parameters = dict(cells.load("ovtl_crtl_maj3"))
    del parameters["weights"]
    with pytest.raises(ValueError, match="weights"):
        settle_maj3.allowances(parameters, 3.0)
