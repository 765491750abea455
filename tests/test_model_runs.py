import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "tools")]

import model_runs as runs  # noqa: E402
import plot_model  # noqa: E402
from model.params import ParamError, from_dict  # noqa: E402

PERIOD_NS = 1.0


def settle(phase, duty, hold_ns=10.0):
    times = np.arange(len(phase)) * PERIOD_NS
    return runs.settle_time(times, phase, duty, PERIOD_NS, hold_ns)


def raw_record(name="tt"):
    with open(ROOT / "tests" / "cases" / f"model_{name}.toml", "rb") as handle:
        return tomllib.load(handle)


# SETTLING

def test_phase_settled_duty_not():
    phase = [-20.0] * 3 + [-3.0] * 27
    duty = [5.0] * 8 + [0.2] * 22
    assert settle(phase, duty) == 8.0
    assert settle(duty, [0.0] * 30) == 0.0
    assert settle([0.0] * 30, duty) == 8.0


def test_duty_settled_phase_not():
    phase = [12.0] * 12 + [0.5] * 18
    duty = [-4.0] * 2 + [-0.3] * 28
    assert settle(phase, duty) == 12.0


def test_limits_by_factor_of_two_and_both_signs():
    base = [0.0] * 30
    for value in (7.0, -7.0):
        phase = list(base)
        phase[5] = value
        assert settle(phase, base) == 6.0
    for value in (5.9, -5.9):
        phase = list(base)
        phase[5] = value
        assert settle(phase, base) == 0.0
    for value in (2.0, -2.0):
        duty = list(base)
        duty[5] = value
        assert settle(base, duty) == 6.0
    for value in (1.4, -1.4):
        duty = list(base)
        duty[5] = value
        assert settle(base, duty) == 0.0


def test_late_excursion_moves_the_time():
    phase = [0.0] * 100
    duty = [0.0] * 100
    duty[60] = -1.8
    assert settle(phase, duty, hold_ns=30.0) == 61.0
    assert settle(phase, duty, hold_ns=39.0) == 61.0
    assert settle(phase, duty, hold_ns=40.0) is None


def test_never_settles():
    assert settle([10.0] * 50, [0.0] * 50) is None
    assert settle([0.0] * 50, [3.0] * 50) is None
    assert settle([0.0] * 49 + [7.0], [0.0] * 50, hold_ns=1.0) is None


def test_hold_periods():
    assert runs.hold_periods(0.3125) == 320
    assert runs.hold_periods(1e3 / 2400) == 240
    assert runs.hold_periods(1e3 / 2800) == 280


@pytest.mark.parametrize("phase, duty", [([0.0, math.nan], [0.0, 0.0]), ([0.0, 0.0], [0.0]), ([], []),
                                         ([0.0, math.inf], [0.0, 0.0])])
def test_garbled_errors_fail(phase, duty):
    with pytest.raises(runs.ModelRunError):
        runs.settle_time(np.arange(len(phase)), phase, duty, PERIOD_NS, 1.0)


# WORST OVER CASES

def times(cold=100.0, on=20.0, off=200.0, preset=None):
    return {"cold": cold, "preset": preset, "relock_on": on, "relock_off": off}


def test_worst_in_both_orders():
    first = {"2.4g_40": times(140.0, 15.0, 90.0), "3.2g_60_p45": times(80.0, 12.0, 280.0, 17.0),
             "3.2g_40_p55": times(80.0, 44.0, 150.0, 27.0)}
    for order in (list(first), list(reversed(first))):
        result, unsettled = runs.figures({name: first[name] for name in order})
        assert unsettled == []
        assert result["cold_lock_ns"] == 140.0 and result["cold_lock_ns_case"] == "2.4g_40"
        assert result["relock_ns"] == 44.0 and result["relock_ns_case"] == "3.2g_40_p55"
        assert result["relock_slow_ns"] == 280.0 and result["relock_slow_ns_case"] == "3.2g_60_p45"


def test_cold_lock_only_from_the_cases_at_fifty():
    result, _ = runs.figures({"3.2g_40": times(60.0), "3.2g_40_p55": times(500.0, preset=27.0)})
    assert result["cold_lock_ns"] == 60.0


def test_unsettled_case_leaves_the_figure_out():
    for order in (("2.4g_40", "3.2g_60"), ("3.2g_60", "2.4g_40")):
        cases = {"2.4g_40": times(off=None), "3.2g_60": times(off=300.0)}
        result, unsettled = runs.figures({name: cases[name] for name in order})
        assert result["relock_slow_ns"] is None
        assert unsettled == ["2.4g_40 relock_off"]
        assert result["relock_ns"] == 20.0
    lines = runs.report(dict(result, cases=cases, lost={}, unsettled=unsettled, cpu_s=1.0))
    assert "relock_slow_ns: no figure, a case did not settle or could not run" in lines
    assert not any(line.startswith("relock_slow_ns =") for line in lines)
    assert "relock_ns = 20.00" in lines


# TRACES AND RECORDS

def write(folder, name="3.2g_60", **meta):
    segments = {"cold": ([0.0] * 5 + [9.0] * 3 + [0.0] * 120, [0.0] * 128),
                            "relock_on": ([0.0] * 128, [-50.0, -20.0] + [-1.0] * 126),
                            "relock_off": ([0.0] * 128, [-50.0] * 40 + [1.2] * 88)}
    rows = [(segment, index * PERIOD_NS, phase, duty)
            for segment, (phases, duties) in segments.items()
            for index, (phase, duty) in enumerate(zip(phases, duties))]
    description = {"case": name, "period_ns": PERIOD_NS, "hold_ns": 80.0, "segments": list(segments),
                   "complete": True, "unknown_outputs": 0}
    description.update(meta)
    runs.write_case(folder, name, description, rows)


def test_case_times_from_the_trace(tmp_path):
    write(tmp_path)
    assert runs.case_times(tmp_path, "3.2g_60") == {"cold": 8.0, "preset": None, "relock_on": 2.0,
                                                    "relock_off": 40.0}


def test_trace_hold_too_short(tmp_path):
    write(tmp_path, hold_ns=100.0)
    assert runs.case_times(tmp_path, "3.2g_60")["relock_off"] is None


@pytest.mark.parametrize("damage", ["no trace", "no description", "header", "number", "nan", "segment",
                                    "empty segment", "garbled json"])
def test_damaged_case_fails(tmp_path, damage):
    write(tmp_path)
    trace = tmp_path / "3.2g_60.trace.csv"
    description = tmp_path / "3.2g_60.json"
    text = trace.read_text()
    if damage == "no trace":
        trace.unlink()
    elif damage == "no description":
        description.unlink()
    elif damage == "header":
        trace.write_text(text.replace("phase_error_ps", "phase"))
    elif damage == "number":
        trace.write_text(text.replace("cold,3.0000", "cold,three"))
    elif damage == "nan":
        trace.write_text(text.replace("cold,3.0000,0.0000", "cold,3.0000,nan"))
    elif damage == "segment":
        trace.write_text(text + "relock,1.0,0.0,0.0\n")
    elif damage == "empty segment":
        trace.write_text("\n".join(line for line in text.splitlines() if not line.startswith("relock_on")) + "\n")
    elif damage == "garbled json":
        description.write_text("{\"case\": ")
    with pytest.raises(runs.ModelRunError):
        runs.case_times(tmp_path, "3.2g_60")


@pytest.mark.parametrize("meta", [{"complete": False, "error": "crash"}, {"unknown_outputs": 3},
                                  {"case": "2.4g_40"}, {"segments": ["cold", "warm"]}])
def test_unfinished_or_unclear_case_fails(tmp_path, meta):
    write(tmp_path, **meta)
    with pytest.raises(runs.ModelRunError):
        runs.case_times(tmp_path, "3.2g_60")


def test_record_goes_through_json(tmp_path):
    path = runs.record_file(tmp_path, raw_record("ss"))
    assert from_dict(json.loads(path.read_text())) == from_dict(raw_record("ss"))


@pytest.mark.parametrize("change", ["missing", "extra", "nan"])
def test_bad_record_fails_before_a_simulation(tmp_path, change):
    record = raw_record()
    if change == "missing":
        del record["cap_f"]
    elif change == "extra":
        record["nokit"] = 1.0
    else:
        record["amp_gain"] = math.nan
    with pytest.raises(ParamError):
        runs.run(tmp_path, record)
    assert not (tmp_path / "sim").exists()


def test_every_case_is_a_frequency_and_duty_of_the_specification():
    assert len(runs.CASES) == 8
    fifty = [case for case in runs.CASES.values() if case.preset == 2]
    assert sorted((case.frequency_hz, case.input_duty) for case in fifty) == [
        (frequency, duty) for frequency in (2.4e9, 2.8e9, 3.2e9) for duty in (0.4, 0.6)]
    assert runs.CASES["3.2g_40_p55"].preset == 4 and runs.CASES["3.2g_60_p45"].preset == 0


# PLOT

def test_plot_from_run_folders(tmp_path):
    write(tmp_path)
    summary = {"corner": "tt", "cold_lock_ns": 8.0, "cold_lock_ns_case": "3.2g_60", "relock_ns": 2.0,
               "relock_ns_case": "3.2g_60", "relock_slow_ns": None, "relock_slow_ns_case": None}
    (tmp_path / "summary.json").write_text(json.dumps(summary))
    corner, curves = plot_model.read_run(tmp_path)
    assert corner == "tt" and sorted(curves) == ["cold", "relock_on"]
    plot_model.plot([(corner, curves)], tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 1000


def test_plot_without_summary_fails(tmp_path):
    write(tmp_path)
    with pytest.raises(runs.ModelRunError):
        plot_model.read_run(tmp_path)
