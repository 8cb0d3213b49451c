import argparse
from pathlib import Path

from ovtl import cells

PRIMITIVES = {"inverter": "not"}


def model(name):
    parameters = cells.load(name)
    function = parameters["function"]
    ports = [*parameters["inputs"], *parameters["outputs"]]
    lines = [
        f"// written by python -m ovtl.verilog from cells/{name}.toml",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({', '.join(ports)});",
    ]
    lines += [f"  input {pin};" for pin in parameters["inputs"]]
    lines += [f"  output {pin};" for pin in parameters["outputs"]]
    if function in PRIMITIVES:
        lines.append(f"  {PRIMITIVES[function]} ({', '.join([*parameters['outputs'], *parameters['inputs']])});")
    elif function != "tap":
        raise ValueError(f"{name}: no Verilog model for function '{function}'")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="write the Verilog models of OVTL cells")
    parser.add_argument("--out", type=Path, default=Path("build/verilog"))
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells or cells.names():
        path = arguments.out / f"{name}.v"
        path.write_text(model(name))
        print(path)


if __name__ == "__main__":
    main()
