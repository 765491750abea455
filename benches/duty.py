import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun

# Presets in the order they are written, after the lock at 50%
PRESETS = (("pdn1", 47.5), ("pdn2", 45.0), ("pup1", 52.5), ("pup2", 55.0))
CONTROLS = ("pdn1", "pdn2", "pup1", "pup2")
FREQUENCIES = {"3g2": 3.2e9, "2g4": 2.4e9}
INPUT_DUTIES = (0.4, 0.6)
TARGET_PCT = 50.0

# RUN SETS
# The end preset on the far side of each input duty sits nearest the stage's range end.
END_PRESET = {0.4: "pup2", 0.6: "pdn2"}
SEED_FREQUENCY = "3g2"
SETS = ("ci", "presets")
SEED_COUNTS = {"ci": 12, "presets": 48}

# SCHEDULE
# stby falls at EXIT_NS and the clock restarts on a low phase CLOCK_DELAY_NS later.
# The lock case gets the duty's share of relock, and each preset the settling of a 2.5%
# step at a 20 MHz loop bandwidth, both followed by the cycles of the figure.
EXIT_NS = 1.0
CLOCK_DELAY_NS = 0.25
LOCK_NS = 40.0
SETTLE_NS = 35.0
# The slowest relock from standby exit measured so far is 42 ns (ss, 3g2_60), and that lock
# case was still drifting at 40 ns, so a seed settles for 50 ns before its 16 cycles.
SEED_LOCK_NS = 50.0
AVERAGE_CYCLES = 16
DRIFT_LIMIT_PCT = 0.25
RELOCK_BAND_PCT = 1.5
# Fast lock off leaves the full rail-to-rail error to the base pump current alone.
SLOW_LOCK_NS = 300.0
JOBS = 3

EDGE_NS = 0.02
STEP = "2p"
# A rejected time point never recovers in these decks (the step falls to 1e-23 s), and the
# present control stage's edges cause one at 4 ps now and then, so such a run is repeated at 2 ps.
LARGEST_STEPS = ("4p", "2p")
STEP_COLLAPSED = "timestep too small"
# With stby high every node of the loop hangs between off devices, and the operating point is
# found only with a path to ground on each node. 1 GOhm puts 0.35 nA on vc and vr against the
# pumps' 37 uA.
SHUNT = ".options rshunt=1e9"

SAVED = ("strobe", "win", "xpwcl.vc", "xpwcl.vr", "xpwcl.vctl")


class BenchError(RuntimeError):
    pass


class RunFailed(spicerun.SpiceError):
    """A failed ngspice run, with the CPU it took and its log."""

    def __init__(self, message, cpu, log):
        super().__init__(message)
        self.cpu = cpu
        self.log = log


# MEASUREMENTS

def final_duty(starts, duties, cycles):
    """Mean duty of the last cycles, and its drift: the mean of the last half of
    them less the mean of the first half."""
    if cycles < 2:
        raise BenchError("need at least two cycles to average")
    if len(duties) < cycles or len(starts) != len(duties):
        raise BenchError(f"only {len(duties)} cycles measured, {cycles} needed")
    tail = np.asarray(duties[-cycles:], dtype=float)
    if not np.all(np.isfinite(tail)):
        raise BenchError("a duty is not a number")
    half = cycles // 2
    return float(tail.mean()), float(tail[half:].mean() - tail[:half].mean())


def segment_cycles(starts, duties, start, stop):
    """The cycles that begin at or after start and end by stop, for a nominal period of
    the cycles themselves."""
    starts = np.asarray(starts, dtype=float)
    duties = np.asarray(duties, dtype=float)
    if starts.shape != duties.shape:
        raise BenchError("cycle starts and duties differ in length")
    if not stop > start:
        raise BenchError("empty segment")
    ends = np.append(starts[1:], np.inf)
    kept = (starts >= start) & (ends <= stop)
    return starts[kept], duties[kept]


def relock_time(starts, duties, target, band, exit_time, stop):
    """Time from exit_time to the start of the first cycle after which every cycle up to stop
    lies within target +/- band. A segment that ends outside the band raises."""
    starts, duties = segment_cycles(starts, duties, exit_time, stop)
    if starts.size == 0:
        raise BenchError("no strobe cycle after standby exit")
    outside = np.nonzero(np.abs(duties - target) > band)[0]
    if outside.size and outside[-1] == starts.size - 1:
        raise BenchError(f"duty still outside {target:g} +/- {band:g}% at the end of the segment")
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(starts[first] - exit_time)


def nearest_limit(cases, errors):
    """The case of cases nearest the limit: a case that failed or is missing from errors,
    else the one with the largest |error|. Ties go to the first case in sorted order."""
    if not cases:
        raise BenchError("no case to choose from")

    def distance(case):
        error = errors.get(case)
        return (1, 0.0) if error is None else (0, abs(error))

    return max(sorted(cases, key=str), key=distance)


def high_fraction(time, values, level, start, stop):
    """Fraction of the time from start to stop that values spend above level."""
    time, values = measure.window(time, values, start, stop)
    if time.size < 2:
        raise BenchError("fewer than two samples in the window")
    steps = np.diff(time)
    above = values[:-1] > level
    # Both sums over the same steps, so that a flag held high reads exactly 1.
    high = np.sum(steps[above])
    return float(high / (high + np.sum(steps[~above])))


# SCHEDULE

def period_ns(frequency):
    return 1e9 / frequency


def schedule(frequency, presets, lock_ns=LOCK_NS):
    """Segments of one run as (preset or None, target %, start ns, stop ns)."""
    figure_ns = AVERAGE_CYCLES * period_ns(frequency)
    stop = EXIT_NS + lock_ns + figure_ns
    segments = [(None, TARGET_PCT, EXIT_NS, stop)]
    targets = dict(PRESETS)
    for preset in presets:
        if preset not in targets:
            raise BenchError(f"no preset {preset}")
        start, stop = stop, stop + SETTLE_NS + figure_ns
        segments.append((preset, targets[preset], start, stop))
    return segments


def seed_schedule(frequency, preset, lock_ns=SEED_LOCK_NS):
    """The one segment of a seed: from standby exit to its target, with preset (or None for
    50%) already written in standby."""
    targets = dict(PRESETS)
    if preset is not None and preset not in targets:
        raise BenchError(f"no preset {preset}")
    target = TARGET_PCT if preset is None else targets[preset]
    return [(preset, target, EXIT_NS, EXIT_NS + lock_ns + AVERAGE_CYCLES * period_ns(frequency))]


def run_name(frequency_tag, duty_in):
    return f"{frequency_tag}_{round(duty_in * 100)}"


def runs():
    return [(run_name(tag, duty_in), frequency, duty_in)
            for tag, frequency in FREQUENCIES.items() for duty_in in INPUT_DUTIES]


def run_presets(run_set, frequency_tag, duty_in):
    """Presets written in turn after the lock at 50%, by set, clock and input duty.
    The 3.2 GHz runs of the presets set take the end preset first, as in the ci set, and then
    the middle presets from the nearer one, so that no step exceeds 5%."""
    if run_set not in SETS:
        raise BenchError(f"no run set {run_set}")
    if duty_in not in END_PRESET:
        raise BenchError(f"no end preset for {duty_in:g} input")
    if frequency_tag != SEED_FREQUENCY:
        return [] if run_set == "ci" else [name for name, _ in PRESETS]
    end = END_PRESET[duty_in]
    if run_set == "ci":
        return [end]
    middle = ["pup1", "pdn1"] if end == "pup2" else ["pdn1", "pup1"]
    return [end] + middle


def seed_cases(name_of_duty):
    """The nominal cases each seed group chooses from: the 3.2 GHz lock cases, and the
    3.2 GHz end-preset cases, as (run, preset or None)."""
    lock = [(name_of_duty[duty_in], None) for duty_in in INPUT_DUTIES]
    preset = [(name_of_duty[duty_in], END_PRESET[duty_in]) for duty_in in INPUT_DUTIES]
    return lock, preset


def other_case(cases, errors):
    """The case of a pair that nearest_limit does not choose."""
    if len(set(cases)) != 2:
        raise BenchError(f"{len(set(cases))} distinct cases, two needed")
    nearest = nearest_limit(cases, errors)
    return next(case for case in cases if case != nearest)


def seed_groups(count):
    """Seed numbers of the three groups, a third of 1 to count each: lock at 50% on the lock
    case nearest the limit, end preset written, lock at 50% on the other lock case."""
    if count < 0:
        raise BenchError("negative seed count")
    if count % 3:
        raise BenchError(f"{count} seeds do not split into three equal groups")
    size = count // 3
    return (list(range(1, size + 1)), list(range(size + 1, 2 * size + 1)),
            list(range(2 * size + 1, count + 1)))


# DECKS

def pwl(events, initial):
    """PWL text of a logic level that starts at initial (True high) and takes each
    (ns, level) of events with EDGE_NS edges."""
    points = [f"0 {'{vdd}' if initial else '0'}"]
    level = initial
    for time_ns, high in sorted(events):
        if high == level:
            continue
        points.append(f"{time_ns:.4f}n {'{vdd}' if level else '0'}")
        points.append(f"{time_ns + EDGE_NS:.4f}n {'{vdd}' if high else '0'}")
        level = high
    return f"pwl({' '.join(points)})"


def gate_lines(name, events, initial):
    """A control driven by a PWL source through two bench inverters."""
    return f"""v{name} {name}_src 0 {pwl(events, initial)}
N{name}1 {name}_b {name}_src vbench vbench pmos_lvt nfin=2
N{name}2 {name}_b {name}_src 0 0 nmos_lvt nfin=2
N{name}3 {name} {name}_b vbench vbench pmos_lvt nfin=4
N{name}4 {name} {name}_b 0 0 nmos_lvt nfin=4"""


def clock_lines(frequency, duty_in):
    period = 1.0 / frequency
    high = duty_in * period - 20e-12
    delay = (EXIT_NS + CLOCK_DELAY_NS) * 1e-9
    return f"""vin src 0 pulse(0 {{vdd}} {delay:.6e} 20p 20p {high:.6e} {period:.6e})
rsrc src a0 50
Nb1 b0 a0 vbench vbench pmos_lvt nfin=4
Nb2 b0 a0 0 0 nmos_lvt nfin=4
Nb3 in b0 vbench vbench pmos_lvt nfin=8
Nb4 in b0 0 0 nmos_lvt nfin=8"""


def instance_line():
    return "xpwcl in strobe stby fl_en pdn1 pdn2 pup1 pup2 win vdd 0 duty_loop"


def deck(frequency, duty_in, segments, wave, top=None, fast_lock=True, largest=LARGEST_STEPS[0]):
    """Deck of one run: operating point in standby, standby exit, then the segments."""
    stop_ns = segments[-1][3]
    controls = [gate_lines("stby", [(EXIT_NS, False)], True),
                gate_lines("fl_en", [], fast_lock)]
    for control in CONTROLS:
        events = []
        for preset, _, start, stop in segments:
            if preset == control:
                events += [(start, True), (stop, False)]
        written = any(preset == control and start <= EXIT_NS for preset, _, start, _ in segments)
        controls.append(gate_lines(control, events, written))
    probes = " ".join(f"v({node})" for node in SAVED)
    joined = "\n".join(controls)
    return f"""
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
{clock_lines(frequency, duty_in)}
{joined}
{top or instance_line()}
cload strobe 0 20f
{SHUNT}
.tran {STEP} {stop_ns:.4f}n 0 {largest}
.control
set wr_singlescale
run
wrdata {wave}.txt {probes}
rusage all
.endc
"""


def netlist_sources(path):
    """A netlist file and every file it reaches through .include, in order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    sources = [path]
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() == ".include":
            if len(words) < 2:
                raise BenchError(f"{path}: .include without a file")
            target = Path(words[1].strip().strip('"').strip("'"))
            if not target.is_absolute():
                target = path.parent / target
            sources += netlist_sources(target)
    return sources


def mismatch_copy(folder, seed, sigvt):
    """Netlist with a per-device threshold draw, and the instance line that uses it."""
    import mismatch

    env = spicerun.environment()
    sources = netlist_sources(env["SIGNOFF_NETLIST"]) + [spicerun.level("duty_loop")]
    netlist, top, devices = mismatch.draw(sources, instance_line(), seed, sigvt)
    if not devices:
        raise BenchError(f"seed {seed}: no device drawn")
    path = Path(folder) / f"mismatch_{seed}.spice"
    path.write_text(netlist)
    return f'.include "{path}"\n{top}', len(devices)


# RUNS

def run_deck(label, title, body):
    """Run one deck; returns the CPU seconds (user and system) of its ngspice."""
    folder = Path(spicerun.environment()["SIGNOFF_DIR"])
    path = folder / f"{label}.sp"
    path.write_text(spicerun.deck_text(title, body, ["duty_loop"]))
    code, cpu, text = spicerun.run_batch(path, folder)
    if code != 0:
        raise RunFailed(f"ngspice exit {code} on {path}", cpu, text)
    try:
        spicerun.check_log(text)
    except spicerun.SpiceError as error:
        raise RunFailed(str(error), cpu, text) from None
    return cpu


def run_with_step_retry(label, title, make_body):
    """Run make_body(largest) at each largest step in turn until one runs clean; only a
    collapsed step is retried. Returns the CPU seconds of every attempt and the step used."""
    cpu = 0.0
    for index, largest in enumerate(LARGEST_STEPS):
        try:
            return cpu + run_deck(label, title, make_body(largest)), largest
        except RunFailed as error:
            cpu += error.cpu
            if STEP_COLLAPSED not in error.log.lower() or index == len(LARGEST_STEPS) - 1:
                raise RunFailed(f"{error} after {cpu:.0f} CPU s", cpu, error.log) from None
    raise BenchError("no largest step to run at")


def measure_segments(time, traces, segments, supply, relock=True):
    """Figures of each segment of one run, and the relock from standby exit."""
    starts, duties = measure.duty(time, traces["strobe"], supply / 2)
    cases = []
    for preset, target, start, stop in segments:
        case = {"preset": preset, "target": target}
        try:
            kept_starts, kept = segment_cycles(starts, duties, start * 1e-9, stop * 1e-9)
            case["mean"], case["drift"] = final_duty(kept_starts, kept, AVERAGE_CYCLES)
            case["win"] = high_fraction(time, traces["win"], supply / 2, kept_starts[-AVERAGE_CYCLES], stop * 1e-9)
            case["error"] = None
        except (BenchError, measure.MeasureError) as error:
            case["error"] = str(error)
        cases.append(case)
    result = {"cases": cases, "relock": None, "relock_error": None}
    if relock:
        _, _, start, stop = segments[0]
        try:
            result["relock"] = relock_time(starts, duties, TARGET_PCT, RELOCK_BAND_PCT, start * 1e-9, stop * 1e-9)
        except BenchError as error:
            result["relock_error"] = str(error)
    return result


def simulate(job):
    """One run. Returns a result dict; an error is kept in it, never raised."""
    name, frequency, duty_in, segments, seed, sigvt, fast_lock, supply = job
    folder = Path(spicerun.environment()["SIGNOFF_DIR"])
    label = name if seed is None else f"{name}_seed{seed}"
    result = {"label": label, "name": name, "seed": seed, "error": None, "cpu": 0.0,
              "simulated_ns": segments[-1][3], "segments": segments}
    started = time.monotonic()
    try:
        top = None
        if seed is not None:
            top, result["devices"] = mismatch_copy(folder, seed, sigvt)
        result["cpu"], result["largest"] = run_with_step_retry(
            label, f"* duty loop from standby exit, {label}",
            lambda largest: deck(frequency, duty_in, segments, label, top, fast_lock, largest))
        times, traces = measure.read_wrdata(folder / f"{label}.txt", list(SAVED))
        result.update(measure_segments(times, traces, segments, supply, relock=seed is None))
        result["end"] = {node: float(traces[node][-1]) for node in SAVED[2:]}
    except (spicerun.SpiceError, measure.MeasureError, BenchError, ImportError, OSError,
            ValueError) as error:
        result["error"] = str(error)
        if isinstance(error, RunFailed):
            result["cpu"] = error.cpu
    result["wall"] = time.monotonic() - started
    return result


# REPORT

def spread(errors):
    """Mean and sample sigma of the figures of a seed group."""
    values = np.asarray(errors, dtype=float)
    if values.size < 2:
        raise BenchError(f"{values.size} figures, two or more needed for a sigma")
    if not np.all(np.isfinite(values)):
        raise BenchError("a figure is not a number")
    return float(values.mean()), float(values.std(ddof=1))


def case_label(result, case):
    return f"{result['label']} {case['preset'] or 'lock'}"


def win_text(share):
    """The window flag's high share in % with 2 decimals. A flag low for a few ps of the window
    would round to 100.00 and meet the row, so only a flag held high over the whole window
    prints 100.00."""
    percent = 100 * share
    return f"{percent if share >= 1 else min(percent, 99.99):.2f}"


def report(result, failures):
    """Print the figures of one run; returns {preset or None: error} of its good cases."""
    print(f"# {result['label']}: CPU {result['cpu']:.0f} s for {result['simulated_ns']:.1f} ns simulated"
          + (f", wall {result['wall']:.0f} s" if "wall" in result else "")
          + (f", largest step {result['largest']}" if result.get("largest") else ""))
    if result["error"]:
        failures.append(f"{result['label']}: {result['error']}")
        return {}
    errors = {}
    seed = "" if result["seed"] is None else f", seed {result['seed']}"
    for case in result["cases"]:
        label = case_label(result, case)
        if case["error"]:
            failures.append(f"{label}: {case['error']}")
            continue
        print(f"# {label}{seed}: duty {case['mean']:.3f}% against {case['target']:g}%, "
              f"drift {case['drift']:+.3f}%, win high {100 * case['win']:.0f}% of the figure's cycles")
        print(f"win_high_pct = {win_text(case['win'])}")
        if abs(case["drift"]) > DRIFT_LIMIT_PCT:
            failures.append(f"{label}: duty drifts {case['drift']:+.3f}% over its last {AVERAGE_CYCLES} cycles")
            continue
        error = case["mean"] - case["target"]
        figure = "preset_error_pct" if case["preset"] else "duty_error_pct"
        print(f"{figure} = {error:.3f}")
        errors[case["preset"]] = error
    if result["seed"] is None:
        if result["relock"] is None:
            failures.append(f"{result['label']} relock: {result['relock_error']}")
        else:
            print(f"duty_relock_ns = {result['relock'] * 1e9:.2f}")
    end = ", ".join(f"{node.split('.')[-1]} {volts:.4f} V" for node, volts in result["end"].items())
    print(f"# {result['label']}: end {end}")
    return errors


# MAIN

def chosen_presets(option, planned):
    """The run's planned presets, or those that --presets names."""
    if not option:
        return planned
    if option == "none":
        return []
    names = [name for name, _ in PRESETS if name in option.split(",")]
    if not names:
        raise BenchError(f"no preset named {option}")
    return names


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--set", default=os.environ.get("DUTY_SET", "ci"), choices=SETS)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("DUTY_JOBS", JOBS)))
    parser.add_argument("--seeds", type=int, default=int(os.environ.get("DUTY_SEEDS", "-1")))
    parser.add_argument("--runs", default=os.environ.get("DUTY_RUNS", ""))
    parser.add_argument("--presets", default=os.environ.get("DUTY_PRESETS", ""))
    parser.add_argument("--fast-lock", type=int, default=int(os.environ.get("DUTY_FAST_LOCK", "1")))
    parser.add_argument("--lock-ns", type=float, default=float(os.environ.get("DUTY_LOCK_NS", "nan")))
    options = parser.parse_args(argv)
    started = time.monotonic()

    env = spicerun.environment()
    supply = spicerun.supply_volts(Path(env["SIGNOFF_HEADER"]).read_text())
    sigvt = float(os.environ.get("SIGNOFF_SIGVT", "nan"))
    fast_lock = bool(options.fast_lock)
    given = options.lock_ns > 0
    lock_ns = options.lock_ns if given else LOCK_NS if fast_lock else SLOW_LOCK_NS
    seed_lock_ns = options.lock_ns if given else SEED_LOCK_NS if fast_lock else SLOW_LOCK_NS
    seeds = options.seeds if options.seeds >= 0 else SEED_COUNTS[options.set]
    lock_seeds, preset_seeds, other_seeds = seed_groups(seeds)

    chosen = [run for run in runs() if not options.runs or run[0] in options.runs.split(",")]
    if not chosen:
        raise BenchError(f"no run named {options.runs}")
    plans = []
    for name, frequency, duty_in in chosen:
        planned = run_presets(options.set, name.split("_")[0], duty_in)
        plans.append((name, frequency, duty_in, schedule(frequency, chosen_presets(options.presets, planned), lock_ns)))
    print(f"# set {options.set}, fast lock {'on' if fast_lock else 'off (fl_en low)'}, lock case {lock_ns:g} ns "
          f"and {AVERAGE_CYCLES} cycles from standby exit, {seeds} seeds of {seed_lock_ns:g} ns and "
          f"{AVERAGE_CYCLES} cycles", flush=True)
    for name, _, _, segments in plans:
        print(f"# {name}: " + ", ".join(f"{preset or 'lock'} {start:.2f} to {stop:.2f} ns"
                                       for preset, _, start, stop in segments), flush=True)

    # Seeds take the 3.2 GHz cases of this run, so both must be scheduled before any is run.
    name_of_duty = {duty_in: name for name, _, duty_in, _ in plans if name.startswith(SEED_FREQUENCY)}
    if seeds:
        if not sigvt > 0:
            raise BenchError("SIGNOFF_SIGVT is not set")
        if set(name_of_duty) != set(INPUT_DUTIES):
            raise BenchError("seeds need both 3.2 GHz runs")
        lock_cases, preset_cases = seed_cases(name_of_duty)
        scheduled = {(name, segment[0]) for name, _, _, segments in plans for segment in segments}
        needed = (lock_cases if lock_seeds or other_seeds else []) + (preset_cases if preset_seeds else [])
        missing = [case for case in needed if case not in scheduled]
        if missing:
            raise BenchError(f"seeds need the nominal cases {missing}")

    failures = []
    errors = {}
    results = []
    with ThreadPoolExecutor(options.jobs) as pool:
        futures = [(plan, pool.submit(simulate, (*plan, None, None, fast_lock, supply))) for plan in plans]

        def collect(wanted):
            for plan, future in futures:
                if wanted(plan[0]):
                    result = future.result()
                    results.append(result)
                    for preset, error in report(result, failures).items():
                        errors[(result["name"], preset)] = error
                    sys.stdout.flush()

        seeded = []
        seed_futures = []
        collect(lambda name: name in name_of_duty.values())
        if seeds:
            groups = [(lock_seeds, lock_cases, "lock", nearest_limit, "nearest the limit"),
                      (preset_seeds, preset_cases, "end preset", nearest_limit, "nearest the limit"),
                      (other_seeds, lock_cases, "other lock", other_case, "not nearest the limit")]
            for numbers, cases, kind, choose, reason in groups:
                if not numbers:
                    continue
                case = choose(cases, errors)
                name, preset = case
                frequency, duty_in = next((plan[1], plan[2]) for plan in plans if plan[0] == name)
                considered = ", ".join(f"{run} {written or 'lock'} "
                                       + ("failed" if errors.get((run, written)) is None else f"{errors[(run, written)]:+.3f}%")
                                       for run, written in cases)
                print(f"# seeds {numbers[0]} to {numbers[-1]} ({kind}) take {name} {preset or 'lock'}, "
                      f"{reason} of {considered}; sigma {sigvt * 1e3:.1f} mV/sqrt(nfin) per FinFET", flush=True)
                segments = seed_schedule(frequency, preset, seed_lock_ns)
                seeded.append((case, numbers))
                seed_futures += [pool.submit(simulate, (name, frequency, duty_in, segments, seed, sigvt, fast_lock, supply))
                                 for seed in numbers]
        collect(lambda name: name not in name_of_duty.values())

        by_seed = {}
        for future in seed_futures:
            result = future.result()
            results.append(result)
            by_seed[result["seed"]] = report(result, failures)
            sys.stdout.flush()

    for (name, preset), numbers in seeded:
        figures = [by_seed[seed][preset] for seed in numbers if preset in by_seed.get(seed, {})]
        listed = " ".join(f"{seed}:{by_seed[seed][preset]:+.3f}" if preset in by_seed.get(seed, {}) else f"{seed}:none"
                          for seed in numbers)
        print(f"# seeds on {name} {preset or 'lock'}, error by seed {listed}")
        try:
            mean, sigma = spread(figures)
            print(f"# seeds on {name} {preset or 'lock'}: mean {mean:+.3f}%, sigma {sigma:.3f}% "
                  f"over {len(figures)} of {len(numbers)} seeds")
        except BenchError as error:
            print(f"# seeds on {name} {preset or 'lock'}: no spread, {error}")

    cpu = sum(result["cpu"] for result in results)
    simulated = sum(result["simulated_ns"] for result in results)
    print(f"# CPU of the ngspice runs {cpu:.0f} s for {simulated:.0f} ns simulated, "
          f"{cpu / simulated:.2f} s a ns" if simulated else "# nothing simulated")
    print(f"# wall time {time.monotonic() - started:.0f} s with {options.jobs} parallel runs")
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    # In the sign-off run these runs take the cores that the loop bench's settling runs leave,
    # because those runs set the length of the whole check.
    spicerun.NICENESS = 10
    sys.exit(main(sys.argv[1:]))
