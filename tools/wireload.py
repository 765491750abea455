#!/usr/bin/env python3
"""Add the estimated wire load, a capacitor of {cwire} to ground, on every internal net of every subcircuit."""
import re
import sys

NODE_COUNT = {"n": 4, "m": 4, "c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "e": 4, "g": 4, "f": 2, "h": 2}
SKIP = {"0", "gnd"}


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def device_nodes(line):
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind == "x":
        nodes = [t for t in tokens[1:] if "=" not in t][:-1]
        return nodes
    if kind in NODE_COUNT:
        return tokens[1:1 + NODE_COUNT[kind]]
    if kind == "a":
        raise ValueError(f"XSPICE instance inside a subcircuit is not expected: {line}")
    raise ValueError(f"unknown device line: {line}")


def add_wire_caps(text):
    out = []
    ports = None
    nets = []
    for line in join_continuations(text.splitlines()):
        stripped = line.strip()
        low = stripped.lower()
        if low.startswith(".subckt"):
            tokens = stripped.split()
            ports = {t.lower() for t in tokens[2:] if "=" not in t}
            nets = []
        elif low.startswith(".ends"):
            if ports is None:
                raise ValueError(".ends without .subckt")
            for index, net in enumerate(nets):
                out.append(f"Cwire{index} {net} 0 {{cwire}}")
            ports = None
        elif ports is not None and stripped and stripped[0] not in "*.":
            for node in device_nodes(stripped):
                if node.lower() not in ports and node.lower() not in SKIP and node not in nets:
                    nets.append(node)
        out.append(line)
    if ports is not None:
        raise ValueError("subcircuit without .ends")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: wireload.py IN.spice OUT.spice")
    with open(argv[1]) as handle:
        text = handle.read()
    with open(argv[2], "w") as handle:
        handle.write(add_wire_caps(text))


if __name__ == "__main__":
    main(sys.argv)
