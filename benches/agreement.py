#!/usr/bin/env python3
import csv
import dataclasses
import json
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import measure  # noqa: E402
from model.loop import lock_vd, pump_rates, stage_drive  # noqa: E402
from model.params import PRESET_DUTIES, Corner, ParamError, from_dict  # noqa: E402

WRAPPER = ROOT / "benches" / "ctrl_track_start.sv"
SETTLED_CYCLES = 32        # the run's settled duty is the median of its last cycles
DUTY_BAND = 0.1            # the duty step ends inside this share of its excursion
# Duty start rules, each giving the model the run's duty at the step's first cycle. lock_distance:
# vd as far from the model's lock point as the run's vc - vr is from its settled value then, and
# the amplifier output set for that duty. settled: the amplifier settled on vd, and vd where the
# model's own loop gives that duty. held_vd: vd from the run's start values, and the amplifier
# output set for that duty. The first is judged, the others are printed beside it.
DUTY_RULES = ("lock_distance", "settled", "held_vd")


class AgreementError(ValueError):
    pass


# TRACES

def _series(times, values, name):
    try:
        times = np.asarray(times, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise AgreementError(f"{name}: not numeric ({error})") from None
    if times.ndim != 1 or times.shape != values.shape:
        raise AgreementError(f"{name}: times and values differ in shape")
    if times.size < 2:
        raise AgreementError(f"{name}: fewer than two samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise AgreementError(f"{name}: non-finite sample")
    if np.any(np.diff(times) <= 0):
        raise AgreementError(f"{name}: times do not increase")
    return times, values


def held(times, values, at):
    """Each sample held until the next, read at the times in at."""
    index = np.searchsorted(times, at, side="right") - 1
    if np.any(index < 0):
        raise AgreementError(f"no sample at or before {np.min(at):g}")
    return values[index]


def error_pct(model, run, start, stop):
    """100 x integral |model - run| dt / integral |run| dt over start..stop, each trace held
    between its samples; model and run are (times, values) pairs, sampled at any times."""
    model = _series(*model, "model trace")
    run = _series(*run, "run trace")
    if not stop > start:
        raise AgreementError(f"empty interval {start:g} to {stop:g}")
    inside = [times[(times > start) & (times < stop)] for times, _ in (model, run)]
    grid = np.unique(np.concatenate([[start], *inside, [stop]]))
    left, width = grid[:-1], np.diff(grid)
    difference = np.sum(np.abs(held(*model, left) - held(*run, left)) * width)
    reference = np.sum(np.abs(held(*run, left)) * width)
    if reference <= 0:
        raise AgreementError("the run's error is zero over the interval")
    return float(100.0 * difference / reference)


def code_moves(times, codes, after):
    """(time, step) of every code change after a time."""
    times, codes = _series(times, codes, "code trace")
    changed = np.nonzero(np.diff(codes))[0] + 1
    return [(float(times[i]), int(codes[i] - codes[i - 1])) for i in changed if times[i] > after]


def first_reversal(times, codes, after):
    """Time of the first code move against the direction of the first move after a time."""
    moves = code_moves(times, codes, after)
    if not moves:
        raise AgreementError("the code never moves")
    way = np.sign(moves[0][1])
    reversal = next((when for when, step in moves if np.sign(step) != way), None)
    if reversal is None:
        raise AgreementError(f"the code travels {len(moves)} moves without a reversal")
    return reversal


def dither(times, codes, after, end):
    """Codes held and mean time between moves from the first reversal after a time to the end."""
    reversal = first_reversal(times, codes, after)
    times, codes = _series(times, codes, "code trace")
    kept = (times >= reversal) & (times <= end)
    moves = [when for when, _ in code_moves(times, codes, after) if reversal <= when <= end]
    if len(moves) < 2:
        raise AgreementError("fewer than two moves after the first reversal")
    return {"low": int(codes[kept].min()), "high": int(codes[kept].max()),
            "update_ns": float(np.mean(np.diff(moves)) * 1e9), "reversal_s": reversal}


def duty_step(cycles, duty, first):
    """Cycle indices where the run's duty step begins and ends.

    The step ends at the cycle from which the duty stays within DUTY_BAND of its excursion from
    the settled value, and begins at the largest duty before that on the side it settles from:
    the cycles before carry the supply ramp's kick to the control stage, which the model does not
    have, and the error after is the run's static offset, which the integral would weight by the
    length of the run."""
    cycles, duty = _series(cycles, duty, "duty trace")
    if duty.size < first + SETTLED_CYCLES + 2:
        raise AgreementError(f"duty trace of {duty.size} cycles is too short")
    # Medians, because every code load moves one or two cycles by up to 0.3%.
    settled = float(np.median(duty[-SETTLED_CYCLES:]))
    offset = duty - settled
    excursion = float(np.max(np.abs(offset[first:])))
    if excursion == 0:
        raise AgreementError("no duty step in the run")
    outside = np.nonzero(np.abs(offset) > DUTY_BAND * excursion)[0]
    outside = outside[outside >= first]
    if outside.size == 0 or outside[-1] >= duty.size - SETTLED_CYCLES:
        raise AgreementError("the run's duty does not settle before its last cycles")
    quarter = SETTLED_CYCLES // 4
    drift = np.median(duty[-quarter:]) - np.median(duty[-SETTLED_CYCLES:-SETTLED_CYCLES + quarter])
    if abs(drift) > 0.2 * DUTY_BAND * excursion:
        raise AgreementError(f"the run's duty still drifts by {drift:+.3f}% over its last cycles")
    end = int(outside[-1]) + 1
    side = np.sign(offset[end - 1])
    begin = first + int(np.argmax(side * offset[first:end]))
    return begin, end, settled


# START STATE AND RUN TRACES

def settle_start(time_axis, values, supply, code, duty_volts, period, release, start_cycles,
                 input_duty=0.5, preset=2):
    """What the settling run starts from, read from its waves and the loop bench's settings.

    duty_volts holds the run's .ic values (vc, vr); release is the controller's reset release
    at mid-supply; start_cycles the cycles of the run's measured start duty."""
    logic = measure.crossings(time_axis, values["v(ck_logic)"], supply / 2, "rise")
    logic = logic[logic > 2 * period]
    if logic.size == 0:
        raise AgreementError("no logic-clock edge in the run")
    if "vc" not in duty_volts or "vr" not in duty_volts:
        raise AgreementError("no vc and vr in the duty loop's start values")
    return {"code": int(code), "frequency_hz": 1.0 / period, "input_duty": float(input_duty),
            "preset": int(preset), "release_s": float(release), "logic_edge_s": float(logic[0]),
            "vd_v": float(duty_volts["vc"] - duty_volts["vr"]), "start_cycle": int(start_cycles.start),
            "stop_s": float(time_axis[-1])}


def settle_traces(traces, time_axis, values, codes):
    """The settling run's traces for compare: settle_figures' traces, the code bus and vc - vr per
    time point."""
    launch, error, cycles, duty = traces[:4]
    return {"launch": launch, "error": error, "cycles": cycles, "duty": duty,
            "code_times": time_axis, "codes": codes,
            "vd_times": time_axis, "vd": values["v(xpwcl.vc)"] - values["v(xpwcl.vr)"]}


def mean_over(times, values, start, stop):
    """Time average of a sampled wave between two times."""
    inside = (times > start) & (times < stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, times, values), grid) / (stop - start))


def _trace(traces, names):
    missing = [name for name in names if name not in traces or traces[name] is None]
    if missing:
        raise AgreementError(f"no {', '.join(missing)} in the run's traces")
    return [traces[name] for name in names]


def edge_phase(launch, period):
    """Time of the input edge nearest zero on the settled phase of the slave's launch edges."""
    late = launch[launch > 4 * period]
    if late.size < 4:
        raise AgreementError("fewer than four launch edges in the run")
    turns = (late - late[0]) / period
    if np.max(np.abs(turns - np.round(turns))) > 0.05:
        raise AgreementError("the launch edges are not one period apart")
    return float(late[0] - period * np.round(late[0] / period) + np.median((turns - np.round(turns)) * period))


# MODEL RUN

def record_dict(record):
    if isinstance(record, Corner):
        record = dataclasses.asdict(record)
    try:
        corner = from_dict(record)
    except ParamError as error:
        raise AgreementError(f"model record: {error}") from None
    data = dataclasses.asdict(corner)
    data["section_delay_ps"] = {str(code): delay for code, delay in corner.section_delay_ps.items()}
    return corner, data


def duty_state(corner, rule, duty, input_duty, period, run_vd, lock_distance=None):
    """vd at a period's start and amplifier output that give a first duty, by one of DUTY_RULES.

    The rules set vd's mean over the period, which is what the amplifier sees, so vd at the
    period's start lies half the pump ripple below it."""
    shift = duty - input_duty - corner.centre_skew
    if not corner.range_low < shift < corner.range_high:
        raise AgreementError(f"a duty of {100 * duty:.2f}% lies outside the model's control range")
    drive = stage_drive(corner, shift)
    if rule == "lock_distance":
        if lock_distance is None:
            raise AgreementError("no vc - vr trace of the run for the lock_distance rule")
        mean = lock_vd(corner, input_duty, 2) + lock_distance
    elif rule == "settled":
        mean = -drive / corner.amp_gain
    elif rule == "held_vd":
        mean = run_vd
    else:
        raise AgreementError(f"unknown duty start rule {rule!r}")
    rising = pump_rates(corner, 2, 0.0)[0]
    return mean - rising * duty * period / 2, drive


def run_model(folder, setup):
    from cocotb_tools.runner import get_runner

    sim = folder / "agreement_sim"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [WRAPPER]
    runner = get_runner("icarus")
    python_path = os.pathsep.join([str(ROOT), str(ROOT / "benches"), os.environ.get("PYTHONPATH", "")])
    setup_path = folder / "agreement_setup.json"
    setup_path.write_text(json.dumps(setup, indent=1))
    Path(setup["periods"]).unlink(missing_ok=True)
    try:
        runner.build(sources=sources, hdl_toplevel="ctrl_track_start", build_args=["-g2012"],
                     parameters={"INIT_CODE": setup["code"]}, timescale=("1ps", "1ps"), build_dir=sim,
                     always=True, log_file=sim / "build.log")
        results = runner.test(test_module="agreement_case", hdl_toplevel="ctrl_track_start",
                              testcase="run_agreement", build_dir=sim, test_dir=sim,
                              results_xml=str(sim / "agreement.xml"), log_file=sim / "agreement.log",
                              extra_env={"AGREEMENT_SETUP": str(setup_path), "PYTHONPATH": python_path,
                                         "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"})
    except (Exception, SystemExit) as error:  # the runner exits on a failed compile or test
        raise AgreementError(f"model run failed: {error}") from None
    from cocotb_tools.check_results import get_results

    tests, failed = get_results(results)
    if tests != 1 or failed:
        raise AgreementError(f"model run failed, see {sim / 'agreement.log'}")
    return read_periods(setup["periods"])


def read_periods(path):
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: no model trace")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise AgreementError(f"{path}: empty model trace")
    try:
        table = {name: np.array([float(row[name]) for row in rows])
                 for name in ("index", "code_m", "phase_error_ps", "duty", "vd_v")}
    except (KeyError, TypeError, ValueError) as error:
        raise AgreementError(f"{path}: garbled model trace ({error})") from None
    return table


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# COMPARISON

def compare(folder, record, start, traces, rules=DUTY_RULES):
    """Runs the model with the controller's RTL from the settling run's start state and compares.

    Returns phase_model_error_pct, duty_model_error_pct (the first of rules) and the dither
    figures, and writes model_trace.csv beside the run's own trace."""
    began = cpu_seconds()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner, data = record_dict(record)
    try:
        period = 1.0 / float(start["frequency_hz"])
        code, release, stop = int(start["code"]), float(start["release_s"]), float(start["stop_s"])
        first, input_duty, run_vd = int(start["start_cycle"]), float(start["input_duty"]), float(start["vd_v"])
        logic_edge = float(start["logic_edge_s"])
    except (KeyError, TypeError, ValueError) as error:
        raise AgreementError(f"start state: {error!r}") from None
    if int(start.get("preset", 2)) != 2:
        raise AgreementError("the settling run holds the 50% preset")
    target = 100.0 * PRESET_DUTIES[2]
    launch, error = _series(*_trace(traces, ("launch", "error")), "slave error trace")
    cycles, duty = _series(*_trace(traces, ("cycles", "duty")), "duty trace")
    code_times, codes = _series(*_trace(traces, ("code_times", "codes")), "code trace")

    # ALIGNMENT
    # Model edge n stands for the run's slave launch edge n, and its clock edges and reset
    # release fall in the same input cycles. A strobe cycle belongs to the launch edge before it.
    phase = edge_phase(launch, period)
    logic_index = math.floor((logic_edge - phase) / period + 1e-6)
    first_index = math.ceil((0.3 * period - phase) / period)  # past the supply ramp
    pairs = np.searchsorted(np.asarray(launch), cycles, side="right") - 1
    valid = pairs >= 0
    strobe_offset = float(np.median(cycles[valid] - np.asarray(launch)[pairs[valid]]))

    def edge_time(index):
        return phase + index * period

    # DUTY STEP
    begin, end, settled = duty_step(cycles, duty, first)
    step_index = int(round((cycles[begin] - strobe_offset - phase) / period))
    if step_index <= first_index:
        raise AgreementError("the duty step starts before the model's first edge")

    # The run's vc - vr, averaged over a period for its ripple, at the step's start and settled.
    distance = None
    if traces.get("vd") is not None:
        vd_times, vd = _series(*_trace(traces, ("vd_times", "vd")), "vc - vr trace")
        distance = (mean_over(vd_times, vd, cycles[begin], cycles[begin] + period)
                    - mean_over(vd_times, vd, cycles[-SETTLED_CYCLES], cycles[-1]))

    reversal = first_reversal(code_times, codes, release)
    run_dither = dither(code_times, codes, release, stop)

    figures = {}
    models = {}
    for rule in rules:
        duty_vd, duty_drive = duty_state(corner, rule, duty[begin] / 100.0, input_duty, period, run_vd, distance)
        setup = {"record": data, "code": code, "frequency_hz": 1.0 / period, "input_duty": input_duty,
                 "vd_v": run_vd, "drive_v": None, "first_edge_ps": edge_time(first_index) * 1e12,
                 "divider": (first_index - logic_index) % 4, "release_ps": release * 1e12,
                 "duty_set_ps": (edge_time(step_index) - period / 2) * 1e12, "duty_vd_v": duty_vd,
                 "duty_drive_v": duty_drive, "stop_ps": stop * 1e12,
                 "periods": str(folder / f"agreement_periods_{rule}.csv")}
        model = run_model(folder, setup)
        index = model["index"] + first_index
        if index[0] != first_index or np.any(np.diff(index) != 1):
            raise AgreementError("the model trace skips input periods")
        model["times"] = edge_time(index)
        model["duty_times"] = model["times"] + strobe_offset
        models[rule] = model

        after = model["duty_times"] >= cycles[begin] - period / 2
        model_duty = (model["duty_times"][after], 100.0 * model["duty"][after] - target)
        figures[f"duty_model_error_pct_{rule}"] = error_pct(model_duty, (cycles, duty - target),
                                                            max(cycles[begin], model_duty[0][0]), cycles[end])

    # PHASE AND DITHER
    # Each dither is taken after its own first reversal, so a model one update out of phase
    # still shows its codes and update period.
    model = models[rules[0]]
    phase_start = max(model["times"][0], launch[launch >= model["times"][0] - period / 2][0])
    phase_pct = error_pct((model["times"], model["phase_error_ps"] * 1e-12), (launch, error), phase_start, reversal)
    model_dither = dither(model["times"], model["code_m"], release, stop)
    result = {
        "phase_model_error_pct": phase_pct,
        "duty_model_error_pct": figures.pop(f"duty_model_error_pct_{rules[0]}"),
        "dither_run_code_low": run_dither["low"],
        "dither_run_code_high": run_dither["high"],
        "dither_model_code_low": model_dither["low"],
        "dither_model_code_high": model_dither["high"],
        "dither_run_update_ns": run_dither["update_ns"],
        "dither_model_update_ns": model_dither["update_ns"],
        "reversal_run_ns": reversal * 1e9,
        "reversal_model_ns": model_dither["reversal_s"] * 1e9,
        "duty_step_start_ns": cycles[begin] * 1e9,
        "duty_step_end_ns": cycles[end] * 1e9,
        "duty_run_settled_pct": settled,
        **figures,
    }
    result = {name: float(value) for name, value in result.items()}
    write_model_trace(folder / "model_trace.csv", model)
    result["agreement_cpu_s"] = cpu_seconds() - began
    summary = dict(result, corner=corner.name, duty_rule=rules[0], phase_start_ns=phase_start * 1e9)
    (folder / "agreement.json").write_text(json.dumps(summary, indent=1))
    return result


def write_model_trace(path, model):
    """The model's trace in the layout of the run's lock_trace.csv, with its code moves."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kind", "time_ns", "value"])
        for when, value in zip(model["times"], model["phase_error_ps"]):
            writer.writerow(["slave_error_ps", f"{when * 1e9:.6f}", f"{value:.4f}"])
        for when, value in zip(model["duty_times"], model["duty"]):
            writer.writerow(["duty_pct", f"{when * 1e9:.6f}", f"{100 * value:.4f}"])
        codes = model["code_m"]
        for position, (when, code) in enumerate(zip(model["times"], codes)):
            if position == 0 or code != codes[position - 1]:
                writer.writerow(["code_m", f"{when * 1e9:.6f}", f"{int(code)}"])


# SAVED RUNS

def saved_run(run_folder, corner):
    """Waves, figures and start code of a saved settling run, read as the loop bench reads its own."""
    import loop

    run_folder = Path(run_folder)
    names = [f"v({wave})" for wave in loop.WAVES + loop.INNER]
    time_axis, values = measure.read_wrdata(run_folder / "loop_settle.dat", names)
    supply = float(loop.spicerun.supply_volts((run_folder / "header.spice").read_text()))
    figures, traces = loop.settle_figures(time_axis, values, supply)
    table = {}
    for code, line in enumerate((run_folder / "line_fit.hex").read_text().split()):
        table[code] = int(line, 16) * 1e-15
    init = loop.start_code(table)
    logged = [line.split("=")[1] for line in (run_folder / "command.log").read_text().splitlines()
              if line.startswith("start_code =")]
    if not logged or int(logged[0]) != init:
        raise AgreementError(f"start code {init} from line_fit.hex against {logged} in command.log")
    return time_axis, values, supply, figures, traces, init


def main(argv):
    import loop

    if len(argv) not in (3, 4):
        print("usage: agreement.py RUN_FOLDER OUT_FOLDER CORNER [RECORD.toml]", file=sys.stderr)
        return 2
    run_folder, out, corner = Path(argv[0]), Path(argv[1]), argv[2]
    record_path = Path(argv[3]) if len(argv) == 4 else ROOT / "tests" / "cases" / f"model_{corner}.toml"
    import tomllib
    record = tomllib.loads(record_path.read_text())
    out.mkdir(parents=True, exist_ok=True)
    time_axis, values, supply, figures, traces, init = saved_run(run_folder, corner)
    loop.write_trace(out, traces, time_axis, values, supply)
    start = settle_start(time_axis, values, supply, init, loop.DUTY_START[corner], loop.PERIOD,
                         loop.RESET_RELEASE + 10e-12, loop.START_CYCLES)
    began = time.monotonic()
    result = compare(out, record, start, settle_traces(traces, time_axis, values, loop.code_trace(values, supply)))
    print(f"# {corner}: start code {init}, start duty error {figures['start_duty_error_pct']:.3f}%, "
          f"model wall time {time.monotonic() - began:.1f} s")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
