import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import duty
import measure


def square(frequency, high_fraction, cycles=24, vdd=0.7, edge=15e-12, start=0.0):
    """A clock with linear edges, sampled at 1 ps, low before its first rise at start."""
    period = 1.0 / frequency
    time = np.arange(0.0, start + cycles * period, 1e-12)
    phase = np.where(time >= start, np.mod(time - start, period), period / 2)
    fractions = np.broadcast_to(high_fraction, time.shape) if np.ndim(high_fraction) == 0 else high_fraction
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - fractions * period) / edge, 0.0, 1.0)
    volts = vdd * (rise - fall)
    volts[time < start] = 0.0
    return time, volts


def stepped_square(frequency, duties_by_time, stop, vdd=0.7):
    """A strobe whose duty follows duties_by_time(cycle start in s), cycle by cycle."""
    period = 1.0 / frequency
    time = np.arange(0.0, stop, 1e-12)
    start = np.floor(time / period) * period
    cycle = np.floor(time / period).astype(int)
    table = np.array([duties_by_time(index * period) for index in range(cycle[-1] + 1)]) / 100.0
    high = table[cycle]
    phase = time - start
    rise = np.clip(phase / 15e-12, 0.0, 1.0)
    fall = np.clip((phase - high * period) / 15e-12, 0.0, 1.0)
    return time, vdd * (rise - fall)


# FINAL DUTY

def test_final_duty_mean_of_last_cycles():
    starts = np.arange(20) * 1e-9
    duties = [30.0] * 4 + [51.0] * 16
    mean, drift = duty.final_duty(starts, duties, 16)
    assert mean == pytest.approx(51.0)
    assert drift == pytest.approx(0.0)


def test_final_duty_drift_sign():
    starts = np.arange(16) * 1e-9
    rising = [49.0] * 8 + [50.0] * 8
    falling = [50.0] * 8 + [49.0] * 8
    assert duty.final_duty(starts, rising, 16)[1] == pytest.approx(1.0)
    assert duty.final_duty(starts, falling, 16)[1] == pytest.approx(-1.0)


def test_final_duty_too_few_cycles_fails():
    with pytest.raises(duty.BenchError):
        duty.final_duty(np.arange(5) * 1e-9, [50.0] * 5, 16)


def test_final_duty_length_mismatch_fails():
    with pytest.raises(duty.BenchError):
        duty.final_duty(np.arange(10) * 1e-9, [50.0] * 20, 16)


def test_final_duty_not_a_number_fails():
    with pytest.raises(duty.BenchError):
        duty.final_duty(np.arange(16) * 1e-9, [50.0] * 15 + [np.nan], 16)


def test_known_duty_of_a_strobe():
    time, volts = square(3.2e9, 0.45)
    starts, duties = measure.duty(time, volts, 0.35)
    mean, drift = duty.final_duty(starts, duties, duty.AVERAGE_CYCLES)
    assert mean == pytest.approx(45.0, abs=0.05)
    assert drift == pytest.approx(0.0, abs=0.01)


def test_inverted_strobe_reads_the_complement():
    time, volts = square(2.4e9, 0.45)
    starts, duties = measure.duty(time, 0.7 - volts, 0.35)
    assert duty.final_duty(starts, duties, duty.AVERAGE_CYCLES)[0] == pytest.approx(55.0, abs=0.05)


# SEGMENTS

def test_segment_keeps_whole_cycles_inside():
    starts = np.arange(10) * 1.0
    duties = np.arange(10) * 10.0
    kept_starts, kept = duty.segment_cycles(starts, duties, 2.0, 6.0)
    assert list(kept_starts) == [2.0, 3.0, 4.0, 5.0]
    assert list(kept) == [20.0, 30.0, 40.0, 50.0]
    assert list(duty.segment_cycles(starts, duties, 2.5, 6.5)[0]) == [3.0, 4.0, 5.0]


def test_segment_drops_the_cycle_without_an_end():
    starts = np.arange(5) * 1.0
    assert list(duty.segment_cycles(starts, np.full(5, 50.0), 0.0, 100.0)[0]) == [0.0, 1.0, 2.0, 3.0]


def test_segment_garbled_input_fails():
    with pytest.raises(duty.BenchError):
        duty.segment_cycles(np.arange(5.0), np.arange(4.0), 0.0, 3.0)
    with pytest.raises(duty.BenchError):
        duty.segment_cycles(np.arange(5.0), np.arange(5.0), 3.0, 3.0)


# RELOCK

def test_relock_known_answer():
    starts = 1e-9 + np.arange(40) * 1e-9
    duties = np.where(np.arange(40) < 12, 60.0, 50.5)
    assert duty.relock_time(starts, duties, 50.0, 1.5, 1e-9, 41e-9) == pytest.approx(12e-9)


def test_relock_counts_a_later_exit_from_the_band():
    starts = np.arange(40) * 1e-9
    duties = np.full(40, 50.2)
    duties[:5] = 58.0
    duties[20] = 48.4
    assert duty.relock_time(starts, duties, 50.0, 1.5, 0.0, 40e-9) == pytest.approx(21e-9)


def test_relock_is_timed_from_the_exit_to_the_first_cycle():
    starts = 6e-9 + np.arange(30) * 1e-9
    assert duty.relock_time(starts, np.full(30, 50.0), 50.0, 1.5, 1e-9, 40e-9) == pytest.approx(5e-9)


def test_relock_judges_the_target_of_the_band():
    starts = np.arange(30) * 1e-9
    duties = np.full(30, 51.4)
    assert duty.relock_time(starts, duties, 50.0, 1.5, 0.0, 30e-9) == 0.0
    with pytest.raises(duty.BenchError):
        duty.relock_time(starts, duties, 53.0, 1.5, 0.0, 30e-9)
    with pytest.raises(duty.BenchError):
        duty.relock_time(starts, duties - 3.0, 50.0, 1.5, 0.0, 30e-9)


def test_relock_ending_outside_fails():
    starts = np.arange(30) * 1e-9
    duties = np.full(30, 50.0)
    duties[-2] = 53.0
    with pytest.raises(duty.BenchError):
        duty.relock_time(starts, duties, 50.0, 1.5, 0.0, 30e-9)


def test_relock_without_a_cycle_fails():
    with pytest.raises(duty.BenchError):
        duty.relock_time(np.arange(10) * 1e-9, np.full(10, 50.0), 50.0, 1.5, 20e-9, 40e-9)


def test_relock_of_a_strobe():
    period = 1 / 3.2e9
    time, volts = stepped_square(3.2e9, lambda t: 62.0 if t < 30 * period else 50.3, 80 * period)
    starts, duties = measure.duty(time, volts, 0.35)
    relock = duty.relock_time(starts, duties, 50.0, 1.5, 0.0, 80 * period)
    assert relock == pytest.approx(30 * period, abs=10e-12)


# SEED CASE

def test_nearest_limit_either_order():
    cases = [("3g2_40", "pup2"), ("3g2_60", "pdn2")]
    first = {cases[0]: 0.2, cases[1]: -0.9}
    second = {cases[0]: -0.9, cases[1]: 0.2}
    assert duty.nearest_limit(cases, first) == cases[1]
    assert duty.nearest_limit(list(reversed(cases)), first) == cases[1]
    assert duty.nearest_limit(cases, second) == cases[0]
    assert duty.nearest_limit(list(reversed(cases)), second) == cases[0]


def test_nearest_limit_judges_magnitude_not_sign():
    cases = [("3g2_40", None), ("3g2_60", None)]
    assert duty.nearest_limit(cases, {cases[0]: -0.31, cases[1]: 0.30}) == cases[0]
    assert duty.nearest_limit(cases, {cases[0]: 0.30, cases[1]: -0.31}) == cases[1]


def test_failed_case_counts_as_nearest_the_limit():
    cases = [("3g2_40", None), ("3g2_60", None)]
    assert duty.nearest_limit(cases, {cases[0]: None, cases[1]: 3.0}) == cases[0]
    assert duty.nearest_limit(cases, {cases[0]: 3.0, cases[1]: None}) == cases[1]


def test_missing_case_counts_as_nearest_the_limit():
    cases = [("3g2_40", "pup2"), ("3g2_60", "pdn2")]
    assert duty.nearest_limit(cases, {cases[0]: 1.2}) == cases[1]
    assert duty.nearest_limit(cases, {cases[1]: 1.2}) == cases[0]


def test_two_failed_cases_choose_the_same_in_either_order():
    cases = [("3g2_60", "pdn2"), ("3g2_40", "pup2")]
    assert duty.nearest_limit(cases, {}) == ("3g2_40", "pup2")
    assert duty.nearest_limit(list(reversed(cases)), {}) == ("3g2_40", "pup2")


def test_nearest_limit_without_cases_fails():
    with pytest.raises(duty.BenchError):
        duty.nearest_limit([], {("3g2_40", None): 0.1})


def test_seed_cases_are_the_3g2_lock_and_end_presets():
    lock, preset = duty.seed_cases({0.4: "3g2_40", 0.6: "3g2_60"})
    assert lock == [("3g2_40", None), ("3g2_60", None)]
    assert preset == [("3g2_40", "pup2"), ("3g2_60", "pdn2")]


def test_seed_groups_split_in_thirds():
    assert duty.seed_groups(12) == ([1, 2, 3, 4], [5, 6, 7, 8], [9, 10, 11, 12])
    assert duty.seed_groups(48) == (list(range(1, 17)), list(range(17, 33)), list(range(33, 49)))
    assert duty.seed_groups(0) == ([], [], [])


def test_seed_groups_of_a_bad_count_fail():
    with pytest.raises(duty.BenchError):
        duty.seed_groups(-1)
    with pytest.raises(duty.BenchError):
        duty.seed_groups(7)


def test_other_case_either_order():
    cases = [("3g2_40", None), ("3g2_60", None)]
    first_nearest = {cases[0]: -0.6, cases[1]: 0.2}
    second_nearest = {cases[0]: 0.2, cases[1]: -0.6}
    assert duty.other_case(cases, first_nearest) == cases[1]
    assert duty.other_case(list(reversed(cases)), first_nearest) == cases[1]
    assert duty.other_case(cases, second_nearest) == cases[0]
    assert duty.other_case(list(reversed(cases)), second_nearest) == cases[0]


def test_other_case_of_a_failed_case_is_the_good_one():
    cases = [("3g2_40", None), ("3g2_60", None)]
    assert duty.other_case(cases, {cases[1]: 3.0}) == cases[1]
    assert duty.other_case(cases, {cases[0]: 3.0}) == cases[0]


def test_other_case_needs_a_pair():
    with pytest.raises(duty.BenchError):
        duty.other_case([("3g2_40", None)], {})
    with pytest.raises(duty.BenchError):
        duty.other_case([("3g2_40", None)] * 2, {})
    with pytest.raises(duty.BenchError):
        duty.other_case([("3g2_40", None), ("3g2_60", None), ("2g4_40", None)], {})


def test_spread_known_answer():
    mean, sigma = duty.spread([1.0, -1.0, 3.0, -3.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(np.sqrt(20.0 / 3.0))


def test_spread_of_one_figure_or_garbage_fails():
    with pytest.raises(duty.BenchError):
        duty.spread([0.4])
    with pytest.raises(duty.BenchError):
        duty.spread([0.4, np.nan])


# WINDOW FLAG

def test_high_fraction_of_a_square():
    time, volts = square(1e9, 0.25, cycles=20)
    assert duty.high_fraction(time, volts, 0.35, 2e-9, 18e-9) == pytest.approx(0.25, abs=0.01)
    assert duty.high_fraction(time, 0.7 - volts, 0.35, 2e-9, 18e-9) == pytest.approx(0.75, abs=0.01)


def test_high_fraction_of_a_flag_held_high_or_low_is_exact():
    time = np.sort(np.random.default_rng(5).uniform(0.0, 20e-9, 5000))
    assert duty.high_fraction(time, np.full(time.size, 0.7), 0.35, 2e-9, 18e-9) == 1.0
    assert duty.high_fraction(time, np.zeros(time.size), 0.35, 2e-9, 18e-9) == 0.0


def test_high_fraction_empty_window_fails():
    time, volts = square(1e9, 0.25, cycles=4)
    with pytest.raises(measure.MeasureError):
        duty.high_fraction(time, volts, 0.35, 10e-9, 12e-9)


# SCHEDULE

def test_schedule_segments():
    period = 1 / 2.4e9 * 1e9
    segments = duty.schedule(2.4e9, [name for name, _ in duty.PRESETS])
    assert [segment[0] for segment in segments] == [None, "pdn1", "pdn2", "pup1", "pup2"]
    assert [segment[1] for segment in segments] == [50.0, 47.5, 45.0, 52.5, 55.0]
    assert segments[0][2] == duty.EXIT_NS
    assert segments[0][3] - segments[0][2] == pytest.approx(duty.LOCK_NS + 16 * period)
    for before, after in zip(segments, segments[1:]):
        assert after[2] == before[3]
        assert after[3] - after[2] == pytest.approx(duty.SETTLE_NS + 16 * period)
    assert segments[-1][3] == pytest.approx(duty.EXIT_NS + duty.LOCK_NS + 4 * duty.SETTLE_NS + 80 * period)


def test_schedule_unknown_preset_fails():
    with pytest.raises(duty.BenchError):
        duty.schedule(3.2e9, ["pdn3"])


def test_four_runs():
    assert [run[0] for run in duty.runs()] == ["3g2_40", "3g2_60", "2g4_40", "2g4_60"]


def test_ci_set_takes_the_far_end_preset_at_3g2_only():
    assert duty.run_presets("ci", "3g2", 0.4) == ["pup2"]
    assert duty.run_presets("ci", "3g2", 0.6) == ["pdn2"]
    assert duty.run_presets("ci", "2g4", 0.4) == []
    assert duty.run_presets("ci", "2g4", 0.6) == []


def test_presets_set_takes_the_middle_presets_at_3g2_and_every_preset_at_2g4():
    every = [name for name, _ in duty.PRESETS]
    assert duty.run_presets("presets", "3g2", 0.4) == ["pup2", "pup1", "pdn1"]
    assert duty.run_presets("presets", "3g2", 0.6) == ["pdn2", "pdn1", "pup1"]
    assert duty.run_presets("presets", "2g4", 0.4) == every
    assert duty.run_presets("presets", "2g4", 0.6) == every
    targets = dict(duty.PRESETS)
    for duty_in in duty.INPUT_DUTIES:
        path = [50.0] + [targets[name] for name in duty.run_presets("presets", "3g2", duty_in)]
        assert max(abs(after - before) for before, after in zip(path, path[1:])) <= 5.0


def test_run_presets_unknown_set_or_duty_fails():
    with pytest.raises(duty.BenchError):
        duty.run_presets("nightly", "3g2", 0.4)
    with pytest.raises(duty.BenchError):
        duty.run_presets("ci", "3g2", 0.5)


def test_ci_schedule_of_the_3g2_runs():
    period = 1 / 3.2
    segments = duty.schedule(3.2e9, duty.run_presets("ci", "3g2", 0.4))
    assert [(segment[0], segment[1]) for segment in segments] == [(None, 50.0), ("pup2", 55.0)]
    assert segments[0][2] == duty.EXIT_NS == 1.0
    assert segments[0][3] == pytest.approx(1.0 + 40.0 + 16 * period)
    assert segments[1][2] == segments[0][3]
    assert segments[1][3] == pytest.approx(1.0 + 40.0 + 35.0 + 32 * period)


def test_ci_schedule_of_the_2g4_runs_is_the_lock_alone():
    segments = duty.schedule(2.4e9, duty.run_presets("ci", "2g4", 0.6))
    assert segments == [(None, 50.0, 1.0, pytest.approx(1.0 + 40.0 + 16 / 2.4))]


def test_seed_schedule_lock_and_preset():
    period = 1 / 3.2
    assert duty.seed_schedule(3.2e9, None) == [(None, 50.0, 1.0, pytest.approx(51.0 + 16 * period))]
    assert duty.seed_schedule(3.2e9, "pdn2") == [("pdn2", 45.0, 1.0, pytest.approx(51.0 + 16 * period))]
    assert duty.seed_schedule(3.2e9, "pup2", 20.0)[0][3] == pytest.approx(21.0 + 16 * period)
    with pytest.raises(duty.BenchError):
        duty.seed_schedule(3.2e9, "pdn3")


# DECKS

def pwl_points(text):
    words = text[text.index("pwl(") + 4:text.index(")")].split()
    values = [(float(words[index].rstrip("n")), words[index + 1]) for index in range(0, len(words), 2)]
    return values


def test_pwl_falls_once_with_an_edge():
    points = pwl_points(duty.pwl([(1.0, False)], True))
    assert points == [(0.0, "{vdd}"), (1.0, "{vdd}"), (pytest.approx(1.02), "0")]


def test_pwl_times_increase_and_repeats_are_dropped():
    points = pwl_points(duty.pwl([(50.0, False), (10.0, True), (30.0, True)], False))
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert [level for _, level in points] == ["0", "0", "{vdd}", "{vdd}", "0"]


def test_deck_starts_in_standby_without_ic():
    segments = duty.schedule(3.2e9, ["pdn2"])
    text = duty.deck(3.2e9, 0.4, segments, "w")
    for word in (".ic", "uic", ".nodeset", "xctrl."):
        assert word not in text
    stby = next(line for line in text.splitlines() if line.startswith("vstby "))
    assert pwl_points(stby)[0] == (0.0, "{vdd}") and pwl_points(stby)[-1][1] == "0"
    assert f".tran 2p {segments[-1][3]:.4f}n 0 4p" in text
    assert duty.SHUNT in text


def test_deck_writes_each_preset_through_gates_in_its_segment():
    segments = duty.schedule(2.4e9, [name for name, _ in duty.PRESETS])
    text = duty.deck(2.4e9, 0.6, segments, "w")
    lines = text.splitlines()
    for preset, _, start, stop in segments[1:]:
        source = next(line for line in lines if line.startswith(f"v{preset} "))
        assert source.split()[1] == f"{preset}_src"
        highs = [time for time, level in pwl_points(source) if level == "{vdd}"]
        assert min(highs) == pytest.approx(start + duty.EDGE_NS)
        assert max(highs) == pytest.approx(stop)
        drivers = [line for line in lines if line.startswith("N") and line.split()[1] == preset]
        assert len(drivers) == 2
    elements = [line.split()[0].lower() for line in lines[:lines.index(".control")] if line.strip()]
    assert not any(word.startswith(("s", "w", "e", "g", "b")) for word in elements)


def test_seed_deck_writes_its_preset_in_standby():
    segments = duty.seed_schedule(3.2e9, "pup2")
    lines = duty.deck(3.2e9, 0.4, segments, "w").splitlines()
    pup2 = pwl_points(next(line for line in lines if line.startswith("vpup2 ")))
    assert pup2[0] == (0.0, "{vdd}")
    assert all(level == "{vdd}" for time, level in pup2 if time <= segments[0][3])
    for other in ("pdn1", "pdn2", "pup1"):
        assert pwl_points(next(line for line in lines if line.startswith(f"v{other} "))) == [(0.0, "0")]
    stby = pwl_points(next(line for line in lines if line.startswith("vstby ")))
    assert stby[-1] == (pytest.approx(duty.EXIT_NS + duty.EDGE_NS), "0")
    assert f".tran 2p {segments[0][3]:.4f}n 0 4p" in "\n".join(lines)


def test_seed_deck_at_50_writes_no_preset():
    lines = duty.deck(3.2e9, 0.6, duty.seed_schedule(3.2e9, None), "w").splitlines()
    for control in duty.CONTROLS:
        assert pwl_points(next(line for line in lines if line.startswith(f"v{control} "))) == [(0.0, "0")]


def test_deck_fast_lock_off_holds_fl_en_low():
    segments = duty.schedule(3.2e9, [])
    on = next(line for line in duty.deck(3.2e9, 0.4, segments, "w").splitlines() if line.startswith("vfl_en "))
    off = next(line for line in duty.deck(3.2e9, 0.4, segments, "w", fast_lock=False).splitlines()
               if line.startswith("vfl_en "))
    assert pwl_points(on) == [(0.0, "{vdd}")]
    assert pwl_points(off) == [(0.0, "0")]


def test_deck_clock_restarts_after_exit():
    text = duty.deck(2.4e9, 0.6, duty.schedule(2.4e9, []), "w", largest="2p")
    pulse = next(line for line in text.splitlines() if line.startswith("vin "))
    words = pulse.replace("(", " ").replace(")", " ").split()
    delay, high, period = float(words[6]), float(words[-2]), float(words[-1])
    assert delay == pytest.approx((duty.EXIT_NS + duty.CLOCK_DELAY_NS) * 1e-9)
    assert period == pytest.approx(1 / 2.4e9)
    assert (high + 20e-12) / period == pytest.approx(0.6)
    assert " 0 2p\n" in text


# FIGURES OF A RUN

def run_traces(frequency, segments, duty_of_segment):
    """A strobe that takes duty_of_segment(index, cycle within segment) and a win that is high."""
    period = 1 / frequency
    stop = segments[-1][3] * 1e-9

    def duty_at(t):
        for index, (_, _, start, end) in enumerate(segments):
            if start * 1e-9 <= t < end * 1e-9:
                return duty_of_segment(index, int((t - start * 1e-9) / period))
        return 50.0

    time, volts = stepped_square(frequency, duty_at, stop)
    return time, {"strobe": volts, "win": np.full(time.size, 0.7)}


def test_measure_segments_known_answer():
    segments = duty.schedule(3.2e9, ["pdn2", "pup1"])
    targets = [50.2, 45.3, 52.1]
    time, traces = run_traces(3.2e9, segments, lambda index, cycle: 58.0 if index == 0 and cycle < 20 else targets[index])
    result = duty.measure_segments(time, traces, segments, 0.7)
    means = [case["mean"] for case in result["cases"]]
    assert means == pytest.approx(targets, abs=0.02)
    assert [case["error"] for case in result["cases"]] == [None] * 3
    assert result["relock"] == pytest.approx((segments[0][2] * 1e-9 + 20 / 3.2e9 - segments[0][2] * 1e-9), abs=1 / 3.2e9)
    assert result["cases"][1]["win"] == pytest.approx(1.0)


def test_report_prints_the_figures_of_a_run(capsys):
    segments = duty.schedule(3.2e9, ["pdn2"])
    time, traces = run_traces(3.2e9, segments, lambda index, cycle: [50.2, 45.3][index])
    result = {"label": "3g2_40", "name": "3g2_40", "seed": None, "error": None, "cpu": 10.0,
              "simulated_ns": segments[-1][3], "largest": "4p", "end": {"xpwcl.vc": 0.3},
              **duty.measure_segments(time, traces, segments, 0.7)}
    failures = []
    errors = duty.report(result, failures)
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if " = " in line]
    assert figures[0] == "win_high_pct = 100.00"
    assert figures[1].startswith("duty_error_pct = 0.2")
    assert figures[2] == "win_high_pct = 100.00"
    assert figures[3].startswith("preset_error_pct = 0.3")
    assert figures[4].startswith("duty_relock_ns = ")
    assert len(figures) == 5 and failures == []
    assert errors[None] == pytest.approx(0.2, abs=0.02) and errors["pdn2"] == pytest.approx(0.3, abs=0.02)


def test_drifting_case_prints_no_figure_and_fails(capsys):
    segments = duty.schedule(3.2e9, ["pdn2"])
    cycles = int((segments[1][3] - segments[1][2]) * 3.2)

    def drifting(index, cycle):
        return 50.0 if index == 0 else 45.0 + 0.1 * (cycle - cycles + 16)

    time, traces = run_traces(3.2e9, segments, drifting)
    result = {"label": "3g2_40", "name": "3g2_40", "seed": None, "error": None, "cpu": 10.0,
              "simulated_ns": segments[-1][3], "end": {},
              **duty.measure_segments(time, traces, segments, 0.7)}
    failures = []
    errors = duty.report(result, failures)
    out = capsys.readouterr().out
    assert "preset_error_pct" not in out and "duty_error_pct = " in out
    assert [line for line in out.splitlines() if line.startswith("win_high_pct")] == ["win_high_pct = 100.00"] * 2
    assert len(failures) == 1 and "drifts" in failures[0]
    assert "pdn2" not in errors


def figure_window(segment, frequency):
    """Start and stop in s of the figure window of a segment that more cycles follow, for a strobe
    from stepped_square: its last 16 whole cycles, each from a rising edge's midpoint, and the
    tail to the stop."""
    period = 1 / frequency
    edge = 7.5e-12
    stop = segment[3] * 1e-9
    last = int((stop - edge) / period) - 1
    return (last - duty.AVERAGE_CYCLES + 1) * period + edge, stop


def test_window_flag_low_for_a_quarter_of_the_figure_window(capsys):
    segments = duty.schedule(3.2e9, ["pdn2"])
    time, traces = run_traces(3.2e9, segments, lambda index, cycle: [50.2, 45.3][index])
    start, stop = figure_window(segments[0], 3.2e9)
    quarter = (stop - start) / 4
    traces["win"][(time >= start + quarter) & (time < start + 2 * quarter)] = 0.0
    traces["win"][(time > segments[0][2] * 1e-9) & (time < start - 2e-12)] = 0.0
    result = {"label": "3g2_40", "name": "3g2_40", "seed": None, "error": None, "cpu": 1.0,
              "simulated_ns": segments[-1][3], "end": {},
              **duty.measure_segments(time, traces, segments, 0.7)}
    failures = []
    duty.report(result, failures)
    shares = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()
              if line.startswith("win_high_pct")]
    assert shares[0] == pytest.approx(75.0, abs=0.1)
    assert shares[1] == 100.0
    assert failures == []


def test_window_flag_low_before_the_figure_window_reads_high():
    segments = duty.schedule(3.2e9, ["pup2"])
    time, traces = run_traces(3.2e9, segments, lambda index, cycle: 50.0)
    start, _ = figure_window(segments[0], 3.2e9)
    traces["win"][time < start - 2e-12] = 0.0
    result = duty.measure_segments(time, traces, segments, 0.7)
    assert result["cases"][0]["win"] == 1.0


def test_window_share_just_short_of_whole_prints_below_100(capsys):
    result = {"label": "3g2_60_seed9", "name": "3g2_60", "seed": 9, "error": None, "cpu": 1.0,
              "simulated_ns": 56.0, "end": {}, "relock": None, "relock_error": None,
              "cases": [{"preset": None, "target": 50.0, "mean": 50.1, "drift": 0.0, "win": win, "error": None}
                        for win in (0.99999, 0.5, 0.0)]}
    duty.report(result, [])
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("win_high_pct")]
    assert lines == ["win_high_pct = 99.99", "win_high_pct = 50.00", "win_high_pct = 0.00"]


def test_case_without_a_window_share_prints_no_figure_and_fails(capsys):
    segments = duty.schedule(3.2e9, ["pdn2"])
    time, traces = run_traces(3.2e9, segments, lambda index, cycle: 50.0)
    traces["strobe"][time > segments[0][3] * 1e-9] = 0.0
    result = {"label": "3g2_60", "name": "3g2_60", "seed": None, "error": None, "cpu": 1.0,
              "simulated_ns": segments[-1][3], "end": {},
              **duty.measure_segments(time, traces, segments, 0.7)}
    failures = []
    duty.report(result, failures)
    out = capsys.readouterr().out
    assert out.count("win_high_pct = ") == 1
    assert len(failures) == 1 and failures[0].startswith("3g2_60 pdn2: ")


def test_strobe_that_stops_fails_its_cases():
    segments = duty.schedule(3.2e9, ["pdn2"])
    time, traces = run_traces(3.2e9, segments, lambda index, cycle: 50.0)
    traces["strobe"][time > segments[0][3] * 1e-9] = 0.0
    result = duty.measure_segments(time, traces, segments, 0.7)
    assert result["cases"][0]["error"] is None
    assert "cycles measured" in result["cases"][1]["error"]


def test_failed_run_and_failed_relock_print_no_figure(capsys):
    failures = []
    assert duty.report({"label": "2g4_60", "seed": None, "error": "ngspice exit 1", "cpu": 3.0,
                        "simulated_ns": 200.0}, failures) == {}
    result = {"label": "2g4_60", "seed": None, "error": None, "cpu": 3.0, "simulated_ns": 200.0,
              "cases": [], "relock": None, "relock_error": "duty still outside", "end": {}}
    duty.report(result, failures)
    out = capsys.readouterr().out
    assert " = " not in out
    assert failures == ["2g4_60: ngspice exit 1", "2g4_60 relock: duty still outside"]


def test_seeded_run_prints_no_relock(capsys):
    segments = duty.schedule(3.2e9, ["pdn2"])
    time, traces = run_traces(3.2e9, segments, lambda index, cycle: [50.2, 45.3][index])
    result = {"label": "3g2_40_seed3", "name": "3g2_40", "seed": 3, "error": None, "cpu": 1.0,
              "simulated_ns": segments[-1][3], "end": {},
              **duty.measure_segments(time, traces, segments, 0.7, relock=False)}
    duty.report(result, [])
    out = capsys.readouterr().out
    assert "duty_relock_ns" not in out and "seed 3" in out


# STEP RETRY

def fake_runs(monkeypatch, logs):
    """run_deck replaced by one that fails with each log but the last."""
    bodies = []

    def run_deck(label, title, body):
        bodies.append(body)
        log = logs[len(bodies) - 1]
        if len(bodies) < len(logs):
            raise duty.RunFailed("failed", 5.0, log)
        return 40.0

    monkeypatch.setattr(duty, "run_deck", run_deck)
    return bodies


def test_collapsed_step_runs_again_at_the_smaller_step(monkeypatch):
    bodies = fake_runs(monkeypatch, ["doAnalyses: TRAN:  Timestep too small; time = 6.5e-11", "ok"])
    cpu, largest = duty.run_with_step_retry("case", "* case", lambda step: step)
    assert bodies == ["4p", "2p"] and largest == "2p" and cpu == pytest.approx(45.0)


def test_clean_run_is_not_repeated(monkeypatch):
    bodies = fake_runs(monkeypatch, ["ok"])
    assert duty.run_with_step_retry("case", "* case", lambda step: step) == (40.0, "4p")
    assert bodies == ["4p"]


def test_failed_operating_point_is_not_retried(monkeypatch):
    fake_runs(monkeypatch, ["Error: The operating point could not be simulated successfully.", "ok"])
    with pytest.raises(duty.RunFailed):
        duty.run_with_step_retry("case", "* case", lambda step: step)


def test_collapse_at_the_smallest_step_fails(monkeypatch):
    fake_runs(monkeypatch, ["Timestep too small"] * 2 + ["ok"])
    with pytest.raises(duty.RunFailed) as caught:
        duty.run_with_step_retry("case", "* case", lambda step: step)
    assert caught.value.cpu == pytest.approx(10.0)


def test_failed_run_keeps_its_cpu_and_wall_time(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    fake_runs(monkeypatch, ["Error: The operating point could not be simulated successfully.", "ok"])
    result = duty.simulate(("3g2_40", 3.2e9, 0.4, duty.schedule(3.2e9, []), None, None, True, 0.7))
    assert "failed" in result["error"] and result["cpu"] == pytest.approx(5.0)
    assert 0.0 <= result["wall"] < 60.0


# MISMATCH COPY

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    cells = sorted((ROOT / "build" / "cells").glob("duty_*.spice"))
    if not cells:
        pytest.fail("build/cells has no duty loop leaves (make netlists)")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* cells\n" + "".join(f'.include "{path}"\n' for path in cells))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_mismatch_copy_is_seeded(signoff_run):
    first, count = duty.mismatch_copy(signoff_run, 3, 0.02)
    text_3 = (signoff_run / "mismatch_3.spice").read_text()
    again, _ = duty.mismatch_copy(signoff_run, 3, 0.02)
    assert (signoff_run / "mismatch_3.spice").read_text() == text_3
    duty.mismatch_copy(signoff_run, 4, 0.02)
    assert (signoff_run / "mismatch_4.spice").read_text() != text_3
    assert first == again and count > 100
    top = first.splitlines()[-1].split()
    assert top[0] == "xpwcl" and top[-1].startswith("duty_loop_mm")


def test_mismatch_copy_every_finfet_drawn(signoff_run):
    duty.mismatch_copy(signoff_run, 1, 0.02)
    for line in (signoff_run / "mismatch_1.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Nn" and words[5].startswith(("nmos", "pmos")):
            assert "delvtrand=" in line


def test_mismatch_copy_without_sigma_fails(signoff_run):
    with pytest.raises(Exception):
        duty.mismatch_copy(signoff_run, 1, 0.0)


def test_netlist_sources_follow_includes(tmp_path):
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt leaf a b\n.ends\n")
    middle = tmp_path / "middle.spice"
    middle.write_text(".include leaf.spice\n")
    top = tmp_path / "top.spice"
    top.write_text(f'* top\n.INCLUDE "{middle}"\n')
    assert duty.netlist_sources(top) == [top, middle, leaf]


def test_netlist_sources_missing_include_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text('.include "gone.spice"\n')
    with pytest.raises(duty.BenchError):
        duty.netlist_sources(top)


# WHOLE BENCH, WITH FAKE RUNS

def fake_bench(monkeypatch, tmp_path, errors, drifting=()):
    """main() with simulate replaced: each case reads errors[(run, preset or None)] and each seed
    errors[("seed", seed)]; returns the jobs in the order they were given."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", tmp_path / "netlist.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_SIGVT", 0.02)):
        monkeypatch.setenv(name, str(value))
    for name in ("DUTY_SET", "DUTY_SEEDS", "DUTY_RUNS", "DUTY_PRESETS", "DUTY_LOCK_NS", "DUTY_FAST_LOCK"):
        monkeypatch.delenv(name, raising=False)
    jobs = []

    def simulate(job):
        name, frequency, duty_in, segments, seed, sigvt, fast_lock, supply = job
        jobs.append(job)
        cases = []
        for preset, target, start, stop in segments:
            key = (name, preset) if seed is None else ("seed", seed)
            if key not in errors:
                cases.append({"preset": preset, "target": target, "error": "no cycles"})
                continue
            drift = 0.5 if key in drifting else 0.0
            cases.append({"preset": preset, "target": target, "mean": target + errors[key], "drift": drift,
                          "win": 1.0, "error": None})
        return {"label": name if seed is None else f"{name}_seed{seed}", "name": name, "seed": seed,
                "error": None, "cpu": 2.0 * segments[-1][3], "simulated_ns": segments[-1][3],
                "segments": segments, "cases": cases, "relock": 20e-9, "relock_error": None, "end": {}}

    monkeypatch.setattr(duty, "simulate", simulate)
    return jobs


NOMINAL = {("3g2_40", None): 0.10, ("3g2_60", None): -0.30, ("3g2_40", "pup2"): -0.50,
           ("3g2_60", "pdn2"): 0.20, ("2g4_40", None): 0.05, ("2g4_60", None): -0.05}
SEEDED = {("seed", seed): 0.1 * seed for seed in range(1, 49)}


def seed_jobs(jobs):
    return {job[4]: job for job in jobs if job[4] is not None}


def test_ci_set_runs_and_seed_cases(monkeypatch, tmp_path, capsys):
    jobs = fake_bench(monkeypatch, tmp_path, {**NOMINAL, **SEEDED})
    assert duty.main(["--jobs", "1"]) == 0
    nominal = [job for job in jobs if job[4] is None]
    assert [job[0] for job in nominal] == ["3g2_40", "3g2_60", "2g4_40", "2g4_60"]
    assert [[segment[0] for segment in job[3]] for job in nominal] == [[None, "pup2"], [None, "pdn2"], [None], [None]]
    seeds = seed_jobs(jobs)
    assert sorted(seeds) == list(range(1, 13))
    for seed in range(1, 5):
        assert seeds[seed][:3] == ("3g2_60", 3.2e9, 0.6)
        assert seeds[seed][3] == duty.seed_schedule(3.2e9, None)
    for seed in range(5, 9):
        assert seeds[seed][:3] == ("3g2_40", 3.2e9, 0.4)
        assert seeds[seed][3] == duty.seed_schedule(3.2e9, "pup2")
    for seed in range(9, 13):
        assert seeds[seed][:3] == ("3g2_40", 3.2e9, 0.4)
        assert seeds[seed][3] == duty.seed_schedule(3.2e9, None)
    out = capsys.readouterr().out
    figures = [line for line in out.splitlines() if " = " in line]
    assert sum(line.startswith("duty_error_pct") for line in figures) == 4 + 8
    assert sum(line.startswith("preset_error_pct") for line in figures) == 2 + 4
    assert figures.count("win_high_pct = 100.00") == 6 + 12
    assert "# seeds 9 to 12 (other lock) take 3g2_40 lock, not nearest the limit of 3g2_40 lock +0.100%, " \
           "3g2_60 lock -0.300%" in out
    assert "seeds on 3g2_60 lock: mean +0.250%, sigma 0.129% over 4 of 4 seeds" in out
    assert "seeds on 3g2_40 pup2: mean +0.650%, sigma 0.129% over 4 of 4 seeds" in out
    assert "seeds on 3g2_40 lock: mean +1.050%, sigma 0.129% over 4 of 4 seeds" in out
    assert "seed 7" in out and "seed 11" in out


def test_ci_set_seed_cases_follow_the_values_swapped(monkeypatch, tmp_path):
    swapped = {**NOMINAL, ("3g2_40", None): -0.30, ("3g2_60", None): 0.10,
               ("3g2_40", "pup2"): 0.20, ("3g2_60", "pdn2"): -0.50}
    jobs = fake_bench(monkeypatch, tmp_path, {**swapped, **SEEDED})
    assert duty.main([]) == 0
    seeds = seed_jobs(jobs)
    assert seeds[1][0] == "3g2_40" and seeds[1][3][0][0] is None
    assert seeds[8][0] == "3g2_60" and seeds[8][3][0][0] == "pdn2"
    assert all(seeds[seed][0] == "3g2_60" and seeds[seed][3][0][0] is None for seed in range(9, 13))


def test_failed_nominal_case_takes_the_seeds_and_fails_the_bench(monkeypatch, tmp_path, capsys):
    jobs = fake_bench(monkeypatch, tmp_path, {**NOMINAL, **SEEDED}, drifting=[("3g2_40", None), ("3g2_60", "pdn2")])
    assert duty.main([]) == 1
    seeds = seed_jobs(jobs)
    assert seeds[1][0] == "3g2_40" and seeds[5][0] == "3g2_60" and seeds[5][3][0][0] == "pdn2"
    assert seeds[9][0] == "3g2_60" and seeds[9][3][0][0] is None
    out = capsys.readouterr().out
    assert "FAIL 3g2_40 lock: duty drifts" in out
    assert out.count("win_high_pct = ") == 6 + 12
    assert "3g2_60 pdn2 failed" in out


def test_missing_nominal_case_takes_the_seeds(monkeypatch, tmp_path, capsys):
    nominal = dict(NOMINAL)
    del nominal[("3g2_40", "pup2")]
    jobs = fake_bench(monkeypatch, tmp_path, {**nominal, **SEEDED})
    assert duty.main([]) == 1
    assert seed_jobs(jobs)[5][:2] == ("3g2_40", 3.2e9)
    assert "FAIL 3g2_40 pup2: no cycles" in capsys.readouterr().out


def test_failed_seed_counts_in_no_spread_and_fails(monkeypatch, tmp_path, capsys):
    seeded = dict(SEEDED)
    del seeded[("seed", 2)]
    fake_bench(monkeypatch, tmp_path, {**NOMINAL, **seeded})
    assert duty.main([]) == 1
    out = capsys.readouterr().out
    assert "error by seed 1:+0.100 2:none 3:+0.300 4:+0.400" in out
    assert "over 3 of 4 seeds" in out and "FAIL 3g2_60_seed2 lock: no cycles" in out


def test_presets_set_runs(monkeypatch, tmp_path):
    errors = {**NOMINAL, **SEEDED}
    for name in ("3g2_40", "3g2_60", "2g4_40", "2g4_60"):
        for preset, _ in duty.PRESETS:
            errors.setdefault((name, preset), 0.1)
    jobs = fake_bench(monkeypatch, tmp_path, errors)
    monkeypatch.setenv("DUTY_SET", "presets")
    assert duty.main([]) == 0
    nominal = {job[0]: [segment[0] for segment in job[3]] for job in jobs if job[4] is None}
    assert nominal == {"3g2_40": [None, "pup2", "pup1", "pdn1"], "3g2_60": [None, "pdn2", "pdn1", "pup1"],
                       "2g4_40": [None, "pdn1", "pdn2", "pup1", "pup2"], "2g4_60": [None, "pdn1", "pdn2", "pup1", "pup2"]}
    seeds = seed_jobs(jobs)
    assert sorted(seeds) == list(range(1, 49))
    assert all(seeds[seed][0] == "3g2_60" and seeds[seed][3][0][0] is None for seed in range(1, 17))
    assert all(seeds[seed][0] == "3g2_40" and seeds[seed][3][0][0] == "pup2" for seed in range(17, 33))
    assert all(seeds[seed][0] == "3g2_40" and seeds[seed][3][0][0] is None for seed in range(33, 49))


def test_seeds_without_the_3g2_runs_fail(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, {**NOMINAL, **SEEDED})
    with pytest.raises(duty.BenchError):
        duty.main(["--runs", "2g4_40"])
    with pytest.raises(duty.BenchError):
        duty.main(["--presets", "none"])
    assert duty.main(["--presets", "none", "--seeds", "0"]) == 0


def test_seeds_without_sigma_fail(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, {**NOMINAL, **SEEDED})
    monkeypatch.delenv("SIGNOFF_SIGVT")
    with pytest.raises(duty.BenchError):
        duty.main([])
