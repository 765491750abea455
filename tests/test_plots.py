import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plot_line  # noqa: E402
import plot_lock  # noqa: E402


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
