"""Master and slave at the master's own lock code at 2.4 GHz, over fixed mismatch seeds."""
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402
import mismatch  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 1 / 2.4e9
PERIOD_PS = PERIOD * 1e12
SEEDS = 8
GUESS_CODES = [40, 64, 88, 112]
MOST_RUNS = 4             # master runs a seed may take to bracket its lock code
TOP = ("xmaster in out tap c0 c1 c2 c3 c4 c5 c6 ld vdd 0 master\n"
       "xslave in out tap c0 c1 c2 c3 c4 c5 c6 ld vdd 0 slave")


class SearchError(RuntimeError):
    pass


# LOCK CODE SEARCH

def next_code(measured, target):
    """Next code to run, or None once two adjacent codes bracket the target.

    measured maps code to master delay in ps. The dither codes are the highest code at or
    below the target and the one above it."""
    if not measured:
        raise SearchError("nothing measured")
    low = [code for code, delay in measured.items() if delay <= target]
    high = [code for code, delay in measured.items() if delay > target]
    below = max(low) if low else None
    above = min(high) if high else None
    if below is not None and above is not None:
        if above < below:
            raise SearchError(f"master delay falls with code between {above} and {below}")
        if above == below + 1:
            return None
        share = (target - measured[below]) / (measured[above] - measured[below])
        return min(above - 1, max(below + 1, below + round(share * (above - below))))
    known = sorted(measured)
    if len(known) >= 2:
        slope = (measured[known[-1]] - measured[known[0]]) / (known[-1] - known[0])
    else:
        # about 70% of the delay grows with the code
        slope = 0.7 * measured[known[0]] / max(known[0], 1)
    if slope <= 0:
        raise SearchError("master delay does not grow with code")
    if below is not None:
        jump = max(1, round((target - measured[below]) / slope))
        code = below + jump
        if code > line.TOP_CODE:
            raise SearchError(f"master delay at code {line.TOP_CODE} is below {target:.1f} ps")
        return code
    jump = max(1, round((measured[above] - target) / slope))
    code = above - jump
    if code < 0:
        raise SearchError(f"master delay at code 0 is above {target:.1f} ps")
    return code


def lock_codes(run, start, target=PERIOD_PS, most=MOST_RUNS):
    """Dither codes (low, high) and every master delay measured, as {code: ps}.

    run takes a list of codes and returns their delays; each call measures a code and the
    one above it, because a run's operating point costs more than a second code."""
    measured = {}
    code = start
    for _ in range(most):
        codes = [code] if code + 1 in measured or code == line.TOP_CODE else [code, code + 1]
        measured.update(run([c for c in codes if c not in measured]))
        code = next_code(measured, target)
        if code is None:
            below = max(key for key, value in measured.items() if value <= target)
            return (below, below + 1), measured
    raise SearchError(f"no lock code bracketed in {most} runs")


def slave_errors(slave, codes, period_ps=PERIOD_PS):
    """Slave delay minus a quarter period at each dither code, in ps."""
    return [slave[code] - period_ps / 4 for code in codes]


# NETLIST

def cell_sources(netlist):
    """The files that the signoff netlist includes, and the netlist itself."""
    paths = [Path(netlist)]
    for text_line in Path(netlist).read_text().splitlines():
        match = re.match(r"\s*\.include\s+[\"']?([^\"'\s]+)", text_line, re.IGNORECASE)
        if match:
            paths.append(Path(match.group(1)))
    return paths


def main():
    env = spicerun.environment()
    folder = Path(env["SIGNOFF_DIR"])
    sigvt = float(os.environ.get("SIGNOFF_SIGVT", "nan"))
    if not sigvt > 0:
        raise SearchError("SIGNOFF_SIGVT is not set")
    seeds = int(os.environ.get("LINE_MISMATCH_SEEDS", SEEDS))
    if seeds < 2:
        raise SearchError("two seeds or more are needed for a sigma")
    levels = [spicerun.level(name) for name in ("section", "master", "slave")]
    sources = cell_sources(env["SIGNOFF_NETLIST"]) + levels
    print(f"sigvt_mv = {sigvt * 1e3:.1f}")
    print(f"seeds = {seeds}")

    # FIRST GUESS FROM THE NOMINAL SLAVE
    guess = line.measure("lm_guess", GUESS_CODES, PERIOD)
    start = max(0, min(line.TOP_CODE - 1, int(line.crossing_code(guess, PERIOD_PS / 4))))

    # SEEDS
    def one_seed(seed):
        copies, top, devices = mismatch.draw(sources, TOP, seed, sigvt)
        path = folder / f"line_seed{seed}.spice"
        path.write_text(copies)
        master_line, slave_line = top.splitlines()

        def master(codes):
            return line.measure(f"lm_seed{seed}_master_{codes[0]}", codes, PERIOD,
                                f'.include "{path}"\n{master_line}', master=True)

        codes, masters = lock_codes(master, start)
        slave = line.measure(f"lm_seed{seed}_slave", list(codes), PERIOD, f'.include "{path}"\n{slave_line}')
        return seed, len(devices), codes, masters, slave

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one_seed, range(1, seeds + 1)))

    spread = []
    for seed, count, codes, masters, slave in results:
        print(f"# seed {seed}, sigvt {sigvt * 1e3:.1f} mV a fin, {count} devices drawn")
        for code, error in zip(codes, slave_errors(slave, codes)):
            print(f"#   code {code}: master {masters[code]:.3f} ps, slave {slave[code]:.3f} ps")
            print(f"slave_error_ps = {error:.3f}")
        spread.append(line.slave_against_master(slave[codes[0]], masters[codes[0]]))

    spread = np.array(spread)
    print(f"slave_minus_quarter_master_sigma_ps = {np.std(spread, ddof=1):.3f}")
    print(f"slave_minus_quarter_master_worst_ps = {spread[np.argmax(np.abs(spread))]:.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, mismatch.MismatchError, SearchError, ValueError) as error:
        print(f"line_mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
