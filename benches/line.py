"""Line bench: section delay per coarse code and the range at one corner; fine sweeps on request."""
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

QUARTER_3G2_PS = 78.125
QUARTER_2G4_PS = 104.167
PERIOD = 312.5e-12        # every code is measured at 3.2 GHz
SLOT = 3                  # input periods a code
EDGE = 20e-12
TOP_CODE = 127
# Supply ramp at the start of every deck. With every source at 0 V the operating point is
# trivial, whatever the mismatch draw or the number of sections.
RAMP_START = 10e-12
RAMP_END = 60e-12
SOLVER = ".options method=trap klu"
STEP = 1e-12              # largest time step of every line deck
# ngspice processes of one run. Two halve the planted fault's wall time, which follows the
# sign-off check alone; in that check the runs are niced behind the loop bench.
WORKERS = 2
# Stand-in for what hangs on a tap buffer (a detector input is 4/4 fins); it sits behind
# the buffer, so it does not reach the measured section output.
TAP_LOAD = ("Nl{name}n {name}_b {name} 0 0 nmos_rvt nfin=4\n"
            "Nl{name}p {name}_b {name} vdd vdd pmos_rvt nfin=4\n"
            "c{name} {name} 0 {{cwire}}")


# MEASUREMENTS

def crossing_code(table, target):
    """Code, interpolated linearly, at which the delay reaches target; extrapolated past the ends."""
    codes = sorted(table)
    if len(codes) < 2:
        raise ValueError("delay table needs two codes or more")
    for low, high in zip(codes, codes[1:]):
        if table[high] <= table[low]:
            continue
        if table[low] <= target <= table[high]:
            return low + (high - low) * (target - table[low]) / (table[high] - table[low])
    if target < table[codes[0]]:
        low, high = codes[0], codes[1]
    elif target > table[codes[-1]]:
        low, high = codes[-2], codes[-1]
    else:
        raise ValueError(f"delay table does not cross {target} ps monotonically")
    slope = (table[high] - table[low]) / (high - low)
    if slope <= 0:
        raise ValueError("delay table is not rising at its end")
    return low + (target - table[low]) / slope


def spare_steps(table):
    """Coarse steps below the 3.2 GHz lock code and above the 2.4 GHz lock code."""
    below = crossing_code(table, QUARTER_3G2_PS) / 8
    above = (TOP_CODE - crossing_code(table, QUARTER_2G4_PS)) / 8
    return below, above


def fine_steps(table, coarse):
    """The eight steps from code 8*coarse to 8*coarse + 8, and the mean step over them."""
    codes = [8 * coarse + fine for fine in range(9)]
    missing = [code for code in codes if code not in table]
    if missing:
        raise ValueError(f"fine sweep of coarse {coarse} lacks codes {missing}")
    steps = [table[b] - table[a] for a, b in zip(codes, codes[1:])]
    lsb = (table[codes[-1]] - table[codes[0]]) / 8
    if lsb <= 0:
        raise ValueError(f"coarse step {coarse} is not positive")
    return steps, lsb


def fine_figures(table, coarses):
    """Largest fine step (ps) and largest |DNL| (LSB) over the swept coarse codes."""
    if not coarses:
        raise ValueError("no fine sweep")
    largest = -math.inf
    dnl = 0.0
    for coarse in coarses:
        steps, lsb = fine_steps(table, coarse)
        largest = max(largest, max(steps))
        dnl = max(dnl, max(abs(step / lsb - 1) for step in steps))
    return largest, dnl


def sweep_coarse(table, target):
    """Coarse code whose fine range holds the target delay, kept inside 0..14."""
    return min(14, max(0, int(crossing_code(table, target) // 8)))


# DECK

def code_bus(codes, period):
    """Code bits and ld by the load protocol, compressed to three input periods a code.

    The bus is driven from sources through 1 kohm, about a kit buffer's output resistance. The kit's
    buffer netlist is the extracted one, whose small RC nodes slowed the run more than tenfold."""
    lines = []
    for bit in range(7):
        points = ["0 0"]
        level = "0"
        for index, code in enumerate(codes):
            start = index * SLOT * period if index else RAMP_END
            new = "{vdd}" if (code >> bit) & 1 else "0"
            points.append(f"{start * 1e12 + 1:.3f}p {level}")
            points.append(f"{(start + EDGE) * 1e12 + 1:.3f}p {new}")
            level = new
        lines.append(f"vb{bit} b{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rb{bit} b{bit} c{bit} 1k")
    points = ["0 0"]
    for index in range(len(codes)):
        start = index * SLOT * period
        rise, fall = start + 0.25 * period, start + 1.75 * period
        points += [f"{rise * 1e12:.3f}p 0", f"{(rise + EDGE) * 1e12:.3f}p {{vdd}}",
                   f"{fall * 1e12:.3f}p {{vdd}}", f"{(fall + EDGE) * 1e12:.3f}p 0"]
    lines.append(f"vbld bld 0 pwl({' '.join(points)})")
    lines.append("rbld bld ld 1k")
    return lines


SLAVE_LINE = "xline in out tap c0 c1 c2 c3 c4 c5 c6 ld vdd 0 slave"


def supply():
    return f"vdd vdd 0 pwl(0 0 {RAMP_START * 1e12:.0f}p 0 {RAMP_END * 1e12:.0f}p {{vdd}})"


def measured_edge(index, period):
    """Source time of the measured rising edge of code index, after the warm-up slot.

    The first slot repeats the first code unmeasured. The chain settles for about 250 ps
    after the supply ramp with its output high, so the first slot's early edges can miss
    the ld window and leave the power-up code in the latches."""
    return ((index + 1) * SLOT + SLOT - 1) * period + period / 2


def tran(step, stop):
    return f".tran {step * 1e12:g}p {stop * 1e12:.1f}p"


def deck_body(codes, period=PERIOD, instance=SLAVE_LINE, step=STEP):
    """Slave from a buffered 50 ohm source, one code a slot, the slot's last rising edge measured."""
    lines = [supply()]

    # Input: 50 ohm source with 20 ps edges, then a buffer like the receiver's output
    lines.append(f"vsrc src 0 pulse(0 {{vdd}} {period / 2 * 1e12:.3f}p 20p 20p {(period / 2 - EDGE) * 1e12:.3f}p {period * 1e12:.3f}p)")
    lines.append("rsrc src drive 50")
    lines.append("Nbuf1n mid drive 0 0 nmos_slvt nfin=2\nNbuf1p mid drive vdd vdd pmos_slvt nfin=2")
    lines.append("Nbuf2n in mid 0 0 nmos_slvt nfin=8\nNbuf2p in mid vdd vdd pmos_slvt nfin=8")
    lines.append("cmid mid 0 {cwire}\ncin in 0 {cwire}")

    # Line with its next-section copy, and what hangs on the tap buffer
    lines.append(instance)
    lines.append(TAP_LOAD.format(name="tap"))
    lines += code_bus([codes[0]] + list(codes), period)

    for index in range(len(codes)):
        start = measured_edge(index, period)
        lines.append(f".meas tran d{index} trig v(in) val='vdd/2' rise=1 td={start * 1e12:.3f}p "
                     f"targ v(out) val='vdd/2' rise=1 td={start * 1e12:.3f}p")
        lines.append(f".meas tran t{index} when v(in)='vdd/2' rise=1 td={start * 1e12:.3f}p")
    lines.append(tran(step, ((len(codes) + 1) * SLOT + 1) * period))
    lines.append(SOLVER)
    return "\n".join(lines)


def measure(name, codes, period=PERIOD, instance=SLAVE_LINE, levels=("section", "slave"), step=STEP):
    """Slave delay in ps for every code."""
    body = deck_body(codes, period, instance, step)
    expect = [f"d{i}" for i in range(len(codes))] + [f"t{i}" for i in range(len(codes))]
    values = spicerun.run(name, f"* line bench {name}", body, levels=levels, expect=expect)
    table = {}
    for index, code in enumerate(codes):
        start = measured_edge(index, period)
        delay = values[f"d{index}"]
        launch = values[f"t{index}"] - start
        # a delay near a period would be read against the wrong edge
        if not 0 < delay < period - launch - 10e-12:
            raise spicerun.SpiceError(f"{name}: code {code} delay {delay * 1e12:.1f} ps is outside one period")
        table[code] = delay * 1e12
    return table


# MASTER AGAINST SLAVE

def slave_against_master(slave_delay, master_delay):
    """Slave delay minus a quarter of the master delay, in ps."""
    return slave_delay - master_delay / 4


CASCADE_PERIOD = 1 / 2.4e9
CASCADE_WARM_UP = 4       # periods before the first measured edge
SETTLED_PS = 0.5          # largest change between the two measured edges
CASCADE = ("xmaster ckm mout mtap c0 c1 c2 c3 c4 c5 c6 ld vdd 0 master\n"
           "xline cks out tap c0 c1 c2 c3 c4 c5 c6 ld vdd 0 slave\n"
           "xref ckr rtap vdd 0 section_input")
# Stand-in for the receiver's output stage: one gate node and a 12/12-fin RVT driver for each
# of the master, the slave and the reference copy, as in the receiver cell
RECEIVER = "\n".join(["Ngaten gate drive 0 0 nmos_rvt nfin=12\nNgatep gate drive vdd vdd pmos_rvt nfin=12",
                      "cgate gate 0 {cwire}"]
                     + [f"N{name}n {name} gate 0 0 nmos_rvt nfin=12\nN{name}p {name} gate vdd vdd pmos_rvt nfin=12\n"
                        f"c{name} {name} 0 {{cwire}}" for name in ("ckm", "cks", "ckr")])


def cascade_body(code, period=CASCADE_PERIOD, step=STEP):
    """Master, slave and a reference copy at one code, each on its own receiver output.

    ld is high from the start and the bus holds the code, so every section loads it after
    its own first output edge. Sections power up on any code, and a long one in each of the
    four master sections delays the last load by up to about three periods at ss."""
    lines = [supply(),
             f"vsrc src 0 pulse(0 {{vdd}} {period / 2 * 1e12:.3f}p 20p 20p {(period / 2 - EDGE) * 1e12:.3f}p {period * 1e12:.3f}p)",
             "rsrc src drive 50",
             RECEIVER,
             CASCADE]
    lines += [TAP_LOAD.format(name=name) for name in ("mtap", "tap", "rtap")]
    ramp = f"0 0 {RAMP_START * 1e12:.0f}p 0 {RAMP_END * 1e12:.0f}p"
    for bit in range(7):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines += [f"vb{bit} b{bit} 0 pwl({ramp} {level})", f"rb{bit} b{bit} c{bit} 1k"]
    lines += [f"vbld bld 0 pwl({ramp} {{vdd}})", "rbld bld ld 1k"]

    # The master output edge of a period comes about one period after its input edge, so
    # its search starts half a period after the input edge.
    for index in range(2):
        edge = (CASCADE_WARM_UP + index + 0.5) * period
        start = (edge - period / 4) * 1e12
        lines += [f".meas tran s{index} trig v(cks) val='vdd/2' rise=1 td={start:.3f}p "
                  f"targ v(out) val='vdd/2' rise=1 td={start:.3f}p",
                  f".meas tran m{index} trig v(ckm) val='vdd/2' rise=1 td={start:.3f}p "
                  f"targ v(mout) val='vdd/2' rise=1 td={(edge + period / 2) * 1e12:.3f}p"]
    lines += [tran(step, (CASCADE_WARM_UP + 2.75) * period), SOLVER]
    return "\n".join(lines)


def settled_pair(name, first, second, low, high):
    """The second of two consecutive delays (ps), which must agree and lie in (low, high)."""
    if abs(second - first) > SETTLED_PS:
        raise spicerun.SpiceError(f"{name}: {first:.2f} and {second:.2f} ps, not settled")
    if not low < second < high:
        raise spicerun.SpiceError(f"{name}: {second:.2f} ps is outside {low:.0f} to {high:.0f} ps")
    return second


def cascade(name, code, period=CASCADE_PERIOD, step=STEP):
    """Master and slave delays in ps at one code, from one deck with the whole line."""
    values = spicerun.run(name, f"* line bench {name}", cascade_body(code, period, step),
                          levels=("section", "master", "slave"), expect=["s0", "s1", "m0", "m1"])
    period_ps = period * 1e12
    master = settled_pair(f"{name} master", values["m0"] * 1e12, values["m1"] * 1e12, period_ps / 2, 1.5 * period_ps)
    slave = settled_pair(f"{name} slave", values["s0"] * 1e12, values["s1"] * 1e12, 0, 0.75 * period_ps)
    return master, slave


def run_parallel(jobs, workers=2):
    jobs = [(name, codes, PERIOD, SLAVE_LINE, ("section", "slave")) for name, codes in jobs]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: measure(*job), jobs))
    table = {}
    for part in results:
        table.update(part)
    return table


# FIGURES

def coarse_codes():
    """Fine 0 of every coarse step, and the top code."""
    return [8 * coarse for coarse in range(16)] + [TOP_CODE]


def coarse_figures(table):
    """Range, insertion, pair delay and longest delay, read from the coarse codes alone."""
    missing = [code for code in coarse_codes() if code not in table]
    if missing:
        raise ValueError(f"coarse table lacks codes {missing}")
    coarse = {code: table[code] for code in coarse_codes()}
    below, above = spare_steps(coarse)
    return {"spare_steps_3g2": below,
            "spare_steps_2g4": above,
            "insertion_ps": coarse[0],
            "pair_delay_ps": (coarse[120] - coarse[0]) / 15,
            "longest_ps": coarse[TOP_CODE]}


def fine_option(environ):
    """LINE_FINE=1 adds the fine sweeps; unset or 0 leaves them out."""
    value = environ.get("LINE_FINE", "0")
    if value not in ("0", "1"):
        raise ValueError(f"LINE_FINE is {value!r}, not 0 or 1")
    return value == "1"


def write_table(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "section_delay_ps"])
        for code in sorted(table):
            writer.writerow([code, f"{table[code]:.3f}"])


def main():
    folder = Path(spicerun.environment()["SIGNOFF_DIR"])
    fine = fine_option(os.environ)

    # COARSE TABLE
    codes = coarse_codes()
    table = run_parallel([("line_coarse_a", codes[:8]), ("line_coarse_b", codes[8:])], WORKERS)
    figures = coarse_figures(table)

    # FINE SWEEPS AT THE TWO LOCK POINTS
    # The range rows keep the coarse reading in this mode too, and the crossings read between
    # fine codes are printed apart for comparison.
    if fine:
        sweeps = sorted({sweep_coarse(table, QUARTER_3G2_PS), sweep_coarse(table, QUARTER_2G4_PS)})
        jobs = [(f"line_fine_{c}", [8 * c + f for f in range(1, 8)]) for c in sweeps]
        table.update(run_parallel(jobs, WORKERS))
        largest, dnl = fine_figures(table, sweeps)
        below, above = spare_steps(table)
        figures.update({"fine_step_max_ps": largest,
                        "fine_dnl_lsb": dnl,
                        "fine_spare_steps_3g2": below,
                        "fine_spare_steps_2g4": above})

    write_table(table, folder / "line_delay.csv")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    for code in sorted(table):
        print(f"# code {code:3d}  {table[code]:8.3f} ps")


if __name__ == "__main__":
    # In the sign-off run these runs have slack, so they leave the cores to the loop bench's
    # line table, calibration and settling run, which set the length of the check.
    spicerun.NICENESS = 10
    try:
        main()
    except (spicerun.SpiceError, ValueError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
