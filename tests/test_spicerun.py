import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402


def test_measures_are_read_by_name():
    log = "tpd                 =  1.227860e-11 targ=  2.9e-09 trig=  2.98e-09\nwidth = -3.5e-12\n"
    assert spicerun.parse_measures(log) == {"tpd": pytest.approx(1.22786e-11), "width": pytest.approx(-3.5e-12)}


@pytest.mark.parametrize("line", [
    "Error: measure  tpd  trig(TRIG) : bad syntax",
    "doAnalyses: TRAN:  Timestep too small; time = 1.4675e-08",
    "run simulation(s) aborted",
    "Error: The operating point could not be simulated successfully.",
    "Error: time reversal (1.2e-07->1.1e-07) in Icarus Shim VPI!",
])
def test_errors_in_the_log_fail(line):
    with pytest.raises(spicerun.SpiceError):
        spicerun.check_log("Note: fine\n" + line + "\n")


def test_femtosecond_reversal_passes():
    spicerun.check_log("Error: time reversal (1.23777963e-07->1.2377795e-07) in Icarus Shim VPI!\n")


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spicerun.SpiceError):
        spicerun.environment()


def test_singular_matrix_while_stepping_is_a_warning():
    spicerun.check_log("Warning: singular matrix:  check node n.x1.n1#t\nNote: Source stepping completed\n")


# SUPPLY

def test_supply_from_header():
    header = "* corner\n.param vdd=0.665 rfac=1.2 cfac=1.2\n.temp 125\n"
    assert spicerun.supply_volts(header) == pytest.approx(0.665)


def test_supply_several_parameters_a_line():
    assert spicerun.supply_volts(".param rfac=0.8 vdd = 0.735 cfac=0.8\n") == pytest.approx(0.735)


def test_supply_missing_fails():
    with pytest.raises(spicerun.SpiceError):
        spicerun.supply_volts(".param rfac=1\n.temp 25\n")


@pytest.mark.parametrize("header", [".param vdd=abc\n", ".param vdd\n"])
def test_supply_garbled_fails(header):
    with pytest.raises(spicerun.SpiceError):
        spicerun.supply_volts(header)


def test_batch_run_writes_its_log_beside_the_deck(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    code, cpu, log = spicerun.run_batch(deck, tmp_path)
    assert code == 0
    assert cpu >= 0
    assert "7.5" in log
    assert (tmp_path / "divider.log").read_text() == log


def test_batch_run_of_a_broken_deck_is_caught(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nx1 a b nosuchcell\n.op\n.end\n")
    code, _, log = spicerun.run_batch(deck, tmp_path)
    with pytest.raises(spicerun.SpiceError):
        if code != 0:
            raise spicerun.SpiceError(f"exit {code}")
        spicerun.check_log(log)


@pytest.fixture
def niceness_probe(tmp_path, monkeypatch):
    """A stand-in ngspice on the PATH that records its own niceness and prints x = 1.

    Returns a function that reads the niceness of its last run."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nnice > niceness.txt\necho 'x = 1'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    return lambda: int((tmp_path / "niceness.txt").read_text())


def test_batch_run_at_lower_priority(tmp_path, monkeypatch, niceness_probe):
    deck = tmp_path / "any.sp"
    deck.write_text("* any\n.end\n")
    base = os.nice(0)
    monkeypatch.setattr(spicerun, "NICENESS", 7)
    code, _, _ = spicerun.run_batch(deck, tmp_path)
    assert code == 0
    assert niceness_probe() == min(base + 7, 19)
    monkeypatch.setattr(spicerun, "NICENESS", 0)
    code, _, _ = spicerun.run_batch(deck, tmp_path)
    assert niceness_probe() == base


def test_run_at_the_module_niceness(tmp_path, monkeypatch, niceness_probe):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    base = os.nice(0)
    monkeypatch.setattr(spicerun, "NICENESS", 5)
    assert spicerun.run("any", "* any", "", expect=("x",)) == {"x": 1.0}
    assert niceness_probe() == min(base + 5, 19)
    monkeypatch.setattr(spicerun, "NICENESS", 0)
    spicerun.run("any", "* any", "")
    assert niceness_probe() == base


def test_thread_niceness_stays_in_its_thread():
    import threading
    seen = {}

    def worker():
        spicerun.set_thread_niceness(10)
        seen["worker"] = spicerun.niceness()

    thread = threading.Thread(target=worker)
    thread.start()
    thread.join()
    assert seen["worker"] == 10
    assert spicerun.niceness() == spicerun.NICENESS == 0
