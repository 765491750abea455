import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import mismatch  # noqa: E402

LIBRARY = ROOT / "tests" / "cases" / "mismatch_library.spice"


def write(tmp_path, text, name="lib.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_every_instance_gets_its_own_copy_and_offsets():
    netlist, top, devices = mismatch.draw([LIBRARY], "xa in out vdd 0 pair\nxb in out2 vdd 0 pair", 1, 0.02)
    assert len(devices) == 8
    assert len({offset for *_, offset in devices}) == 8
    assert netlist.count(".subckt pair_mm") == 2
    assert netlist.count(".subckt inv_mm") == 4
    assert top.splitlines()[0].endswith("pair_mm0")
    assert "pair_mm" in top.splitlines()[1] and not top.splitlines()[1].endswith("pair_mm0")
    paths = [path for path, *_ in devices]
    assert "xa.xfirst.Nn" in paths and "xb.xsecond.Np" in paths
    assert "{cwire}" in netlist


def test_offsets_written_on_the_device_lines():
    netlist, _, devices = mismatch.draw([LIBRARY], "xa in out vdd 0 inv", 3, 0.02)
    lines = [line for line in netlist.splitlines() if line.startswith("N")]
    for line, (_, model, nfin, offset) in zip(lines, devices):
        assert line.endswith(f"delvtrand={offset:.6e}")
        assert model in line and nfin == 4


def test_sigma_falls_with_the_root_of_fin_count(tmp_path):
    devices_text = "\n".join(f"N{index} d g s b nmos_rvt nfin=4" for index in range(2000))
    library = write(tmp_path, f".subckt big d g s b\n{devices_text}\n.ends\n")
    _, _, devices = mismatch.draw([library], "x1 d g s b big", 7, 0.02)
    offsets = np.array([offset for *_, offset in devices])
    assert np.std(offsets) == pytest.approx(0.010, rel=0.1)
    assert abs(np.mean(offsets)) < 0.001


def test_same_seed_same_draw_other_seed_other_draw():
    first = mismatch.draw([LIBRARY], "xa in out vdd 0 pair", 5, 0.02)
    again = mismatch.draw([LIBRARY], "xa in out vdd 0 pair", 5, 0.02)
    other = mismatch.draw([LIBRARY], "xa in out vdd 0 pair", 6, 0.02)
    assert first == again
    assert first[2] != other[2]


def test_top_lines_other_than_instances_pass_through():
    top = "vdd vdd 0 0.7\nxa in out vdd 0\n+ pair\n.ic v(xa.mid)=0"
    _, written, _ = mismatch.draw([LIBRARY], top, 1, 0.02)
    lines = written.splitlines()
    assert lines[0] == "vdd vdd 0 0.7"
    assert lines[1].startswith("xa in out vdd 0 pair_mm")
    assert lines[2] == ".ic v(xa.mid)=0"


@pytest.mark.parametrize("text, message", [
    (".subckt c a\nN1 a a 0 0 nmos_lvt\n.ends\n", "no nfin"),
    (".subckt c a\nN1 a a 0 0 nmos_lvt nfin=two\n.ends\n", "not a number"),
    (".subckt c a\nN1 a a 0 0 nmos_lvt nfin=2 delvtrand=0.01\n.ends\n", "already"),
    (".subckt c a\nN1 a a 0 0 nmos_lvt nfin=2\n", "no .ends"),
    (".subckt c a\n.subckt d a\n.ends\n", "nested"),
    (".subckt c a\nxq a missing\n.ends\n", "not defined"),
    (".subckt c a\nR1 a 0 1k\n.ends\n", "no FinFET"),
])
def test_garbled_libraries_fail(tmp_path, text, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.draw([write(tmp_path, text)], "x1 a c", 1, 0.02)


def test_missing_source_and_bad_sigma_fail(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="not found"):
        mismatch.draw([tmp_path / "absent.spice"], "x1 a c", 1, 0.02)
    with pytest.raises(mismatch.MismatchError, match="positive"):
        mismatch.draw([LIBRARY], "xa in out vdd 0 inv", 1, 0.0)
    with pytest.raises(mismatch.MismatchError, match="not defined"):
        mismatch.draw([LIBRARY], "xa in out vdd 0 nokit_inv", 1, 0.02)
