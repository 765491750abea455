import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cosim  # noqa: E402
import loop  # noqa: E402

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

def held_run_end(tmp_path, lock):
    """Last time point of an RC deck whose lock node follows the given source."""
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
print time[length(time) - 1]
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    for line in result.stdout.splitlines():
        if line.startswith("time[length(time) - 1] ="):
            return float(line.split("=")[1])
    raise AssertionError(f"no end time printed:\n{result.stdout}{result.stderr}")


def test_held_lock_ends_the_run(tmp_path):
    end = held_run_end(tmp_path, f"pulse(0 0.7 {LOCK_AT:g} 10p 10p 200n 400n)")
    assert end == pytest.approx(LOCK_AT + loop.HELD_RUN, abs=0.1e-9)


def test_lock_that_falls_runs_to_the_cap(tmp_path):
    assert held_run_end(tmp_path, f"pulse(0 0.7 {LOCK_AT:g} 10p 10p 20n 400n)") == pytest.approx(CAP)


def test_lock_that_rises_again_ends_after_the_second_rise(tmp_path):
    source = "pwl(0 0 1n 0 1.01n 0.7 5n 0.7 5.01n 0 8n 0 8.01n 0.7)"
    assert held_run_end(tmp_path, source) == pytest.approx(8e-9 + loop.HELD_RUN, abs=0.1e-9)


def test_no_lock_runs_to_the_cap(tmp_path):
    assert held_run_end(tmp_path, "0") == pytest.approx(CAP)


def test_held_run_covers_the_judged_window():
    assert loop.HELD_RUN > loop.LOCK_SETTLE + (loop.HELD_CYCLES + 1) * loop.PERIOD
    assert loop.HELD_RUN < loop.LOCK_SETTLE + (loop.HELD_CYCLES + 1) * loop.PERIOD + 2 * loop.LOGIC_PERIOD
