import math
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from benches import le
from ovtl import spice
from ovtl.study import effort

ROOT = Path(__file__).resolve().parent.parent
LINE = [(h, 20 * h + 30) for h in (0, 2, 5, 10, 20)]


def test_a_line_by_hand():
    # d = 20 h + 30 ps gives tau 20 ps, p_inv 1.5 and an FO4 of 20 (4 + 1.5) = 110 ps
    figures = effort.calibrate(LINE, 100.0)
    assert figures["tau_ps"] == pytest.approx(20)
    assert figures["p_inv"] == pytest.approx(1.5)
    assert figures["fo4_fit_ps"] == pytest.approx(110)
    assert figures["fo4_error_pct"] == pytest.approx(10)


def test_points_in_either_order():
    scattered = [(0, 31), (5, 129), (10, 231), (20, 429)]
    assert effort.line(scattered) == pytest.approx(effort.line(scattered[::-1]))
    assert effort.calibrate(scattered, 110)["fo4_error_pct"] == pytest.approx(
        effort.calibrate(scattered[::-1], 110)["fo4_error_pct"])


def test_error_is_the_same_above_and_below():
    assert effort.calibrate(LINE, 100)["fo4_error_pct"] == pytest.approx(10)
    assert effort.calibrate(LINE, 110 / 0.9)["fo4_error_pct"] == pytest.approx(10)


@pytest.mark.parametrize("h", [20.001, -0.001])
def test_a_point_just_past_the_range_fails(h):
    with pytest.raises(effort.FitError, match="outside"):
        effort.line(LINE + [(h, 400)])


@pytest.mark.parametrize("points", [
    [],
    [(4, 100)],
    [(4, 100), (4, 120)],
    [(0, 30), ("two", 70)],
    [(0, 30), (2,)],
    [(0, 30), (2, math.nan)],
    None,
])
def test_missing_or_garbled_points_fail(points):
    with pytest.raises((effort.FitError, TypeError)):
        effort.line(points)


def test_a_falling_line_or_a_bad_fo4_fails():
    with pytest.raises(effort.FitError, match="falls"):
        effort.calibrate([(0, 100), (20, 50)], 100)
    for fo4 in (0, -90, math.nan, "ninety", None):
        with pytest.raises(effort.FitError, match="simulated FO4"):
            effort.calibrate(LINE, fo4)


@pytest.fixture(scope="module")
def calibration():
    setting = le.Setting("tt")
    capacitance = le.input_capacitance(setting)
    fo4 = le.fanout_of_four(setting, capacitance)
    return setting, fo4, capacitance, effort.calibrate(le.sweep(setting, capacitance), fo4 * 1e12)


def test_tau_and_p_inv_by_hand_from_the_liberty(calibration):
    # Hand calculation from the tt Liberty of INVX1. The delay grows by the table's slope per pF, so tau is
    # that slope times the input capacitance, the mean of rise and fall, at the 0.1 ns slew of a fanout-of-four
    # stage. p_inv is the table's delay at no load over tau. The bench drives its input from a gate, not a
    # ramp, so the two agree to some percent, which still tells a factor of two.
    cell = parse_liberty((ROOT / "lib" / "ovtl_hv_tt.lib").read_text()).get_group("cell", "ovtl_invx1")
    capacitance = float(cell.get_group("pin", "A")["capacitance"])
    timing = cell.get_group("pin", "Y").get_groups("timing")[0]
    slopes, intercepts = [], []
    for kind in ("cell_rise", "cell_fall"):
        table = timing.get_group(kind)
        slews, loads = list(table.get_array("index_1")[0]), list(table.get_array("index_2")[0])
        row = table.get_array("values")[slews.index(0.1)]
        light, heavy = loads.index(0.01), loads.index(0.08)
        slope = (row[heavy] - row[light]) / (loads[heavy] - loads[light])
        slopes.append(slope)
        intercepts.append(row[light] - slope * loads[light])
    tau_ps = sum(slopes) / 2 * capacitance * 1000
    p_inv = sum(intercepts) / 2 * 1000 / tau_ps
    _, _, _, figures = calibration
    assert figures["tau_ps"] == pytest.approx(tau_ps, rel=0.1)
    assert figures["p_inv"] == pytest.approx(p_inv, rel=0.15)


def test_fo4_against_a_chain_of_fanout_four_stages(calibration, tmp_path):
    # The second simulation: five INVX1 in a chain, each output also driving three more INVX1 that each
    # drive four, so that every stage sees four gates. The third stage's delay is the chain's FO4.
    setting, fo4, _, _ = calibration
    lines = setting.start("INVX1 chain of fanout four")
    stages = ["a", "s1", "s2", "s3", "s4", "s5"]
    for index, (source, target) in enumerate(zip(stages, stages[1:])):
        name = "xdut" if index == 0 else f"xstage{index}"
        lines.append(setting.inverter(name, source, target))
        for side in range(3):
            lines.append(setting.inverter(f"xside{index}_{side}", target, f"side{index}_{side}"))
            lines += [setting.inverter(f"xfar{index}_{side}_{far}", f"side{index}_{side}", f"far{index}_{side}_{far}")
                      for far in range(4)]
    middle = setting.vdd / 2
    measures = {
        "rise": f"tran {{name}} trig v(s2) val={middle:g} fall=1 targ v(s3) val={middle:g} rise=1",
        "fall": f"tran {{name}} trig v(s2) val={middle:g} rise=1 targ v(s3) val={middle:g} fall=1",
    }
    lines += [spice.control(f"tran {le.STEP_NS}n {le.STOP_NS:g}n", measures), ".end"]
    values = spice.run(tmp_path / "chain", "\n".join(lines) + "\n", list(measures), name="chain")
    chain = (values["rise"] + values["fall"]) / 2
    assert fo4 == pytest.approx(chain, rel=0.03)
