"""Lump the supply nets of an RC extraction.

Magic's resistance extraction (``signoff extract`` on a cell with parasitics = "rc")
splits every net into pieces named NET__piece, joined by resistors. On the supply nets
of the OTA these networks run through every tap, well and contact row: VDD and VSS hold
about three quarters of the extraction's resistors, and ngspice spends most of a run on
them while the figures move by less than 0.1% (doc/ota_fc.md, "Cost of the extraction").

This joins every piece of each named net into the net itself: the resistors between two
pieces of one named net are dropped, and so are the capacitors between two of its pieces,
which the join shorts. Every other resistor and capacitor stays, and the capacitance from a
piece to anything else goes to the net. Signal nets keep their resistance.

    python -m rislay.lump IN OUT --nets VDD,VSS
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path


class LumpError(Exception):
    pass


@dataclass
class Summary:
    resistors: int = 0            # resistors dropped, between pieces of a lumped net
    capacitors: int = 0           # capacitors dropped, between pieces of a lumped net
    capacitance: float = 0.0      # their capacitance in farads
    pieces: int = 0               # pieces joined into their net

    def text(self, nets):
        return (f"lumped {', '.join(nets)}: {self.pieces} pieces joined, {self.resistors} resistors "
                f"and {self.capacitors} capacitors ({self.capacitance * 1e15:.3f} fF) dropped")


def net_of(node):
    return node.split("__", 1)[0]


def value(text, where):
    try:
        number = float(text)
    except ValueError:
        raise LumpError(f"{where}: {text!r} is no number")
    if not number > 0:
        raise LumpError(f"{where}: value {text} is not positive")
    return number


def lump(text, nets):
    """The netlist with the named nets lumped, and a Summary. Refuses a line of a form it
    does not know, a net that is no port of the subcircuit or has no resistor piece, and a
    resistor between a lumped net and another net."""
    if not nets:
        raise LumpError("no net to lump")
    lines = text.splitlines()
    headers = [line for line in lines if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise LumpError(f"{len(headers)} .subckt lines, one wanted")
    ports = headers[0].split()[2:]
    for net in nets:
        if net not in ports:
            raise LumpError(f"net {net} is no port of the subcircuit (ports: {' '.join(ports)})")
    if sum(1 for line in lines if line.lower().startswith(".ends")) != 1:
        raise LumpError("the subcircuit has no single .ends line")

    lumped = set(nets)
    summary = Summary()
    pieces = set()
    resistor_nets = set()
    out = []

    def rename(node):
        if net_of(node) in lumped and node != net_of(node):
            pieces.add(node)
            return net_of(node)
        return node

    for number, line in enumerate(lines, start=1):
        where = f"line {number}"
        fields = line.split()
        if not fields or line.startswith("*") or line.lower().startswith((".subckt", ".ends")):
            out.append(line)
            continue
        kind = fields[0][0].upper()
        if kind in "RC":
            if len(fields) != 4:
                raise LumpError(f"{where}: {fields[0]} has {len(fields)} fields, 4 wanted: {line!r}")
            name, first, second, amount = fields
            farads_or_ohms = value(amount, where)
            first_net, second_net = net_of(first), net_of(second)
            if kind == "R" and (first_net in lumped or second_net in lumped):
                if first_net != second_net:
                    raise LumpError(f"{where}: resistor {name} joins {first_net} to {second_net}")
                resistor_nets.add(first_net)
            first, second = rename(first), rename(second)
            if first == second and first in lumped:
                if kind == "R":
                    summary.resistors += 1
                else:
                    summary.capacitors += 1
                    summary.capacitance += farads_or_ohms
                continue
            out.append(f"{name} {first} {second} {amount}")
            continue
        if kind == "X":
            # the nodes run up to the model: the first field without '=' whose next
            # fields are all parameters
            params = [index for index, field in enumerate(fields) if "=" in field]
            last = (params[0] if params else len(fields)) - 1
            if last < 2:
                raise LumpError(f"{where}: instance {fields[0]} has no nodes: {line!r}")
            nodes = [rename(node) for node in fields[1:last]]
            out.append(" ".join([fields[0]] + nodes + fields[last:]))
            continue
        raise LumpError(f"{where}: a line of unknown form: {line!r}")

    for net in nets:
        if net not in resistor_nets:
            raise LumpError(f"net {net} has no resistor between its pieces: nothing to lump")
    summary.pieces = len(pieces)
    return "\n".join(out) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--nets", required=True, help="comma-separated port nets, such as VDD,VSS")
    args = parser.parse_args(argv)
    nets = [net for net in args.nets.split(",") if net]
    try:
        text = args.source.read_text()
        result, summary = lump(text, nets)
    except (OSError, LumpError) as error:
        print(f"lump: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    header = (f"* generated by rislay.lump from {args.source}: the nets {', '.join(nets)} lumped\n"
              f"* {summary.text(nets)}\n")
    args.target.write_text(header + result)
    print(summary.text(nets))
    return 0


if __name__ == "__main__":
    sys.exit(main())
