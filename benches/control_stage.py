import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun

FREQUENCIES = {"2g4": 2.4e9, "3g2": 3.2e9}
INPUT_DUTIES = (0.4, 0.5, 0.6)
VCTL_OFFSETS = (-0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2)
SETTLE_NS = 20.0
STEP_CYCLES = 3
EDGE_PS = 20.0
KC_SPAN_V = 0.1
FULL_SWING = 0.8
# vctl is driven through the error amplifier's own load (60 fF) but a low source
# resistance, so that each step settles within its first cycle.
VCTL_SOURCE_OHMS = 1e3
VCTL_LOAD_F = 60e-15
# The strobe latch and the two run latches are bistable; without a hint the standby operating
# point was once found by source stepping with a latch at mid-supply.
LATCH_NODESET = ".nodeset v(xctrl.q)=0 v(xctrl.mr)=0 v(xctrl.mf)=0"
# At ss and -40 C the stby sweep fails near full standby, where the cut nodes leak too little
# to be solved. The standby point is then found with a shunt on every node, at two shunt
# values, and the current is extrapolated to no shunt.
STANDBY_SHUNTS_OHMS = (1e10, 2e10)
OP_FAILED = "could not be simulated"

# Input buffer from the 50 ohm source, and the stage and driver into the strobe load
INPUT_BUFFER = """rsrc src a0 50
Nb1 b0 a0 vbench vbench pmos_lvt nfin=4
Nb2 b0 a0 0 0 nmos_lvt nfin=4
Nb3 in b0 vbench vbench pmos_lvt nfin=8
Nb4 in b0 0 0 nmos_lvt nfin=8"""
STAGE = """xctrl in vctl stby edge vstage 0 duty_ctrl
xdrv edge stby strobe strobeb vstage 0 duty_drv
cload strobe 0 20f"""

class BenchError(RuntimeError):
    pass


# MEASUREMENTS

def step_duties(time, strobe, level, period, windows):
    """Mean strobe duty (fraction of period) of the pulses that rise inside each window.

    A window in which the strobe stays high counts as 1 and one in which it stays low as 0,
    and a pulse that outlasts a period counts as 1, so a merged pulse is never averaged
    as a wide one. A window with edges but no rising edge raises."""
    time = np.asarray(time, dtype=float)
    strobe = np.asarray(strobe, dtype=float)
    rises = measure.crossings(time, strobe, level, "rise")
    falls = measure.crossings(time, strobe, level, "fall")
    means = []
    for start, stop in windows:
        chosen = rises[(rises >= start) & (rises < stop)]
        if chosen.size == 0:
            inside = strobe[(time >= start) & (time <= stop)]
            if inside.size < 2:
                raise BenchError(f"no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
            if np.all(inside > level):
                means.append(1.0)
            elif np.all(inside < level):
                means.append(0.0)
            else:
                raise BenchError(f"no strobe pulse rises between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
            continue
        highs = []
        for rise in chosen:
            after = falls[falls > rise]
            if after.size == 0:
                raise BenchError(f"the strobe pulse rising at {rise * 1e9:.3f} ns never falls")
            highs.append(min(after[0] - rise, period))
        means.append(float(np.mean(highs)) / period)
    return np.array(means)


def control_gain(vctl, duties, centre, span):
    """Duty per volt, the negated least-squares slope of duty against vctl within centre +/- span.

    Positive when a higher vctl gives a narrower strobe, as the duty loop expects."""
    vctl = np.asarray(vctl, dtype=float)
    duties = np.asarray(duties, dtype=float)
    if vctl.shape != duties.shape:
        raise BenchError("vctl and duty lists differ in length")
    inside = np.abs(vctl - centre) <= span + 1e-9
    if np.count_nonzero(inside) < 3:
        raise BenchError("fewer than three sweep points inside the fitted span")
    slope = np.polyfit(vctl[inside], duties[inside], 1)[0]
    return -float(slope)


def range_margin(ends, low=45.0, high=55.0):
    """Smallest distance in percent from the range ends to the lock points low..high.

    ends maps each input duty to (wide end, narrow end) in percent."""
    if not ends:
        raise BenchError("no range ends")
    margins = []
    for wide, narrow in ends.values():
        if not wide > narrow:
            raise BenchError(f"wide end {wide:.2f}% is not above narrow end {narrow:.2f}%")
        margins.append(min(wide - high, low - narrow))
    return min(margins)


def insertion_delay(time, line_in, strobe, level, start, stop):
    """Median delay from each rising edge of in to the next rising edge of strobe, for in edges
    inside start..stop."""
    in_rises = measure.crossings(time, line_in, level, "rise")
    strobe_rises = measure.crossings(time, strobe, level, "rise")
    chosen = in_rises[(in_rises >= start) & (in_rises < stop)]
    if chosen.size == 0:
        raise BenchError("no rising edge of in inside the window")
    if strobe_rises.size == 0:
        raise BenchError("the strobe never rises")
    found, delays = measure.delays(chosen, strobe_rises)
    if found.size != chosen.size:
        raise BenchError("a rising edge of in has no strobe edge after it")
    return float(np.median(delays))


def shunt_free_current(points):
    """Supply current with the node shunts taken out, from (shunt ohms, current) at two shunts.

    Every shunt carries its node voltage over R, so the current is I0 + S/R and two values
    of R give I0."""
    if len(points) != 2:
        raise BenchError("need the current at exactly two shunt values")
    (first_ohms, first_amps), (second_ohms, second_amps) = points
    values = np.array([first_ohms, first_amps, second_ohms, second_amps], dtype=float)
    if not np.all(np.isfinite(values)) or first_ohms <= 0 or second_ohms <= 0:
        raise BenchError(f"shunt points are not finite and positive: {points}")
    if first_ohms == second_ohms:
        raise BenchError("the two shunt values are equal")
    current = (first_ohms * first_amps - second_ohms * second_amps) / (first_ohms - second_ohms)
    shunted = (first_amps - current) * first_ohms
    if current < 0 or shunted <= 0:
        raise BenchError(f"the current does not fall with the shunt conductance: {points}")
    return current


def pulse_swing(time, strobe, start, stop):
    """Lowest peak of the strobe over the periods that start inside start..stop, one peak a period."""
    time = np.asarray(time, dtype=float)
    strobe = np.asarray(strobe, dtype=float)
    if stop <= start:
        raise BenchError("empty swing window")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError("no samples in the swing window")
    return float(np.max(strobe[inside]))


# DECKS

def schedule(frequency):
    """Steps of the sweep as (input duty, vctl offset, first cycle start)."""
    period = 1.0 / frequency
    first = round(SETTLE_NS * 1e-9 * frequency)
    steps = []
    cycle = first
    for duty_in in INPUT_DUTIES:
        for offset in VCTL_OFFSETS:
            steps.append((duty_in, offset, cycle * period))
            cycle += STEP_CYCLES
    return steps, (cycle + 1) * period


def input_wave(frequency, steps, stop):
    """PWL points of the input clock: 50% while settling, then each step's duty."""
    period = 1.0 / frequency
    edge = EDGE_PS * 1e-12
    points = [(0.0, 0.0)]
    cycle_start = 0.0
    index = 0
    while cycle_start < stop - period / 2:
        while index + 1 < len(steps) and steps[index + 1][2] <= cycle_start + 1e-15:
            index += 1
        duty_in = steps[index][0] if cycle_start >= steps[0][2] - 1e-15 else 0.5
        high = duty_in * period
        points += [(cycle_start + 1e-13, 0.0), (cycle_start + edge, 1.0),
                   (cycle_start + high, 1.0), (cycle_start + high + edge, 0.0)]
        cycle_start += period
    return points


def vctl_wave(frequency, steps, mid):
    """PWL points of vctl: mid while settling, then each step's level, changed a tenth of a
    period after the step's first rising edge of in."""
    period = 1.0 / frequency
    edge = EDGE_PS * 1e-12
    points = [(0.0, mid)]
    level = mid
    for _, offset, start in steps:
        moment = start + 0.1 * period
        points += [(moment, level), (moment + edge, mid + offset)]
        level = mid + offset
    return points


def sweep_deck(frequency, supply, wave):
    steps, stop = schedule(frequency)
    clock = input_wave(frequency, steps, stop)
    control = vctl_wave(frequency, steps, supply / 2)
    period = 1.0 / frequency
    power_step = next(step for step in steps if step[0] == 0.5 and step[1] == 0.0)
    power_from = power_step[2] + period
    power_to = power_step[2] + STEP_CYCLES * period
    clock_text = " ".join(f"{t:.6e} {v * supply:.4f}" for t, v in clock)
    control_text = " ".join(f"{t:.6e} {v:.4f}" for t, v in control)
    body = f"""
vstage vstage 0 {{vdd}}
vbench vbench 0 {{vdd}}
vin src 0 pwl({clock_text})
{INPUT_BUFFER}
vctl vsrc 0 pwl({control_text})
rctl vsrc vctl {VCTL_SOURCE_OHMS:g}
cctl vctl 0 {VCTL_LOAD_F:g}
vstby stby 0 0
{STAGE}
cloadb strobeb 0 1f
{LATCH_NODESET}
.tran 2p {stop * 1e9:.4f}n
.meas tran stage_a avg i(vstage) from={power_from:.6e} to={power_to:.6e}
.control
set wr_singlescale
run
wrdata {wave}.txt v(in) v(strobe)
.endc
"""
    return body, steps


def standby_stage(stby):
    """Stage, input and control source with stby held at the given level."""
    return f"""
vstage vstage 0 {{vdd}}
vbench vbench 0 {{vdd}}
vin src 0 0
{INPUT_BUFFER}
vctl vsrc 0 {{vdd/2}}
rctl vsrc vctl {VCTL_SOURCE_OHMS:g}
cctl vctl 0 {VCTL_LOAD_F:g}
vstby stby 0 {stby}
{STAGE}
{LATCH_NODESET}"""


def standby_deck(supply):
    # The standby operating point is reached by sweeping stby up from the active one, because
    # at ff and -40 C a direct operating point fails: the nodes between open switches leak
    # too little to define them.
    step = supply / 20
    return standby_stage("0") + f"""
.control
dc vstby 0 {supply:.4f} {step:.5f}
let last = length(v(strobe)) - 1
let standby_a = i(vstage)[last]
let standby_strobe = v(strobe)[last]
print standby_a standby_strobe
.endc
"""


def shunted_standby_deck(shunt_ohms):
    return standby_stage("{vdd}") + f"""
.option rshunt={shunt_ohms:g}
.control
op
let standby_a = i(vstage)
let standby_strobe = v(strobe)
print standby_a standby_strobe
.endc
"""


def standby_point(supply):
    """Supply current drawn in standby (A) and the strobe level (V)."""
    try:
        values = spicerun.run("standby", "* control stage in standby", standby_deck(supply),
                              expect=["standby_a", "standby_strobe"])
        return -values["standby_a"], values["standby_strobe"]
    except spicerun.SpiceError:
        log = Path(spicerun.environment()["SIGNOFF_DIR"]) / "standby.log"
        if not log.exists() or OP_FAILED not in log.read_text():
            raise
    points, strobe = [], []
    for index, shunt in enumerate(STANDBY_SHUNTS_OHMS):
        values = spicerun.run(f"standby_shunt{index + 1}", f"* control stage in standby, rshunt {shunt:g}",
                              shunted_standby_deck(shunt), expect=["standby_a", "standby_strobe"])
        points.append((shunt, -values["standby_a"]))
        strobe.append(values["standby_strobe"])
    current = shunt_free_current(points)
    print("# standby point found only with node shunts: "
          + ", ".join(f"{amps * 1e9:.3f} nA at {ohms:g} ohm" for ohms, amps in points)
          + f", {current * 1e9:.3f} nA without")
    return current, max(strobe)


def run_sweep(tag, supply):
    folder = Path(spicerun.environment()["SIGNOFF_DIR"])
    body, steps = sweep_deck(FREQUENCIES[tag], supply, f"sweep_{tag}")
    values = spicerun.run(f"sweep_{tag}", f"* control stage sweep at {tag}", body, expect=["stage_a"])
    time, traces = measure.read_wrdata(folder / f"sweep_{tag}.txt", ["in", "strobe"])
    return values, steps, time, traces


# MAIN

def report(tag, supply, values, steps, time, traces):
    frequency = FREQUENCIES[tag]
    period = 1.0 / frequency
    level = supply / 2
    windows = [(start + period, start + STEP_CYCLES * period) for _, _, start in steps]
    duties = step_duties(time, traces["strobe"], level, period, windows)

    for index, (duty_in, offset, _) in enumerate(steps):
        print(f"# {tag} input {duty_in:.0%} vctl {level + offset:.3f} V: strobe duty {100 * duties[index]:.2f}%")

    ends = {}
    for duty_in in INPUT_DUTIES:
        rows = [index for index, step in enumerate(steps) if step[0] == duty_in]
        vctl = [level + steps[index][1] for index in rows]
        gain = control_gain(vctl, duties[rows], level, KC_SPAN_V)
        name = f"kc_{tag}" if duty_in == 0.5 else f"kc_{tag}_{round(duty_in * 100)}"
        print(f"{name} = {gain:.4f}")
        ends[duty_in] = (100 * duties[rows[0]], 100 * duties[rows[-1]])
        print(f"wide_end_pct_{tag}_{round(duty_in * 100)} = {ends[duty_in][0]:.2f}")
        print(f"narrow_end_pct_{tag}_{round(duty_in * 100)} = {ends[duty_in][1]:.2f}")

    centre = next(step for step in steps if step[0] == 0.5 and step[1] == 0.0)
    delay = insertion_delay(time, traces["in"], traces["strobe"], level,
                            centre[2] + period, centre[2] + STEP_CYCLES * period)
    print(f"insertion_ps_{tag} = {delay * 1e12:.2f}")
    print(f"stage_power_mw_{tag} = {-values['stage_a'] * supply * 1e3:.4f}")

    narrow = next(step for step in steps if step[0] == min(INPUT_DUTIES) and step[1] == max(VCTL_OFFSETS))
    swing = pulse_swing(time, traces["strobe"], narrow[2] + period, narrow[2] + STEP_CYCLES * period)
    print(f"narrow_swing_frac_{tag} = {swing / supply:.4f}")
    return range_margin(ends), swing / supply


def main():
    env = spicerun.environment()
    supply = spicerun.supply_volts(Path(env["SIGNOFF_HEADER"]).read_text())
    with ThreadPoolExecutor(2) as pool:
        runs = {tag: pool.submit(run_sweep, tag, supply) for tag in FREQUENCIES}
        results = {tag: future.result() for tag, future in runs.items()}
    standby_amps, standby_strobe = standby_point(supply)

    margins = []
    for tag in FREQUENCIES:
        margin, _ = report(tag, supply, *results[tag])
        margins.append(margin)
    print(f"range_margin_pct = {min(margins):.2f}")
    print(f"standby_na = {standby_amps * 1e9:.3f}")
    if standby_strobe > 0.1 * supply:
        print(f"FAIL strobe at {standby_strobe:.3f} V in standby")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spicerun.SpiceError, measure.MeasureError) as error:
        print(f"FAIL {error}")
        sys.exit(1)
