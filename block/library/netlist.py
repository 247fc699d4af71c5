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
CLOCK  = "CLK"
DEVICE = re.compile(r"^[XM]\S*\s.*\bsky130_fd_pr__[np]fet_\w+", re.I | re.M)
CLOCKS = {"CLK", "GATE"}

# Storage groups as the source states them
STORAGE_KEYS = {"ff": ("next_state", "clocked_on"), "latch": ("data_in", "enable")}
STORAGE_FORM = ("'* storage: ff STATE STATE_N next_state EXPRESSION clocked_on EXPRESSION' "
                "or '* storage: latch STATE STATE_N data_in EXPRESSION enable EXPRESSION'")
TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])(?!\w)|([!&|^()*+]))")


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


class Source:
    """What the block needs of a cell source: whether it holds devices, and its storage group."""

    def __init__(self, path):
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as problem:
            raise Refused(f"{path}: {problem}")
        subckt = re.search(r"^\.subckt\s+\S+(.*)$", text, re.I | re.M)
        if not subckt:
            raise Refused(f"{path}: no .subckt")
        self.path = path
        self.ports = subckt[1].split()
        self.devices = bool(DEVICE.search(text))
        self.storage = None
        for number, line in enumerate(text.splitlines(), 1):
            comment = line.strip()
            if not comment.startswith("*"):
                continue
            comment = comment[1:].strip()
            if not comment.startswith("storage:"):
                continue
            if self.storage:
                raise Refused(f"{path}:{number}: a second storage line; a cell holds one ff or latch")
            self.storage = self.parse_storage(comment[len("storage:"):], number)

    def parse_storage(self, text, number):
        """(kind, data pins, clock pins) of one storage line."""
        where = f"{self.path}:{number}"
        words = text.split()
        if not words or words[0] not in STORAGE_KEYS:
            raise Refused(f"{where}: a storage line reads {STORAGE_FORM}")
        data_key, clock_key = STORAGE_KEYS[words[0]]
        if (len(words) < 4 or words[3] != data_key or clock_key not in words[4:]
                or words.index(clock_key, 4) in (4, len(words) - 1)):
            raise Refused(f"{where}: a storage line reads {STORAGE_FORM}")
        state, inverted = words[1], words[2]
        if state == inverted or {state, inverted} & {data_key, clock_key}:
            raise Refused(f"{where}: storage names '{state}' and '{inverted}' must differ from each other and the keys")
        split = words.index(clock_key, 4)
        pins = []
        for key, expression in ((data_key, words[4:split]), (clock_key, words[split + 1:])):
            names = expression_pins(" ".join(expression))
            if names is None:
                raise Refused(f"{where}: {key} is no expression of pins, 0, 1, operators and parentheses")
            if not names:
                raise Refused(f"{where}: {key} reads no pin")
            for name in names:
                if name not in self.ports:
                    raise Refused(f"{where}: {key} reads '{name}', which is no port of the subcircuit")
            pins.append(names)
        return words[0], pins[0], pins[1]


def expression_pins(text):
    """The pins that a function expression reads, in order, or None when it does not parse."""
    tokens, at = [], 0
    while at < len(text.rstrip()):
        token = TOKEN.match(text, at)
        if not token:
            return None
        tokens.append(token[token.lastindex])
        at = token.end()
    pins, position = [], 0

    def operand():
        nonlocal position
        if position == len(tokens):
            return False
        token = tokens[position]
        position += 1
        if token == "!":
            return operand()
        if token == "(":
            if not expression() or position == len(tokens) or tokens[position] != ")":
                return False
            position += 1
            return True
        if token in "&|^*+)":
            return False
        if token not in "01" and token not in pins:
            pins.append(token)
        return True

    def expression():
        nonlocal position
        if not operand():
            return False
        while position < len(tokens) and tokens[position] in ("&", "|", "^", "*", "+"):
            position += 1
            if not operand():
                return False
        return True

    return pins if expression() and position == len(tokens) else None


def signal_pins(lef, cell):
    """(inputs, outputs) of a cell in the order of its LEF."""
    try:
        text = lef.read_text()
    except (OSError, UnicodeDecodeError) as problem:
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
    """Each lane chains the cells with inputs, in list order, from port a_K to port y_K. Each sequential cell
    takes y_K on its data input and the block's CLK on its clock, and drives ports of its own. Further inputs and
    outputs, and the outputs of cells without inputs, are ports of their own."""
    chain, constants, sequential = [], [], []
    for cell in cells:
        if not cell.startswith(PREFIX):
            raise Refused(f"{cell} does not start with {PREFIX}")
        short = cell[len(PREFIX):]
        source = Source(sources / f"{short}.sp")
        if not source.devices:
            continue
        inputs, outputs = signal_pins(lefs / f"{cell}.lef", cell)
        if not outputs:
            raise Refused(f"{cell} has transistors but no output pin")
        if source.storage:
            kind, data, clocks = source.storage
            for pin in data + clocks:
                if pin not in inputs:
                    raise Refused(f"{cell}: its {kind} reads {pin}, which is no input pin of its LEF")
            if set(data) & set(clocks):
                raise Refused(f"{cell}: its {kind} reads {', '.join(sorted(set(data) & set(clocks)))} as data and clock")
            sequential.append((cell, short, clocks, [pin for pin in inputs if pin in data][0],
                               [pin for pin in inputs if pin not in data[:1] + clocks], outputs))
            continue
        if CLOCKS & {pin.upper() for pin in inputs}:
            raise Refused(f"{cell} has a clock or gate input, but {source.path} holds no storage line")
        (chain if inputs else constants).append((cell, short, inputs, outputs))
    if not chain and not sequential:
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
        for cell, short, clocks, data, others, pins_out in sequential:
            connections = [(pin, CLOCK) for pin in clocks] + [(data, net)]
            for pin in others:
                port = f"{short}_{lane}_{pin.lower()}"
                inputs.append(port)
                connections.append((pin, port))
            for pin in pins_out:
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
    if sequential:
        inputs.insert(0, CLOCK)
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
