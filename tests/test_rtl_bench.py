import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import rtl  # noqa: E402
import rtl_judges as judges  # noqa: E402


# CODES

def test_two_adjacent_codes():
    assert judges.at_most_two_adjacent([35, 36, 35, 36])
    assert judges.at_most_two_adjacent([36, 36])
    assert not judges.at_most_two_adjacent([35, 36, 37])
    assert not judges.at_most_two_adjacent([35, 37, 35])
    assert not judges.at_most_two_adjacent([37, 35, 37])


def test_codes_missing_or_empty():
    with pytest.raises(judges.JudgeError):
        judges.at_most_two_adjacent([])
    with pytest.raises(judges.JudgeError):
        judges.at_most_two_adjacent([35, None, 36])


def test_code_moves_and_gaps():
    moves = judges.code_moves([0, 1, 2, 3, 4, 5], [0, 0, 8, 8, 7, 8])
    assert moves == [(2, 8), (4, -1), (5, 1)]
    assert judges.shortest_gap(moves) == 1
    assert judges.shortest_gap(moves[:1]) is None
    assert judges.last_same_way_pair([(0, 1), (7, 1), (14, -1)]) == 7
    assert judges.last_same_way_pair([(0, 1), (7, -1), (14, 1)]) is None
    with pytest.raises(judges.JudgeError):
        judges.code_moves([0, 1], [0])


# ERRORS

def test_worst_keeps_sign_in_both_orders():
    assert judges.worst([0.5, -2.0, 1.5]) == -2.0
    assert judges.worst([1.5, -2.0, 0.5]) == -2.0
    assert judges.worst([-1.0, 3.0]) == 3.0
    assert judges.worst([3.0, -1.0]) == 3.0


def test_worst_missing_value():
    with pytest.raises(judges.JudgeError):
        judges.worst([])
    with pytest.raises(judges.JudgeError):
        judges.worst([0.1, math.nan])


def test_settled_from():
    times = [0, 1, 2, 3, 4, 5]
    assert judges.settled_from(times, [0.1, 0.02, 0.01, 0.02, 0.0, 0.01], 0.015) == 4
    assert judges.settled_from(times, [0.0, 0.0, 0.0, 0.0, 0.0, 0.0], 0.015) == 0
    assert judges.settled_from(times, [0.0, 0.0, 0.0, 0.0, 0.0, -0.02], 0.015) is None
    # twice the limit must not pass
    assert judges.settled_from(times, [0.03] * 6, 0.015) is None
    with pytest.raises(judges.JudgeError):
        judges.settled_from(times, [0.0] * 5, 0.015)
    with pytest.raises(judges.JudgeError):
        judges.settled_from(times, [0.0] * 6, 0.0)


def test_first_rise():
    times = [10, 20, 30, 40, 50]
    assert judges.first_rise(times, [1, 0, 1, 0, 1]) == 30
    assert judges.first_rise(times, [1, 0, 1, 0, 1], after=30) == 50
    assert judges.first_rise(times, [1, 1, 1, 1, 1]) is None
    with pytest.raises(judges.JudgeError):
        judges.first_rise(times, [0, 0, None, 1, 1])
    with pytest.raises(judges.JudgeError):
        judges.first_rise(times, [0, 0, 2, 1, 1])


# FREQUENCY MONITOR

def test_scaled_count_known_answers():
    assert judges.scaled_count(2.4e9, 50e6) == pytest.approx(96)
    assert judges.scaled_count(3.2e9, 50e6) == pytest.approx(128)
    assert judges.scaled_count(2.4e9, 200e6) == pytest.approx(24)
    assert judges.scaled_count(3.2e9, 200e6) == pytest.approx(32)
    with pytest.raises(judges.JudgeError):
        judges.scaled_count(0.0, 50e6)


def test_frequency_limits_bracket_the_band():
    for reg_hz in (50e6, 100e6, 200e6):
        low, high = judges.frequency_limits(reg_hz)
        assert low < judges.scaled_count(2.4e9, reg_hz) - 1
        assert high > judges.scaled_count(3.2e9, reg_hz) + 1
        assert judges.scaled_count(2.0e9, reg_hz) < low
        assert judges.scaled_count(3.6e9, reg_hz) > high
    with pytest.raises(judges.JudgeError):
        judges.frequency_limits(10e6)


# DELAY TABLE

def test_largest_fine_step():
    table = {0: 40.0, 8: 50.0, 16: 70.0, 127: 180.0}
    assert judges.largest_fine_step(table) == pytest.approx(2.5)
    with pytest.raises(judges.JudgeError):
        judges.largest_fine_step({0: 40.0, 8: 50.0})
    with pytest.raises(judges.JudgeError):
        judges.largest_fine_step({0: 40.0, 8: 30.0, 127: 180.0})


def test_period_code():
    table = {0: 40.0, 8: 50.0, 127: 169.0}
    assert judges.period_code(table, 45.0) == pytest.approx(4.0)
    assert judges.period_code(table, 60.0) == pytest.approx(18.0)
    assert judges.period_code(table, 30.0) is None


# LOCK AT ANOTHER PERIOD

def test_wrong_period_lock_rise_counts_at_once():
    locks = [0, 0, 1, 1]
    errors = [300.0, 300.0, 300.0, 300.0]
    assert judges.wrong_period_locks(locks, errors, [312.5] * 4, allowed=10) == [2]
    # the same lock half a period off on the other side
    assert judges.wrong_period_locks(locks, [-200.0] * 4, [312.5] * 4, allowed=10) == [2]
    # a lock within half a period is fine
    assert judges.wrong_period_locks(locks, [100.0] * 4, [312.5] * 4, allowed=10) == []


def test_wrong_period_lock_held_after_a_jump():
    locks = [1] * 6
    errors = [0.0, 150.0, 150.0, 150.0, 150.0, 150.0]
    periods = [416.7, 277.8, 277.8, 277.8, 277.8, 277.8]
    assert judges.wrong_period_locks(locks, errors, periods, allowed=2) == [3, 4, 5]
    assert judges.wrong_period_locks(locks, errors, periods, allowed=10) == []


def test_wrong_period_lock_garbled():
    with pytest.raises(judges.JudgeError):
        judges.wrong_period_locks([1, None], [0.0, 0.0], [300.0, 300.0], allowed=2)
    with pytest.raises(judges.JudgeError):
        judges.wrong_period_locks([1, 1], [0.0], [300.0, 300.0], allowed=2)


# CASE RESULTS

def test_read_verdict(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps({"case": "x", "checks": [{"check": "a", "pass": False, "detail": "d"}],
                                "figures": {"lock_ns": 12.5}}))
    data = rtl.read_verdict(good)
    assert "FAIL" in rtl.case_line(data) and "lock_ns 12.5" in rtl.case_line(data)
    assert "=" not in rtl.case_line(data)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"case": "x", "checks": []}),
                                  json.dumps({"case": "x", "checks": [{"check": "a", "pass": "yes"}]})])
def test_read_verdict_garbled(tmp_path, text):
    path = tmp_path / "bad.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        rtl.read_verdict(path)


def test_read_verdict_missing(tmp_path):
    with pytest.raises(ValueError):
        rtl.read_verdict(tmp_path / "none.json")


# UPDATES

def test_updates_between_moves_every_update():
    moves = [61, 68, 75, 82, 89, 96, 103, 110, 117, 124, 131, 138]
    assert judges.updates_between(moves, 54, 138) == 12
    assert judges.updates_between(moves, 82, 138) == 8
    assert judges.updates_between(moves, 82, 137) == 7


def test_updates_between_holding_votes():
    # a move at 7, a vote without a move at 14, a move at 18, then votes at 25 and 29
    assert judges.updates_between([7, 18], 0, 18) == 3
    assert judges.updates_between([7, 18], 0, 29) == 5
    assert judges.updates_between([7], 0, 14) == 2
    assert judges.updates_between([], 0, 6) == 0


def test_updates_between_garbled():
    with pytest.raises(judges.JudgeError):
        judges.updates_between([3], 0, 10)
    with pytest.raises(judges.JudgeError):
        judges.updates_between([], 10, 0)


# LISTED MISSES

def test_listed_miss_excuses_only_its_own_check():
    checks = [{"check": "lock asserted", "pass": False, "detail": ""},
              {"check": "no unknown output from reset on", "pass": True, "detail": ""}]
    counted, missed = judges.split_failures(checks, {"lock asserted": "reason"})
    assert counted == [] and [check["check"] for check in missed] == ["lock asserted"]
    checks[1]["pass"] = False
    counted, missed = judges.split_failures(checks, {"lock asserted": "reason"})
    assert [check["check"] for check in counted] == ["no unknown output from reset on"]
    counted, missed = judges.split_failures(checks, {})
    assert len(counted) == 2 and missed == []


def test_listed_miss_garbled_check():
    with pytest.raises(judges.JudgeError):
        judges.split_failures([{"check": "lock asserted"}], {"lock asserted": "reason"})


def test_case_line_marks_listed_misses():
    data = {"case": "cold", "checks": [{"check": "lock asserted", "pass": False, "detail": "no lock"}],
            "figures": {}}
    assert "listed miss: lock asserted" in rtl.case_line(data, {"lock asserted": "duty outside"})
    assert rtl.case_line(data).startswith("case cold: FAIL")
    data["checks"][0]["pass"] = True
    assert "no longer fails" in rtl.case_line(data, {"lock asserted": "duty outside"})


def test_listed_misses_name_real_cases():
    import rtl_cases
    assert set(rtl.LISTED_MISSES) <= set(rtl_cases.CASES)
