import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun

PRESETS = {"pdn2": 45.0, "pdn1": 47.5, "pup1": 52.5, "pup2": 55.0}
LOCKED_NS = 36.0
AVERAGE_CYCLES = 16
DRIFT_LIMIT_PCT = 0.25
SETTLE_BAND_PCT = 0.5
STANDBY_NS = 2.0
COLD_NS = 70.0
COLD_SLOW_NS = 220.0
# Lock-point estimate at tt from the control stage sweep and the amplifier's DC
# transfer; it only shortens the acquisition of the locked cases.
VCTL_AT_50 = {2.4e9: 0.459, 3.2e9: 0.470}
KC_PER_V = {2.4e9: 1.18, 3.2e9: 1.6}
AMP_BALANCED_V = 0.455
AMP_GAIN = 2.77
FOLLOWER_VGS = 0.263


class BenchError(RuntimeError):
    pass


# MEASUREMENTS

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
    raise BenchError("no vdd parameter in the corner header")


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


def settle_after(starts, duties, start, band):
    """Time from start until the duty last leaves final +/- band, final being the
    mean of the last cycles."""
    mean, drift = final_duty(starts, duties, AVERAGE_CYCLES)
    if abs(drift) > DRIFT_LIMIT_PCT:
        raise BenchError(f"duty still drifts {drift:.2f}% at the end of the run")
    errors = [value - mean for value in duties]
    return measure.settling_time(starts, errors, band, start)


# DECKS

def start_state(frequency, duty_in, target_pct):
    """vc, vr and vctl near the lock point of a case, common mode at 0.35 V."""
    shift = (target_pct - 100.0 * duty_in) / 100.0
    vctl = VCTL_AT_50[frequency] - shift / KC_PER_V[frequency]
    vctl = min(max(vctl, 0.30), 0.64)
    half = (vctl - AMP_BALANCED_V) / AMP_GAIN / 2
    return 0.35 + half, 0.35 - half, vctl


def deck(frequency, duty_in, preset=None, fast_lock=True, stop_ns=LOCKED_NS, cold=False, wave="w"):
    period = 1.0 / frequency
    high = duty_in * period - 20e-12
    pins = {name: ("{vdd}" if name == preset else "0") for name in PRESETS}
    # The operating point with .ic on the integrating nodes fails to converge in some
    # cases, so a locked case starts from uic. vq is set too, because its 200 fF hold
    # would otherwise start at 0 V and kick the loop by several percent.
    start_option = "" if cold else " uic"
    if cold:
        standby = f"pwl(0 {{vdd}} {STANDBY_NS}n {{vdd}} {STANDBY_NS + 0.02}n 0)"
        start = ""
    else:
        standby = "0"
        vc, vr, vctl = start_state(frequency, duty_in, PRESETS[preset] if preset else 50.0)
        vq = vctl - FOLLOWER_VGS
        start = (f".ic v(xpwcl.vc)={vc:.4f} v(xpwcl.vr)={vr:.4f} v(xpwcl.vctl)={vctl:.4f} "
                 f"v(xpwcl.xctrl.vq)={vq:.4f}")
    return f"""
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
vin src 0 pulse(0 {{vdd}} 0 20p 20p {high:.6e} {period:.6e})
rsrc src a0 50
Nb1 b0 a0 vbench vbench pmos_lvt nfin=4
Nb2 b0 a0 0 0 nmos_lvt nfin=4
Nb3 in b0 vbench vbench pmos_lvt nfin=8
Nb4 in b0 0 0 nmos_lvt nfin=8
vstby stby 0 {standby}
vfl fl_en 0 {"{vdd}" if fast_lock else "0"}
vpdn1 pdn1 0 {pins["pdn1"]}
vpdn2 pdn2 0 {pins["pdn2"]}
vpup1 pup1 0 {pins["pup1"]}
vpup2 pup2 0 {pins["pup2"]}
xpwcl in strobe stby fl_en pdn1 pdn2 pup1 pup2 win vdd 0 pwcl
cload strobe 0 20f
{start}
.tran 1p {stop_ns}n{start_option}
.meas tran supply_a avg i(vdd) from={stop_ns - 10}n to={stop_ns}n
.meas tran win_end find v(win) at={stop_ns - 0.05}n
.control
set wr_singlescale
run
wrdata {wave}.txt v(strobe)
.endc
"""


def simulate(case):
    name, frequency, duty_in, preset, fast_lock, stop_ns, cold = case
    folder = Path(spicerun.environment()["SIGNOFF_DIR"])
    body = deck(frequency, duty_in, preset, fast_lock, stop_ns, cold, wave=name)
    try:
        values = spicerun.run(name, f"* duty loop case {name}", body, levels=["pwcl"],
                              expect=["supply_a", "win_end"])
        time, traces = measure.read_wrdata(folder / f"{name}.txt", ["strobe"])
    except (spicerun.SpiceError, measure.MeasureError) as error:
        return case, error, None, None
    return case, values, time, traces["strobe"]


def cases():
    rows = []
    for frequency, tag in ((3.2e9, "3g2"), (2.4e9, "2g4")):
        for duty_in in (0.4, 0.5, 0.6):
            rows.append((f"lock_{tag}_{round(duty_in * 100)}", frequency, duty_in, None, True, LOCKED_NS, False))
    for preset in PRESETS:
        for duty_in in (0.4, 0.6):
            rows.append((f"{preset}_3g2_{round(duty_in * 100)}", 3.2e9, duty_in, preset, True, LOCKED_NS, False))
    rows.append(("cold_fast", 2.4e9, 0.5, None, True, COLD_NS, True))
    rows.append(("cold_slow", 2.4e9, 0.5, None, False, COLD_SLOW_NS, True))
    return rows


# MAIN

def main(names):
    env = spicerun.environment()
    supply = supply_volts(Path(env["SIGNOFF_HEADER"]).read_text())
    failures = []
    with ThreadPoolExecutor(2) as pool:
        chosen = [case for case in cases() if not names or case[0] in names]
        if not chosen:
            raise BenchError(f"no case named {' '.join(names)}")
        results = list(pool.map(simulate, chosen))

    for (name, frequency, duty_in, preset, fast_lock, stop_ns, cold), values, time, strobe in results:
        if strobe is None:
            failures.append(f"{name}: {values}")
            continue
        try:
            starts, duties = measure.duty(time, strobe, supply / 2)
        except measure.MeasureError as error:
            failures.append(f"{name}: {error}")
            continue
        if cold:
            try:
                settle = settle_after(starts, duties, STANDBY_NS * 1e-9, SETTLE_BAND_PCT)
            except BenchError as error:
                failures.append(f"{name}: {error}")
                settle = math.inf
            figure = "settle_ns" if fast_lock else "settle_slow_ns"
            print(f"{figure} = {settle * 1e9:.2f}")
            continue
        mean, drift = final_duty(starts, duties, AVERAGE_CYCLES)
        if abs(drift) > DRIFT_LIMIT_PCT:
            failures.append(f"{name}: duty drifts {drift:.2f}% over the last {AVERAGE_CYCLES} cycles")
        target = PRESETS[preset] if preset else 50.0
        figure = "preset_error_pct" if preset else "duty_error_pct"
        print(f"# {name}: strobe duty {mean:.3f}%, drift {drift:+.3f}%, win {values['win_end']:.2f} V")
        print(f"{figure} = {mean - target:.3f}")
        if name == "lock_3g2_50":
            print(f"pwcl_power_mw = {-values['supply_a'] * supply * 1e3:.4f}")

    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
