"""Closed loop at 3.2 GHz: a settling run with the line fitted to the line bench, then ten reference cycles on transistors."""
import csv
import os
import resource
import subprocess
import sys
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
HELD_CYCLES = 32
LOCK_SETTLE = 4 * PERIOD   # held window starts at least this long after lock rises
RESET_RELEASE = 2e-9
SETTLE_STOP = 280e-9
# A 2 ps step halves the settling run's CPU time; the fitted line's bridges then place
# each edge up to one step late, about 0.5 ps on average against 0.2 ps at 1 ps.
SETTLE_STEP = 2e-12
TEN_CYCLES = 10 * PERIOD
# Fitted line: input bridge, co-simulation delay, half the output ramp and, at the 2 ps
# step, the input bridge's late detection; measured as slave delay against the table.
BRIDGE_LATENCY = 3.2e-12
LEVELS_SETTLE = ("pwcl",) + cosim.LEVELS
LEVELS_TRANSISTOR = LEVELS_SETTLE + ("section", "master", "slave")
SECTIONS = ("xmaster.xsection0", "xmaster.xsection1", "xmaster.xsection2", "xmaster.xsection3", "xslave.xsection")
DUTY_NODES = ("vc", "vr", "vctl", "xctrl.vq")

# Duty loop start about 5% wide of its lock point at 3.2 GHz, tt: measured 55.5% over the
# third to sixth cycles, after the first two cycles of start-up
DUTY_WIDE = {"vc": 0.3490, "vr": 0.3510, "vctl": 0.460, "xctrl.vq": 0.197}
START_CYCLES = slice(2, 6)

WAVES = ("ck_s", "sout", "strobe", "lock", "dec", "ck_logic", "ld") + cosim.CODE_M
INNER = tuple(f"xpwcl.{node}" for node in DUTY_NODES)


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

def transistor_line(code):
    """Master and slave sections, with their code latches started at code and no load pending."""
    initial = []
    for section in SECTIONS:
        for bit in range(7):
            high = (code >> bit) & 1
            initial.append(f"v({section}.k{bit})={'{vdd}' if high else 0}")
            initial.append(f"v({section}.kb{bit})={0 if high else '{vdd}'}")
        initial.append(f"v({section}.xcapture.lds)=0")
    return "\n".join([
        "* LINE",
        f"xmaster ck_m fb {' '.join(cosim.CODE_M)} ld vdd 0 master",
        f"xslave ck_s sout {' '.join(cosim.CODE_S)} ld vdd 0 slave",
        ".ic " + " ".join(initial),
    ])


# DECKS

def front_end(stop, largest_step):
    return f"""vdd vdd 0 {{vdd}}
vsrc src 0 pulse(0 {{vdd}} {PERIOD / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
rsrc src clk_in 50
vstby stby 0 0
xrx clk_in stby ck_m ck_s ck_r ck_d vdd 0 rx
xbbpd ck_r fb dec vdd 0 bbpd
xdiv ck_d ck_logic vdd 0 div4
xpwcl sout strobe stby fl_en pdn1 pdn2 pup1 pup2 win vdd 0 pwcl
cload strobe 0 20f
* The bistable nodes of the detector, divider and capture latches need a path to ground for the
* operating point; 1e10 was not enough at -40 C.
.options method=trap rshunt=1e9
.tran 1p {stop:g} 0 {largest_step:g}"""


def duty_start(volts):
    return ".ic " + " ".join(f"v(xpwcl.{node})={volts[node]:.6f}" for node in DUTY_NODES)


def waves(name):
    vectors = " ".join(f"v({wave})" for wave in WAVES + INNER)
    return f""".control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat {vectors}
.endc"""


def simulate(name, body, levels):
    folder = Path(spicerun.environment()["SIGNOFF_DIR"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spicerun.run(name, f"* closed loop, {name}", body + "\n" + waves(name), levels=levels)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    time_axis, values = measure.read_wrdata(folder / f"{name}.dat", [f"v({wave})" for wave in WAVES + INNER])
    return time_axis, values, cpu


# FIGURES

def slave_error(time_axis, values, supply):
    starts = measure.crossings(time_axis, values["v(ck_s)"], supply / 2, "rise")
    ends = measure.crossings(time_axis, values["v(sout)"], supply / 2, "rise")
    launch, delay = measure.delays(starts, ends)
    return launch, delay - QUARTER


def code_trace(values, supply):
    return measure.code_trace([values[f"v({name})"] for name in cosim.CODE_M], supply / 2)


def held_window(time_axis, values, supply):
    """Last HELD_CYCLES cycles, provided lock rose early enough before them."""
    stop = time_axis[-1] - PERIOD
    start = stop - HELD_CYCLES * PERIOD
    rises = measure.crossings(time_axis, values["v(lock)"], supply / 2, "rise")
    if len(rises) == 0 or rises[-1] + LOCK_SETTLE > start:
        return None, rises
    return (start, stop), rises


def settle_figures(time_axis, values, supply):
    launch, error = slave_error(time_axis, values, supply)
    cycles, duty = measure.duty(time_axis, values["v(strobe)"], supply / 2)
    span, rises = held_window(time_axis, values, supply)
    figures = {"lock_ns": rises[-1] * 1e9 if len(rises) else float("nan"),
               "start_duty_error_pct": float(np.mean(duty[START_CYCLES]) - 50.0)}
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


def ten_cycle_figures(time_axis, values, supply, start_code):
    """Divider count, the detector's own decision and the controller's step in the transistor run."""
    logic_rises = measure.crossings(time_axis, values["v(ck_logic)"], supply / 2, "rise")
    moved = int(code_trace(values, supply)[-1]) - start_code
    decisions = measure.window(time_axis, values["v(dec)"], 3 * PERIOD, time_axis[-1])[1]
    launch, error = slave_error(time_axis, values, supply)
    return {
        "ten_cycle_logic_edges": len(logic_rises),
        "ten_cycle_dec_short": int(np.all(decisions > supply / 2)),
        "ten_cycle_step": moved,
        "slave_error_ps": measure.worst(launch, error, launch[0], launch[-1]) * 1e12,
    }


def main():
    env = spicerun.environment()
    folder = Path(env["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # SETTLING RUN, LINE FITTED
    table = fitted_table()
    init = start_code(table)
    image = compile_fitted_loop(folder, table, init)
    body = "\n".join([
        front_end(SETTLE_STOP, SETTLE_STEP),
        # the receiver's outputs carry a section's input load, as they do with the transistor line
        "xload_m ck_m vdd 0 line_load",
        "xload_s ck_s vdd 0 line_load",
        cosim.reset_source("rst_n", RESET_RELEASE),
        cosim.controller_lines(image=image, clk="ck_logic", extra_in=("ck_m", "ck_s"), extra_out=("fb", "sout")),
        duty_start(DUTY_WIDE),
    ])
    time_axis, values, cpu_settle = simulate("loop_settle", body, LEVELS_SETTLE)
    figures, traces = settle_figures(time_axis, values, supply)
    write_trace(folder, traces, time_axis, values, supply)
    print(f"start_code = {init}")
    print(f"start_slave_error_ps = {(table[init] - QUARTER) * 1e12:.3f}")
    print(f"settle_cpu_s = {cpu_settle:.0f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not figures["locked"]:
        # slave_error_ps then stays unmeasured, so its row fails with this reason
        print("the settling run did not lock, so the transistor run has no lock point to start from", file=sys.stderr)
        return

    # TEN REFERENCE CYCLES, TRANSISTORS
    # Start on the short side of the dither, with the synchroniser and vote preloaded with
    # the decision the detector must give there, so a step falls inside ten cycles.
    ten_start = int(figures["held_code_min"])
    last = {node: float(values[f"v(xpwcl.{node})"][-1]) for node in DUTY_NODES}
    image = cosim.compile_controller(folder, ten_start, image="ctrl_ten.vvp", preload=True)
    body = "\n".join([
        front_end(TEN_CYCLES + PERIOD / 2, 1e-12),
        transistor_line(ten_start),
        # a preloaded controller resets on the falling edge of rst_n, which must come after time zero
        "vctl_rst_n rst_n 0 pwl(0 {vdd} 20p {vdd} 30p 0 60p 0 70p {vdd})",
        cosim.controller_lines(image=image.name, clk="ck_logic"),
        duty_start(last),
    ])
    time_axis, values, cpu_ten = simulate("loop_ten", body, LEVELS_TRANSISTOR)
    for name, value in ten_cycle_figures(time_axis, values, supply, ten_start).items():
        print(f"{name} = {value:.6g}")
    print(f"ten_cycle_cpu_s = {cpu_ten:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, measure.MeasureError, cosim.CosimError, LoopError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
