import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun

FREQUENCIES = {"2g4": 2.4e9, "3g2": 3.2e9}
INPUT_DUTIES = (0.4, 0.5, 0.6)
VCTL_OFFSETS = (-0.25, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.25)
SETTLE_NS = 15.0
STEP_CYCLES = 3
EDGE_PS = 20.0
KC_SPAN_V = 0.1
FULL_SWING = 0.8
# A step counts against monotonicity when the duty rises with vctl by more than this.
MONOTONIC_SLACK = 0.005
# vctl is driven through the error amplifier's own load (60 fF) but a low source
# resistance, so that each step settles within its first cycle.
VCTL_SOURCE_OHMS = 1e3
VCTL_LOAD_F = 60e-15

# Standby run: 3.2 GHz, 40% input, vctl at mid-supply
STANDBY_FREQUENCY = 3.2e9
STANDBY_DUTY = 0.4
STANDBY_NS = 10.0
AFTER_EXIT_NS = 10.0
READY_BAND = 0.02
SETTLED_CYCLES = 6
REFERENCE_FINS = 4

# Input buffer from the 50 ohm source, and the stage and driver into the strobe load
INPUT_BUFFER = """rsrc src a0 50
Nb1 b0 a0 vbench vbench pmos_lvt nfin=4
Nb2 b0 a0 0 0 nmos_lvt nfin=4
Nb3 in b0 vbench vbench pmos_lvt nfin=8
Nb4 in b0 0 0 nmos_lvt nfin=8"""
STAGE = """xctrl in vctl stby edge vstage 0 duty_ctrl
xdrv edge stby strobe strobeb vstage 0 duty_drv
cload strobe 0 20f
cloadb strobeb 0 1f"""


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


def rising_steps(vctl, duties, slack=MONOTONIC_SLACK):
    """Number of adjacent sweep points where the duty rises with vctl by more than slack."""
    vctl = np.asarray(vctl, dtype=float)
    duties = np.asarray(duties, dtype=float)
    if vctl.shape != duties.shape or vctl.size < 2:
        raise BenchError("need at least two sweep points of equal length")
    order = np.argsort(vctl)
    return int(np.count_nonzero(np.diff(duties[order]) > slack))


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


def pulse_swing(time, strobe, start, stop):
    """Highest strobe level inside start..stop."""
    time = np.asarray(time, dtype=float)
    strobe = np.asarray(strobe, dtype=float)
    if stop <= start:
        raise BenchError("empty swing window")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError("no samples in the swing window")
    return float(np.max(strobe[inside]))


def diode_current(volts, table_volts, table_amps):
    """Current of the reference diode at each gate voltage, from a swept table."""
    table_volts = np.asarray(table_volts, dtype=float)
    table_amps = np.asarray(table_amps, dtype=float)
    if table_volts.size < 2 or table_volts.shape != table_amps.shape:
        raise BenchError("diode table is empty or garbled")
    if np.any(np.diff(table_volts) <= 0) or np.any(np.diff(table_amps) < 0):
        raise BenchError("diode table is not rising")
    volts = np.asarray(volts, dtype=float)
    if np.any(volts < table_volts[0]) or np.any(volts > table_volts[-1]):
        raise BenchError("gate voltage outside the diode table")
    return np.interp(volts, table_volts, table_amps)


def ready_time(times, values, settled, band, start):
    """Time after start from which every sample stays within band (relative) of settled.

    Samples before start are ignored; a last sample outside the band raises."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape:
        raise BenchError("ready samples differ in length")
    if settled == 0:
        raise BenchError("settled value is zero")
    after = times >= start
    if np.count_nonzero(after) < 2:
        raise BenchError("fewer than two samples after the start")
    times, values = times[after], values[after]
    outside = np.abs(values - settled) > band * abs(settled)
    if outside[-1]:
        raise BenchError("not settled by the end of the run")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(times[last + 1] - start)


def edge_ready_time(in_rises, strobe_rises, strobe_falls, period, band, start, settled_cycles):
    """Time after start from which both strobe edges, timed from each rising edge of in,
    stay within band * period of their settled timing (mean of the last settled_cycles)."""
    in_rises = np.asarray(in_rises, dtype=float)
    in_rises = in_rises[in_rises >= start]
    if in_rises.size < settled_cycles + 2:
        raise BenchError("too few input cycles after the start")
    rise_delays, fall_delays = [], []
    for edge in in_rises[:-1]:
        rises = strobe_rises[(strobe_rises > edge) & (strobe_rises < edge + period)]
        if rises.size == 0:
            rise_delays.append(np.inf)
            fall_delays.append(np.inf)
            continue
        falls = strobe_falls[strobe_falls > rises[0]]
        rise_delays.append(rises[0] - edge)
        fall_delays.append(falls[0] - edge if falls.size else np.inf)
    cycles = in_rises[:-1]
    worst = 0.0
    for delays in (np.array(rise_delays), np.array(fall_delays)):
        tail = delays[-settled_cycles:]
        if not np.all(np.isfinite(tail)):
            raise BenchError("the strobe has no settled edges")
        settled = float(np.mean(tail))
        outside = ~(np.abs(delays - settled) <= band * period)
        if outside[-1]:
            raise BenchError("strobe edges not settled by the end of the run")
        if np.any(outside):
            worst = max(worst, float(cycles[np.nonzero(outside)[0][-1] + 1] - start))
    return worst


# DECKS

def schedule(frequency):
    """Steps of the sweep as (input duty, vctl offset, first cycle start)."""
    period = 1.0 / frequency
    first = round(SETTLE_NS * 1e-9 * frequency)
    steps = []
    cycle = first
    for block, duty_in in enumerate(INPUT_DUTIES):
        # Every other block sweeps vctl down, so vctl never jumps across the whole span: kv
        # follows a falling vctl only as fast as its sink discharges it (about 1.6 ns for 0.45 V).
        offsets = VCTL_OFFSETS if block % 2 == 0 else VCTL_OFFSETS[::-1]
        for offset in offsets:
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


def pwl(points, scale=1.0):
    return " ".join(f"{t:.6e} {v * scale:.4f}" for t, v in points)


def sweep_deck(frequency, supply, wave):
    steps, stop = schedule(frequency)
    period = 1.0 / frequency
    power_step = next(step for step in steps if step[0] == 0.5 and step[1] == 0.0)
    power_from = power_step[2] + period
    power_to = power_step[2] + STEP_CYCLES * period
    body = f"""
vstage vstage 0 {{vdd}}
vbench vbench 0 {{vdd}}
vin src 0 pwl({pwl(input_wave(frequency, steps, stop), supply)})
{INPUT_BUFFER}
vctl vsrc 0 pwl({pwl(vctl_wave(frequency, steps, supply / 2))})
rctl vsrc vctl {VCTL_SOURCE_OHMS:g}
cctl vctl 0 {VCTL_LOAD_F:g}
vstby stby 0 0
{STAGE}
.tran 2p {stop * 1e9:.4f}n
.meas tran stage_a avg i(vstage) from={power_from:.6e} to={power_to:.6e}
.control
set wr_singlescale
run
wrdata {wave}.txt v(in) v(strobe)
.endc
"""
    return body, steps


def standby_schedule():
    """Moments of the standby run: standby entry, exit and the end, in seconds."""
    period = 1.0 / STANDBY_FREQUENCY
    entry = (round(SETTLE_NS * 1e-9 * STANDBY_FREQUENCY) + 1) * period
    exit_ = entry + round(STANDBY_NS * 1e-9 * STANDBY_FREQUENCY) * period
    stop = exit_ + round(AFTER_EXIT_NS * 1e-9 * STANDBY_FREQUENCY) * period
    return entry, exit_, stop


def standby_input(entry, exit_, stop):
    """Input clock of the standby run: gated low from the cycle that would start at entry, and
    restarted half a period after exit on a rising edge, so that it leaves standby on a low phase."""
    period = 1.0 / STANDBY_FREQUENCY
    edge = EDGE_PS * 1e-12
    high = STANDBY_DUTY * period
    starts = list(np.arange(0.0, entry - period / 2, period))
    starts += list(np.arange(exit_ + period / 2, stop - period, period))
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start + 1e-13, 0.0), (start + edge, 1.0),
                   (start + high, 1.0), (start + high + edge, 0.0)]
    return points


def standby_deck(supply):
    entry, exit_, stop = standby_schedule()
    period = 1.0 / STANDBY_FREQUENCY
    standby_from = exit_ - 2e-9
    stby = [(0.0, 0.0), (entry, 0.0), (entry + EDGE_PS * 1e-12, 1.0),
            (exit_, 1.0), (exit_ + EDGE_PS * 1e-12, 0.0)]
    body = f"""
vstage vstage 0 {{vdd}}
vbench vbench 0 {{vdd}}
vin src 0 pwl({pwl(standby_input(entry, exit_, stop), supply)})
{INPUT_BUFFER}
vctl vctl 0 {{vdd/2}}
vstby stby 0 pwl({pwl(stby, supply)})
{STAGE}
vdiode ndiode 0 0
Ndiode ndiode ndiode 0 0 nmos_slvt nfin={REFERENCE_FINS}
.tran 2p {stop * 1e9:.4f}n
.meas tran standby_a avg i(vstage) from={standby_from:.6e} to={exit_:.6e}
.meas tran standby_strobe max v(strobe) from={entry + period:.6e} to={exit_:.6e}
.control
set wr_singlescale
run
wrdata standby_wave.txt v(in) v(strobe) v(xctrl.nb) v(stby)
dc vdiode 0 {supply:.4f} 0.001
wrdata standby_diode.txt i(vdiode)
.endc
"""
    return body, (entry, exit_, stop)


def run_sweep(tag, supply):
    folder = Path(spicerun.environment()["SIGNOFF_DIR"])
    body, steps = sweep_deck(FREQUENCIES[tag], supply, f"sweep_{tag}")
    values = spicerun.run(f"sweep_{tag}", f"* control stage sweep at {tag}", body, expect=["stage_a"])
    time, traces = measure.read_wrdata(folder / f"sweep_{tag}.txt", ["in", "strobe"])
    return values, steps, time, traces


def run_standby(supply):
    folder = Path(spicerun.environment()["SIGNOFF_DIR"])
    body, moments = standby_deck(supply)
    values = spicerun.run("standby", "* control stage standby entry and exit", body,
                          expect=["standby_a", "standby_strobe"])
    time, traces = measure.read_wrdata(folder / "standby_wave.txt", ["in", "strobe", "nb", "stby"])
    volts, diode = measure.read_wrdata(folder / "standby_diode.txt", ["diode"])
    return values, moments, time, traces, volts, -diode["diode"]


# MAIN

def report_sweep(tag, supply, values, steps, time, traces):
    frequency = FREQUENCIES[tag]
    period = 1.0 / frequency
    mid = supply / 2
    windows = [(start + period, start + STEP_CYCLES * period) for _, _, start in steps]
    duties = step_duties(time, traces["strobe"], mid, period, windows)

    for index, (duty_in, offset, _) in enumerate(steps):
        print(f"# {tag} input {duty_in:.0%} vctl {mid + offset:.3f} V: strobe duty {100 * duties[index]:.2f}%")

    rising = 0
    for duty_in in INPUT_DUTIES:
        rows = sorted((index for index, step in enumerate(steps) if step[0] == duty_in),
                      key=lambda index: steps[index][1])
        vctl = [mid + steps[index][1] for index in rows]
        percent = round(duty_in * 100)
        print(f"kc_{tag}_{percent}_per_v = {control_gain(vctl, duties[rows], mid, KC_SPAN_V):.4f}")
        print(f"range_wide_{tag}_{percent}_pct = {100 * duties[rows[0]]:.2f}")
        print(f"range_narrow_{tag}_{percent}_pct = {100 * duties[rows[-1]]:.2f}")
        rising += rising_steps(vctl, duties[rows])

    insertions = [insertion_delay(time, traces["in"], traces["strobe"], mid, start + period,
                                  start + STEP_CYCLES * period) for _, _, start in steps]
    centre = next(index for index, step in enumerate(steps) if step[0] == 0.5 and step[1] == 0.0)
    print(f"insertion_{tag}_ps = {insertions[centre] * 1e12:.2f}")
    print(f"insertion_worst_{tag}_ps = {max(insertions) * 1e12:.2f}")
    print(f"insertion_worst_{tag}_pct = {100 * max(insertions) / period:.2f}")
    print(f"power_{tag}_mw = {-values['stage_a'] * supply * 1e3:.4f}")

    narrow = next(step for step in steps if step[0] == min(INPUT_DUTIES) and step[1] == max(VCTL_OFFSETS))
    swing = pulse_swing(time, traces["strobe"], narrow[2] + period, narrow[2] + STEP_CYCLES * period)
    return rising, swing / supply


def report_standby(supply, values, moments, time, traces, volts, diode):
    entry, exit_, stop = moments
    period = 1.0 / STANDBY_FREQUENCY
    mid = supply / 2
    print(f"standby_na = {-values['standby_a'] * 1e9:.3f}")

    in_rises = measure.crossings(time, traces["in"], mid, "rise")
    samples = in_rises[in_rises > exit_]
    reference = diode_current(np.interp(samples, time, traces["nb"]), volts, diode)
    settled = float(np.mean(reference[-SETTLED_CYCLES:]))
    reference_ready = ready_time(samples, reference, settled, READY_BAND, exit_)
    print(f"# reference current {settled * 1e6:.3f} uA settled, within 2% {reference_ready * 1e9:.3f} ns after exit")

    strobe_rises = measure.crossings(time, traces["strobe"], mid, "rise")
    strobe_falls = measure.crossings(time, traces["strobe"], mid, "fall")
    edges_ready = edge_ready_time(in_rises, strobe_rises, strobe_falls, period, READY_BAND,
                                  exit_, SETTLED_CYCLES)
    print(f"# strobe edges within 2% of T {edges_ready * 1e9:.3f} ns after exit")
    print(f"ready_ns = {max(reference_ready, edges_ready) * 1e9:.3f}")

    early = strobe_rises[(strobe_rises > exit_) & (strobe_rises < samples[0])]
    print(f"exit_early_pulses = {early.size}")
    return values["standby_strobe"]


def main():
    env = spicerun.environment()
    supply = spicerun.supply_volts(Path(env["SIGNOFF_HEADER"]).read_text())
    with ThreadPoolExecutor(3) as pool:
        sweeps = {tag: pool.submit(run_sweep, tag, supply) for tag in FREQUENCIES}
        standby = pool.submit(run_standby, supply)
        results = {tag: future.result() for tag, future in sweeps.items()}
        standby_result = standby.result()

    rising, swings = 0, []
    for tag in FREQUENCIES:
        count, swing = report_sweep(tag, supply, *results[tag])
        rising += count
        swings.append(swing)
    print(f"nonmonotonic_steps = {rising}")
    print(f"narrow_peak_frac = {min(swings):.4f}")
    standby_strobe = report_standby(supply, *standby_result)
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
