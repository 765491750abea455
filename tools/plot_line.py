#!/usr/bin/env python3
"""Plot section delay per code from line bench tables (line_delay.csv), one curve a corner."""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

QUARTERS_PS = {"3.2 GHz": 78.125, "2.4 GHz": 104.167}


def read_table(path):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["code", "section_delay_ps"]:
            raise ValueError(f"{path}: not a line delay table")
        rows = [(int(code), float(delay)) for code, delay in reader]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two codes")
    return rows


def plot(tables, output):
    figure, axis = plt.subplots(figsize=(7, 4), dpi=100)
    for label, rows in tables:
        axis.plot([code for code, _ in rows], [delay for _, delay in rows], ".-", lw=0.8, ms=3, label=label)
    for label, quarter in QUARTERS_PS.items():
        axis.axhline(quarter, color="k", ls=":", lw=0.8)
        axis.text(1, quarter + 1.5, f"quarter period, {label}", fontsize=8)
    axis.set_xlabel("code (coarse x 8 + fine)")
    axis.set_ylabel("section delay (ps)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) < 4 or len(sys.argv) % 2:
        sys.exit("usage: plot_line.py OUT.png LABEL TABLE.csv [LABEL TABLE.csv ...]")
    pairs = list(zip(sys.argv[2::2], sys.argv[3::2]))
    plot([(label, read_table(path)) for label, path in pairs], sys.argv[1])
