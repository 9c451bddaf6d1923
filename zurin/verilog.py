import argparse
import sys
from pathlib import Path

from zurin.cells import GENERATORS
from zurin.characterise import liberty_cells
from zurin.liberty import LibertyError, read, table
from zurin.output import OutputError, write_texts

# SPECIFY ENTRY  input slew in ns and load in pF, about one inverter input and its wire
SPECIFY_SLEW = 0.03
SPECIFY_LOAD = 0.008

CONSTRAINTS = ("setup_falling", "hold_falling", "recovery_falling", "removal_falling")  # left to the Liberty view


class VerilogError(Exception):
    pass


def entry(group, where):
    """The entry at SPECIFY_SLEW and SPECIFY_LOAD, or at the last load of an output whose tables stop below it."""
    index_1, index_2, rows = table(group, where)
    load = SPECIFY_LOAD if index_2[-1] >= SPECIFY_LOAD else index_2[-1]
    if SPECIFY_SLEW not in index_1 or load not in index_2:
        raise VerilogError(f"{where}: no entry at slew {SPECIFY_SLEW} ns and load {load} pF")
    delay = rows[index_1.index(SPECIFY_SLEW)][index_2.index(load)]
    if not delay > 0:
        raise VerilogError(f"{where}: the entry at slew {SPECIFY_SLEW} ns and load {load} pF is {delay:g} ns, "
                           f"not a positive delay")
    return delay


def delays(cell):
    """(input, output, rise, fall) of every delay arc in ns, with None for an edge that the arc lacks."""
    found = []
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            if timing.get("timing_type") in CONSTRAINTS:
                continue
            related = timing.get("related_pin")
            where = f"{cell.args[0]}/{pin.args[0]} from {related}"
            rise = [entry(group, f"{where} cell_rise") for group in timing.children("cell_rise")]
            fall = [entry(group, f"{where} cell_fall") for group in timing.children("cell_fall")]
            if len(rise) > 1 or len(fall) > 1 or not rise + fall:
                raise VerilogError(f"{where}: one cell_rise table, one cell_fall table or one of each expected")
            found.append((related, pin.args[0], rise[0] if rise else None, fall[0] if fall else None))
    return found


def path(pin, output, rise, fall):
    """A specify path. An arc with one output edge gives one delay for both."""
    if rise is None or fall is None:
        return f"    ({pin} => {output}) = {rise if fall is None else fall:.3f};"
    return f"    ({pin} => {output}) = ({rise:.3f}, {fall:.3f});"


def without_liberty(model, name, model_name):
    if model.count("endmodule") != 1:
        raise VerilogError(f"{model_name} must hold exactly one module")
    lines = [f"// Written by zurin.verilog from {model_name}; do not edit.",
             f"// {name} has no Liberty view yet, so the model carries no specify delays."]
    return "\n".join(lines) + "\n" + model


def with_delays(model, arcs, liberty_name, model_name):
    if model.count("endmodule") != 1:
        raise VerilogError(f"{model_name} must hold exactly one module")
    lines = [f"// Written by zurin.verilog from {model_name} and the typical Liberty, {liberty_name}; do not edit."]
    if arcs:
        lines.append(f"// Each specify delay is the cell_rise and cell_fall entry at input slew {SPECIFY_SLEW} ns "
                     f"and load {SPECIFY_LOAD} pF, or at the last load of an output whose tables stop below it.")
        block = ["  specify"]
        block += [path(*arc) for arc in arcs]
        block += ["  endspecify"]
        body, end = model.rsplit("endmodule", 1)
        model = body.rstrip("\n") + "\n\n" + "\n".join(block) + "\nendmodule" + end
    return "\n".join(lines) + "\n" + model


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zurin.verilog")
    parser.add_argument("--liberty", default="build/lib/zurin_typ_1p20V_25C.lib")
    parser.add_argument("--models", default="models")
    parser.add_argument("--out", default="build/verilog")
    arguments = parser.parse_args(argv)
    try:
        library = read(arguments.liberty)
        modelled = liberty_cells()
        texts = {}
        for name in GENERATORS:
            source = Path(arguments.models, f"{name}.v")
            try:
                model = source.read_text()
            except OSError as error:
                raise VerilogError(f"cannot read {source}: {error}") from error
            if name not in modelled:
                texts[Path(arguments.out, f"{name}.v")] = without_liberty(model, name, f"models/{name}.v")
                continue
            cell = library.child("cell", name)
            if cell is None:
                raise VerilogError(f"{arguments.liberty} has no cell {name}")
            text = with_delays(model, delays(cell), Path(arguments.liberty).name, f"models/{name}.v")
            texts[Path(arguments.out, f"{name}.v")] = text
        write_texts(texts)
    except (VerilogError, LibertyError, OutputError) as error:
        print(f"zurin.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
