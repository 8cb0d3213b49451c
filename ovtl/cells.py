import argparse
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


def names():
    return sorted(path.stem for path in CELLS.glob("*.toml"))


def load(name):
    path = CELLS / f"{name}.toml"
    if not path.is_file():
        raise ValueError(f"{name}: no parameter file {path}")
    try:
        with path.open("rb") as file:
            parameters = tomllib.load(file)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    for key in ("function", "inputs", "outputs"):
        if key not in parameters:
            raise ValueError(f"{path}: no '{key}'")
    parameters["name"] = name
    return parameters


def _required(parameters, key):
    if key not in parameters:
        raise ValueError(f"{parameters['name']}: no '{key}'")
    return parameters[key]


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool) and value > 0


def number(parameters, key):
    """A positive number of the cell's parameters; a missing or garbled one fails with the cell's name."""
    value = _required(parameters, key)
    if isinstance(value, bool) or not isinstance(value, int | float) or not value > 0:
        raise ValueError(f"{parameters['name']}: '{key}' = {value!r} is not a positive number")
    return value


def count(parameters, key):
    value = _required(parameters, key)
    if not _whole(value):
        raise ValueError(f"{parameters['name']}: '{key}' = {value!r} is not a positive whole number")
    return value


def counts(parameters, key):
    value = _required(parameters, key)
    if not isinstance(value, list) or not value or not all(_whole(item) for item in value):
        raise ValueError(f"{parameters['name']}: '{key}' = {value!r} is not a list of positive whole numbers")
    return value


def stages(parameters):
    """Fingers of the two inverter stages of a buffer."""
    value = counts(parameters, "fingers")
    if len(value) != 2:
        raise ValueError(f"{parameters['name']}: 'fingers' = {value!r} does not give two stages")
    return value


def command(description, folder, write, paths=None):
    """Command line of a view writer: write(name, folder) makes one cell's view and gives its path.

    Each entry of paths adds an option --NAME with its default, passed to write as a keyword."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", type=Path, default=Path(folder))
    for option, default in (paths or {}).items():
        parser.add_argument(f"--{option}", type=Path, default=Path(default))
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    extra = {option: getattr(arguments, option) for option in paths or {}}
    for name in arguments.cells or names():
        print(write(name, arguments.out, **extra))
