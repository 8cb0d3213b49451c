from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ovtl import cells, char, spice

CASES = Path(__file__).parent / "cases" / "char"


def plane(slews, loads, delay):
    """Results whose delay and slew follow delay(slew, load) at every point."""
    return {(edge, slew, load): {"delay": delay(slew, load), "slew": delay(slew, load)}
            for edge in ("rise", "fall") for slew in slews for load in loads}


def test_ramp_of_a_twenty_to_eighty_slew():
    assert char.ramp(0.6) == pytest.approx(1.0)


def test_interpolation_by_hand():
    results = plane([0.1, 0.3], [10, 30], lambda slew, load: {(0.1, 10): 1, (0.1, 30): 3, (0.3, 10): 5, (0.3, 30): 11}[(slew, load)])
    assert char.interpolate(results, "rise", [0.1, 0.3], [10, 30], 0.2, 20, "delay") == pytest.approx((1 + 3 + 5 + 11) / 4)
    assert char.interpolate(results, "rise", [0.1, 0.3], [10, 30], 0.1, 25, "delay") == pytest.approx(2.5)


def bent_results(error):
    """A plane plus a midpoint of the load interval 20 to 40 that misses interpolation by a share of its value."""
    slews, loads = [0.1, 0.2, 0.4], [10, 20, 40]
    results = plane(slews + char.midpoints(slews), loads + char.midpoints(loads), lambda slew, load: 1 + slew + 0.01 * load)
    for edge in ("rise", "fall"):
        entry = results[(edge, 0.2, 30)]
        entry["delay"] = entry["delay"] * (1 + error)
    return results, slews, loads


def test_a_bend_just_past_the_limit_adds_a_point():
    results, slews, loads = bent_results(char.BEND * 1.1)
    assert char.bends(results, slews, loads) == {"slew": set(), "load": {1}}


def test_a_bend_just_inside_the_limit_adds_none():
    results, slews, loads = bent_results(char.BEND * 0.9)
    assert char.bends(results, slews, loads) == {"slew": set(), "load": set()}


def test_a_bend_below_the_floor_adds_none():
    slews, loads = [0.1, 0.2], [1, 2]
    results = plane(slews + char.midpoints(slews), loads + char.midpoints(loads), lambda slew, load: 0.01)
    results[("fall", 0.15, 1)]["delay"] = 0.01 + char.BEND_FLOOR_NS * 0.9
    assert char.bends(results, slews, loads) == {"slew": set(), "load": set()}
    results[("fall", 0.15, 1)]["delay"] = 0.01 + char.BEND_FLOOR_NS * 1.1
    assert char.bends(results, slews, loads) == {"slew": {0}, "load": set()}


def test_time_step_follows_the_faster_edge():
    assert char.time_step(1.6, 1) == pytest.approx(0.002)
    assert char.time_step(0.05, 80) == pytest.approx(0.005)
    assert char.time_step(1.6, 80) == pytest.approx(0.02)


def test_rows_group_points_by_slew():
    assert char.rows([(0.1, 5), (0.2, 1), (0.1, 1), (0.1, 5)]) == {0.1: [1, 5], 0.2: [1]}


def test_load_scale_is_the_output_stage():
    assert char.drive(cells.load("ovtl_invx4")) == 4
    assert char.drive(cells.load("ovtl_bufx2")) == 2
    assert char.drive(cells.load("ovtl_invx1")) == 1


def test_a_garbled_netlist_stops_the_run(tmp_path):
    job = ("ovtl_invx1", "tt", 0.1, [1.0], tmp_path, CASES / "garbled")
    with pytest.raises(spice.SpiceError):
        char.run_row(job)


def test_a_netlist_without_the_cell_stops_the_run(tmp_path):
    job = ("ovtl_invx1", "tt", 0.1, [1.0], tmp_path, CASES / "other")
    with pytest.raises(char.CharacteriseError, match="no subcircuit"):
        char.run_row(job)


def test_a_missing_netlist_stops_the_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="no extracted netlist"):
        char.characterise(["ovtl_invx1"], ["tt"], tmp_path, tmp_path / "absent")


def test_a_cell_without_a_liberty_function_stops(monkeypatch, tmp_path):
    load = cells.load

    def majority(name):
        parameters = load(name)
        parameters["function"] = "majority"
        return parameters

    monkeypatch.setattr(cells, "load", majority)
    with pytest.raises(char.CharacteriseError, match="no Liberty function"):
        char.characterise(["ovtl_invx1"], ["tt"], tmp_path, tmp_path)


def test_a_gate_of_two_inputs_stops(monkeypatch, tmp_path):
    load = cells.load

    def two_inputs(name):
        parameters = load(name)
        parameters["inputs"] = ["A", "B"]
        return parameters

    monkeypatch.setattr(cells, "load", two_inputs)
    with pytest.raises(char.CharacteriseError, match="one input"):
        char.characterise(["ovtl_invx1"], ["tt"], tmp_path, tmp_path)


def record():
    tables = {kind: [[0.1, 0.2], [0.3, 0.4]] for kind in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    tables["cell_fall"] = [[0.01, 0.02], [0.03, 0.04]]
    return {
        "name": "ovtl_test", "area": 7.2576, "cell_leakage": 0.5,
        "leakage": [{"when": "!A", "power": 0.4}, {"when": "A", "power": 0.6}],
        "inputs": [{"name": "A", "capacitance": 0.0048, "rise_capacitance": 0.0047, "fall_capacitance": 0.0049,
                    "max_transition": 1.6}],
        "outputs": [{"name": "Y", "function": "!A", "related": "A", "sense": "negative_unate", "max_capacitance": 0.08,
                     "slews": [0.02, 1.6], "loads": [0.001, 0.08], "tables": tables}],
    }


def test_liberty_reads_back():
    text = char.liberty("ovtl_hv_tt", spice.corner("tt"), [record()])
    library = parse_liberty(text)
    cell = library.get_group("cell", "ovtl_test")
    assert float(cell["area"]) == pytest.approx(7.2576)
    timing = cell.get_group("pin", "Y").get_groups("timing")[0]
    fall = timing.get_group("cell_fall")
    assert fall.get_array("values")[1][0] == pytest.approx(0.03)
    assert list(fall.get_array("index_2")[0]) == [0.001, 0.08]
    assert str(timing["timing_sense"]) == "negative_unate"
    assert float(library["nom_voltage"]) == pytest.approx(3.3)


def test_a_hold_table_reads_back_over_both_transitions():
    clocked = record()
    clocked["inputs"][0]["constraints"] = [
        {"related": "E", "kind": "setup_rising", "rise": 0.1, "fall": 0.05},
        {"related": "E", "kind": "hold_rising", "rise": [[0.06, 0.07], [0.12, 0.08]],
         "fall": [[0.02, 0.0], [0.05, -0.06]], "clock_slews": [0.05, 0.8], "data_slews": [0.01, 0.4]}]
    library = parse_liberty(char.liberty("ovtl_hv_tt", spice.corner("tt"), [clocked]))
    template = library.get_group("lu_table_template", "constraint_2x2")
    assert [str(template[f"variable_{index}"]) for index in (1, 2)] == ["related_pin_transition",
                                                                       "constrained_pin_transition"]
    timings = library.get_group("cell", "ovtl_test").get_group("pin", "A").get_groups("timing")
    setup, hold = timings
    assert setup.get_group("rise_constraint").args[0] == "scalar"
    fall = hold.get_group("fall_constraint")
    assert fall.args[0] == "constraint_2x2"
    assert fall.get_array("values")[1][1] == pytest.approx(-0.06)
    assert list(fall.get_array("index_1")[0]) == [0.05, 0.8] and list(fall.get_array("index_2")[0]) == [0.01, 0.4]


def test_a_record_missing_a_figure_fails():
    broken = record()
    del broken["inputs"][0]["fall_capacitance"]
    with pytest.raises(char.CharacteriseError, match="missing"):
        char.liberty("ovtl_hv_tt", spice.corner("tt"), [broken])
