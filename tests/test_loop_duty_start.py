import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402


def start_values(line):
    assert line.startswith(".ic ")
    return {name: float(value) for name, value in re.findall(r"v\(xpwcl\.([\w.]+)\)=([-0-9.]+)", line)}


def test_every_start_node_is_set():
    values = start_values(loop.duty_start(loop.DUTY_WIDE, corner="tt", supply=0.7))
    assert set(values) == set(loop.DUTY_NODES)


def test_strobe_starts_wide():
    # vc below vr drives vctl down, which widens the strobe
    for corner in loop.STAGE_BIAS:
        values = start_values(loop.duty_start(loop.DUTY_WIDE, corner=corner, supply=0.7))
        assert -0.02 < values["vc"] - values["vr"] < -0.005


def test_supply_referred_node_is_lowered_by_the_supply():
    values = start_values(loop.duty_start(loop.DUTY_WIDE, corner="ss", supply=0.665))
    assert values["xctrl.pg"] == pytest.approx(loop.STAGE_BIAS["ss"]["xctrl.pg"] - 0.665, abs=1e-6)
    assert values["xctrl.nq"] == pytest.approx(loop.STAGE_BIAS["ss"]["xctrl.nq"], abs=1e-6)


def test_corner_bias_differs():
    tt = start_values(loop.duty_start(loop.DUTY_WIDE, corner="tt", supply=0.7))
    ss = start_values(loop.duty_start(loop.DUTY_WIDE, corner="ss", supply=0.7))
    assert tt["xctrl.nq"] != ss["xctrl.nq"]


def test_corner_without_a_stage_bias_fails():
    with pytest.raises(loop.LoopError):
        loop.duty_start(loop.DUTY_WIDE, corner="nocorner", supply=0.7)


def test_missing_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(loop.LoopError):
        loop.duty_start(loop.DUTY_WIDE, supply=0.7)
