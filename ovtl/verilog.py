from ovtl import cells

PRIMITIVES = {"inverter": "not", "buffer": "buf"}
CONSTANTS = {"tie_high": "1'b1", "tie_low": "1'b0"}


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
    elif function in CONSTANTS:
        lines.append(f"  assign {parameters['outputs'][0]} = {CONSTANTS[function]};")
    elif function not in ("tap", "fill"):
        raise ValueError(f"{name}: no Verilog model for function '{function}'")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write(name, folder):
    path = folder / f"{name}.v"
    path.write_text(model(name))
    return path


def main():
    cells.command("write the Verilog models of OVTL cells", "build/verilog", write)


if __name__ == "__main__":
    main()
