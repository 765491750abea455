"""Delay side of the loop model's corner record: a short section delay table and the detector offset."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clocking  # noqa: E402
import line  # noqa: E402
import spicerun  # noqa: E402

CODE_MAX = 127
LOCK_FREQUENCIES_HZ = (2.4e9, 2.8e9, 3.2e9)

# With the two ends and code 120, every coarse code lies within 0.17 ps of the line bench's delay
# (0.34 ps without 120), and with the fine codes below, the model's cold lock at 2.4, 2.8 and
# 3.2 GHz from 40 and 60% input kept every lock time, dither code and master error of the full
# table at tt, ss and ff.
COARSE_CODES = (0, 120, 127)

# The interpolator's fine steps put a lock point up to 0.8 code below and 0.5 code above the coarse
# line's estimate, mostly below, so three codes centred 0.3 code below the estimate hold both codes
# of the dither at all but about 3% of frequencies, and one more deck fetches a missing neighbour.
FINE_SPAN = (-1, 0, 1)
FINE_SHIFT = -0.3

# The detector's pipeline: a code loaded in one input period launches from the next reference
# edge, the sense amplifier samples that transit at the edge after, and the retiming flop passes
# the decision on at the third (loop model notes, Lines and detector). It counts flops and edges
# of the design and is not measured here.
DETECTOR_LATENCY_CYCLES = 3


class ModelLineError(RuntimeError):
    pass


# DELAY TABLE

def coarse_jobs():
    return [("model_line_coarse", list(COARSE_CODES))]


def lock_quarters_ps(offset_ps=0.0):
    """Section delays at the lock points, where four sections and the offset make a period."""
    return [(1e12 / frequency - offset_ps) / 4 for frequency in LOCK_FREQUENCIES_HZ]


def fine_codes(coarse_table):
    """Codes around each lock point, estimated from the table's COARSE_CODES alone.

    Any larger table (the loop bench's coarse codes) picks the same codes, because only the
    model's own coarse codes enter the estimate."""
    missing = [code for code in COARSE_CODES if code not in coarse_table]
    if missing:
        raise ModelLineError(f"coarse table lacks codes {missing}")
    coarse = {code: coarse_table[code] for code in COARSE_CODES}
    rising(coarse)
    codes = set()
    for quarter in lock_quarters_ps():
        estimate = line.crossing_code(coarse, quarter)
        if not 0 <= estimate <= CODE_MAX:
            raise ModelLineError(f"a quarter period of {quarter:.1f} ps lies at code {estimate:.1f}, "
                                 "outside the line")
        centre = math.floor(estimate + FINE_SHIFT + 0.5)
        codes.update(code for code in (centre + step for step in FINE_SPAN) if 0 <= code <= CODE_MAX)
    return sorted(codes - set(COARSE_CODES))


def split(name, codes, decks):
    return [(f"{name}_{index}", codes[index::decks]) for index in range(decks) if codes[index::decks]]


def fine_jobs(coarse_table, decks=1):
    return split("model_line_fine", fine_codes(coarse_table), decks)


def unbracketed_codes(table, offset_ps=0.0):
    """Codes to measure so that each lock point lies between two measured neighbouring codes.

    Where it lies between codes further apart, the two codes nearest the crossing of the line
    drawn between them are taken."""
    rising(table)
    needed = set()
    for quarter in lock_quarters_ps(offset_ps):
        below = [code for code in table if table[code] < quarter]
        above = [code for code in table if table[code] >= quarter]
        if not below or not above:
            raise ModelLineError(f"the table does not reach across {quarter:.2f} ps")
        low, high = max(below), min(above)
        if high - low > 1:
            estimate = low + (high - low) * (quarter - table[low]) / (table[high] - table[low])
            needed.update(code for code in (math.floor(estimate), math.floor(estimate) + 1) if low < code < high)
    return sorted(needed)


def completion_jobs(table, offset_ps=0.0):
    """At most one more deck, for lock points that fall between two codes not adjacent."""
    codes = unbracketed_codes(table, offset_ps)
    return [("model_line_neighbours", codes)] if codes else []


def loop_extra_jobs(coarse_table, loop_jobs, decks=1):
    """Line decks of the model's fine codes that the loop bench's own jobs do not hold."""
    planned = {code for _, codes in loop_jobs for code in codes}
    extra = [code for code in fine_codes(coarse_table) if code not in planned]
    return split("model_line_extra", extra, decks)


def rising(table):
    codes = sorted(table)
    for code in codes:
        delay = table[code]
        if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
            raise ModelLineError(f"code {code}: delay {delay!r} is not a positive number of ps")
    for low, high in zip(codes, codes[1:]):
        if table[high] <= table[low]:
            raise ModelLineError(f"delay falls from code {low} ({table[low]:.3f} ps) to {high} ({table[high]:.3f} ps)")
    return table


def section_table(*parts, offset_ps=0.0):
    """One table in ps from measured parts, with codes 0 and 127, rising delays and every lock
    point between two neighbouring codes."""
    table = {}
    for part in parts:
        for code, delay in part.items():
            if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
                raise ModelLineError(f"code {code!r} is not an integer from 0 to {CODE_MAX}")
            if code in table and table[code] != delay:
                raise ModelLineError(f"code {code} measured twice, {table[code]:.3f} and {delay:.3f} ps")
            table[code] = delay
    for end in (0, CODE_MAX):
        if end not in table:
            raise ModelLineError(f"delay table lacks code {end}")
    missing = unbracketed_codes(table, offset_ps)
    if missing:
        raise ModelLineError(f"a lock point lies between codes that are not neighbours; codes {missing} are missing")
    return dict(sorted(table.items()))


def model_codes(coarse_table):
    return sorted(set(COARSE_CODES) | set(fine_codes(coarse_table)))


# DETECTOR OFFSET
# ref and fb reach the detector through the tap buffers of two section inputs, as in the loop.
# Every deck runs warm-up periods with fb 30 ps early and then 30 ps late, and then its skews
# upwards and back down. Each period's prior decision is the one of the period before, so the
# way up brackets the flip after a 0 and the way down after a 1. Later decks start and turn at
# the ends of the bracket found so far, so that both ways cross the flip again, and place
# their other skews inside it.

PERIOD = clocking.PERIOD
EDGE = clocking.EDGE
DETECTOR_START = 200e-12
WARM_UP = (30e-12, -30e-12)
FIRST_SKEWS = (-6e-12, -2e-12, 2e-12, 6e-12)
REFINE_COUNTS = (3, 4)      # skews inside a 4 ps bracket, then inside 1 ps, for 0.2 ps
LEVELS = ("section",)


def skew_plan(skews):
    if not skews:
        raise ModelLineError("no detector skew to test")
    return list(WARM_UP) + list(skews) + list(reversed(skews))


def detector_body(skews):
    """Deck text and the names it must measure, for source skews (positive when fb leads)."""
    plan = skew_plan(skews)
    points = ["0 0"]
    for index, skew in enumerate(plan):
        rise = DETECTOR_START + index * PERIOD - skew
        fall = rise + PERIOD / 2
        points += [f"{rise:.5e} 0", f"{rise + EDGE:.5e} {{vdd}}", f"{fall:.5e} {{vdd}}", f"{fall + EDGE:.5e} 0"]
    stop = DETECTOR_START + (len(plan) + 1) * PERIOD
    lines = [clocking.DRIVERS, clocking.OPTIONS,
             "vdd vdd 0 {vdd}",
             "vdet vddd 0 {vdd}",
             f"vref rsrc 0 pulse(0 {{vdd}} {DETECTOR_START:.5e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.5e} {PERIOD})",
             f"rref rsrc rin {clocking.SOURCE_OHMS}",
             "xdref rin ck_r vdd 0 refdriver",
             "xcr ck_r ref vdd 0 section_input",
             "vfb fsrc 0 pwl(" + " ".join(points) + ")",
             f"rfb fsrc fin {clocking.SOURCE_OHMS}",
             "xdfb fin fbl vdd 0 driver",
             "xcf fbl fb vdd 0 section_input",
             "Ccr ck_r 0 {cwire}",
             "Cfbl fbl 0 {cwire}",
             "Cref ref 0 {cwire}",
             "Cfb fb 0 {cwire}",
             "xdut ref fb dec vddd 0 bbpd",
             f".tran 1p {stop:.5e}"]
    expect = []
    for index in range(len(WARM_UP) - 1, len(plan)):
        lines.append(f".meas tran dec{index} find v(dec) at={DETECTOR_START + (index + 1.45) * PERIOD:.5e}")
        expect.append(f"dec{index}")
        if index >= len(WARM_UP):
            lines += [f".meas tran tr{index} when v(ck_r)='vdd/2' rise={index + 1}",
                      f".meas tran tf{index} when v(fbl)='vdd/2' rise={index + 1}"]
            expect += [f"tr{index}", f"tf{index}"]
    return "\n".join(lines), expect


def detector_rows(values, skews, supply):
    """(prior decision, skew at the section inputs, decision, source skew) for every tested period."""
    plan = skew_plan(skews)
    rows = []
    for index in range(len(WARM_UP), len(plan)):
        names = (f"dec{index - 1}", f"dec{index}", f"tr{index}", f"tf{index}")
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelLineError(f"detector deck did not measure {', '.join(missing)}")
        prior = clocking.level(values[names[0]], supply)
        decision = clocking.level(values[names[1]], supply)
        skew = values[names[2]] - values[names[3]]
        if abs(skew - plan[index]) > PERIOD / 4:
            raise ModelLineError(f"period {index}: skew {skew * 1e12:.2f} ps at the inputs against "
                                 f"{plan[index] * 1e12:.2f} ps at the source, edges paired wrongly")
        rows.append((prior, skew, decision, plan[index]))
    return rows


def flips(rows):
    """Flip point after a 0 and after a 1, in seconds of skew at the section inputs."""
    found = []
    for prior in (0, 1):
        picked = [row for row in rows if row[0] == prior]
        if not picked:
            raise ModelLineError(f"no tested period follows a decision {prior}")
        try:
            found.append(clocking.flip_point([row[1] for row in picked], [row[2] for row in picked]))
        except ValueError as error:
            raise ModelLineError(f"after a decision {prior}: {error}") from error
    return tuple(found)


def bracket(rows):
    """Skews at the section inputs that hold both flip points: the highest 0 and the lowest 1 that close them."""
    flips(rows)
    lows, highs = [], []
    for prior in (0, 1):
        picked = [row for row in rows if row[0] == prior]
        lows.append(max(row[1] for row in picked if row[2] == 0))
        highs.append(min(row[1] for row in picked if row[2] == 1))
    return min(lows), max(highs)


def refined_skews(rows, count):
    """Source skews at both ends of the bracket so far and count more spread evenly inside it,
    with the drivers' bias taken off."""
    low, high = bracket(rows)
    bias = float(np.mean([row[1] - row[3] for row in rows]))
    return [low + (high - low) * step / (count + 1) - bias for step in range(count + 2)]


def mean_flip_ps(rows):
    """The model's detector offset: the mean flip point in ps, added to the master delay."""
    return float(np.mean(flips(rows))) * 1e12


def detector_offset(supply):
    """Offset in ps and the flips after a 0 and a 1, from decks run one after another."""
    rows = []
    skews = list(FIRST_SKEWS)
    for stage in range(len(REFINE_COUNTS) + 1):
        body, expect = detector_body(skews)
        values = spicerun.run(f"model_line_detector_{stage}", "* model bench: detector offset", body,
                              levels=LEVELS, expect=expect)
        rows += detector_rows(values, skews, supply)
        if stage < len(REFINE_COUNTS):
            skews = refined_skews(rows, REFINE_COUNTS[stage])
    after_0, after_1 = flips(rows)
    return mean_flip_ps(rows), after_0 * 1e12, after_1 * 1e12


# MEASUREMENT

def measure(folder, supply, pool):
    """Delay table, detector offset and latency at the corner of the run, on the caller's pool."""
    if Path(folder).resolve() != Path(spicerun.environment()["SIGNOFF_DIR"]).resolve():
        raise ModelLineError(f"{folder} is not the run folder that the decks are written to")
    detector = pool.submit(detector_offset, supply)
    measured = {}
    for future in [pool.submit(line.measure, *job) for job in coarse_jobs()]:
        measured.update(future.result())
    for future in [pool.submit(line.measure, *job) for job in fine_jobs(measured)]:
        measured.update(future.result())

    # The dither pair follows the offset, so the last check waits for the detector.
    offset, after_0, after_1 = detector.result()
    for future in [pool.submit(line.measure, *job) for job in completion_jobs(measured, offset)]:
        measured.update(future.result())
    table = section_table(measured, offset_ps=offset)

    print("# model line table: " + ", ".join(f"{code} {delay:.3f}" for code, delay in table.items()))
    print(f"# detector flip after 0 {after_0:.3f} ps, after 1 {after_1:.3f} ps")
    return {"section_delay_ps": table,
            "detector_offset_ps": offset,
            "detector_latency_cycles": DETECTOR_LATENCY_CYCLES}


def loop_table(*measured, offset_ps=0.0):
    """The model's table in the loop bench: every code measured there, the loop's and the model's."""
    return section_table(*measured, offset_ps=offset_ps)

