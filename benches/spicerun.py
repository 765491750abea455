"""Run an ngspice deck inside a signoff command bench and read back its measures."""
import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# A singular matrix during gmin stepping is only a warning when source stepping then finds
# the operating point; a point that is never found reports "could not be simulated".
ERROR_PATTERNS = (
    r"^\s*error",
    r"simulation\(s\) aborted",
    r"timestep too small",
    r"could not be simulated",
    r"no such vector",
    r"measure .* failed",
    r"could not find",
    r"unknown subckt",
    r"fatal",
)


# The Icarus shim of d_cosim cannot roll back when ngspice rejects a step after a digital
# event. It reports the reversal and goes on, so a reversal this small is only a timing error.
REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI")
REVERSAL_LIMIT = 1e-12


# Niceness of every ngspice run started here; a bench that is off the sign-off run's critical
# path raises it at its entry point.
NICENESS = 0
_thread = threading.local()


def set_thread_niceness(niceness):
    """Niceness of the ngspice runs started from this thread from now on, for a pool's initializer."""
    _thread.niceness = niceness


def niceness():
    return getattr(_thread, "niceness", NICENESS)


class SpiceError(RuntimeError):
    pass


def lowered(niceness):
    """A preexec_fn that lowers a child's scheduling priority by niceness, or None."""
    return (lambda: os.nice(niceness)) if niceness > 0 else None


def environment():
    """Header, netlist and run folder that signoff hands to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def supply_volts(header_text):
    """The vdd parameter of a corner header."""
    for line in header_text.splitlines():
        words = line.lower().replace("=", " ").split()
        if len(words) >= 3 and words[0] == ".param" and "vdd" in words[1:-1]:
            index = words.index("vdd", 1)
            try:
                return float(words[index + 1])
            except (IndexError, ValueError):
                break
    raise SpiceError("no vdd parameter in the corner header")


def level(name):
    """Path of a built hand-written SPICE level."""
    path = ROOT / "build" / "spice" / f"{name}.spice"
    if not path.exists():
        raise SpiceError(f"{path} is not built (make netlists)")
    return path


def deck_text(title, body, levels=()):
    env = environment()
    lines = [title, f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"']
    lines += [f'.include "{level(name)}"' for name in levels]
    lines.append(body)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def check_log(log):
    for line in log.splitlines():
        reversal = REVERSAL.search(line)
        if reversal and float(reversal.group(1)) - float(reversal.group(2)) <= REVERSAL_LIMIT:
            continue
        for pattern in ERROR_PATTERNS:
            if re.search(pattern, line, re.IGNORECASE):
                raise SpiceError(f"ngspice: {line.strip()}")


def parse_measures(log):
    """Every `name = number` line of an ngspice log, as floats."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)", line, re.IGNORECASE)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run_batch(deck, folder):
    """Run ngspice in batch on deck inside folder, its output into a log beside the deck.

    Returns the exit code, the CPU seconds (user and system) of the ngspice process and the log."""
    deck = Path(deck)
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   preexec_fn=lowered(niceness()))
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime, log_path.read_text()


def run(name, title, body, levels=(), expect=(), timeout=3600):
    """Write DIR/name.sp, run ngspice in batch, check the log, and return its measures.

    Every name in expect must be measured, because a failed .meas keeps no value."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(title, body, levels))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout, preexec_fn=lowered(niceness()))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exit {result.returncode} on {deck}")
    check_log(log)
    values = parse_measures(log)
    missing = [key for key in expect if key.lower() not in values]
    if missing:
        raise SpiceError(f"{deck}: not measured: {', '.join(missing)}")
    return values
