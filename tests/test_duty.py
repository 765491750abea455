import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import duty
import measure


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


def square(frequency, high_fraction, cycles=24, vdd=0.7, edge=15e-12):
    """A clock with linear edges, sampled at 1 ps, starting low."""
    period = 1.0 / frequency
    time = np.arange(0.0, cycles * period, 1e-12)
    phase = np.mod(time, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - high_fraction * period) / edge, 0.0, 1.0)
    return time, vdd * (rise - fall)


def test_known_duty_of_a_strobe():
    time, volts = square(3.2e9, 0.45)
    starts, duties = measure.duty(time, volts, 0.35)
    mean, drift = duty.final_duty(starts, duties, duty.AVERAGE_CYCLES)
    assert mean == pytest.approx(45.0, abs=0.05)
    assert drift == pytest.approx(0.0, abs=0.01)


def test_inverted_strobe_reads_the_complement():
    time, volts = square(2.4e9, 0.45)
    starts, duties = measure.duty(time, 0.7 - volts, 0.35)
    assert duty.final_duty(starts, duties, duty.AVERAGE_CYCLES)[0] == pytest.approx(55.0, abs=0.05)


# WORST CASE

def test_worst_case_either_order():
    assert duty.worst_case({"a": 0.2, "b": -0.9}) == "b"
    assert duty.worst_case({"b": -0.9, "a": 0.2}) == "b"
    assert duty.worst_case({"a": 0.7, "b": 0.3}) == "a"
    assert duty.worst_case({"b": 0.3, "a": 0.7}) == "a"


def test_worst_case_empty_fails():
    with pytest.raises(duty.BenchError):
        duty.worst_case({})


# CPU TIME

def test_cpu_seconds_from_log():
    log = "No. of Data Rows : 12\nTotal analysis time (seconds) = 84.25\nNote: done\n"
    assert duty.cpu_seconds(log) == pytest.approx(84.25)


def test_cpu_seconds_missing_fails():
    with pytest.raises(duty.BenchError):
        duty.cpu_seconds("No. of Data Rows : 12\n")


def test_cpu_seconds_garbled_fails():
    with pytest.raises(duty.BenchError):
        duty.cpu_seconds("Total analysis time (seconds) = lots\n")


# RETRIES

def test_retry_for_each_failure():
    assert duty.retry_for("Error: The operating point could not be simulated successfully.") == "start"
    assert duty.retry_for('doAnalyses: TRAN:  Timestep too small; time = 6.5e-11') == "step"
    assert duty.retry_for("Error: unknown subckt: xpwcl") is None


def fake_runs(monkeypatch, folder, logs):
    """spicerun.run replaced by one that writes the next log and fails unless it is the last."""
    bodies = []

    def run(label, title, body, levels=(), expect=(), timeout=3600):
        bodies.append(body)
        (folder / f"{label}.log").write_text(logs[len(bodies) - 1])
        if len(bodies) < len(logs):
            raise duty.spicerun.SpiceError("failed")
        return {}

    monkeypatch.setattr(duty.spicerun, "run", run)
    return bodies


def test_collapsed_step_runs_again_at_the_smaller_step(signoff_run, monkeypatch):
    logs = ["Timestep too small\nTotal analysis time (seconds) = 3.5\n",
            "Total analysis time (seconds) = 40.0\n"]
    bodies = fake_runs(monkeypatch, signoff_run, logs)
    cpu, retries = duty.run_with_retries("case", "* case", lambda shift, ramp, largest: f"{shift} {ramp} {largest}")
    assert bodies == ["0.0 False 4p", "0.0 False 2p"]
    assert cpu == pytest.approx(43.5)
    assert retries == ["step"]


def test_failed_operating_point_shifts_the_start(signoff_run, monkeypatch):
    logs = ["The operating point could not be simulated\nTotal analysis time (seconds) = 9.0\n",
            "Total analysis time (seconds) = 30.0\n"]
    bodies = fake_runs(monkeypatch, signoff_run, logs)
    cpu, retries = duty.run_with_retries("case", "* case", lambda shift, ramp, largest: f"{shift} {ramp} {largest}")
    assert bodies == ["0.0 False 4p", f"{duty.START_SHIFTS_V[0]} False 4p"]
    assert cpu == pytest.approx(39.0) and retries == ["shift"]


def test_failed_operating_points_end_in_a_ramp(signoff_run, monkeypatch):
    failed = "The operating point could not be simulated\nTotal analysis time (seconds) = 2.0\n"
    tries = 1 + len(duty.START_SHIFTS_V)
    logs = [failed] * tries + ["Total analysis time (seconds) = 30.0\n"]
    bodies = fake_runs(monkeypatch, signoff_run, logs)
    cpu, retries = duty.run_with_retries("case", "* case", lambda shift, ramp, largest: f"{shift} {ramp} {largest}")
    assert bodies[-1] == "0.0 True 4p"
    assert [body.split()[1] for body in bodies[:-1]] == ["False"] * tries
    assert retries == ["shift"] * len(duty.START_SHIFTS_V) + ["ramp"]
    assert cpu == pytest.approx(2.0 * tries + 30.0)


def test_other_failure_is_not_retried(signoff_run, monkeypatch):
    fake_runs(monkeypatch, signoff_run, ["Error: unknown subckt\n", "Total analysis time (seconds) = 1\n"])
    with pytest.raises(duty.spicerun.SpiceError):
        duty.run_with_retries("case", "* case", lambda shift, ramp, largest: "deck")


def test_collapse_at_the_smallest_step_fails(signoff_run, monkeypatch):
    fake_runs(monkeypatch, signoff_run, ["Timestep too small\n"] * 3 + ["Total analysis time (seconds) = 1\n"])
    with pytest.raises(duty.spicerun.SpiceError):
        duty.run_with_retries("case", "* case", lambda shift, ramp, largest: "deck")


def test_bias_run_takes_no_supply_ramp(signoff_run, monkeypatch):
    fake_runs(monkeypatch, signoff_run, ["The operating point could not be simulated\n", "Total analysis time (seconds) = 1\n"])
    with pytest.raises(duty.spicerun.SpiceError):
        duty.run_with_retries("bias", "* bias", lambda shift, ramp, largest: "deck", starts=False)


# CASES AND DECKS

def test_every_case_once():
    rows = duty.cases()
    names = [row[0] for row in rows]
    assert len(names) == len(set(names)) == 22
    for tag in duty.FREQUENCIES:
        for preset in duty.PRESETS:
            assert f"{preset}_{tag}_40" in names and f"{preset}_{tag}_60" in names
        for duty_in in (40, 50, 60):
            assert f"lock_{tag}_{duty_in}" in names


def test_start_state_at_the_50_percent_point():
    state = duty.start_state(2.4e9, 0.5, 50.0)
    assert state["vctl"] == pytest.approx(duty.VCTL_AT_50[2.4e9])
    assert (state["vc"] + state["vr"]) / 2 == pytest.approx(duty.COMMON_MODE_V)
    assert set(state) == {"vc", "vr", "vctl"}


def test_start_state_wider_target_lowers_vctl():
    narrow = duty.start_state(3.2e9, 0.5, 45.0)
    wide = duty.start_state(3.2e9, 0.5, 55.0)
    assert wide["vctl"] < duty.VCTL_AT_50[3.2e9] < narrow["vctl"]
    assert wide["vc"] - wide["vr"] < narrow["vc"] - narrow["vr"]


def test_start_state_unknown_frequency_fails():
    with pytest.raises(KeyError):
        duty.start_state(2.8e9, 0.5, 50.0)


def test_deck_sets_one_preset_and_no_uic():
    state = duty.start_state(3.2e9, 0.4, 45.0)
    text = duty.deck(3.2e9, 0.4, "pdn2", state, 10.0, "w")
    assert "vpdn2 pdn2 0 {vdd}" in text
    for other in ("pdn1", "pup1", "pup2"):
        assert f"v{other} {other} 0 0" in text
    assert "uic" not in text
    assert f"v(xpwcl.vctl)={state['vctl']:.5f}" in text
    nodeset = next(line for line in text.splitlines() if line.startswith(".nodeset "))
    assert "v(xpwcl.xvddc.armed)=0 " in nodeset
    assert "v(xpwcl.xctrl.q)=0 " in nodeset


def test_deck_largest_step():
    state = duty.start_state(3.2e9, 0.5, 50.0)
    assert ".tran 2p 10.0n 0 4p" in duty.deck(3.2e9, 0.5, None, state, 10.0, "w")
    assert ".tran 2p 10.0n 0 2p" in duty.deck(3.2e9, 0.5, None, state, 10.0, "w", largest="2p")
    assert f".tran 2p {duty.BIAS_NS}n 0 4p" in duty.bias_deck(3.2e9, "w")


def test_deck_input_duty_and_period():
    text = duty.deck(2.4e9, 0.6, None, duty.start_state(2.4e9, 0.6, 50.0), 10.0, "w")
    pulse = next(line for line in text.splitlines() if line.startswith("vin "))
    words = pulse.replace("(", " ").replace(")", " ").split()
    high, period = float(words[-2]), float(words[-1])
    assert period == pytest.approx(1 / 2.4e9)
    assert (high + 20e-12) / period == pytest.approx(0.6)


def test_deck_starts_the_stage_bias():
    state = duty.start_state(2.4e9, 0.5, 50.0)
    bias = {"pg": 0.42, "fb": 0.17, "nq": 0.5, "nb": 0.49}
    text = duty.deck(2.4e9, 0.5, None, state, 10.0, "w", bias=bias)
    line = next(line for line in text.splitlines() if line.startswith(".ic "))
    assert "v(xpwcl.xctrl.pg)=0.42000" in line
    assert "v(xpwcl.xctrl.nb)=0.49000" in line
    plain = duty.deck(2.4e9, 0.5, None, state, 10.0, "w")
    assert "xctrl" not in next(line for line in plain.splitlines() if line.startswith(".ic "))


def test_bias_deck_clock_and_stage():
    text = duty.bias_deck(3.2e9, "w")
    pulse = next(line for line in text.splitlines() if line.startswith("vin "))
    assert float(pulse.replace(")", " ").split()[-1]) == pytest.approx(1 / 3.2e9)
    assert "xctrl in vctl stby edge vdd 0 duty_ctrl" in text
    assert "uic" not in text


# STAGE BIAS AVERAGE

def test_tail_means_of_a_ripple():
    time = np.linspace(0, 14e-9, 14001)
    ripple = 0.4 + 0.05 * np.sign(np.sin(2 * np.pi * 2.4e9 * time))
    ramp = 0.1 * time / 14e-9
    means = duty.tail_means(time, {"pg": ripple, "nb": ramp}, 1e-9)
    assert means["pg"] == pytest.approx(0.4, abs=0.01)
    assert means["nb"] == pytest.approx(0.1 * 13.5 / 14, abs=1e-4)


def test_tail_means_uses_only_the_window():
    time = np.linspace(0, 10e-9, 1001)
    step = np.where(time < 9e-9, 0.0, 0.6)
    assert duty.tail_means(time, {"fb": step}, 1e-9)["fb"] == pytest.approx(0.6, abs=0.01)
    assert duty.tail_means(time, {"fb": step}, 2e-9)["fb"] == pytest.approx(0.3, abs=0.01)


def test_tail_means_short_run_fails():
    with pytest.raises(duty.BenchError):
        duty.tail_means([0.0, 0.5e-9], {"pg": [0.4, 0.4]}, 1e-9)


def test_tail_means_garbled_trace_fails():
    time = np.linspace(0, 2e-9, 11)
    with pytest.raises(duty.BenchError):
        duty.tail_means(time, {"pg": np.full(10, 0.4)}, 1e-9)
    with pytest.raises(duty.BenchError):
        duty.tail_means(time, {"pg": np.full(11, np.nan)}, 1e-9)


# MISMATCH COPY

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    cells = sorted((ROOT / "build" / "cells").glob("duty_*.spice"))
    if not cells:
        pytest.fail("build/cells has no duty loop leaves (make netlists)")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* cells\n" + "".join(f'.include "{path}"\n' for path in cells))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_mismatch_copy_is_seeded(signoff_run):
    first, count = duty.mismatch_copy(signoff_run, 3, 0.02)
    text_3 = (signoff_run / "mismatch_3.spice").read_text()
    again, _ = duty.mismatch_copy(signoff_run, 3, 0.02)
    assert (signoff_run / "mismatch_3.spice").read_text() == text_3
    duty.mismatch_copy(signoff_run, 4, 0.02)
    assert (signoff_run / "mismatch_4.spice").read_text() != text_3
    assert first == again and count > 300
    top = first.splitlines()[-1].split()
    assert top[0] == "xpwcl" and top[-1].startswith("duty_loop_mm")


def test_mismatch_copy_every_finfet_drawn(signoff_run):
    duty.mismatch_copy(signoff_run, 1, 0.02)
    for line in (signoff_run / "mismatch_1.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Nn" and words[5].startswith(("nmos", "pmos")):
            assert "delvtrand=" in line


def test_mismatch_copy_without_sigma_fails(signoff_run):
    with pytest.raises(Exception):
        duty.mismatch_copy(signoff_run, 1, 0.0)


def test_netlist_sources_follow_includes(tmp_path):
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt leaf a b\n.ends\n")
    middle = tmp_path / "middle.spice"
    middle.write_text(".include leaf.spice\n")
    top = tmp_path / "top.spice"
    top.write_text(f'* top\n.INCLUDE "{middle}"\n')
    assert duty.netlist_sources(top) == [top, middle, leaf]


def test_netlist_sources_missing_include_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text('.include "gone.spice"\n')
    with pytest.raises(duty.BenchError):
        duty.netlist_sources(top)


def test_shift_moves_vc_and_vr_only():
    state = duty.start_state(3.2e9, 0.4, 55.0)
    line = next(l for l in duty.deck(3.2e9, 0.4, "pup2", state, 10.0, "w", shift=1e-3).splitlines()
                if l.startswith(".ic "))
    assert f"v(xpwcl.vc)={state['vc'] + 1e-3:.5f}" in line
    assert f"v(xpwcl.vr)={state['vr'] + 1e-3:.5f}" in line
    assert f"v(xpwcl.vctl)={state['vctl']:.5f}" in line


def test_ramped_deck_starts_every_supply_at_zero():
    text = duty.deck(3.2e9, 0.6, "pup2", duty.start_state(3.2e9, 0.6, 55.0), 10.0, "w", ramp=True)
    ramp = f"pwl(0 0 {duty.RAMP_NS}n {{vdd}})"
    for name in ("vdd vdd", "vbench vbench", "vfl fl_en", "vpup2 pup2"):
        assert f"{name} 0 {ramp}" in text
    assert "vpup1 pup1 0 0" in text
    plain = duty.deck(3.2e9, 0.6, "pup2", duty.start_state(3.2e9, 0.6, 55.0), 10.0, "w")
    assert "pwl" not in plain


def test_failed_case_names_its_ramp_start():
    failures = []
    result = {"label": "pup1_2g4_60", "error": "only 4 cycles measured, 16 needed", "ramp": True}
    assert duty.report(result, failures) is None
    assert failures == ["pup1_2g4_60: only 4 cycles measured, 16 needed, started from a supply ramp"]
    failures = []
    duty.report({**result, "ramp": False}, failures)
    assert failures == ["pup1_2g4_60: only 4 cycles measured, 16 needed"]
