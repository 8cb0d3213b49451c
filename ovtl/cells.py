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


def command(description, folder, write):
    """Command line of a view writer: write(name, folder) makes one cell's view and gives its path."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", type=Path, default=Path(folder))
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells or names():
        print(write(name, arguments.out))
