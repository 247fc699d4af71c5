#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# netlist.py: library block netlist from the cell list
# ---------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

MODULE = "yolt_library"
PREFIX = "yolt__"
DEVICE = re.compile(r"^[XM]\S*\s.*\bsky130_fd_pr__[np]fet_\w+", re.I | re.M)
SEQUENTIAL = {"CLK", "GATE"}


class Refused(Exception):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def library_cells(config):
    try:
        table = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise Refused(f"{config}: {problem}")
    cells = table.get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise Refused(f"{config}: [library] cells is not a list of cell names")
    if len(set(cells)) != len(cells):
        raise Refused(f"{config}: [library] cells names a cell twice")
    return cells


def has_devices(source):
    try:
        text = source.read_text()
    except OSError as problem:
        raise Refused(f"{source}: {problem}")
    if not re.search(r"^\.subckt\s", text, re.I | re.M):
        raise Refused(f"{source}: no .subckt")
    return bool(DEVICE.search(text))


def signal_pins(lef, cell):
    """(inputs, outputs) of a cell in the order of its LEF."""
    try:
        text = lef.read_text()
    except OSError as problem:
        raise Refused(f"{lef}: {problem}")
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise Refused(f"{lef}: no MACRO {cell}")
    inputs, outputs = [], []
    for name, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro[1], re.M | re.S):
        use = re.search(r"\bUSE\s+(\w+)", body)
        direction = re.search(r"\bDIRECTION\s+(\w+)", body)
        if not use or not direction:
            raise Refused(f"{lef}: pin {name} of {cell} has no USE or DIRECTION")
        if use[1].upper() != "SIGNAL":
            continue
        if direction[1].upper() == "INPUT":
            inputs.append(name)
        elif direction[1].upper() == "OUTPUT":
            outputs.append(name)
        else:
            raise Refused(f"{lef}: signal pin {name} of {cell} is {direction[1]}")
    return inputs, outputs


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def build(cells, sources, lefs, lanes):
    """Each lane chains the cells with inputs, in list order, from port a_K to port y_K.
    Further inputs and outputs, and the outputs of cells without inputs, are ports of their own."""
    chain, constants = [], []
    for cell in cells:
        if not cell.startswith(PREFIX):
            raise Refused(f"{cell} does not start with {PREFIX}")
        short = cell[len(PREFIX):]
        if not has_devices(sources / f"{short}.sp"):
            continue
        inputs, outputs = signal_pins(lefs / f"{cell}.lef", cell)
        if SEQUENTIAL & {pin.upper() for pin in inputs}:
            raise Refused(f"{cell} has a clock or gate input, which the block does not drive yet")
        if not outputs:
            raise Refused(f"{cell} has transistors but no output pin")
        (chain if inputs else constants).append((cell, short, inputs, outputs))
    if not chain:
        raise Refused("no cell with transistors has an input, so the block has nothing to chain")

    inputs, outputs, body = [], [], []
    for lane in range(lanes):
        net = f"a_{lane}"
        inputs.append(net)
        for position, (cell, short, pins_in, pins_out) in enumerate(chain):
            connections = [(pins_in[0], net)]
            for pin in pins_in[1:]:
                port = f"{short}_{lane}_{pin.lower()}"
                inputs.append(port)
                connections.append((pin, port))
            last = position == len(chain) - 1
            net = f"y_{lane}" if last else f"n_{lane}_{position}"
            if last:
                outputs.append(net)
            connections.append((pins_out[0], net))
            for pin in pins_out[1:]:
                port = f"{short}_{lane}_{pin.lower()}"
                outputs.append(port)
                connections.append((pin, port))
            body.append((cell, f"{short}_{lane}", connections))
        for cell, short, _, pins_out in constants:
            connections = []
            for pin in pins_out:
                port = f"{short}_{lane}_{pin.lower()}"
                outputs.append(port)
                connections.append((pin, port))
            body.append((cell, f"{short}_{lane}", connections))
    wires = sorted({net for _, _, connections in body for _, net in connections} - set(inputs) - set(outputs))
    return inputs, outputs, wires, body


def verilog(inputs, outputs, wires, body, origin):
    lines = [f"// Generated by block/library/netlist.py from {origin}; edit the generator, not this file",
             f"module {MODULE} (", ",\n".join(f"    {port}" for port in inputs + outputs), ");", ""]
    lines += [f"    input  {port};" for port in inputs]
    lines += [f"    output {port};" for port in outputs]
    lines += [f"    wire   {net};" for net in wires]
    lines.append("")
    for cell, instance, connections in body:
        pins = ", ".join(f".{pin}({net})" for pin, net in connections)
        lines.append(f"    {cell} {instance} ({pins});")
    lines += ["", "endmodule"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the library block's Verilog netlist.")
    parser.add_argument("--config", type=Path, default=Path("signoff/yolt.toml"))
    parser.add_argument("--cells", type=Path, default=Path("cells"), help="folder of the cell sources")
    parser.add_argument("--lef", type=Path, default=Path("build/views/lef"), help="folder of the cell LEFs")
    parser.add_argument("--lanes", type=int, default=8)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        if options.lanes < 1:
            raise Refused("--lanes must be 1 or more")
        cells = library_cells(options.config)
        ports_in, ports_out, wires, body = build(cells, options.cells, options.lef, options.lanes)
    except Refused as problem:
        print(f"netlist.py: {problem}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(verilog(ports_in, ports_out, wires, body, options.config.as_posix()))
    print(f"netlist.py: {len(body)} instances of {len({cell for cell, _, _ in body})} cells in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
