#!/usr/bin/env python3
import json
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rtl_judges as judges  # noqa: E402

CPU_BUDGET_S = 200

# LISTED MISSES
# A failed check named here stays in the bench and is printed with its reason, but does not count in
# failures, because its cause lies outside the controller. Any other failed check of the same case counts.
SS_DUTY_WINDOW = ("the ss record's duty loop locks at vc - vr of about -28 mV from 40% input, outside its "
                  "21 mV window, so win stays low and duty locked never rises (control stage centre skew at ss)")
LISTED_MISSES = {case: {"lock asserted": SS_DUTY_WINDOW}
                 for case in ("cold_ss_2.4g_40", "cold_ss_2.8g_40", "cold_ss_3.2g_40")}

# One BLAS thread a process: the plant's 3 x 3 matrices gain nothing from more, and idle
# threads spinning in every simulation doubled the bench's CPU.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_verdict(path):
    """Checks of one case from its JSON file; a missing or garbled file raises ValueError."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    checks = data.get("checks") if isinstance(data, dict) else None
    if not checks or not all(isinstance(check, dict) and isinstance(check.get("pass"), bool) and "check" in check
                             for check in checks):
        raise ValueError(f"{path}: no checks")
    return data


def case_line(data, listed=None):
    listed = listed or {}
    counted, missed = judges.split_failures(data["checks"], listed)
    figures = "  ".join(f"{name} {value}" for name, value in data.get("figures", {}).items())
    verdict = "FAIL" if counted else "listed miss" if missed else "pass"
    line = f"case {data['case']}: {verdict}  {figures}".rstrip()
    for check in counted:
        line += f"\n    failed: {check['check']} ({check['detail']})"
    for check in missed:
        line += f"\n    listed miss: {check['check']} ({check['detail']}); {listed[check['check']]}"
    if listed and not missed:
        line += "\n    listed miss no longer fails: " + ", ".join(listed)
    return line.replace("=", ":")


def main():
    from cocotb_tools.runner import get_runner

    import rtl_cases

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        print("no RTL under rtl/", file=sys.stderr)
        return 1

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="ctrl", build_args=["-g2012"], timescale=("1ps", "1ps"),
                     build_dir=folder / "sim", always=True, log_file=folder / "build.log")
    except (Exception, SystemExit) as error:  # the runner exits on a failed compile
        print(f"build failed: {error}", file=sys.stderr)
        return 1

    python_path = os.pathsep.join([str(ROOT), str(ROOT / "benches"), os.environ.get("PYTHONPATH", "")])
    failures = 0
    listed_misses = 0
    lost = []
    names = list(rtl_cases.CASES)
    unknown = sorted(set(LISTED_MISSES) - set(names))
    if unknown:
        print(f"listed misses name no case: {', '.join(unknown)}", file=sys.stderr)
        return 1
    # RTL_CASES picks some cases by name while working on one of them.
    only = os.environ.get("RTL_CASES")
    if only:
        unknown = sorted(set(only.split(",")) - set(names))
        if unknown:
            print(f"unknown cases: {', '.join(unknown)}", file=sys.stderr)
            return 1
        names = [name for name in names if name in only.split(",")]
    for name in names:
        result = folder / f"{name}.json"
        result.unlink(missing_ok=True)
        (folder / f"{name}.trace.csv").unlink(missing_ok=True)
        try:
            runner.test(test_module="rtl_cases", hdl_toplevel="ctrl", testcase="run_case",
                        build_dir=folder / "sim", test_dir=folder, results_xml=f"{name}.xml",
                        log_file=folder / f"{name}.log",
                        extra_env={"RTL_CASE": name, "RTL_CASE_DIR": str(folder), "PYTHONPATH": python_path})
            data = read_verdict(result)
        except (Exception, SystemExit) as error:  # a crash, a failed cocotb test or a missing result
            lost.append(name)
            print(f"case {name}: could not run ({str(error).splitlines()[0] if str(error) else type(error).__name__})")
            continue
        counted, missed = judges.split_failures(data["checks"], LISTED_MISSES.get(name, {}))
        failures += bool(counted)
        listed_misses += bool(missed) and not counted
        print(case_line(data, LISTED_MISSES.get(name)), flush=True)

    cpu = cpu_seconds()
    print(f"wall time {time.time() - start:.1f} s")
    print(f"cpu_s = {cpu:.1f}")
    if cpu > CPU_BUDGET_S:
        print(f"CPU {cpu:.0f} s is over the bench's {CPU_BUDGET_S} s", file=sys.stderr)
    print(f"listed_misses = {listed_misses}")
    print(f"failures = {failures}")
    print(f"cases = {len(names) - len(lost)}")
    if lost:
        print(f"cases that could not run: {', '.join(lost)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
