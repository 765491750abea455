"""Master and slave at the master's own lock code at 2.4 GHz, over fixed mismatch seeds."""
import math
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
LOAD_MARGIN = 40e-12        # latch and decoder settling after the output falls
WARM_UP = 2                 # periods on the first code before the first measured edge
LOAD_HIGH = 100e-12         # input high time of the period that loads the first code
SETTLE_MARGIN = 1.25        # loading edge of a master deck against the slowest settling seen
SETTLE_GAP = 25e-12
SEEDS = 8
JOBS = 1                     # ngspice processes of one corner, beside the loop and line benches
STEP = line.STEP             # largest time step of every deck, guess and cascade included
GUESS_CODES = [48, 88]
MOST_RUNS = 3                # code windows a seed may take to bracket its lock code
SECTION_NAMES = ("section0", "section1", "section2", "section3", "slave")
# Each master section and the slave with its own copy of a next-section input
TOP = "\n".join(f"x{name} in out tap c0 c1 c2 c3 c4 c5 c6 ld vdd 0 slave" for name in SECTION_NAMES)


class SearchError(RuntimeError):
    pass


# SECTION DECK

def section_deck(codes, instance, period=PERIOD, step=STEP, lead=None):
    """One section with its next-section copy, a new code every input period.

    ld is held high, so each code latch follows the bus while the section output is low.
    The bus moves as the input falls, the latch opens when the output follows, and the
    next rising edge then runs on the new code. That holds while both section edges leave
    the latch and decoder time to settle within half a period, and the bench checks it.
    lead is the time of the loading edge; without it the deck runs WARM_UP periods."""
    lines = [line.supply()]

    # Input clock. Without lead the first edge comes while the chain still settles from the
    # supply ramp and loads nothing. The loading edge loads the first code over whatever code
    # the latches powered up with, and its high time is cut to LOAD_HIGH so that even the
    # longest code lets the latches settle before the first measured edge.
    if lead is None:
        load = (WARM_UP - 0.5) * period
        rises = [(index + 0.5) * period for index in range(WARM_UP + len(codes))]
    else:
        load = lead
        rises = [lead + index * period for index in range(len(codes) + 1)]
    measured = rises[-len(codes):]
    points = ["0 0"]
    for rise in rises:
        fall = rise + (LOAD_HIGH if rise == load else period / 2)
        points += [f"{rise * 1e12:.3f}p 0", f"{(rise + line.EDGE) * 1e12:.3f}p {{vdd}}",
                   f"{fall * 1e12:.3f}p {{vdd}}", f"{(fall + line.EDGE) * 1e12:.3f}p 0"]
    lines += [f"vsrc src 0 pwl({' '.join(points)})",
             "rsrc src drive 50",
             "Nbuf1n mid drive 0 0 nmos_slvt nfin=2\nNbuf1p mid drive vdd vdd pmos_slvt nfin=2",
             "Nbuf2n in mid 0 0 nmos_slvt nfin=8\nNbuf2p in mid vdd vdd pmos_slvt nfin=8",
             "cmid mid 0 {cwire}\ncin in 0 {cwire}",
             instance,
             line.TAP_LOAD.format(name="tap")]

    # Code bus through 1 kohm, up with the supply, and ld high from the start
    ramp = f"0 0 {line.RAMP_START * 1e12:.0f}p 0"
    end = (measured[-1] + period / 2) * 1e12 + 100
    for bit in range(7):
        points = [ramp]
        level = None
        for rise, code in zip(measured, codes):
            new = "{vdd}" if (code >> bit) & 1 else "0"
            moment = (rise - period / 2) * 1e12
            if level is None:
                points.append(f"{line.RAMP_END * 1e12:.0f}p {new}")
            elif new != level:
                points += [f"{moment + 1:.3f}p {level}", f"{moment + 21:.3f}p {new}"]
            level = new
        lines += [f"vb{bit} b{bit} 0 pwl({' '.join(points)} {end:.3f}p {level})",
                  f"rb{bit} b{bit} c{bit} 1k"]
    lines += [f"vbld bld 0 pwl({ramp} {line.RAMP_END * 1e12:.0f}p {{vdd}})", "rbld bld ld 1k"]

    # output pulse of the loading edge, and the end of the settling from the ramp
    lines += [f".meas tran load_rise when v(out)='vdd/2' rise=1 td={load * 1e12:.3f}p",
              f".meas tran load_fall when v(out)='vdd/2' fall=1 td={load * 1e12:.3f}p",
              ".meas tran settle when v(out)='vdd/2' fall=1"]
    for index, rise in enumerate(measured):
        start = rise * 1e12
        lines += [f".meas tran d{index} trig v(in) val='vdd/2' rise=1 td={start:.3f}p "
                  f"targ v(out) val='vdd/2' rise=1 td={start:.3f}p",
                  f".meas tran f{index} trig v(in) val='vdd/2' fall=1 td={start:.3f}p "
                  f"targ v(out) val='vdd/2' fall=1 td={start:.3f}p"]
    lines += [line.tran(step, measured[-1] + period), line.SOLVER]
    return "\n".join(lines)


def section_delays(name, codes, instance, period=PERIOD, step=STEP, lead=None, settles=None):
    """Rising delay in ps for every code; an edge that leaves the code no time to load fails.

    The end of the settling from the ramp, in s, is appended to settles when given."""
    expect = [f"d{i}" for i in range(len(codes))] + [f"f{i}" for i in range(len(codes))]
    values = spicerun.run(name, f"* line mismatch {name}", section_deck(codes, instance, period, step, lead),
                          levels=("section", "slave"), expect=expect + ["load_rise", "load_fall", "settle"])
    check_load(name, values["load_rise"], values["load_fall"], period, lead)
    if settles is not None:
        settles.append(values["settle"])
    table = {}
    for index, code in enumerate(codes):
        rise, fall = values[f"d{index}"], values[f"f{index}"]
        if not (0 < rise < period / 2 - LOAD_MARGIN and 0 < fall < period / 2 - LOAD_MARGIN):
            raise spicerun.SpiceError(f"{name}: code {code} delays {rise * 1e12:.1f} and "
                                      f"{fall * 1e12:.1f} ps leave no time for the code to load")
        table[code] = rise * 1e12
    return table


def check_load(name, rise, fall, period=PERIOD, lead=None):
    """The loading edge must give an output pulse that ends in time for the first measured edge.

    An output still high from the supply ramp at the loading edge shows as a fall before the
    rise, and then the first code was never loaded."""
    load = (WARM_UP - 0.5) * period if lead is None else lead
    if not load < rise < fall < load + period - LOAD_MARGIN:
        raise spicerun.SpiceError(f"{name}: the loading edge gave an output from {rise * 1e12:.1f} to "
                                  f"{fall * 1e12:.1f} ps, which does not load the first code in time")


def master_lead(settles, period=PERIOD):
    """Loading edge for the master decks from the settling times seen so far, or None.

    The chain settles from the top tap down whatever the code, so mismatch moves it little.
    The edge comes at SETTLE_MARGIN times the slowest settling seen plus SETTLE_GAP, and
    never later than in the full warm-up."""
    if not settles:
        return None
    if not all(0 < settle < period * WARM_UP for settle in settles):
        raise SearchError(f"settling times {settles} lie outside the warm-up")
    return min((WARM_UP - 0.5) * period, SETTLE_MARGIN * max(settles) + SETTLE_GAP)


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
    slope = master_slope(measured)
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


def master_slope(measured):
    """Mean master delay a code over the codes measured, in ps."""
    known = sorted(measured)
    if len(known) >= 2:
        slope = (measured[known[-1]] - measured[known[0]]) / (known[-1] - known[0])
    else:
        # about 70% of the delay grows with the code
        slope = 0.7 * measured[known[0]] / max(known[0], 1)
    if slope <= 0:
        raise SearchError("master delay does not grow with code")
    return slope


def upward_limit(measured, target):
    """Highest code worth running above every code measured: the first one past the
    crossing extrapolated from the top code."""
    top = max(measured)
    return top + math.floor((target - measured[top]) / master_slope(measured)) + 1


def window_centre(crossing):
    """Centre of the first code window for a guessed crossing code.

    The window runs one code either side, so rounding brackets a lock code on either side
    of the guess, where the floor would miss one above it."""
    return max(1, min(line.TOP_CODE - 1, round(crossing)))


def master_crossing(master, codes, target=PERIOD_PS):
    """Code, interpolated between the two dither codes, at which the master delay reaches target."""
    low, high = codes
    rise = master[high] - master[low]
    if not (high == low + 1 and rise > 0 and master[low] <= target < master[high]):
        raise SearchError(f"codes {low} and {high} do not bracket {target:.1f} ps")
    return low + (target - master[low]) / rise


def seed_centre(crossings, guess):
    """Window centre for the next seed: the rounded mean of the nominal guess and the
    crossings of the seeds done.

    The crossings keep the fraction that lock codes lose. A median of lock codes 70 and 71
    centred the next window on 70 at tt, and that seed locked at 71."""
    return window_centre(float(np.mean([guess] + list(crossings))))


def lock_codes(run, start, target=PERIOD_PS, most=MOST_RUNS):
    """Dither codes (low, high) and the master delays as {code: ps}.

    run takes a window of codes and returns the master delay at each. A window above every
    code measured ends at the first code past the extrapolated crossing. The codes it keeps
    are measured just as in the full window, and most seeds that miss upwards need one."""
    master = {}
    code = start
    for _ in range(most):
        window = [c for c in range(code - 1, code + 2) if 0 <= c <= line.TOP_CODE and c not in master]
        if master and code > max(master):
            window = [c for c in window if c <= upward_limit(master, target)]
        if not window:
            raise SearchError(f"no code left to run near {code}")
        master.update(run(window))
        code = next_code(master, target)
        if code is None:
            below = max(key for key, value in master.items() if value <= target)
            return (below, below + 1), master
    raise SearchError(f"no lock code bracketed in {most} windows")


def slave_errors(slave, codes, period_ps=PERIOD_PS):
    """Slave delay minus a quarter period at each dither code, in ps."""
    return [slave[code] - period_ps / 4 for code in codes]


# SEEDS

def seed_numbers(text):
    """Seeds to run from LINE_MISMATCH_SEEDS: a count N gives seeds 1 to N, and a range
    such as 22-32 gives those seeds alone, each drawn exactly as in a whole run."""
    text = (text or str(SEEDS)).strip()
    match = re.fullmatch(r"(\d+)(?:\s*-\s*(\d+))?", text)
    if not match:
        raise SearchError(f"seeds {text!r}: give a count or a range such as 22-32")
    first, last = (1, int(match.group(1))) if match.group(2) is None else map(int, match.groups())
    if first < 1 or last < first + 1:
        raise SearchError(f"seeds {text!r}: two seeds or more, numbered from 1, are needed for a sigma")
    return list(range(first, last + 1))


def worker_count(text):
    """Parallel ngspice runs from LINE_MISMATCH_JOBS, one by default."""
    text = (text or str(JOBS)).strip()
    if not text.isdigit() or int(text) < 1:
        raise SearchError(f"jobs {text!r}: give a whole number of 1 or more")
    return int(text)


def step_size(text):
    """Largest time step in seconds from LINE_MISMATCH_STEP_PS, in ps, 1 ps by default."""
    if text is None or not text.strip():
        return STEP
    try:
        step = float(text) * 1e-12
    except ValueError:
        raise SearchError(f"step {text!r}: give a number of ps") from None
    if not 0 < step <= PERIOD / 50:
        raise SearchError(f"step {text!r}: give a positive number of ps up to a fiftieth of the period")
    return step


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
    seeds = seed_numbers(os.environ.get("LINE_MISMATCH_SEEDS"))
    jobs = worker_count(os.environ.get("LINE_MISMATCH_JOBS"))
    step = step_size(os.environ.get("LINE_MISMATCH_STEP_PS"))
    levels = [spicerun.level(name) for name in ("section", "master", "slave")]
    sources = cell_sources(env["SIGNOFF_NETLIST"]) + levels
    print(f"sigvt_mv = {sigvt * 1e3:.1f}")
    print(f"seeds = {len(seeds)}")
    print(f"# seeds {seeds[0]} to {seeds[-1]}, {jobs} parallel run(s), largest step {step * 1e12:g} ps")

    # FIRST GUESS FROM THE NOMINAL SLAVE
    guess = line.measure("lm_guess", GUESS_CODES, PERIOD, step=step)
    crossing = line.crossing_code(guess, PERIOD_PS / 4)
    start = window_centre(crossing)
    print(f"# nominal slave crosses a quarter period near code {crossing:.2f}")

    # SEEDS
    # The master is run section by section, each into its own next-section copy and from the
    # same buffer as the slave; the four delays add up to the master delay.
    # The slave keeps the full warm-up, which runs its lower dither code after a period on
    # that code at tt. The master decks load their first code as soon as the chain has
    # settled, so their first code follows a period on the power-up code instead, which
    # moved it by 0.13 ps in a section at tt; the codes after it moved by 0.001 ps.
    crossings = []
    settles = []

    def one_seed(seed):
        copies, top, devices = mismatch.draw(sources, TOP, seed, sigvt)
        path = folder / f"line_seed{seed}.spice"
        path.write_text(copies)
        instances = dict(zip(SECTION_NAMES, top.splitlines()))

        def delays(name, codes, lead=None):
            return section_delays(f"lm_seed{seed}_{name}_{codes[0]}", codes, f'.include "{path}"\n{instances[name]}',
                                  step=step, lead=lead, settles=settles)

        def window(codes):
            tables = [delays(name, codes, master_lead(settles)) for name in SECTION_NAMES[:4]]
            return {code: sum(table[code] for table in tables) for code in codes}

        # the slave runs at the two dither codes alone
        codes, masters = lock_codes(window, seed_centre(crossings, crossing))
        crossings.append(master_crossing(masters, codes))
        slave = delays("slave", list(codes))
        return seed, len(devices), codes, masters, slave

    # NOMINAL CASCADE
    # The whole line in one deck, each part on its own receiver output, gives what running the
    # sections apart leaves out: the receiver's edge at the first section and at the slave.
    spread = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        cascade = pool.submit(line.cascade, "lm_cascade", start, step=step)
        for seed, count, codes, masters, slave in pool.map(one_seed, seeds):
            print(f"# seed {seed}, sigvt {sigvt * 1e3:.1f} mV a fin, {count} devices drawn")
            for code, error in zip(codes, slave_errors(slave, codes)):
                print(f"#   code {code}: master {masters[code]:.3f} ps, slave {slave[code]:.3f} ps")
                print(f"slave_error_ps = {error:.3f}", flush=True)
            spread.append(line.slave_against_master(slave[codes[0]], masters[codes[0]]))

        master, slave = cascade.result()

    spread = np.array(spread)
    print(f"slave_minus_quarter_master_sigma_ps = {np.std(spread, ddof=1):.3f}")
    print(f"slave_minus_quarter_master_worst_ps = {spread[np.argmax(np.abs(spread))]:.3f}")
    lead = master_lead(settles)
    print(f"# chain settled by {max(settles) * 1e12:.1f} ps, master decks loaded at {lead * 1e12:.1f} ps")
    print(f"# nominal cascade at code {start}: master {master:.3f} ps, slave {slave:.3f} ps")
    print(f"cascade_slave_minus_quarter_master_ps = {line.slave_against_master(slave, master):.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    # In the sign-off run these runs have slack, so they leave the cores to the loop bench's
    # line table, calibration and settling run, which set the length of the check.
    spicerun.NICENESS = 10
    try:
        main()
    except (spicerun.SpiceError, mismatch.MismatchError, SearchError, ValueError) as error:
        print(f"line_mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
