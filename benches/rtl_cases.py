import dataclasses
import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import rtl_judges as judges  # noqa: E402
from model.loop import Plant  # noqa: E402
from model.params import load  # noqa: E402

OUTPUTS = ("code_m", "code_s", "ld", "lock", "lol", "oor", "fl_en", "pdn2", "pdn1", "pup1", "pup2", "reg_rdata")
TARGETS = (0.45, 0.475, 0.50, 0.525, 0.55)
DUTY_LIMIT = 0.015
CTRL, CODE, STATUS, FREQ_MIN, FREQ_MAX, TRIM = range(6)
BENCHES = []
LOSS_PERIODS = 5 * 7 * 4  # five fine updates: the loss-of-lock rule needs four moves


def record(name):
    return load(ROOT / "tests" / "cases" / f"model_{name}.toml")


def level(handle):
    """Integer value of an output, or None when any bit is x or z."""
    value = handle.value
    text = str(value)
    if any(bit not in "01" for bit in text):
        return None
    return int(text, 2)


class Bench:
    """Input clock, divider, plant and register port around the controller."""

    def __init__(self, dut, corner, frequency_hz, input_duty, reg_hz=100e6):
        self.dut = dut
        self.corner = corner
        self.plant = Plant(corner, frequency_hz, input_duty)
        self.period_ps = 1e12 / frequency_hz
        self.reg_hz = reg_hz
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.trace = []
        self.unknown = []
        self.preset_conflicts = 0
        self.divider = 0
        self.stby = 0
        self.gated = False
        self.release_edges = 0
        self.stopped = False
        self.reset_released_ps = None
        self.checking = False
        self.edge_time = 0.0
        self.index = 0
        BENCHES.append(self)

    # INPUTS AND CLOCKS
    async def start(self):
        dut = self.dut
        for name in ("clk", "rst_n", "dec", "win", "stby", "reg_we", "reg_re", "reg_addr", "reg_wdata"):
            getattr(dut, name).value = 0
        await Timer(1000, unit="ps")
        self.checking = True
        cocotb.start_soon(Clock(dut.reg_clk, round(1e12 / self.reg_hz), unit="ps").start())
        self.edge_time = float(get_sim_time("ps")) + 500.0
        cocotb.start_soon(self.run_input())

    async def reset(self, hold_ns=5):
        self.dut.rst_n.value = 0
        await Timer(hold_ns * 1000, unit="ps")
        self.dut.rst_n.value = 1
        self.reset_released_ps = get_sim_time("ps")

        # The register side leaves reset two reg_clk cycles later, so the host waits before its first access.
        for _ in range(4):
            await RisingEdge(self.dut.reg_clk)

    def now_ps(self):
        return get_sim_time("ps")

    def read_outputs(self):
        values = {name: level(handle) for name, handle in self.handles.items()}
        missing = [name for name, value in values.items() if value is None]
        if missing and self.checking:
            self.unknown.append((self.now_ps(), missing))
        return values

    def preset(self, values):
        lines = [values["pdn2"], values["pdn1"], values["pup1"], values["pup2"]]
        if None in lines:
            return 2
        if sum(lines) > 1:
            self.preset_conflicts += 1
            return 2
        return (0, 1, 3, 4)[lines.index(1)] if sum(lines) else 2

    async def run_input(self):
        dut = self.dut
        while True:
            delay = round(self.edge_time) - self.now_ps()
            await Timer(max(delay, 1), unit="ps")
            values = self.read_outputs()
            if self.stby and not self.gated:
                self.gated = True
            elif not self.stby and self.gated:
                self.release_edges -= 1
                if self.release_edges <= 0:
                    self.gated = False
            running = not self.gated and not self.stopped
            sample = None
            if not self.stopped:
                code_m = values["code_m"] if values["code_m"] is not None else 0
                code_s = values["code_s"] if values["code_s"] is not None else 0
                sample = self.plant.cycle(code_m, code_s, values["ld"] or 0, values["fl_en"] or 0,
                                          self.preset(values), int(self.gated))
            if running:
                if self.divider == 0:
                    dut.clk.value = 1
                elif self.divider == 2:
                    dut.clk.value = 0
                self.divider = (self.divider + 1) % 4
            self.trace.append((self.index, self.now_ps(), values, sample, int(self.gated), int(self.stopped),
                               self.period_ps))
            self.index += 1
            period = self.period_ps
            self.edge_time += period
            await Timer(round(period / 4), unit="ps")
            if sample is not None:
                dut.dec.value = sample.dec
                dut.win.value = sample.win

    def set_frequency(self, frequency_hz):
        self.plant.set_input(frequency_hz=frequency_hz)
        self.period_ps = 1e12 / frequency_hz

    def set_input_duty(self, input_duty):
        self.plant.set_input(input_duty=input_duty)

    async def enter_standby(self):
        self.dut.stby.value = 1
        self.stby = 1
        await Timer(1, unit="ps")

    async def leave_standby(self):
        # The receiver re-enables on a low phase, so the first edge after stby falls is still gated.
        self.release_edges = 2
        self.dut.stby.value = 0
        self.stby = 0
        await Timer(1, unit="ps")

    async def wait_ns(self, ns):
        await Timer(round(ns * 1000), unit="ps")

    async def wait_for(self, name, value, timeout_ns):
        """Reference edge at which an output first reads the value, or None at the time-out."""
        start = self.now_ps()
        end = start + timeout_ns * 1000
        while self.now_ps() < end:
            if level(self.handles[name]) == value:
                await Timer(round(self.period_ps) + 1, unit="ps")
                return next((row[1] for row in self.rows(start) if row[2][name] == value), self.now_ps())
            await Timer(round(self.period_ps), unit="ps")
        return None

    # REGISTER PORT
    @property
    def window_ns(self):
        return 64 / self.reg_hz * 1e9

    async def write_limits(self):
        """FREQ_MIN and FREQ_MAX for 2.4 to 3.2 GHz with margin at this reg_clk; returns them."""
        low, high = judges.frequency_limits(self.reg_hz)
        await self.write(FREQ_MIN, low)
        await self.write(FREQ_MAX, high)
        return low, high

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.reg_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await RisingEdge(dut.reg_clk)
        await FallingEdge(dut.reg_clk)
        dut.reg_we.value = 0

    async def read(self, address, strobe=True):
        dut = self.dut
        await FallingEdge(dut.reg_clk)
        dut.reg_addr.value = address
        dut.reg_re.value = int(strobe)
        await RisingEdge(dut.reg_clk)
        await FallingEdge(dut.reg_clk)
        dut.reg_re.value = 0
        return level(dut.reg_rdata)

    # TRACE VIEWS
    def write_trace(self, path):
        """Every input period of a failed case, for the reader of the report."""
        columns = ("code_m", "ld", "lock", "lol", "oor", "fl_en")
        lines = ["period,time_ns,gated,stopped," + ",".join(columns) +
                 ",dec,win,master_error_ps,phase_error_ps,duty,duty_error,vd_v,branches_on"]
        for index, time_ps, values, sample, gated, stopped, _ in self.trace:
            fields = [str(index), f"{time_ps / 1000:.3f}", str(gated), str(stopped)]
            fields += ["x" if values[name] is None else str(values[name]) for name in columns]
            if sample is None:
                fields += [""] * 8
            else:
                fields += [str(sample.dec), str(sample.win), f"{sample.master_error_ps:.2f}",
                           f"{sample.phase_error_ps:.2f}", f"{sample.duty:.4f}", f"{sample.duty_error:+.4f}",
                           f"{sample.vd_v:+.4f}", str(int(sample.branches_on))]
            lines.append(",".join(fields))
        path.write_text("\n".join(lines) + "\n")

    def rows(self, start_ps=-math.inf, end_ps=math.inf):
        return [row for row in self.trace if start_ps <= row[1] <= end_ps]

    def index_at(self, time_ps):
        """Input period of the last trace row at or before the time."""
        rows = [row[0] for row in self.trace if row[1] <= time_ps]
        return rows[-1] if rows else 0

    def series(self, name, start_ps=-math.inf, end_ps=math.inf):
        return [row[2][name] for row in self.rows(start_ps, end_ps)]

    def samples(self, field, start_ps=-math.inf, end_ps=math.inf):
        return [getattr(row[3], field) for row in self.rows(start_ps, end_ps) if row[3] is not None and not row[4]]


class Verdict:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}

    def check(self, label, passed, detail=""):
        self.checks.append({"check": label, "pass": bool(passed), "detail": detail})

    def figure(self, label, value):
        self.figures[label] = value

    def invariants(self, bench):
        """Checks every case carries: no unknown output, no lock with oor or at two periods."""
        self.check("no unknown output from reset on", not bench.unknown,
                   f"first at {bench.unknown[0][0] / 1000:.1f} ns: {bench.unknown[0][1]}" if bench.unknown else "")
        self.check("presets one at a time", bench.preset_conflicts == 0, f"{bench.preset_conflicts} conflicts")
        overlap = [row[1] for row in bench.trace if row[2]["lock"] == 1 and row[2]["oor"] == 1]
        self.check("lock never with oor", not overlap,
                   f"{len(overlap)} periods, first at {overlap[0] / 1000:.2f} ns" if overlap else "")
        rows = [row for row in bench.trace if row[3] is not None and row[2]["lock"] is not None]
        harmonic = judges.wrong_period_locks([row[2]["lock"] for row in rows],
                                             [row[3].master_error_ps for row in rows],
                                             [row[6] for row in rows], LOSS_PERIODS)
        self.check("lock never at another period", not harmonic,
                   f"{len(harmonic)} periods, first at {rows[harmonic[0]][1] / 1000:.2f} ns" if harmonic else "")

    def write(self, folder, bench=None):
        data = {"case": self.name, "checks": self.checks, "figures": self.figures}
        (Path(folder) / f"{self.name}.json").write_text(json.dumps(data, indent=1))
        if bench is not None and not all(check["pass"] for check in self.checks):
            bench.write_trace(Path(folder) / f"{self.name}.trace.csv")


# SHARED STEPS

def phase_limit(corner):
    return judges.largest_fine_step(corner.section_delay_ps) + abs(corner.detector_offset_ps) / 4


async def cold_lock(bench, verdict, timeout_ns=1500, hold_ns=150):
    """Reset, wait for lock and hold it; returns the lock time in ps or None."""
    await bench.reset()
    locked = await bench.wait_for("lock", 1, timeout_ns)
    if locked is None:
        recent = bench.now_ps() - 100e3
        wins = bench.samples("win", recent)
        codes = judges.distinct_codes(bench.series("code_m", recent))
        verdict.check("lock asserted", False,
                      f"no lock within {timeout_ns} ns; over the last 100 ns codes {codes}, "
                      f"win high in {sum(wins)} of {len(wins)} periods, vc - vr "
                      f"{1000 * bench.samples('vd_v', recent)[-1]:+.1f} mV against a window of "
                      f"{1000 * bench.corner.window_v:.1f} mV")
        return None
    lock_ns = (locked - bench.reset_released_ps) / 1000
    verdict.figure("lock_ns", round(lock_ns, 2))
    verdict.check("lock asserted", True, f"{lock_ns:.1f} ns after reset release")
    await bench.wait_ns(hold_ns)
    return locked


def judge_locked(bench, verdict, start_ps, end_ps):
    """Slave phase, duty and held lock between two times of a locked stretch."""
    limit = phase_limit(bench.corner)
    phase = judges.worst(bench.samples("phase_error_ps", start_ps, end_ps))
    verdict.figure("phase_error_ps", round(phase, 3))
    verdict.check("slave phase within one fine step and offset/4", abs(phase) <= limit,
                  f"worst {phase:+.2f} ps against {limit:.2f} ps")
    duty = judges.worst(bench.samples("duty_error", start_ps, end_ps))
    verdict.figure("duty_error_pct", round(100 * duty, 3))
    verdict.check("duty within 1.5 %", abs(duty) <= DUTY_LIMIT, f"worst {100 * duty:+.2f} %")
    held = bench.series("lock", start_ps, end_ps)
    verdict.check("lock held", all(value == 1 for value in held), f"{held.count(0)} periods low")


def search_moves(bench, start_ps):
    rows = bench.rows(start_ps)
    moves = judges.code_moves([row[0] for row in rows], [row[2]["code_m"] for row in rows])
    back = next((position for position, move in enumerate(moves) if move[1] < 0), None)
    return moves, back


def judge_search(bench, verdict, start_ps):
    """Coarse steps of +8 at least 8 logic cycles apart, then fine moves at least 7 apart."""
    moves, back = search_moves(bench, start_ps)
    if back is None:
        verdict.check("search ends one coarse step back", False, "no step back seen")
        return None
    coarse = moves[:back]
    verdict.check("search ends one coarse step back", moves[back][1] == -8, f"step {moves[back][1]}")
    verdict.check("coarse steps of 8 codes", all(step == 8 for _, step in coarse),
                  f"steps {[step for _, step in coarse]}")
    steps = coarse + [moves[back]]
    gaps = sorted({(later[0] - earlier[0]) / 4 for earlier, later in zip(steps, steps[1:])})
    verdict.figure("coarse_gap_cycles", gaps)
    verdict.check("coarse steps every 8 logic cycles", gaps in ([], [8.0]), f"gaps {gaps} cycles")
    fine = moves[back + 1:]
    verdict.check("fine moves of one code", all(abs(step) == 1 for _, step in fine),
                  f"steps {sorted(set(step for _, step in fine))}")
    gap = judges.shortest_gap(moves[back:])
    verdict.check("fine moves 7 logic cycles apart", gap is None or gap >= 28,
                  "one move" if gap is None else f"shortest {gap / 4:g} cycles")
    return moves[back][0]


def judge_qualification(bench, verdict, search_end, locked_ps, most=None):
    """Lock after eight updates without two moves the same way, and at most a given count after the search."""
    lock_period = bench.index_at(locked_ps)
    rows = bench.rows(bench.trace[search_end][1], locked_ps)
    moves = judges.code_moves([row[0] for row in rows], [row[2]["code_m"] for row in rows])
    fine = [move for move in moves if move[0] > search_end]
    pair = judges.last_same_way_pair(fine)
    start = search_end if pair is None else pair
    try:
        quiet = judges.updates_between([(index - search_end) / 4 for index, _ in fine], (start - search_end) / 4,
                                       (lock_period - search_end) / 4 - 1)
        total = judges.updates_between([(index - search_end) / 4 for index, _ in fine], 0,
                                       (lock_period - search_end) / 4 - 1)
    except judges.JudgeError as error:
        verdict.check("updates counted", False, str(error))
        return
    verdict.figure("updates_to_lock", total)
    verdict.check("lock after eight updates without two moves the same way", quiet >= 8,
                  f"{quiet} updates since the last pair")
    if most is not None:
        verdict.check(f"lock within {most} updates of the search end", total <= most, f"{total} updates")


# CASES

async def case_reset(dut, verdict):
    bench = Bench(dut, record("ss"), 3.2e9, 0.5)
    for name in ("clk", "reg_clk", "dec", "win", "stby", "reg_we", "reg_re", "reg_addr", "reg_wdata"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await Timer(2000, unit="ps")
    values = {name: level(handle) for name, handle in bench.handles.items()}
    unknown = [name for name, value in values.items() if value is None]
    verdict.check("no unknown output in reset, clocks stopped", not unknown, f"unknown {unknown}")
    verdict.check("codes at minimum in reset", values["code_m"] == 0 and values["code_s"] == 0,
                  f"code_m {values['code_m']} code_s {values['code_s']}")
    flags = {name: values[name] for name in ("lock", "lol", "oor", "ld")}
    verdict.check("flags low in reset", all(value == 0 for value in flags.values()), str(flags))
    verdict.check("reset fast lock and preset 50 %",
                  values["fl_en"] == 1 and [values[n] for n in ("pdn2", "pdn1", "pup1", "pup2")] == [0, 0, 0, 0],
                  f"fl_en {values['fl_en']}")
    await bench.start()
    await bench.wait_ns(20)
    await bench.reset()
    await bench.wait_ns(8 * 4 * bench.period_ps / 1000)
    values = {name: level(handle) for name, handle in bench.handles.items()}
    unknown = [name for name, value in values.items() if value is None]
    verdict.check("no unknown output after release, clocks running", not unknown, f"unknown {unknown}")
    await bench.wait_ns(200)
    verdict.invariants(bench)


async def case_cold(dut, verdict, table, frequency_hz, input_duty):
    bench = Bench(dut, record(table), frequency_hz, input_duty)
    await bench.start()
    locked = await cold_lock(bench, verdict)
    if locked is not None:
        judge_locked(bench, verdict, locked, bench.now_ps())
    end = judge_search(bench, verdict, bench.reset_released_ps)
    if locked is not None and end is not None:
        judge_qualification(bench, verdict, end, locked)
    verdict.invariants(bench)


async def case_trap(dut, verdict):
    # The delay loop is judged on its code, because at ss the duty loop's lock point from 40 % input
    # may sit outside the window and hold lock low for a reason of its own.
    bench = Bench(dut, record("ss"), 3.2e9, 0.40)
    await bench.start()
    await bench.reset()
    await bench.wait_ns(600)
    one_period = judges.period_code(bench.corner.section_delay_ps,
                                    (bench.period_ps - bench.corner.detector_offset_ps) / 4)
    codes = bench.series("code_m", bench.reset_released_ps)
    verdict.figure("period_code", round(one_period, 2))
    verdict.figure("highest_code", max(codes))
    verdict.check("search never passed one period by a coarse step", max(codes) <= one_period + 9,
                  f"highest {max(codes)} against {one_period:.1f}")
    held = judges.distinct_codes(bench.series("code_m", bench.now_ps() - 200e3))
    verdict.figure("codes_held", held)
    verdict.check("code held at one period", all(abs(code - one_period) <= 2 for code in held),
                  f"codes {held} against {one_period:.1f}")
    verdict.figure("lock", level(dut.lock))
    verdict.invariants(bench)


async def case_pipeline(dut, verdict):
    bench = Bench(dut, record("ss"), 2.8e9, 0.5)
    await bench.start()
    locked = await cold_lock(bench, verdict, hold_ns=300)
    end = judge_search(bench, verdict, bench.reset_released_ps)
    if locked is not None:
        visited = judges.distinct_codes(bench.series("code_m", locked))
        verdict.figure("codes_after_lock", visited)
        verdict.check("code visits at most two values after lock",
                      judges.at_most_two_adjacent(bench.series("code_m", locked)), f"codes {visited}")
        if end is not None:
            judge_qualification(bench, verdict, end, locked, most=12)
    verdict.invariants(bench)


async def case_stopped_clock(dut, verdict):
    bench = Bench(dut, record("ss"), 2.8e9, 0.5, reg_hz=200e6)
    await bench.start()
    locked = await cold_lock(bench, verdict, hold_ns=50)
    stop = bench.now_ps()
    bench.stopped = True
    window_ns = bench.window_ns
    oor = await bench.wait_for("oor", 1, 3 * window_ns)
    await bench.wait_ns(window_ns)
    values = bench.read_outputs()
    verdict.check("oor set by a stopped clock", oor is not None,
                  "never" if oor is None else f"{(oor - stop) / 1000:.0f} ns after the stop")
    if oor is not None:
        verdict.figure("oor_after_stop_ns", round((oor - stop) / 1000, 1))
    verdict.check("lol set once locked", locked is not None and values["lol"] == 1, f"lol {values['lol']}")
    verdict.check("lock low", values["lock"] == 0, f"lock {values['lock']}")
    verdict.invariants(bench)


async def case_standby(dut, verdict):
    bench = Bench(dut, record("ss"), 3.2e9, 0.60)
    await bench.start()
    locked = await cold_lock(bench, verdict)
    if locked is None:
        verdict.invariants(bench)
        return
    code_before = level(dut.code_m)
    await bench.enter_standby()
    lock_now = level(dut.lock)
    verdict.check("stby clears lock at once", lock_now == 0, f"lock {lock_now} 1 ps after stby")
    await bench.wait_ns(50)
    bench.set_input_duty(0.45)
    await bench.wait_ns(150)
    code_during = level(dut.code_m)
    verdict.check("lock low in standby", all(value == 0 for value in bench.series("lock", bench.now_ps() - 190e3)), "")
    await bench.leave_standby()
    exit_ps = bench.now_ps()
    relocked = await bench.wait_for("lock", 1, 1000)
    code_after = bench.series("code_m", exit_ps, exit_ps + 4 * bench.period_ps)
    verdict.check("code held through standby", code_during == code_before and code_after[:1] == [code_before],
                  f"before {code_before} during {code_during} after {code_after[:1]}")
    if relocked is None:
        verdict.check("lock returns after standby", False, "no lock within 1000 ns")
    else:
        relock_ns = (relocked - exit_ps) / 1000
        verdict.figure("relock_ns", round(relock_ns, 2))
        verdict.check("lock returns after standby", True, f"{relock_ns:.1f} ns after exit")
        settled = judges.settled_from([row[1] for row in bench.rows(exit_ps, relocked) if row[3] and not row[4]],
                                      bench.samples("duty_error", exit_ps, relocked), DUTY_LIMIT)
        verdict.check("lock waits for the duty within 1.5 %", settled is not None and settled <= relocked,
                      "duty not settled at lock" if settled is None else
                      f"duty settled {(settled - exit_ps) / 1000:.1f} ns, lock {relock_ns:.1f} ns")
        rows = bench.rows(exit_ps, relocked)
        first = next(row[0] for row in rows if not row[4])
        moves = judges.code_moves([row[0] for row in rows], [row[2]["code_m"] for row in rows])
        try:
            updates = judges.updates_between([(index - first) / 4 for index, _ in moves], 0,
                                             (bench.index_at(relocked) - first) / 4 - 1)
            verdict.figure("updates_to_relock", updates)
            verdict.check("lock after two updates at least", updates >= 2, f"{updates} updates")
        except judges.JudgeError as error:
            verdict.check("lock after two updates at least", False, str(error))
        await bench.wait_ns(100)
        judge_locked(bench, verdict, relocked, bench.now_ps())
    verdict.invariants(bench)


async def standby_relock(bench, verdict, label):
    await bench.enter_standby()
    await bench.wait_ns(100)
    await bench.leave_standby()
    exit_ps = bench.now_ps()
    relocked = await bench.wait_for("lock", 1, 1500)
    if relocked is None:
        verdict.check(f"lock returns, {label}", False, "no lock within 1500 ns")
        return None, None
    times = [row[1] for row in bench.rows(exit_ps, relocked) if row[3] and not row[4]]
    settled = judges.settled_from(times, bench.samples("duty_error", exit_ps, relocked), DUTY_LIMIT)
    relock_ns = (relocked - exit_ps) / 1000
    verdict.check(f"lock waits for the duty, {label}", settled is not None,
                  f"lock {relock_ns:.1f} ns" + ("" if settled is None else f", duty within 1.5 % from "
                                                 f"{(settled - exit_ps) / 1000:.1f} ns"))
    await bench.wait_ns(100)
    return relock_ns, settled


async def case_fast_lock_off(dut, verdict):
    bench = Bench(dut, record("ss"), 3.2e9, 0.60)
    await bench.start()
    if await cold_lock(bench, verdict, hold_ns=50) is None:
        verdict.invariants(bench)
        return
    on_ns, _ = await standby_relock(bench, verdict, "fast lock on")
    await bench.write(CTRL, 0x02)
    off_ns, _ = await standby_relock(bench, verdict, "fast lock off")
    fl_en = level(dut.fl_en)
    verdict.check("fl_en follows CTRL[3]", fl_en == 0, f"fl_en {fl_en}")
    verdict.figure("relock_on_ns", on_ns)
    verdict.figure("relock_off_ns", off_ns)
    verdict.check("relock later with fast lock off", on_ns is not None and off_ns is not None and off_ns > on_ns,
                  f"on {on_ns} ns, off {off_ns} ns")
    verdict.invariants(bench)


async def case_preset_write(dut, verdict):
    bench = Bench(dut, record("ss"), 3.2e9, 0.60)
    await bench.start()
    if await cold_lock(bench, verdict) is None:
        verdict.invariants(bench)
        return
    await bench.write(CTRL, 0x08 | 0)
    # Judged from half a reg_clk period after the write edge, which covers the preset's way
    # through the synchroniser into the logic clock.
    written = bench.now_ps()
    # STATUS follows duty locked through two synchronisers each way, so it is read a few times.
    reads = [await bench.read(STATUS) for _ in range(4)]
    verdict.check("duty locked drops on a preset write", any(value is not None and not value & 0x08 for value in reads),
                  f"STATUS {[value if value is None else hex(value) for value in reads]}")
    await bench.wait_ns(400)
    times = [row[1] for row in bench.rows(written)]
    locks = bench.series("lock", written)
    fall = next((time for time, value in zip(times, locks) if value == 0), None)
    verdict.check("lock drops on a preset write", fall is not None,
                  "" if fall is None else f"{(fall - written) / 1000:.1f} ns after the write")
    relocked = judges.first_rise(times, locks)
    rows = [row for row in bench.rows(written) if row[3] is not None and not row[4]]
    early = [row[1] for row in rows if row[2]["lock"] == 1 and abs(row[3].duty - TARGETS[0]) > DUTY_LIMIT]
    verdict.check("lock only within 1.5 % of 45 %", not early,
                  f"{len(early)} periods, first {(early[0] - written) / 1000:.1f} ns after the write" if early else "")
    if relocked is None:
        verdict.check("lock returns at the new preset", False, "no lock within 400 ns")
    else:
        verdict.figure("relock_ns", round((relocked - written) / 1000, 2))
        judge_locked(bench, verdict, relocked, bench.now_ps())
    verdict.invariants(bench)


async def case_out_of_range(dut, verdict, frequency_hz):
    bench = Bench(dut, record("ss"), frequency_hz, 0.5)
    await bench.start()
    await bench.reset()
    low, high = await bench.write_limits()
    window_ns = bench.window_ns
    written = bench.now_ps()
    oor = await bench.wait_for("oor", 1, 4 * window_ns)
    verdict.figure("count_expected", round(judges.scaled_count(frequency_hz, bench.reg_hz), 1))
    if oor is not None:
        verdict.figure("oor_ns", round((oor - written) / 1000, 1))
    verdict.check("oor set", oor is not None, f"limits {low} to {high}")
    await bench.wait_ns(2 * window_ns)
    verdict.check("oor held", bench.series("oor", bench.now_ps() - 2 * window_ns * 1000).count(0) == 0, "")
    verdict.invariants(bench)


async def case_jump(dut, verdict):
    bench = Bench(dut, record("ss"), 2.4e9, 0.5)
    await bench.start()
    await bench.reset()
    await bench.write_limits()
    locked = await bench.wait_for("lock", 1, 2500)
    verdict.check("lock at 2.4 GHz", locked is not None, "")
    if locked is None:
        verdict.invariants(bench)
        return
    await bench.wait_ns(50)
    bench.set_frequency(3.6e9)
    jump = bench.now_ps()
    window_ns = bench.window_ns
    oor = await bench.wait_for("oor", 1, 4 * window_ns)
    verdict.check("oor after the jump", oor is not None,
                  "never" if oor is None else f"{(oor - jump) / 1000:.0f} ns")
    if oor is not None:
        verdict.figure("oor_ns", round((oor - jump) / 1000, 1))
    await bench.wait_ns(window_ns)
    drop = next((row[1] for row in bench.rows(jump) if row[2]["lock"] == 0), None)
    if drop is not None:
        verdict.figure("lock_low_ns", round((drop - jump) / 1000, 1))
    values = bench.read_outputs()
    verdict.check("lol set", values["lol"] == 1, f"lol {values['lol']}")
    verdict.check("lock dropped", values["lock"] == 0, f"lock {values['lock']}")
    verdict.invariants(bench)


async def case_calibration_fails(dut, verdict):
    corner = record("ff")
    short = dataclasses.replace(corner, section_delay_ps={code: 0.75 * delay
                                                          for code, delay in corner.section_delay_ps.items()})
    bench = Bench(dut, short, 2.4e9, 0.5)
    await bench.start()
    await bench.reset()
    await bench.wait_ns(3000)
    codes = bench.series("code_m", bench.reset_released_ps)
    top = next((position for position, code in enumerate(codes) if code >= 120), None)
    verdict.check("never a lock", all(value == 0 for value in bench.series("lock")), "")
    verdict.check("search reaches the last coarse step", top is not None, f"highest {max(codes)}")
    restarts = sum(1 for earlier, later in zip(codes, codes[1:]) if earlier >= 120 and later < 8)
    verdict.figure("highest_code", max(codes))
    verdict.figure("restarts", restarts)
    verdict.check("search restarts at the code end", restarts > 0, f"{restarts} restarts in 3 us")
    verdict.invariants(bench)


async def case_registers(dut, verdict):
    bench = Bench(dut, record("ss"), 3.2e9, 0.5)
    await bench.start()
    await bench.reset()
    resets = {CTRL: 0x0A, FREQ_MIN: 0, FREQ_MAX: 255, TRIM: 0}
    for address, expected in resets.items():
        value = await bench.read(address)
        verdict.check(f"register {address} reset value", value == expected, f"read {value} expected {expected}")
    for address, data in ((CTRL, 0x03), (FREQ_MIN, 0x5A), (FREQ_MAX, 0xA5), (TRIM, 0xFF)):
        await bench.write(address, data)
        value = await bench.read(address)
        expected = 0 if address == TRIM else data
        verdict.check(f"register {address} write and read", value == expected, f"wrote {data:#x} read {value}")
    preset = [level(dut.pdn2), level(dut.pdn1), level(dut.pup1), level(dut.pup2)]
    verdict.check("preset 3 drives pup1 alone", preset == [0, 0, 1, 0] and level(dut.fl_en) == 0,
                  f"pdn2 pdn1 pup1 pup2 {preset}, fl_en {level(dut.fl_en)}")
    await bench.write(CTRL, 0x0F)
    value = await bench.read(CTRL)
    verdict.check("preset above 4 ignored", value == 0x0B, f"wrote 0xf read {value}")
    await bench.write(CTRL, 0x0A)
    await bench.write(FREQ_MIN, 0)
    await bench.write(FREQ_MAX, 255)
    locked = await bench.wait_for("lock", 1, 1500)
    verdict.check("lock", locked is not None, "")
    # CODE passes a handshake, so a read is matched against code_m over the last 100 ns.
    mismatches = []
    for _ in range(4):
        await bench.wait_ns(30)
        value = await bench.read(CODE)
        recent = set(bench.series("code_m", bench.now_ps() - 100e3))
        if value not in recent:
            mismatches.append((value, sorted(recent)))
    verdict.check("CODE matches code_m", not mismatches, f"{len(mismatches)} of 4 reads differ {mismatches}")
    status = await bench.read(STATUS)
    verdict.check("STATUS shows lock, duty locked and tracking",
                  status is not None and status & 0x01 and status & 0x08 and (status >> 4) & 7 == 3,
                  f"STATUS {status}")
    bench.set_frequency(2.8e9)
    lol = await bench.wait_for("lol", 1, 1500)
    verdict.check("lol after a frequency step", lol is not None, "")
    await bench.wait_ns(20)
    await bench.read(STATUS, strobe=False)
    await bench.wait_ns(20)
    verdict.check("lol held through a read without reg_re", level(dut.lol) == 1, f"lol {level(dut.lol)}")
    status = await bench.read(STATUS)
    verdict.check("STATUS read shows lol", status is not None and bool(status & 0x02), f"STATUS {status}")
    await bench.wait_ns(20)
    verdict.check("lol cleared by the STATUS read", level(dut.lol) == 0, f"lol {level(dut.lol)}")
    verdict.invariants(bench)


async def case_loss_of_lock(dut, verdict):
    bench = Bench(dut, record("ss"), 3.2e9, 0.5)
    await bench.start()
    locked = await cold_lock(bench, verdict, hold_ns=50)
    if locked is None:
        verdict.invariants(bench)
        return
    code = level(dut.code_m)
    bench.set_frequency(2.8e9)
    step = bench.now_ps()
    lol = await bench.wait_for("lol", 1, 1000)
    verdict.check("lol after four moves one way", lol is not None, "")
    if lol is not None:
        rows = bench.rows(step, lol)
        moves = [move for _, move in judges.code_moves([row[0] for row in rows], [row[2]["code_m"] for row in rows])]
        fine = moves[:next((position for position, move in enumerate(moves) if abs(move) > 1), len(moves))]
        verdict.figure("moves_before_restart", len(fine))
        verdict.check("restart on the fourth vote one way", fine == [1, 1, 1] and len(moves) > 3,
                      f"moves {moves}")
    await bench.wait_ns(60)
    codes = bench.series("code_m", step)
    verdict.check("search restarts", min(codes) < 8 and code >= 8, f"lowest {min(codes)} from {code}")
    relocked = await bench.wait_for("lock", 1, 1500)
    verdict.check("lock again at 2.8 GHz", relocked is not None, "")
    verdict.invariants(bench)


async def case_standby_mid_window(dut, verdict):
    bench = Bench(dut, record("ss"), 2.8e9, 0.5, reg_hz=50e6)
    await bench.start()
    await bench.reset()
    low, high = await bench.write_limits()
    window_ns = bench.window_ns
    await bench.wait_ns(1.5 * window_ns)
    start = bench.now_ps()
    # Standby starts in the middle of a window and outlasts a window and the watchdog's wait, so a
    # monitor that ran on through standby would see the stopped clock.
    await bench.enter_standby()
    await bench.wait_ns(1.6 * window_ns)
    await bench.leave_standby()
    await bench.wait_ns(3 * window_ns)
    oor = bench.series("oor", start)
    verdict.check("no oor through and after standby", oor.count(1) == 0, f"{oor.count(1)} periods with oor")
    verdict.check("lock after standby", level(dut.lock) == 1, "")
    verdict.invariants(bench)


async def case_reg_clock(dut, verdict, reg_hz):
    bench = Bench(dut, record("ss"), 2.8e9, 0.5, reg_hz=reg_hz)
    await bench.start()
    await bench.reset()
    low, high = judges.frequency_limits(reg_hz)
    verdict.figure("freq_min", low)
    verdict.figure("freq_max", high)
    await bench.write(FREQ_MIN, low)
    await bench.write(FREQ_MAX, high)
    window_ns = 64 / reg_hz * 1e9
    await bench.wait_ns(3 * window_ns)
    verdict.check("no oor at 2.8 GHz", bench.series("oor").count(1) == 0, f"count {judges.scaled_count(2.8e9, reg_hz):.1f}")
    verdict.check("lock at 2.8 GHz", level(dut.lock) == 1, "")
    bench.set_frequency(3.6e9)
    oor = await bench.wait_for("oor", 1, 4 * window_ns)
    verdict.check("oor at 3.6 GHz", oor is not None, f"count {judges.scaled_count(3.6e9, reg_hz):.1f}")
    verdict.invariants(bench)


CASES = {"reset": case_reset}
for _table in ("ss", "ff"):
    for _frequency in (2.4e9, 2.8e9, 3.2e9):
        for _duty in (0.40, 0.60):
            CASES[f"cold_{_table}_{_frequency / 1e9:.1f}g_{round(_duty * 100)}"] = (
                lambda dut, verdict, t=_table, f=_frequency, d=_duty: case_cold(dut, verdict, t, f, d))
CASES.update({
    "trap_two_periods": case_trap,
    "pipeline": case_pipeline,
    "stopped_clock": case_stopped_clock,
    "standby_duty_step": case_standby,
    "fast_lock_off": case_fast_lock_off,
    "preset_write": case_preset_write,
    "range_2.0g": lambda dut, verdict: case_out_of_range(dut, verdict, 2.0e9),
    "range_3.6g": lambda dut, verdict: case_out_of_range(dut, verdict, 3.6e9),
    "jump_2.4g_3.6g": case_jump,
    "calibration_fails": case_calibration_fails,
    "registers": case_registers,
    "loss_of_lock": case_loss_of_lock,
    "standby_mid_window": case_standby_mid_window,
    "reg_clk_50m": lambda dut, verdict: case_reg_clock(dut, verdict, 50e6),
    "reg_clk_200m": lambda dut, verdict: case_reg_clock(dut, verdict, 200e6),
})


@cocotb.test()
async def run_case(dut):
    name = os.environ["RTL_CASE"]
    verdict = Verdict(name)
    try:
        await CASES[name](dut, verdict)
    except judges.JudgeError as error:
        verdict.check("judged", False, f"undecided: {error}")
    verdict.write(os.environ["RTL_CASE_DIR"], BENCHES[-1] if BENCHES else None)
