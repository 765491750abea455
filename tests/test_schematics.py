import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("generator", ["line_cells.py", "pwcl_cells.py"])
def test_committed_schematics_match_their_generator(tmp_path, generator):
    subprocess.run([sys.executable, generator, str(tmp_path)], cwd=ROOT / "tools", check=True)
    written = sorted(tmp_path.glob("*.sch"))
    assert written
    for path in written:
        assert path.read_text() == (ROOT / "cells" / path.name).read_text(), path.name
