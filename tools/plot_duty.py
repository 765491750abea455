#!/usr/bin/env python3
"""Plot strobe duty and vc - vr against time from a duty bench run's waves."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402
import measure  # noqa: E402


def read_run(path, supply):
    time, traces = measure.read_wrdata(path, duty.SAVED)
    starts, duties = measure.duty(time, traces["strobe"], supply / 2)
    difference = traces["xpwcl.vc"] - traces["xpwcl.vr"]
    return {"cycle_ns": starts * 1e9, "duty_pct": duties, "time_ns": time * 1e9, "vc_vr_mv": difference * 1e3}


def plot(run, title, output):
    figure, (duty_axis, error) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    duty_axis.plot(run["cycle_ns"], run["duty_pct"], lw=0.8, color="tab:orange")
    for target in (duty.TARGET_PCT,) + tuple(pct for _, pct in duty.PRESETS):
        duty_axis.axhline(target, color="k", lw=0.4, ls=":")
    duty_axis.set_ylim(20, 80)
    duty_axis.set_ylabel("strobe duty (%)")
    error.plot(run["time_ns"], run["vc_vr_mv"], lw=0.8)
    error.set_ylim(-50, 750)
    error.set_ylabel("vc - vr (mV)")
    error.set_xlabel("time (ns)")
    duty_axis.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: plot_duty.py WAVES.txt SUPPLY TITLE OUT.png")
    plot(read_run(sys.argv[1], float(sys.argv[2])), sys.argv[3], sys.argv[4])
