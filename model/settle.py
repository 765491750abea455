from dataclasses import dataclass

import numpy as np

from .loop import DutyLoop
from .params import PRESET_DUTIES, Corner

TOLERANCE = 0.015
HOLD_NS = 50.0


@dataclass
class Settling:
    settle_ns: float | None  # from the start to the first period after which every error stays inside
    window_entry_ns: float | None  # first period with win high
    final_error: float  # mean duty error over the last 16 periods
    final_win: int


def settled_index(errors, tolerance, hold_periods):
    """First index from which every error lies within tolerance, None unless that holds long enough."""
    outside = np.flatnonzero(np.abs(np.asarray(errors)) > tolerance)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if len(errors) - first < hold_periods:
        return None
    return first


def run_duty_loop(loop: DutyLoop, frequency_hz, input_duty, preset, fl_en, run_ns):
    period_s = 1.0 / frequency_hz
    target = PRESET_DUTIES[preset]
    errors, wins = [], []
    for _ in range(int(round(run_ns * 1e-9 / period_s))):
        duty, win, _, _ = loop.period(period_s, input_duty, preset, fl_en)
        errors.append(duty - target)
        wins.append(win)
    return np.array(errors), np.array(wins)


def _settling(errors, wins, frequency_hz, tolerance):
    period_ns = 1e9 / frequency_hz
    first = settled_index(errors, tolerance, int(np.ceil(HOLD_NS / period_ns)))
    entries = np.flatnonzero(wins)
    return Settling(settle_ns=None if first is None else first * period_ns,
                    window_entry_ns=float(entries[0] * period_ns) if entries.size else None,
                    final_error=float(np.mean(errors[-16:])), final_win=int(wins[-1]))


def settle_from_standby(corner: Corner, frequency_hz, input_duty, preset, fl_en,
                        tolerance=TOLERANCE, run_ns=1000.0) -> Settling:
    """Duty loop alone from standby exit (vc - vr = vdd, latch armed)."""
    loop = DutyLoop(corner)
    loop.standby()
    errors, wins = run_duty_loop(loop, frequency_hz, input_duty, preset, fl_en, run_ns)
    return _settling(errors, wins, frequency_hz, tolerance)


def settle_from_window_edge(corner: Corner, frequency_hz, input_duty, preset,
                            tolerance=TOLERANCE, run_ns=500.0) -> float | None:
    """Slower of the two window edges, amplifier settled there and the latch cleared."""
    times = []
    for edge in (corner.window_v, -corner.window_v):
        loop = DutyLoop(corner)
        loop.set_state(edge, armed=False)
        errors, wins = run_duty_loop(loop, frequency_hz, input_duty, preset, 1, run_ns)
        times.append(_settling(errors, wins, frequency_hz, tolerance).settle_ns)
    return worst(times)


def worst(times):
    """Longest settling; a case that never settled makes the whole figure None."""
    if any(time is None for time in times):
        return None
    return max(times)


def figures(corners, frequencies=(2.4e9, 3.2e9), input_duties=(0.4, 0.6), presets=(0, 4)):
    rows = []
    for corner in corners:
        for frequency in frequencies:
            for input_duty in input_duties:
                for preset in presets:
                    edge = settle_from_window_edge(corner, frequency, input_duty, preset)
                    for fl_en in (1, 0):
                        exit_run = settle_from_standby(corner, frequency, input_duty, preset, fl_en)
                        rows.append(dict(corner=corner.name, frequency_ghz=frequency / 1e9,
                                         input_duty=input_duty, preset=PRESET_DUTIES[preset],
                                         fl_en=fl_en, exit_ns=exit_run.settle_ns,
                                         entry_ns=exit_run.window_entry_ns, edge_ns=edge,
                                         final_error=exit_run.final_error,
                                         final_win=exit_run.final_win))
    return rows


def main():
    import sys

    from .params import load

    corners = [load(path) for path in sys.argv[1:]]
    if not corners:
        raise SystemExit("usage: python -m model.settle RECORD.toml ...")

    def show(value):
        return "none" if value is None else f"{value:.1f}"

    print("corner  GHz  input  preset  fl_en  exit_ns  window_entry_ns  window_edge_ns  "
          "final_error_pct  final_win")
    for row in figures(corners):
        print(f"{row['corner']:6}  {row['frequency_ghz']:.1f}  {row['input_duty']:.2f}   "
              f"{row['preset']:.3f}   {row['fl_en']}     {show(row['exit_ns']):>7}  "
              f"{show(row['entry_ns']):>15}  {show(row['edge_ns']):>14}  "
              f"{100 * row['final_error']:>15.3f}  {row['final_win']:>9}")


if __name__ == "__main__":
    main()
