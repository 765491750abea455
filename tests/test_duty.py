import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty


# SUPPLY

def test_supply_from_header():
    header = "* corner\n.param vdd=0.665 rfac=1.2 cfac=1.2\n.temp 125\n"
    assert duty.supply_volts(header) == pytest.approx(0.665)


def test_supply_spaced_form():
    assert duty.supply_volts(".param vdd = 0.735\n") == pytest.approx(0.735)


def test_supply_missing_fails():
    with pytest.raises(duty.BenchError):
        duty.supply_volts(".param rfac=1\n.temp 25\n")


def test_supply_garbled_fails():
    with pytest.raises(duty.BenchError):
        duty.supply_volts(".param vdd=abc\n")


# FINAL DUTY

def test_final_duty_mean_of_last_cycles():
    starts = np.arange(20) * 1e-9
    duties = [30.0] * 4 + [51.0] * 16
    mean, drift = duty.final_duty(starts, duties, 16)
    assert mean == pytest.approx(51.0)
    assert drift == pytest.approx(0.0)


def test_final_duty_drift_sign():
    starts = np.arange(16) * 1e-9
    rising = [49.0] * 8 + [50.0] * 8
    falling = [50.0] * 8 + [49.0] * 8
    assert duty.final_duty(starts, rising, 16)[1] == pytest.approx(1.0)
    assert duty.final_duty(starts, falling, 16)[1] == pytest.approx(-1.0)


def test_final_duty_too_few_cycles_fails():
    with pytest.raises(duty.BenchError):
        duty.final_duty(np.arange(5) * 1e-9, [50.0] * 5, 16)


def test_final_duty_length_mismatch_fails():
    with pytest.raises(duty.BenchError):
        duty.final_duty(np.arange(10) * 1e-9, [50.0] * 20, 16)


# SETTLING

def test_settle_of_a_known_exponential():
    starts = np.arange(0, 200) * 0.4e-9
    duties = 50.0 - 10.0 * np.exp(-starts / 5e-9)
    # 10 % * exp(-t / 5 ns) falls to 0.5 % at 5 ns * ln 20 = 14.98 ns
    settle = duty.settle_after(starts, list(duties), 0.0, 0.5)
    assert settle == pytest.approx(14.98e-9, rel=0.03)


def test_settle_counts_from_start():
    starts = np.arange(0, 200) * 0.4e-9
    duties = 50.0 - 10.0 * np.exp(-(starts - 2e-9).clip(0) / 5e-9)
    settle = duty.settle_after(starts, list(duties), 2e-9, 0.5)
    assert settle == pytest.approx(14.98e-9, rel=0.03)


def test_settle_fails_while_drifting():
    starts = np.arange(0, 100) * 0.4e-9
    duties = list(40.0 + 0.1 * np.arange(100))
    with pytest.raises(duty.BenchError):
        duty.settle_after(starts, duties, 0.0, 0.5)


# START STATE

def test_start_state_at_the_50_percent_point():
    vc, vr, vctl = duty.start_state(2.4e9, 0.5, 50.0)
    assert vctl == pytest.approx(duty.VCTL_AT_50[2.4e9])
    assert (vc + vr) / 2 == pytest.approx(0.35)


def test_start_state_wider_target_lowers_vctl():
    _, _, narrow = duty.start_state(3.2e9, 0.5, 45.0)
    _, _, wide = duty.start_state(3.2e9, 0.5, 55.0)
    assert wide < duty.VCTL_AT_50[3.2e9] < narrow
    vc, vr, _ = duty.start_state(3.2e9, 0.5, 55.0)
    assert vc < vr


def test_start_state_is_clipped_to_the_amplifier_range():
    assert duty.start_state(2.4e9, 0.4, 55.0)[2] >= 0.30
    assert duty.start_state(2.4e9, 0.6, 45.0)[2] <= 0.64


def test_start_state_unknown_frequency_fails():
    with pytest.raises(KeyError):
        duty.start_state(2.8e9, 0.5, 50.0)
