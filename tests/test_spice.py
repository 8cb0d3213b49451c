import pytest

from ovtl import spice


def test_results_are_read_by_name():
    log = "Circuit: test\nresult delay 1.5E-10\nresult energy -2e-15\nNote: done\n"
    assert spice.parse(log, ["delay", "energy"]) == {"delay": 1.5e-10, "energy": -2e-15}


@pytest.mark.parametrize("log, message", [
    ("result delay 1e-10\n", "missing results: energy"),
    ("result delay\nresult energy 1\n", "measurement delay failed"),
    ("result delay 1e-10 ps\nresult energy 1\n", "unparsed"),
    ("result delay abc\nresult energy 1\n", "not a number"),
    ("result delay nan\nresult energy 1\n", "not a finite number"),
    ("result delay inf\nresult energy 1\n", "not a finite number"),
    ("result delay 1\nresult energy 1\nError: no such vector\n", "no such vector"),
    ("result delay 1\nresult energy 1\n meas tran delay trig v(a) val=1 rise=1 failed!\n", "failed"),
    ("doAnalyses: TRAN:  Timestep too small; time = 7.3e-09\nresult delay 1\nresult energy 1\n", "too small"),
])
def test_a_bad_log_stops(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse(log, ["delay", "energy"])


def test_corners_come_from_the_specification():
    names = [corner.name for corner in spice.corners()]
    assert names == ["tt", "ss"]
    slow = spice.corner("ss")
    assert (slow.process, slow.vdd, slow.temp, slow.cap) == ("ss", 3.0, 125.0, "wcs")


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="no corners"):
        spice.corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = 'tt'\n")
    with pytest.raises(spice.SpiceError, match="no corners"):
        spice.corners(garbled)
    with pytest.raises(spice.SpiceError, match="no corner nokit"):
        spice.corner("nokit")


def test_header_loads_the_corner_sections():
    header = spice.header(spice.corner("ss"))
    assert "cornerMOShv.lib mos_ss" in header
    assert "cornerCAP.lib cap_wcs" in header
    assert ".temp 125" in header and ".param vdd=3" in header
    assert "mismatch" not in header and "seed" not in header


def test_a_seed_loads_the_mismatch_sections_as_signoff_does():
    header = spice.header(spice.corner("ss"), 7)
    assert "cornerMOShv.lib mos_ss_mismatch" in header and "cornerMOSlv.lib mos_ss_mismatch" in header
    assert "cornerCAP.lib cap_wcs_mismatch" in header and "cornerDIO.lib dio_ss\n" in header
    assert ".option seed=7" in header
    for seed in (0, -1, 1.5, True, "3"):
        with pytest.raises(spice.SpiceError, match="seed"):
            spice.header(spice.corner("ss"), seed)


def test_a_failing_ngspice_run_stops(tmp_path):
    deck = "* broken\n.include /nonexistent/models.lib\nv1 a 0 1\n.control\nop\necho result v $&v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "run", deck, ["v"])


def test_a_passing_ngspice_run_gives_its_result(tmp_path):
    deck = "* divider\nv1 a 0 3\nr1 a b 1k\nr2 b 0 2k\n.control\nop\nlet v = v(b)\necho result v $&v\n.endc\n.end\n"
    assert spice.run(tmp_path / "run", deck, ["v"])["v"] == pytest.approx(2.0)


def test_repeated_runs_number_their_results():
    control, expected = spice.repeated([("alter c1 = 1e-15", "tran 1p 1n"), ("alter c1 = 2e-15", "tran 1p 1n")],
                                       {"delay": "tran {name} trig v(a) val=1 rise=1 targ v(y) val=1 fall=1"})
    assert expected == ["delay_0", "delay_1"]
    lines = control.splitlines()
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert lines.index("alter c1 = 2e-15") > lines.index("echo result delay_0 $&delay")
    assert "meas tran delay trig v(a) val=1 rise=1 targ v(y) val=1 fall=1" in lines


DIVIDER = "* divider\nv1 a 0 3\nr1 a b 1k\nr2 b 0 2k\n.end\n"


def test_a_session_keeps_its_circuit_between_analyses(tmp_path):
    with spice.Session(tmp_path / "session", DIVIDER) as session:
        first = session.send(["op", "let v = v(b)", "echo result v $&v"], ["v"])
        second = session.send(["alter v1 dc = 6", "op", "let v = v(b)", "echo result v $&v"], ["v"])
    assert first["v"] == pytest.approx(2.0)
    assert second["v"] == pytest.approx(4.0)


def test_a_session_stops_on_an_error_or_a_missing_result(tmp_path):
    with spice.Session(tmp_path / "session", DIVIDER) as session:
        with pytest.raises(spice.SpiceError, match="missing results: w"):
            session.send(["op", "let v = v(b)", "echo result v $&v"], ["v", "w"])
        with pytest.raises(spice.SpiceError):
            session.send(["op", "let v = v(nowhere)", "echo result v $&v"], ["v"])


def test_a_session_whose_ngspice_has_quit_stops(tmp_path):
    session = spice.Session(tmp_path / "session", DIVIDER)
    with pytest.raises(spice.SpiceError, match="exited|stopped"):
        session.send(["quit"], [])
    session.close(kill=True)


def test_a_session_that_runs_over_its_time_stops(tmp_path):
    session = spice.Session(tmp_path / "session", DIVIDER, minutes=0.002)
    with pytest.raises(spice.SpiceError, match="ran over"):
        session.send(["tran 1p 20u", "echo result v 1"], ["v"])
