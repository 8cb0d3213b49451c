import time
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from ovtl import cells, layout, lef, rules
from ovtl import openroad as tool

CASES = Path(__file__).resolve().parent / "cases" / "pin_access"

# the committed LEF of commit 5ef0038, copied with `git show 5ef0038:lef/NAME.lef`
OLD = CASES / "5ef0038"


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def written(tmp_path_factory, table):
    """The LEF that the writer gives from freshly drawn layouts."""
    gds = tmp_path_factory.mktemp("gds")
    folder = tmp_path_factory.mktemp("lef")
    (folder / f"{lef.SITE}.lef").write_text(lef.site(table))
    for name in cells.names():
        layout.write(name, gds, table)
        (folder / f"{name}.lef").write_text(lef.cell_lef(name, gds / f"{name}.gds", table))
    return folder


def test_every_pin_of_the_written_lef_has_access(written, tmp_path):
    start = time.process_time()
    counts, misses = tool.pin_access(written, tmp_path)
    assert not misses
    assert set(counts) == tool.expected_pins(cells.names())
    assert min(counts.values()) >= 1
    assert time.process_time() - start < 60


def test_lef_of_commit_5ef0038_has_pins_without_access(tmp_path):
    counts, misses = tool.pin_access(OLD, tmp_path)
    # openroad stops each instance at its first pin without access
    assert {("ovtl_crtl_maj3", "N", "E"), ("ovtl_crtl_maj3", "FN", "E")} <= misses
    assert {("ovtl_crtl_cg4", "N", "A2"), ("ovtl_crtl_cg4", "FN", "A2")} <= misses


def test_missing_openroad_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tool.RouteError, match="openroad is not on the PATH"):
        tool.pin_access(OLD, tmp_path / "run")


def test_missing_lef_fails(tmp_path):
    folder = tmp_path / "lef"
    folder.mkdir()
    for path in OLD.glob("*.lef"):
        if path.name != "ovtl_tap.lef":
            (folder / path.name).write_text(path.read_text())
    with pytest.raises(tool.RouteError, match="exited with 1"):
        tool.pin_access(folder, tmp_path / "run")


def log(pins, done=None):
    lines = [f"access {cell}_{orientation} {pin} {count}" for (cell, orientation, pin), count in pins.items()]
    if done is not None:
        lines.append(f"pin access done {done}")
    return "\n".join(lines) + "\n"


def test_read_access_takes_a_whole_log():
    pins = {key: 2 for key in tool.expected_pins(["ovtl_invx1"])}
    counts, misses = tool.read_access(log(pins, len(pins)), ["ovtl_invx1"])
    assert counts == pins
    assert misses == set()


def test_pin_with_no_access_point_is_a_miss():
    pins = {key: 1 for key in tool.expected_pins(["ovtl_invx1"])}
    pins[("ovtl_invx1", "FN", "Y")] = 0
    _, misses = tool.read_access(log(pins, len(pins)), ["ovtl_invx1"])
    assert misses == {("ovtl_invx1", "FN", "Y")}


def test_drt_error_is_a_miss():
    text = "[ERROR DRT-0073] No access point for ovtl_crtl_maj3_N/E (ovtl_crtl_maj3).\nError: pin_access.tcl\n"
    _, misses = tool.read_access(text, ["ovtl_crtl_maj3"])
    assert misses == {("ovtl_crtl_maj3", "N", "E")}


@pytest.mark.parametrize("case", ["no closing line", "pin left out", "count differs", "garbled orientation"])
def test_incomplete_or_garbled_log_fails(case):
    pins = {key: 1 for key in tool.expected_pins(["ovtl_invx1"])}
    text = log(pins, len(pins))
    if case == "no closing line":
        text = log(pins)
    elif case == "pin left out":
        del pins[("ovtl_invx1", "N", "A")]
        text = log(pins, len(pins))
    elif case == "count differs":
        text = log(pins, len(pins) + 1)
    else:
        text = text.replace("ovtl_invx1_FN A", "ovtl_invx1_FS A")
    with pytest.raises(tool.RouteError):
        tool.read_access(text, ["ovtl_invx1"])


def test_tracks_follow_the_rule_table(table):
    lines = tool.tracks(table).splitlines()
    assert "make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48" in lines
    assert "make_tracks Metal3 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42" in lines
    assert len(lines) == 5


def abstract(others, landing=db.Box(4430, 1925, 4690, 2275)):
    """A cell of one gate pad whose Metal2 holds only the shapes others."""
    pad = db.Region(landing)
    return SimpleNamespace(size=db.Box(0, 0, 9600, 5040), cell=SimpleNamespace(name="cell"),
                           stub=lambda pin: db.Region(), net_region=lambda pin: pad), db.Region(others)


def test_column_clear_by_the_spacing_is_open(table):
    # the pad's track is x = 4.56 um, and a column keeps a 0.2 um wire 0.21 um from any shape
    cell, shapes = abstract([db.Box(4870, 0, 5070, 5040)])
    channels = lef.pin_channels(cell, "A", shapes, table)
    assert channels.bbox() == db.Box(4250, 0, 4870, 5040)


def test_column_under_the_spacing_is_shut(table):
    cell, shapes = abstract([db.Box(4865, 3000, 5065, 5040)])
    channels = lef.pin_channels(cell, "A", shapes, table)
    assert channels.bbox() == db.Box(4250, 0, 4870, 2275)
    cell, shapes = abstract([db.Box(4865, 3000, 5065, 5040), db.Box(4055, 0, 4255, 1000)])
    with pytest.raises(ValueError, match="pin A has no free Metal2 column"):
        lef.pin_channels(cell, "A", shapes, table)


@pytest.mark.parametrize("centre, track", [(4550, 4560), (4810, 5040)])
def test_column_takes_the_nearest_track(table, centre, track):
    cell, shapes = abstract([], db.Box(centre - 130, 1925, centre + 130, 2275))
    assert lef.pin_channels(cell, "A", shapes, table).bbox().center().x == track


def test_written_pin_ports_hold_their_metal2_stubs(written):
    text = (written / "ovtl_crtl_cg4.lef").read_text()
    port = text[text.index("  PIN A3\n"):text.index("  END A3\n")]
    assert "      LAYER Metal2 ;" in port
    text = (written / "ovtl_crtl_maj3.lef").read_text()
    port = text[text.index("  PIN E\n"):text.index("  END E\n")]
    assert "      LAYER Metal2 ;" in port


def crtl(metal2):
    """A cell of one gate pad A whose Metal2 holds only the given boxes."""
    pad = db.Region(db.Box(4430, 1925, 4690, 2275))
    regions = {"Metal2": db.Region(metal2)}
    return SimpleNamespace(size=db.Box(0, 0, 9600, 5040), cell=SimpleNamespace(name="cell"), nets=[("A", pad)],
                           region=lambda layer: regions.get(layer, db.Region()), stub=lambda pin: db.Region(),
                           net_region=lambda pin: pad)


@pytest.mark.parametrize("width, fails", [(290, False), (295, True)])
def test_block_over_a_wire_wider_than_a_landing_fails(table, width, fails):
    cell = crtl([db.Box(1000, 500, 1000 + width, 4500)])
    if fails:
        with pytest.raises(ValueError, match="Metal2 is wider than 0.29 um"):
            lef.blocks(cell, ["A"], table)
    else:
        drawn = dict((layer, region) for layer, region, _ in lef.blocks(cell, ["A"], table))
        assert drawn["Metal2"].bbox() == db.Box(1000, 500, 1290, 4500)


@pytest.mark.parametrize("gap, closed", [(615, True), (620, False)])
def test_closed_layer_fills_only_gaps_too_narrow_for_a_wire(table, gap, closed):
    # a 0.2 um wire with 0.21 um on each side needs a gap of 0.62 um
    cell = crtl([db.Box(6000, 500, 6200, 4500), db.Box(6200 + gap, 500, 6400 + gap, 4500)])
    drawn = dict((layer, region) for layer, region, _ in lef.blocks(cell, ["A"], table))
    assert (drawn["Metal2"].count() == 1) == closed


def test_unknown_drawing_fails(table, monkeypatch):
    monkeypatch.setitem(lef.DRAWING, "Metal2", "merged")
    with pytest.raises(ValueError, match="no obstruction drawing 'merged'"):
        lef.blocks(crtl([db.Box(6000, 500, 6200, 4500)]), ["A"], table)
