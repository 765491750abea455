"""Closed loop at 3.2 GHz: a settling run with the line fitted to the line bench, beside ten reference cycles on transistors."""
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import line  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 312.5e-12
QUARTER = PERIOD / 4
EDGE = 20e-12
START_ERROR = -10e-12      # slave starts this far from its lock point
LOGIC_PERIOD = 4 * PERIOD
DROP = 3                   # the controller's default, from the measured decision latency
UPDATE = (DROP + 4) * LOGIC_PERIOD
HELD_CYCLES = 32
LOCK_SETTLE = 4 * UPDATE   # lock holds four updates before the held window
RESET_RELEASE = 2e-9
# At ff the start lies 13 codes from the lock point, and lock rose at 198.6 ns in a 240 ns run,
# too late to hold four updates before the held cycles.
SETTLE_STOP = 250e-9
# A 2 ps step halves the settling run's CPU time; the fitted line's bridges then place
# each edge up to one step late, about 0.5 ps on average against 0.2 ps at 1 ps.
SETTLE_STEP = 2e-12
TEN_CYCLES = 10 * PERIOD
# Every deck starts with the supply at 0 V and ramps it, so the operating point is the
# trivial one and no latch state comes from .ic (doc/loop.md). A section takes the code
# only after a rising edge at its output while ld is high, so the bench's controller
# wrapper holds ld high over the first three input periods, and its own start state until
# just after that.
RAMP = 50e-12
LOAD_END = PERIOD / 2 + 3 * PERIOD
RELEASE = LOAD_END + 10e-12
# The first logic edge after RELEASE can come up to four input periods later, and the
# ten cycles are counted from the input cycle that holds it.
TEN_CYCLE_STOP = RELEASE + 4 * PERIOD + TEN_CYCLES + PERIOD / 2
# Fitted line: input bridge, co-simulation delay, half the output ramp and, at the 2 ps
# step, the input bridge's late detection; measured as slave delay against the table.
BRIDGE_LATENCY = 3.2e-12
# ngspice processes at once; the settling run is submitted first
JOBS = int(os.environ.get("LOOP_JOBS", "3"))
LEVELS_SETTLE = ("duty_loop", "section") + cosim.LEVELS
LEVELS_TRANSISTOR = LEVELS_SETTLE + ("master", "slave")
SECTIONS = ("xmaster.xsection0", "xmaster.xsection1", "xmaster.xsection2", "xmaster.xsection3", "xslave.xsection")
DUTY_NODES = ("vc", "vr", "vctl", "xctrl.pg", "xctrl.fb", "xctrl.nq", "xctrl.nb", "xctrl.vref", "xctrl.vmr")

# DUTY LOOP START
# The strobe starts about 5% wide of 50%: vc - vr is set below the amplifier's input for 50%,
# by the amount that gave 55% over the third to sixth cycles in short cuts of this deck. The
# control stage's servo runs on a switched capacitor and has no DC value, and its reference
# divider settles in tens of nanoseconds, so those nodes take the mean of the last nanosecond
# of a 30 ns run of the stage and driver alone at 3.2 GHz (the duty bench's bias deck, full
# supply from the start).
DUTY_WIDE = {"vctl": 0.30652}
STAGE_BIAS = {
    "tt": {"vc": 0.34450, "vr": 0.35550,
           "xctrl.pg": 0.40706, "xctrl.fb": 0.17186, "xctrl.nq": 0.54242, "xctrl.nb": 0.54239,
           "xctrl.vref": 0.18190, "xctrl.vmr": 0.33042},
    "ss": {"vc": 0.34200, "vr": 0.35800,
           "xctrl.pg": 0.39368, "xctrl.fb": 0.15729, "xctrl.nq": 0.57045, "xctrl.nb": 0.56971,
           "xctrl.vref": 0.17394, "xctrl.vmr": 0.31472},
    "ff": {"vc": 0.34675, "vr": 0.35325,
           "xctrl.pg": 0.43220, "xctrl.fb": 0.19220, "xctrl.nq": 0.48819, "xctrl.nb": 0.48817,
           "xctrl.vref": 0.19057, "xctrl.vmr": 0.34662},
}
# The .ic values hold at time zero, with the supply still at 0 V. pg sits on capacitance
# to vdd, so the ramp lifts it by the supply, and its start value is taken that much lower.
SUPPLY_REFERRED = ("xctrl.pg",)
START_CYCLES = slice(2, 6)

WAVES = ("ck_s", "sout", "strobe", "lock", "dec", "ck_logic", "ld") + cosim.CODE_M
INNER = tuple(f"xpwcl.{node}" for node in DUTY_NODES) + ("win", "xpwcl.xvddc.armed")
LATCHES = tuple(f"{section}.k{bit}" for section in SECTIONS for bit in range(7))


class LoopError(RuntimeError):
    pass


# FITTED LINE

def fitted_table():
    """Section delay in seconds for every code: coarse codes and fine codes near the start and lock points measured, linear between."""
    coarse = [8 * step for step in range(16)] + [line.TOP_CODE]
    table = line.run_parallel([("loop_line_coarse_a", coarse[:8]), ("loop_line_coarse_b", coarse[8:])])
    lock = line.crossing_code(table, QUARTER * 1e12)
    start = line.crossing_code(table, (QUARTER + START_ERROR) * 1e12)
    steps = sorted({int(start) // 8, int(lock) // 8})
    fine = [8 * step + offset for step in steps for offset in range(1, 8)]
    table.update(line.run_parallel([(f"loop_line_fine_{index}", fine[index::2]) for index in range(2)]))
    return interpolate(table)


def interpolate(table):
    codes = sorted(table)
    if codes[0] != 0 or codes[-1] != 127:
        raise LoopError("delay table must hold codes 0 and 127")
    full = {}
    for code in range(128):
        low = max(known for known in codes if known <= code)
        high = min(known for known in codes if known >= code)
        share = 0.0 if high == low else (code - low) / (high - low)
        full[code] = (table[low] + share * (table[high] - table[low])) * 1e-12
    return full


def start_code(table, error=START_ERROR):
    """Code whose section delay lies nearest a quarter period plus error."""
    target = QUARTER + error
    return min(table, key=lambda code: abs(table[code] - target))


def compile_fitted_loop(folder, table, init_code):
    """One Icarus image with the controller and the fitted line; returns its file name."""
    with open(folder / "line_fit.hex", "w") as handle:
        for code in range(128):
            handle.write(f"{round(table[code] * 1e15):08x}\n")
    image = folder / "loop_fit.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources += [str(ROOT / "model" / "line_fit.sv"), str(ROOT / "model" / "loop_fit_top.sv")]
    command = ["iverilog", "-g2012", "-s", "loop_fit_top", f"-Ploop_fit_top.INIT_CODE={init_code}",
               f"-Ploop_fit_top.LATENCY_FS={round(BRIDGE_LATENCY * 1e15)}",
               "-o", str(image), *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise LoopError(f"iverilog failed on the fitted loop:\n{result.stdout}{result.stderr}")
    return image.name


# TRANSISTOR LINE

def transistor_line():
    return "\n".join([
        "* LINE",
        f"xmaster ck_m mout fb {' '.join(cosim.CODE_M)} ld vdd 0 master",
        f"xslave ck_s sout stap {' '.join(cosim.CODE_S)} ld vdd 0 slave",
    ])


# DECKS

def front_end(stop, largest_step):
    return f"""vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})
vsrc src 0 pulse(0 {{vdd}} {PERIOD / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
rsrc src clk_in 50
vstby stby 0 0
xrx clk_in stby ck_m ck_s ck_r ck_d vdd 0 rx
* the reference takes its edge through a section input and tap buffer, as fb does
xcr ck_r ref vdd 0 section_input
xbbpd ref fb dec vdd 0 bbpd
xdiv ck_d ck_logic vdd 0 div4
xpwcl stap strobe stby fl_en pdn1 pdn2 pup1 pup2 win vdd 0 duty_loop
cload strobe 0 20f
* The bistable nodes of the detector, divider and capture latches need a path to ground for the
* operating point; 1e10 was not enough at -40 C.
.options method=trap rshunt=1e9
.tran 1p {stop:g} 0 {largest_step:g}"""


def duty_start(volts, corner=None, supply=None):
    corner = corner or os.environ.get("SIGNOFF_CORNER", "")
    if corner not in STAGE_BIAS:
        raise LoopError(f"no control-stage bias start for corner {corner!r}")
    supply = float(os.environ["SIGNOFF_VDD"]) if supply is None else supply
    volts = {**STAGE_BIAS[corner], **volts}
    volts = {node: value - (supply if node in SUPPLY_REFERRED else 0.0) for node, value in volts.items()}
    return ".ic " + " ".join(f"v(xpwcl.{node})={volts[node]:.6f}" for node in DUTY_NODES)


def settle_body(table, init, stop=SETTLE_STOP, step=SETTLE_STEP, image="loop_fit.vvp"):
    return "\n".join([
        front_end(stop, step),
        # The receiver's outputs carry a section's input. The fitted outputs reach the detector and
        # the duty loop through the tap buffer of a section input, as in the transistor line; the
        # bridges drive them as ideal edges, so the entry gates would change no edge and are left out.
        "xload_m ck_m tap_m vdd 0 section_input",
        "xload_s ck_s tap_s vdd 0 section_input",
        "xbuf_m mfit fb vdd 0 line_buf",
        "xbuf_s sout stap vdd 0 line_buf",
        cosim.reset_source("rst_n", RESET_RELEASE),
        # The code and ld buffers drive no transistor here, but without them the deck found no
        # operating point at ff and -40 C, so the whole ctrl_io level stays.
        cosim.controller_lines(image=image, clk="ck_logic", extra_in=("ck_m", "ck_s"), extra_out=("mfit", "sout")),
        duty_start(DUTY_WIDE),
    ])


def ten_cycle_body(image, duty_volts, stop=TEN_CYCLE_STOP):
    return "\n".join([
        front_end(stop, 1e-12),
        transistor_line(),
        "vctl_rst_n rst_n 0 {vdd}",
        cosim.controller_lines(image=image, clk="ck_logic"),
        duty_start(duty_volts),
    ])


def waves(name, extra=()):
    vectors = " ".join(f"v({wave})" for wave in WAVES + INNER + tuple(extra))
    # Only the measured vectors are kept, to bound the memory of the long runs.
    return f""".control
save {vectors}
run
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {vectors}
rusage all
.endc"""


def simulate(name, body, levels, extra=()):
    """Run one deck in the run folder; returns its waves and the CPU seconds of its ngspice."""
    env = spicerun.environment()
    folder = Path(env["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text(spicerun.deck_text(f"* closed loop, {name}", body + "\n" + waves(name, extra), levels))
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise spicerun.SpiceError(f"ngspice exit {process.returncode} on {deck}")
    spicerun.check_log((folder / f"{name}.log").read_text())
    time_axis, values = measure.read_wrdata(folder / f"{name}.dat", [f"v({wave})" for wave in WAVES + INNER + tuple(extra)])
    return time_axis, values, usage.ru_utime + usage.ru_stime


# FIGURES

def slave_error(time_axis, values, supply):
    starts = measure.crossings(time_axis, values["v(ck_s)"], supply / 2, "rise")
    ends = measure.crossings(time_axis, values["v(sout)"], supply / 2, "rise")
    launch, delay = measure.delays(starts, ends)
    return launch, delay - QUARTER


def code_trace(values, supply):
    return measure.code_trace([values[f"v({name})"] for name in cosim.CODE_M], supply / 2)


def held_window(time_axis, values, supply):
    """Last HELD_CYCLES cycles, provided lock rose at least LOCK_SETTLE before them."""
    stop = time_axis[-1] - PERIOD
    start = stop - HELD_CYCLES * PERIOD
    rises = measure.crossings(time_axis, values["v(lock)"], supply / 2, "rise")
    if len(rises) == 0 or rises[-1] + LOCK_SETTLE > start:
        return None, rises
    return (start, stop), rises


def decision_margins(time_axis, values, supply, start):
    """Setup and hold of the dec edges after start against the logic clock's rising edge moved
    by whole input periods, since a decision can flip at any reference edge.

    Returns (setup, hold) in seconds, the smallest over all dec edges between two clock edges."""
    clock = measure.crossings(time_axis, values["v(ck_logic)"], supply / 2, "rise")
    edges = measure.crossings(time_axis, values["v(dec)"], supply / 2, "both")
    if clock.size < 2:
        raise measure.MeasureError("fewer than two logic-clock edges")
    edges = edges[(edges > max(start, clock[0])) & (edges < clock[-1])]
    if edges.size == 0:
        raise measure.MeasureError("no dec edge between two logic-clock edges")
    phase = np.mod(edges - clock[np.searchsorted(clock, edges) - 1], PERIOD)
    return float(np.min(PERIOD - phase)), float(np.min(phase))


def decision_latency(time_axis, values, supply):
    """Largest time from the logic-clock edge that moved the code to the next dec edge, over
    every move followed by a dec edge before the next move; None when no move flipped dec."""
    clock = measure.crossings(time_axis, values["v(ck_logic)"], supply / 2, "rise")
    edges = measure.crossings(time_axis, values["v(dec)"], supply / 2, "both")
    code = code_trace(values, supply)
    moves = time_axis[1:][np.diff(code) != 0]
    latencies = []
    for index, moved in enumerate(moves):
        before = clock[clock <= moved]
        if before.size == 0:
            raise measure.MeasureError(f"code moved at {moved:g} s before any logic-clock edge")
        following = moves[index + 1] if index + 1 < len(moves) else time_axis[-1]
        flips = edges[(edges > moved) & (edges < following)]
        if flips.size:
            latencies.append(flips[0] - before[-1])
    return max(latencies) if latencies else None


def settle_figures(time_axis, values, supply):
    launch, error = slave_error(time_axis, values, supply)
    cycles, duty = measure.duty(time_axis, values["v(strobe)"], supply / 2)
    span, rises = held_window(time_axis, values, supply)
    figures = {"lock_ns": rises[-1] * 1e9 if len(rises) else float("nan"),
               "start_duty_error_pct": float(np.mean(duty[START_CYCLES]) - 50.0)}
    try:
        setup, hold = decision_margins(time_axis, values, supply, RESET_RELEASE)
        figures["dec_setup_margin_ps"] = setup * 1e12
        figures["dec_hold_margin_ps"] = hold * 1e12
    except measure.MeasureError as problem:
        print(f"retiming margin not measured: {problem}", file=sys.stderr)
    latency = decision_latency(time_axis, values, supply)
    if latency is not None:
        figures["dec_latency_cycles"] = latency / LOGIC_PERIOD
        # the sample at edge ceil(latency) is the first fresh one; the vote reads it an edge later
        figures["drop_spare_samples"] = DROP - math.ceil(latency / LOGIC_PERIOD)
    if span is None:
        figures["locked"] = 0
        return figures, (launch, error, cycles, duty, span)
    start, stop = span
    figures["locked"] = measure.locked(start, stop, (time_axis, values["v(lock)"]), (launch, error),
                                       (cycles, duty), supply / 2)
    figures["held_slave_error_ps"] = measure.worst(launch, error, start, stop) * 1e12
    figures["held_duty_error_pct"] = measure.worst(cycles, duty - 50.0, start, stop)
    launched = np.asarray(launch)
    launched = launched[(launched >= start) & (launched <= stop)]
    held = code_trace(values, supply)[np.searchsorted(time_axis, launched, side="right") - 1]
    figures["held_code_min"] = int(held.min())
    figures["held_code_max"] = int(held.max())
    return figures, (launch, error, cycles, duty, span)


def write_trace(folder, traces, time_axis, values, supply):
    launch, error, cycles, duty, _ = traces
    with open(folder / "lock_trace.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kind", "time_ns", "value"])
        for when, value in zip(launch, error):
            writer.writerow(["slave_error_ps", f"{when * 1e9:.4f}", f"{value * 1e12:.3f}"])
        for when, value in zip(cycles, duty):
            writer.writerow(["duty_pct", f"{when * 1e9:.4f}", f"{value:.3f}"])
        for when in measure.crossings(time_axis, values["v(lock)"], supply / 2, "rise"):
            writer.writerow(["lock_rise", f"{when * 1e9:.4f}", "1"])


def ten_cycle_window(time_axis, values, supply, release=RELEASE):
    """The ten input cycles from the one that holds the first logic edge after release.

    Returns (start, stop, logic edges after release); the window starts at the slave
    input's rising edge at or before that logic edge."""
    logic_rises = measure.crossings(time_axis, values["v(ck_logic)"], supply / 2, "rise")
    logic_rises = logic_rises[logic_rises > release]
    if logic_rises.size < 2:
        raise measure.MeasureError("fewer than two logic-clock edges after the start state is released")
    inputs = measure.crossings(time_axis, values["v(ck_s)"], supply / 2, "rise")
    inputs = inputs[inputs <= logic_rises[0]]
    if inputs.size == 0:
        raise measure.MeasureError("no input edge before the first logic edge")
    start = float(inputs[-1])
    stop = start + TEN_CYCLES
    if stop > time_axis[-1]:
        raise measure.MeasureError(f"run ends at {time_axis[-1]:g} s, before the ten cycles end at {stop:g} s")
    return start, stop, logic_rises


def latched_codes(time_axis, values, supply, when):
    """Code held by each section's latches at time when, as {section: code}."""
    index = np.searchsorted(time_axis, when)
    codes = {}
    for section in SECTIONS:
        bits = [values[f"v({section}.k{bit})"][index] > supply / 2 for bit in range(7)]
        codes[section] = sum(int(high) << bit for bit, high in enumerate(bits))
    return codes


def ten_cycle_figures(time_axis, values, supply, start_code, release=RELEASE):
    """Divider count, the decision at the voting edge, the code step and the worst slave error."""
    start, stop, logic_rises = ten_cycle_window(time_axis, values, supply, release)
    latched = latched_codes(time_axis, values, supply, start)
    wrong = {section: code for section, code in latched.items() if code != start_code}
    if wrong:
        raise measure.MeasureError(f"sections do not hold code {start_code} at the start: {wrong}")
    code = code_trace(values, supply)
    if code[np.searchsorted(time_axis, start)] != start_code:
        raise measure.MeasureError(f"code bus is not at {start_code} at the start")
    # the start state votes on the sample taken at the second logic edge
    sampled = np.interp(logic_rises[1], time_axis, values["v(dec)"])
    launch, error = slave_error(time_axis, values, supply)
    return {
        "ten_cycle_logic_edges": int(np.count_nonzero((logic_rises >= start) & (logic_rises < stop))),
        "ten_cycle_dec_short": int(sampled > supply / 2),
        "ten_cycle_step": int(code[np.searchsorted(time_axis, stop) - 1]) - start_code,
        "slave_error_ps": measure.worst(launch, error, start, stop) * 1e12,
    }


def right_sign(lower_step, upper_step):
    """1 when the run at the lower code stepped up once and the one at the upper code down once."""
    return int(lower_step == 1 and upper_step == -1)


def bracket_codes(table, target=QUARTER):
    """The two adjacent codes whose fitted section delays lie either side of target."""
    below = [code for code in table if table[code] <= target]
    if not below or max(below) == 127:
        raise LoopError(f"no code pair brackets {target * 1e12:.2f} ps in the fitted table")
    lower = max(below)
    if sorted(below) != list(range(lower + 1)):
        raise LoopError(f"fitted table crosses {target * 1e12:.2f} ps more than once")
    return lower, lower + 1


def held_codes(figures):
    """The lowest and highest code held at the end of the settling run."""
    return int(figures["held_code_min"]), int(figures["held_code_max"])


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    env = spicerun.environment()
    folder = Path(env["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # FITTED TABLE AND IMAGES
    table = fitted_table()
    init = start_code(table)
    codes = dict(zip(("lower", "upper"), bracket_codes(table)))
    jobs = {"settle": ("loop_settle", settle_body(table, init, image=compile_fitted_loop(folder, table, init)),
                       LEVELS_SETTLE)}
    # One run at each code either side of a quarter period. The controller is one sample
    # short of a vote that steps toward the other code, with the samples taken before the
    # detector has judged a whole line transit still to drop, so only the transistor
    # detector can make the step.
    votes = {"lower": 2, "upper": 1}
    for name, code in codes.items():
        image = cosim.compile_controller(folder, code, image=f"ctrl_ten_{name}.vvp", top="ctrl_start",
                                         sources=[ROOT / "benches" / "ctrl_start.sv"],
                                         parameters={"DROP_LEFT": 2, "SHORT_VOTES": votes[name],
                                                     "LOAD_PS": round(LOAD_END * 1e12),
                                                     "RELEASE_PS": round(RELEASE * 1e12)})
        jobs[name] = (f"loop_ten_{name}", ten_cycle_body(image.name, DUTY_WIDE), LEVELS_TRANSISTOR, LATCHES)

    # SETTLING RUN AND TEN CYCLES, SIDE BY SIDE
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(simulate, *job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    time_axis, values, cpu_settle = results["settle"]
    figures, traces = settle_figures(time_axis, values, supply)
    write_trace(folder, traces, time_axis, values, supply)
    print(f"start_code = {init}")
    print(f"start_slave_error_ps = {(table[init] - QUARTER) * 1e12:.3f}")
    print(f"settle_cpu_s = {cpu_settle:.0f}")
    print_figures(figures)

    steps = {}
    ten = {}
    for name, code in codes.items():
        time_axis, values, cpu = results[name]
        ten[name] = ten_cycle_figures(time_axis, values, supply, code)
        ten[name]["ten_cycle_cpu_s"] = cpu
        steps[name] = ten[name]["ten_cycle_step"]
        print(f"# {name} code {code}: " + ", ".join(f"{key} {value:.4g}" for key, value in ten[name].items()))

    # The ten-cycle figures stand for the closed loop only when it locked on the same two codes.
    if not figures["locked"]:
        print("the settling run did not lock, so the ten-cycle figures are not reported", file=sys.stderr)
        return
    if held_codes(figures) != (codes["lower"], codes["upper"]):
        print(f"the settling run held codes {held_codes(figures)}, not {codes['lower']} and {codes['upper']}, "
              "so the ten-cycle figures are not reported", file=sys.stderr)
        return
    for name, code in codes.items():
        print(f"ten_cycle_start_code = {code}")
        print_figures(ten[name])
    print(f"ten_cycle_right_sign = {right_sign(steps['lower'], steps['upper'])}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, measure.MeasureError, cosim.CosimError, LoopError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
