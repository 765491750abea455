#!/usr/bin/env python3
"""Plot the closed loop's slave error and strobe duty against time from a loop run's lock_trace.csv."""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_trace(path):
    traces = {"slave_error_ps": ([], []), "duty_pct": ([], []), "lock_rise": ([], [])}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["kind", "time_ns", "value"]:
            raise ValueError(f"{path}: not a lock trace")
        for row in reader:
            if len(row) != 3 or row[0] not in traces:
                raise ValueError(f"{path}: bad row {row}")
            traces[row[0]][0].append(float(row[1]))
            traces[row[0]][1].append(float(row[2]))
    if not traces["slave_error_ps"][0] or not traces["duty_pct"][0]:
        raise ValueError(f"{path}: empty trace")
    return traces


def plot(traces, title, output):
    figure, (phase, duty) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    phase.plot(*traces["slave_error_ps"], lw=0.8)
    phase.axhspan(-6, 6, color="tab:green", alpha=0.12, lw=0)
    phase.set_ylabel("slave error (ps)")
    duty.plot(*traces["duty_pct"], lw=0.8, color="tab:orange")
    duty.axhspan(48.5, 51.5, color="tab:green", alpha=0.12, lw=0)
    duty.set_ylim(40, 70)
    duty.set_ylabel("strobe duty (%)")
    duty.set_xlabel("time (ns)")
    for when in traces["lock_rise"][0]:
        for axis in (phase, duty):
            axis.axvline(when, color="k", ls="--", lw=0.8)
    phase.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py lock_trace.csv TITLE OUT.png")
    plot(read_trace(sys.argv[1]), sys.argv[2], sys.argv[3])
