import functools
from pathlib import Path

from liberty.parser import parse_liberty

from ovtl import cells, crtl

PRIMITIVES = {"inverter": "not", "buffer": "buf"}
CONSTANTS = {"tie_high": "1'b1", "tie_low": "1'b0"}
LIBERTY = Path("build/lib/ovtl_hv_tt.lib")

# the specify delay is the table entry nearest this input slew and four times the input capacitance
SPECIFY_SLEW_NS = 0.1
SPECIFY_FANOUT = 4


def nearest(values, target):
    return min(range(len(values)), key=lambda index: abs(values[index] - target))


@functools.lru_cache
def read_library(path):
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    except Exception as error:
        raise ValueError(f"{path}: not readable Liberty ({error})") from None


def delays(library, name):
    """(input, output, rise, fall) in ns of each arc of a cell, taken from its Liberty tables."""
    found = [group for group in library.get_groups("cell") if group.args and group.args[0] == name]
    if len(found) != 1:
        raise ValueError(f"Liberty has {len(found)} cells {name}")
    cell = found[0]
    arcs = []
    for output in cell.get_groups("pin"):
        for timing in output.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            pins = [pin for pin in cell.get_groups("pin") if pin.args[0] == related]
            if len(pins) != 1 or pins[0]["capacitance"] is None:
                raise ValueError(f"{name}: no capacitance of pin {related}")
            load = SPECIFY_FANOUT * float(pins[0]["capacitance"])
            entries = []
            for kind in ("cell_rise", "cell_fall"):
                found_tables = timing.get_groups(kind)
                if len(found_tables) != 1:
                    raise ValueError(f"{name}: no {kind} table from {related}")
                table = found_tables[0]
                slews = list(table.get_array("index_1")[0])
                loads = list(table.get_array("index_2")[0])
                values = table.get_array("values")
                if values.shape != (len(slews), len(loads)):
                    raise ValueError(f"{name}: {kind} table is {values.shape}, index {len(slews)} by {len(loads)}")
                entries.append(float(values[nearest(slews, SPECIFY_SLEW_NS)][nearest(loads, load)]))
            arcs.append((related, output.args[0], *entries))
    return arcs


def model(name, library=None):
    parameters = cells.load(name)
    function = parameters["function"]
    ports = [*parameters["inputs"], *parameters["outputs"]]
    source = f"cells/{name}.toml" if function == "crtl" else f"cells/{name}.toml and the tt Liberty"
    lines = [
        f"// written by python -m ovtl.verilog from {source}",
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
    elif function == "crtl":
        # the Liberty of the CRTL cells comes later, so this model has no specify block yet
        q, qb = parameters["outputs"]
        total = " + ".join(f"{weight} * {pin}" for pin, weight in crtl.weights(parameters).items())
        lines += [
            "  reg state;",
            f"  always @(posedge {parameters['enable']}) state <= ({total}) >= {crtl.threshold(parameters)};",
            f"  assign {q} = state;",
            f"  assign {qb} = ~state;",
            "endmodule",
            "`endcelldefine",
            "",
        ]
        return "\n".join(lines)
    elif function not in ("tap", "fill"):
        raise ValueError(f"{name}: no Verilog model for function '{function}'")
    if parameters["inputs"] and parameters["outputs"]:
        if library is None:
            raise ValueError(f"{name}: a model with inputs needs the Liberty for its delays")
        lines.append("  specify")
        for source, target, rise, fall in delays(library, name):
            lines.append(f"    ({source} => {target}) = ({rise:.3f}, {fall:.3f});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write(name, folder, liberty=LIBERTY):
    path = folder / f"{name}.v"
    path.write_text(model(name, read_library(liberty)))
    return path


def main():
    cells.command("write the Verilog models of OVTL cells", "build/verilog", write, {"liberty": LIBERTY})


if __name__ == "__main__":
    main()
