import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import line  # noqa: E402


def linear_table(insertion=40.0, lsb=1.0, codes=range(128)):
    return {code: insertion + lsb * code for code in codes}


# CROSSING AND RANGE

def test_crossing_on_a_linear_table():
    table = linear_table(40.0, 1.0)
    assert line.crossing_code(table, 78.125) == pytest.approx(38.125)


def test_crossing_extrapolates_below_code_zero():
    table = linear_table(90.0, 1.0)
    assert line.crossing_code(table, 78.125) == pytest.approx(-11.875)


def test_spare_steps_known_answer():
    # 1 ps a code from 40 ps: 78.125 ps at code 38.125, 104.167 ps at code 64.167
    below, above = line.spare_steps(linear_table(40.0, 1.0))
    assert below == pytest.approx(38.125 / 8)
    assert above == pytest.approx((127 - 64.167) / 8, abs=1e-3)


def test_spare_steps_half_the_lsb_halves_the_range():
    below_fast, _ = line.spare_steps(linear_table(40.0, 1.0))
    below_slow, _ = line.spare_steps(linear_table(40.0, 2.0))
    assert below_slow == pytest.approx(below_fast / 2)


def test_spare_steps_negative_when_short():
    _, above = line.spare_steps(linear_table(20.0, 0.5))
    assert above < 0


def test_crossing_needs_two_codes():
    with pytest.raises(ValueError):
        line.crossing_code({0: 40.0}, 78.125)


def test_crossing_rejects_a_falling_end():
    with pytest.raises(ValueError):
        line.crossing_code({0: 40.0, 8: 50.0, 16: 45.0}, 90.0)


# FINE STEPS

def sweep(steps, coarse=2, start=50.0):
    table = {}
    delay = start
    for fine, step in enumerate([0.0] + steps):
        delay += step
        table[8 * coarse + fine] = delay
    return table


def test_fine_steps_uniform():
    largest, dnl = line.fine_figures(sweep([1.5] * 8), [2])
    assert largest == pytest.approx(1.5)
    assert dnl == pytest.approx(0.0)


def test_fine_steps_picks_the_largest_in_either_order():
    early = sweep([3.0] + [1.0] * 7)
    late = sweep([1.0] * 7 + [3.0])
    for table in (early, late):
        largest, dnl = line.fine_figures(table, [2])
        assert largest == pytest.approx(3.0)
        assert dnl == pytest.approx(3.0 / 1.25 - 1)


def test_fine_worst_over_two_sweeps_in_both_orders():
    table = sweep([1.0] * 8, coarse=2)
    table.update(sweep([2.0] * 4 + [1.0] * 4, coarse=9, start=120.0))
    assert line.fine_figures(table, [2, 9])[0] == pytest.approx(2.0)
    assert line.fine_figures(table, [9, 2])[0] == pytest.approx(2.0)


def test_negative_step_counts_in_dnl():
    largest, dnl = line.fine_figures(sweep([1.5] * 7 + [-0.5]), [2])
    assert largest == pytest.approx(1.5)
    assert dnl == pytest.approx(1 + 0.5 / 1.25)


def test_fine_sweep_with_a_missing_code_fails():
    table = sweep([1.0] * 8)
    del table[20]
    with pytest.raises(ValueError):
        line.fine_figures(table, [2])


def test_fine_figures_without_sweep_fails():
    with pytest.raises(ValueError):
        line.fine_figures(sweep([1.0] * 8), [])


def test_sweep_coarse_is_clamped():
    assert line.sweep_coarse(linear_table(40.0, 1.0), 78.125) == 4
    assert line.sweep_coarse(linear_table(90.0, 1.0), 78.125) == 0
    assert line.sweep_coarse(linear_table(10.0, 0.5), 104.167) == 14


# COARSE FIGURES

def test_coarse_figures_known_answer():
    figures = line.coarse_figures(linear_table(40.0, 1.0))
    assert figures["spare_steps_3g2"] == pytest.approx(38.125 / 8)
    assert figures["spare_steps_2g4"] == pytest.approx((127 - 64.167) / 8, abs=1e-3)
    assert figures["insertion_ps"] == pytest.approx(40.0)
    assert figures["pair_delay_ps"] == pytest.approx(8.0)
    assert figures["longest_ps"] == pytest.approx(167.0)


def test_coarse_figures_ignore_fine_codes():
    # a fine code beside the crossing would move it if it were read
    table = linear_table(40.0, 1.0, range(0, 128, 8))
    table[127] = 167.0
    coarse_only = line.coarse_figures(table)
    table[38] = 60.0
    assert line.coarse_figures(table) == coarse_only


def test_coarse_figures_without_a_coarse_code_fail():
    for code in (0, 120, 127):
        table = linear_table(40.0, 1.0)
        del table[code]
        with pytest.raises(ValueError):
            line.coarse_figures(table)


# BENCH RUN

def stepped_delay(code):
    """1 ps a code at fine 0, fine steps of 3, 1, 1, 1, 1, 1, 0 and 0 ps inside each coarse step."""
    return 40.0 + 8 * (code // 8) + [0, 3, 4, 5, 6, 7, 8, 8][code % 8]


@pytest.fixture
def bench(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("LINE_FINE", raising=False)
    jobs = []

    def fake_run(batch, workers=2):
        jobs.extend(batch)
        return {code: stepped_delay(code) for _, codes in batch for code in codes}

    monkeypatch.setattr(line, "run_parallel", fake_run)
    return jobs


def printed(capsys):
    figures = {}
    for text in capsys.readouterr().out.splitlines():
        if not text.startswith("#"):
            name, value = text.split(" = ")
            figures[name] = float(value)
    return figures


def test_bench_runs_only_the_coarse_codes(bench, capsys, tmp_path):
    line.main()
    assert [name for name, _ in bench] == ["line_coarse_a", "line_coarse_b"]
    assert sorted(code for _, codes in bench for code in codes) == list(range(0, 121, 8)) + [127]
    figures = printed(capsys)
    assert set(figures) == {"spare_steps_3g2", "spare_steps_2g4", "insertion_ps", "pair_delay_ps", "longest_ps"}
    assert figures["spare_steps_3g2"] == pytest.approx(38.125 / 8, abs=1e-3)
    assert figures["spare_steps_2g4"] == pytest.approx((127 - 64.167) / 8, abs=1e-3)
    assert figures["insertion_ps"] == pytest.approx(40.0)
    assert figures["pair_delay_ps"] == pytest.approx(8.0)
    assert figures["longest_ps"] == pytest.approx(168.0)
    rows = (tmp_path / "line_delay.csv").read_text().splitlines()
    assert rows[0] == "code,section_delay_ps" and len(rows) == 18


def test_fine_option_adds_the_sweeps_at_both_lock_points(bench, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("LINE_FINE", "1")
    line.main()
    assert [name for name, _ in bench] == ["line_coarse_a", "line_coarse_b", "line_fine_4", "line_fine_8"]
    assert dict(bench)["line_fine_4"] == list(range(33, 40))
    figures = printed(capsys)
    assert figures["fine_step_max_ps"] == pytest.approx(3.0)
    assert figures["fine_dnl_lsb"] == pytest.approx(2.0)
    # the range rows keep the coarse reading; the fine reading crosses at codes 36.125 and 64.056
    assert figures["spare_steps_3g2"] == pytest.approx(38.125 / 8, abs=1e-3)
    assert figures["fine_spare_steps_3g2"] == pytest.approx(36.125 / 8, abs=1e-3)
    assert figures["fine_spare_steps_2g4"] == pytest.approx((127 - 64.0557) / 8, abs=1e-3)
    assert len((tmp_path / "line_delay.csv").read_text().splitlines()) == 18 + 14


def test_fine_option_must_be_zero_or_one(bench, monkeypatch):
    for value in ("yes", "", "2"):
        monkeypatch.setenv("LINE_FINE", value)
        with pytest.raises(ValueError):
            line.main()
    assert bench == []


def test_bench_outside_signoff_fails_before_any_run(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(line.spicerun.SpiceError):
        line.main()
    assert bench == []


# MASTER AGAINST SLAVE

def test_slave_against_master_sign():
    assert line.slave_against_master(80.0, 312.5) == pytest.approx(80.0 - 78.125)
    assert line.slave_against_master(76.0, 312.5) == pytest.approx(76.0 - 78.125)


def test_slave_deck_searches_from_the_input_edge():
    body = line.deck_body([40], 400e-12)
    measure = [text for text in body.splitlines() if text.startswith(".meas tran d0")][0]
    # third period of the slot after the warm-up slot rises at 2200 ps
    assert "trig v(in) val='vdd/2' rise=1 td=2200.000p" in measure
    assert "targ v(out) val='vdd/2' rise=1 td=2200.000p" in measure
    assert " slave" in body


def sources_at_time_zero(body):
    """{source: volts at t = 0} for every independent source of a deck body."""
    values = {}
    for text in body.splitlines():
        words = text.split()
        if not words or words[0][0] not in "vV":
            continue
        shape = text[text.index("(") + 1:text.index(")")].split()
        values[words[0]] = shape[1] if text.split()[3].startswith("pwl") else shape[0]
    return values


def test_slave_deck_starts_with_every_source_at_zero():
    body = line.deck_body([40, 127], 400e-12)
    values = sources_at_time_zero(body)
    assert set(values) >= {"vdd", "vsrc", "vbld"} | {f"vb{bit}" for bit in range(7)}
    assert set(values.values()) == {"0"}
    assert "vdd vdd 0 pwl(0 0 10p 0 60p {vdd})" in body
    assert ".nodeset" not in body and ".ic" not in body and "uic" not in body


def test_slave_deck_loads_its_first_code_after_the_ramp_and_repeats_it():
    body = line.deck_body([127, 0], 400e-12)
    bus = {text.split()[0]: text for text in body.splitlines() if text.startswith("vb")}
    # warm-up slot and first slot on 127, the next slot from 2400 ps on 0
    assert bus["vb6"] == "vb6 b6 0 pwl(0 0 61.000p 0 81.000p {vdd} 1201.000p {vdd} 1221.000p {vdd} 2401.000p {vdd} 2421.000p 0)"
    measures = [text for text in body.splitlines() if text.startswith(".meas tran d")]
    assert "td=2200.000p" in measures[0] and "td=3400.000p" in measures[1]
    assert ".tran 1p 4000.0p" in body


# PLANTED FAULT

def test_planted_fault_swaps_c3_and_c6_in_a_copy(tmp_path):
    root = Path(__file__).resolve().parent.parent
    patch = root / "tests" / "cases" / "line_coarse_bits_swapped.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "slave.spice").write_text((root / "spice" / "slave.spice").read_text())
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    patched = (tmp_path / "spice" / "slave.spice").read_text()
    assert "xsection in out c0 c1 c2 c6 c4 c5 c3 ld vdd vss section" in patched
    assert "c0 c1 c2 c3 c4 c5 c6 ld vdd vss section" in (root / "spice" / "slave.spice").read_text()


# CASCADE

def test_cascade_deck_holds_one_code_from_the_ramp():
    body = line.cascade_body(71, 400e-12)
    bus = {text.split()[0]: text for text in body.splitlines() if text.startswith("vb")}
    # 71 = 1000111
    assert bus["vb0"] == "vb0 b0 0 pwl(0 0 10p 0 60p {vdd})"
    assert bus["vb3"] == "vb3 b3 0 pwl(0 0 10p 0 60p 0)"
    assert bus["vb6"] == "vb6 b6 0 pwl(0 0 10p 0 60p {vdd})"
    assert bus["vbld"] == "vbld bld 0 pwl(0 0 10p 0 60p {vdd})"
    assert set(sources_at_time_zero(body).values()) == {"0"}
    assert "xmaster ckm " in body and "xline cks " in body and "xref ckr " in body


def test_cascade_master_search_starts_half_a_period_late():
    measures = {text.split()[2]: text for text in line.cascade_body(71, 400e-12).splitlines()
                if text.startswith(".meas")}
    # first measured input edge at 4.5 periods = 1800 ps
    assert "trig v(ckm) val='vdd/2' rise=1 td=1700.000p" in measures["m0"]
    assert "trig v(cks) val='vdd/2' rise=1 td=1700.000p" in measures["s0"]
    assert "targ v(mout) val='vdd/2' rise=1 td=2000.000p" in measures["m0"]
    assert "targ v(out) val='vdd/2' rise=1 td=1700.000p" in measures["s0"]
    assert "targ v(mout) val='vdd/2' rise=1 td=2400.000p" in measures["m1"]


def test_settled_pair_takes_the_second_value():
    assert line.settled_pair("x", 416.2, 416.5, 200, 600) == pytest.approx(416.5)
    assert line.settled_pair("x", 416.5, 416.2, 200, 600) == pytest.approx(416.2)


def test_settled_pair_rejects_a_moving_or_stray_delay():
    with pytest.raises(line.spicerun.SpiceError):
        line.settled_pair("x", 410.0, 416.5, 200, 600)
    with pytest.raises(line.spicerun.SpiceError):
        line.settled_pair("x", 416.5, 410.0, 200, 600)
    with pytest.raises(line.spicerun.SpiceError):
        line.settled_pair("x", 150.0, 150.2, 200, 600)
