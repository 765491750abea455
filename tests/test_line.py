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


# MASTER AGAINST SLAVE

def test_slave_against_master_sign():
    assert line.slave_against_master(80.0, 312.5) == pytest.approx(80.0 - 78.125)
    assert line.slave_against_master(76.0, 312.5) == pytest.approx(76.0 - 78.125)


def test_slave_deck_searches_from_the_input_edge():
    body = line.deck_body([40], 400e-12)
    measure = [text for text in body.splitlines() if text.startswith(".meas tran d0")][0]
    # third period of the slot rises at 1000 ps
    assert "trig v(in) val='vdd/2' rise=1 td=1000.000p" in measure
    assert "targ v(out) val='vdd/2' rise=1 td=1000.000p" in measure
    assert " slave" in body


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


# NAN AT THE START

NAN_LOG = """Transient solution failed -

Node                                   Last Voltage        Previous Iter
vdd                                             nan                  nan
src                                               0                    0
"""


def test_nan_start_is_recognised(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "deck.log").write_text(NAN_LOG)
    assert line.nan_start("deck")


def test_nan_below_a_good_supply_is_a_nan_start(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "deck.log").write_text(NAN_LOG.replace("vdd                                             nan                  nan",
                                                       "vdd 0.7 0.7\ndrive nan nan"))
    assert line.nan_start("deck")


def test_other_failures_are_not_nan_starts(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "deck.log").write_text(NAN_LOG.replace("nan", "0.7", 2))
    assert not line.nan_start("deck")
    (tmp_path / "gmin.log").write_text("Note: Starting source stepping\nTransient solution failed -\ndrive nan nan\n")
    assert not line.nan_start("gmin")
    assert not line.nan_start("missing")
