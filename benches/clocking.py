"""Clocking bench: receiver and clock gate, bang-bang detector and divide-by-four, on transistors."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

PERIOD = 312.5e-12
EDGE = 20e-12
SOURCE_OHMS = 50

# ck_m, ck_s and ck_r each drive a section input (section_copy, the same gates as a real
# section). The detector sees ref and fb through the tap buffers of two such copies, and
# its offset is the skew between the two copy inputs. ref is driven like an rx output, fb
# like a section's restore inverter.
LEVELS = ("section",)
DRIVERS = """.subckt driver in out vdd vss
Nn1 mid in vss vss nmos_slvt nfin=2
Np1 mid in vdd vdd pmos_slvt nfin=2
Nn2 out mid vss vss nmos_slvt nfin=6
Np2 out mid vdd vdd pmos_slvt nfin=6
Cmid mid vss {cwire}
.ends
.subckt refdriver in out vdd vss
Nn1 mid in vss vss nmos_rvt nfin=4
Np1 mid in vdd vdd pmos_rvt nfin=4
Nn2 out mid vss vss nmos_rvt nfin=12
Np2 out mid vdd vdd pmos_rvt nfin=12
Cmid mid vss {cwire}
.ends
"""

# The operating point of the latches does not converge at -40 C without a shunt on
# every node; 1e10 ohm adds 70 pA a node, far below any current measured here.
OPTIONS = ".option rshunt=1e10"


# MEASUREMENTS

def flip_point(skews, decisions):
    """Skew at which the decision goes from 0 to 1, midway between the nearest samples.

    Decisions must be 0 below and 1 above the flip; anything else is a detector fault."""
    if len(skews) != len(decisions) or len(skews) < 2:
        raise ValueError("need matching skews and decisions, two or more")
    order = np.argsort(skews)
    s = np.asarray(skews, dtype=float)[order]
    d = np.asarray(decisions)[order]
    if not np.all(np.isin(d, (0, 1))):
        raise ValueError(f"decisions must be 0 or 1: {d}")
    if d[0] != 0 or d[-1] != 1:
        raise ValueError("sweep does not bracket the flip")
    first_high = int(np.argmax(d == 1))
    if not np.all(d[first_high:] == 1):
        raise ValueError(f"decision not monotonic in skew: {list(zip(s, d))}")
    return 0.5 * (s[first_high - 1] + s[first_high])


def level(value, supply):
    """0 or 1 for a settled logic level, error for anything between."""
    if value < 0.2 * supply:
        return 0
    if value > 0.8 * supply:
        return 1
    raise ValueError(f"{value:.3f} V is not a logic level at {supply} V")


def worst_skew(edges):
    """Largest spread of the edge times, taken edge by edge across the outputs."""
    table = np.array([edges[name] for name in sorted(edges)], dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 1:
        raise ValueError("need two or more outputs with edges")
    return float(np.max(table.max(axis=0) - table.min(axis=0)))


def duty_pct(rise, fall, next_rise):
    if not rise < fall < next_rise:
        raise ValueError("edges out of order")
    return 100.0 * (fall - rise) / (next_rise - rise)


def pulses(time, volts, supply):
    """Every excursion above 20% of the supply: (width at 50%, peak voltage)."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.size < 2 or time.size != volts.size:
        raise ValueError("waveform is empty or garbled")
    above = volts > 0.2 * supply
    starts = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    ends = np.flatnonzero(~above[1:] & above[:-1]) + 1
    if above[0]:
        starts = np.r_[0, starts]
    if above[-1]:
        ends = np.r_[ends, volts.size - 1]
    found = []
    for start, end in zip(starts, ends):
        segment = volts[start:end + 1]
        seg_time = time[start:end + 1]
        high = seg_time[segment > 0.5 * supply]
        width = float(high[-1] - high[0]) if high.size else 0.0
        found.append((width, float(segment.max())))
    return found


def has_runt(time, volts, supply, min_width):
    """A pulse short of 80% of the supply or narrower than min_width."""
    return any(peak < 0.8 * supply or width < min_width
               for width, peak in pulses(time, volts, supply))


def read_waves(path, count):
    """Columns of an ngspice wrdata file: time, then count signals."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {count} signals")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def header_param(name):
    header = Path(spicerun.environment()["SIGNOFF_HEADER"]).read_text()
    for line in header.splitlines():
        words = line.lower().replace("=", " ").split()
        if len(words) == 3 and words[:2] == [".param", name]:
            return float(words[2])
    raise spicerun.SpiceError(f"no {name} in the corner header")


def supply_volts():
    return header_param("vdd")


def expand_includes(path):
    """Netlist text with every .include inlined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines += expand_includes(words[1].strip("\"'")).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def with_mismatch(text, sigma, rng):
    """Every FinFET gets DELVTRAND drawn with sigma/sqrt(nfin)."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Nn":
            fins = [word for word in words if word.lower().startswith("nfin=")]
            if len(fins) != 1:
                raise ValueError(f"no single nfin on: {line}")
            nfin = float(fins[0].split("=")[1])
            line += f" delvtrand={rng.normal(0.0, sigma / np.sqrt(nfin)):.6f}"
        out.append(line)
    return "\n".join(out) + "\n"


# DETECTOR

def detector_deck(tests, timed=()):
    """ref and fb through 50 ohm and a section-like driver. Each test skew follows a
    period at -30 ps (fb late, decision 0) and again one at +30 ps (decision 1), so a
    flip point that depends on the previous decision shows up. Timed tests are those
    whose decision differs from the one before, so the latch and dec must move."""
    plan = [(-30e-12, None, False), (30e-12, None, False)]
    for skew in tests:
        plan += [(-30e-12, None, False), (skew, 0, False), (30e-12, None, False), (skew, 1, False)]
    for skew, prior in timed:
        plan += [(-30e-12 if prior == 0 else 30e-12, None, False), (skew, prior, True)]
    start = 200e-12
    points = ["0 0"]
    for index, (skew, _, _) in enumerate(plan):
        rise = start + index * PERIOD - skew
        fall = rise + PERIOD / 2
        points += [f"{rise:.5e} 0", f"{rise + EDGE:.5e} {{vdd}}", f"{fall:.5e} {{vdd}}", f"{fall + EDGE:.5e} 0"]
    stop = start + (len(plan) + 1) * PERIOD
    lines = [DRIVERS, OPTIONS,
             "vdd vdd 0 {vdd}",
             "vdet vddd 0 {vdd}",
             f"vref rsrc 0 pulse(0 {{vdd}} {start:.5e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.5e} {PERIOD})",
             f"rref rsrc rin {SOURCE_OHMS}",
             "xdref rin ck_r vdd 0 refdriver",
             "xcr ck_r ref vdd 0 section_copy",
             "vfb fsrc 0 pwl(" + " ".join(points) + ")",
             f"rfb fsrc fin {SOURCE_OHMS}",
             "xdfb fin fbl vdd 0 driver",
             "xcf fbl fb vdd 0 section_copy",
             "Ccr ck_r 0 {cwire}",
             "Cfbl fbl 0 {cwire}",
             "Cref ref 0 {cwire}",
             "Cfb fb 0 {cwire}",
             "xdut ref fb dec vddd 0 bbpd",
             f".tran 1p {stop:.5e}"]
    expect = []
    for index, (skew, prior, is_timed) in enumerate(plan):
        if prior is None:
            continue
        lines += [f".meas tran tr{index} when v(ck_r)='vdd/2' rise={index + 1}",
                  f".meas tran tf{index} when v(fbl)='vdd/2' rise={index + 1}",
                  f".meas tran dec{index} find v(dec) at={start + (index + 1.45) * PERIOD:.5e}"]
        expect += [f"tr{index}", f"tf{index}", f"dec{index}"]
        if is_timed:
            origin = start + index * PERIOD
            lines += [f".meas tran tq{index} when v(xdut.q)='vdd/2' td={origin:.5e} cross=1",
                      f".meas tran td{index} when v(dec)='vdd/2' td={origin:.5e} cross=1"]
            expect += [f"tq{index}", f"td{index}"]
    return "\n".join(lines), plan, expect


def detector_sweep(name, supply, tests, timed=()):
    """Rows of (prior decision, measured skew, decision, latch time, dec time, timed, source skew)."""
    body, plan, expect = detector_deck(tests, timed)
    values = spicerun.run(name, "* clocking: detector skew sweep", body, levels=LEVELS, expect=expect)
    rows = []
    for index, (skew, prior, is_timed) in enumerate(plan):
        if prior is None:
            continue
        edge = values[f"tr{index}"]
        measured = edge - values[f"tf{index}"]
        decision = level(values[f"dec{index}"], supply)
        latch = values[f"tq{index}"] - edge if is_timed else None
        settle = values[f"td{index}"] - edge if is_timed else None
        rows.append((prior, measured, decision, latch, settle, is_timed, skew))
    return rows


def flips(rows):
    result = []
    for prior in (0, 1):
        picked = [row for row in rows if row[0] == prior and not row[5]]
        result.append(flip_point([row[1] for row in picked], [row[2] for row in picked]))
    return result


def detector(supply):
    coarse = [step * 2e-12 for step in range(-7, 8)]
    rows = detector_sweep("bbpd_coarse", supply, coarse)
    # the ref and fb drivers differ, so the skew at the pins is the source skew plus a bias
    bias = float(np.mean([row[1] - row[6] for row in rows]))
    centre = float(np.mean(flips(rows))) - bias

    fine = [centre + step * 0.2e-12 for step in range(-6, 7)]
    timed = [(centre + 1e-12, 0), (centre - 1e-12, 1)]
    rows = detector_sweep("bbpd_fine", supply, fine, timed)
    offsets = flips(rows)

    checks = [row for row in rows if row[5]]
    resolved = all(row[2] == (1 if row[0] == 0 else 0) and row[3] < PERIOD / 2 for row in checks)
    latch = max(row[3] for row in checks)
    settle = max(row[4] for row in checks)
    return offsets, resolved, latch, settle


# RECEIVER, DIVIDER AND POWER

def receiver_deck(duty, stby_points=None):
    """rx from 50 ohm with 20 ps edges. ck_m and ck_s drive section-like loads, ck_r the
    detector, ck_d the divider. The detector's fb runs from its own source, so that
    no rx output carries an extra load. In the standby run fb follows ck_m, as the
    master output would, so the detector stops with the clock."""
    width = duty * PERIOD - EDGE
    stby = "pwl(" + " ".join(stby_points) + ")" if stby_points else "0"
    return [DRIVERS, OPTIONS,
            "vdd vdd 0 {vdd}",
            "vrx vddr 0 {vdd}",
            "vdet vddd 0 {vdd}",
            "vdiv vddv 0 {vdd}",
            f"vclk csrc 0 pulse(0 {{vdd}} 100p {EDGE} {EDGE} {width:.5e} {PERIOD})",
            f"rclk csrc clk_in {SOURCE_OHMS}",
            f"vstby stby 0 {stby}",
            "xrx clk_in stby ck_m ck_s ck_r ck_d vddr 0 rx",
            "xlm ck_m tm vdd 0 section_copy",
            "xls ck_s ts vdd 0 section_copy",
            "xlr ck_r ref vdd 0 section_copy",
            f"vfb fsrc 0 pulse(0 {{vdd}} 110p {EDGE} {EDGE} {PERIOD / 2 - EDGE:.5e} {PERIOD})",
            f"rfb fsrc fin {SOURCE_OHMS}",
            "xdfb {} fbl vdd 0 driver".format("ck_m" if stby_points else "fin"),
            "xlf fbl fb vdd 0 section_copy",
            "xdet ref fb dec vddd 0 bbpd",
            "xdiv ck_d out vddv 0 div4",
            "Cm ck_m 0 {cwire}",
            "Cs ck_s 0 {cwire}",
            "Cr ck_r 0 {cwire}",
            "Cd ck_d 0 {cwire}",
            "Ctm tm 0 {cwire}",
            "Cts ts 0 {cwire}",
            "Cref ref 0 {cwire}",
            "Cfbl fbl 0 {cwire}",
            "Cfb fb 0 {cwire}",
            "Cout out 0 {cwire}"]


def receiver(duty, with_power):
    lines = receiver_deck(duty)
    first, count = 6, (8 if with_power else 3)
    stop = 100e-12 + (first + count + 1) * PERIOD
    lines.append(f".tran 0.5p {stop:.5e}")
    expect = []
    for node in ("clk_in", "ck_m", "ck_s", "ck_r"):
        for k in range(first, first + 3):
            lines += [f".meas tran {node}_r{k} when v({node})='vdd/2' rise={k}",
                      f".meas tran {node}_f{k} when v({node})='vdd/2' fall={k}"]
            expect += [f"{node}_r{k}", f"{node}_f{k}"]
    if with_power:
        window = f"from={100e-12 + first * PERIOD:.5e} to={100e-12 + (first + count) * PERIOD:.5e}"
        for source in ("vrx", "vdet", "vdiv"):
            lines.append(f".meas tran i_{source} avg i({source}) {window}")
            expect.append(f"i_{source}")
        lines += [f".meas tran out_rise trig v(out) val='0.1*vdd' rise=2 targ v(out) val='0.9*vdd' rise=2",
                  f".meas tran out_fall trig v(out) val='0.9*vdd' fall=2 targ v(out) val='0.1*vdd' fall=2"]
        expect += ["out_rise", "out_fall"]
    values = spicerun.run(f"rx_d{round(duty * 100)}", "* clocking: receiver", "\n".join(lines),
                          levels=LEVELS, expect=expect)

    k = first
    duty_in = duty_pct(values[f"clk_in_r{k}"], values[f"clk_in_f{k}"], values[f"clk_in_r{k + 1}"])
    duty_out = duty_pct(values[f"ck_s_r{k}"], values[f"ck_s_f{k}"], values[f"ck_s_r{k + 1}"])
    skew = worst_skew({node: [values[f"{node}_r{j}"] for j in range(first, first + 3)]
                       for node in ("ck_m", "ck_s", "ck_r")})
    return values, duty_in, duty_out, skew


def standby_events():
    """Standby entry and exit at awkward phases of clk_in: (period index, offset in s).
    Offsets are from the source's rising edge start; the input crosses mid-supply 10 ps later."""
    half = PERIOD / 2
    return [(4, 0.25 * PERIOD), (8, 0.75 * PERIOD),        # mid high, mid low
            (12, half), (16, half),                        # at the falling edge
            (20, 0.0), (24, -5e-12),                       # at and before the rising edge
            (28, half + 5e-12), (32, half - 5e-12),        # either side of the falling edge
            (36, -5e-12), (40, half + 10e-12)]


def standby(supply):
    """rx_standby_runt: 1 if any output shows a pulse short of 80% of the supply or
    narrower than 80% of the input's high time. rx_standby_low: 1 if every output stays
    below 20% of the supply from two periods after entry to the exit, and runs again
    after the last exit."""
    events = standby_events()
    points, level_now = ["0 0"], 0
    for period, offset in events:
        moment = 100e-12 + period * PERIOD + offset
        level_next = 1 - level_now
        points += [f"{moment:.5e} {level_now * supply}", f"{moment + EDGE:.5e} {level_next * supply}"]
        level_now = level_next
    lines = receiver_deck(0.5, points)
    stop = 100e-12 + (events[-1][0] + 6) * PERIOD
    # leakage and the gate flop clock load, inside the second standby interval
    window = f"from={100e-12 + 14 * PERIOD:.5e} to={100e-12 + 16 * PERIOD:.5e}"
    lines += [f".tran 0.5p {stop:.5e}"]
    lines += [f".meas tran s_{source} avg i({source}) {window}" for source in ("vrx", "vdet", "vdiv")]
    lines += [".control", "run",
              "wrdata rx_standby.dat v(ck_m) v(ck_s) v(ck_r) v(ck_d)",
              ".endc"]
    values = spicerun.run("rx_standby", "* clocking: receiver standby", "\n".join(lines), levels=LEVELS,
                          expect=["s_vrx", "s_vdet", "s_vdiv"])
    idle = {source: -values[f"s_{source}"] * supply * 1e6 for source in ("vrx", "vdet", "vdiv")}
    time, waves = read_waves(Path(spicerun.environment()["SIGNOFF_DIR"]) / "rx_standby.dat", 4)

    runt = any(has_runt(time, wave, supply, 0.8 * 0.5 * PERIOD) for wave in waves)
    low = True
    for (entry, entry_offset), (leave, leave_offset) in zip(events[0::2], events[1::2]):
        begin = 100e-12 + (entry + 2) * PERIOD + entry_offset
        end = 100e-12 + leave * PERIOD + leave_offset
        inside = (time > begin) & (time < end)
        low = low and all(float(wave[inside].max()) < 0.2 * supply for wave in waves)
    restarted = all(len(pulses(time[time > 100e-12 + (events[-1][0] + 2) * PERIOD],
                               wave[time > 100e-12 + (events[-1][0] + 2) * PERIOD], supply)) >= 3
                    for wave in waves)
    return runt, low and restarted, idle


def divider(supply, frequency):
    period = 1 / frequency
    lines = [DRIVERS, OPTIONS,
             "vdd vdd 0 {vdd}",
             f"vclk csrc 0 pulse(0 {{vdd}} 100p {EDGE} {EDGE} {period / 2 - EDGE:.5e} {period:.5e})",
             f"rclk csrc cin {SOURCE_OHMS}",
             "xdrv cin ck vdd 0 driver",
             "xdiv ck out vdd 0 div4",
             "Cck ck 0 {cwire}",
             "Cout out 0 {cwire}",
             f".tran 0.5p {100e-12 + 22 * period:.5e}"]
    expect = []
    for k in range(2, 6):
        lines.append(f".meas tran up{k} when v(out)='vdd/2' rise={k}")
        lines.append(f".meas tran down{k} when v(out)='vdd/2' fall={k}")
        expect += [f"up{k}", f"down{k}"]
    lines += [f".meas tran top max v(out) from={100e-12 + 6 * period:.5e}",
              f".meas tran bottom min v(out) from={100e-12 + 6 * period:.5e}"]
    expect += ["top", "bottom"]
    values = spicerun.run(f"div4_{frequency / 1e9:.1f}g", "* clocking: divider", "\n".join(lines),
                          levels=LEVELS, expect=expect)
    rises = [values[f"up{k}"] for k in range(2, 6)]
    falls = [values[f"down{k}"] for k in range(2, 6)]
    return divides_by_four(rises, falls, period) and values["top"] > 0.9 * supply \
        and values["bottom"] < 0.1 * supply


def divides_by_four(rises, falls, period, tolerance=0.02):
    """Every output period is four input periods, and each high time two."""
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    if rises.size < 2 or falls.size < 1:
        raise ValueError("need two rising edges and a falling edge")
    spans = np.diff(rises)
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    return bool(np.all(np.abs(spans - 4 * period) < tolerance * period)
                and np.all(np.abs(np.array(highs) - 2 * period) < 4 * tolerance * period))


def mismatch(supply, seeds):
    """Detector offset and receiver skew over fixed seeds, mismatch in the three blocks only."""
    env = spicerun.environment()
    nominal = expand_includes(env["SIGNOFF_NETLIST"])
    sigma = header_param("sigvt")
    offsets, skews = [], []
    for seed in range(1, seeds + 1):
        path = Path(env["SIGNOFF_DIR"]) / f"cells_seed{seed}.spice"
        path.write_text(with_mismatch(nominal, sigma, np.random.default_rng(seed)))
        os.environ["SIGNOFF_NETLIST"] = str(path)
        found, _, _, _ = detector(supply)
        offsets.append(max(found, key=abs))
        skews.append(receiver(0.5, with_power=False)[3])
    os.environ["SIGNOFF_NETLIST"] = env["SIGNOFF_NETLIST"]
    return np.array(offsets), np.array(skews)


def main():
    supply = supply_volts()
    if len(sys.argv) == 3 and sys.argv[1] == "--seeds":
        offsets, skews = mismatch(supply, int(sys.argv[2]))
        print(f"bbpd_offset_mean_ps = {offsets.mean() * 1e12:.3f}")
        print(f"bbpd_offset_sigma_ps = {offsets.std(ddof=1) * 1e12:.3f}")
        print(f"bbpd_offset_worst_ps = {offsets[np.argmax(np.abs(offsets))] * 1e12:.3f}")
        print(f"rx_skew_worst_ps = {skews.max() * 1e12:.3f}")
        return
    if len(sys.argv) != 1:
        sys.exit("usage: clocking.py [--seeds N]")

    offsets, resolved, latch, settle = detector(supply)
    for prior, offset in zip((0, 1), offsets):
        print(f"bbpd_offset_after_{prior}_ps = {offset * 1e12:.3f}")
    print(f"bbpd_offset_ps = {max(offsets, key=abs) * 1e12:.3f}")
    print(f"bbpd_resolve_ok = {int(resolved)}")
    print(f"bbpd_latch_ps = {latch * 1e12:.1f}")
    print(f"bbpd_latency_ps = {settle * 1e12:.1f}")

    skews = []
    for duty in (0.4, 0.5, 0.6):
        values, duty_in, duty_out, skew = receiver(duty, with_power=duty == 0.5)
        skews.append(skew)
        print(f"rx_duty_in_pct_{round(duty * 100)} = {duty_in:.2f}")
        print(f"rx_duty_out_pct_{round(duty * 100)} = {duty_out:.2f}")
        if duty == 0.5:
            power = {source: -values[f"i_{source}"] * supply * 1e3 for source in ("vrx", "vdet", "vdiv")}
            edge = max(values["out_rise"], values["out_fall"])
    print(f"rx_skew_ps = {max(skews) * 1e12:.3f}")

    runt, low, idle = standby(supply)
    print(f"rx_standby_runt = {int(runt)}")
    print(f"rx_standby_low = {int(low)}")

    ok = divider(supply, 2.0e9) and divider(supply, 3.6e9)
    print(f"div4_ok = {int(ok)}")
    print(f"div4_edge_ps = {edge * 1e12:.1f}")

    print(f"rx_power_mw = {power['vrx']:.4f}")
    print(f"bbpd_power_mw = {power['vdet']:.4f}")
    print(f"div4_power_mw = {power['vdiv']:.4f}")
    print(f"rx_standby_uw = {idle['vrx']:.3f}")
    print(f"bbpd_standby_uw = {idle['vdet']:.4f}")
    print(f"div4_standby_uw = {idle['vdiv']:.4f}")


if __name__ == "__main__":
    main()
