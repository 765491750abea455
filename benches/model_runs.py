#!/usr/bin/env python3
import csv
import dataclasses
import json
import math
import os
import queue
import resource
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model.params import ParamError, from_dict  # noqa: E402
from model.settle import settled_index, worst  # noqa: E402

PHASE_LIMIT_PS = 6.0
DUTY_LIMIT_PCT = 1.5
HOLD_NS = 100.0
STANDBY_NS = 100.0
COLD_LONGEST_NS = 1500.0
RELOCK_LONGEST_NS = 1000.0
CHECK_NS = 10.0
SIMULATORS = 2
TRACE_COLUMNS = ["segment", "time_ns", "phase_error_ps", "duty_error_pct"]

# One BLAS thread a process, as in the logic bench.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")


class ModelRunError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    frequency_hz: float
    input_duty: float
    preset: int  # 0 to 4 for 45 to 55 %, written after the cold lock when not 2


# CASES
# Cold lock and both relocks at 50 % for every frequency and input duty, and at 3.2 GHz the end
# presets on their far side, written after the cold lock.
CASES = {}
for _frequency in (2.4e9, 2.8e9, 3.2e9):
    for _duty in (0.40, 0.60):
        CASES[f"{_frequency / 1e9:.1f}g_{round(_duty * 100)}"] = Case(_frequency, _duty, 2)
CASES["3.2g_40_p55"] = Case(3.2e9, 0.40, 4)
CASES["3.2g_60_p45"] = Case(3.2e9, 0.60, 0)

SEGMENTS = ("cold", "preset", "relock_on", "relock_off")
FIGURES = {"cold_lock_ns": "cold", "relock_ns": "relock_on", "relock_slow_ns": "relock_off"}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# SETTLING

def hold_periods(period_ns, hold_ns=HOLD_NS):
    return math.ceil(hold_ns / period_ns - 1e-9)


def settle_time(times_ns, phase_ps, duty_pct, period_ns, hold_ns=HOLD_NS):
    """Start of the first period from which both errors stay within their limits to the end,
    or None when that stretch is shorter than the hold."""
    columns = [np.asarray(values, dtype=float) for values in (times_ns, phase_ps, duty_pct)]
    if len({column.size for column in columns}) != 1:
        raise ModelRunError("times, phase and duty errors differ in length")
    if columns[0].size == 0:
        raise ModelRunError("no periods to judge")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise ModelRunError("a time or error is not a finite number")
    if not period_ns > 0:
        raise ModelRunError(f"period {period_ns} ns is not positive")
    times, phase, duty = columns
    scaled = np.maximum(np.abs(phase) / PHASE_LIMIT_PS, np.abs(duty) / DUTY_LIMIT_PCT)
    first = settled_index(scaled, 1.0, hold_periods(period_ns, hold_ns))
    return None if first is None else float(times[first])


# TRACES

def write_case(folder, name, meta, rows):
    """Case description as JSON and its segments' periods as CSV, times from each segment's start."""
    folder = Path(folder)
    with open(folder / f"{name}.trace.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TRACE_COLUMNS)
        for segment, time_ns, phase, duty in rows:
            writer.writerow([segment, f"{time_ns:.4f}", f"{phase:.4f}", f"{duty:.5f}"])
    (folder / f"{name}.json").write_text(json.dumps(meta, indent=1))


def read_case(folder, name):
    """Meta data and per-segment trace arrays of one case; a missing or garbled file raises ModelRunError."""
    folder = Path(folder)
    try:
        meta = json.loads((folder / f"{name}.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelRunError(f"case {name}: {error}") from error
    if not isinstance(meta, dict) or meta.get("case") != name:
        raise ModelRunError(f"case {name}: description names another case")
    for key in ("period_ns", "hold_ns", "segments", "complete"):
        if key not in meta:
            raise ModelRunError(f"case {name}: description has no {key}")
    if not isinstance(meta["segments"], list) or not all(segment in SEGMENTS for segment in meta["segments"]):
        raise ModelRunError(f"case {name}: bad segment list {meta['segments']!r}")

    traces = {segment: ([], [], []) for segment in meta["segments"]}
    path = folder / f"{name}.trace.csv"
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            if next(reader, None) != TRACE_COLUMNS:
                raise ModelRunError(f"{path}: not a model trace")
            for line, row in enumerate(reader, start=2):
                if len(row) != 4 or row[0] not in traces:
                    raise ModelRunError(f"{path}:{line}: bad row {row}")
                try:
                    values = [float(value) for value in row[1:]]
                except ValueError as error:
                    raise ModelRunError(f"{path}:{line}: {error}") from error
                if not all(math.isfinite(value) for value in values):
                    raise ModelRunError(f"{path}:{line}: not a finite number")
                for column, value in zip(traces[row[0]], values):
                    column.append(value)
    except OSError as error:
        raise ModelRunError(f"case {name}: {error}") from error
    empty = [segment for segment, columns in traces.items() if not columns[0]]
    if empty:
        raise ModelRunError(f"case {name}: no periods in segment {empty[0]}")
    return meta, {segment: tuple(np.array(column) for column in columns) for segment, columns in traces.items()}


def case_times(folder, name):
    """Settling time of every segment of a case in ns; a segment that never started or settled is None."""
    meta, traces = read_case(folder, name)
    if not meta["complete"]:
        raise ModelRunError(f"case {name}: ended before its last segment ({meta.get('error', 'no reason given')})")
    if meta.get("unknown_outputs") != 0:
        raise ModelRunError(f"case {name}: controller outputs unknown in {meta.get('unknown_outputs')} periods")
    times = {segment: None for segment in SEGMENTS}
    for segment, (time_ns, phase, duty) in traces.items():
        times[segment] = settle_time(time_ns, phase, duty, meta["period_ns"], meta["hold_ns"])
    return times


def figures(times):
    """Worst over the cases of each figure, with the cases that gave no time.

    Cold lock is judged on the cases at 50 %, relock on every case. A case without a time makes the
    figure None, never a zero."""
    result, unsettled = {}, []
    for figure, segment in FIGURES.items():
        names = [name for name in times if segment != "cold" or CASES[name].preset == 2]
        if not names:
            result[figure] = result[figure + "_case"] = None
            continue
        values = [times[name][segment] for name in names]
        unsettled += [f"{name} {segment}" for name, value in zip(names, values) if value is None]
        result[figure] = worst(values)
        result[figure + "_case"] = None if result[figure] is None else names[values.index(result[figure])]
    return result, unsettled


# RUN

def record_file(folder, record):
    """The record, checked, as JSON for the cocotb processes."""
    corner = from_dict(record)
    path = Path(folder) / "record.json"
    path.write_text(json.dumps(dataclasses.asdict(corner), indent=1))
    return path


def run(folder, record, names=None):
    """Cold lock and relock of the model with the controller's RTL; figures in ns.

    A figure is None when any of its cases did not settle or could not run; those cases are listed
    under unsettled and lost."""
    from cocotb_tools.runner import get_runner

    start_cpu = cpu_seconds()
    start_wall = time.time()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record_path = record_file(folder, record)
    names = list(CASES) if names is None else list(names)
    unknown = sorted(set(names) - set(CASES))
    if unknown:
        raise ModelRunError(f"unknown cases: {', '.join(unknown)}")

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ModelRunError(f"no RTL under {ROOT / 'rtl'}")
    # One compile; the second runner finds the image up to date and only takes the settings.
    runners = queue.Queue()
    for count in range(SIMULATORS):
        runner = get_runner("icarus")
        try:
            runner.build(sources=sources, hdl_toplevel="ctrl", build_args=["-g2012"], timescale=("1ps", "1ps"),
                         build_dir=folder / "sim", always=count == 0, log_file=folder / f"build{count}.log")
        except (Exception, SystemExit) as error:  # the runner exits on a failed compile
            raise ModelRunError(f"Icarus build failed: {error}") from error
        runners.put(runner)

    python_path = os.pathsep.join([str(ROOT), str(ROOT / "benches"), os.environ.get("PYTHONPATH", "")])

    # The cases go to two simulators, several to each, since starting one costs about as much as a case.
    def simulate(group):
        for name in group:
            for suffix in (".json", ".trace.csv"):
                (folder / f"{name}{suffix}").unlink(missing_ok=True)
        runner = runners.get()
        try:
            runner.test(test_module="model_cases", hdl_toplevel="ctrl", build_dir=folder / "sim", test_dir=folder,
                        results_xml=f"{group[0]}.xml", log_file=folder / f"{group[0]}.log",
                        extra_env={"MODEL_CASES": ",".join(group), "MODEL_DIR": str(folder),
                                   "MODEL_RECORD": str(record_path), "PYTHONPATH": python_path})
        except (Exception, SystemExit) as error:  # a crash or a failed cocotb test
            return str(error).splitlines()[0] if str(error) else type(error).__name__
        finally:
            runners.put(runner)
        return None

    groups = [names[start::SIMULATORS] for start in range(SIMULATORS) if names[start::SIMULATORS]]
    with ThreadPoolExecutor(SIMULATORS) as pool:
        outcomes = list(pool.map(simulate, groups))
    errors = {name: outcome for group, outcome in zip(groups, outcomes) for name in group}

    times, lost = {}, {}
    for name in names:
        try:
            times[name] = case_times(folder, name)
        except ModelRunError as error:
            lost[name] = f"{error}" + (f"; simulator: {errors[name]}" if errors[name] else "")
    result, unsettled = figures(times)
    if lost:
        result.update({key: None for figure in FIGURES for key in (figure, figure + "_case")})
    result.update(cases=times, unsettled=unsettled, lost=lost, corner=from_dict(record).name,
                  cpu_s=round(cpu_seconds() - start_cpu, 1), wall_s=round(time.time() - start_wall, 1))
    (folder / "summary.json").write_text(json.dumps(result, indent=1))
    return result


def report(result):
    """Lines to print; a figure without a value is named with its reason and printed without '='."""
    def show(value):
        return "none" if value is None else f"{value:.1f} ns"

    lines = []
    for name, times in result["cases"].items():
        preset = "" if CASES[name].preset == 2 else f", preset write {show(times['preset'])}"
        lines.append(f"case {name}: cold {show(times['cold'])}{preset}, relock on {show(times['relock_on'])}, "
                     f"relock off {show(times['relock_off'])}")
    for name, reason in result["lost"].items():
        lines.append(f"case {name}: could not run ({reason})")
    for item in result["unsettled"]:
        lines.append(f"no time: {item}, never settled or not reached")
    for figure in FIGURES:
        if result[figure] is None:
            lines.append(f"{figure}: no figure, a case did not settle or could not run")
        else:
            lines.append(f"{figure} = {result[figure]:.2f}")
    lines.append(f"model_runs_cpu_s = {result['cpu_s']:.1f}")
    return lines


def main(argv):
    import argparse

    parser = argparse.ArgumentParser(description="Model runs with the RTL on a corner record")
    parser.add_argument("record", help="corner record, TOML")
    parser.add_argument("--out", help="run folder, build/model_runs/CORNER by default")
    parser.add_argument("--cases", help="comma-separated case names")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.record, "rb") as handle:
            record = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        print(f"{arguments.record}: {error}", file=sys.stderr)
        return 1
    folder = Path(arguments.out or ROOT / "build" / "model_runs" / str(record.get("name", "record")))
    try:
        result = run(folder, record, arguments.cases.split(",") if arguments.cases else None)
    except (ModelRunError, ParamError) as error:
        print(error, file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    print(f"load average {os.getloadavg()[0]:.1f}, wall time {result['wall_s']:.1f} s")
    return 1 if result["lost"] or result["unsettled"] or None in (result[figure] for figure in FIGURES) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
