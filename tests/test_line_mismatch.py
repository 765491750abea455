import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import line_mismatch  # noqa: E402

TARGET = 416.667


def linear_master(code, insertion=120.0, step=4.0):
    return insertion + step * code


def fake_run(calls, insertion=120.0, step=4.0):
    def run(codes):
        calls.append(list(codes))
        return {code: linear_master(code, insertion, step) for code in codes}
    return run


# SEARCH

def test_bracket_found_from_below():
    calls = []
    codes, master = line_mismatch.lock_codes(fake_run(calls), 70, most=3)
    # 120 + 4 * code crosses 416.667 at code 74.17
    assert codes == (74, 75)
    assert master[74] <= TARGET < master[75]
    assert master[74] == pytest.approx(416.0)


def test_bracket_found_from_above():
    calls = []
    codes, _ = line_mismatch.lock_codes(fake_run(calls), 78)
    assert codes == (74, 75)


def test_bracket_at_the_start_takes_one_run():
    calls = []
    codes, _ = line_mismatch.lock_codes(fake_run(calls), 74)
    assert codes == (74, 75)
    assert calls == [[73, 74, 75]]


def test_slow_master_moves_the_lock_code_down():
    codes, _ = line_mismatch.lock_codes(fake_run([], insertion=128.0), 74)
    assert codes == (72, 73)


def test_master_that_never_reaches_a_period_fails():
    with pytest.raises(line_mismatch.SearchError):
        line_mismatch.lock_codes(fake_run([], insertion=0.0, step=1.0), 100)


def test_search_gives_up_after_its_windows():
    with pytest.raises(line_mismatch.SearchError):
        line_mismatch.lock_codes(fake_run([], insertion=0.0, step=1.0), 20, most=2)


def test_falling_master_fails():
    with pytest.raises(line_mismatch.SearchError):
        line_mismatch.next_code({70: 420.0, 71: 410.0}, TARGET)


def test_next_code_is_none_for_adjacent_codes():
    assert line_mismatch.next_code({70: 410.0, 71: 420.0}, TARGET) is None


def test_next_code_without_measurements_fails():
    with pytest.raises(line_mismatch.SearchError):
        line_mismatch.next_code({}, TARGET)


# ERRORS

def test_slave_errors_known_answer_and_sign():
    slave = {74: 103.0, 75: 105.5}
    errors = line_mismatch.slave_errors(slave, (74, 75), period_ps=416.667)
    assert errors[0] == pytest.approx(103.0 - 104.16675)
    assert errors[1] == pytest.approx(105.5 - 104.16675)


def test_slave_errors_missing_code_fails():
    with pytest.raises(KeyError):
        line_mismatch.slave_errors({74: 103.0}, (74, 75))


# NETLIST

def test_cell_sources_follow_includes(tmp_path):
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt leaf a\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'* cells\n.include "{leaf}"\n')
    assert line_mismatch.cell_sources(netlist) == [netlist, leaf]


def test_cell_sources_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        line_mismatch.cell_sources(tmp_path / "none.spice")


# DECK

def test_section_deck_moves_the_bus_as_the_input_falls():
    body = line_mismatch.section_deck([72, 73], "xline in out tap c0 c1 c2 c3 c4 c5 c6 ld vdd 0 slave", 400e-12)
    bus = {text.split()[0]: text for text in body.splitlines() if text.startswith("vb")}
    # 72 = 1001000 and 73 = 1001001: only c0 moves, at the start of the fourth period
    assert "1200.000p" not in bus["vb3"] and "1201.000p 0 1221.000p {vdd}" in bus["vb0"]
    assert bus["vbld"] == "vbld bld 0 pwl(0 0 10p 0 60p {vdd})"
    assert bus["vb6"].startswith("vb6 b6 0 pwl(0 0 10p 0 60p {vdd}")
    measures = [text for text in body.splitlines() if text.startswith(".meas tran d")]
    assert "td=1000.000p" in measures[0] and "td=1400.000p" in measures[1]
    # the last falling edge (input at 1600 ps) must be inside the run
    assert ".tran 1p 1800.0p" in body


def test_section_deck_starts_from_zero_volts():
    body = line_mismatch.section_deck([72, 73], "xline in out tap c0 c1 c2 c3 c4 c5 c6 ld vdd 0 slave", 400e-12)
    sources = [text for text in body.splitlines() if text.startswith("v")]
    assert len(sources) == 10
    for text in sources:
        shape = text[text.index("(") + 1:].split()
        assert shape[1 if "pwl(" in text else 0] == "0", text
    assert ".nodeset" not in body and "uic" not in body


def test_section_deck_narrows_the_loading_pulse_alone():
    body = line_mismatch.section_deck([72], "xline", 400e-12)
    source = next(text for text in body.splitlines() if text.startswith("vsrc"))
    assert source == ("vsrc src 0 pwl(0 0 200.000p 0 220.000p {vdd} 400.000p {vdd} 420.000p 0 "
                      "600.000p 0 620.000p {vdd} 700.000p {vdd} 720.000p 0 "
                      "1000.000p 0 1020.000p {vdd} 1200.000p {vdd} 1220.000p 0)")


# LOAD CHECK

def test_load_check_passes_a_pulse_that_ends_in_time():
    # loading edge at 1.5 periods (625 ps), first measured edge at 2.5 periods (1041.7 ps)
    line_mismatch.check_load("x", 700e-12, 900e-12)


def test_load_check_fails_an_output_still_high_from_the_ramp():
    with pytest.raises(line_mismatch.spicerun.SpiceError):
        line_mismatch.check_load("x", 1100e-12, 700e-12)


def test_load_check_fails_a_late_or_early_pulse():
    with pytest.raises(line_mismatch.spicerun.SpiceError):
        line_mismatch.check_load("x", 700e-12, 1010e-12)
    with pytest.raises(line_mismatch.spicerun.SpiceError):
        line_mismatch.check_load("x", 600e-12, 900e-12)


def test_section_deck_measures_the_loading_pulse():
    body = line_mismatch.section_deck([72], "xline", 400e-12)
    assert ".meas tran load_rise when v(out)='vdd/2' rise=1 td=600.000p" in body
    assert ".meas tran load_fall when v(out)='vdd/2' fall=1 td=600.000p" in body


def test_window_centre_rounds_and_stays_inside_the_codes():
    assert line_mismatch.window_centre(45.9) == 46
    assert line_mismatch.window_centre(71.04) == 71
    assert line_mismatch.window_centre(-3.0) == 1
    assert line_mismatch.window_centre(140.0) == 126


def test_seed_centre_follows_the_seeds_done():
    assert line_mismatch.seed_centre([], 99) == 99
    assert line_mismatch.seed_centre([96, 97, 96], 99) == 96
    assert line_mismatch.seed_centre([71, 70], 71) == 70


# SEEDS

def test_seed_count_runs_from_one():
    assert line_mismatch.seed_numbers("32") == list(range(1, 33))
    assert line_mismatch.seed_numbers(None) == list(range(1, line_mismatch.SEEDS + 1))


def test_seed_range_runs_those_seeds_alone():
    seeds = line_mismatch.seed_numbers("22-32")
    assert seeds[0] == 22 and seeds[-1] == 32 and len(seeds) == 11
    assert line_mismatch.seed_numbers(" 9 - 10 ") == [9, 10]


def test_seed_range_draws_as_the_whole_run():
    library = Path(__file__).resolve().parent / "cases" / "mismatch_library.spice"
    top = "xa in out vdd 0 pair"
    whole = line_mismatch.seed_numbers("32")
    part = line_mismatch.seed_numbers("22-32")
    assert whole[21:] == part
    alone = line_mismatch.mismatch.draw([library], top, part[0], 0.02)
    inside = line_mismatch.mismatch.draw([library], top, whole[21], 0.02)
    first = line_mismatch.mismatch.draw([library], top, whole[0], 0.02)
    assert alone == inside and alone[2] != first[2]


@pytest.mark.parametrize("text", ["1", "0", "32-22", "22-22", "0-5", "22-", "-5", "x", "2.5", "22 32"])
def test_bad_seed_lists_fail(text):
    with pytest.raises(line_mismatch.SearchError):
        line_mismatch.seed_numbers(text)


def test_worker_count():
    assert line_mismatch.worker_count("1") == 1
    assert line_mismatch.worker_count(None) == 1
    assert line_mismatch.worker_count("3") == 3
    for text in ("0", "-1", "two", "1.5"):
        with pytest.raises(line_mismatch.SearchError):
            line_mismatch.worker_count(text)


# TIME STEP

def test_step_defaults_to_one_ps():
    assert line_mismatch.step_size(None) == pytest.approx(1e-12)
    assert line_mismatch.step_size(" ") == pytest.approx(1e-12)


def test_step_in_ps():
    assert line_mismatch.step_size("2") == pytest.approx(2e-12)
    assert line_mismatch.step_size(" 1.5 ") == pytest.approx(1.5e-12)


@pytest.mark.parametrize("text", ["0", "-1", "two", "2ps", "9", "nan", "inf"])
def test_bad_steps_fail(text):
    with pytest.raises(line_mismatch.SearchError):
        line_mismatch.step_size(text)


def test_step_reaches_every_deck_of_the_bench():
    instance = "xline in out tap c0 c1 c2 c3 c4 c5 c6 ld vdd 0 slave"
    assert ".tran 2p 1800.0p" in line_mismatch.section_deck([72, 73], instance, 400e-12, 2e-12)
    assert ".tran 1p 1800.0p" in line_mismatch.section_deck([72, 73], instance, 400e-12)
    assert ".tran 2p 4000.0p" in line_mismatch.line.deck_body([127, 0], 400e-12, step=2e-12)
    assert ".tran 1.5p 2700.0p" in line_mismatch.line.cascade_body(71, 400e-12, 1.5e-12)
    assert ".tran 1p 2700.0p" in line_mismatch.line.cascade_body(71, 400e-12)
