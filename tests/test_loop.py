import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

SUPPLY = 0.7
ROOT = Path(__file__).resolve().parent.parent
PERIOD = loop.PERIOD


def square(time_axis, period, high, delay=0.0, edge=10e-12):
    """Trapezoid clock: rising at delay + k*period, high for high seconds."""
    phase = np.mod(time_axis - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return SUPPLY * (rise - fall)


def waves(slave_delay, duty, lock_at, cycles=200):
    time_axis = np.arange(0, cycles * PERIOD, 0.5e-12)
    values = {
        "v(ck_s)": square(time_axis, PERIOD, PERIOD / 2, delay=20e-12),
        "v(sout)": square(time_axis, PERIOD, PERIOD / 2, delay=20e-12 + slave_delay),
        "v(strobe)": square(time_axis, PERIOD, duty / 100 * PERIOD, delay=50e-12),
        "v(lock)": np.where(time_axis > lock_at, SUPPLY, 0.0),
        "v(ck_logic)": square(time_axis, 4 * PERIOD, 2 * PERIOD, delay=100e-12),
        "v(dec)": square(time_axis, 8 * PERIOD, 4 * PERIOD, delay=300e-12),
    }
    for bit in range(7):
        values[f"v(code_m{bit})"] = np.full(time_axis.shape, SUPPLY if (37 >> bit) & 1 else 0.0)
    return time_axis, values


def test_interpolate_is_linear_between_measured_codes():
    table = loop.interpolate({0: 30.0, 8: 38.0, 127: 157.0})
    assert table[4] == pytest.approx(34e-12)
    assert table[8] == pytest.approx(38e-12)
    assert table[67] == pytest.approx(97.5e-12)


def test_interpolate_needs_both_ends():
    with pytest.raises(loop.LoopError):
        loop.interpolate({1: 30.0, 127: 157.0})
    with pytest.raises(loop.LoopError):
        loop.interpolate({0: 30.0, 120: 157.0})


def test_start_code_sits_ten_picoseconds_short():
    table = {code: (30 + code) * 1e-12 for code in range(128)}
    assert loop.start_code(table) == 38            # 68 ps against a 78.125 ps quarter period
    assert loop.start_code(table, error=+10e-12) == 58


def test_slave_error_sign_and_size():
    time_axis, values = waves(slave_delay=PERIOD / 4 + 3e-12, duty=50, lock_at=1e-9)
    _, error = loop.slave_error(time_axis, values, SUPPLY)
    assert np.allclose(error, 3e-12, atol=0.05e-12)
    time_axis, values = waves(slave_delay=PERIOD / 4 - 3e-12, duty=50, lock_at=1e-9)
    _, error = loop.slave_error(time_axis, values, SUPPLY)
    assert np.allclose(error, -3e-12, atol=0.05e-12)


def test_settle_figures_lock_and_worsts():
    time_axis, values = waves(slave_delay=PERIOD / 4 + 2e-12, duty=51, lock_at=5e-9)
    figures, _ = loop.settle_figures(time_axis, values, SUPPLY)
    assert figures["locked"] == 1
    assert figures["held_slave_error_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["held_duty_error_pct"] == pytest.approx(1.0, abs=0.1)
    assert figures["held_code_min"] == figures["held_code_max"] == 37


def test_settle_figures_fail_on_phase_or_duty():
    time_axis, values = waves(slave_delay=PERIOD / 4 + 7e-12, duty=50, lock_at=5e-9)
    assert loop.settle_figures(time_axis, values, SUPPLY)[0]["locked"] == 0
    time_axis, values = waves(slave_delay=PERIOD / 4, duty=48, lock_at=5e-9)
    assert loop.settle_figures(time_axis, values, SUPPLY)[0]["locked"] == 0


def test_lock_too_late_for_the_held_cycles_is_not_locked():
    # four updates are 112 input cycles, and the run must go on a period past them
    time_axis, values = waves(slave_delay=PERIOD / 4, duty=50, lock_at=88 * PERIOD)
    assert loop.settle_figures(time_axis, values, SUPPLY)[0]["locked"] == 0
    time_axis, values = waves(slave_delay=PERIOD / 4, duty=50, lock_at=86 * PERIOD)
    assert loop.settle_figures(time_axis, values, SUPPLY)[0]["locked"] == 1
    time_axis, values = waves(slave_delay=PERIOD / 4, duty=50, lock_at=1.0)
    assert loop.settle_figures(time_axis, values, SUPPLY)[0]["locked"] == 0


# HELD WINDOW

def flag(time_axis, *edges):
    """Lock flag toggling at edges, low at the start."""
    return SUPPLY * (np.searchsorted(np.asarray(edges), time_axis, side="right") % 2)


def test_held_window_is_the_end_of_the_hold():
    time_axis, values = waves(slave_delay=PERIOD / 4, duty=50, lock_at=10 * PERIOD)
    span, rise = loop.held_window(time_axis, values, SUPPLY)
    assert rise == pytest.approx(10 * PERIOD, abs=1e-12)
    assert span[1] == pytest.approx(10 * PERIOD + 35e-9, abs=1e-12)
    assert span[0] == pytest.approx(span[1] - 10e-9, abs=1e-15)


def test_held_window_needs_a_period_after_the_hold():
    end = 200 * PERIOD
    time_axis, values = waves(slave_delay=PERIOD / 4, duty=50, lock_at=end - loop.LOCK_SETTLE - 1.5 * PERIOD)
    assert loop.held_window(time_axis, values, SUPPLY)[0] is not None
    time_axis, values = waves(slave_delay=PERIOD / 4, duty=50, lock_at=end - loop.LOCK_SETTLE - 0.5 * PERIOD)
    span, rise = loop.held_window(time_axis, values, SUPPLY)
    assert span is None
    assert rise == pytest.approx(end - loop.LOCK_SETTLE - 0.5 * PERIOD, abs=1e-12)


def test_lock_that_falls_in_the_hold_rearms():
    time_axis, values = waves(slave_delay=PERIOD / 4, duty=50, lock_at=0)
    values["v(lock)"] = flag(time_axis, 10 * PERIOD, 50 * PERIOD, 60 * PERIOD)
    span, rise = loop.held_window(time_axis, values, SUPPLY)
    assert rise == pytest.approx(60 * PERIOD, abs=1e-12)
    assert span[1] == pytest.approx(60 * PERIOD + loop.LOCK_SETTLE, abs=1e-12)
    figures, _ = loop.settle_figures(time_axis, values, SUPPLY)
    assert figures["lock_ns"] == pytest.approx(60 * PERIOD * 1e9, abs=1e-3)
    assert figures["locked"] == 1


def test_lock_that_falls_after_the_hold_keeps_the_first_window():
    # the run ends at the first hold, so a later fall is never simulated
    time_axis, values = waves(slave_delay=PERIOD / 4, duty=50, lock_at=0)
    values["v(lock)"] = flag(time_axis, 10 * PERIOD, 130 * PERIOD)
    span, rise = loop.held_window(time_axis, values, SUPPLY)
    assert rise == pytest.approx(10 * PERIOD, abs=1e-12)
    assert span[1] == pytest.approx(122 * PERIOD, abs=1e-12)


def test_lock_that_falls_for_good_is_not_held():
    time_axis, values = waves(slave_delay=PERIOD / 4, duty=50, lock_at=0)
    values["v(lock)"] = flag(time_axis, 10 * PERIOD, 50 * PERIOD)
    span, rise = loop.held_window(time_axis, values, SUPPLY)
    assert span is None
    assert rise == pytest.approx(10 * PERIOD, abs=1e-12)
    assert loop.settle_figures(time_axis, values, SUPPLY)[0]["locked"] == 0


def test_lock_that_never_rises_has_no_rise():
    time_axis, values = waves(slave_delay=PERIOD / 4, duty=50, lock_at=1.0)
    assert loop.held_window(time_axis, values, SUPPLY) == (None, None)
    assert np.isnan(loop.settle_figures(time_axis, values, SUPPLY)[0]["lock_ns"])


def test_missing_lock_trace_fails():
    time_axis, values = waves(slave_delay=PERIOD / 4, duty=50, lock_at=5e-9)
    del values["v(lock)"]
    with pytest.raises(measure.MeasureError):
        loop.held_window(time_axis, values, SUPPLY)
    with pytest.raises(measure.MeasureError):
        loop.settle_figures(time_axis, values, SUPPLY)


def pulses(time_axis, delay, highs, shifts, edge=10e-12):
    """One trapezoid pulse a period, rising at delay + k*period + shifts[k], high for highs[k]."""
    wave = np.zeros_like(time_axis)
    for cycle, (high, shift) in enumerate(zip(highs, shifts)):
        rise = delay + cycle * PERIOD + shift
        wave += np.clip((time_axis - rise) / edge, 0, 1) - np.clip((time_axis - rise - high) / edge, 0, 1)
    return SUPPLY * wave


def windowed_waves(first, second, before, after):
    """Lock at 16 periods, so the judged cycles are 96 to 127: their first half takes first,
    the second half second, cycle 95 before and cycle 128 after, each as (slave error, duty)."""
    cycles = 200
    error = np.zeros(cycles)
    duty = np.full(cycles, 50.0)
    for span, (value, percent) in ((slice(96, 112), first), (slice(112, 128), second),
                                   (slice(95, 96), before), (slice(128, 129), after)):
        error[span] = value
        duty[span] = percent
    time_axis, values = waves(slave_delay=PERIOD / 4, duty=50, lock_at=16 * PERIOD, cycles=cycles)
    values["v(sout)"] = pulses(time_axis, 20e-12 + PERIOD / 4, np.full(cycles, PERIOD / 2), error)
    values["v(strobe)"] = pulses(time_axis, 50e-12, duty / 100 * PERIOD, np.zeros(cycles))
    return time_axis, values


@pytest.mark.parametrize("first, second", [((2e-12, 51.0), (-3e-12, 48.8)), ((-3e-12, 48.8), (2e-12, 51.0))])
def test_held_worsts_in_either_order_and_only_inside_the_window(first, second):
    time_axis, values = windowed_waves(first, second, before=(5.5e-12, 45.0), after=(-5.8e-12, 55.0))
    figures, _ = loop.settle_figures(time_axis, values, SUPPLY)
    assert figures["locked"] == 1
    assert figures["held_slave_error_ps"] == pytest.approx(-3.0, abs=0.05)
    assert figures["held_duty_error_pct"] == pytest.approx(-1.2, abs=0.05)


def test_held_worsts_take_the_window_ends():
    time_axis, values = windowed_waves((0.0, 50.0), (0.0, 50.0), before=(0.0, 50.0), after=(0.0, 50.0))
    values["v(sout)"] = pulses(time_axis, 20e-12 + PERIOD / 4, np.full(200, PERIOD / 2),
                               np.where(np.arange(200) == 96, 4e-12, np.where(np.arange(200) == 127, -4.5e-12, 0.0)))
    figures, _ = loop.settle_figures(time_axis, values, SUPPLY)
    assert figures["held_slave_error_ps"] == pytest.approx(-4.5, abs=0.05)
    values["v(sout)"] = pulses(time_axis, 20e-12 + PERIOD / 4, np.full(200, PERIOD / 2),
                               np.where(np.arange(200) == 96, -4.5e-12, np.where(np.arange(200) == 127, 4e-12, 0.0)))
    figures, _ = loop.settle_figures(time_axis, values, SUPPLY)
    assert figures["held_slave_error_ps"] == pytest.approx(-4.5, abs=0.05)


def test_flat_decision_leaves_the_margins_out():
    time_axis, values = waves(slave_delay=PERIOD / 4 + 2e-12, duty=50, lock_at=5e-9)
    values["v(dec)"] = np.zeros_like(time_axis)
    figures, _ = loop.settle_figures(time_axis, values, SUPPLY)
    assert "dec_hold_margin_ps" not in figures
    assert figures["locked"] == 1
    assert figures["held_slave_error_ps"] == pytest.approx(2.0, abs=0.05)


def test_missing_wave_fails():
    time_axis, values = waves(slave_delay=PERIOD / 4, duty=50, lock_at=5e-9)
    del values["v(strobe)"]
    with pytest.raises(KeyError):
        loop.settle_figures(time_axis, values, SUPPLY)


def test_flat_slave_output_fails():
    time_axis, values = waves(slave_delay=PERIOD / 4, duty=50, lock_at=5e-9)
    values["v(sout)"] = np.zeros_like(time_axis)
    with pytest.raises(measure.MeasureError):
        loop.slave_error(time_axis, values, SUPPLY)


def ten_cycle_waves(short, step, divide=4, after=0.3 * PERIOD, latched=40, cycles=18):
    """Ten-cycle run: a spurious logic edge while the supply ramps, then the divider from
    after seconds past the release of the start state."""
    time_axis = np.arange(0, cycles * PERIOD, 0.5e-12)
    first = loop.RELEASE + after
    logic = square(time_axis, divide * PERIOD, divide * PERIOD / 2, delay=first)
    logic = np.where(time_axis < first - PERIOD / 2, np.where((time_axis > 40e-12) & (time_axis < 80e-12), SUPPLY, 0.0), logic)
    values = {
        "v(ck_s)": square(time_axis, PERIOD, PERIOD / 2, delay=20e-12),
        "v(sout)": square(time_axis, PERIOD, PERIOD / 2, delay=20e-12 + PERIOD / 4 - 1e-12),
        "v(ck_logic)": logic,
        # the detector settles on its decision before the release
        "v(dec)": np.where((time_axis > loop.RELEASE - PERIOD) == short, SUPPLY, 0.0),
    }
    third = first + 2 * divide * PERIOD
    code = np.where(time_axis > third + 5e-12, 40 + step, 40)
    for bit in range(7):
        values[f"v(code_m{bit})"] = np.where((code >> bit) & 1, SUPPLY, 0.0)
    for section in loop.SECTIONS:
        for bit in range(7):
            values[f"v({section}.k{bit})"] = np.full(time_axis.shape, SUPPLY if (latched >> bit) & 1 else 0.0)
    return time_axis, values


def test_ten_cycles_count_step_and_decision():
    figures = loop.ten_cycle_figures(*ten_cycle_waves(short=True, step=1), SUPPLY, 40)
    assert figures["ten_cycle_logic_edges"] == 3
    assert figures["ten_cycle_dec_short"] == 1
    assert figures["ten_cycle_step"] == 1
    assert figures["slave_error_ps"] == pytest.approx(-1.0, abs=0.05)


def test_ten_cycles_opposite_sign():
    figures = loop.ten_cycle_figures(*ten_cycle_waves(short=False, step=-1), SUPPLY, 40)
    assert figures["ten_cycle_dec_short"] == 0
    assert figures["ten_cycle_step"] == -1


def test_ten_cycles_window_follows_the_first_logic_edge():
    # the divider's first edge three input cycles late moves the window, not the count
    figures = loop.ten_cycle_figures(*ten_cycle_waves(short=True, step=1, after=3.3 * PERIOD), SUPPLY, 40)
    assert figures["ten_cycle_logic_edges"] == 3
    assert figures["ten_cycle_step"] == 1
    start, _, rises = loop.ten_cycle_window(*ten_cycle_waves(short=True, step=1, after=3.3 * PERIOD), SUPPLY)
    first = loop.RELEASE + 3.3 * PERIOD
    assert rises[0] == pytest.approx(first + 5e-12, abs=1e-12)
    assert start == pytest.approx((first - 20e-12) // PERIOD * PERIOD + 25e-12, abs=1e-12)


def test_ten_cycles_ignore_edges_before_release():
    time_axis, values = ten_cycle_waves(short=True, step=1)
    assert measure.crossings(time_axis, values["v(ck_logic)"], SUPPLY / 2, "rise")[0] < loop.RELEASE
    _, _, rises = loop.ten_cycle_window(time_axis, values, SUPPLY)
    assert rises[0] > loop.RELEASE


@pytest.mark.parametrize("divide, edges", [(2, 5), (5, 2), (8, 2)])
def test_ten_cycles_count_a_wrong_divider(divide, edges):
    figures = loop.ten_cycle_figures(*ten_cycle_waves(short=True, step=0, divide=divide, cycles=24), SUPPLY, 40)
    assert figures["ten_cycle_logic_edges"] == edges


def test_ten_cycles_wrong_start_code_fails():
    with pytest.raises(measure.MeasureError):
        loop.ten_cycle_figures(*ten_cycle_waves(short=True, step=1), SUPPLY, 41)


def test_ten_cycles_latches_off_the_start_code_fail():
    with pytest.raises(measure.MeasureError, match="do not hold"):
        loop.ten_cycle_figures(*ten_cycle_waves(short=True, step=1, latched=39), SUPPLY, 40)


def test_ten_cycles_one_section_off_fails():
    time_axis, values = ten_cycle_waves(short=True, step=1)
    values["v(xmaster.xsection2.k0)"] = np.full(time_axis.shape, SUPPLY)
    with pytest.raises(measure.MeasureError, match="xsection2"):
        loop.ten_cycle_figures(time_axis, values, SUPPLY, 40)


def test_ten_cycles_without_logic_clock_fails():
    time_axis, values = ten_cycle_waves(short=True, step=1)
    values["v(ck_logic)"] = np.zeros_like(time_axis)
    with pytest.raises(measure.MeasureError):
        loop.ten_cycle_figures(time_axis, values, SUPPLY, 40)


def test_ten_cycles_run_too_short_fails():
    with pytest.raises(measure.MeasureError, match="before the ten cycles end"):
        loop.ten_cycle_figures(*ten_cycle_waves(short=True, step=1, cycles=13), SUPPLY, 40)


def test_ten_cycles_missing_latch_wave_fails():
    time_axis, values = ten_cycle_waves(short=True, step=1)
    del values["v(xslave.xsection.k3)"]
    with pytest.raises(KeyError):
        loop.ten_cycle_figures(time_axis, values, SUPPLY, 40)


def test_right_sign_needs_both_runs():
    assert loop.right_sign(1, -1) == 1
    assert loop.right_sign(-1, 1) == 0
    assert loop.right_sign(1, 0) == 0
    assert loop.right_sign(0, -1) == 0
    assert loop.right_sign(2, -1) == 0


def test_bracket_codes_either_side_of_a_quarter():
    table = {code: 30e-12 + code * 1e-12 for code in range(128)}
    assert loop.bracket_codes(table) == (48, 49)
    assert loop.bracket_codes(table, target=40.5e-12) == (10, 11)


def test_bracket_codes_outside_the_table_fail():
    table = {code: 100e-12 + code * 1e-12 for code in range(128)}
    with pytest.raises(loop.LoopError):
        loop.bracket_codes(table)
    with pytest.raises(loop.LoopError):
        loop.bracket_codes(table, target=300e-12)


def test_bracket_codes_not_monotonic_fail():
    table = {code: 30e-12 + code * 1e-12 for code in range(128)}
    table[60] = 70e-12
    with pytest.raises(loop.LoopError):
        loop.bracket_codes(table)


def test_held_codes():
    assert loop.held_codes({"held_code_min": 47, "held_code_max": 48}) == (47, 48)
    assert loop.held_codes({"held_code_min": 48, "held_code_max": 48}) == (48, 48)


# DECISION TIMING

def decision_waves(dec_edges, moves=(), cycles=40):
    """Logic clock crossing mid-supply at 105 ps + k * 4T, dec toggling at dec_edges, code 40 stepping at moves."""
    time_axis = np.arange(0, cycles * PERIOD, 0.5e-12)
    state = np.searchsorted(np.asarray(dec_edges), time_axis, side="right") % 2
    values = {
        "v(ck_logic)": square(time_axis, 4 * PERIOD, 2 * PERIOD, delay=100e-12),
        "v(dec)": SUPPLY * state.astype(float),
    }
    code = 40 + np.searchsorted(np.asarray(moves), time_axis, side="right")
    for bit in range(7):
        values[f"v(code_m{bit})"] = np.where((code >> bit) & 1, SUPPLY, 0.0)
    return time_axis, values


CLOCK = 105e-12 + 4 * PERIOD * np.arange(10)


def test_decision_margins_known_answer():
    # one dec edge 40 ps before a clock edge and one 25 ps after another
    time_axis, values = decision_waves([CLOCK[2] - 40e-12, CLOCK[4] + 25e-12])
    setup, hold = loop.decision_margins(time_axis, values, SUPPLY, 0.0)
    assert setup == pytest.approx(40e-12, abs=1e-12)
    assert hold == pytest.approx(25e-12, abs=1e-12)


def test_decision_margins_swapped():
    time_axis, values = decision_waves([CLOCK[2] + 40e-12, CLOCK[4] - 25e-12])
    setup, hold = loop.decision_margins(time_axis, values, SUPPLY, 0.0)
    assert setup == pytest.approx(25e-12, abs=1e-12)
    assert hold == pytest.approx(40e-12, abs=1e-12)


def test_decision_margins_fold_whole_periods():
    # a dec edge three periods and 30 ps after a clock edge can flip 30 ps after one
    time_axis, values = decision_waves([CLOCK[2] + 3 * PERIOD + 30e-12, CLOCK[5] + 2 * PERIOD + 100e-12])
    setup, hold = loop.decision_margins(time_axis, values, SUPPLY, 0.0)
    assert hold == pytest.approx(30e-12, abs=1e-12)
    assert setup == pytest.approx(PERIOD - 100e-12, abs=1e-12)


def test_decision_margins_without_dec_edge_fails():
    time_axis, values = decision_waves([])
    with pytest.raises(measure.MeasureError):
        loop.decision_margins(time_axis, values, SUPPLY, 0.0)


def test_decision_latency_is_the_largest():
    # moves just after clock edges 1 and 5; dec flips 2.2 and 2.6 logic periods after them
    moves = [CLOCK[1] + 5e-12, CLOCK[5] + 5e-12]
    flips = [CLOCK[1] + 2.2 * 4 * PERIOD, CLOCK[5] + 2.6 * 4 * PERIOD]
    time_axis, values = decision_waves(flips, moves)
    assert loop.decision_latency(time_axis, values, SUPPLY) == pytest.approx(2.6 * 4 * PERIOD, abs=1e-12)
    time_axis, values = decision_waves([CLOCK[1] + 2.6 * 4 * PERIOD, CLOCK[5] + 2.2 * 4 * PERIOD], moves)
    assert loop.decision_latency(time_axis, values, SUPPLY) == pytest.approx(2.6 * 4 * PERIOD, abs=1e-12)


def test_decision_latency_ignores_moves_without_a_flip():
    time_axis, values = decision_waves([], [CLOCK[1] + 5e-12])
    assert loop.decision_latency(time_axis, values, SUPPLY) is None


# CALIBRATION

def calibration_waves(master_offset, slave_delay, short, period=PERIOD):
    time_axis = np.arange(0, loop.CALIBRATION_STOP + period, 0.25e-12)
    values = {
        "v(ck_s)": square(time_axis, period, period / 2, delay=20e-12),
        "v(ck_m)": square(time_axis, period, period / 2, delay=20e-12),
        "v(sout)": square(time_axis, period, period / 2, delay=20e-12 + slave_delay),
        "v(ref)": square(time_axis, period, period / 2, delay=30e-12),
        "v(fb)": square(time_axis, period, period / 2, delay=30e-12 + master_offset),
        "v(dec)": np.full(time_axis.shape, SUPPLY if short else 0.0),
    }
    return time_axis, values


@pytest.mark.parametrize("master, slave", [(2.5e-12, 78e-12), (-2.5e-12, 75e-12)])
def test_path_offsets_known_answer(master, slave):
    offsets = loop.path_offsets(*calibration_waves(master, slave, short=True), SUPPLY)
    assert offsets["master"] == pytest.approx(master, abs=0.02e-12)
    assert offsets["slave"] == pytest.approx(slave, abs=0.02e-12)
    assert offsets["short"] == 1
    assert loop.path_offsets(*calibration_waves(master, slave, short=False), SUPPLY)["short"] == 0


def test_path_offsets_without_feedback_fail():
    time_axis, values = calibration_waves(1e-12, 78e-12, short=True)
    values["v(fb)"] = np.zeros_like(time_axis)
    with pytest.raises(measure.MeasureError):
        loop.path_offsets(time_axis, values, SUPPLY)


def test_path_offsets_short_run_fails():
    time_axis, values = calibration_waves(1e-12, 78e-12, short=True)
    keep = time_axis < loop.LOAD_END + 2 * PERIOD
    with pytest.raises(measure.MeasureError):
        loop.path_offsets(time_axis[keep], {name: wave[keep] for name, wave in values.items()}, SUPPLY)


def test_crossing_phases_known_answer():
    time_axis, values = calibration_waves(0, 78e-12, short=True)
    rise, fall = loop.crossing_phases(time_axis, values, SUPPLY)
    # 10 ps trapezoid edges from 20 ps: mid-supply at 25 ps, falling at 20 + 156.25 + 5 ps
    assert rise == pytest.approx(25e-12, abs=0.02e-12)
    assert fall == pytest.approx(181.25e-12, abs=0.02e-12)


def test_crossing_phases_wandering_input_fails():
    time_axis = np.arange(0, loop.CALIBRATION_STOP + PERIOD, 0.25e-12)
    _, values = calibration_waves(0, 78e-12, short=True)
    values = {"v(ck_m)": square(time_axis, PERIOD + 1e-12, PERIOD / 2, delay=20e-12)}
    with pytest.raises(measure.MeasureError):
        loop.crossing_phases(time_axis, values, SUPPLY)


def test_sampling_source_corners_follow_crossings():
    line = loop.sampling_source(188.2e-12, 30.5e-12).splitlines()[0]
    words = line.split("(")[1].rstrip(")").split()
    first, rise_time, width, period = float(words[2]), float(words[3]), float(words[5]), float(words[6])
    assert first == pytest.approx(188.3e-12)
    assert period == pytest.approx(PERIOD)
    # the third corner sits SAMPLE_LAG after the falling crossing of the next period
    assert first + rise_time + width == pytest.approx(30.5e-12 + PERIOD + loop.SAMPLE_LAG)


def offsets(master, slave, short=1):
    return {"master": master, "slave": slave, "short": short}


def test_calibrated_latency_moves_fitted_onto_transistor():
    transistor = {44: offsets(-0.1e-12, 78.0e-12), 45: offsets(2.5e-12, 78.6e-12)}
    fitted = {44: offsets(-5.8e-12, 77.4e-12), 45: offsets(-3.2e-12, 78.0e-12)}
    master, slave = loop.calibrated_latency(transistor, fitted, latency=(2e-12, 3e-12))
    # fitted edges early by 5.7 ps and 0.6 ps: less latency taken off
    assert master == pytest.approx(2e-12 - 5.7e-12)
    assert slave == pytest.approx(3e-12 - 0.6e-12)
    master, slave = loop.calibrated_latency(fitted, transistor, latency=(2e-12, 3e-12))
    assert master == pytest.approx(2e-12 + 5.7e-12)
    assert slave == pytest.approx(3e-12 + 0.6e-12)


def test_calibrated_latency_refuses_a_broken_deck():
    with pytest.raises(loop.LoopError):
        loop.calibrated_latency({45: offsets(0, 78e-12)}, {45: offsets(-21e-12, 78e-12)})
    with pytest.raises(loop.LoopError):
        loop.calibrated_latency({45: offsets(0, 78e-12)}, {45: offsets(0, 99e-12)})
    with pytest.raises(loop.LoopError):
        loop.calibrated_latency({45: offsets(0, 78e-12)}, {44: offsets(0, 78e-12)})
    with pytest.raises(loop.LoopError):
        loop.calibrated_latency({}, {})


def linear_table(step=0.64e-12):
    return {code: 50e-12 + code * step for code in range(128)}


def test_dither_codes_from_the_verdicts():
    table = linear_table()
    assert loop.dither_codes(table, {44: offsets(-0.1e-12, 0, 1), 45: offsets(2.5e-12, 0, 0)}) == (44, 45)


def test_dither_codes_both_long_go_down():
    table = linear_table()
    # fb 4 ps late at 45 and 1.44 ps at 44: the balance lies between 43 and 44
    codes = loop.dither_codes(table, {44: offsets(1.44e-12, 0, 0), 45: offsets(4e-12, 0, 0)})
    assert codes == (43, 44)


def test_dither_codes_both_short_go_up():
    table = linear_table()
    codes = loop.dither_codes(table, {44: offsets(-4e-12, 0, 1), 45: offsets(-1.4e-12, 0, 1)})
    assert codes == (45, 46)


def test_dither_codes_keep_the_verdicts_side():
    table = linear_table()
    # both long, yet fb - ref at 44 reads short by a hair: the pair still lies below 44
    assert loop.dither_codes(table, {44: offsets(-0.05e-12, 0, 0), 45: offsets(2.5e-12, 0, 0)}) == (43, 44)


def test_dither_codes_reversed_verdicts_fail():
    with pytest.raises(loop.LoopError):
        loop.dither_codes(linear_table(), {44: offsets(1e-12, 0, 0), 45: offsets(-1e-12, 0, 1)})
    with pytest.raises(loop.LoopError):
        loop.dither_codes(linear_table(), {44: offsets(1e-12, 0, 0), 46: offsets(-1e-12, 0, 1)})


def test_nearest_offsets_pairs_each_start():
    assert np.allclose(loop.nearest_offsets([1.0, 2.0], [0.9, 2.3, 5.0]), [-0.1, 0.3])
    with pytest.raises(measure.MeasureError):
        loop.nearest_offsets([1.0], [])


# LINE TABLE AND CALIBRATION BEFORE THE SETTLING RUN

def coarse_delay(code):
    return 30.0 + 0.8 * code          # ps; a quarter period lies at code 60.16


class StartDecks:
    """Stand-ins for the line decks and the calibration decks, with fine codes bent by bend ps."""

    def __init__(self, monkeypatch, bend, waiting="fine"):
        self.bend = bend
        self.waiting = waiting
        self.line_decks = []
        self.transistor = []
        self.fitted = []
        self.transistor_started = threading.Event()
        self.waited = []
        monkeypatch.setattr(loop.line, "measure", self.measure)
        monkeypatch.setattr(loop, "transistor_calibration", lambda folder, code: ("transistor", code))
        monkeypatch.setattr(loop, "fitted_calibration", lambda folder, table, code, sampling: ("fitted", code))
        monkeypatch.setattr(loop, "simulate", self.simulate)
        monkeypatch.setattr(loop, "path_offsets", lambda time_axis, values, supply: values)
        monkeypatch.setattr(loop, "crossing_phases", lambda time_axis, values, supply: (100e-12, 250e-12))

    def measure(self, name, codes):
        self.line_decks.append((name, list(codes)))
        if self.waiting in name:
            # these line decks return only once a transistor deck has started beside them
            self.waited.append(self.transistor_started.wait(timeout=10))
        if "fine" in name:
            return {code: coarse_delay(code) + self.bend for code in codes}
        return {code: coarse_delay(code) for code in codes}

    def simulate(self, kind, code):
        if kind == "transistor":
            self.transistor.append(code)
            self.transistor_started.set()
        else:
            self.fitted.append(code)
        offsets = {"master": 1e-12 * code, "slave": 2e-12 * code, "short": 1}
        return None, offsets, 1.0


def expected_codes(bend):
    measured = {code: coarse_delay(code) for code in [8 * step for step in range(16)] + [127]}
    for _, codes in loop.fine_jobs(measured):
        measured.update({code: coarse_delay(code) + bend for code in codes})
    return loop.calibration_codes(loop.interpolate(measured)), loop.interpolate(measured)


def test_line_decks_are_those_of_the_line_bench():
    assert loop.coarse_jobs() == [("loop_line_coarse_a", [0, 8, 16, 24, 32, 40, 48, 56]),
                                  ("loop_line_coarse_b", [64, 72, 80, 88, 96, 104, 112, 120, 127])]
    coarse = {code: coarse_delay(code) for code in [8 * step for step in range(16)] + [127]}
    # start point at 68.1 ps (code 47.7), lock point at 78.1 ps (code 60.2)
    assert loop.fine_jobs(coarse) == [("loop_line_fine_0", [41, 43, 45, 47, 58, 60, 62]),
                                      ("loop_line_fine_1", [42, 44, 46, 57, 59, 61, 63])]


def test_calibration_codes_sit_below_a_quarter_period():
    table = {code: (30 + 0.8 * code) * 1e-12 for code in range(128)}
    assert loop.calibration_codes(table) == (59, 60)


def test_confirmed_guess_runs_each_deck_once(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    decks = StartDecks(monkeypatch, bend=0.0)
    table, transistor, fitted, _, measured = loop.table_and_calibration(tmp_path, SUPPLY)
    codes, full = expected_codes(0.0)
    assert codes == (59, 60)
    assert sorted(decks.transistor) == [59, 60]
    assert sorted(decks.fitted) == [59, 60]
    assert sorted(transistor) == sorted(fitted) == [59, 60]
    assert table == full
    assert loop.interpolate(measured) == full
    assert decks.waited == [True, True]
    assert sorted(name for name, _ in decks.line_decks[:2]) == ["loop_line_coarse_a", "loop_line_coarse_b"]


@pytest.mark.parametrize("bend, codes, extra", [(0.3, (58, 59), [58]), (-0.8, (60, 61), [61]), (1.0, (57, 58), [57, 58])])
def test_unconfirmed_guess_reruns_only_the_missing_codes(monkeypatch, tmp_path, bend, codes, extra):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    decks = StartDecks(monkeypatch, bend=bend)
    table, transistor, fitted, _, measured = loop.table_and_calibration(tmp_path, SUPPLY)
    assert expected_codes(bend)[0] == codes
    assert sorted(decks.transistor) == sorted([59, 60] + extra)
    assert sorted(transistor) == sorted(fitted) == sorted(decks.fitted) == list(codes)
    assert transistor[codes[0]]["master"] == pytest.approx(1e-12 * codes[0])
    assert table == expected_codes(bend)[1]


def test_failed_line_deck_fails_the_start(monkeypatch, tmp_path):
    decks = StartDecks(monkeypatch, bend=0.0)

    def broken(name, codes):
        if name == "loop_line_coarse_b":
            raise loop.spicerun.SpiceError("ngspice exit 1")
        return decks.measure(name, codes)

    monkeypatch.setattr(loop.line, "measure", broken)
    with pytest.raises(loop.spicerun.SpiceError):
        loop.table_and_calibration(tmp_path, SUPPLY)
    assert decks.transistor == []


@pytest.mark.parametrize("guess, bend, codes", [((59, 60), 0.0, (59, 60)), ((58, 59), 0.3, (58, 59)),
                                                ((50, 51), 0.0, (59, 60)), ((59, 60), -0.8, (60, 61))])
def test_corner_guess_starts_beside_the_coarse_decks(monkeypatch, tmp_path, guess, bend, codes):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(loop, "CALIBRATION_GUESS", {"tt": guess, "ss": (1, 2)})
    decks = StartDecks(monkeypatch, bend=bend, waiting="coarse")
    table, transistor, fitted, _, measured = loop.table_and_calibration(tmp_path, SUPPLY)
    assert decks.waited == [True, True]
    assert sorted(decks.transistor[:2]) == list(guess)
    assert sorted(transistor) == sorted(fitted) == sorted(decks.fitted) == list(codes)
    assert table == expected_codes(bend)[1]
    assert len(decks.transistor) == len(set(decks.transistor))


def test_start_runs_only_the_coarse_decks_at_an_unknown_corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    decks = StartDecks(monkeypatch, bend=0.0, waiting="coarse")
    monkeypatch.setattr(decks.transistor_started, "wait", lambda timeout: False)
    loop.table_and_calibration(tmp_path, SUPPLY)
    assert decks.waited == [False, False]
    assert sorted(decks.transistor) == [59, 60]


# MODEL RECORD IN THE LOOP BENCH

def test_path_offset_is_what_fb_minus_ref_holds_beyond_four_sections():
    table = {44: 77.25e-12, 45: 78.0e-12}
    transistor = {44: {"master": 4 * 77.25e-12 - loop.PERIOD + 2.5e-12},
                  45: {"master": 4 * 78.0e-12 - loop.PERIOD + 3.5e-12}}
    assert loop.path_offset_ps(table, transistor) == pytest.approx(3.0)
    late = {code: {"master": value["master"] - 6e-12} for code, value in transistor.items()}
    assert loop.path_offset_ps(table, late) == pytest.approx(-3.0)


def test_path_offset_needs_a_calibration_deck():
    with pytest.raises(loop.LoopError):
        loop.path_offset_ps({44: 77.25e-12}, {})
    with pytest.raises(KeyError):
        loop.path_offset_ps({44: 77.25e-12}, {45: {"master": 0.0}})


def typed_record(corner):
    import tomllib
    with open(ROOT / "tests" / "cases" / f"model_{corner}.toml", "rb") as handle:
        return tomllib.load(handle)


def test_model_record_joins_both_sides_and_is_checked(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    data = typed_record("tt")
    line_keys = ("section_delay_ps", "detector_offset_ps", "detector_latency_cycles")
    line_part = {key: data[key] for key in line_keys}
    duty_part = {key: value for key, value in data.items() if key not in line_keys + ("name", "vdd_v")}
    record = loop.model_record(line_part, duty_part, 0.7)
    assert record["name"] == "tt" and record["vdd_v"] == 0.7
    loop.write_record(tmp_path, record)
    import json
    written = json.loads((tmp_path / "model_record.json").read_text())
    assert loop.from_dict(written).section_delay_ps == loop.from_dict(record).section_delay_ps
    del duty_part["kc_per_v"]
    with pytest.raises(loop.ParamError, match="kc_per_v"):
        loop.model_record(line_part, duty_part, 0.7)
