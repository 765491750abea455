import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import wireload  # noqa: E402

NAND_PAIR = """.subckt pair a b y vdd vss
N1 mid a vss vss nmos_rvt nfin=2
N2 y b mid vss nmos_rvt nfin=2
N3 y a vdd vdd pmos_rvt nfin=2
X1 y z vdd vss inv
R1 z
+ w {1k*rfac}
.ends
"""


def wire_caps(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith("Cwire")]


def test_internal_nets_get_one_cap_each():
    assert wire_caps(wireload.add_wire_caps(NAND_PAIR)) == ["mid", "z", "w"]


def test_ports_and_ground_get_none():
    caps = wire_caps(wireload.add_wire_caps(NAND_PAIR.replace("vss vss nmos", "0 0 nmos", 1)))
    assert "0" not in caps and "y" not in caps and "vdd" not in caps


def test_caps_sit_inside_their_subcircuit():
    lines = wireload.add_wire_caps(NAND_PAIR).splitlines()
    assert lines.index(".ends") > max(i for i, line in enumerate(lines) if line.startswith("Cwire"))


def test_missing_ends_fails():
    with pytest.raises(ValueError):
        wireload.add_wire_caps(NAND_PAIR.replace(".ends\n", ""))


def test_unknown_device_fails():
    with pytest.raises(ValueError):
        wireload.add_wire_caps(".subckt s a vdd vss\nQ1 a b c npn\n.ends\n")
