#!/usr/bin/env python3
"""Write one kit cell from the kit's CDL as an ngspice subcircuit, devices renamed for the OSDI models."""
import re
import sys


def extract(cdl_text, cell):
    lines = []
    inside = False
    for line in cdl_text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].upper() == ".SUBCKT" and len(tokens) > 1 and tokens[1] == cell:
            inside = True
        if inside:
            lines.append(line)
            if tokens and tokens[0].upper() == ".ENDS":
                break
    if not lines or not lines[-1].split()[0].upper() == ".ENDS":
        raise ValueError(f"cell {cell} not found whole in the kit netlist")
    return lines


def convert(lines):
    out = []
    for line in lines:
        tokens = line.split()
        head = tokens[0].upper()
        if head == ".SUBCKT":
            out.append(".subckt " + " ".join(token.lower() if i > 1 else token for i, token in enumerate(tokens[1:], 1)))
        elif head == ".ENDS":
            out.append(".ends")
        elif head.startswith("M"):
            if len(tokens) < 6:
                raise ValueError(f"short device line: {line}")
            nodes = [node.lower() for node in tokens[1:5]]
            params = [token for token in tokens[6:] if re.match(r"(nfin|l)=", token, re.IGNORECASE)]
            out.append(" ".join(["N" + tokens[0], *nodes, tokens[5], *params]))
        elif tokens:
            raise ValueError(f"unexpected line in kit cell: {line}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: kitcell.py KIT.cdl CELL OUT.spice")
    with open(argv[1]) as handle:
        text = handle.read()
    with open(argv[3], "w") as handle:
        handle.write(convert(extract(text, argv[2])))


if __name__ == "__main__":
    main(sys.argv)
