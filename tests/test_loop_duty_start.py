import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

# Amplifier output with vc = vr and its gain at tt (duty loop notes, Amplifier range)
AMP_BALANCED_TT = 0.318
AMP_GAIN_TT = 7.0


def start_values(line):
    assert line.startswith(".ic ")
    return {name: float(value) for name, value in re.findall(r"v\(xpwcl\.([\w.]+)\)=([-0-9.]+)", line)}


def test_every_start_node_is_set():
    for corner in ("tt", "ss", "ff"):
        values = start_values(loop.duty_start(loop.DUTY_START[corner]))
        assert set(values) == set(loop.DUTY_NODES)


def test_amplifier_holds_the_start_vctl_at_tt():
    values = loop.DUTY_START["tt"]
    held = AMP_BALANCED_TT + AMP_GAIN_TT * (values["vc"] - values["vr"])
    assert held == pytest.approx(values["vctl"], abs=0.005)


def test_strobe_starts_wide_of_its_lock_point():
    # a lower vctl gives a wider strobe; 50% lies near 0.362 V at tt, 0.304 V at ss and 0.394 V at ff
    lock = {"tt": 0.362, "ss": 0.304, "ff": 0.394}
    for corner, vctl in lock.items():
        assert 0.02 < vctl - loop.DUTY_START[corner]["vctl"] < 0.06


def test_missing_start_node_fails():
    values = dict(loop.DUTY_START["tt"])
    del values["xctrl.nb"]
    with pytest.raises(loop.LoopError):
        loop.duty_start(values)


def test_corner_without_a_start_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    with pytest.raises(loop.LoopError):
        loop.duty_wide()
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(loop.LoopError):
        loop.duty_wide()


def test_start_follows_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    line = loop.duty_start(loop.duty_wide())
    assert f"v(xpwcl.vctl)={loop.DUTY_START['ss']['vctl']:.6f}" in line
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    assert loop.duty_start(loop.duty_wide()) != line
