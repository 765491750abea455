import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plot_line  # noqa: E402
import plot_lock  # noqa: E402
import plot_duty  # noqa: E402


def test_lock_trace_reads_and_plots(tmp_path):
    trace = tmp_path / "lock_trace.csv"
    trace.write_text("kind,time_ns,value\nslave_error_ps,1.0,-9.5\nslave_error_ps,2.0,-8.5\n"
                     "duty_pct,1.0,55.0\nduty_pct,2.0,52.0\nlock_rise,1.5,1\n")
    traces = plot_lock.read_trace(trace)
    assert traces["slave_error_ps"] == ([1.0, 2.0], [-9.5, -8.5])
    plot_lock.plot(traces, "test", tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 1000


@pytest.mark.parametrize("text", ["", "time,value\n1,2\n", "kind,time_ns,value\njitter,1,2\n",
                                  "kind,time_ns,value\nduty_pct,1,50\n"])
def test_bad_lock_trace_fails(tmp_path, text):
    trace = tmp_path / "lock_trace.csv"
    trace.write_text(text)
    with pytest.raises(ValueError):
        plot_lock.read_trace(trace)


def test_line_table_reads(tmp_path):
    table = tmp_path / "line_delay.csv"
    table.write_text("code,section_delay_ps\n0,30.5\n8,38.7\n")
    assert plot_line.read_table(table) == [(0, 30.5), (8, 38.7)]


@pytest.mark.parametrize("text", ["code,delay\n0,1\n8,2\n", "code,section_delay_ps\n0,30.5\n",
                                  "code,section_delay_ps\n0,x\n8,2\n"])
def test_bad_line_table_fails(tmp_path, text):
    table = tmp_path / "line_delay.csv"
    table.write_text(text)
    with pytest.raises(ValueError):
        plot_line.read_table(table)


def test_duty_run_reads_and_plots(tmp_path):
    time = np.arange(0, 4000) * 1e-12
    strobe = np.where((time % 400e-12) < 100e-12, 0.7, 0.0)
    columns = [time, strobe, np.zeros_like(time), np.full_like(time, 0.36), np.full_like(time, 0.34), np.full_like(time, 0.3)]
    waves = tmp_path / "run.txt"
    np.savetxt(waves, np.column_stack(columns))
    run = plot_duty.read_run(waves, 0.7)
    assert np.allclose(run["duty_pct"], 25.0, atol=0.5)
    assert np.allclose(run["vc_vr_mv"], 20.0)
    plot_duty.plot(run, "test", tmp_path / "duty.png")
    assert (tmp_path / "duty.png").stat().st_size > 1000


def test_duty_run_without_edges_fails(tmp_path):
    time = np.arange(0, 100) * 1e-12
    waves = tmp_path / "run.txt"
    np.savetxt(waves, np.column_stack([time] + [np.zeros_like(time)] * 5))
    with pytest.raises(plot_duty.measure.MeasureError):
        plot_duty.read_run(waves, 0.7)
