import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import control_stage as stage


def square(period, duty, cycles, delay=0.0, supply=0.7, edge=10e-12, step=1e-12):
    """A clock with finite edges, rising at delay + k * period."""
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time - delay, period)
    high = duty * period
    values = np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0.0, 1.0)
    return time, supply * values


# STEP DUTIES

def test_step_duties_known_answer():
    period = 400e-12
    time, strobe = square(period, 0.3, 12)
    windows = [(2 * period, 5 * period), (6 * period, 9 * period)]
    duties = stage.step_duties(time, strobe, 0.35, period, windows)
    assert duties == pytest.approx([0.3, 0.3], abs=2e-3)


def test_step_duties_sees_the_inverted_strobe():
    period = 400e-12
    time, strobe = square(period, 0.3, 12)
    duties = stage.step_duties(time, 0.7 - strobe, 0.35, period, [(2 * period, 5 * period)])
    assert duties[0] == pytest.approx(0.7, abs=2e-3)


def test_step_duties_empty_window_fails():
    period = 400e-12
    time, strobe = square(period, 0.3, 12)
    with pytest.raises(stage.BenchError):
        stage.step_duties(time, strobe, 0.35, period, [(20 * period, 21 * period)])


def test_step_duties_stuck_levels():
    period = 400e-12
    time = np.arange(0.0, 10 * period, 1e-12)
    strobe = np.where(time > 1.5 * period, 0.7, 0.0)
    duties = stage.step_duties(time, strobe, 0.35, period, [(2 * period, 4 * period), (0.0, period)])
    assert list(duties) == [1.0, 0.0]


def test_step_duties_merged_pulse_counts_as_high():
    period = 400e-12
    time = np.arange(0.0, 10 * period, 1e-12)
    strobe = np.where((time > 1.2 * period) & (time < 3.5 * period), 0.7, 0.0)
    duties = stage.step_duties(time, strobe, 0.35, period, [(period, 2 * period)])
    assert duties[0] == pytest.approx(1.0)


def test_step_duties_fall_without_rise_fails():
    period = 400e-12
    time = np.arange(0.0, 10 * period, 1e-12)
    strobe = np.where(time < 1.5 * period, 0.7, 0.0)
    with pytest.raises(stage.BenchError):
        stage.step_duties(time, strobe, 0.35, period, [(period, 2 * period)])


def test_step_duties_garbled_trace_fails():
    with pytest.raises(stage.measure.MeasureError):
        stage.step_duties([0.0, 1e-12], [0.0], 0.35, 1e-9, [(0.0, 1e-9)])


# CONTROL GAIN

def test_control_gain_known_slope():
    vctl = 0.35 + np.array(stage.VCTL_OFFSETS)
    duties = 0.5 - 1.15 * (vctl - 0.35)
    assert stage.control_gain(vctl, duties, 0.35, 0.1) == pytest.approx(1.15)


def test_control_gain_keeps_the_sign():
    vctl = 0.35 + np.array(stage.VCTL_OFFSETS)
    duties = 0.5 + 1.15 * (vctl - 0.35)
    assert stage.control_gain(vctl, duties, 0.35, 0.1) == pytest.approx(-1.15)


def test_control_gain_uses_only_the_span():
    vctl = 0.35 + np.array(stage.VCTL_OFFSETS)
    duties = 0.5 - 1.0 * (vctl - 0.35)
    duties[0] = duties[-1] = 0.5
    assert stage.control_gain(vctl, duties, 0.35, 0.1) == pytest.approx(1.0)


def test_control_gain_too_few_points_fails():
    with pytest.raises(stage.BenchError):
        stage.control_gain([0.15, 0.35, 0.55], [0.7, 0.5, 0.3], 0.35, 0.1)


def test_control_gain_unequal_lists_fail():
    with pytest.raises(stage.BenchError):
        stage.control_gain([0.3, 0.35, 0.4], [0.5, 0.5], 0.35, 0.1)


# RANGE MARGIN

def test_range_margin_known_answer():
    assert stage.range_margin({0.4: (66.0, 20.0)}) == pytest.approx(11.0)


def test_range_margin_worst_in_both_orders():
    first = {0.4: (66.0, 20.0), 0.6: (80.0, 40.0)}
    second = {0.6: (80.0, 40.0), 0.4: (66.0, 20.0)}
    assert stage.range_margin(first) == pytest.approx(5.0)
    assert stage.range_margin(second) == pytest.approx(5.0)


def test_range_margin_swapped_ends_fail():
    with pytest.raises(stage.BenchError):
        stage.range_margin({0.5: (20.0, 66.0)})


def test_range_margin_empty_fails():
    with pytest.raises(stage.BenchError):
        stage.range_margin({})


# STANDBY CURRENT WITH NODE SHUNTS

def test_shunt_free_current_known_answer():
    # 1.2 nA of leakage and 116 V of node voltage summed over the shunts
    points = [(1e10, 1.2e-9 + 116 / 1e10), (2e10, 1.2e-9 + 116 / 2e10)]
    assert stage.shunt_free_current(points) == pytest.approx(1.2e-9, rel=1e-6)


def test_shunt_free_current_in_both_orders():
    points = [(1e10, 12.86e-9), (2e10, 7.05e-9)]
    assert stage.shunt_free_current(points) == pytest.approx(1.24e-9, rel=1e-3)
    assert stage.shunt_free_current(points[::-1]) == pytest.approx(1.24e-9, rel=1e-3)


def test_shunt_free_current_swapped_labels_fail():
    # the larger current at the larger shunt is not a shunt current
    with pytest.raises(stage.BenchError):
        stage.shunt_free_current([(1e10, 7.05e-9), (2e10, 12.86e-9)])


@pytest.mark.parametrize("points", [
    [(1e10, 12.86e-9)],
    [(1e10, 12.86e-9), (1e10, 7.05e-9)],
    [(1e10, float("nan")), (2e10, 7.05e-9)],
    [(0.0, 12.86e-9), (2e10, 7.05e-9)],
])
def test_shunt_free_current_garbled_points_fail(points):
    with pytest.raises(stage.BenchError):
        stage.shunt_free_current(points)


def test_shunted_standby_deck_holds_standby_with_the_shunt():
    deck = stage.shunted_standby_deck(2e10)
    assert "vstby stby 0 {vdd}" in deck
    assert ".option rshunt=2e+10" in deck
    assert "\nop\n" in deck and "uic" not in deck


# INSERTION DELAY

def test_insertion_delay_known_answer():
    period = 312.5e-12
    time, line_in = square(period, 0.5, 10)
    _, strobe = square(period, 0.4, 10, delay=150e-12)
    delay = stage.insertion_delay(time, line_in, strobe, 0.35, 2 * period, 6 * period)
    assert delay == pytest.approx(150e-12, abs=1e-12)


def test_insertion_delay_swapped_traces_differ():
    period = 312.5e-12
    time, line_in = square(period, 0.5, 10)
    _, strobe = square(period, 0.4, 10, delay=150e-12)
    delay = stage.insertion_delay(time, strobe, line_in, 0.35, 2 * period, 6 * period)
    assert delay == pytest.approx(period - 150e-12, abs=1e-12)


def test_insertion_delay_without_strobe_fails():
    period = 312.5e-12
    time, line_in = square(period, 0.5, 10)
    with pytest.raises(stage.BenchError):
        stage.insertion_delay(time, line_in, np.zeros_like(time), 0.35, 2 * period, 6 * period)


# SWING

def test_pulse_swing_lowest_window_peak():
    time = np.linspace(0.0, 1e-9, 1001)
    strobe = 0.6 * np.exp(-((time - 0.5e-9) / 30e-12) ** 2)
    assert stage.pulse_swing(time, strobe, 0.2e-9, 0.8e-9) == pytest.approx(0.6, abs=1e-3)


def test_pulse_swing_empty_window_fails():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(stage.BenchError):
        stage.pulse_swing(time, np.zeros_like(time), 0.5e-9, 0.5e-9)


# SCHEDULE

def test_schedule_covers_every_step_once():
    steps, stop = stage.schedule(3.2e9)
    assert len(steps) == len(stage.INPUT_DUTIES) * len(stage.VCTL_OFFSETS)
    starts = [start for _, _, start in steps]
    assert np.all(np.diff(starts) > 0)
    assert stop == pytest.approx(starts[-1] + (stage.STEP_CYCLES + 1) / 3.2e9)


def test_input_wave_has_each_step_duty():
    frequency = 2.4e9
    steps, stop = stage.schedule(frequency)
    points = np.array(stage.input_wave(frequency, steps, stop))
    time = np.arange(0.0, stop, 1e-12)
    wave = np.interp(time, points[:, 0], points[:, 1])
    rises = stage.measure.crossings(time, wave, 0.5, "rise")
    falls = stage.measure.crossings(time, wave, 0.5, "fall")
    period = 1.0 / frequency
    for duty_in, _, start in steps[::4]:
        rise = rises[np.argmin(np.abs(rises - start))]
        fall = falls[falls > rise][0]
        assert (fall - rise) / period == pytest.approx(duty_in, abs=0.005)
