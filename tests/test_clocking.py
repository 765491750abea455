import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import clocking  # noqa: E402

PS = 1e-12
SUPPLY = 0.7


# DETECTOR FLIP POINT

def test_flip_point_known():
    skews = [-3 * PS, -2 * PS, -1 * PS, 0, 1 * PS, 2 * PS]
    decisions = [0, 0, 0, 1, 1, 1]
    assert clocking.flip_point(skews, decisions) == pytest.approx(-0.5 * PS)


def test_flip_point_any_order():
    skews = [2 * PS, -4 * PS, 6 * PS, 0]
    decisions = [1, 0, 1, 0]
    assert clocking.flip_point(skews, decisions) == pytest.approx(1 * PS)
    assert clocking.flip_point(skews[::-1], decisions[::-1]) == pytest.approx(1 * PS)


def test_flip_point_sign():
    assert clocking.flip_point([-4 * PS, -2 * PS], [0, 1]) < 0
    assert clocking.flip_point([2 * PS, 4 * PS], [0, 1]) > 0


def test_flip_point_rejects_bad_sweeps():
    with pytest.raises(ValueError):
        clocking.flip_point([0, PS, 2 * PS], [0, 1, 0])   # not monotonic
    with pytest.raises(ValueError):
        clocking.flip_point([0, PS], [1, 1])              # no flip inside
    with pytest.raises(ValueError):
        clocking.flip_point([0, PS], [1, 0])              # inverted detector
    with pytest.raises(ValueError):
        clocking.flip_point([0, PS], [0])                 # garbled
    with pytest.raises(ValueError):
        clocking.flip_point([0, PS], [0, 0.5])            # not a decision


def test_level():
    assert clocking.level(0.02, SUPPLY) == 0
    assert clocking.level(0.69, SUPPLY) == 1
    with pytest.raises(ValueError):
        clocking.level(0.35, SUPPLY)


# RECEIVER

def test_worst_skew_picks_largest_spread():
    edges = {"ck_m": [100 * PS, 200 * PS], "ck_s": [101 * PS, 203 * PS], "ck_r": [99 * PS, 200 * PS]}
    assert clocking.worst_skew(edges) == pytest.approx(3 * PS)
    swapped = {"ck_m": [100 * PS, 200 * PS], "ck_s": [103 * PS, 201 * PS], "ck_r": [100 * PS, 199 * PS]}
    assert clocking.worst_skew(swapped) == pytest.approx(3 * PS)


def test_worst_skew_rejects_one_output():
    with pytest.raises(ValueError):
        clocking.worst_skew({"ck_m": [1 * PS]})
    with pytest.raises(ValueError):
        clocking.worst_skew({"ck_m": [1 * PS, 2 * PS], "ck_s": [1 * PS]})


def test_duty():
    assert clocking.duty_pct(0, 125 * PS, 312.5 * PS) == pytest.approx(40.0)
    assert clocking.duty_pct(0, 187.5 * PS, 312.5 * PS) == pytest.approx(60.0)
    with pytest.raises(ValueError):
        clocking.duty_pct(0, 400 * PS, 312.5 * PS)
    with pytest.raises(ValueError):
        clocking.duty_pct(125 * PS, 0, 312.5 * PS)


def square(widths, gap=200 * PS, heights=None, step=0.5 * PS):
    """Trapezoid pulses with 5 ps edges, one per width."""
    heights = heights or [SUPPLY] * len(widths)
    corners_t, corners_v = [0.0], [0.0]
    now = gap
    for width, height in zip(widths, heights):
        corners_t += [now, now + 5 * PS, now + 5 * PS + width, now + 10 * PS + width]
        corners_v += [0.0, height, height, 0.0]
        now += width + gap
    time = np.arange(0, now, step)
    return time, np.interp(time, corners_t, corners_v)


def test_pulses_widths():
    time, volts = square([150 * PS, 60 * PS])
    found = clocking.pulses(time, volts, SUPPLY)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(155 * PS, abs=1 * PS)
    assert found[1][0] == pytest.approx(65 * PS, abs=1 * PS)


def test_runt_narrow_and_short():
    time, volts = square([150 * PS, 150 * PS])
    assert not clocking.has_runt(time, volts, SUPPLY, 125 * PS)
    time, volts = square([150 * PS, 60 * PS])
    assert clocking.has_runt(time, volts, SUPPLY, 125 * PS)
    time, volts = square([150 * PS, 150 * PS], heights=[SUPPLY, 0.4])
    assert clocking.has_runt(time, volts, SUPPLY, 125 * PS)


def test_pulses_rejects_garbled():
    with pytest.raises(ValueError):
        clocking.pulses([], [], SUPPLY)
    with pytest.raises(ValueError):
        clocking.pulses([0, 1, 2], [0, 1], SUPPLY)


def test_read_waves(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("0 0 0 1\n1e-12 0.1 1e-12 0.9\n")
    time, waves = clocking.read_waves(path, 2)
    assert time[1] == pytest.approx(1e-12)
    assert waves[1][0] == pytest.approx(1)
    with pytest.raises(ValueError):
        clocking.read_waves(path, 3)
    with pytest.raises(OSError):
        clocking.read_waves(tmp_path / "missing.dat", 2)


# DIVIDER

def test_divides_by_four():
    period = 312.5 * PS
    rises = [4 * period * k for k in range(1, 5)]
    falls = [rise + 2 * period for rise in rises]
    assert clocking.divides_by_four(rises, falls, period)
    # output starting high: first fall ahead of the first rise
    assert clocking.divides_by_four(rises, [rises[0] - 2 * period] + falls[:-1], period)


def test_divide_by_two_fails():
    period = 312.5 * PS
    rises = [2 * period * k for k in range(1, 5)]
    falls = [rise + period for rise in rises]
    assert not clocking.divides_by_four(rises, falls, period)


def test_bad_duty_fails():
    period = 312.5 * PS
    rises = [4 * period * k for k in range(1, 5)]
    falls = [rise + 1 * period for rise in rises]
    assert not clocking.divides_by_four(rises, falls, period)


def test_divider_rejects_missing_edges():
    with pytest.raises(ValueError):
        clocking.divides_by_four([1 * PS], [2 * PS], 312.5 * PS)
    with pytest.raises(ValueError):
        clocking.divides_by_four([1 * PS, 5 * PS], [], 312.5 * PS)


# MISMATCH

def test_mismatch_scales_with_fins():
    text = "\n".join(["N1 d g s b nmos_rvt nfin=1", "N4 d g s b pmos_rvt nfin=4", "C1 a 0 1f"] * 400)
    lines = clocking.with_mismatch(text, 0.02, np.random.default_rng(1)).splitlines()
    one = [float(line.split("delvtrand=")[1]) for line in lines if "nfin=1 " in line]
    four = [float(line.split("delvtrand=")[1]) for line in lines if "nfin=4 " in line]
    assert np.std(one) == pytest.approx(0.02, rel=0.15)
    assert np.std(four) == pytest.approx(0.01, rel=0.15)
    assert all("delvtrand" not in line for line in lines if line.startswith("C"))


def test_mismatch_rejects_device_without_fins():
    with pytest.raises(ValueError):
        clocking.with_mismatch("N1 d g s b nmos_rvt", 0.02, np.random.default_rng(1))


def test_expand_includes(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf a\nN1 a a 0 0 nmos_rvt nfin=1\n.ends\n")
    (tmp_path / "top.spice").write_text(f'* cells\n.include "{tmp_path / "leaf.spice"}"\n')
    text = clocking.expand_includes(tmp_path / "top.spice")
    assert ".subckt leaf a" in text and ".include" not in text
    with pytest.raises(OSError):
        clocking.expand_includes(tmp_path / "none.spice")
