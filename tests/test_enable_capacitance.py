import math

import pytest

from ovtl import char_crtl
from ovtl.char_crtl import DriverEdge

TARGETS = [("0", "rise"), ("1", "rise")]


def linear(loads, step):
    """A driver whose delay is 1 ps and whose edge is 2 ps per fF above 100 ps."""
    return {key: DriverEdge(0.1 + 0.001 * load, 0.1 + 0.002 * load) for key, load in loads.items()}


def references(first, second):
    return {"0": {"rise": first}, "1": {"rise": second}}


def test_errors_cancel_at_the_matched_load():
    # the delay alone would take 150 fF and the edge alone 170 fF
    reference = DriverEdge(0.25, 0.44)
    chosen = char_crtl.matched_loads(linear, references(reference, reference), TARGETS, "case")
    match = linear({"x": chosen[("0", "rise")]}, 0)["x"]
    assert abs(match.error(reference)) < 1e-3
    assert match.delay > reference.delay and match.slew < reference.slew


def test_each_state_takes_its_own_load_in_either_order():
    slow, fast = DriverEdge(0.3, 0.5), DriverEdge(0.2, 0.3)
    first = char_crtl.matched_loads(linear, references(slow, fast), TARGETS, "case")
    second = char_crtl.matched_loads(linear, references(fast, slow), TARGETS, "case")
    assert first[("0", "rise")] > first[("1", "rise")]
    assert math.isclose(first[("0", "rise")], second[("1", "rise")])
    assert math.isclose(first[("1", "rise")], second[("0", "rise")])


def test_a_pin_beyond_the_bracket_fails():
    # the edges of 400 fF give 0.5 and 0.9 ns, so a pin just slower than both is not bracketed
    beyond = DriverEdge(0.501, 0.901)
    with pytest.raises(char_crtl.CharacteriseError, match="not matched"):
        char_crtl.matched_loads(linear, references(DriverEdge(0.25, 0.4), beyond), TARGETS, "case")


def test_a_pin_just_inside_the_bracket_is_matched():
    inside = DriverEdge(0.499, 0.899)
    chosen = char_crtl.matched_loads(linear, references(inside, inside), TARGETS, "case")
    assert 390 < chosen[("0", "rise")] < 400


def test_error_and_spread_in_both_senses():
    reference = DriverEdge(0.2, 0.4)
    late = DriverEdge(0.21, 0.38)
    early = DriverEdge(0.19, 0.42)
    assert math.isclose(late.error(reference), 0.05 - 0.05, abs_tol=1e-12)
    assert math.isclose(late.spread(reference), 0.05)
    assert math.isclose(early.spread(reference), 0.05)
    assert math.isclose(DriverEdge(0.2, 0.44).spread(reference), 0.1)
    assert math.isclose(DriverEdge(0.22, 0.4).spread(reference), 0.1)


def test_a_missing_or_negative_measurement_fails(monkeypatch, tmp_path):
    names = {"0": {"rise": ["in", "out", "start", "end"]}}
    monkeypatch.setattr(char_crtl.spice, "run", lambda *arguments, **keywords: {"in": 1e-9, "out": 0.9e-9,
                                                                                  "start": 1e-9, "end": 1.2e-9})
    with pytest.raises(char_crtl.CharacteriseError, match="delay"):
        char_crtl.enable_edges(tmp_path, "", {}, names, "case")

    def missing(*arguments, **keywords):
        raise char_crtl.spice.SpiceError("meas failed")
    monkeypatch.setattr(char_crtl.spice, "run", missing)
    with pytest.raises(char_crtl.spice.SpiceError):
        char_crtl.enable_edges(tmp_path, "", {}, names, "case")
