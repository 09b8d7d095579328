#!/usr/bin/env python3
# ----------------------------------------------------------------------
# xschem_compare.py  Compares one subcircuit of two SPICE netlists
# ----------------------------------------------------------------------
"""Compare one subcircuit of two SPICE netlists, element by element.

An m=1 multiplier counts as none, because xschem's capacitor always writes it.
"""

import argparse
import re
import sys
from pathlib import Path

SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")


def spice_value(text):
    """A SPICE number as a float, or None for an expression or a name."""
    match = NUMBER.match(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def same_value(first, second):
    first_number, second_number = spice_value(first), spice_value(second)
    if first_number is None or second_number is None:
        return first == second
    return abs(first_number - second_number) <= 1e-9 * max(abs(first_number), abs(second_number))


def logical_lines(text):
    """Lower-case lines without comments, '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$", line, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a '+' continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_parameters(tokens):
    """(plain tokens, {key: value}) of a token list; m=1 is dropped."""
    plain, parameters = [], {}
    for token in tokens:
        if token == "params:":
            continue
        if "=" in token:
            key, _, value = token.partition("=")
            parameters[key] = value
        elif parameters:
            raise ValueError(f"'{token}' after the parameters")
        else:
            plain.append(token)
    if "m" in parameters and same_value(parameters["m"], "1"):
        del parameters["m"]
    return plain, parameters


def parse_element(line):
    """(name, kind, nodes, parameters) of one element line."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    name, letter = tokens[0], tokens[0][0]
    plain, parameters = split_parameters(tokens[1:])
    if letter == "x":
        if len(plain) < 2:
            raise ValueError(f"{name}: no nodes or no subcircuit name")
        return name, plain[-1], tuple(plain[:-1]), parameters
    if letter in "rcl":
        if len(plain) != 3:
            raise ValueError(f"{name}: expected two nodes and a value")
        return name, (letter, plain[2]), tuple(plain[:2]), parameters
    return name, (letter, " ".join(tokens[1:])), (), {}


def read_subcircuit(path, subcircuit):
    """(ports, {name: (kind, nodes, parameters)}, directives) of a subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = logical_lines(path.read_text())
    starts = [index for index, line in enumerate(lines)
              if line.split()[0] == ".subckt" and line.split()[1:2] == [subcircuit]]
    if len(starts) != 1:
        raise ValueError(f"{path}: {len(starts)} definitions of .subckt {subcircuit}, expected one")

    ports, header = split_parameters(lines[starts[0]].split()[2:])
    elements, directives = {}, []
    for line in lines[starts[0] + 1:]:
        keyword = line.split()[0]
        if keyword == ".ends":
            break
        if keyword == ".subckt":
            raise ValueError(f"{path}: a .subckt inside {subcircuit}")
        if keyword.startswith("."):
            directives.append(" ".join(line.split()))
            continue
        try:
            name, kind, nodes, parameters = parse_element(line)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
        if name in elements:
            raise ValueError(f"{path}: {name} is defined twice")
        elements[name] = (kind, nodes, parameters)
    else:
        raise ValueError(f"{path}: .subckt {subcircuit} has no .ends")
    if header:
        directives.append("parameters " + " ".join(f"{key}={value}" for key, value in sorted(header.items())))
    return ports, elements, directives


def kind_text(kind):
    if isinstance(kind, tuple):
        return " ".join(kind)
    return f"subcircuit {kind}"


def same_kind(first, second):
    if isinstance(first, tuple) and isinstance(second, tuple) and first[0] == second[0] and first[0] in "rcl":
        return same_value(first[1], second[1])
    return first == second


def same_parameters(first, second):
    return first.keys() == second.keys() and all(same_value(first[key], second[key]) for key in first)


def differences(first, second, first_label="first", second_label="second"):
    """Every difference between two parsed subcircuits, as lines of text."""
    first_ports, first_elements, first_directives = first
    second_ports, second_elements, second_directives = second
    found = []

    # ports
    if first_ports != second_ports:
        found.append(f"ports differ:\n  {first_label}: {' '.join(first_ports)}\n"
                     f"  {second_label}: {' '.join(second_ports)}")

    # elements by name
    for name in sorted(first_elements.keys() - second_elements.keys()):
        found.append(f"{name}: only in {first_label}")
    for name in sorted(second_elements.keys() - first_elements.keys()):
        found.append(f"{name}: only in {second_label}")
    for name in sorted(first_elements.keys() & second_elements.keys()):
        first_kind, first_nodes, first_parameters = first_elements[name]
        second_kind, second_nodes, second_parameters = second_elements[name]
        if not same_kind(first_kind, second_kind):
            found.append(f"{name}: {kind_text(first_kind)} in {first_label}, "
                         f"{kind_text(second_kind)} in {second_label}")
        if len(first_nodes) != len(second_nodes):
            found.append(f"{name}: {len(first_nodes)} nodes in {first_label}, "
                         f"{len(second_nodes)} in {second_label}")
        else:
            for position, (first_node, second_node) in enumerate(zip(first_nodes, second_nodes), 1):
                if first_node != second_node:
                    found.append(f"{name}: node {position} is {first_node} in {first_label}, "
                                 f"{second_node} in {second_label}")
        if not same_parameters(first_parameters, second_parameters):
            found.append(f"{name}: parameters {first_parameters} in {first_label}, "
                         f"{second_parameters} in {second_label}")

    # directives inside the subcircuit
    if sorted(first_directives) != sorted(second_directives):
        found.append(f"directives differ:\n  {first_label}: {first_directives}\n"
                     f"  {second_label}: {second_directives}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("first", help="reference netlist, such as spice/kaiden_clock.spice")
    parser.add_argument("second", help="netlist to check, such as build/xschem/kaiden_clock.spice")
    parser.add_argument("--subckt", default="kaiden_clock")
    options = parser.parse_args(argv)
    subcircuit = options.subckt.lower()
    try:
        first = read_subcircuit(options.first, subcircuit)
        second = read_subcircuit(options.second, subcircuit)
    except (ValueError, OSError, UnicodeDecodeError) as error:
        print(f"xschem_compare: {error}", file=sys.stderr)
        return 1

    found = differences(first, second, options.first, options.second)
    for difference in found:
        print(f"xschem_compare: {difference}")
    if found:
        print(f"xschem_compare: {subcircuit} differs, {len(found)} differences")
        return 1
    print(f"xschem_compare: {subcircuit} matches, {len(first[0])} ports and {len(first[1])} elements")
    return 0


if __name__ == "__main__":
    sys.exit(main())
