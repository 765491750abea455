"""Line bench: section delay per code, range, fine step and insertion at one corner."""
import csv
import math
import os
import re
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
            start = index * SLOT * period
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


def deck_body(codes, period=PERIOD, instance=SLAVE_LINE, nodeset=""):
    """Slave from a buffered 50 ohm source, one code a slot, the slot's last rising edge measured."""
    lines = ["vdd vdd 0 {vdd}"]

    # Input: 50 ohm source with 20 ps edges, then a buffer like the receiver's output
    lines.append(f"vsrc src 0 pulse(0 {{vdd}} {period / 2 * 1e12:.3f}p 20p 20p {(period / 2 - EDGE) * 1e12:.3f}p {period * 1e12:.3f}p)")
    lines.append("rsrc src drive 50")
    lines.append("Nbuf1n mid drive 0 0 nmos_slvt nfin=2\nNbuf1p mid drive vdd vdd pmos_slvt nfin=2")
    lines.append("Nbuf2n in mid 0 0 nmos_slvt nfin=8\nNbuf2p in mid vdd vdd pmos_slvt nfin=8")
    lines.append("cmid mid 0 {cwire}\ncin in 0 {cwire}")

    # Line with its next-section copy, and what hangs on the tap buffer
    lines.append(instance)
    lines.append(TAP_LOAD.format(name="tap"))
    lines += code_bus(codes, period)

    for index in range(len(codes)):
        start = (index * SLOT + SLOT - 1) * period + period / 2
        lines.append(f".meas tran d{index} trig v(in) val='vdd/2' rise=1 td={start * 1e12:.3f}p "
                     f"targ v(out) val='vdd/2' rise=1 td={start * 1e12:.3f}p")
        lines.append(f".meas tran t{index} when v(in)='vdd/2' rise=1 td={start * 1e12:.3f}p")
    stop = (len(codes) * SLOT + 1) * period
    lines.append(nodeset)
    lines.append(f".tran 1p {stop * 1e12:.1f}p")
    lines.append(".options method=trap")
    return "\n".join(lines)


# OPERATING POINT START

def read_node_voltages(path):
    """{node: volts} from an ngspice wrnodev file; internal device nodes are left out."""
    voltages = {}
    for text in Path(path).read_text().splitlines():
        match = re.match(r"^\.ic\s+v\(([^)]+)\)\s*=\s*([-+0-9.eE]+)\s*$", text.strip())
        if match and "#" not in match.group(1):
            voltages[match.group(1).lower()] = float(match.group(2))
    if not voltages:
        raise ValueError(f"{path}: no node voltages")
    return voltages


def part_voltages(name, instance):
    """Node voltages of one part alone (instance is xpart ...), in low, bus and ld at 0."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    result = folder / f"{name}.nodes"
    lines = ["vdd vdd 0 {vdd}", "vin in 0 0", instance]
    lines += [f"rb{bit} c{bit} 0 1k" for bit in range(7)] + ["rbld ld 0 1k"]
    lines += [".options method=trap", ".control", "op", f"wrnodev {result}", ".endc"]
    spicerun.run(name, f"* line bench {name}", "\n".join(lines), levels=("section",))
    voltages = read_node_voltages(result)
    return {node[len("xpart."):]: value for node, value in voltages.items() if node.startswith("xpart.")}


def solved_parts():
    """Node voltages of a section and of a copy, each solved alone."""
    section = part_voltages("op_section", "xpart in out c0 c1 c2 c3 c4 c5 c6 ld vdd 0 section")
    copy = part_voltages("op_copy", "xpart in tap vdd 0 section_input\nctap tap 0 {cwire}")
    return section, copy


def line_nodeset(instances, parts=None):
    """.nodeset for a section and its copy under each instance name given.

    At the start the input is low and every section sits in the same state, so a section
    and a copy solved alone give a starting point for any number of them. Without it the
    operating point of a section with its copy failed at -40 C."""
    section, copy = parts if parts is not None else solved_parts()
    supply = float(os.environ["SIGNOFF_VDD"])
    # the deck's own nodes with the input low: buffer, line output, tap and its load
    nodes = [f"v({node})={value:.5g}" for node, value in
             (("drive", 0.0), ("mid", supply), ("in", 0.0), ("out", 0.0), ("tap", 0.0), ("tap_b", supply), ("ld", 0.0))]
    for instance in instances:
        nodes += [f"v({instance}.xsection.{node})={value:.5g}" for node, value in sorted(section.items())]
        nodes += [f"v({instance}.xnext.{node})={value:.5g}" for node, value in sorted(copy.items())]
    return "\n".join(f".nodeset {' '.join(nodes[i:i + 8])}" for i in range(0, len(nodes), 8))


def nan_start(name):
    """True when the log of run name shows NaN nodes at the first iteration, before any stepping."""
    log = Path(os.environ["SIGNOFF_DIR"]) / f"{name}.log"
    if not log.exists():
        return False
    text = log.read_text()
    return ("Transient solution failed" in text and "stepping" not in text
            and re.search(r"^\S+\s+-?nan\s", text, re.MULTILINE) is not None)


def run_deck(name, title, body, levels, expect):
    """spicerun.run, once more when the first solution came out as NaN.

    Decks with several sections sometimes return NaN on every node at the first iteration of
    the operating point, and the same deck run again goes on to converge."""
    try:
        return spicerun.run(name, title, body, levels=levels, expect=expect)
    except spicerun.SpiceError:
        if not nan_start(name):
            raise
    print(f"# {name}: the first operating point iteration gave NaN, run again", flush=True)
    return spicerun.run(f"{name}_again", title, body, levels=levels, expect=expect)


def measure(name, codes, period=PERIOD, instance=SLAVE_LINE, levels=("section", "slave"), nodeset=None):
    """Slave delay in ps for every code, from nodeset (made here when None)."""
    if nodeset is None:
        nodeset = line_nodeset(["xline"])
    body = deck_body(codes, period, instance, nodeset)
    expect = [f"d{i}" for i in range(len(codes))] + [f"t{i}" for i in range(len(codes))]
    values = run_deck(name, f"* line bench {name}", body, levels, expect)
    table = {}
    for index, code in enumerate(codes):
        start = (index * SLOT + SLOT - 1) * period + period / 2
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


def run_parallel(jobs):
    nodeset = line_nodeset(["xline"])
    jobs = [(name, codes, PERIOD, SLAVE_LINE, ("section", "slave"), nodeset) for name, codes in jobs]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: measure(*job), jobs))
    table = {}
    for part in results:
        table.update(part)
    return table


def main():
    # COARSE TABLE
    coarse = [8 * c for c in range(16)] + [TOP_CODE]
    table = run_parallel([("line_coarse_a", coarse[:8]), ("line_coarse_b", coarse[8:])])

    # FINE SWEEPS AT THE TWO LOCK POINTS
    sweeps = sorted({sweep_coarse(table, QUARTER_3G2_PS), sweep_coarse(table, QUARTER_2G4_PS)})
    jobs = [(f"line_fine_{c}", [8 * c + f for f in range(1, 8)]) for c in sweeps]
    table.update(run_parallel(jobs))

    folder = Path(os.environ["SIGNOFF_DIR"])
    with open(folder / "line_delay.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "section_delay_ps"])
        for code in sorted(table):
            writer.writerow([code, f"{table[code]:.3f}"])

    below, above = spare_steps(table)
    largest, dnl = fine_figures(table, sweeps)
    pair = (table[120] - table[0]) / 15
    print(f"spare_steps_3g2 = {below:.3f}")
    print(f"spare_steps_2g4 = {above:.3f}")
    print(f"fine_step_max_ps = {largest:.3f}")
    print(f"fine_dnl_lsb = {dnl:.3f}")
    print(f"insertion_ps = {table[0]:.3f}")
    print(f"pair_delay_ps = {pair:.3f}")
    print(f"longest_ps = {table[TOP_CODE]:.3f}")
    for code in sorted(table):
        print(f"# code {code:3d}  {table[code]:8.3f} ps")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, ValueError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
