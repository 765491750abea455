import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
import cosim
import measure
import spicerun

VDD = 0.7
PERIOD = 312.5e-12
BASE = 40e-12
STEP = 1.25e-12
SIGNALS = ["clk_in", "fb", "sout", "lock", "ld"] + list(cosim.CODE_M)


def deck(image, init, run, wrdata):
    master_bits = " ".join(cosim.CODE_M)
    slave_bits = " ".join(cosim.CODE_S)
    section = f"section_bhv params: base={BASE:g} step={STEP:g}"
    vectors = " ".join(f"v({name})" for name in SIGNALS)
    return f"""* bring-up loop, behavioural stand-ins
.param vdd={VDD}
.include "{HERE / 'standins.spice'}"
vdd vdd 0 {{vdd}}
vin clk_in 0 pulse(0 {{vdd}} 0.1n 20p 20p {PERIOD / 2 - 20e-12:g} {PERIOD:g})
{cosim.reset_source("rst_n", 2e-9)}
vwin win 0 {{vdd}}
vstby stby 0 0

* MASTER, SLAVE, DETECTOR, DIVIDER
xm0 clk_in m1 {master_bits} ld {section}
xm1 m1 m2 {master_bits} ld {section}
xm2 m2 m3 {master_bits} ld {section}
xm3 m3 fb {master_bits} ld {section}
xs clk_in sout {slave_bits} ld {section}
xbbpd clk_in fb dec detector_bhv
xdiv clk_in ck_logic div4_bhv
.ic v(xm0.hold)={init} v(xm1.hold)={init} v(xm2.hold)={init} v(xm3.hold)={init} v(xs.hold)={init}

{cosim.controller_lines(image=image, clk="ck_logic", buffers=False)}

.control
set wr_singlescale
set wr_vecnames
tran 1p {run:g} 0 1p
wrdata {wrdata} {vectors}
.endc
.end
"""


def analyse(path, run):
    time, traces = measure.read_wrdata(path, SIGNALS)
    level = VDD / 2
    code = measure.code_trace([traces[name] for name in cosim.CODE_M], level)
    rises = measure.crossings(time, traces["clk_in"], level, "rise")
    starts, slave = measure.delays(rises, measure.crossings(time, traces["sout"], level, "rise"))
    error = slave - PERIOD / 4
    lock_rise = measure.crossings(time, traces["lock"], level, "rise")
    if lock_rise.size == 0:
        raise measure.MeasureError("lock never asserted")
    held_start = lock_rise[0] + 4 * PERIOD
    duty_starts, duty = measure.duty(time, traces["sout"], level)
    # Codes are read at input clock edges, clear of the bits' own transitions.
    sampled = code[np.searchsorted(time, rises)]
    held = rises >= held_start
    return {
        "lock_ns": lock_rise[0] * 1e9,
        "initial_error_ps": error[0] * 1e12,
        "settle_ns": measure.settling_time(starts, error, STEP * 0.5 + 2.5e-12) * 1e9,
        "held_codes": len(set(sampled[held].tolist())),
        "held_low": int(sampled[held].min()),
        "held_high": int(sampled[held].max()),
        "held_worst_error_ps": measure.worst(starts, error, held_start, run) * 1e12,
        "locked": measure.locked(held_start, time[-1], (time, traces["lock"]), (starts, error),
                                 (duty_starts, duty), level),
        "moves": int(np.count_nonzero(np.diff(sampled))),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--init", type=int, default=22)
    parser.add_argument("--run", type=float, default=400e-9)
    parser.add_argument("--folder", default=str(HERE.parent.parent / "build" / "bringup"))
    args = parser.parse_args()

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = cosim.compile_controller(folder, args.init)
    (folder / "loop.sp").write_text(deck(image.name, args.init, args.run, "loop.txt"))
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "loop.log").write_text(log)
    if result.returncode != 0:
        sys.exit(f"ngspice exit {result.returncode}, see {folder / 'loop.log'}")
    spicerun.check_log(log)
    for name, value in analyse(folder / "loop.txt", args.run).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
