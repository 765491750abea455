import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
import control_stage
from duty import BenchError, RunFailed
import measure as signals
import spicerun

FIGURES = ("pump_current_a", "cap_f", "amp_gain", "amp_pole1_hz", "amp_pole2_hz", "kc_per_v",
           "centre_skew", "range_low", "range_high", "window_v", "region_edges_v",
           "branch_multiples", "preset_sinks", "stage_curve")
PRESETS = ("pdn2", "pdn1", None, "pup1", "pup2")  # record order, 45% to 55%
REGIONS = 4  # branch regions beyond the window, window side first
LADDER_TAPS = ("h1", "h2", "h3", "h4", "l1", "l2", "l3", "l4")

# PUMP AND WINDOW DECK
# Every node hangs between off devices in standby and the latch is bistable with stby low, so the
# operating point is found in standby with the duty bench's shunt, and every figure is read from
# holds of a transient after standby exit. No operating point with stby low was found at tt.
SHUNT = ".options rshunt=1e9"
LARGEST_STEPS = ("4p", "2p")
STEP_COLLAPSED = "timestep too small"
STANDBY_NS = 0.5
BIAS_SETTLE_NS = 2.0
HOLD_NS = 1.0
CENTRE_HOLD_NS = 1.5
EDGE_NS = 0.05
# vc moves between holds with slow edges, because a step of vc kicks the ladder taps through the
# comparators' gates. Entering the window still upsets the taps for about 2.5 ns.
TARGET_EDGE_NS = 0.3
RECOVERY_NS = 2.5
TAP_TOLERANCE_V = 2e-4
# Each hold is averaged over its last 40%, and its two halves of that must agree.
AVERAGE_SHARE = 0.4
HOLD_DRIFT = 0.02
# Outer hold: three quarters of a tap spacing beyond the outermost tap
OUTER_SPACINGS = 0.75
# The window is read from its taps, so win is checked just inside and outside each edge. At ss
# the taps take 2 ns to recover from a move of vc and the comparator then resolves 3 mV in over
# 1 ns, which sets the holds.
WINDOW_CHECK_V = 0.003
CHECK_IN_NS = 1.5
CHECK_OUT_NS = 5.5
FLAG_SHARE = 0.2
WINDOW_CHECKS = (("h1_in", True), ("h1_out", False), ("l1_in", True), ("l1_out", False))

# AMPLIFIER DECK
AC_START_HZ = 1e6
AC_STOP_HZ = 20e9
AC_POINTS_PER_DECADE = 20
# The fit stops short of the further poles, which show above 2 GHz at ss.
FIT_STOP_HZ = 2e9
FIT_RESIDUAL = 0.02
SWING_SWEEP_V = 0.15
SWING_STEP_V = 0.001
# The model clips the amplifier where the stage's range ends. The range is taken out to where
# the amplifier's gain has halved, because near its rail (0.045 V at tt) the stage skipped pulses.
RANGE_GAIN_SHARE = 0.5

# CONTROL STAGE DECK
STAGE_FREQUENCY = 3.2e9
STAGE_INPUT_DUTY = 0.5
STAGE_SETTLE_NS = 12.0
STAGE_STEP_CYCLES = 5
STAGE_AVERAGE_CYCLES = 2
# A falling vctl is followed only as fast as the follower's sink discharges kv.
REPEAT_CYCLES = 6
KC_OFFSETS_V = (-0.1, -0.05, 0.0, 0.05, 0.1)
# duty at balance reached from below and from above
REPEAT_LIMIT = 0.01


# NETLIST AND HEADER

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with an optional scale suffix (1p, 6.5p, 25k, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def header_param(header_text, name):
    """A numeric .param of the corner header."""
    for line in header_text.splitlines():
        words = line.lower().replace("=", " ").split()
        if len(words) == 3 and words[0] == ".param" and words[1] == name:
            return spice_number(words[2])
    raise BenchError(f"no {name} parameter in the corner header")


def capacitor_value(netlist_text, name, params):
    """Value of capacitor name in a netlist, with {value*param} expanded from params."""
    found = None
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) < 4 or words[0].lower() != name.lower():
            continue
        if found is not None:
            raise BenchError(f"capacitor {name} appears twice")
        value = words[3]
        expression = re.fullmatch(r"\{\s*([^*}\s]+)\s*\*\s*([a-z_]\w*)\s*\}", value, re.IGNORECASE)
        if expression:
            factor = expression.group(2).lower()
            if factor not in params:
                raise BenchError(f"capacitor {name}: no value for {factor}")
            found = spice_number(expression.group(1)) * params[factor]
        else:
            found = spice_number(value.strip("{}"))
    if found is None:
        raise BenchError(f"no capacitor {name} in the netlist")
    if not found > 0:
        raise BenchError(f"capacitor {name} is not positive")
    return found


def integrating_capacitor(netlist_text, params):
    """C on each of vc and vr, which the model takes as equal."""
    vc = capacitor_value(netlist_text, "cvc", params)
    vr = capacitor_value(netlist_text, "cvr", params)
    if not math.isclose(vc, vr, rel_tol=1e-9):
        raise BenchError(f"cvc {vc:g} F and cvr {vr:g} F differ")
    return vc


# HOLDS

def hold_mean(time_s, values, start, stop, share=AVERAGE_SHARE, drift=HOLD_DRIFT, floor=0.0,
              tolerance=None):
    """Mean of values over the last share of start..stop. The two halves of that span must agree
    within tolerance, or else within drift of the mean's magnitude (or of floor, if larger), or
    the hold has not settled."""
    if not stop > start:
        raise BenchError("empty hold")
    begin = stop - share * (stop - start)
    middle = (begin + stop) / 2
    _, first = signals.window(time_s, values, begin, middle)
    _, second = signals.window(time_s, values, middle, stop)
    _, whole = signals.window(time_s, values, begin, stop)
    mean = float(np.mean(whole))
    limit = drift * max(abs(mean), floor) if tolerance is None else tolerance
    if abs(np.mean(second) - np.mean(first)) > limit:
        raise BenchError(f"hold {start * 1e9:.2f} to {stop * 1e9:.2f} ns still moving")
    return mean


def flag_at_end(time_s, values, start, stop, level, share=FLAG_SHARE):
    """True when a logic trace stays above level over the last share of start..stop, False
    when it stays below, and an error when it crosses level there."""
    if not stop > start:
        raise BenchError("empty hold")
    _, tail = signals.window(time_s, values, stop - share * (stop - start), stop)
    if np.all(tail > level):
        return True
    if np.all(tail < level):
        return False
    raise BenchError(f"flag still switching {stop * 1e9:.2f} ns")


# PUMPS, PRESETS AND BRANCHES

def pump_current(currents):
    """Ip, the mean of the source and sink currents given (each in A, positive)."""
    currents = np.asarray(currents, dtype=float)
    if currents.size == 0 or not np.all(np.isfinite(currents)):
        raise BenchError("no pump currents")
    if np.any(currents <= 0):
        raise BenchError("a pump current has the wrong sign")
    mean = float(np.mean(currents))
    if np.max(currents) - np.min(currents) > 0.2 * mean:
        raise BenchError("pump currents differ by more than 20%")
    return mean


def preset_sink(base, with_preset, ip):
    """s of one preset: the drop of pump P's current when the preset is on, in units of Ip."""
    if not (base > 0 and with_preset > 0 and ip > 0):
        raise BenchError("preset currents must be positive")
    sink = (base - with_preset) / ip
    if not 0.0 < sink < 1.0:
        raise BenchError(f"preset sink {sink:.4f} Ip outside 0 to 1")
    return sink


def branch_multiple(on, off, ip):
    """k of one region: the branch current added to a pump, in units of Ip."""
    if not (on > 0 and off > 0 and ip > 0):
        raise BenchError("branch currents must be positive")
    multiple = (on - off) / ip
    if multiple <= 0:
        raise BenchError(f"branch multiple {multiple:.3f} is not positive")
    return multiple


def multiples_by_region(samples):
    """Mean multiple of each region over its samples, window side first; must rise outwards."""
    if len(samples) != REGIONS or any(len(values) == 0 for values in samples):
        raise BenchError(f"need samples for {REGIONS} regions")
    means = [float(np.mean(values)) for values in samples]
    if any(b <= a for a, b in zip(means, means[1:])):
        raise BenchError("branch multiples do not rise outwards")
    return means


def window_figures(taps, vr):
    """Window edge, region edges and window centre on vc - vr, from the ladder taps.

    The comparators trip where vc crosses a tap. The model's window is symmetric, and standby
    exit always enters it from above, so the window and region edges are the upper taps. The
    lower edge lies further out, where only a duty recovering from below would meet it."""
    missing = [name for name in LADDER_TAPS if name not in taps]
    if missing:
        raise BenchError(f"ladder tap {missing[0]} not read")
    upper = np.array([taps[f"h{index}"] for index in range(1, REGIONS + 1)]) - vr
    lower = np.array([taps[f"l{index}"] for index in range(1, REGIONS + 1)]) - vr
    if not (np.all(np.diff(upper) > 0) and np.all(np.diff(lower) < 0)):
        raise BenchError("ladder taps do not spread outwards from vr")
    if not (upper[0] > 0 > lower[0]):
        raise BenchError("the window does not hold vc = vr")
    return float(upper[0]), [float(value) for value in upper[1:]], float((upper[0] + lower[0]) / 2)


# AMPLIFIER

def two_pole_response(frequency, gain, pole1, pole2, zero_inverse=0.0):
    """A0 (1 - s/z) / ((1 + s/w1)(1 + s/w2)) with poles and zero in Hz; zero_inverse is 1/z,
    positive for a right-half-plane zero and 0 for none."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    w1, w2 = 2 * math.pi * pole1, 2 * math.pi * pole2
    return gain * (1 - s * zero_inverse / (2 * math.pi)) / ((1 + s / w1) * (1 + s / w2))


def fit_amplifier(frequency, response, stop_hz=FIT_STOP_HZ):
    """A0, the two poles and the zero of the amplifier from its AC response up to stop_hz.

    Returns a dict with gain, pole1_hz, pole2_hz, zero_hz (signed, positive in the right half
    plane, inf for none), pole2_lumped_hz and the fit's worst relative error."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < 8:
        raise BenchError("AC response is empty or garbled")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise BenchError("AC response is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("AC frequencies do not rise")
    kept = frequency <= stop_hz
    if np.count_nonzero(kept) < 8:
        raise BenchError("too few AC points below the fit's stop")
    frequency, response = frequency[kept], response[kept]

    low = response[0]
    if low.real <= 0 or abs(low.imag) > 0.1 * abs(low):
        raise BenchError("the amplifier does not follow vc - vr at low frequency")
    gain = abs(low)
    below = np.nonzero(np.abs(response) < gain / math.sqrt(2))[0]
    if below.size == 0:
        raise BenchError("the response never falls 3 dB below A0")
    corner = frequency[below[0]]

    def residual(params):
        model = two_pole_response(frequency, math.exp(params[0]), math.exp(params[1]),
                                  math.exp(params[2]), params[3] / corner)
        error = (model - response) / np.abs(response)
        return np.concatenate([error.real, error.imag])

    start = [math.log(gain), math.log(corner), math.log(8 * corner), 0.0]
    result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise BenchError(f"amplifier fit failed: {result.message}")
    fitted_gain, first, second = (math.exp(value) for value in result.x[:3])
    zero_inverse = result.x[3] / corner
    if first > second:
        first, second = second, first
    worst = float(np.max(np.abs(residual(result.x))))
    if worst > FIT_RESIDUAL:
        raise BenchError(f"two poles and a zero miss the AC response by {100 * worst:.1f}%")
    return {"gain": fitted_gain, "pole1_hz": first, "pole2_hz": second,
            "zero_hz": 1 / zero_inverse if zero_inverse else math.inf,
            "pole2_lumped_hz": lumped_pole(second, zero_inverse), "fit_error": worst}


def lumped_pole(pole2_hz, zero_inverse):
    """One pole with the lag of the second pole and the zero together at low frequency:
    1/p = 1/p2 + 1/z, with z positive in the right half plane."""
    inverse = 1 / pole2_hz + zero_inverse
    if inverse <= 0:
        raise BenchError("the zero cancels the second pole")
    return 1 / inverse


def output_range(vd, vctl, share=RANGE_GAIN_SHARE):
    """Lowest and highest vctl of the amplifier's useful range: where its small-signal gain,
    walking out from vc = vr, first falls below share of the gain there."""
    vd = np.asarray(vd, dtype=float)
    vctl = np.asarray(vctl, dtype=float)
    if vd.shape != vctl.shape or vd.size < 5:
        raise BenchError("amplifier sweep is empty or garbled")
    if np.any(np.diff(vd) <= 0) or not (vd[0] < 0 < vd[-1]):
        raise BenchError("amplifier sweep does not run across vc = vr")
    gain = np.gradient(vctl, vd)
    centre = int(np.argmin(np.abs(vd)))
    if gain[centre] <= 0:
        raise BenchError("vctl does not rise with vc - vr")
    limit = share * gain[centre]
    ends = []
    for step in (-1, 1):
        index = centre
        while 0 <= index + step < vd.size and gain[index + step] >= limit:
            index += step
        if not 0 <= index + step < vd.size:
            raise BenchError("the amplifier's gain does not fall within the sweep")
        outer = index + step
        fraction = (gain[index] - limit) / (gain[index] - gain[outer])
        ends.append(float(vctl[index] + fraction * (vctl[outer] - vctl[index])))
    return ends[0], ends[1]


# CONTROL STAGE

def stage_levels(balance, low, high):
    """vctl of each step: the range's lowest end, the Kc points about balance, its highest end
    and balance again. Started from the balance, the stage skips pulses at the lowest end
    when its operating point is found there."""
    points = [balance + offset for offset in KC_OFFSETS_V]
    if not low < points[0] or not high > points[-1]:
        raise BenchError("the amplifier's range does not reach beyond the Kc span")
    return [low] + points + [high, balance]


def stage_figures(levels, duties, balance):
    """Kc, centre skew and range ends from the duty at each step of stage_levels.

    Kc is the negated slope about balance (positive when a higher vctl narrows the strobe),
    the centre the mean duty at balance reached from below and from above, and the range ends
    the duty at the range's highest (narrow) and lowest (wide) vctl against that centre."""
    levels = np.asarray(levels, dtype=float)
    duties = np.asarray(duties, dtype=float)
    if levels.shape != duties.shape or levels.size != len(KC_OFFSETS_V) + 3:
        raise BenchError("stage steps are missing or garbled")
    if not np.all((duties > 0) & (duties < 1)):
        raise BenchError("a stage step has no strobe pulse")
    span = max(abs(offset) for offset in KC_OFFSETS_V)
    kc = control_stage.control_gain(levels[1:-2], duties[1:-2], balance, span)
    if kc <= 0:
        raise BenchError(f"Kc {kc:.3f} /V: a higher vctl does not narrow the strobe")
    below = float(duties[1 + KC_OFFSETS_V.index(0.0)])
    above = float(duties[-1])
    if abs(above - below) > REPEAT_LIMIT:
        raise BenchError(f"duty at balance {below:.4f} from below and {above:.4f} from above")
    centre = (below + above) / 2
    wide = float(duties[0]) - centre
    narrow = float(duties[-2]) - centre
    if not (wide > 0 > narrow):
        raise BenchError("the range ends are not on either side of the centre")
    # The model follows the measured curve between the steps, because the slope between two steps
    # differs from the fitted Kc by up to a fifth (1.56 against 1.29 /V at ss).
    curve = sorted((float(balance - level), float(duty - centre)) for level, duty in zip(levels[:-1], duties[:-1]))
    curve = [(drive, 0.0 if abs(drive) < 1e-12 else shift) for drive, shift in curve]
    return {"kc_per_v": kc, "centre_skew": centre - STAGE_INPUT_DUTY,
            "range_low": narrow, "range_high": wide, "stage_curve": curve}


def pulses_per_cycle(rises, windows, period):
    """Check that each window holds one strobe rise per input period."""
    rises = np.asarray(rises, dtype=float)
    for start, stop in windows:
        count = np.count_nonzero((rises >= start) & (rises < stop))
        if count != round((stop - start) / period):
            raise BenchError(f"{count} strobe pulses between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")


# DECKS

def pwl(points, edge=EDGE_NS):
    """PWL text of (ns, volts) points, holding each level until the next edge."""
    text = [f"0 {points[0][1]:.5f}"]
    level = points[0][1]
    for moment, value in points[1:]:
        if value == level:
            continue
        text.append(f"{moment:.4f}n {level:.5f}")
        text.append(f"{moment + edge:.4f}n {value:.5f}")
        level = value
    return f"pwl({' '.join(text)})"


def targets():
    """vc of each named hold, as an expression of the live ladder taps and vr."""
    tap = {name: f"v(xvddc.{name})" for name in LADDER_TAPS}
    found = {"zero": "v(vr)"}
    for index in range(1, REGIONS):
        found[f"r{index}p"] = f"({tap[f'h{index}']}+{tap[f'h{index + 1}']})/2"
    outer, inner = tap[f"h{REGIONS}"], tap[f"h{REGIONS - 1}"]
    found[f"r{REGIONS}p"] = f"({outer}+{OUTER_SPACINGS}*({outer}-{inner}))"
    for edge, outwards in (("h1", 1), ("l1", -1)):
        found[f"{edge}_in"] = f"({tap[edge]}-{outwards * WINDOW_CHECK_V})"
        found[f"{edge}_out"] = f"({tap[edge]}+{outwards * WINDOW_CHECK_V})"
    return found


def pump_schedule():
    """Holds of the pump and window deck as (name, start ns, stop ns, settings)."""
    holds = []
    moment = 0.0

    def add(name, length, **settings):
        nonlocal moment
        holds.append((name, moment, moment + length, settings))
        moment += length

    # The window side's region first, so that each step only adds branch current.
    add("standby", STANDBY_NS, target="r1p", stby=1, fl_en=1, sink_p=0, preset=None)
    add("settle", BIAS_SETTLE_NS, target="r1p", stby=0, fl_en=1, sink_p=0, preset=None)
    for index in range(1, REGIONS + 1):
        for fast_lock in (1, 0):
            add(f"r{index}p_{'on' if fast_lock else 'off'}", HOLD_NS, target=f"r{index}p",
                stby=0, fl_en=fast_lock, sink_p=0, preset=None)
    # Entering the window clears the branch latch, and each change of the pump switches
    # upsets the pump bias lines for over a nanosecond.
    add("window_entry", RECOVERY_NS, target="zero", stby=0, fl_en=0, sink_p=0, preset=None)
    add("centre_source", CENTRE_HOLD_NS, target="zero", stby=0, fl_en=0, sink_p=0, preset=None)
    for preset in ("pup1", "pup2"):
        add(preset, HOLD_NS, target="zero", stby=0, fl_en=0, sink_p=0, preset=preset)
    add("centre_sink", CENTRE_HOLD_NS, target="zero", stby=0, fl_en=0, sink_p=1, preset=None)
    for preset in ("pdn1", "pdn2"):
        add(preset, HOLD_NS, target="zero", stby=0, fl_en=0, sink_p=1, preset=preset)
    for name, inside in WINDOW_CHECKS:
        add(name, CHECK_IN_NS if inside else CHECK_OUT_NS, target=name, stby=0, fl_en=0, sink_p=1,
            preset=None)
    return holds


def control_points(holds, key, high, low=0.0):
    return [(start, high if settings[key] else low) for _, start, _, settings in holds]


def pump_deck(supply, wave, largest):
    holds = pump_schedule()
    stop = holds[-1][2]
    found = targets()
    weights, terms = [], []
    for name in found:
        points = [(start, 1.0 if settings["target"] == name else 0.0) for _, start, _, settings in holds]
        weights.append(f"vw_{name} w_{name} 0 {pwl(points, TARGET_EDGE_NS)}")
        terms.append(f"v(w_{name})*({found[name]})")
    presets = []
    for preset in ("pdn1", "pdn2", "pup1", "pup2"):
        points = [(start, supply if settings["preset"] == preset else 0.0) for _, start, _, settings in holds]
        presets.append(f"v{preset} {preset} 0 {pwl(points)}")
    sink_p = control_points(holds, "sink_p", supply)
    source_n = [(moment, supply - level) for moment, level in sink_p]
    taps = " ".join(f"v(xvddc.{name})" for name in LADDER_TAPS)
    weight_lines = "\n".join(weights)
    preset_lines = "\n".join(presets)
    body = f"""
vdd vdd 0 {{vdd}}
vstby stby 0 {pwl(control_points(holds, "stby", supply))}
vfl fl_en 0 {pwl(control_points(holds, "fl_en", supply))}
* pump P's switch input is strobeb, so high sinks vc; pump N's is strobe
vswp swp 0 {pwl(sink_p)}
vswn swn 0 {pwl(source_n)}
{preset_lines}
{weight_lines}
vvr vrs 0 {{vdd/2}}
vmr vrs vr 0
* vc follows the live ladder taps, so every hold sits inside its region at any corner
bvc vcs 0 v=min(max({'+'.join(terms)}, 0), {supply:.4f})
vmc vcs vc 0
xbias stby pbias nbias stbyb pbp nbp vdd 0 duty_bias
xpump_p swp pbp nbp pbx nbx vc parkc up_p dn_p vdd 0 duty_pump
xpump_n swn pbp nbp pbx nbx vr park up_n dn_n vdd 0 duty_pump
xpreset pdn1 pdn2 pup1 pup2 pbp nbp up_p dn_p vdd 0 duty_preset
xvddc vc vr pbias nbias fl_en stby stbyb nbx pbx win park parkc vdd 0 duty_vddc
{SHUNT}
.tran 2p {stop:.4f}n 0 {largest}
.control
set wr_singlescale
run
wrdata {wave}.txt i(vmc) i(vmr) v(vc) v(vr) v(win) v(xvddc.armed) {taps}
rusage all
.endc
"""
    return body, holds


def amp_deck(supply, prefix):
    """Bias cell and amplifier with the control stage's vctl input as its load, driven by
    vc - vr about a common mode of vdd/2."""
    body = f"""
vdd vdd 0 {{vdd}}
vstby stby 0 0
vin in 0 0
vdiff diff 0 0 ac 1
vcm cm 0 {{vdd/2}}
evc vc cm diff 0 0.5
evr cm vr diff 0 0.5
xbias stby pbias nbias stbyb pbp nbp vdd 0 duty_bias
xamp vc vr nbias vctl vdd 0 duty_amp
xctrl in vctl stby edge vdd 0 duty_ctrl
.control
op
print v(vctl)
let balance_v = v(vctl)
print balance_v
ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}
let gain_re = real(v(vctl))
let gain_im = imag(v(vctl))
wrdata {prefix}_ac.txt gain_re gain_im
dc vdiff {-SWING_SWEEP_V:g} {SWING_SWEEP_V:g} {SWING_STEP_V:g}
wrdata {prefix}_dc.txt v(vctl)
rusage all
.endc
"""
    return body


def stage_schedule(levels):
    """(vctl, first ns, last ns, start ns) of each averaged step of the stage deck, which
    settles at the balance for STAGE_SETTLE_NS first."""
    period_ns = 1e9 / STAGE_FREQUENCY
    steps = []
    moment = STAGE_SETTLE_NS
    previous = levels[KC_OFFSETS_V.index(0.0) + 1]
    for level in levels:
        cycles = REPEAT_CYCLES if level < previous else STAGE_STEP_CYCLES
        moment_end = moment + cycles * period_ns
        steps.append((level, moment_end - STAGE_AVERAGE_CYCLES * period_ns, moment_end, moment))
        moment = moment_end
        previous = level
    return steps, moment + period_ns


def stage_deck(supply, levels, wave):
    """The control stage and driver as the control-stage bench drives them, at 50% input,
    with vctl stepped through levels on cycle boundaries."""
    period = 1.0 / STAGE_FREQUENCY
    high = STAGE_INPUT_DUTY * period - 20e-12
    steps, stop_ns = stage_schedule(levels)
    balance = levels[KC_OFFSETS_V.index(0.0) + 1]
    vctl = [(0.0, balance)] + [(start + 0.1 * period * 1e9, level) for level, _, _, start in steps]
    body = f"""
vstage vstage 0 {{vdd}}
vbench vbench 0 {{vdd}}
vin src 0 pulse(0 {{vdd}} 0 20p 20p {high:.6e} {period:.6e})
{control_stage.INPUT_BUFFER}
vctl vsrc 0 {pwl(vctl)}
rctl vsrc vctl {control_stage.VCTL_SOURCE_OHMS:g}
cctl vctl 0 {control_stage.VCTL_LOAD_F:g}
vstby stby 0 0
{control_stage.STAGE}
.tran 2p {stop_ns:.4f}n
.control
set wr_singlescale
run
wrdata {wave}.txt v(strobe)
rusage all
.endc
"""
    return body, steps


# RUNS

def run_deck(folder, label, title, body):
    """Run one deck in folder; returns the CPU seconds of its ngspice and its log."""
    path = Path(folder) / f"{label}.sp"
    path.write_text(spicerun.deck_text(title, body))
    code, cpu, text = spicerun.run_batch(path, folder)
    if code != 0:
        raise RunFailed(f"ngspice exit {code} on {path}", cpu, text)
    try:
        spicerun.check_log(text)
    except spicerun.SpiceError as error:
        raise RunFailed(f"{error} ({path})", cpu, text) from None
    return cpu, text


def run_pump(folder, supply):
    """The pump deck at each largest step in turn until one runs clean; only a collapsed step
    is run again, because a rejected time point never recovers in these decks."""
    cpu = 0.0
    for index, largest in enumerate(LARGEST_STEPS):
        body, holds = pump_deck(supply, "pump_wave", largest)
        try:
            spent, _ = run_deck(folder, "pump", "* duty loop pumps, presets, ladder and branches", body)
        except RunFailed as error:
            cpu += error.cpu
            if STEP_COLLAPSED not in error.log.lower() or index == len(LARGEST_STEPS) - 1:
                raise RunFailed(f"{error} after {cpu:.1f} CPU s", cpu, error.log) from None
            continue
        cpu += spent
        names = ["vc_a", "vr_a", "vc", "vr", "win", "armed"] + list(LADDER_TAPS)
        time_s, traces = signals.read_wrdata(Path(folder) / "pump_wave.txt", names)
        return pump_figures(time_s, traces, holds, supply), cpu, largest
    raise BenchError("no largest step to run at")


def run_amp_and_stage(folder, supply):
    body = amp_deck(supply, "amp")
    cpu_amp, log = run_deck(folder, "amp", "* duty loop amplifier", body)
    values = spicerun.parse_measures(log)
    if "balance_v" not in values:
        raise BenchError("amplifier balance not printed")
    balance = values["balance_v"]
    frequency, ac = signals.read_wrdata(Path(folder) / "amp_ac.txt", ["re", "im"])
    fit = fit_amplifier(frequency, ac["re"] + 1j * ac["im"])
    vd, dc = signals.read_wrdata(Path(folder) / "amp_dc.txt", ["vctl"])
    low, high = output_range(vd, dc["vctl"])

    levels = stage_levels(balance, low, high)
    body, steps = stage_deck(supply, levels, "stage_wave")
    cpu_stage, _ = run_deck(folder, "stage", "* control stage stepped about the amplifier's balance", body)
    time_s, traces = signals.read_wrdata(Path(folder) / "stage_wave.txt", ["strobe"])
    period = 1.0 / STAGE_FREQUENCY
    windows = [(first * 1e-9, last * 1e-9) for _, first, last, _ in steps]
    pulses_per_cycle(signals.crossings(time_s, traces["strobe"], supply / 2, "rise"), windows, period)
    duties = control_stage.step_duties(time_s, traces["strobe"], supply / 2, period, windows)
    stage = stage_figures(levels, duties, balance)
    details = {"balance_v": balance, "range_v": (low, high), "fit": fit,
               "stage_levels": levels, "stage_duties": [float(value) for value in duties]}
    return fit, stage, details, {"amp": cpu_amp, "stage": cpu_stage}


def pump_figures(time_s, traces, holds, supply):
    """Ip, preset sinks, branch multiples, window and region edges from the pump deck."""
    span = {name: (start * 1e-9, stop * 1e-9) for name, start, stop, _ in holds}

    def mean(trace, name, floor=0.0, tolerance=None):
        return hold_mean(time_s, traces[trace], *span[name], floor=floor, tolerance=tolerance)

    # current into vc is positive from a source, into vr negative from a sink
    source_p = mean("vc_a", "centre_source") * -1
    sink_n = mean("vr_a", "centre_source")
    sink_p = mean("vc_a", "centre_sink")
    source_n = mean("vr_a", "centre_sink") * -1
    ip = pump_current([source_p, sink_p, source_n, sink_n])

    sinks = []
    for preset in PRESETS:
        if preset is None:
            sinks.append(0.0)
        elif preset.startswith("pdn"):
            sinks.append(preset_sink(sink_p, mean("vc_a", preset), ip))
        else:
            sinks.append(preset_sink(source_p, -mean("vc_a", preset), ip))

    samples = []
    for index in range(1, REGIONS + 1):
        values = []
        on, off = f"r{index}p_on", f"r{index}p_off"
        if mean("armed", on, floor=supply) < supply / 2:
            raise BenchError(f"branch latch clear in {on}")
        values.append(branch_multiple(-mean("vc_a", on), -mean("vc_a", off), ip))
        values.append(branch_multiple(mean("vr_a", on), mean("vr_a", off), ip))
        samples.append(values)
    multiples = multiples_by_region(samples)

    taps = {name: mean(name, "centre_source", tolerance=TAP_TOLERANCE_V) for name in LADDER_TAPS}
    vr = mean("vr", "centre_source", tolerance=TAP_TOLERANCE_V)
    window, edges, centre = window_figures(taps, vr)

    def flag(name):
        return flag_at_end(time_s, traces["win"], *span[name], supply / 2)

    if not flag("centre_source"):
        raise BenchError("win low at vc = vr")
    for name, inside in WINDOW_CHECKS:
        if flag(name) != inside:
            raise BenchError(f"win {'low' if inside else 'high'} {1e3 * WINDOW_CHECK_V:g} mV "
                             f"{'inside' if inside else 'outside'} the tap ({name})")
    details = {"ip_parts_a": (source_p, sink_p, source_n, sink_n), "branch_samples": samples,
               "window_centre_v": centre, "taps_v": {name: taps[name] - vr for name in LADDER_TAPS}}
    record = {"pump_current_a": ip, "window_v": window, "region_edges_v": edges,
              "branch_multiples": multiples, "preset_sinks": sinks}
    return record, details


# MAIN

def measure_all(folder, supply, pool):
    """The duty loop's part of the model record at the corner, with the details and CPU."""
    env = spicerun.environment()
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    params = {name: header_param(header, name) for name in ("cfac",)}
    cap = integrating_capacitor(spicerun.level("duty_loop").read_text(), params)

    pump_job = pool.submit(run_pump, folder, supply)
    stage_job = pool.submit(run_amp_and_stage, folder, supply)
    (pump, pump_details), pump_cpu, step = pump_job.result()
    fit, stage, stage_details, stage_cpu = stage_job.result()

    record = dict(pump)
    record.update(stage)
    record.update({"cap_f": cap, "amp_gain": fit["gain"], "amp_pole1_hz": fit["pole1_hz"],
                   "amp_pole2_hz": fit["pole2_lumped_hz"]})
    details = dict(pump_details)
    details.update(stage_details)
    details["pump_step"] = step
    cpu = {"pump": pump_cpu}
    cpu.update(stage_cpu)
    return {name: record[name] for name in FIGURES}, details, cpu


def measure(folder, supply, pool):
    return measure_all(folder, supply, pool)[0]


def main():
    env = spicerun.environment()
    supply = spicerun.supply_volts(Path(env["SIGNOFF_HEADER"]).read_text())
    started = time.monotonic()
    with ThreadPoolExecutor(2) as pool:
        record, details, cpu = measure_all(Path(env["SIGNOFF_DIR"]), supply, pool)
    fit = details["fit"]
    print(f"# amplifier balance {details['balance_v']:.4f} V, range {details['range_v'][0]:.4f} to "
          f"{details['range_v'][1]:.4f} V")
    print(f"# amplifier fit: A0 {fit['gain']:.3f}, poles {fit['pole1_hz'] / 1e6:.1f} and "
          f"{fit['pole2_hz'] / 1e6:.1f} MHz, zero {fit['zero_hz'] / 1e6:.1f} MHz, worst error "
          f"{100 * fit['fit_error']:.2f}%")
    for level, duty in zip(details["stage_levels"], details["stage_duties"]):
        print(f"# stage vctl {level:.4f} V: duty {100 * duty:.2f}%")
    print("# pump currents (P source, P sink, N source, N sink) "
          + ", ".join(f"{value * 1e6:.3f}" for value in details["ip_parts_a"]) + " uA")
    print("# taps on vc - vr " + ", ".join(f"{name} {value * 1e3:+.2f}" for name, value in details["taps_v"].items())
          + f" mV; window centre {details['window_centre_v'] * 1e3:+.2f} mV")
    for index, values in enumerate(details["branch_samples"], start=1):
        print(f"# region {index} multiples " + ", ".join(f"{value:.3f}" for value in values))
    print(f"# pump deck largest step {details['pump_step']}")
    for name in FIGURES:
        value = record[name]
        if isinstance(value, list):
            for index, item in enumerate(value):
                print(f"{name}_{index} = {item:.6g}")
        else:
            print(f"{name} = {value:.6g}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    print(f"# wall {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spicerun.SpiceError, signals.MeasureError, control_stage.BenchError) as error:
        print(f"FAIL {error}")
        sys.exit(1)
