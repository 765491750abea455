import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_duty as duty

SUPPLY = 0.7


# NETLIST AND HEADER

HEADER = """* ss
.include /somewhere/7nm_SS.pm
.temp 125
.param vdd=0.665
.param rfac=1.2
.param cfac=1.2
"""

LEVEL = """.subckt duty_loop in strobe stby fl_en pdn1 pdn2 pup1 pup2 win vdd vss
cvc vc vss {6.5p*cfac}
cvr vr vss {6.5p*cfac}
cpark park vss {1p*cfac}
.ends
"""


def test_spice_numbers():
    assert duty.spice_number("6.5p") == pytest.approx(6.5e-12)
    assert duty.spice_number("1meg") == pytest.approx(1e6)
    assert duty.spice_number("25k") == pytest.approx(25e3)
    assert duty.spice_number("2e-3") == pytest.approx(2e-3)
    assert duty.spice_number("22fF") == pytest.approx(22e-15)


@pytest.mark.parametrize("text", ["", "abc", "6.5.1p", "{cfac}"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(duty.BenchError):
        duty.spice_number(text)


def test_header_param():
    assert duty.header_param(HEADER, "cfac") == pytest.approx(1.2)
    with pytest.raises(duty.BenchError):
        duty.header_param(HEADER, "cwire")


def test_integrating_capacitor_scaled_by_cfac():
    assert duty.integrating_capacitor(LEVEL, {"cfac": 1.2}) == pytest.approx(7.8e-12)
    assert duty.integrating_capacitor(LEVEL, {"cfac": 0.8}) == pytest.approx(5.2e-12)


def test_integrating_capacitors_must_match():
    with pytest.raises(duty.BenchError, match="differ"):
        duty.integrating_capacitor(LEVEL.replace("cvr vr vss {6.5p*cfac}", "cvr vr vss {13p*cfac}"),
                                   {"cfac": 1.0})


def test_missing_capacitor_or_factor_fails():
    with pytest.raises(duty.BenchError, match="no capacitor cvc"):
        duty.integrating_capacitor(LEVEL.replace("cvc", "cxx"), {"cfac": 1.0})
    with pytest.raises(duty.BenchError, match="cfac"):
        duty.integrating_capacitor(LEVEL, {})
    with pytest.raises(duty.BenchError, match="twice"):
        duty.integrating_capacitor(LEVEL + "cvc vc vss 1p\n", {"cfac": 1.0})


# HOLDS

def test_hold_mean_of_a_settled_hold():
    time = np.linspace(0, 2e-9, 401)
    values = np.where(time < 1e-9, 1.0, 2.0)
    assert duty.hold_mean(time, values, 1e-9, 2e-9) == pytest.approx(2.0)


def test_hold_with_an_absolute_tolerance():
    time = np.linspace(0, 2e-9, 401)
    values = 0.37 + 1e-3 * time / 1e-9
    assert duty.hold_mean(time, values, 1e-9, 2e-9) == pytest.approx(0.3718, abs=1e-4)
    with pytest.raises(duty.BenchError, match="still moving"):
        duty.hold_mean(time, values, 1e-9, 2e-9, tolerance=1e-4)


def test_flag_at_end():
    time = np.linspace(0, 2e-9, 401)
    rising = np.where(time < 1.2e-9, 0.0, 0.7)
    assert duty.flag_at_end(time, rising, 0, 2e-9, 0.35) is True
    assert duty.flag_at_end(time, 0.7 - rising, 0, 2e-9, 0.35) is False
    late = np.where(time < 1.8e-9, 0.0, 0.7)
    with pytest.raises(duty.BenchError, match="switching"):
        duty.flag_at_end(time, late, 0, 2e-9, 0.35)


def test_hold_still_moving_fails():
    time = np.linspace(0, 2e-9, 401)
    values = 1.0 + 0.5 * time / 1e-9
    with pytest.raises(duty.BenchError, match="still moving"):
        duty.hold_mean(time, values, 1e-9, 2e-9)


def test_hold_outside_the_trace_fails():
    time = np.linspace(0, 2e-9, 401)
    with pytest.raises(Exception):
        duty.hold_mean(time, np.ones_like(time), 3e-9, 4e-9)


# PUMPS, PRESETS AND BRANCHES

def test_pump_current_is_the_mean():
    assert duty.pump_current([36.5e-6, 36.8e-6]) == pytest.approx(36.65e-6)


@pytest.mark.parametrize("currents", [[], [36.5e-6, -36.8e-6], [36e-6, 50e-6], [float("nan")]])
def test_bad_pump_currents_fail(currents):
    with pytest.raises(duty.BenchError):
        duty.pump_current(currents)


def test_preset_sink_known_answer_and_swapped_order():
    ip = 36.7e-6
    assert duty.preset_sink(ip, ip * (1 - 15 / 42), ip) == pytest.approx(15 / 42)
    with pytest.raises(duty.BenchError):
        duty.preset_sink(ip * (1 - 15 / 42), ip, ip)


def test_branch_multiple_known_answer_and_swapped_order():
    ip = 36.7e-6
    assert duty.branch_multiple(7 * ip, ip, ip) == pytest.approx(6.0)
    with pytest.raises(duty.BenchError):
        duty.branch_multiple(ip, 7 * ip, ip)


def test_multiples_must_rise_outwards():
    assert duty.multiples_by_region([[2, 2.2], [6], [10], [22]]) == pytest.approx([2.1, 6, 10, 22])
    with pytest.raises(duty.BenchError):
        duty.multiples_by_region([[6], [2], [10], [22]])
    with pytest.raises(duty.BenchError):
        duty.multiples_by_region([[2], [6], [10]])


def taps(offset=0.003, half=0.022, spacing=0.0176, vr=0.35):
    found = {}
    for index in range(1, 5):
        found[f"h{index}"] = vr + offset + half + (index - 1) * spacing
        found[f"l{index}"] = vr + offset - half - (index - 1) * spacing
    return found


def test_window_figures_known_answer():
    window, edges, centre = duty.window_figures(taps(), 0.35)
    assert window == pytest.approx(0.025)
    assert edges == pytest.approx([0.0426, 0.0602, 0.0778])
    assert centre == pytest.approx(0.003)


def test_window_figures_take_the_upper_taps_of_an_uneven_ladder():
    uneven = taps(offset=-0.0085, half=0.0385)
    window, edges, centre = duty.window_figures(uneven, 0.35)
    assert window == pytest.approx(0.030)
    assert edges == pytest.approx([0.0476, 0.0652, 0.0828])
    assert centre == pytest.approx(-0.0085)


def test_window_figures_swapped_or_missing_taps_fail():
    swapped = taps()
    swapped["h1"], swapped["l1"] = swapped["l1"], swapped["h1"]
    with pytest.raises(duty.BenchError):
        duty.window_figures(swapped, 0.35)
    missing = taps()
    del missing["l3"]
    with pytest.raises(duty.BenchError, match="l3"):
        duty.window_figures(missing, 0.35)


# WHOLE PUMP DECK FROM MADE-UP TRACES

def pump_traces(ip=36.7e-6, multiples=(2, 6, 10, 22), sinks=(15 / 42, 8 / 42), armed=True):
    holds = duty.pump_schedule()
    time = np.linspace(0, holds[-1][2] * 1e-9, 20001)
    # each hold owns its stop moment, as the deck's edges start there
    names = ["vc_a", "vr_a", "vc", "vr", "win", "armed"] + list(duty.LADDER_TAPS)
    traces = {name: np.zeros_like(time) for name in names}
    tap_values = taps(vr=SUPPLY / 2)
    for name in duty.LADDER_TAPS:
        traces[name][:] = tap_values[name]
    traces["vr"][:] = SUPPLY / 2
    for name, start, stop, settings in holds:
        inside = (time > start * 1e-9) & (time <= stop * 1e-9)
        current = ip
        if name.startswith("r") and settings["fl_en"]:
            current *= 1 + multiples[int(name[1]) - 1]
        preset = settings["preset"]
        p_current = ip - ip * {"pdn2": sinks[0], "pdn1": sinks[1], "pup1": sinks[1],
                               "pup2": sinks[0]}.get(preset, 0.0)
        if name.startswith("r"):
            p_current = current
        if settings["sink_p"]:
            traces["vc_a"][inside] = p_current
            traces["vr_a"][inside] = -current
        else:
            traces["vc_a"][inside] = -p_current
            traces["vr_a"][inside] = current
        traces["armed"][inside] = SUPPLY if name.startswith("r") and armed else 0.0
        traces["win"][inside] = SUPPLY if settings["target"] in ("zero", "h1_in", "l1_in") else 0.0
    return time, traces, holds


def test_pump_figures_known_answer():
    time, traces, holds = pump_traces()
    record, _ = duty.pump_figures(time, traces, holds, SUPPLY)
    assert record["pump_current_a"] == pytest.approx(36.7e-6)
    assert record["branch_multiples"] == pytest.approx([2, 6, 10, 22])
    assert record["preset_sinks"] == pytest.approx([15 / 42, 8 / 42, 0.0, 8 / 42, 15 / 42])
    assert record["window_v"] == pytest.approx(0.025)
    assert record["region_edges_v"] == pytest.approx([0.0426, 0.0602, 0.0778])


def test_pump_figures_with_the_latch_clear_fail():
    time, traces, holds = pump_traces(armed=False)
    with pytest.raises(duty.BenchError, match="latch"):
        duty.pump_figures(time, traces, holds, SUPPLY)


def test_pump_figures_with_the_pump_currents_swapped_fail():
    time, traces, holds = pump_traces()
    traces["vc_a"] = -traces["vc_a"]
    with pytest.raises(duty.BenchError):
        duty.pump_figures(time, traces, holds, SUPPLY)


def test_pump_figures_with_the_window_flag_off_its_taps_fail():
    time, traces, holds = pump_traces()
    span = next((start, stop) for name, start, stop, _ in holds if name == "l1_out")
    traces["win"][(time > span[0] * 1e-9) & (time <= span[1] * 1e-9)] = SUPPLY
    with pytest.raises(duty.BenchError, match="l1_out"):
        duty.pump_figures(time, traces, holds, SUPPLY)


def test_pump_schedule_is_contiguous():
    holds = duty.pump_schedule()
    assert holds[0][1] == 0.0
    for before, after in zip(holds, holds[1:]):
        assert after[1] == pytest.approx(before[2])
        assert after[2] > after[1]


def test_pwl_times_rise():
    text = duty.pwl([(0.0, 0.0), (1.0, 0.7), (2.0, 0.7), (3.0, 0.0)])
    words = text[4:-1].split()
    times = [duty.spice_number(word) for word in words[0::2]]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert words[1::2] == ["0.00000", "0.00000", "0.70000", "0.70000", "0.00000"]


# AMPLIFIER

def frequencies():
    return np.logspace(6, math.log10(duty.AC_STOP_HZ), 87)


def test_fit_recovers_two_poles():
    frequency = frequencies()
    response = duty.two_pole_response(frequency, 7.0, 140e6, 800e6)
    fit = duty.fit_amplifier(frequency, response)
    assert fit["gain"] == pytest.approx(7.0, rel=1e-3)
    assert fit["pole1_hz"] == pytest.approx(140e6, rel=1e-3)
    assert fit["pole2_hz"] == pytest.approx(800e6, rel=1e-3)
    assert fit["pole2_lumped_hz"] == pytest.approx(800e6, rel=1e-2)


def test_fit_lumps_a_right_half_plane_zero():
    frequency = frequencies()
    response = duty.two_pole_response(frequency, 4.76, 100.5e6, 843e6, 1 / 1.43e9)
    fit = duty.fit_amplifier(frequency, response)
    assert fit["zero_hz"] == pytest.approx(1.43e9, rel=1e-2)
    assert fit["pole2_lumped_hz"] == pytest.approx(1 / (1 / 843e6 + 1 / 1.43e9), rel=1e-2)
    assert fit["pole2_lumped_hz"] == pytest.approx(530e6, rel=1e-2)


def test_fit_sees_a_factor_of_two_in_gain():
    frequency = frequencies()
    fit = duty.fit_amplifier(frequency, duty.two_pole_response(frequency, 14.0, 140e6, 800e6))
    assert fit["gain"] == pytest.approx(14.0, rel=1e-3)


def test_inverted_amplifier_fails():
    frequency = frequencies()
    with pytest.raises(duty.BenchError, match="follow"):
        duty.fit_amplifier(frequency, -duty.two_pole_response(frequency, 7.0, 140e6, 800e6))


def test_garbled_ac_response_fails():
    frequency = frequencies()
    response = duty.two_pole_response(frequency, 7.0, 140e6, 800e6)
    with pytest.raises(duty.BenchError):
        duty.fit_amplifier(frequency[:5], response[:5])
    broken = response.copy()
    broken[10] = np.nan
    with pytest.raises(duty.BenchError):
        duty.fit_amplifier(frequency, broken)
    with pytest.raises(duty.BenchError):
        duty.fit_amplifier(frequency[::-1], response)
    with pytest.raises(duty.BenchError):
        duty.fit_amplifier(frequency, np.full(frequency.shape, 7.0 + 0j))


def test_lumped_pole():
    assert duty.lumped_pole(843e6, 1 / 1.43e9) == pytest.approx(530.4e6, rel=1e-3)
    assert duty.lumped_pole(800e6, 0.0) == pytest.approx(800e6)
    with pytest.raises(duty.BenchError):
        duty.lumped_pole(800e6, -1 / 400e6)


def test_output_range_at_half_gain():
    vd = np.linspace(-0.15, 0.15, 301)
    vctl = 0.32 + 0.25 * np.tanh(7.0 * vd / 0.25)
    low, high = duty.output_range(vd, vctl)
    assert low == pytest.approx(0.32 - 0.25 * math.sqrt(0.5), abs=1e-3)
    assert high == pytest.approx(0.32 + 0.25 * math.sqrt(0.5), abs=1e-3)


def test_output_range_inverted_or_short_sweep_fails():
    vd = np.linspace(-0.15, 0.15, 301)
    vctl = 0.32 + 0.25 * np.tanh(7.0 * vd / 0.25)
    with pytest.raises(duty.BenchError, match="rise"):
        duty.output_range(vd, 0.64 - vctl)
    with pytest.raises(duty.BenchError, match="within the sweep"):
        duty.output_range(vd[140:160], vctl[140:160])
    with pytest.raises(duty.BenchError):
        duty.output_range(vd[:3], vctl[:3])


# CONTROL STAGE

def stage_duties(levels, balance=0.318, kc=1.2, centre=0.52):
    return [min(max(centre - kc * (level - balance), 0.15), 0.85) for level in levels]


def test_stage_figures_known_answer():
    levels = duty.stage_levels(0.318, 0.1, 0.6)
    figures = duty.stage_figures(levels, stage_duties(levels), 0.318)
    assert figures["kc_per_v"] == pytest.approx(1.2)
    assert figures["centre_skew"] == pytest.approx(0.02)
    assert figures["range_high"] == pytest.approx(0.52 - 1.2 * (0.1 - 0.318) - 0.52)
    assert figures["range_low"] == pytest.approx(0.52 - 1.2 * (0.6 - 0.318) - 0.52)


def test_stage_curve_follows_the_steps_from_the_narrow_end():
    levels = duty.stage_levels(0.318, 0.1, 0.6)
    duties = stage_duties(levels)
    duties[2] += 0.01  # one step off the line, balance - 0.05 V
    figures = duty.stage_figures(levels, duties, 0.318)
    curve = figures["stage_curve"]
    assert len(curve) == len(levels) - 1
    assert curve[0][1] == pytest.approx(figures["range_low"]) and curve[-1][1] == pytest.approx(figures["range_high"])
    assert curve[0][0] == pytest.approx(0.318 - 0.6) and curve[-1][0] == pytest.approx(0.318 - 0.1)
    assert dict(curve)[0.0] == 0.0
    step = min(curve, key=lambda point: abs(point[0] - 0.05))
    assert step == (pytest.approx(0.05), pytest.approx(1.2 * 0.05 + 0.01))
    assert all(b[0] > a[0] and b[1] > a[1] for a, b in zip(curve, curve[1:]))


def test_stage_figures_sign_and_factor():
    levels = duty.stage_levels(0.318, 0.1, 0.6)
    figures = duty.stage_figures(levels, stage_duties(levels, kc=2.4), 0.318)
    assert figures["kc_per_v"] == pytest.approx(2.4)
    with pytest.raises(duty.BenchError, match="narrow"):
        duty.stage_figures(levels, stage_duties(levels, kc=-1.2), 0.318)


def test_stage_figures_unsettled_or_lost_pulses_fail():
    levels = duty.stage_levels(0.318, 0.1, 0.6)
    duties = stage_duties(levels)
    duties[-1] += 0.02
    with pytest.raises(duty.BenchError, match="below"):
        duty.stage_figures(levels, duties, 0.318)
    duties = stage_duties(levels)
    duties[0] = 0.0
    with pytest.raises(duty.BenchError, match="pulse"):
        duty.stage_figures(levels, duties, 0.318)
    with pytest.raises(duty.BenchError):
        duty.stage_figures(levels[:-1], stage_duties(levels)[:-1], 0.318)


def test_stage_levels_need_room_beyond_the_kc_span():
    levels = duty.stage_levels(0.318, 0.1, 0.6)
    assert levels[0] == 0.1 and levels[-2] == 0.6 and levels[-1] == 0.318
    assert all(b > a for a, b in zip(levels[:-1], levels[1:-1]))
    with pytest.raises(duty.BenchError):
        duty.stage_levels(0.318, 0.25, 0.6)


def test_pulses_per_cycle():
    period = 312.5e-12
    rises = np.arange(20) * period + 100e-12
    duty.pulses_per_cycle(rises, [(2 * period, 4 * period)], period)
    with pytest.raises(duty.BenchError):
        duty.pulses_per_cycle(np.delete(rises, 3), [(2 * period, 4 * period)], period)


# RUNS

def test_pump_deck_reruns_a_collapsed_step_only(monkeypatch, tmp_path):
    steps = []

    def collapsing(folder, label, title, body):
        steps.append(body.split(".tran")[1].split()[3])
        if len(steps) == 1:
            raise duty.RunFailed("ngspice: timestep too small", 5.0, "Timestep too small; time = 1e-9")
        raise duty.RunFailed("ngspice: could not find", 2.0, "could not find")

    monkeypatch.setattr(duty, "run_deck", collapsing)
    with pytest.raises(duty.RunFailed, match="7.0 CPU s"):
        duty.run_pump(tmp_path, SUPPLY)
    assert steps == list(duty.LARGEST_STEPS)


def test_pump_deck_other_failures_are_not_rerun(monkeypatch, tmp_path):
    calls = []

    def failing(folder, label, title, body):
        calls.append(label)
        raise duty.RunFailed("ngspice: could not find", 3.0, "could not find")

    monkeypatch.setattr(duty, "run_deck", failing)
    with pytest.raises(duty.RunFailed):
        duty.run_pump(tmp_path, SUPPLY)
    assert calls == ["pump"]
