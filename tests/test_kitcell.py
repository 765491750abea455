import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import kitcell  # noqa: E402

CDL = """.SUBCKT INVx9_TEST A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT BUFx9_TEST A VDD VSS Y
MM3 Y AN VSS VSS nmos_rvt w=162.00n l=20n nfin=6
MM2 AN A VSS VSS nmos_rvt w=54.0n l=20n nfin=2
.ENDS
"""


def test_picks_the_named_cell_and_renames_devices():
    text = kitcell.convert(kitcell.extract(CDL, "BUFx9_TEST"))
    assert text.splitlines() == [
        ".subckt BUFx9_TEST a vdd vss y",
        "NMM3 y an vss vss nmos_rvt l=20n nfin=6",
        "NMM2 an a vss vss nmos_rvt l=20n nfin=2",
        ".ends",
    ]


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        kitcell.extract(CDL, "NANDx9_TEST")


def test_cut_off_cell_fails():
    with pytest.raises(ValueError):
        kitcell.extract(CDL.split(".ENDS")[0], "INVx9_TEST")
