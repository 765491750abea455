import json
import os
import sys
import traceback
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model_runs as runs  # noqa: E402
from model.params import from_dict  # noqa: E402
from rtl_cases import CTRL, Bench  # noqa: E402

FAST_LOCK = 0x08


class Segments:
    """Trace rows of the judged stretches, times from each one's start."""

    def __init__(self, bench):
        self.bench = bench
        self.rows = []
        self.names = []

    async def settle(self, name, start_ps, longest_ns, first_row=False):
        """Run until both errors have held within their limits for the hold, or the time-out.

        With first_row the stretch starts at the first input edge at or after start_ps, otherwise
        at start_ps itself. Returns True when the errors settled."""
        bench = self.bench
        period_ns = bench.period_ps / 1000
        while not bench.trace or bench.trace[-1][1] < start_ps:
            await bench.wait_ns(period_ns)
        first = next(index for index, row in enumerate(bench.trace) if row[1] >= start_ps)
        origin_ps = bench.trace[first][1] if first_row else start_ps
        self.names.append(name)
        times, phase, duty = [], [], []
        settled = False
        while True:
            await bench.wait_ns(runs.CHECK_NS)
            for row in bench.trace[first + len(times):]:
                times.append((row[1] - origin_ps) / 1000)
                phase.append(row[3].phase_error_ps)
                duty.append(100 * row[3].duty_error)
            if runs.settle_time(times, phase, duty, period_ns) is not None:
                settled = True
                break
            if times[-1] > longest_ns:
                break
        self.rows += [(name, time, error, duty_error) for time, error, duty_error in zip(times, phase, duty)]
        return settled


async def standby(bench, segments, name):
    await bench.enter_standby()
    await bench.wait_ns(runs.STANDBY_NS)
    await bench.leave_standby()
    return await segments.settle(name, bench.now_ps(), runs.RELOCK_LONGEST_NS, first_row=True)


async def run_model_case(case, segments):
    bench = segments.bench
    await bench.start()

    # COLD LOCK
    # From the reset release at 50 % with fast lock on, the controller's reset values.
    await bench.reset()
    if not await segments.settle("cold", bench.reset_released_ps, runs.COLD_LONGEST_NS):
        return

    # END PRESET
    if case.preset != 2:
        written_ps = bench.now_ps()
        await bench.write(CTRL, FAST_LOCK | case.preset)
        if not await segments.settle("preset", written_ps, runs.RELOCK_LONGEST_NS):
            return

    # RELOCK
    if not await standby(bench, segments, "relock_on"):
        return
    await bench.write(CTRL, case.preset)
    await standby(bench, segments, "relock_off")


async def run_case(dut, name):
    folder = Path(os.environ["MODEL_DIR"])
    case = runs.CASES[name]
    corner = from_dict(json.loads(Path(os.environ["MODEL_RECORD"]).read_text()))
    bench = Bench(dut, corner, case.frequency_hz, case.input_duty)
    segments = Segments(bench)
    meta = {"case": name, "corner": corner.name, "frequency_hz": case.frequency_hz,
            "input_duty": case.input_duty, "preset": case.preset, "period_ns": bench.period_ps / 1000,
            "hold_ns": runs.HOLD_NS, "standby_ns": runs.STANDBY_NS, "complete": False}
    try:
        await run_model_case(case, segments)
        meta["complete"] = True
    except Exception as error:
        meta["error"] = f"{type(error).__name__}: {error}"
        traceback.print_exc()
        raise
    finally:
        meta["segments"] = segments.names
        meta["unknown_outputs"] = len(bench.unknown)
        runs.write_case(folder, name, meta, segments.rows)


# One cocotb test a case, so that the clocks and plant of a case end with it; the next case
# starts from its own reset.
def case_test(name):
    async def test(dut):
        await run_case(dut, name)
    return cocotb.test(name=f"case_{name}")(test)


for _position, _name in enumerate(os.environ.get("MODEL_CASES", "").split(",")):
    if _name:
        globals()[f"case_{_position}"] = case_test(_name)
