#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_runs  # noqa: E402

COLUMNS = (("cold_lock_ns", "cold", "Cold lock from reset"),
           ("relock_ns", "relock_on", "Relock, fast lock on"),
           ("relock_slow_ns", "relock_off", "Relock, fast lock off"))
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def read_run(folder):
    """Corner, and per figure the worst case's time and trace from one run folder."""
    folder = Path(folder)
    try:
        summary = json.loads((folder / "summary.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise model_runs.ModelRunError(f"{folder}: {error}") from error
    if not isinstance(summary, dict) or "corner" not in summary:
        raise model_runs.ModelRunError(f"{folder}: not a model run summary")
    curves = {}
    for figure, segment, _ in COLUMNS:
        case = summary.get(figure + "_case")
        if case is None:
            continue
        _, traces = model_runs.read_case(folder, case)
        if segment not in traces:
            raise model_runs.ModelRunError(f"{folder}: case {case} has no {segment} trace")
        curves[segment] = (case, summary[figure], traces[segment])
    return summary["corner"], curves


def plot(runs, output):
    figure, axes = plt.subplots(2, 3, sharey="row", figsize=(9, 4.8), dpi=80)
    for column, (_, segment, title) in enumerate(COLUMNS):
        phase, duty = axes[0][column], axes[1][column]
        for corner, curves in runs:
            if segment not in curves:
                continue
            case, settled_ns, (time_ns, phase_ps, duty_pct) = curves[segment]
            colour = COLOURS.get(corner, "k")
            label = f"{corner} {case}, {settled_ns:.0f} ns"
            phase.plot(time_ns, phase_ps, lw=0.8, color=colour, label=label)
            duty.plot(time_ns, duty_pct, lw=0.8, color=colour)
            for axis in (phase, duty):
                axis.axvline(settled_ns, color=colour, ls="--", lw=0.7)
        phase.axhspan(-model_runs.PHASE_LIMIT_PS, model_runs.PHASE_LIMIT_PS, color="0.85", lw=0)
        duty.axhspan(-model_runs.DUTY_LIMIT_PCT, model_runs.DUTY_LIMIT_PCT, color="0.85", lw=0)
        phase.set_title(title, fontsize=9)
        if phase.lines:
            phase.legend(fontsize=6, loc="lower right")
        duty.set_xlabel("time (ns)", fontsize=8)
        for axis in (phase, duty):
            axis.tick_params(labelsize=7)
    axes[0][0].set_ylim(-20, 12)
    axes[1][0].set_ylim(-8, 8)
    axes[0][0].set_ylabel("phase error (ps)", fontsize=8)
    axes[1][0].set_ylabel("duty error (%)", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "tools/plot_model.py"})
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_model.py RUN_FOLDER... OUT.png")
    plot([read_run(folder) for folder in sys.argv[1:-1]], sys.argv[-1])
