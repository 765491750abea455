"""Closed loop at 3.2 GHz: a settling run with the line fitted to the line bench, beside ten reference cycles on
transistors, and the loop model fitted to block decks at the corner. With --model it stops after the model."""
import argparse
import csv
import json
import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parent.parent)]
import agreement  # noqa: E402
import cosim  # noqa: E402
import line  # noqa: E402
import measure  # noqa: E402
import model_duty  # noqa: E402
import model_line  # noqa: E402
import model_runs  # noqa: E402
import spicerun  # noqa: E402
from model.params import ParamError, from_dict  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 312.5e-12
QUARTER = PERIOD / 4
EDGE = 20e-12
START_ERROR = -10e-12      # slave starts this far from its lock point
LOGIC_PERIOD = 4 * PERIOD
DROP = 3                   # the controller's default, from the measured decision latency
UPDATE = (DROP + 4) * LOGIC_PERIOD
HELD_CYCLES = 32           # judged input cycles, the last of the hold
LOCK_SETTLE = 4 * UPDATE   # lock holds four updates
RESET_RELEASE = 2e-9
# At ff the start lies 13 codes from the lock point and lock rose at 198.6 ns, so the cap leaves
# room for a later lock.
SETTLE_STOP = 250e-9
# A 2 ps step halves the settling run's CPU time; the fitted line's bridges then place
# each edge up to one step late, about 0.5 ps on average against 0.2 ps at 1 ps.
SETTLE_STEP = float(os.environ.get("LOOP_SETTLE_STEP_PS", "2")) * 1e-12
TEN_CYCLES = 10 * PERIOD
# The settling run ends this long after lock rises, if lock stays up, with SETTLE_STOP as the cap.
# The two periods past the hold let the last judged strobe cycle, which ends up to a period after
# the hold, complete with a period to spare for the late detection of the rise.
HELD_RUN = LOCK_SETTLE + 2 * PERIOD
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
# Output delay of the settling run's co-simulation. d_cosim drops the input edges queued behind an
# output event that cuts its analog step short, and the fitted master's edges come a few ps before
# the next input edge at lock, so whole pulses were lost. With this delay taken off the fitted
# paths, every output event of the fitted line lies about 30 ps or more from an input edge.
COSIM_DELAY = 40e-12
# Fitted line: input bridge, half the output ramp and, at the 2 ps step, the input bridge's late
# detection. The bench corrects it per path against the transistor line at the corner.
BRIDGE_LATENCY = 2.2e-12
# ngspice processes at once; the settling run is submitted first, and the ten-cycle runs follow
# one another beside it
JOBS = int(os.environ.get("LOOP_JOBS", "2"))
# ngspice processes at once before the settling run: the line table's decks and the calibration's
START_JOBS = int(os.environ.get("LOOP_START_JOBS", "4"))
# Transistor calibration codes of the sign-off runs so far, started before the table has picked
# them. A stale guess costs only CPU time.
CALIBRATION_GUESS = {"tt": (44, 45), "ss": (25, 26), "ff": (64, 65)}
LEVELS_SETTLE = ("duty_loop", "section") + cosim.LEVELS
LEVELS_TRANSISTOR = LEVELS_SETTLE + ("master", "slave")
SECTIONS = ("xmaster.xsection0", "xmaster.xsection1", "xmaster.xsection2", "xmaster.xsection3", "xslave.xsection")
DUTY_NODES = ("vc", "vr", "vctl", "xctrl.nb")
DUTY_CONTROLS = ("fl_en", "pdn1", "pdn2", "pup1", "pup2")

# DUTY LOOP START
# The strobe starts about 5% wide of 50%: vctl is set where the control stage alone gave 55% at
# 3.2 GHz with 50% input, and vc - vr where the amplifier holds that vctl. The stage's reference
# node nb charges from a switched capacitor with a time constant of about 5 ns, so it starts at
# its settled value from the same open-loop runs.
DUTY_START = {
    "tt": {"vc": 0.35029, "vr": 0.34971, "vctl": 0.322, "xctrl.nb": 0.2685},
    "ss": {"vc": 0.34443, "vr": 0.35557, "vctl": 0.269, "xctrl.nb": 0.2626},
    "ff": {"vc": 0.35162, "vr": 0.34838, "vctl": 0.354, "xctrl.nb": 0.2574},
}
START_CYCLES = slice(2, 6)

WAVES = ("ck_s", "sout", "strobe", "lock", "dec", "ck_logic", "ld") + cosim.CODE_M
INNER = tuple(f"xpwcl.{node}" for node in DUTY_NODES) + ("win", "xpwcl.xvddc.armed")
LATCHES = tuple(f"{section}.k{bit}" for section in SECTIONS for bit in range(7))


class LoopError(RuntimeError):
    pass


# FITTED LINE

# The table holds the coarse codes and the fine codes near the start and lock points, each
# measured as in the line bench, and is linear between them.

def coarse_jobs():
    coarse = line.coarse_codes()
    return [("loop_line_coarse_a", coarse[:8]), ("loop_line_coarse_b", coarse[8:])]


def fine_jobs(coarse_table):
    """Line decks of the fine codes around the start and lock points, from the coarse table in ps."""
    lock = line.crossing_code(coarse_table, QUARTER * 1e12)
    start = line.crossing_code(coarse_table, (QUARTER + START_ERROR) * 1e12)
    steps = sorted({int(start) // 8, int(lock) // 8})
    fine = [8 * step + offset for step in steps for offset in range(1, 8)]
    return [(f"loop_line_fine_{index}", fine[index::2]) for index in range(2)]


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


def compile_fitted_loop(folder, table, init_code, latency=(BRIDGE_LATENCY, BRIDGE_LATENCY), image="loop_fit.vvp"):
    """One Icarus image with the controller and the fitted line; returns its file name.

    latency holds the master's and the slave's bridge latency, each taken off its path once
    together with the co-simulation's output delay."""
    with open(folder / "line_fit.hex", "w") as handle:
        for code in range(128):
            handle.write(f"{round(table[code] * 1e15):08x}\n")
    image = folder / image
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources += [str(ROOT / "model" / "line_fit.sv"), str(ROOT / "model" / "loop_fit_top.sv")]
    master, slave = (round((COSIM_DELAY + part) * 1e15) for part in latency)
    command = ["iverilog", "-g2012", "-s", "loop_fit_top", f"-Ploop_fit_top.INIT_CODE={init_code}",
               f"-Ploop_fit_top.MASTER_LATENCY_FS={master}", f"-Ploop_fit_top.SLAVE_LATENCY_FS={slave}",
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


def duty_wide():
    """The duty loop's start values at the corner of the run."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in DUTY_START:
        raise LoopError(f"no duty loop start for corner {corner!r}")
    return DUTY_START[corner]


def duty_start(volts):
    missing = [node for node in DUTY_NODES if node not in volts]
    if missing:
        raise LoopError(f"no start value for {', '.join(missing)}")
    return ".ic " + " ".join(f"v(xpwcl.{node})={volts[node]:.6f}" for node in DUTY_NODES)


def settle_body(table, init, stop=SETTLE_STOP, step=SETTLE_STEP, image="loop_fit.vvp", release=RESET_RELEASE,
                sampling=""):
    return "\n".join([
        front_end(stop, step),
        sampling,
        # The receiver's outputs carry a section's input. The fitted outputs reach the detector and
        # the duty loop through the tap buffer of a section input, as in the transistor line; the
        # bridges drive them as ideal edges, so the entry gates would change no edge and are left out.
        "xload_m ck_m tap_m vdd 0 section_input",
        "xload_s ck_s tap_s vdd 0 section_input",
        "xbuf_m mfit fb vdd 0 line_buf",
        "xbuf_s sout stap vdd 0 line_buf",
        cosim.reset_source("rst_n", release),
        duty_controls(cosim.controller_lines(image=image, clk="ck_logic", extra_in=("ck_m", "ck_s"),
                                             extra_out=("mfit", "sout"), buffers=False, delay=COSIM_DELAY)),
        duty_start(duty_wide()),
    ])


def duty_controls(lines):
    """Controller lines with kit buffers on the duty loop's controls only.

    The fitted line takes the code inside Icarus, so the code bus and ld drive nothing here and
    stay on the bridges, where the bench reads the code."""
    bridged = [line for line in lines.splitlines() if line.startswith("actl_out ")]
    if len(bridged) != 1:
        raise LoopError("controller lines hold no single actl_out bridge")
    driven = bridged[0]
    buffers = ["* DUTY LOOP CONTROL BUFFERS"]
    for node in DUTY_CONTROLS:
        if f" {node} " not in driven and f" {node}]" not in driven:
            raise LoopError(f"the controller's bridge does not drive {node}")
        driven = driven.replace(f" {node} ", f" ctl_{node}_d ").replace(f" {node}]", f" ctl_{node}_d]")
        buffers.append(f"xbuf_{node} ctl_{node}_d vdd 0 {node} BUFx2_ASAP7_75t_R")
    return lines.replace(bridged[0], driven) + "\n" + "\n".join(buffers)


def ten_cycle_body(image, duty_volts, stop=TEN_CYCLE_STOP):
    return "\n".join([
        front_end(stop, 1e-12),
        transistor_line(),
        "vctl_rst_n rst_n 0 {vdd}",
        cosim.controller_lines(image=image, clk="ck_logic"),
        duty_start(duty_volts),
    ])


def waves(name, extra=(), end_after_lock=None):
    vectors = " ".join(f"v({wave})" for wave in WAVES + INNER + tuple(extra))
    run = "run" if end_after_lock is None else held_stop(*end_after_lock)
    # Only the measured vectors are kept, to bound the memory of the long runs.
    return f""".control
save {vectors}
{run}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {vectors}
rusage all
.endc"""


def held_stop(stop, threshold):
    """Control lines that run to stop, or end the run once lock has stayed up for HELD_RUN.

    A lock flag that falls again rearms the wait for the next rise."""
    return f"""let armed = 0
stop when v(lock) > {threshold:g}
run
let now = time[length(time) - 1]
while now < {stop * (1 - 1e-9):.9g}
  let level = v(lock)[length(time) - 1]
  if armed = 1
    if level > {threshold:g}
      break
    end
    delete all
    stop when v(lock) > {threshold:g}
    let armed = 0
  else
    if level < {threshold:g}
      break
    end
    delete all
    let until = now + {HELD_RUN:.6g}
    stop when time > $&until
    stop when v(lock) < {threshold:g}
    let armed = 1
  end
  resume
  let now = time[length(time) - 1]
end"""


def simulate(name, body, levels, extra=(), end_after_lock=False):
    """Run one deck in the run folder; returns its waves and the CPU seconds of its ngspice.

    end_after_lock ends a settling run early once lock has held long enough for the judged window."""
    env = spicerun.environment()
    folder = Path(env["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    ending = (SETTLE_STOP, float(os.environ["SIGNOFF_VDD"]) / 2) if end_after_lock else None
    deck.write_text(spicerun.deck_text(f"* closed loop, {name}", body + "\n" + waves(name, extra, ending), levels))
    code, cpu, log = spicerun.run_batch(deck, folder)
    if code != 0:
        raise spicerun.SpiceError(f"ngspice exit {code} on {deck}")
    spicerun.check_log(log)
    time_axis, values = measure.read_wrdata(folder / f"{name}.dat", [f"v({wave})" for wave in WAVES + INNER + tuple(extra)])
    return time_axis, values, cpu


# CALIBRATION AGAINST THE TRANSISTOR LINE
# The table gives the slave section from the line bench's own input buffer. In the loop the bridges
# add their latency, the tap buffers behind the bridges see ideal edges, and the master's sections
# drive each other, so both paths are set against the transistor line: the master on fb against ref,
# which the detector compares, and the slave on sout against ck_s, which the slave error measures.
# The transistor decks run at two adjacent codes, and the detector's own verdicts there place the
# ten-cycle runs.

CALIBRATION_CYCLES = 4
CALIBRATION_STOP = LOAD_END + (CALIBRATION_CYCLES + 2) * PERIOD
CALIBRATION_WAVES = ("ref", "fb", "ck_m")
LATENCY_LIMIT = 20e-12     # corrections of 4.3 to 8.3 ps at ff, tt and ss; more points at a broken deck
# The input bridges see an edge at the first time point after it crosses mid-supply, so at the
# 2 ps step the fitted edges moved by up to 1.4 ps from cycle to cycle. A source that drives only
# its own resistor puts breakpoints SAMPLE_LAG and SAMPLE_LAG + SAMPLE_GAP after each crossing of
# the receiver outputs, taken from the transistor decks, so every edge is seen alike.
SAMPLE_LAG = 0.1e-12
SAMPLE_GAP = 0.2e-12
PHASE_SPREAD = 0.1e-12     # largest spread of the receiver crossings over the calibration cycles


def hold_image(folder, code):
    """Controller image that holds code, with ld over the first three input periods, for the whole
    calibration run."""
    return cosim.compile_controller(folder, code, image=f"ctrl_hold_{code}.vvp", top="ctrl_start",
                                    sources=[ROOT / "benches" / "ctrl_start.sv"],
                                    parameters={"DROP_LEFT": 2, "SHORT_VOTES": 2,
                                                "LOAD_PS": round(LOAD_END * 1e12),
                                                "RELEASE_PS": round((CALIBRATION_STOP + PERIOD) * 1e12)})


def transistor_calibration(folder, code):
    return (f"loop_calibrate_transistor_{code}",
            ten_cycle_body(hold_image(folder, code).name, duty_wide(), stop=CALIBRATION_STOP),
            LEVELS_TRANSISTOR, CALIBRATION_WAVES)


def fitted_calibration(folder, table, code, sampling):
    image = compile_fitted_loop(folder, table, code, image=f"loop_fit_hold_{code}.vvp")
    body = settle_body(table, code, stop=CALIBRATION_STOP, image=image, release=CALIBRATION_STOP + PERIOD,
                       sampling=sampling)
    return (f"loop_calibrate_fitted_{code}", body, LEVELS_SETTLE, CALIBRATION_WAVES)


def crossing_phases(time_axis, values, supply):
    """Phase within a period of ck_m's rising and falling crossings over the calibration cycles."""
    phases = []
    for edge in ("rise", "fall"):
        times = measure.crossings(time_axis, values["v(ck_m)"], supply / 2, edge)
        times = times[(times > LOAD_END) & (times <= LOAD_END + CALIBRATION_CYCLES * PERIOD)]
        if times.size < CALIBRATION_CYCLES - 1:
            raise measure.MeasureError(f"calibration run holds {times.size} {edge} crossings of ck_m")
        # unwrap around the first crossing's phase
        phase = np.mod(times - times[0], PERIOD)
        phase = np.where(phase > PERIOD / 2, phase - PERIOD, phase) + np.mod(times[0], PERIOD)
        if np.ptp(phase) > PHASE_SPREAD:
            raise measure.MeasureError(f"ck_m {edge} crossings spread over {np.ptp(phase) * 1e12:.3f} ps")
        phases.append(float(np.mod(np.mean(phase), PERIOD)))
    return tuple(phases)


def sampling_source(rise, fall):
    """Breakpoints just after every rising and falling crossing of the receiver outputs."""
    first = rise + SAMPLE_LAG
    width = np.mod(fall - rise, PERIOD) - SAMPLE_GAP
    if first <= RAMP:
        first += PERIOD
    return (f"vsample sample 0 pulse(0 {{vdd}} {first:.6g} {SAMPLE_GAP:g} {SAMPLE_GAP:g} {width:.6g} {PERIOD:g})\n"
            "rsample sample 0 1k")


def nearest_offsets(starts, ends):
    """For every start, the nearest end minus the start."""
    ends = np.asarray(ends)
    if ends.size == 0:
        raise measure.MeasureError("no edge to pair with")
    return np.array([ends[np.argmin(np.abs(ends - start))] - start for start in starts])


def path_offsets(time_axis, values, supply):
    """Mean fb minus ref and mean sout minus ck_s over the calibration cycles in seconds, and the
    detector's verdict at the end (1 for short).

    Only edges launched after every section holds the code are used: the slave's from LOAD_END,
    the master's a period later, since its edges are a period in flight."""
    refs = measure.crossings(time_axis, values["v(ref)"], supply / 2, "rise")
    refs = refs[(refs > LOAD_END + PERIOD) & (refs <= LOAD_END + (CALIBRATION_CYCLES + 1) * PERIOD)]
    inputs = measure.crossings(time_axis, values["v(ck_s)"], supply / 2, "rise")
    inputs = inputs[(inputs > LOAD_END) & (inputs <= LOAD_END + CALIBRATION_CYCLES * PERIOD)]
    if refs.size < CALIBRATION_CYCLES - 1 or inputs.size < CALIBRATION_CYCLES - 1:
        raise measure.MeasureError(f"calibration run holds {refs.size} reference and {inputs.size} slave edges")
    master = nearest_offsets(refs, measure.crossings(time_axis, values["v(fb)"], supply / 2, "rise"))
    _, delay = measure.delays(inputs, measure.crossings(time_axis, values["v(sout)"], supply / 2, "rise"))
    if len(delay) < CALIBRATION_CYCLES - 1 or np.ptp(master) > PERIOD / 4:
        raise measure.MeasureError("calibration edges do not pair up")
    return {"master": float(np.mean(master)), "slave": float(np.mean(delay)),
            "short": int(values["v(dec)"][-1] > supply / 2)}


def calibrated_latency(transistor, fitted, latency=(BRIDGE_LATENCY, BRIDGE_LATENCY)):
    """Bridge latencies of the master and slave that move the fitted edges onto the transistor ones.

    transistor and fitted map each calibration code to its path_offsets; the corrections are
    averaged over the codes."""
    if not transistor or sorted(transistor) != sorted(fitted):
        raise LoopError("calibration needs the same codes in both decks")
    corrections = []
    for path in ("master", "slave"):
        correction = float(np.mean([fitted[code][path] - transistor[code][path] for code in transistor]))
        if abs(correction) > LATENCY_LIMIT:
            raise LoopError(f"fitted {path} is {correction * 1e12:.2f} ps off the transistor line")
        corrections.append(correction)
    return tuple(part + correction for part, correction in zip(latency, corrections))


def dither_codes(table, transistor):
    """The two adjacent codes that the transistor detector judges short and long.

    transistor maps two adjacent codes to their path_offsets. When the detector calls them short
    and long, they are the pair. Otherwise the pair follows from the phase error (fb minus ref)
    at the code nearer the balance point and the table's slope, on the side the verdicts give."""
    low, high = sorted(transistor)
    if high != low + 1:
        raise LoopError(f"calibration codes {low} and {high} are not adjacent")
    if transistor[low]["short"] and not transistor[high]["short"]:
        return low, high
    if not transistor[low]["short"] and transistor[high]["short"]:
        raise LoopError(f"the detector calls code {low} long and code {high} short")
    code = high if transistor[high]["short"] else low
    lower, upper = bracket_codes(table, table[code] - transistor[code]["master"] / 4)
    if transistor[high]["short"]:
        lower = max(lower, high)
    else:
        lower = min(lower, low - 1)
    return lower, lower + 1


# FIGURES

def slave_error(time_axis, values, supply):
    starts = measure.crossings(time_axis, values["v(ck_s)"], supply / 2, "rise")
    ends = measure.crossings(time_axis, values["v(sout)"], supply / 2, "rise")
    launch, delay = measure.delays(starts, ends)
    return launch, delay - QUARTER


def code_trace(values, supply):
    return measure.code_trace([values[f"v({name})"] for name in cosim.CODE_M], supply / 2)


def held_window(time_axis, values, supply):
    """The last HELD_CYCLES input cycles of the first hold of the lock flag, as held_stop ends the run.

    A hold is LOCK_SETTLE with the flag up from a rise, and counts only when the run goes on a
    period past it. Returns ((start, stop), rise), or (None, the last rise) with no such hold,
    and None for the rise when the flag never rose."""
    if "v(lock)" not in values:
        raise measure.MeasureError("no lock trace")
    rises = measure.crossings(time_axis, values["v(lock)"], supply / 2, "rise")
    falls = measure.crossings(time_axis, values["v(lock)"], supply / 2, "fall")
    for rise in rises:
        stop = rise + LOCK_SETTLE
        if np.any((falls > rise) & (falls <= stop)):
            continue
        if stop + PERIOD > time_axis[-1]:
            break
        return (stop - HELD_CYCLES * PERIOD, stop), float(rise)
    return None, (float(rises[-1]) if len(rises) else None)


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
    span, rise = held_window(time_axis, values, supply)
    figures = {"lock_ns": rise * 1e9 if rise is not None else float("nan"),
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


def calibration_codes(table):
    """The codes of the transistor calibration decks.

    The fitted loop has locked long of the transistor line at every corner, so the decks take
    the table's lower code and the one below it."""
    reference = bracket_codes(table)[0]
    return reference - 1, reference


def table_and_calibration(folder, supply):
    """Fitted table, transistor and fitted path_offsets at the calibration codes, and the sampling source.

    The transistor decks take longest, so they start beside the line decks on the codes of
    CALIBRATION_GUESS and of the coarse table. Only the finished table picks the codes, and a
    code it picks with no deck yet gets one then, so every figure is that of decks run one
    stage after another."""
    with ThreadPoolExecutor(max_workers=START_JOBS) as pool:
        decks = {}

        def calibrate(codes):
            for code in codes:
                if code not in decks:
                    decks[code] = pool.submit(simulate, *transistor_calibration(folder, code))

        coarse = [pool.submit(line.measure, *job) for job in coarse_jobs()]
        guess = CALIBRATION_GUESS.get(os.environ.get("SIGNOFF_CORNER", ""), ())
        calibrate(guess)
        measured = {}
        for future in coarse:
            measured.update(future.result())
        calibrate(calibration_codes(interpolate(measured)))
        fine = [pool.submit(line.measure, *job) for job in fine_jobs(measured)]
        for future in fine:
            measured.update(future.result())
        table = interpolate(measured)
        calibration = calibration_codes(table)
        if tuple(guess) != calibration:
            print(f"# calibration codes {calibration[0]} and {calibration[1]}, guessed "
                  f"{' and '.join(str(code) for code in guess) or 'none'}")
        calibrate(calibration)
        for code, future in decks.items():
            if code not in calibration:
                future.cancel()

        transistor, fitted, phases = {}, {}, []
        for code in calibration:
            time_axis, values, cpu = decks[code].result()
            transistor[code] = path_offsets(time_axis, values, supply)
            phases.append(crossing_phases(time_axis, values, supply))
            print(f"# transistor line at code {code}: fb - ref {transistor[code]['master'] * 1e12:.3f} ps, "
                  f"slave {transistor[code]['slave'] * 1e12:.3f} ps, judged {'short' if transistor[code]['short'] else 'long'}, "
                  f"{cpu:.0f} CPU s")
        sampling = sampling_source(*np.mean(phases, axis=0))
        futures = {code: pool.submit(simulate, *fitted_calibration(folder, table, code, sampling)) for code in calibration}
        for code, future in futures.items():
            time_axis, values, cpu = future.result()
            fitted[code] = path_offsets(time_axis, values, supply)
            print(f"# fitted line at code {code}: fb - ref {fitted[code]['master'] * 1e12:.3f} ps, "
                  f"slave {fitted[code]['slave'] * 1e12:.3f} ps, {cpu:.0f} CPU s")
    return table, transistor, fitted, sampling, measured


# LOOP MODEL
# The model bench measures its record in short block decks. The loop bench measures the duty side
# and the detector in the same decks beside its own table and calibration, and takes the model's
# delay table from the line decks it runs anyway plus one deck of the model's other lock points.

MODEL_JOBS = 2             # ngspice processes of the model's decks beside the loop's own
MODEL_NICENESS = 10


def model_record(line_part, duty_part, supply):
    record = {"name": os.environ.get("SIGNOFF_CORNER", ""), "vdd_v": supply, **line_part, **duty_part}
    from_dict(record)
    return record


def write_record(folder, record):
    data = dict(record, section_delay_ps={str(code): delay for code, delay in record["section_delay_ps"].items()})
    (Path(folder) / "model_record.json").write_text(json.dumps(data, indent=1) + "\n")


def print_record(record):
    for key, value in record.items():
        if key != "section_delay_ps":
            print(f"# record {key}: {value}")


def path_offset_ps(table, transistor):
    """Master path beyond four table sections, from the transistor calibration decks.

    fb - ref there is the whole master path against the reference at a code, so what it holds
    beyond 4 d(code) - T is the receiver's, the section inputs' and the tap buffers' share, which
    moves the model's decision as the detector offset does."""
    if not transistor:
        raise LoopError("no transistor calibration deck for the model's path offset")
    return float(np.mean([transistor[code]["master"] - (4 * table[code] - PERIOD) for code in transistor])) * 1e12


def loop_model_record(folder, supply, measured, detector, duty_side, model_pool):
    """The model's record in the loop bench, from the loop's line decks and the model's own."""
    extra_codes = [code for code in model_line.fine_codes(measured) if code not in measured]
    extra = line.measure("model_line_extra", extra_codes) if extra_codes else {}
    offset, after_0, after_1 = detector.result()
    print(f"# detector flip after 0 {after_0:.3f} ps, after 1 {after_1:.3f} ps")
    for job in model_line.completion_jobs({**measured, **extra}, offset):
        extra.update(model_pool.submit(line.measure, *job).result())
    line_part = {"section_delay_ps": model_line.loop_table(measured, extra, offset_ps=offset),
                 "detector_offset_ps": offset,
                 "detector_latency_cycles": model_line.DETECTOR_LATENCY_CYCLES}
    return model_record(line_part, duty_side.result(), supply)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def model_main():
    """The model bench: block decks, the record, and the model's cold lock and relock with the RTL."""
    env = spicerun.environment()
    folder = Path(env["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    spicerun.NICENESS = MODEL_NICENESS
    with ThreadPoolExecutor(max_workers=START_JOBS) as pool, ThreadPoolExecutor(max_workers=2) as sides:
        line_side = sides.submit(model_line.measure, folder, supply, pool)
        duty_side = sides.submit(model_duty.measure, folder, supply, pool)
        record = model_record(line_side.result(), duty_side.result(), supply)
    decks_cpu = children_cpu()
    write_record(folder, record)
    print_record(record)
    result = model_runs.run(folder / "model_runs", record)
    print("\n".join(model_runs.report(result)))
    print(f"model_decks_cpu_s = {decks_cpu:.1f}")
    print(f"cpu_s = {children_cpu() + resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f}")
    # A case that never settles is a result: its figure is left out, so its row fails, and the
    # other figures stand. A case that could not run fails the bench.
    if result["unsettled"]:
        print("model bench: cases that never settled: " + ", ".join(result["unsettled"]), file=sys.stderr)
    if result["lost"]:
        print("model bench: cases that could not run: " + ", ".join(result["lost"]), file=sys.stderr)
        return 1
    return 0


def main():
    began = time.monotonic()
    env = spicerun.environment()
    folder = Path(env["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # FITTED TABLE AND CALIBRATION, WITH THE MODEL'S DECKS BESIDE THEM
    # The model's decks are niced behind the loop's own, which lie on the sign-off run's critical path.
    model_pool = ThreadPoolExecutor(max_workers=MODEL_JOBS, initializer=spicerun.set_thread_niceness,
                                    initargs=(MODEL_NICENESS,))
    sides = ThreadPoolExecutor(max_workers=2, initializer=spicerun.set_thread_niceness, initargs=(MODEL_NICENESS,))
    detector = model_pool.submit(model_line.detector_offset, supply)
    duty_side = sides.submit(model_duty.measure, folder, supply, model_pool)
    try:
        table, transistor, fitted, sampling, measured = table_and_calibration(folder, supply)
    except BaseException:
        for pool in (sides, model_pool):
            pool.shutdown(cancel_futures=True)
        raise
    record_side = sides.submit(loop_model_record, folder, supply, measured, detector, duty_side, model_pool)
    init = start_code(table)
    latency = calibrated_latency(transistor, fitted)
    print(f"# bridge latency master {latency[0] * 1e12:.3f} ps, slave {latency[1] * 1e12:.3f} ps")
    codes = dict(zip(("lower", "upper"), dither_codes(table, transistor)))
    image = compile_fitted_loop(folder, table, init, latency)
    settle = ("loop_settle", settle_body(table, init, image=image, sampling=sampling), LEVELS_SETTLE, (), True)
    jobs = {}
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
        jobs[name] = (f"loop_ten_{name}", ten_cycle_body(image.name, duty_wide()), LEVELS_TRANSISTOR, LATCHES)

    # SETTLING RUN AND TEN CYCLES, SIDE BY SIDE
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {"settle": pool.submit(simulate, *settle)}
        settle_start = time.monotonic() - began
        print(f"# settling run starts after {settle_start:.0f} s", flush=True)
        futures.update({name: pool.submit(simulate, *job) for name, job in jobs.items()})
        results = {name: future.result() for name, future in futures.items()}

    # The settling run does not wait on the model: a record that cannot be made leaves the
    # agreement rows without figures.
    try:
        record = record_side.result()
        path_offset = path_offset_ps(table, transistor)
        print(f"# master path offset {path_offset:.3f} ps beyond the table, from the calibration decks")
        record["detector_offset_ps"] += path_offset
        from_dict(record)
        write_record(folder, record)
        print_record(record)
    except Exception as error:  # any failure of the model's decks or record
        print(f"model record not made: {type(error).__name__}: {error}", file=sys.stderr)
        record = None
    finally:
        sides.shutdown()
        model_pool.shutdown()

    time_axis, values, cpu_settle = results["settle"]
    figures, traces = settle_figures(time_axis, values, supply)
    write_trace(folder, traces, time_axis, values, supply)
    print(f"start_code = {init}")
    print(f"start_slave_error_ps = {(table[init] - QUARTER) * 1e12:.3f}")
    print(f"settle_cpu_s = {cpu_settle:.0f}")
    # repeated as a figure, since signoff's summary shows only named figures
    print(f"settle_start_s = {settle_start:.0f}")
    print_figures(figures)

    # MODEL AGAINST THE SETTLING RUN
    # A failed comparison leaves both agreement rows without a figure, which fails them, and the
    # ten-cycle figures still print.
    try:
        if record is None:
            raise agreement.AgreementError("no model record")
        start = agreement.settle_start(time_axis, values, supply, init, duty_wide(), PERIOD,
                                       RESET_RELEASE + 10e-12, START_CYCLES)
        agreed = agreement.compare(folder, record, start,
                                   agreement.settle_traces(traces, time_axis, values, code_trace(values, supply)),
                                   rules=("lock_distance",))
    except agreement.AgreementError as error:
        print(f"model agreement not measured: {error}", file=sys.stderr)
    else:
        for key, value in agreed.items():
            if key in ("phase_model_error_pct", "duty_model_error_pct"):
                print(f"{key} = {value:.3f}")
            else:
                print(f"# agreement {key}: {value}")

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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="store_true", help="stop after the model's decks and runs")
    arguments = parser.parse_args()
    try:
        sys.exit(model_main() if arguments.model else main())
    except (spicerun.SpiceError, measure.MeasureError, cosim.CosimError, LoopError, ValueError, RuntimeError) as error:
        print(f"{'model' if arguments.model else 'loop'} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
