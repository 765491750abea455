import csv
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "tools")]

import agreement  # noqa: E402
import plot_agreement  # noqa: E402
from model import DutyLoop, load, lock_duty, lock_vd  # noqa: E402
from model.loop import pump_rates  # noqa: E402

PERIOD = 312.5e-12


def record(name="tt"):
    return load(ROOT / "tests" / "cases" / f"model_{name}.toml")


# INTEGRAL

def step(at, height=1.0):
    return np.array([0.0, at]), np.array([height, 0.0])


def test_identical_traces_give_zero():
    run = (np.arange(10.0), np.linspace(-10, 0, 10))
    assert agreement.error_pct(run, run, 0.0, 9.5) == 0.0


def test_model_at_zero_error_gives_100():
    run = (np.arange(10.0), np.linspace(-10, -1, 10))
    model = (np.array([0.0, 5.0]), np.zeros(2))
    assert agreement.error_pct(model, run, 0.0, 9.5) == pytest.approx(100.0)


def test_factor_and_sign():
    run = (np.arange(10.0), np.linspace(-10, -1, 10))
    assert agreement.error_pct((run[0], 2 * run[1]), run, 0.0, 9.5) == pytest.approx(100.0)
    assert agreement.error_pct((run[0], 0.5 * run[1]), run, 0.0, 9.5) == pytest.approx(50.0)
    assert agreement.error_pct((run[0], -run[1]), run, 0.0, 9.5) == pytest.approx(200.0)


@pytest.mark.parametrize("shift", [2.0, -2.0])
def test_time_shift_in_both_orders(shift):
    # the run's error is 1 until t = 10 and 0 to t = 20, so a shift of 2 leaves 2 of 10 unit-seconds
    run = step(10.0)
    model = step(10.0 + shift)
    assert agreement.error_pct(model, run, 0.0, 20.0) == pytest.approx(20.0)


def test_unequal_sampling():
    # the same steps sampled on two grids give nothing
    coarse = np.arange(0.0, 10.0)
    fine = np.arange(0.0, 10.0, 0.25)
    assert agreement.error_pct((fine, np.floor(fine)), (coarse, coarse), 0.0, 10.0) == pytest.approx(0.0)

    # a ramp held at every half unit against every unit: 0.5 over half of each unit, against sum(k)
    half = np.arange(0.0, 10.0, 0.5)
    figure = 100 * (10 * 0.25) / 45.0
    assert agreement.error_pct((half, half), (coarse, coarse), 0.0, 10.0) == pytest.approx(figure)
    assert agreement.error_pct((coarse, coarse), (half, half), 0.0, 10.0) == pytest.approx(100 * 2.5 / 47.5)


@pytest.mark.parametrize("model, run", [
    ((np.array([]), np.array([])), step(1.0)),
    ((np.array([0.0, 1.0]), np.array([0.0, np.nan])), step(1.0)),
    ((np.array([0.0, 1.0, 1.0]), np.zeros(3)), step(1.0)),
    ((np.array([0.0, 1.0]), np.zeros(3)), step(1.0)),
    ((np.array([0.5, 1.0]), np.zeros(2)), step(1.0)),
    (step(1.0), (np.array([0.0, 1.0]), np.zeros(2))),
    (step(1.0), (["a", "b"], [1, 2])),
])
def test_garbled_trace_fails(model, run):
    with pytest.raises(agreement.AgreementError):
        agreement.error_pct(model, run, 0.0, 2.0)


def test_empty_interval_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.error_pct(step(1.0), step(1.0), 2.0, 2.0)


# CODE TRACES

def test_first_reversal_travelling_up():
    # the bus holds 0 before the start code is forced onto it, and that jump comes before the release
    times = [0.0, 0.04, 13.7, 22.4, 31.2, 39.9, 48.7, 57.4, 66.2]
    codes = [0, 35, 36, 37, 38, 37, 38, 37, 38]
    assert agreement.first_reversal(times, codes, 2.0) == 39.9
    found = agreement.dither(times, codes, 2.0, 70.0)
    assert (found["low"], found["high"]) == (37, 38)
    assert found["update_ns"] == pytest.approx((66.2 - 39.9) / 3 * 1e9)


def test_first_reversal_travelling_down():
    times = [0.0, 0.04, 13.7, 22.4, 31.2, 39.9]
    codes = [0, 60, 59, 58, 59, 58]
    assert agreement.first_reversal(times, codes, 2.0) == 31.2
    # counted from before the forced start, the jump up would be the first move
    assert agreement.first_reversal(times, codes, -1.0) == 13.7


@pytest.mark.parametrize("codes", [[35, 35, 35, 35], [35, 36, 37, 38]])
def test_no_reversal_fails(codes):
    with pytest.raises(agreement.AgreementError):
        agreement.first_reversal([0.0, 10.0, 20.0, 30.0], codes, 1.0)


# DUTY STEP

def duty_run(offset=-0.1, rise=2.6e-9, tau=3e-9, excursion=4.5, dip=True):
    cycles = 0.42e-9 + PERIOD * np.arange(400)
    duty = 50 + offset + excursion * np.exp(-(cycles - rise) / tau)
    before = cycles < rise
    duty[before] = 50 + offset + excursion * (1 - 0.3 * (rise - cycles[before]) / rise)
    if dip:
        duty[:3] = [20.0, 41.5, 44.3]
    return cycles, duty


def test_duty_step_from_peak_to_band():
    cycles, duty = duty_run()
    begin, end, settled = agreement.duty_step(cycles, duty, 2)
    assert cycles[begin] == pytest.approx(cycles[cycles >= 2.6e-9][0])
    assert settled == pytest.approx(49.9, abs=1e-3)

    # the dip of the first cycles is larger than the step, so the band comes from it: 0.1 of 5.8
    band = 0.1 * (settled - 44.3)
    assert abs(duty[end] - settled) <= band < abs(duty[end - 1] - settled)


def test_duty_step_from_below():
    cycles, duty = duty_run(excursion=-4.0, dip=False)
    begin, end, _ = agreement.duty_step(cycles, duty, 2)
    assert duty[begin] == pytest.approx(np.min(duty[2:]))


def test_duty_still_moving_fails():
    cycles, duty = duty_run()
    with pytest.raises(agreement.AgreementError):
        agreement.duty_step(cycles, duty - 0.05e9 * cycles, 2)
    with pytest.raises(agreement.AgreementError):
        agreement.duty_step(cycles[:60], duty[:60], 2)
    with pytest.raises(agreement.AgreementError, match="no duty step"):
        agreement.duty_step(cycles, np.full(cycles.size, 50.0), 2)


# START STATE

def test_duty_start_rules_give_the_first_duty():
    corner = record("ss")
    ripple = pump_rates(corner, 2, 0.0)[0] * 0.555 * PERIOD / 2
    for rule in agreement.DUTY_RULES:
        vd, drive = agreement.duty_state(corner, rule, 0.555, 0.5, PERIOD, -0.011, -0.006)
        assert 0.5 + corner.centre_skew + corner.kc_per_v * drive == pytest.approx(0.555)
    vd, drive = agreement.duty_state(corner, "settled", 0.555, 0.5, PERIOD, -0.011)
    assert vd + ripple == pytest.approx(-drive / corner.amp_gain)
    vd, _ = agreement.duty_state(corner, "lock_distance", 0.555, 0.5, PERIOD, -0.011, -0.006)
    assert vd + ripple == pytest.approx(lock_vd(corner, 0.5, 2) - 0.006)
    vd, _ = agreement.duty_state(corner, "held_vd", 0.555, 0.5, PERIOD, -0.011)
    assert vd + ripple == pytest.approx(-0.011)
    with pytest.raises(agreement.AgreementError):
        agreement.duty_state(corner, "settled", 0.9, 0.5, PERIOD, 0.0)
    with pytest.raises(agreement.AgreementError):
        agreement.duty_state(corner, "lock_distance", 0.55, 0.5, PERIOD, 0.0, None)


def test_settled_start_holds_its_duty():
    # started settled at the lock point, the model's duty stays there: vd's mean, not its value
    # at the period's start, is what the amplifier settles on
    corner = record("tt")
    vd, drive = agreement.duty_state(corner, "settled", lock_duty(corner, 2), 0.5, PERIOD, 0.0)
    loop = DutyLoop(corner)
    loop.set_state(vd, drive, armed=False)
    duties = [loop.period(PERIOD, 0.5, 2, 0)[0] for _ in range(200)]
    assert np.ptp(duties) < 1e-4
    loop.set_state(vd + pump_rates(corner, 2, 0.0)[0] * lock_duty(corner, 2) * PERIOD / 2, drive, armed=False)
    duties = [loop.period(PERIOD, 0.5, 2, 0)[0] for _ in range(200)]
    assert np.ptp(duties) > 3e-3


# WHOLE COMPARISON

def table_error(corner, codes):
    return np.array([corner.section_delays()[code] for code in codes]) * 1e-12 - PERIOD / 4


def made_up_run(corner, length=100e-9):
    """A settling run by hand: the code climbs every update from 35 and dithers, the duty decays from 54.5%."""
    launch = 0.1885e-9 + PERIOD * np.arange(int(length / PERIOD))
    moves = 13.686e-9 + 8.75e-9 * np.arange(10)
    steps = [1, 1, 1, 1, 1, -1, 1, -1, 1, -1]
    code_times = np.concatenate([[0.0, 0.04e-9], moves])
    codes = np.concatenate([[0, 35], 35 + np.cumsum(steps)])
    held = codes[np.searchsorted(code_times, launch - 1.3e-9, side="right") - 1]
    cycles, duty = duty_run()
    cycles = cycles[cycles < length]
    duty = duty[:cycles.size]
    traces = {"launch": launch, "error": table_error(corner, np.maximum(held, 35)), "cycles": cycles, "duty": duty,
              "code_times": code_times, "codes": codes}
    start = {"code": 35, "frequency_hz": 1 / PERIOD, "input_duty": 0.5, "preset": 2, "release_s": 2.01e-9,
             "logic_edge_s": 1.143e-9, "vd_v": 0.00058, "start_cycle": 2, "stop_s": float(launch[-1])}
    return start, traces


def read_kind(path, kind):
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["kind"] == kind]
    return np.array([float(row["time_ns"]) for row in rows]) * 1e-9, np.array([float(row["value"]) for row in rows])


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus")
def test_model_against_its_own_trace(tmp_path):
    # The model's own trace, fed back as the run, must agree exactly: a slip of one input period
    # in the edges, the logic clock or the reset release would move the code loads and show.
    corner = record("tt")
    start, traces = made_up_run(corner)
    first = agreement.compare(tmp_path / "first", corner, start, traces, rules=("settled",))
    assert first["duty_model_error_pct"] > 0

    model_times, model_error = read_kind(tmp_path / "first" / "model_trace.csv", "slave_error_ps")
    move_times, model_codes = read_kind(tmp_path / "first" / "model_trace.csv", "code_m")
    cycle_times, model_duty = read_kind(tmp_path / "first" / "model_trace.csv", "duty_pct")
    own = {"launch": model_times, "error": model_error * 1e-12, "cycles": cycle_times, "duty": model_duty,
           "code_times": np.concatenate([[0.0], move_times]), "codes": np.concatenate([[0], model_codes])}
    again = agreement.compare(tmp_path / "again", corner, start, own, rules=("settled",))
    # one input period of slip at every load gives about 0.7% here
    assert again["phase_model_error_pct"] < 0.01
    assert again["dither_model_code_low"] == again["dither_run_code_low"]
    assert again["dither_model_update_ns"] == pytest.approx(8.75)
    assert again["duty_model_error_pct"] < 0.5
    assert again["agreement_cpu_s"] < 30


def test_missing_trace_fails_before_the_model_runs(tmp_path):
    corner = record("tt")
    start, traces = made_up_run(corner)
    del traces["codes"]
    with pytest.raises(agreement.AgreementError, match="codes"):
        agreement.compare(tmp_path, corner, start, traces)
    start, traces = made_up_run(corner)
    traces["error"][5] = np.nan
    with pytest.raises(agreement.AgreementError):
        agreement.compare(tmp_path, corner, start, traces)
    start, traces = made_up_run(corner)
    del start["logic_edge_s"]
    with pytest.raises(agreement.AgreementError):
        agreement.compare(tmp_path, corner, start, traces)
    assert not (tmp_path / "agreement_sim").exists()


@pytest.mark.parametrize("text", ["", "index,code_m\n1,35\n", "index,code_m,ld,phase_error_ps,duty,vd_v\n0,x,0,1,0.5,0\n"])
def test_garbled_model_trace_fails(tmp_path, text):
    path = tmp_path / "periods.csv"
    path.write_text(text)
    with pytest.raises(agreement.AgreementError):
        agreement.read_periods(path)
    with pytest.raises(agreement.AgreementError):
        agreement.read_periods(tmp_path / "none.csv")


# PLOT

def test_plot_reads_and_draws(tmp_path):
    for name in ("tt", "ss"):
        folder = tmp_path / name
        folder.mkdir()
        for trace in ("lock_trace.csv", "model_trace.csv"):
            (folder / trace).write_text("kind,time_ns,value\nslave_error_ps,1.0,-9.5\nslave_error_ps,2.0,-8.5\n"
                                        "duty_pct,1.0,55.0\nduty_pct,2.0,52.0\n")
        (folder / "agreement.json").write_text(
            '{"corner": "%s", "phase_model_error_pct": 3.0, "duty_model_error_pct": 4.0, "reversal_run_ns": 1.5, '
            '"phase_start_ns": 1.0, "duty_step_start_ns": 1.0, "duty_step_end_ns": 2.0}' % name)
    runs = [plot_agreement.read_folder(tmp_path / name) for name in ("tt", "ss")]
    plot_agreement.plot(runs, "test", tmp_path / "agreement.png")
    assert (tmp_path / "agreement.png").stat().st_size > 1000

    (tmp_path / "ss" / "agreement.json").write_text('{"corner": "ss"}')
    with pytest.raises(ValueError):
        plot_agreement.read_folder(tmp_path / "ss")
    (tmp_path / "tt" / "model_trace.csv").write_text("kind,time_ns,value\nslave_error_ps,1.0,x\n")
    with pytest.raises(ValueError):
        plot_agreement.read_folder(tmp_path / "tt")
