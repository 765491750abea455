import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np


class ParamError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd_v: float
    section_delay_ps: dict[int, float]  # measured codes, linear between
    detector_offset_ps: float  # added to the master delay before the decision
    detector_latency_cycles: int  # input periods from the capture period's start to dec
    pump_current_a: float  # Ip
    cap_f: float  # C on each of vc and vr
    amp_gain: float  # A0
    amp_pole1_hz: float
    amp_pole2_hz: float
    kc_per_v: float  # duty per volt of amplifier output
    centre_skew: float  # duty at balance from 50% input, minus 0.5
    range_low: float  # narrow end, relative to the centre
    range_high: float  # wide end, relative to the centre
    window_v: float  # half width of the lock window on vc - vr
    region_edges_v: tuple[float, ...]  # |vc - vr| where the branch multiple changes
    branch_multiples: tuple[float, ...]  # branch current / Ip per region, window side first
    preset_sinks: tuple[float, ...]  # sink / Ip for presets 0..4
    # The stage's measured duty shift against amplifier output, rising pairs from the narrow end to
    # the wide end. Without it the shift is kc_per_v times the output, clipped at the range ends.
    stage_curve: tuple[tuple[float, float], ...] | None = None

    def section_delays(self):
        codes = sorted(self.section_delay_ps)
        return np.interp(np.arange(CODE_MAX + 1), codes, [self.section_delay_ps[c] for c in codes])


FIELD_NAMES = tuple(f.name for f in fields(Corner))
OPTIONAL_FIELDS = ("stage_curve",)
CODE_MAX = 127
PRESET_DUTIES = (0.45, 0.475, 0.50, 0.525, 0.55)


# FIELD CHECKS

def _number(name, value, low=-math.inf, high=math.inf, open_low=False, open_high=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamError(f"{name}: expected a number, got {type(value).__name__}")
    value = float(value)
    if math.isnan(value) or math.isinf(value):
        raise ParamError(f"{name}: {value} is not a finite number")
    below = value <= low if open_low else value < low
    above = value >= high if open_high else value > high
    if below or above:
        raise ParamError(f"{name}: {value} outside its range {low} to {high}")
    return value


def _positive(name, value, high=math.inf):
    return _number(name, value, 0.0, high, open_low=True)


def _sequence(name, value, length=None):
    if not isinstance(value, (list, tuple)):
        raise ParamError(f"{name}: expected a list, got {type(value).__name__}")
    if length is not None and len(value) != length:
        raise ParamError(f"{name}: expected {length} entries, got {len(value)}")
    if not value:
        raise ParamError(f"{name}: empty")
    return value


def _delay_table(value):
    name = "section_delay_ps"
    if not isinstance(value, dict):
        raise ParamError(f"{name}: expected a table of code = delay, got {type(value).__name__}")
    table = {}
    for key, delay in value.items():
        if isinstance(key, bool):
            raise ParamError(f"{name}: code {key!r} is not an integer")
        if isinstance(key, str) and key.strip().isdigit():
            code = int(key)
        elif isinstance(key, int):
            code = key
        else:
            raise ParamError(f"{name}: code {key!r} is not an integer")
        if not 0 <= code <= CODE_MAX:
            raise ParamError(f"{name}: code {code} outside 0..{CODE_MAX}")
        if code in table:
            raise ParamError(f"{name}: code {code} given twice")
        table[code] = _positive(f"{name}[{code}]", delay, 1e4)
    for end in (0, CODE_MAX):
        if end not in table:
            raise ParamError(f"{name}: code {end} missing")
    codes = sorted(table)
    for lower, upper in zip(codes, codes[1:]):
        if table[upper] <= table[lower]:
            raise ParamError(f"{name}: delay falls from code {lower} to {upper}")
    return table


def _stage_curve(value, range_low, range_high):
    name = "stage_curve"
    points = _sequence(name, value)
    if len(points) < 2:
        raise ParamError(f"{name}: needs at least two points")
    curve = []
    for index, point in enumerate(points):
        pair = _sequence(f"{name}[{index}]", point, 2)
        curve.append((_number(f"{name}[{index}] drive", pair[0], -2.0, 2.0),
                      _number(f"{name}[{index}] shift", pair[1], -1.0, 1.0)))
    for (drive_a, shift_a), (drive_b, shift_b) in zip(curve, curve[1:]):
        if drive_b <= drive_a or shift_b <= shift_a:
            raise ParamError(f"{name}: drive and shift must both rise")
    if abs(curve[0][1] - range_low) > 1e-6 or abs(curve[-1][1] - range_high) > 1e-6:
        raise ParamError(f"{name}: must end at range_low and range_high")
    return tuple(curve)


def from_dict(data: dict) -> Corner:
    if not isinstance(data, dict):
        raise ParamError(f"corner record: expected a table, got {type(data).__name__}")
    missing = [name for name in FIELD_NAMES if name not in data and name not in OPTIONAL_FIELDS]
    if missing:
        raise ParamError(f"{missing[0]}: missing")
    extra = sorted(set(data) - set(FIELD_NAMES))
    if extra:
        raise ParamError(f"{extra[0]}: not a field of the corner record")

    name = data["name"]
    if not isinstance(name, str) or not name.strip():
        raise ParamError("name: expected a non-empty string")
    latency = data["detector_latency_cycles"]
    if isinstance(latency, bool) or not isinstance(latency, int):
        raise ParamError(f"detector_latency_cycles: expected an integer, got {type(latency).__name__}")
    if not 1 <= latency <= 32:
        raise ParamError(f"detector_latency_cycles: {latency} outside 1 to 32")

    range_low = _number("range_low", data["range_low"], -1.0, 0.0, open_low=True, open_high=True)
    range_high = _number("range_high", data["range_high"], 0.0, 1.0, open_low=True, open_high=True)
    window = _positive("window_v", data["window_v"], 1.0)

    edges = tuple(_positive(f"region_edges_v[{i}]", v, 2.0)
                  for i, v in enumerate(_sequence("region_edges_v", data["region_edges_v"])))
    if edges[0] <= window or any(b <= a for a, b in zip(edges, edges[1:])):
        raise ParamError("region_edges_v: must rise from beyond window_v")
    multiples = tuple(_number(f"branch_multiples[{i}]", v, 0.0, 1000.0)
                      for i, v in enumerate(_sequence("branch_multiples", data["branch_multiples"],
                                                      len(edges) + 1)))
    sinks = tuple(_number(f"preset_sinks[{i}]", v, 0.0, 1.0, open_high=True)
                  for i, v in enumerate(_sequence("preset_sinks", data["preset_sinks"], 5)))
    if sinks[2] != 0.0:
        raise ParamError("preset_sinks[2]: the 50% preset has no sink")

    curve = None
    if data.get("stage_curve") is not None:
        curve = _stage_curve(data["stage_curve"], range_low, range_high)

    corner = Corner(
        name=name,
        vdd_v=_number("vdd_v", data["vdd_v"], 0.3, 1.5),
        section_delay_ps=_delay_table(data["section_delay_ps"]),
        detector_offset_ps=_number("detector_offset_ps", data["detector_offset_ps"], -50.0, 50.0),
        detector_latency_cycles=latency,
        pump_current_a=_positive("pump_current_a", data["pump_current_a"], 1e-2),
        cap_f=_positive("cap_f", data["cap_f"], 1e-9),
        amp_gain=_positive("amp_gain", data["amp_gain"], 1e4),
        amp_pole1_hz=_positive("amp_pole1_hz", data["amp_pole1_hz"], 1e12),
        amp_pole2_hz=_positive("amp_pole2_hz", data["amp_pole2_hz"], 1e12),
        kc_per_v=_positive("kc_per_v", data["kc_per_v"], 100.0),
        centre_skew=_number("centre_skew", data["centre_skew"], -0.5, 0.5, True, True),
        range_low=range_low,
        range_high=range_high,
        window_v=window,
        region_edges_v=edges,
        branch_multiples=multiples,
        preset_sinks=sinks,
        stage_curve=curve,
    )
    return corner


def load(path) -> Corner:
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ParamError(f"{path}: not TOML ({error})") from error
    except OSError as error:
        raise ParamError(f"{path}: {error.strerror or error}") from error
    return from_dict(data)
