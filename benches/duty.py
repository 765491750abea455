import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun

PRESETS = {"pdn2": 45.0, "pdn1": 47.5, "pup1": 52.5, "pup2": 55.0}
FREQUENCIES = {"3g2": 3.2e9, "2g4": 2.4e9}
LOCKED_NS = 25.0
SEEDED_NS = 30.0
AVERAGE_CYCLES = 16
DRIFT_LIMIT_PCT = 0.25
SEEDS = range(1, 9)
JOBS = 3
STEP = "2p"
# The time points of these decks are set by the largest step, not by truncation error.
# A rejected point never recovers here (the step falls to 1e-23 s), and above 5 ps the
# control stage's edges cause one, so a run whose step collapses at 4 ps is run again at 2 ps.
LARGEST_STEPS = ("4p", "2p")
BIAS_NS = 14.0

# Slow nodes of the loop, set by .ic at the start of a run and read back at its end
START_NODES = ("vc", "vr", "vctl")

# The control stage's ramp bias is servoed to a switched capacitor, which has no DC
# value. These nodes start from a short run of the stage alone at the same clock.
BIAS_NODES = ("pg", "fb", "nq", "nb")

LOCKED_NODESET = {"xpwcl.xctrl.q": 0, "xpwcl.xctrl.mr": 0, "xpwcl.xctrl.mf": 0,
                  "xpwcl.xvddc.armed": 0, "xpwcl.xvddc.qb": 0.7, "win": 0.7, "xpwcl.xvddc.winb": 0,
                  "xpwcl.xvddc.clr": 0.7,
                  **{f"xpwcl.xvddc.{side}{tap}": 0 for side in ("hi", "lo") for tap in range(1, 5)}}

# LOCK-POINT ESTIMATE
# The control stage shifts nothing at vctl = vdd/2 and gives about 1.15 of duty per volt.
# The estimate only shortens the acquisition of the cases without mismatch.
VCTL_AT_50 = {2.4e9: 0.35, 3.2e9: 0.35}
KC_PER_V = {2.4e9: 1.15, 3.2e9: 1.15}
AMP_BALANCED_V = 0.318
AMP_GAIN = 7.0
COMMON_MODE_V = 0.35

RAMP_NS = 1.0
# The operating point with vc and vr held by .ic fails in some cases at tt for no reason
# that we found; a start a fraction of a millivolt away in common mode usually converges.
START_SHIFTS_V = (-0.25e-3, 1e-3)
OP_FAILED = "operating point could not be simulated"
STEP_COLLAPSED = "timestep too small"
CPU_LINE = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


class BenchError(RuntimeError):
    pass


# MEASUREMENTS

def final_duty(starts, duties, cycles):
    """Mean duty of the last cycles, and its drift: the mean of the last half of
    them less the mean of the first half."""
    if cycles < 2:
        raise BenchError("need at least two cycles to average")
    if len(duties) < cycles or len(starts) != len(duties):
        raise BenchError(f"only {len(duties)} cycles measured, {cycles} needed")
    tail = list(duties[-cycles:])
    half = cycles // 2
    mean = sum(tail) / cycles
    drift = sum(tail[half:]) / (cycles - half) - sum(tail[:half]) / half
    return mean, drift


def tail_means(time, traces, window):
    """Mean of every trace over the last window of a run, weighted by time step.
    The control stage's bias nodes carry the clock's ripple, so an end value would not do."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] - time[0] < window:
        raise BenchError("run shorter than the averaging window")
    inside = time >= time[-1] - window
    means = {}
    for node, trace in traces.items():
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape or not np.all(np.isfinite(trace[inside])):
            raise BenchError(f"trace {node} does not match the time axis")
        means[node] = float(np.trapezoid(trace[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return means


def worst_case(errors):
    """Name of the case whose error has the largest magnitude."""
    if not errors:
        raise BenchError("no case to choose the worst from")
    return max(errors, key=lambda name: abs(errors[name]))


def cpu_seconds(log):
    """Analysis time that ngspice's rusage reported in a log. On a loaded machine it runs
    ahead of the process's CPU time, because it follows the clock."""
    found = CPU_LINE.findall(log)
    if not found:
        raise BenchError("no CPU time in the ngspice log")
    return float(found[-1])


def retry_for(log):
    """What a failed run is repeated with: another start, a smaller step, or nothing."""
    text = log.lower()
    if OP_FAILED in text:
        return "start"
    if STEP_COLLAPSED in text:
        return "step"
    return None


def run_with_retries(label, title, make_body, levels=(), starts=True):
    """Run a deck made by make_body(shift, ramp, largest). A failed operating point is tried
    again with vc and vr shifted in common mode and then from a supply ramp; a collapsed
    step, at a smaller largest step. Returns the CPU seconds of every attempt and the
    retries made."""
    folder = Path(spicerun.environment()["SIGNOFF_DIR"])
    shifts = [0.0] + (list(START_SHIFTS_V) if starts else [])
    ramp, steps, cpu, retries = False, list(LARGEST_STEPS), 0.0, []
    while True:
        try:
            spicerun.run(label, title, make_body(shifts[0], ramp, steps[0]), levels=levels)
        except spicerun.SpiceError:
            log_path = folder / f"{label}.log"
            log = log_path.read_text() if log_path.exists() else ""
            if CPU_LINE.search(log):
                cpu += cpu_seconds(log)
            reason = retry_for(log)
            if reason == "start" and len(shifts) > 1:
                shifts.pop(0)
                retries.append("shift")
            elif reason == "start" and starts and not ramp:
                shifts, ramp = [0.0], True
                retries.append("ramp")
            elif reason == "step" and len(steps) > 1:
                steps.pop(0)
                retries.append("step")
            else:
                raise
            continue
        return cpu + cpu_seconds((folder / f"{label}.log").read_text()), retries


# CASES

def case_name(frequency_tag, duty_in, preset):
    return f"{preset or 'lock'}_{frequency_tag}_{round(duty_in * 100)}"


def cases():
    """Every case without mismatch: (name, frequency, input duty, preset)."""
    rows = []
    for tag, frequency in FREQUENCIES.items():
        for duty_in in (0.4, 0.5, 0.6):
            rows.append((case_name(tag, duty_in, None), frequency, duty_in, None))
        for preset in PRESETS:
            for duty_in in (0.4, 0.6):
                rows.append((case_name(tag, duty_in, preset), frequency, duty_in, preset))
    return rows


def target_pct(preset):
    return PRESETS[preset] if preset else 50.0


# DECKS

def start_state(frequency, duty_in, target):
    """Slow node voltages near the lock point of a case."""
    shift = (target - 100.0 * duty_in) / 100.0
    vctl = VCTL_AT_50[frequency] - shift / KC_PER_V[frequency]
    vctl = min(max(vctl, 0.15), 0.55)
    half = (vctl - AMP_BALANCED_V) / AMP_GAIN / 2
    return {"vc": COMMON_MODE_V + half, "vr": COMMON_MODE_V - half, "vctl": vctl}


def source_lines(frequency, duty_in, supply):
    period = 1.0 / frequency
    high = duty_in * period - 20e-12
    return f"""vbench vbench 0 {supply}
vin src 0 pulse(0 {{vdd}} 0 20p 20p {high:.6e} {period:.6e})
rsrc src a0 50
Nb1 b0 a0 vbench vbench pmos_lvt nfin=4
Nb2 b0 a0 0 0 nmos_lvt nfin=4
Nb3 in b0 vbench vbench pmos_lvt nfin=8
Nb4 in b0 0 0 nmos_lvt nfin=8"""


def bias_deck(frequency, wave, largest=LARGEST_STEPS[0]):
    probes = " ".join(f"v(xctrl.{node})" for node in BIAS_NODES)
    return f"""
vdd vdd 0 {{vdd}}
{source_lines(frequency, 0.5, "{vdd}")}
vctl vsrc 0 {{vdd/2}}
rctl vsrc vctl 150k
cctl vctl 0 25f
vstby stby 0 0
xctrl in vctl stby edge vdd 0 duty_ctrl
xdrv edge stby strobe strobeb vdd 0 duty_drv
cload strobe 0 20f
.nodeset v(xctrl.q)=0 v(xctrl.mr)=0 v(xctrl.mf)=0
.tran {STEP} {BIAS_NS}n 0 {largest}
.control
set wr_singlescale
run
wrdata {wave}.txt {probes}
rusage all
.endc
"""


def stage_bias(frequency):
    """End voltages of the control stage's bias nodes after a run of the stage alone."""
    folder = Path(spicerun.environment()["SIGNOFF_DIR"])
    label = f"bias_{round(frequency / 1e8)}"
    cpu, _ = run_with_retries(label, f"* control stage bias at {label}",
                              lambda shift, ramp, largest: bias_deck(frequency, label, largest),
                              starts=False)
    time, traces = measure.read_wrdata(folder / f"{label}.txt", list(BIAS_NODES))
    values = tail_means(time, traces, 1e-9)
    return values, cpu


def deck(frequency, duty_in, preset, start, stop_ns, wave, top=None, ramp=False, bias=None,
         largest=LARGEST_STEPS[0], shift=0.0):
    supply = f"pwl(0 0 {RAMP_NS}n {{vdd}})" if ramp else "{vdd}"
    pins = {name: (supply if name == preset else "0") for name in PRESETS}
    top = top or instance_line()
    start = {node: volts + (shift if node in ("vc", "vr") else 0.0) for node, volts in start.items()}
    initial = " ".join(f"v(xpwcl.{node})={volts:.5f}" for node, volts in start.items())
    if bias:
        initial += " " + " ".join(f"v(xpwcl.xctrl.{node})={volts:.5f}" for node, volts in bias.items())
    probes = " ".join(f"v(xpwcl.{node})" for node in START_NODES)
    # The branch latch and the control stage's run and strobe latches are bistable.
    # A locked case starts with the branch latch cleared, as it is after the first
    # entry into the window, and with the stage's latches reset. A stage latch found
    # set gave no strobe edge for 12 ns.
    nodeset = " ".join(f"v({node})={volts}" for node, volts in LOCKED_NODESET.items())
    return f"""
vdd vdd 0 {supply}
{source_lines(frequency, duty_in, supply)}
vstby stby 0 0
vfl fl_en 0 {supply}
vpdn1 pdn1 0 {pins["pdn1"]}
vpdn2 pdn2 0 {pins["pdn2"]}
vpup1 pup1 0 {pins["pup1"]}
vpup2 pup2 0 {pins["pup2"]}
{top}
cload strobe 0 20f
.ic {initial}
.nodeset {nodeset}
.tran {STEP} {stop_ns}n 0 {largest}
.control
set wr_singlescale
run
wrdata {wave}.txt v(strobe) {probes}
rusage all
.endc
"""


def instance_line():
    return "xpwcl in strobe stby fl_en pdn1 pdn2 pup1 pup2 win vdd 0 duty_loop"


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

def simulate(job):
    """Run one case. Returns a result dict; an error is kept in it, never raised."""
    name, frequency, duty_in, preset, start, stop_ns, seed, sigvt, bias = job
    folder = Path(spicerun.environment()["SIGNOFF_DIR"])
    label = name if seed is None else f"{name}_seed{seed}"
    result = {"label": label, "name": name, "preset": preset, "seed": seed, "error": None}
    try:
        top = None
        if seed is not None:
            top, result["devices"] = mismatch_copy(folder, seed, sigvt)
        # At ff and -40 C the operating point fails in gmin and source stepping whatever the
        # start. Such a case is run again from a supply ramp, whose first point is all zero;
        # the .ic values are then lost, and the control stage's bias takes about 13 ns to come up.
        result["cpu"], retries = run_with_retries(
            label, f"* duty loop case {label}",
            lambda shift, ramp, largest: deck(frequency, duty_in, preset, start, stop_ns, label, top,
                                              ramp=ramp, bias=bias, largest=largest, shift=shift),
            levels=["duty_loop"])
        result["ramp"] = "ramp" in retries
        result["shifts"] = retries.count("shift")
        result["small_step"] = "step" in retries
        names = ["strobe"] + list(START_NODES)
        time, traces = measure.read_wrdata(folder / f"{label}.txt", names)
        result["end"] = {node: float(traces[node][-1]) for node in START_NODES}
        starts, duties = measure.duty(time, traces["strobe"], SUPPLY / 2)
        result["mean"], result["drift"] = final_duty(starts, duties, AVERAGE_CYCLES)
    except (spicerun.SpiceError, measure.MeasureError, BenchError, ImportError, OSError,
            ValueError) as error:
        result["error"] = str(error)
    return result


def report(result, failures):
    if result["error"]:
        note = ", started from a supply ramp" if result.get("ramp") else ""
        failures.append(f"{result['label']}: {result['error']}{note}")
        return None
    error = result["mean"] - target_pct(result["preset"])
    seed = "" if result["seed"] is None else f", seed {result['seed']}, sigma {SIGVT * 1e3:.1f} mV/sqrt(nfin)"
    end = " ".join(f"{node} {volts:.4f}" for node, volts in result["end"].items())
    if result.get("ramp"):
        end += ", started from a supply ramp"
    elif result.get("shifts"):
        end += f", start shifted {result['shifts']} time(s) for the operating point"
    if result.get("small_step"):
        end += f", run again at a {LARGEST_STEPS[-1]} largest step"
    print(f"# {result['label']}: duty {result['mean']:.3f}%, drift {result['drift']:+.3f}%, "
          f"analysis {result['cpu']:.1f} s{seed}, end {end}")
    figure = "preset_error_pct" if result["preset"] else "duty_error_pct"
    print(f"{figure} = {error:.3f}")
    if abs(result["drift"]) > DRIFT_LIMIT_PCT:
        failures.append(f"{result['label']}: duty drifts {result['drift']:.2f}% over the last {AVERAGE_CYCLES} cycles")
    return error


# MAIN

SUPPLY = None
SIGVT = None


def main(argv):
    global SUPPLY, SIGVT
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("DUTY_JOBS", JOBS)))
    parser.add_argument("--seeds", type=int, default=int(os.environ.get("DUTY_SEEDS", len(SEEDS))))
    parser.add_argument("cases", nargs="*")
    options = parser.parse_args(argv)
    if not options.cases and os.environ.get("DUTY_CASES"):
        options.cases = os.environ["DUTY_CASES"].split(",")

    env = spicerun.environment()
    SUPPLY = spicerun.supply_volts(Path(env["SIGNOFF_HEADER"]).read_text())
    SIGVT = float(os.environ.get("SIGNOFF_SIGVT", "nan"))
    chosen = [case for case in cases() if not options.cases or case[0] in options.cases]
    if not chosen:
        raise BenchError(f"no case named {' '.join(options.cases)}")

    failures = []
    cpu = 0.0
    frequencies = sorted({case[1] for case in chosen})
    with ThreadPoolExecutor(options.jobs) as pool:
        calibrations = list(pool.map(stage_bias, frequencies))
    biases = {}
    for frequency, (values, seconds) in zip(frequencies, calibrations):
        biases[frequency] = values
        cpu += seconds
        settled = " ".join(f"{node} {volts:.4f}" for node, volts in values.items())
        print(f"# control stage bias at {frequency / 1e9:.1f} GHz: {settled}, analysis {seconds:.1f} s")

    jobs = [(name, frequency, duty_in, preset, start_state(frequency, duty_in, target_pct(preset)),
             LOCKED_NS, None, None, biases[frequency]) for name, frequency, duty_in, preset in chosen]
    with ThreadPoolExecutor(options.jobs) as pool:
        nominal = list(pool.map(simulate, jobs))
    errors = {"duty": {}, "preset": {}}
    for result in nominal:
        error = report(result, failures)
        cpu += result.get("cpu", 0.0)
        if error is not None:
            errors["preset" if result["preset"] else "duty"][result["name"]] = error

    # Mismatch moves the lock point by about the same amount in every case, so the
    # seeds run only on the worst case of each kind, started from its nominal lock state.
    # The amplifier's offset still kicks vctl at the start, so these runs are longer.
    if options.seeds:
        if not SIGVT > 0:
            raise BenchError("SIGNOFF_SIGVT is not set")
        by_name = {result["name"]: result for result in nominal}
        seeded = []
        for kind in ("duty", "preset"):
            if not errors[kind]:
                continue
            name = worst_case(errors[kind])
            print(f"# worst {kind} case without mismatch: {name}")
            _, frequency, duty_in, preset = next(case for case in chosen if case[0] == name)
            start = by_name[name]["end"]
            seeded += [(name, frequency, duty_in, preset, start, SEEDED_NS, seed, SIGVT, biases[frequency])
                       for seed in list(SEEDS)[:options.seeds]]
        with ThreadPoolExecutor(options.jobs) as pool:
            for result in pool.map(simulate, seeded):
                report(result, failures)
                cpu += result.get("cpu", 0.0)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice analysis time {cpu / 60:.1f} min, "
          f"CPU time of the ngspice runs {(children.ru_utime + children.ru_stime) / 60:.1f} min")
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
