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

def test_pulse_swing_window_peak():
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
    assert sorted((duty, offset) for duty, offset, _ in steps) == sorted(
        (duty, offset) for duty in stage.INPUT_DUTIES for offset in stage.VCTL_OFFSETS)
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


# MONOTONICITY

def test_rising_steps_none_on_a_falling_sweep():
    vctl = 0.35 + np.array(stage.VCTL_OFFSETS)
    assert stage.rising_steps(vctl, 0.5 - 1.2 * (vctl - 0.35)) == 0


def test_rising_steps_counts_a_bump_in_either_order():
    vctl = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    duties = np.array([0.7, 0.6, 0.65, 0.4, 0.3])
    assert stage.rising_steps(vctl, duties) == 1
    assert stage.rising_steps(vctl[::-1], duties[::-1]) == 1


def test_rising_steps_sees_a_swapped_sign():
    vctl = np.array([0.1, 0.2, 0.3, 0.4])
    assert stage.rising_steps(vctl, 0.3 + (vctl - 0.1)) == 3


def test_rising_steps_ignores_steps_inside_the_slack():
    vctl = np.array([0.1, 0.2, 0.3])
    assert stage.rising_steps(vctl, np.array([0.6, 0.603, 0.5])) == 0


def test_rising_steps_garbled_fails():
    with pytest.raises(stage.BenchError):
        stage.rising_steps([0.1, 0.2], [0.5])


# REFERENCE CURRENT AND READINESS

def test_diode_current_interpolates():
    volts = np.linspace(0.0, 0.5, 51)
    amps = 1e-6 * volts ** 2
    assert stage.diode_current([0.25], volts, amps)[0] == pytest.approx(1e-6 * 0.0625, rel=1e-2)


def test_diode_current_outside_table_fails():
    volts = np.linspace(0.1, 0.5, 41)
    with pytest.raises(stage.BenchError):
        stage.diode_current([0.05], volts, volts)


def test_diode_current_falling_table_fails():
    volts = np.linspace(0.1, 0.5, 41)
    with pytest.raises(stage.BenchError):
        stage.diode_current([0.2], volts, -volts)


def test_ready_time_known_answer():
    times = np.arange(20) * 1e-9
    values = np.where(times < 4.5e-9, 0.9, 1.0)
    assert stage.ready_time(times, values, 1.0, 0.02, 0.0) == pytest.approx(5e-9)


def test_ready_time_counts_from_start_and_skips_earlier_samples():
    times = np.arange(20) * 1e-9
    values = np.where(times < 4.5e-9, 0.9, 1.0)
    assert stage.ready_time(times, values, 1.0, 0.02, 2e-9) == pytest.approx(3e-9)
    assert stage.ready_time(times, values, 1.0, 0.02, 6e-9) == 0.0


def test_ready_time_late_excursion_counts():
    times = np.arange(20) * 1e-9
    values = np.ones(20)
    values[[1, 12]] = 1.05
    assert stage.ready_time(times, values, 1.0, 0.02, 0.0) == pytest.approx(13e-9)


def test_ready_time_unsettled_fails():
    times = np.arange(10) * 1e-9
    with pytest.raises(stage.BenchError):
        stage.ready_time(times, np.linspace(0.5, 0.9, 10), 1.0, 0.02, 0.0)


def edges(period, cycles, rise_delay, fall_delay, late_cycles=0, late=0.0):
    in_rises = np.arange(cycles) * period
    shift = np.where(np.arange(cycles) < late_cycles, late, 0.0)
    return in_rises, in_rises + rise_delay + shift, in_rises + fall_delay


def test_edge_ready_time_known_answer():
    period = 312.5e-12
    in_rises, rises, falls = edges(period, 30, 130e-12, 200e-12, late_cycles=3, late=30e-12)
    ready = stage.edge_ready_time(in_rises, rises, falls, period, 0.02, 0.0, 6)
    assert ready == pytest.approx(3 * period)


def test_edge_ready_time_sees_the_falling_edge():
    period = 312.5e-12
    in_rises, rises, falls = edges(period, 30, 130e-12, 200e-12)
    falls = falls + np.where(np.arange(30) < 5, 20e-12, 0.0)
    ready = stage.edge_ready_time(in_rises, rises, falls, period, 0.02, 0.0, 6)
    assert ready == pytest.approx(5 * period)


def test_edge_ready_time_missing_pulses_count():
    period = 312.5e-12
    in_rises, rises, falls = edges(period, 30, 130e-12, 200e-12)
    keep = np.arange(30) >= 2
    ready = stage.edge_ready_time(in_rises, rises[keep], falls[keep], period, 0.02, 0.0, 6)
    assert ready == pytest.approx(2 * period)


def test_edge_ready_time_too_few_cycles_fails():
    period = 312.5e-12
    in_rises, rises, falls = edges(period, 5, 130e-12, 200e-12)
    with pytest.raises(stage.BenchError):
        stage.edge_ready_time(in_rises, rises, falls, period, 0.02, 0.0, 6)


# STANDBY RUN

def test_standby_input_is_low_through_standby_and_restarts_on_a_low_phase():
    entry, exit_, stop = stage.standby_schedule()
    points = np.array(stage.standby_input(entry, exit_, stop))
    time = np.arange(0.0, stop, 1e-12)
    wave = np.interp(time, points[:, 0], points[:, 1])
    rises = stage.measure.crossings(time, wave, 0.5, "rise")
    period = 1.0 / stage.STANDBY_FREQUENCY
    assert not np.any((rises > entry - period / 2) & (rises < exit_))
    assert rises[rises > exit_][0] - exit_ == pytest.approx(period / 2 + stage.EDGE_PS * 0.5e-12, abs=1e-12)
    assert np.diff(rises[rises > exit_]) == pytest.approx(period, abs=1e-12)
    assert np.all(wave[(time > entry) & (time < exit_)] < 0.5)


def test_schedule_never_jumps_across_the_span():
    steps, _ = stage.schedule(2.4e9)
    offsets = np.array([offset for _, offset, _ in steps])
    assert np.max(np.abs(np.diff(offsets))) <= max(np.diff(sorted(stage.VCTL_OFFSETS))) + 1e-12
