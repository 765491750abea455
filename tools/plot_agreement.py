#!/usr/bin/env python3
import csv
import json
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

KINDS = {"lock_trace.csv": ("slave_error_ps", "duty_pct", "lock_rise"),
         "model_trace.csv": ("slave_error_ps", "duty_pct", "code_m")}


def read_trace(path):
    path = Path(path)
    traces = {kind: ([], []) for kind in KINDS[path.name]}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["kind", "time_ns", "value"]:
            raise ValueError(f"{path}: not a trace")
        for row in reader:
            if len(row) != 3 or row[0] not in traces:
                raise ValueError(f"{path}: bad row {row}")
            try:
                traces[row[0]][0].append(float(row[1]))
                traces[row[0]][1].append(float(row[2]))
            except ValueError:
                raise ValueError(f"{path}: bad row {row}") from None
    if not traces["slave_error_ps"][0] or not traces["duty_pct"][0]:
        raise ValueError(f"{path}: empty trace")
    return traces


def read_folder(folder):
    folder = Path(folder)
    try:
        summary = json.loads((folder / "agreement.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{folder}: no agreement summary ({error})") from None
    for key in ("corner", "phase_model_error_pct", "duty_model_error_pct", "reversal_run_ns",
                "phase_start_ns", "duty_step_start_ns", "duty_step_end_ns"):
        if key not in summary:
            raise ValueError(f"{folder}: agreement summary has no {key}")
    return read_trace(folder / "lock_trace.csv"), read_trace(folder / "model_trace.csv"), summary


def plot(runs, title, output):
    figure, axes = plt.subplots(2, len(runs), figsize=(4 * len(runs), 5.5), dpi=100, squeeze=False)
    for column, (run, model, summary) in enumerate(runs):
        phase, duty = axes[0][column], axes[1][column]

        # PHASE
        phase.plot(*run["slave_error_ps"], lw=0.9, label="transistors")
        phase.plot(*model["slave_error_ps"], lw=0.9, ls="--", label="model")
        phase.axvspan(summary["phase_start_ns"], summary["reversal_run_ns"], color="tab:gray", alpha=0.12, lw=0)
        phase.set_title(f"{summary['corner']}: phase {summary['phase_model_error_pct']:.1f}%, "
                        f"duty {summary['duty_model_error_pct']:.1f}%", fontsize=9)
        phase.set_xlabel("time (ns)")

        # DUTY
        start, end = summary["duty_step_start_ns"], summary["duty_step_end_ns"]
        duty.plot(*run["duty_pct"], lw=0.9, label="transistors")
        # the model's duty loop is set at the step's start, so its earlier periods stand for nothing
        kept = [(when, value) for when, value in zip(*model["duty_pct"]) if when >= start - 0.01]
        duty.plot(*zip(*kept), lw=0.9, ls="--", label="model")
        duty.axvspan(start, end, color="tab:gray", alpha=0.12, lw=0)
        duty.set_xlim(0, end + 2 * (end - start))
        duty.set_ylim(45, 57)
        duty.set_xlabel("time (ns)")
        if column == 0:
            phase.set_ylabel("slave error (ps)")
            duty.set_ylabel("strobe duty (%)")
            phase.legend(fontsize=8, loc="lower right")
    figure.suptitle("\n".join(textwrap.wrap(title, 120)), fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: plot_agreement.py TITLE OUT.png FOLDER...  (each FOLDER holds lock_trace.csv, "
                 "model_trace.csv and agreement.json)")
    plot([read_folder(folder) for folder in sys.argv[3:]], sys.argv[1], sys.argv[2])
