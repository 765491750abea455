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


def test_window_above_every_code_ends_past_the_crossing():
    calls = []
    # 120 + 4 * code crosses a period at 74.17, so 74 and 75 are both needed
    codes, master = line_mismatch.lock_codes(fake_run(calls), 72)
    assert codes == (74, 75)
    assert calls == [[71, 72, 73], [74, 75]]
    assert master[74] <= TARGET < master[75]
    # 128 + 4 * code crosses at 72.17: the code past it is the only one left to run
    calls = []
    codes, _ = line_mismatch.lock_codes(fake_run(calls, insertion=128.0), 71)
    assert codes == (72, 73)
    assert calls == [[70, 71, 72], [73]]


def test_upward_limit_known_answers():
    # slope 3 ps a code from 70 to 72, 0.27 ps short of a period at 72
    measured = {70: 410.4, 71: 413.4, 72: 416.397}
    assert line_mismatch.upward_limit(measured, TARGET) == 73
    measured = {70: 400.0, 72: 410.0}
    assert line_mismatch.upward_limit(measured, TARGET) == 74
    assert line_mismatch.upward_limit({72: 410.0, 70: 400.0}, TARGET) == 74


def test_upward_limit_on_a_flat_master_fails():
    with pytest.raises(line_mismatch.SearchError):
        line_mismatch.upward_limit({70: 410.0, 72: 410.0}, TARGET)


def test_window_far_above_runs_up_to_the_code_asked_for():
    calls = []
    codes, _ = line_mismatch.lock_codes(fake_run(calls), 65, most=3)
    assert codes == (74, 75)
    assert calls[0] == [64, 65, 66]
    assert max(calls[1]) <= 75 and calls[1] == sorted(calls[1])


def test_window_below_every_code_keeps_its_three_codes():
    calls = []
    codes, _ = line_mismatch.lock_codes(fake_run(calls), 77)
    assert codes == (74, 75)
    assert calls == [[76, 77, 78], [73, 74, 75]]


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


def test_section_deck_with_a_lead_loads_at_the_lead():
    body = line_mismatch.section_deck([72, 73], "xline", 400e-12, lead=300e-12)
    source = next(text for text in body.splitlines() if text.startswith("vsrc"))
    assert source == ("vsrc src 0 pwl(0 0 300.000p 0 320.000p {vdd} 400.000p {vdd} 420.000p 0 "
                      "700.000p 0 720.000p {vdd} 900.000p {vdd} 920.000p 0 "
                      "1100.000p 0 1120.000p {vdd} 1300.000p {vdd} 1320.000p 0)")
    bus = {text.split()[0]: text for text in body.splitlines() if text.startswith("vb")}
    # c0 moves to 73 as the input falls after the first measured edge
    assert bus["vb0"] == "vb0 b0 0 pwl(0 0 10p 0 60p 0 901.000p 0 921.000p {vdd} 1400.000p {vdd})"
    assert bus["vb6"] == "vb6 b6 0 pwl(0 0 10p 0 60p {vdd} 1400.000p {vdd})"
    assert ".meas tran load_rise when v(out)='vdd/2' rise=1 td=300.000p" in body
    measures = [text for text in body.splitlines() if text.startswith(".meas tran d")]
    assert "td=700.000p" in measures[0] and "td=1100.000p" in measures[1]
    assert ".tran 1p 1500.0p" in body


def test_section_deck_without_a_lead_keeps_the_warm_up():
    full = line_mismatch.section_deck([72, 73], "xline", 400e-12)
    assert ".tran 1p 1800.0p" in full
    assert "200.000p 0 220.000p {vdd}" in full
    assert "200.000p 0 220.000p {vdd}" not in line_mismatch.section_deck([72, 73], "xline", 400e-12, lead=300e-12)


def test_section_deck_measures_the_settling():
    for lead in (None, 300e-12):
        body = line_mismatch.section_deck([72], "xline", 400e-12, lead=lead)
        assert ".meas tran settle when v(out)='vdd/2' fall=1" in body


def fake_spice(values):
    def run(name, title, body, levels=(), expect=()):
        missing = [key for key in expect if key not in values]
        if missing:
            raise line_mismatch.spicerun.SpiceError(f"not measured: {missing}")
        return values
    return run


def test_section_delays_keeps_the_settling(monkeypatch):
    values = {"d0": 103e-12, "f0": 122e-12, "load_rise": 700e-12, "load_fall": 900e-12, "settle": 218e-12}
    monkeypatch.setattr(line_mismatch.spicerun, "run", fake_spice(values))
    settles = []
    table = line_mismatch.section_delays("x", [71], "xline", settles=settles)
    assert table == {71: pytest.approx(103.0)} and settles == [218e-12]
    monkeypatch.setattr(line_mismatch.spicerun, "run", fake_spice(dict(values, load_rise=360e-12, load_fall=460e-12)))
    table = line_mismatch.section_delays("x", [71], "xline", lead=300e-12, settles=settles)
    assert table == {71: pytest.approx(103.0)} and len(settles) == 2


def test_section_delays_without_the_settling_fails(monkeypatch):
    values = {"d0": 103e-12, "f0": 122e-12, "load_rise": 700e-12, "load_fall": 900e-12}
    monkeypatch.setattr(line_mismatch.spicerun, "run", fake_spice(values))
    with pytest.raises(line_mismatch.spicerun.SpiceError):
        line_mismatch.section_delays("x", [71], "xline", settles=[])


def test_section_delays_with_an_early_lead_fails(monkeypatch):
    # the chain was still settling at the loading edge, so the output fell before it rose
    values = {"d0": 33e-12, "f0": 40e-12, "load_rise": 700e-12, "load_fall": 450e-12, "settle": 450e-12}
    monkeypatch.setattr(line_mismatch.spicerun, "run", fake_spice(values))
    with pytest.raises(line_mismatch.spicerun.SpiceError):
        line_mismatch.section_delays("x", [71], "xline", lead=300e-12, settles=[])


# MASTER LEAD

def test_master_lead_waits_for_a_settling():
    assert line_mismatch.master_lead([]) is None


def test_master_lead_follows_the_slowest_settling():
    assert line_mismatch.master_lead([218e-12]) == pytest.approx(1.25 * 218e-12 + 25e-12)
    assert line_mismatch.master_lead([200e-12, 240e-12]) == pytest.approx(325e-12)
    assert line_mismatch.master_lead([240e-12, 200e-12]) == pytest.approx(325e-12)


def test_master_lead_never_passes_the_full_warm_up():
    assert line_mismatch.master_lead([560e-12]) == pytest.approx(1.5 * line_mismatch.PERIOD)


@pytest.mark.parametrize("settles", [[-1e-12], [0.0], [900e-12], [218e-12, float("nan")]])
def test_master_lead_refuses_a_settling_outside_the_warm_up(settles):
    with pytest.raises(line_mismatch.SearchError):
        line_mismatch.master_lead(settles)


# LOAD CHECK

def test_load_check_passes_a_pulse_that_ends_in_time():
    # loading edge at 1.5 periods (625 ps), first measured edge at 2.5 periods (1041.7 ps)
    line_mismatch.check_load("x", 700e-12, 900e-12)


def test_load_check_fails_an_output_still_high_from_the_ramp():
    with pytest.raises(line_mismatch.spicerun.SpiceError):
        line_mismatch.check_load("x", 1100e-12, 700e-12)


def test_load_check_with_a_lead():
    # loading edge at 300 ps, first measured edge at 716.7 ps
    line_mismatch.check_load("x", 360e-12, 460e-12, lead=300e-12)
    with pytest.raises(line_mismatch.spicerun.SpiceError):
        line_mismatch.check_load("x", 290e-12, 460e-12, lead=300e-12)
    with pytest.raises(line_mismatch.spicerun.SpiceError):
        line_mismatch.check_load("x", 360e-12, 690e-12, lead=300e-12)
    with pytest.raises(line_mismatch.spicerun.SpiceError):
        line_mismatch.check_load("x", 460e-12, 360e-12, lead=300e-12)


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


def test_seed_centre_takes_the_guess_alone_at_first():
    assert line_mismatch.seed_centre([], 98.70) == 99
    assert line_mismatch.seed_centre([], 71.04) == 71


def test_seed_centre_follows_the_mean_crossing():
    # seeds that lock at 97 and 98 near their boundary pull the window up to 98, where the
    # median lock code 97 would leave the 98 seeds out
    assert line_mismatch.seed_centre([97.9, 97.8, 98.4], 98.70) == 98
    # lock codes 71 and 70 gave a median of 70.5, rounded to 70; the crossings keep 71
    assert line_mismatch.seed_centre([71.79, 70.98], 71.04) == 71
    assert line_mismatch.seed_centre([70.98, 71.79], 71.04) == 71
    assert line_mismatch.seed_centre([45.2, 44.1, 44.3], 45.6) == 45


def test_seed_centre_stays_inside_the_codes():
    assert line_mismatch.seed_centre([0.2], 0.1) == 1
    assert line_mismatch.seed_centre([126.9], 127.0) == 126


def test_master_crossing_known_answer():
    master = {71: 415.026, 72: 417.113}
    assert line_mismatch.master_crossing(master, (71, 72)) == pytest.approx(71 + 1.641 / 2.087, abs=1e-3)
    assert line_mismatch.master_crossing({70: 410.0, 71: 420.0}, (70, 71), 415.0) == pytest.approx(70.5)


def test_master_crossing_needs_a_bracket():
    with pytest.raises(line_mismatch.SearchError):
        line_mismatch.master_crossing({70: 420.0, 71: 410.0}, (70, 71))
    with pytest.raises(line_mismatch.SearchError):
        line_mismatch.master_crossing({70: 418.0, 71: 420.0}, (70, 71))
    with pytest.raises(line_mismatch.SearchError):
        line_mismatch.master_crossing({70: 410.0, 72: 420.0}, (70, 72))
    with pytest.raises(KeyError):
        line_mismatch.master_crossing({70: 410.0}, (70, 71))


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
