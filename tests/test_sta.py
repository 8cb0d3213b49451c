import re
from pathlib import Path

import pytest

from ovtl import sta

# the log of `python -m ovtl.sta` on the Liberty files of doc/characterisation.rst, section Timing of a CG4 into a MAJ3
LOG = (Path(__file__).resolve().parent / "cases" / "sta" / "sta.txt").read_text()


def committed():
    return {corner: Path(str(sta.LIBERTY).format(corner=corner)) for corner in sta.CORNERS}


def test_the_committed_liberty_times_the_path_at_both_corners(tmp_path):
    checks, text = sta.run(committed(), tmp_path)
    assert set(checks) == {(corner, kind) for corner in sta.CORNERS for kind in ("setup", "hold")}
    assert all(check.start == "carry_generate" and check.end == "majority" for check in checks.values())
    assert all(check.met for check in checks.values())


def test_the_log_gives_each_check():
    checks = sta.read_log(LOG, ["tt", "ss"])
    assert checks[("tt", "setup")].slack == 3.3724
    assert checks[("tt", "hold")].slack == 0.4151
    assert checks[("ss", "setup")].slack == 3.0364
    assert checks[("ss", "hold")].slack == 0.7011
    assert checks[("ss", "hold")].required == 0.4875 and checks[("ss", "hold")].arrival == 1.1886


def section(text, name):
    """The lines of one section of the log, from its marker to the next."""
    start = text.index(f"{name}\n")
    stop = min(text.find(marker, start + 1) for marker in ("report ", "reports done")
               if text.find(marker, start + 1) > 0)
    return start, stop


@pytest.mark.parametrize("change, message", [
    (("reading ss\n", "reading ss\nWarning: ovtl_hv_ss.lib line 12, unknown attribute nom_proces.\n"), "Warning"),
    (("reading netlist\n", "reading netlist\nError: cg4_to_maj3.v line 6, syntax error\n"), "Error"),
    (("Endpoint: majority", "Endpoint: carry_generate"), "the end is carry_generate, not majority"),
    (("Startpoint: carry_generate", "Startpoint: majority"), "the start is majority, not carry_generate"),
    (("Corner: ss", "Corner: tt"), "the corner is tt, not ss"),
    (("Path Type: min", "Path Type: max"), "the type is max, not min"),
    (("   0.1125    4.1125   library setup time", "   0.11x5    4.1125   library setup time"), "unparsed line"),
    (("             3.3724   slack (MET)", "             3.3734   slack (MET)"), "slack 3.3734 (MET) against"),
    (("             3.3724   slack (MET)", "             3.3724   slack (VIOLATED)"), "VIOLATED"),
    (("             3.3724   slack (MET)", "             3.3724   slack"), "0 slack lines"),
    (("Path Group: E\n", "Path Group: E\nPath Group: E\n"), "a second line"),
    (("reports done\n", ""), "sections are"),
    (("report ss min\n", ""), "sections are"),
    (("reading tt\n", "reading tt\nthe library is odd\n"), "unexpected output"),
])
def test_a_warning_or_an_unparsed_report_fails(change, message):
    text = LOG.replace(*change, 1)
    assert text != LOG
    with pytest.raises(sta.TimingError, match=re.escape(message)):
        sta.read_log(text, ["tt", "ss"])


def test_a_missing_path_fails():
    start, stop = section(LOG, "report ss max")
    text = LOG[:start] + "report ss max\nNo paths found.\n\n" + LOG[stop:]
    with pytest.raises(sta.TimingError, match="report ss max: no path from carry_generate to majority"):
        sta.read_log(text, ["tt", "ss"])


def test_a_report_without_a_slack_fails():
    text = re.sub(r"^.*slack \(MET\)\n", "", LOG, count=1, flags=re.M)
    with pytest.raises(sta.TimingError, match="report tt max: the report has 0 slack lines"):
        sta.read_log(text, ["tt", "ss"])


def test_a_violated_slack_is_read_as_not_met():
    text = LOG.replace("   0.1125    4.1125   library setup time\n             4.1125   data required time",
                       "   0.1125    0.7400   library setup time\n             0.7400   data required time")
    text = text.replace("             4.1125   data required time\n            -0.7401",
                        "             0.7400   data required time\n            -0.7401")
    text = text.replace("             3.3724   slack (MET)", "            -0.0001   slack (VIOLATED)")
    check = sta.read_log(text, ["tt", "ss"])[("tt", "setup")]
    assert check.slack == -0.0001 and not check.met


@pytest.mark.parametrize("slack, met", [(0.0, True), (-0.0001, False), (0.0001, True)])
def test_a_slack_of_zero_is_met(slack, met):
    assert sta.Check("tt", "hold", "carry_generate", "majority", 1.0, 1.0 - slack, slack).met == met


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.TimingError, match="sta is not on the PATH"):
        sta.run(committed(), tmp_path / "run")


def test_a_missing_liberty_file_fails(tmp_path):
    libraries = committed() | {"ss": tmp_path / "ovtl_hv_ss.lib"}
    with pytest.raises(sta.TimingError, match="ovtl_hv_ss.lib: no such file"):
        sta.run(libraries, tmp_path / "run")


def test_a_garbled_liberty_file_fails(tmp_path):
    text = committed()["tt"].read_text()
    garbled = tmp_path / "ovtl_hv_tt.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(sta.TimingError, match="sta exited with 1: Error"):
        sta.run(committed() | {"tt": garbled}, tmp_path / "run")


def test_a_liberty_without_the_crtl_cells_fails(tmp_path):
    libraries = {}
    for corner, path in committed().items():
        text = re.sub(r"  cell \(ovtl_crtl_\w+\) \{\n.*?\n  \}\n(?=  cell|\}\n)", "", path.read_text(), flags=re.S)
        assert "ovtl_crtl" not in text and "ovtl_invx1" in text
        libraries[corner] = tmp_path / path.name
        libraries[corner].write_text(text)
    with pytest.raises(sta.TimingError, match="module ovtl_crtl_cg4 not found"):
        sta.run(libraries, tmp_path / "run")
