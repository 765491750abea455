import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cosim  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

LOCK_AT = 1e-9
CAP = 60e-9


# DUTY LOOP BUFFERS ALONE

def test_duty_controls_buffer_only_the_duty_loop():
    lines = loop.duty_controls(cosim.controller_lines(buffers=False))
    buffers = [line.split() for line in lines.splitlines() if line.startswith("xbuf_")]
    assert [words[4] for words in buffers] == list(loop.DUTY_CONTROLS)
    assert all(words[-1] == "BUFx2_ASAP7_75t_R" for words in buffers)
    bridge = next(line for line in lines.splitlines() if line.startswith("actl_out "))
    outputs = bridge.split("[")[2].split("]")[0].split()
    assert outputs[:7] == list(cosim.CODE_M)
    assert "ld" in outputs
    assert [name for name in outputs if name.endswith("_d")] == [f"ctl_{node}_d" for node in loop.DUTY_CONTROLS]
    assert "xctl_io" not in lines


def test_duty_controls_without_a_bridge_fail():
    with pytest.raises(loop.LoopError):
        loop.duty_controls("* CONTROLLER\n")


def test_duty_controls_on_buffered_lines_fail():
    with pytest.raises(loop.LoopError):
        loop.duty_controls(cosim.controller_lines(buffers=True))


def test_settle_body_has_no_code_buffers(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    body = loop.settle_body(None, None)
    assert "ctrl_io" not in body
    assert body.count("BUFx2_ASAP7_75t_R") == len(loop.DUTY_CONTROLS)


# END OF THE SETTLING RUN

def held_run(tmp_path, lock):
    """Time axis and lock flag of an RC deck whose lock node follows the given source, run by held_stop."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    deck = tmp_path / "held.sp"
    deck.write_text(f"""* held stop
vlock drive 0 {lock}
rlock drive lock 1k
clock lock 0 1f
.tran 1p {CAP:g} 0 20p
.control
save v(lock)
{loop.held_stop(CAP, 0.35)}
set wr_singlescale
set wr_vecnames
wrdata held.dat v(lock)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    time_axis, values = measure.read_wrdata(tmp_path / "held.dat", ["v(lock)"])
    return time_axis, values


def test_held_lock_ends_the_run_just_after_the_judged_window(tmp_path):
    time_axis, values = held_run(tmp_path, f"pulse(0 0.7 {LOCK_AT:g} 10p 10p 200n 400n)")
    assert time_axis[-1] == pytest.approx(LOCK_AT + loop.HELD_RUN, abs=0.1e-9)
    (start, stop), rise = loop.held_window(time_axis, values, 0.7)
    assert rise == pytest.approx(LOCK_AT, abs=0.02e-9)
    assert stop == pytest.approx(LOCK_AT + loop.LOCK_SETTLE, abs=0.02e-9)
    assert start == pytest.approx(stop - loop.HELD_CYCLES * loop.PERIOD, abs=1e-15)
    assert stop + loop.PERIOD < time_axis[-1] < stop + 2.5 * loop.PERIOD


def test_lock_too_late_runs_to_the_cap_unheld(tmp_path):
    late = CAP - loop.LOCK_SETTLE / 2
    time_axis, values = held_run(tmp_path, f"pulse(0 0.7 {late:g} 10p 10p 200n 400n)")
    assert time_axis[-1] == pytest.approx(CAP)
    span, rise = loop.held_window(time_axis, values, 0.7)
    assert span is None
    assert rise == pytest.approx(late, abs=0.02e-9)


def test_lock_that_falls_runs_to_the_cap(tmp_path):
    time_axis, values = held_run(tmp_path, f"pulse(0 0.7 {LOCK_AT:g} 10p 10p 20n 400n)")
    assert time_axis[-1] == pytest.approx(CAP)
    assert loop.held_window(time_axis, values, 0.7)[0] is None


def test_lock_that_rises_again_ends_after_the_second_rise(tmp_path):
    source = "pwl(0 0 1n 0 1.01n 0.7 5n 0.7 5.01n 0 8n 0 8.01n 0.7)"
    time_axis, values = held_run(tmp_path, source)
    assert time_axis[-1] == pytest.approx(8e-9 + loop.HELD_RUN, abs=0.1e-9)
    (_, stop), rise = loop.held_window(time_axis, values, 0.7)
    assert rise == pytest.approx(8e-9, abs=0.02e-9)
    assert stop == pytest.approx(8e-9 + loop.LOCK_SETTLE, abs=0.02e-9)


def test_no_lock_runs_to_the_cap(tmp_path):
    time_axis, values = held_run(tmp_path, "0")
    assert time_axis[-1] == pytest.approx(CAP)
    assert loop.held_window(time_axis, values, 0.7) == (None, None)


def test_hold_is_four_updates_with_the_judged_cycles_at_its_end():
    assert loop.LOCK_SETTLE == pytest.approx(35e-9)
    assert loop.HELD_RUN == pytest.approx(35.625e-9)
    assert loop.HELD_CYCLES * loop.PERIOD < loop.LOCK_SETTLE
