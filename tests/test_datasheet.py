import dataclasses
import io
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from PIL import Image

from ovtl import cells, datasheet, layout, rules

ROOT = Path(__file__).resolve().parent.parent
PAGES = ROOT / "doc" / "datasheets"
LIBERTY = ROOT / "lib"
FIGURES = PAGES / "figures.csv"
STYLESHEET = PAGES / "datasheet.yaml"
TOLERANCE = 1e-3

# pages that do not fit on one A4 page when rendered by rst2pdf with the datasheet stylesheet
LONGER_THAN_A4 = {
    "ovtl_crtl_cg4.rst": "after CG4's 11 pins, the constraints of its 8 data pins and its 15 specification rows, "
                         "its pictures and provenance go onto a second page",
}


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("datasheets")
    datasheet.write(folder, liberty=LIBERTY, lef=ROOT / "lef", figures=FIGURES, pictures=False)
    return folder


@pytest.fixture(scope="module")
def libraries():
    return {corner: parse_liberty((LIBERTY / f"ovtl_hv_{corner}.lib").read_text()) for corner in datasheet.CORNERS}


def tables(text):
    """Header and rows of each simple table of a page, split at the columns of its rulers."""
    lines = text.splitlines()
    found = []
    index = 0
    while index < len(lines):
        if not re.fullmatch(r"=+( +=+)+", lines[index]):
            index += 1
            continue
        ruler = lines[index]
        starts = [match.start() for match in re.finditer(r"=+", ruler)]

        def split(line):
            return [line[start:end].strip() for start, end in zip(starts, [*starts[1:], None])]

        header = split(lines[index + 1])
        end = lines.index(ruler, index + 3)
        found.append((header, [split(line) for line in lines[index + 3:end]]))
        index = end + 1
    return found


def entry(page, first, row, column):
    """A number of the table whose first heading is first, in the row so labelled and the column so headed."""
    for header, rows in tables(page):
        if header[0] == first and column in header:
            for values in rows:
                if values[0] == row:
                    return float(values[header.index(column)])
    raise AssertionError(f"no {first} table with row {row} and column {column}")


def group(parent, kind, name):
    found = [item for item in parent.get_groups(kind) if item.args and str(item.args[0]).strip('"') == name]
    assert len(found) == 1, (kind, name)
    return found[0]


def liberty_delay(library, cell, output, kind, slew, load_pf):
    timing = group(group(library, "cell", cell), "pin", output).get_groups("timing")
    assert len(timing) == 1
    table = timing[0].get_groups(kind)[0]
    slews = list(table.get_array("index_1")[0])
    loads = list(table.get_array("index_2")[0])
    return float(table.get_array("values")[slews.index(slew)][loads.index(load_pf)])


def close(page_value, liberty_value):
    return abs(page_value - liberty_value) <= TOLERANCE * abs(liberty_value)


def apart(first, second):
    return abs(first - second) > 2 * TOLERANCE * max(abs(first), abs(second))


def test_committed_pages_are_generated(generated):
    names = sorted(path.name for path in generated.glob("*.rst"))
    assert names == sorted(path.name for path in PAGES.glob("*.rst"))
    assert len(names) == len(datasheet.library_names()) + 1
    for name in names:
        assert (PAGES / name).read_text() == (generated / name).read_text(), name


def test_committed_pictures_are_small():
    for name in datasheet.library_names():
        expected = [f"{name}_layout.png"]
        if cells.load(name)["inputs"]:
            expected.append(f"{name}_delay.png")
        for picture in expected:
            path = PAGES / picture
            assert path.is_file(), picture
            assert path.stat().st_size <= datasheet.PICTURE_BYTES, picture
    assert len(list(PAGES.glob("*.png"))) == 15


def test_static_gate_agrees_with_the_liberty(generated, libraries):
    page = (generated / "ovtl_invx1.rst").read_text()
    rise_ss = liberty_delay(libraries["ss"], "ovtl_invx1", "Y", "cell_rise", 0.2, 0.04)
    rise_tt = liberty_delay(libraries["tt"], "ovtl_invx1", "Y", "cell_rise", 0.2, 0.04)
    fall_ss = liberty_delay(libraries["ss"], "ovtl_invx1", "Y", "cell_fall", 0.2, 0.04)
    assert apart(rise_ss, rise_tt) and apart(rise_ss, fall_ss)
    assert close(entry(page, "Arc", "A to Y rise delay", "ss 40 fF (ns)"), rise_ss)

    pin = {corner: 1000 * float(group(group(libraries[corner], "cell", "ovtl_invx1"), "pin", "A")["capacitance"])
           for corner in datasheet.CORNERS}
    assert apart(pin["tt"], pin["ss"])
    assert close(entry(page, "Pin", "A", "Capacitance tt (fF)"), pin["tt"])

    area = float(group(libraries["tt"], "cell", "ovtl_invx1")["area"])
    assert close(entry(page, "Sites", "3", "Area (um2)"), area)


def test_crtl_cell_agrees_with_the_liberty(generated, libraries):
    page = (generated / "ovtl_crtl_cg4.rst").read_text()
    fall_tt = liberty_delay(libraries["tt"], "ovtl_crtl_cg4", "Q", "cell_fall", 0.2, 0.01)
    fall_ss = liberty_delay(libraries["ss"], "ovtl_crtl_cg4", "Q", "cell_fall", 0.2, 0.01)
    rise_tt = liberty_delay(libraries["tt"], "ovtl_crtl_cg4", "Q", "cell_rise", 0.2, 0.01)
    assert apart(fall_tt, fall_ss) and apart(fall_tt, rise_tt)
    assert close(entry(page, "Arc", "E to Q fall delay", "tt 10 fF (ns)"), fall_tt)

    enable = {corner: 1000 * float(group(group(libraries[corner], "cell", "ovtl_crtl_cg4"), "pin", "E")["capacitance"])
              for corner in datasheet.CORNERS}
    assert apart(enable["tt"], enable["ss"])
    assert close(entry(page, "Pin", "E", "Capacitance ss (fF)"), enable["ss"])

    setup = group(group(libraries["ss"], "cell", "ovtl_crtl_cg4"), "pin", "A0").get_groups("timing")
    setup = [timing for timing in setup if str(timing["timing_type"]) == "setup_rising"][0]
    fall = float(setup.get_groups("fall_constraint")[0].get_array("values").flat[0])
    rise = float(setup.get_groups("rise_constraint")[0].get_array("values").flat[0])
    assert apart(fall, rise)
    assert close(entry(page, "Pin", "A0", "Setup fall ss (ns)"), fall)

    area = float(group(libraries["ss"], "cell", "ovtl_crtl_cg4")["area"])
    assert close(entry(page, "Sites", "360", "Area (um2)"), area)


def test_tie_cell_agrees_with_the_liberty(generated, libraries):
    """A tie cell has no arc and the same numbers at both corners, so only its load and area are checked."""
    page = (generated / "ovtl_tiehi.rst").read_text()
    cell = group(libraries["tt"], "cell", "ovtl_tiehi")
    assert not group(cell, "pin", "HI").get_groups("timing")
    assert "The cell has no timing arcs." in page
    assert close(entry(page, "Pin", "HI", "Max load (fF)"), 1000 * float(group(cell, "pin", "HI")["max_capacitance"]))
    assert close(entry(page, "Sites", "3", "Area (um2)"), float(cell["area"]))


def cut(folder, names, change=lambda corner, text: text):
    """Liberty files of a few cells taken from the committed ones, with an optional change to each corner's text."""
    folder.mkdir(parents=True, exist_ok=True)
    for corner in datasheet.CORNERS:
        text = (LIBERTY / f"ovtl_hv_{corner}.lib").read_text()
        parts = re.split(r"(?m)^(?=  cell \()", text.rsplit("}", 1)[0])
        kept = [part for part in parts[1:] if re.match(r"  cell \((\w+)\)", part)[1] in names]
        (folder / f"ovtl_hv_{corner}.lib").write_text(change(corner, parts[0] + "".join(kept) + "}\n"))
    return folder


def test_a_cut_library_gives_the_committed_page(tmp_path):
    """The cut used by the error cases below describes its cell as the committed files do."""
    folder = cut(tmp_path / "lib", ["ovtl_invx1"])
    ours = datasheet.describe("ovtl_invx1", folder, ROOT / "lef")
    theirs = datasheet.describe("ovtl_invx1", LIBERTY, ROOT / "lef")
    assert ours.arcs == theirs.arcs and ours.pins == theirs.pins and ours.leakage == theirs.leakage


def test_a_cell_missing_from_the_liberty_stops(tmp_path):
    folder = cut(tmp_path / "lib", ["ovtl_invx1"])
    with pytest.raises(ValueError, match=r"ovtl_hv_tt\.lib: Liberty has 0 cells ovtl_invx4"):
        datasheet.describe("ovtl_invx4", folder, ROOT / "lef")


def test_a_table_short_of_a_row_stops(tmp_path):
    def drop_row(corner, text):
        if corner != "ss":
            return text
        first_row = r'(cell_rise \(delay_9x9\) \{.*?values \( \\\n)(\s*"[^"]*", \\\n)'
        return re.sub(first_row, r"\1", text, count=1, flags=re.S)

    folder = cut(tmp_path / "lib", ["ovtl_invx1"], drop_row)
    with pytest.raises(ValueError, match=r"ovtl_hv_ss\.lib: ovtl_invx1: A to Y: cell_rise table is \(8, 9\)"):
        datasheet.describe("ovtl_invx1", folder, ROOT / "lef")


def test_an_unreadable_number_stops(tmp_path):
    def garble(corner, text):
        return re.sub(r'(fall_transition \(delay_9x9\) \{.*?values \( \\\n\s*")0\.', r"\g<1>0.o", text, count=1,
                      flags=re.S) if corner == "tt" else text

    folder = cut(tmp_path / "lib", ["ovtl_invx1"], garble)
    assert "0.o" in (folder / "ovtl_hv_tt.lib").read_text()
    with pytest.raises(ValueError, match=r"ovtl_hv_tt\.lib: ovtl_invx1: A to Y: fall_transition table is garbled"):
        datasheet.describe("ovtl_invx1", folder, ROOT / "lef")


def test_an_unknown_unit_stops(tmp_path):
    folder = cut(tmp_path / "lib", ["ovtl_invx1"], lambda corner, text: text.replace('time_unit : "1ns"',
                                                                                     'time_unit : "1us"'))
    with pytest.raises(ValueError, match=r"ovtl_hv_tt\.lib: time_unit '1us' is not handled"):
        datasheet.describe("ovtl_invx1", folder, ROOT / "lef")


def test_a_missing_gds_stops(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["ovtl.datasheet", "--out", str(tmp_path / "out"), "--gds", str(tmp_path / "gds"),
                                     "--liberty", str(LIBERTY), "--lef", str(ROOT / "lef"), "--figures", str(FIGURES),
                                     "ovtl_tap"])
    with pytest.raises(SystemExit, match=re.escape(f"ovtl_tap: no GDS {tmp_path / 'gds' / 'ovtl_tap.gds'}")):
        datasheet.main()


def test_missing_layer_properties_stop(tmp_path, monkeypatch):
    folder = tmp_path / "gds"
    folder.mkdir()
    layout.write("ovtl_fill1", folder, rules.load())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    cell = datasheet.describe("ovtl_fill1", LIBERTY, ROOT / "lef")
    with pytest.raises(ValueError, match=r"nokit/ihp-sg13g2/libs\.tech/klayout/tech/sg13g2\.lyp: no layer properties"):
        datasheet.layout_picture(cell, folder, tmp_path / "out.png")


def test_layout_picture_is_repeatable(tmp_path, pdk_root):
    folder = tmp_path / "gds"
    folder.mkdir()
    layout.write("ovtl_invx1", folder, rules.load())
    cell = datasheet.describe("ovtl_invx1", LIBERTY, ROOT / "lef")
    first = datasheet.checked(datasheet.layout_picture(cell, folder, tmp_path / "first.png"))
    second = datasheet.layout_picture(cell, folder, tmp_path / "second.png")
    assert first.read_bytes() == second.read_bytes()
    assert Image.open(first).info["Software"] == datasheet.COMMAND


def row(minimum=None, maximum=None, samples=None, statistic=None, corners=("tt", "ss"), stretch=False):
    return datasheet.Row("case", "bench", minimum, maximum, "mV", samples, statistic, stretch, corners, "ovtl_invx1")


def figure(corner, value, sample=None, statistic=None):
    return datasheet.Figure("case", corner, sample, statistic, value)


def test_limits_just_past_each_side():
    assert datasheet.meets(5.0, None, 5)
    assert not datasheet.meets(5.001, None, 5)
    assert datasheet.meets(1.0, 1, None)
    assert not datasheet.meets(0.999, 1, None)
    assert datasheet.judge(row(maximum=5), [figure("tt", 2.1), figure("ss", 5.0)]).status == "met"
    assert datasheet.judge(row(maximum=5), [figure("tt", 2.1), figure("ss", 5.001)]).status == "missed"
    assert datasheet.judge(row(minimum=0), [figure("tt", -0.001), figure("ss", 3)]).status == "missed"


def test_worst_in_both_orders():
    assert datasheet.worst([2.0, 7.0], None, 5) == 7.0
    assert datasheet.worst([7.0, 2.0], None, 5) == 7.0
    assert datasheet.worst([1.0, 0.0], 1, None) == 0.0
    assert datasheet.worst([0.0, 1.0], 1, None) == 0.0
    assert datasheet.worst([4.0, -1.0], 0, 5) == -1.0
    assert datasheet.worst([-1.0, 4.0], 0, 5) == -1.0
    assert datasheet.worst([6.0, -0.5], 0, 5) == 6.0
    assert datasheet.worst([-0.5, 6.0], 0, 5) == 6.0
    with pytest.raises(ValueError, match="no worst"):
        datasheet.worst([1.0], None, None)


def test_a_corner_takes_its_worst_figure_in_both_orders():
    for values in ([4.0, 5.5], [5.5, 4.0]):
        judged = datasheet.judge(row(maximum=5), [figure("tt", 1.0), *(figure("ss", value) for value in values)])
        assert judged.figures["ss"] == "5.5"
        assert judged.status == "missed"


def test_samples_count_those_that_meet():
    for values in ([1.0, 1.0, 0.0], [0.0, 1.0, 1.0]):
        found = [figure("ss", value, sample) for sample, value in enumerate(values, start=1)]
        judged = datasheet.judge(row(minimum=1, samples=3, corners=("ss",)), found)
        assert judged.figures == {"tt": "", "ss": "2 of 3, worst 0"}
        assert judged.status == "missed"
    found = [figure("ss", 1.0, sample) for sample in (1, 2, 3)]
    assert datasheet.judge(row(minimum=1, samples=3, corners=("ss",)), found).status == "met"
    assert datasheet.judge(row(minimum=1, samples=3, corners=("ss",)), found[:2]).status == "missed"


def test_a_statistic_is_judged_as_one_figure():
    judged = datasheet.judge(row(maximum=7.5, samples=30, statistic="sigma", corners=("ss",)),
                             [figure("ss", 7.6, statistic="sigma of 30 samples")])
    assert judged.figures["ss"] == "7.6, sigma of 30 samples"
    assert judged.status == "missed"


def test_rows_without_figures_or_limits():
    assert datasheet.judge(row(maximum=5), []).status == "not measured"
    assert datasheet.judge(row(maximum=5), [figure("tt", 1.0)]).figures["ss"] == "not measured"
    assert datasheet.judge(row(stretch=True), [figure("tt", 942.0), figure("ss", 1488.3)]).status == "no limit"
    with pytest.raises(ValueError, match="does not name"):
        datasheet.judge(row(maximum=5, corners=("ss",)), [figure("tt", 1.0)])


def test_rows_without_any_figure_are_named_below_the_table():
    waiting = datasheet.judge(dataclasses.replace(row(maximum=5), name="later"), [])
    half = datasheet.judge(dataclasses.replace(row(maximum=5), name="half"), [figure("tt", 1.0)])
    table, sentence = "\n".join(datasheet.specification_lines([waiting, half])).split("Not measured yet: ")
    assert sentence.strip() == "later."
    assert "half " in table and "later" not in table


def garbled(tmp_path, change):
    lines = FIGURES.read_text().splitlines()
    path = tmp_path / "figures.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_a_figures_file_without_a_column_stops(tmp_path):
    path = garbled(tmp_path, lambda lines: [lines[0], *(line.rsplit(",", 1)[0] for line in lines[1:])])
    with pytest.raises(ValueError, match=r"figures\.csv: no column netlist"):
        datasheet.read_figures(path)


def test_a_figure_that_is_no_number_stops(tmp_path):
    path = garbled(tmp_path, lambda lines: [*lines[:3], lines[3].replace("3.9433", "n/a"), *lines[4:]])
    with pytest.raises(ValueError, match=r"figures\.csv:4: value 'n/a' is not a number"):
        datasheet.read_figures(path)


def test_a_figures_file_must_name_its_run(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[1:])
    with pytest.raises(ValueError, match="does not name the run"):
        datasheet.read_figures(path)


def test_a_figure_in_another_unit_stops(tmp_path):
    path = garbled(tmp_path, lambda lines: [line.replace(",%,", ",ps,") for line in lines])
    with pytest.raises(ValueError, match=r"figures\.csv:3: unit 'ps' of row fo4_fit"):
        datasheet.specification(datasheet.library_names(), path)


def test_rows_belong_to_the_cells_of_their_benches():
    rows = {entry.name: entry.cell for entry in datasheet.read_rows(datasheet.library_names())}
    assert rows["fo4_fit"] == "ovtl_invx1"
    assert rows["cg4_memory"] == "ovtl_crtl_cg4"
    assert rows["maj3_neff"] == "ovtl_crtl_maj3"
    assert rows["and4_function"] is None


def page_count(path):
    from rst2pdf.createpdf import RstToPdf

    output = io.BytesIO()
    RstToPdf(stylesheets=[str(STYLESHEET)], basedir=str(path.parent), breaklevel=0).createPdf(
        text=path.read_text(), source_path=str(path), output=output)
    return len(re.findall(rb"/Type /Page\b(?!s)", output.getvalue()))


@pytest.mark.parametrize("name", [
    pytest.param(path.name, marks=pytest.mark.xfail(strict=True, reason=LONGER_THAN_A4[path.name]))
    if path.name in LONGER_THAN_A4 else path.name for path in sorted(PAGES.glob("*.rst"))])
def test_page_fits_one_a4_page(name):
    assert page_count(PAGES / name) == 1
