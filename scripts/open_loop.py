"""The top subcircuit with one instance's pin taken off its net, for a loop-gain probe.

The pin gets a net of its own, and that net and the pin's old net both become ports of the
copy, so that a bench closes the loop through its probe between them."""

import argparse
import sys
from pathlib import Path


class OpenLoopError(Exception):
    """A netlist that lacks the subcircuit, instance or port asked for."""


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subckt_ports(text, name=None):
    """Name and ports of the first subcircuit, or of the one named."""
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and (name is None or words[1].lower() == name.lower()):
            return words[1], words[2:]
    raise OpenLoopError(f"no subcircuit {name or ''}".rstrip())


def open_loop(top, cell, instance, port, name):
    """The top's text as subcircuit `name`, with `instance`'s `port` on a net of its own."""
    cell_name, cell_ports = subckt_ports(cell)
    lowered = [p.lower() for p in cell_ports]
    if port.lower() not in lowered:
        raise OpenLoopError(f"{cell_name} has no port {port}")
    index = lowered.index(port.lower())
    driver = f"{instance}_{port}".lower()

    lines = logical_lines(top)
    heads = [k for k, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".subckt"]
    users = [k for k, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == instance.lower()]
    if len(heads) != 1 or len(users) != 1:
        raise OpenLoopError(f"{len(heads)} subcircuits and {len(users)} instances named {instance}, not one of each")
    if driver in top.lower().split():
        raise OpenLoopError(f"the top already has a net {driver}")

    words = lines[users[0]].split()
    nets = words[1:-1]
    if words[-1].lower() != cell_name.lower() or len(nets) != len(cell_ports):
        raise OpenLoopError(f"{instance} is not an instance of {cell_name} with {len(cell_ports)} pins")
    load = nets[index]
    nets[index] = driver
    lines[users[0]] = " ".join([words[0], *nets, words[-1]])
    lines[heads[0]] = " ".join([".subckt", name, *lines[heads[0]].split()[2:], driver, load])
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", type=Path)
    parser.add_argument("--cell", type=Path, required=True, help="the instance's subcircuit")
    parser.add_argument("--instance", required=True)
    parser.add_argument("--port", required=True)
    parser.add_argument("--name", required=True, help="name of the opened copy")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        text = open_loop(arguments.top.read_text(), arguments.cell.read_text(), arguments.instance, arguments.port,
                         arguments.name)
    except (OpenLoopError, OSError) as error:
        raise SystemExit(f"open_loop.py: {error}")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
