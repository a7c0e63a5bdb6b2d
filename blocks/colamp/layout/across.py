#!/usr/bin/env python3
"""Wiring capacitance between two nets of an extracted netlist, in fF."""

import argparse
import sys

from intoc.netlist import si_value

# how many of an element's first fields are nets
TERMINALS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2,
             "e": 4, "g": 4, "m": 4, "q": 3}


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def read(path):
    """Every net the netlist names, and its capacitors as (net, net, farads)."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from None

    nets = set()
    capacitors = []
    for number, line in logical_lines(text):
        fields = line.lower().split()
        head = fields[0]
        if head == ".subckt":
            nets.update(field for field in fields[2:] if "=" not in field)
        elif head in (".include", ".inc", ".lib"):
            raise NetlistError(f"line {number}: {head} is not followed, so its capacitors would be missed")
        elif head.startswith("."):
            continue
        elif head[0] == "x":
            nodes = [field for field in fields[1:] if "=" not in field]
            nets.update(nodes[:-1])
        elif head[0] in TERMINALS:
            nets.update(fields[1:1 + TERMINALS[head[0]]])

        if head[0] == "c":
            if len(fields) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nets and a value: {line}")
            try:
                farads = si_value(fields[3])
            except ValueError:
                raise NetlistError(f"line {number}: no value in {line}") from None
            capacitors.append((fields[1], fields[2], farads))
    return nets, capacitors


def across(path, first, second):
    nets, capacitors = read(path)
    first, second = first.lower(), second.lower()
    for net in (first, second):
        if net not in nets:
            raise NetlistError(f"{path} names no net {net}")
    pair = {first, second}
    return sum(farads for a, b, farads in capacitors if {a, b} == pair) * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--max", type=float, help="limit in fF")
    args = parser.parse_args(argv)
    if args.first.lower() == args.second.lower():
        parser.error("the two nets must differ")

    try:
        femtofarads = across(args.netlist, args.first, args.second)
    except NetlistError as error:
        print(f"across: {error}", file=sys.stderr)
        return 2

    print(f"{args.first}_{args.second}_ff = {femtofarads:.3f}")
    if args.max is not None and femtofarads > args.max:
        print(f"across: {femtofarads:.3f} fF from {args.first} to {args.second} is over {args.max} fF",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
