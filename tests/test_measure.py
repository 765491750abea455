import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure
from measure import MeasureError

PERIOD = 1e-9


def square(delay=0.0, high=0.5, cycles=5, step=1e-12, edge=20e-12):
    """A 0..1 V clock of PERIOD with straight edges, delayed by delay."""
    time = np.arange(0, cycles * PERIOD, step)
    phase = np.mod(time - delay, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high * PERIOD) / edge, 0, 1)
    return time, rise - fall


def write(path, rows):
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


# READING

def test_read_paired_columns(tmp_path):
    path = tmp_path / "wave.txt"
    write(path, [[0, 1, 0, 5], [1e-12, 2, 1e-12, 6], [2e-12, 3, 2e-12, 7]])
    time, traces = measure.read_wrdata(path, ["a", "b"])
    assert time.tolist() == [0, 1e-12, 2e-12]
    assert traces["a"].tolist() == [1, 2, 3]
    assert traces["b"].tolist() == [5, 6, 7]


def test_read_single_scale_with_names(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n0 1 5\n1e-12 2 6\n")
    time, traces = measure.read_wrdata(path, ["a", "b"])
    assert traces["b"].tolist() == [5, 6]


@pytest.mark.parametrize("text", [
    "0 1 0 5\n1e-12 2 1e-12\n",         # short row
    "0 1 0 5 9\n1e-12 2 1e-12 6 9\n",   # five columns for two vectors
    "0 1 0 5\n1e-12 x 1e-12 6\n",       # garbled value
    "0 1 0 5\n0 2 0 6\n",               # time does not increase
    "1e-12 1 1e-12 5\n0 2 0 6\n",       # time runs backwards
    "0 1 0 5\n1e-12 2 2e-12 6\n",       # time columns differ
    "0 1 0 5\n1e-12 nan 1e-12 6\n",     # not finite
    "0 1 0 5\n",                        # one row
    "",                                 # empty
])
def test_read_rejects_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b"])


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


# EDGES

def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, values, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, values, 0.25, "fall") == pytest.approx([2.75])
    assert measure.crossings(time, values, 0.25, "both") == pytest.approx([0.25, 2.75])


def test_crossings_bad_edge_and_trace():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 0], [0, 1], 0.5)


def test_delay_between_clocks_and_sign():
    time, a = square(0.0)
    _, b = square(78e-12)
    starts, delay = measure.delays(measure.crossings(time, a, 0.5), measure.crossings(time, b, 0.5))
    assert delay == pytest.approx(np.full(delay.size, 78e-12), abs=0.05e-12)
    assert delay.size == 5
    starts, delay = measure.delays(measure.crossings(time, b, 0.5), measure.crossings(time, a, 0.5))
    assert delay == pytest.approx(np.full(delay.size, PERIOD - 78e-12), abs=0.05e-12)


def test_delay_from_rising_to_falling_edge():
    time, a = square(0.0, high=0.3)
    starts, delay = measure.delays(measure.crossings(time, a, 0.5, "rise"), measure.crossings(time, a, 0.5, "fall"))
    assert delay == pytest.approx(np.full(delay.size, 0.3 * PERIOD), abs=0.05e-12)


def test_delays_need_edges():
    with pytest.raises(MeasureError):
        measure.delays([], [1.0])


def test_duty_per_cycle():
    time, a = square(0.0, high=0.4)
    starts, duty = measure.duty(time, a, 0.5)
    assert duty == pytest.approx(np.full(duty.size, 40.0), abs=0.01)
    time, a = square(0.0, high=0.6)
    _, duty = measure.duty(time, a, 0.5)
    assert duty == pytest.approx(np.full(duty.size, 60.0), abs=0.01)


def test_duty_needs_two_rises():
    with pytest.raises(MeasureError):
        measure.duty([0, 1, 2], [0, 1, 1], 0.5)


# SETTLING AND WORST CASE

def test_settling_time_last_exit():
    time = np.arange(0.0, 10.0, 1.0)
    error = np.array([10, -8, 6, -4, 3, -2, 1, 0.5, -0.5, 0.2])
    assert measure.settling_time(time, error, 2.5) == pytest.approx(4.5)
    assert measure.settling_time(time, error, 5.0) == pytest.approx(2.5)
    assert measure.settling_time(time, error, 2.5, start=1.0) == pytest.approx(3.5)
    assert measure.settling_time(time, error * 0.01, 2.5) == 0.0
    assert measure.settling_time(time, np.append(error[:-1], 4), 2.5) == math.inf


def test_settling_time_sign_blind():
    time = np.arange(0.0, 4.0, 1.0)
    assert measure.settling_time(time, [-6, -4, 0, 0], 3) == measure.settling_time(time, [6, 4, 0, 0], 3)


def test_settling_time_rejects_bad_band():
    with pytest.raises(MeasureError):
        measure.settling_time([0, 1], [1, 0], 0)


@pytest.mark.parametrize("values, expected", [([1, -3, 2], -3), ([1, 3, -2], 3), ([-1, 2, -2.5], -2.5)])
def test_worst_keeps_sign(values, expected):
    assert measure.worst([0, 1, 2], values, 0, 2) == expected


def test_worst_window_and_empty():
    assert measure.worst([0, 1, 2, 3], [9, 1, -2, 8], 1, 2) == -2
    with pytest.raises(MeasureError):
        measure.worst([0, 1, 2], [1, 2, 3], 5, 6)


# LOCK

def lock_case(flag=0.7, error=2e-12, duty=50.5, drop_at=None):
    time = np.linspace(0, 100e-9, 101)
    volts = np.full(time.size, flag)
    if drop_at is not None:
        volts[drop_at] = 0.0
    edges = np.linspace(0.1e-9, 99.9e-9, 300)
    return dict(lock=(time, volts), slave_error=(edges, np.full(edges.size, error)),
                duty_cycles=(edges, np.full(edges.size, duty)))


def test_locked_when_all_hold():
    assert measure.locked(20e-9, 90e-9, lock_level=0.35, **lock_case()) == 1


@pytest.mark.parametrize("case", [
    dict(flag=0.0), dict(drop_at=50), dict(error=6.5e-12), dict(error=-6.5e-12),
    dict(duty=51.6), dict(duty=48.4),
])
def test_not_locked(case):
    assert measure.locked(20e-9, 90e-9, lock_level=0.35, **lock_case(**case)) == 0


def test_lock_drop_outside_window_ignored():
    assert measure.locked(20e-9, 90e-9, lock_level=0.35, **lock_case(drop_at=5)) == 1


def test_locked_limits_inclusive_and_preset():
    assert measure.locked(20e-9, 90e-9, lock_level=0.35, **lock_case(error=-5.9e-12, duty=48.6)) == 1
    assert measure.locked(20e-9, 90e-9, lock_level=0.35, duty_target=45.0, **lock_case(duty=45.5)) == 1
    assert measure.locked(20e-9, 90e-9, lock_level=0.35, duty_target=45.0, **lock_case(duty=50.0)) == 0


def test_locked_raises_on_missing_data():
    case = lock_case()
    with pytest.raises(MeasureError):
        measure.locked(90e-9, 20e-9, lock_level=0.35, **case)
    with pytest.raises(MeasureError):
        measure.locked(20e-9, 150e-9, lock_level=0.35, **case)
    empty = dict(case, slave_error=(np.array([]), np.array([])))
    with pytest.raises(MeasureError):
        measure.locked(20e-9, 90e-9, lock_level=0.35, **empty)
    late = dict(case, duty_cycles=(np.array([95e-9]), np.array([50.0])))
    with pytest.raises(MeasureError):
        measure.locked(20e-9, 90e-9, lock_level=0.35, **late)


# CODES

def test_code_trace_bit_order():
    bits = [[0.7, 0.0], [0.0, 0.0], [0.0, 0.0], [0.7, 0.0], [0.0, 0.0], [0.0, 0.0], [0.0, 0.7]]
    assert measure.code_trace(bits, 0.35).tolist() == [9, 64]
    with pytest.raises(MeasureError):
        measure.code_trace([], 0.35)
    with pytest.raises(MeasureError):
        measure.code_trace([[0.7], [0.7, 0.0]], 0.35)
