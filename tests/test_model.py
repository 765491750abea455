import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import DutyLoop, ParamError, Plant, from_dict, load, lock_duty, lock_vd, sampled_level
from model.params import PRESET_DUTIES
from model.settle import settle_from_standby, settled_index, worst

CASES = ROOT / "tests" / "cases"


def record(name="tt"):
    return load(CASES / f"model_{name}.toml")


def raw(name="tt"):
    with open(CASES / f"model_{name}.toml", "rb") as handle:
        return tomllib.load(handle)


def linear_line(corner, offset_ps=0.0, latency=3):
    table = {code: 40.0 + 1.25 * code for code in (0, 127)}
    return dataclasses.replace(corner, section_delay_ps=table, detector_offset_ps=offset_ps,
                               detector_latency_cycles=latency)


# DUTY LOOP, LINEAR

def step_closed_form(corner, step, times):
    """Duty error after an input-duty step: E = step (1 + s/w1)(1 + s/w2) / (s (1 + s/w1)(1 + s/w2) + K)."""
    w1 = 2 * math.pi * corner.amp_pole1_hz
    w2 = 2 * math.pi * corner.amp_pole2_hz
    k = 4 * corner.pump_current_a * corner.amp_gain * corner.kc_per_v / corner.cap_f
    numerator = np.polymul([1 / w1, 1], [1 / w2, 1])
    denominator = np.polyadd(np.polymul([1, 0], numerator), [k])
    poles = np.roots(denominator)
    slope = np.polyder(denominator)
    residues = np.polyval(numerator, poles) / np.polyval(slope, poles)
    return step * np.real(np.exp(np.outer(times, poles)) @ residues)


def step_response(corner, step, frequency=3.2e9, periods=320):
    loop = DutyLoop(corner)
    loop.set_state(lock_vd(corner, 0.5, 2), armed=False)

    # the amplifier averages the pump ripple, so let it settle on the ripple's mean first
    for _ in range(2000):
        loop.period(1 / frequency, 0.5, 2, 0)
    assert loop.duty(0.5) == pytest.approx(0.5, abs=1e-9)
    errors = [loop.period(1 / frequency, 0.5 + step, 2, 0)[0] - 0.5 for _ in range(periods)]
    return np.array(errors), np.arange(periods) / frequency


def test_duty_step_matches_closed_form():
    corner = dataclasses.replace(record("tt"), amp_pole1_hz=60e6, amp_pole2_hz=150e6)
    step = 0.01
    errors, times = step_response(corner, step)
    expected = step_closed_form(corner, step, times)
    assert errors[0] == pytest.approx(step, rel=1e-9)
    assert np.min(expected) < -0.05 * step  # the case rings, so the poles show
    assert np.max(np.abs(errors - expected)) < 0.03 * step

    for moved in (dataclasses.replace(corner, amp_pole2_hz=75e6),
                  dataclasses.replace(corner, amp_pole2_hz=1e12)):
        moved_errors, _ = step_response(moved, step)
        assert np.max(np.abs(moved_errors - expected)) > 0.08 * step


def exact_phase(matrix, state, rate, duration):
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = matrix
    augmented[0, 3] = rate
    return (expm(augmented * duration) @ np.append(state, 1.0))[:3]


def test_propagation_is_exact():
    corner = record("ss")
    state = np.array([0.013, -0.05, 0.02])
    rate, duration = 7.2e6, 180e-12
    for loop in (DutyLoop(corner),
                 DutyLoop(dataclasses.replace(corner, amp_pole2_hz=corner.amp_pole1_hz))):
        reference = exact_phase(loop.matrix, state, rate, duration)
        assert np.allclose(loop.propagate(state, rate, duration), reference, rtol=1e-9, atol=1e-12)


def test_loop_is_negative_feedback():
    corner = record("tt")
    loop = DutyLoop(corner)
    loop.set_state(0.010, armed=False)
    assert loop.duty(0.5) < 0.5 + corner.centre_skew
    loop.set_state(-0.010, armed=False)
    assert loop.duty(0.5) > 0.5 + corner.centre_skew

    loop.set_state(lock_vd(corner, 0.5, 2) + 0.005, armed=False)
    errors = [loop.period(1 / 3.2e9, 0.5, 2, 0)[0] - 0.5 for _ in range(640)]
    assert abs(errors[0]) > 0.02
    assert abs(errors[-1]) < 1e-4


# DELAY LOOP

def run_delay_loop(plant, start_code, sign, input_periods, drop=3):
    """Vote on four fresh samples, drop three after a move, one step; logic clock every 4 periods."""
    code, ld, ld_next, dropping, votes = start_code, 1, [0], drop, []
    codes, errors, dec_before = [], [], 0
    for n in range(input_periods):
        sample = plant.cycle(code, code, ld, 1, 2, 0)
        codes.append(plant.code_m)
        errors.append(sample.master_error_ps)

        # logic edge: ld rises one cycle after a move and falls one cycle later
        if n % 4 == 3:
            ld = ld_next.pop(0) if ld_next else 0
            if dropping:
                dropping -= 1
            else:
                votes.append(dec_before)
                if len(votes) == 4:
                    short = sum(votes)
                    votes = []
                    move = sign * (1 if short >= 3 else -1 if short <= 1 else 0)
                    if move:
                        code = min(max(code + move, 0), 127)
                        ld_next, dropping = [1, 0], drop
        dec_before = sample.dec
    return np.array(codes), np.array(errors)


def dither(codes, errors):
    tail = slice(len(codes) // 2, None)
    changes = np.flatnonzero(np.diff(codes[tail])) + 1
    return sorted(set(codes[tail].tolist())), np.diff(changes).tolist(), (errors[tail].min(), errors[tail].max())


def test_bang_bang_dither():
    corner = linear_line(record("tt"))
    period_ps = 4 * (40.0 + 1.25 * 50.5)  # balance halfway between codes 50 and 51
    plant = Plant(corner, 1e12 / period_ps, 0.5)
    codes, errors = run_delay_loop(plant, 44, +1, 1200)
    visited, intervals, swing = dither(codes, errors)
    assert visited == [50, 51]
    assert set(intervals) == {28}  # a move every 7 logic cycles, so a dither period of 56
    assert swing == pytest.approx((-2.5, 2.5))

    plant = Plant(corner, 1e12 / period_ps, 0.5)
    codes, errors = run_delay_loop(plant, 44, -1, 1200)
    visited, intervals, swing = dither(codes, errors)
    assert visited != [50, 51]


# DETECTOR

def test_sampled_level():
    period = 312.5
    assert sampled_level(period - 2.0, 0.0, period, 0.4) == 1
    assert sampled_level(period + 2.0, 0.0, period, 0.4) == 0
    assert sampled_level(0.5 * period, 0.0, period, 0.4) == 0
    assert sampled_level(0.7 * period, 0.0, period, 0.4) == 1
    assert sampled_level(period - 2.0, 3.0, period, 0.4) == 0
    assert sampled_level(period + 2.0, -3.0, period, 0.4) == 1


@pytest.mark.parametrize("latency", [3, 5])
def test_detector_pipeline(latency):
    corner = linear_line(record("tt"), latency=latency)
    period_ps = 4 * (40.0 + 1.25 * 50.5)
    plant = Plant(corner, 1e12 / period_ps, 0.5)
    decs = [plant.cycle(50, 50, 1, 1, 2, 0).dec for _ in range(10)]
    assert decs[-1] == 1
    decs = [plant.cycle(51, 51, int(n == 0), 1, 2, 0).dec for n in range(10)]

    # ld seen at call 0 loads in the period ending there, whose start is L periods before call L - 1
    assert decs == [1] * (latency - 1) + [0] * (11 - latency)


def test_preload_starts_at_code_with_pipeline_full():
    corner = linear_line(record("tt"))
    period_ps = 4 * (40.0 + 1.25 * 50.5)
    for code, level in ((50, 1), (51, 0)):
        plant = Plant(corner, 1e12 / period_ps, 0.5)
        plant.preload(code, code - 2, -0.004, armed=False)
        samples = [plant.cycle(0, 0, 0, 1, 2, 0) for _ in range(4)]
        assert [s.dec for s in samples] == [level] * 4
        assert samples[0].phase_error_ps == pytest.approx(40.0 + 1.25 * (code - 2) - period_ps / 4)
        assert samples[0].vd_v == pytest.approx(-0.004)
        assert not any(s.branches_on for s in samples)

    # amplifier settled on vd unless its output is given
    plant = Plant(corner, 3.2e9, 0.5)
    plant.preload(40, 40, -0.004)
    assert plant.duty_loop.duty(0.5) == pytest.approx(0.5 + corner.centre_skew + corner.kc_per_v * corner.amp_gain * 0.004)
    plant.preload(40, 40, -0.004, drive_v=0.01)
    assert plant.duty_loop.duty(0.5) == pytest.approx(0.5 + corner.centre_skew + corner.kc_per_v * 0.01)
    with pytest.raises(ValueError):
        plant.preload(128, 40, 0.0)


# STANDBY

def test_standby():
    corner = record("tt")
    plant = Plant(corner, 3.2e9, 0.4)
    for _ in range(200):
        plant.cycle(40, 40, 1, 1, 2, 0)
    before = plant.cycle(40, 40, 0, 1, 2, 0)
    held = [plant.cycle(60, 60, 1, 1, 2, 1) for _ in range(20)]
    assert all(s.duty == 0.0 and s.win == 0 and not s.branches_on for s in held)
    assert all(s.dec == before.dec and s.master_error_ps == before.master_error_ps for s in held)
    assert held[-1].vd_v == corner.vdd_v

    for fl_en, on in ((1, True), (0, False)):
        plant.cycle(40, 40, 0, fl_en, 2, 1)
        after = [plant.cycle(40, 40, 0, fl_en, 2, 0) for _ in range(1200)]
        assert after[0].vd_v == pytest.approx(corner.vdd_v)
        assert after[0].branches_on is on
        assert any(s.branches_on for s in after) is on
        assert after[-1].win == 1 and not after[-1].branches_on


def test_fast_lock_shortens_standby_exit():
    corner = record("tt")
    on = settle_from_standby(corner, 3.2e9, 0.6, 2, 1).settle_ns
    off = settle_from_standby(corner, 3.2e9, 0.6, 2, 0).settle_ns
    assert on is not None and off is not None
    assert 3 * on < off


# PRESETS

@pytest.mark.parametrize("input_duty", [0.4, 0.6])
def test_presets_lock_on_target(input_duty):
    corner = record("tt")
    for preset, target in enumerate(PRESET_DUTIES):
        plant = Plant(corner, 3.2e9, input_duty)
        plant.cycle(0, 0, 0, 1, preset, 1)
        duties = [plant.cycle(0, 0, 0, 1, preset, 0).duty for _ in range(1280)]
        locked = np.mean(duties[-16:])
        assert abs(locked - target) < 0.001
        assert locked == pytest.approx(lock_duty(corner, preset), abs=1e-6)


# SETTLING FIGURES

def test_settled_index():
    errors = [0.05, 0.02, 0.01, 0.02, 0.0, 0.001, 0.0, 0.0]
    assert settled_index(errors, 0.015, 4) == 4
    assert settled_index(errors, 0.015, 5) is None
    assert settled_index([0.0] * 6, 0.015, 4) == 0


def test_worst_in_both_orders():
    assert worst([12.0, 31.0]) == 31.0
    assert worst([31.0, 12.0]) == 31.0
    assert worst([12.0, None]) is None


# RECORDS

def test_records_load():
    for name in ("tt", "ss", "ff"):
        corner = record(name)
        assert corner.name == name
        assert corner.section_delays()[0] < corner.section_delays()[127]


@pytest.mark.parametrize("change, field", [
    (lambda d: d.pop("amp_pole2_hz"), "amp_pole2_hz"),
    (lambda d: d.update(amp_pole3_hz=1e9), "amp_pole3_hz"),
    (lambda d: d.update(cap_f=float("nan")), "cap_f"),
    (lambda d: d["section_delay_ps"].pop("127"), "section_delay_ps"),
    (lambda d: d.update(detector_latency_cycles=3.0), "detector_latency_cycles"),
    (lambda d: d.update(window_v=-0.02), "window_v"),
    (lambda d: d.update(branch_multiples=[2, 6, 10]), "branch_multiples"),
])
def test_bad_record_names_field(change, field):
    data = raw("tt")
    change(data)
    with pytest.raises(ParamError, match=field):
        from_dict(data)


def test_garbled_toml(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text((CASES / "model_tt.toml").read_text()[:400] + "\n= 3 [[\n")
    with pytest.raises(ParamError):
        load(path)
    with pytest.raises(ParamError):
        load(tmp_path / "missing.toml")


# STAGE CURVE

def curved(name="tt", points=None):
    data = raw(name)
    low, high, kc = data["range_low"], data["range_high"], data["kc_per_v"]
    data["stage_curve"] = points or [[low / kc, low], [-0.05, -0.05 * kc * 0.8], [0.0, 0.0],
                                     [0.05, 0.05 * kc * 1.2], [high / kc, high]]
    return data


def test_stage_curve_sets_the_duty_between_its_points():
    from model.loop import stage_drive, stage_shift
    corner = from_dict(curved())
    kc = corner.kc_per_v
    assert stage_shift(corner, 0.025) == pytest.approx(0.025 * kc * 1.2)
    assert stage_shift(corner, -0.025) == pytest.approx(-0.025 * kc * 0.8)
    assert stage_shift(corner, 5.0) == pytest.approx(corner.range_high)
    assert stage_shift(corner, -5.0) == pytest.approx(corner.range_low)
    assert stage_drive(corner, stage_shift(corner, 0.03)) == pytest.approx(0.03)
    linear = record()
    assert stage_shift(linear, 0.025) == pytest.approx(0.025 * kc)
    assert stage_shift(linear, 5.0) == pytest.approx(linear.range_high)


def test_stage_curve_moves_the_lock_point():
    corner = from_dict(curved())
    linear = record()
    # 46% input asks for a slightly wider strobe, where the curve is 1.2 times steeper than Kc
    assert lock_vd(corner, 0.46, 2) == pytest.approx(lock_vd(linear, 0.46, 2) / 1.2, rel=1e-6)
    loop = DutyLoop(corner)
    loop.set_state(lock_vd(corner, 0.46, 2))
    assert loop.duty(0.46) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("points, message", [
    ([[0.1, 0.1]], "two points"),
    ([[-0.3, -0.29], [0.2, 0.1], [0.1, 0.209]], "rise"),
    ([[-0.3, -0.29], [0.0, 0.1], [0.2, 0.05]], "rise"),
    ([[-0.3, -0.28], [0.2, 0.209]], "range_low"),
    ([[-0.3, "x"], [0.2, 0.209]], "shift"),
])
def test_stage_curve_garbled_fails(points, message):
    with pytest.raises(ParamError, match=message):
        from_dict(curved(points=points))
