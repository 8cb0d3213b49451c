import os
import sys
from pathlib import Path

import pytest

# the bare pytest script does not put the repository on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

KIT = "ihp-sg13g2"

RUNSET = """\
$drc_json_default = File.join(script_dir, 'rule_decks/sg13g2_tech_default.json')
# %include rule_decks/feol/5_5_activ.drc
"""

ACTIV = """\
if TABLES.include?('activ') || FEOL
  act_a_value = drc_rules['Act_a'].to_f
  acta_l1 = activ_drw.width(act_a_value.um, euclidian)
  acta_l1.output('Act.a', "5.5. Act.a : Min. Activ width : #{act_a_value} µm")
end
"""

SETTINGS = '{"drc_rules": {"Act_a": 0.15}}'

EXTRA = """\
-> do
    Activ.dup
end.().output("Act.d", "Min. Activ area (µm²) = 0.122")
"""


@pytest.fixture(scope="session")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the installed kit cannot be found")
    return Path(root)


@pytest.fixture(scope="session")
def kit_root(pdk_root):
    return pdk_root / KIT


@pytest.fixture
def small_kit(tmp_path):
    """A kit holding a two-rule deck; a part given as None is left out."""

    def write(runset=RUNSET, activ=ACTIV, settings=SETTINGS, extra=EXTRA):
        root = tmp_path / KIT
        folder = root / "libs.tech/klayout/tech/drc"
        files = {
            "ihp-sg13g2.drc": runset,
            "rule_decks/feol/5_5_activ.drc": activ,
            "rule_decks/sg13g2_tech_default.json": settings,
            "rule_decks/sg13g2_maximal.drc": extra,
        }
        for name, text in files.items():
            if text is not None:
                path = folder / name
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(text, encoding="utf-8")
        folder.mkdir(parents=True, exist_ok=True)
        return root

    return write


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    """signoff's environment for one run of a command bench. write(netlist, corner, vdd, temp) sets it, with a
    header of the corner's temperature and supply, and gives the folder that holds it."""

    def write(netlist, corner, vdd, temp):
        header = tmp_path / "header.spice"
        header.write_text(f"* {corner}\n.temp {temp}\n.param vdd={vdd}\n")
        for key, value in {"NETLIST": netlist, "HEADER": header, "DIR": tmp_path / "run", "VDD": vdd, "TEMP": temp,
                           "SEED": "", "CORNER": corner}.items():
            monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
        return tmp_path

    return write
