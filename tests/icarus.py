import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def run_bench(folder, text, sources=(), **parameters):
    """Compile text as module tb with the RTL and extra sources, run it in folder, and return the
    vvp run and its RESULT name=value lines as integers."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog or vvp not found")
    bench = folder / "tb.sv"
    bench.write_text(text)
    image = folder / "tb.vvp"
    overrides = [f"-Ptb.{name}={value}" for name, value in parameters.items()]
    build = subprocess.run(["iverilog", "-g2012", "-s", "tb", *overrides, "-o", str(image), str(bench), *RTL,
                            *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60, cwd=folder)
    results = {name: int(value) for name, value in re.findall(r"^RESULT (\w+)=(-?\d+)$", run.stdout, re.MULTILINE)}
    return run, results
