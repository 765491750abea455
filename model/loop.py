from collections import deque
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from .params import CODE_MAX, PRESET_DUTIES, Corner


@dataclass
class Sample:
    dec: int  # retiming flop after this input edge, 1 = line short
    win: int
    master_error_ps: float
    phase_error_ps: float
    duty: float  # strobe duty of the period that starts at this edge
    duty_error: float
    vd_v: float  # vc - vr at this edge
    branches_on: bool


def sampled_level(master_delay_ps, offset_ps, period_ps, input_duty):
    """Master output at the reference edge: high when the line is slightly short of T."""
    return int(np.mod(-(master_delay_ps + offset_ps), period_ps) < input_duty * period_ps)


def pump_rates(corner: Corner, preset, branch_multiple):
    """d(vc - vr)/dt in V/s while the strobe is high and while it is low."""
    ip = corner.pump_current_a
    unit = ip * (1.0 + branch_multiple)
    sink = corner.preset_sinks[preset] * ip
    up_p = unit - (sink if preset > 2 else 0.0)
    down_p = unit - (sink if preset < 2 else 0.0)
    up_n = down_n = unit
    return (up_p + down_n) / corner.cap_f, -(down_p + up_n) / corner.cap_f


def lock_duty(corner: Corner, preset):
    """Duty at which the pumps balance with the branches off."""
    high, low = pump_rates(corner, preset, 0.0)
    return -low / (high - low)


def stage_shift(corner: Corner, drive_v):
    """Duty shift of the control stage at an amplifier output, limited to the range ends."""
    if corner.stage_curve is None:
        return float(np.clip(corner.kc_per_v * drive_v, corner.range_low, corner.range_high))
    drives, shifts = zip(*corner.stage_curve)
    return float(np.interp(drive_v, drives, shifts))


def stage_drive(corner: Corner, shift):
    """Amplifier output that gives a duty shift inside the range."""
    if corner.stage_curve is None:
        return shift / corner.kc_per_v
    drives, shifts = zip(*corner.stage_curve)
    return float(np.interp(shift, shifts, drives))


def lock_vd(corner: Corner, input_duty, preset):
    """vc - vr at lock, when the stage is inside its range."""
    shift = lock_duty(corner, preset) - input_duty - corner.centre_skew
    return -stage_drive(corner, shift) / corner.amp_gain


class DutyLoop:
    """Pumps on C, two-pole amplifier, control stage, VDDC and branch latch, one period a step."""

    def __init__(self, corner: Corner):
        self.corner = corner
        gain = corner.amp_gain
        w1 = 2 * np.pi * corner.amp_pole1_hz
        w2 = 2 * np.pi * corner.amp_pole2_hz

        # STATE SPACE, x = (vd, a1, a2)
        # The amplifier is taken as inverting, a = -A0 vd / ((1 + s/w1)(1 + s/w2)), and the stage
        # widens the strobe with a. In the circuit vctl rises with vc - vr and a higher vctl
        # narrows the strobe, so the two signs sit together in the stage there.
        self.matrix = np.array([[0.0, 0.0, 0.0],
                                [-gain * w1, -w1, 0.0],
                                [0.0, w2, -w2]])
        self.input = np.array([1.0, 0.0, 0.0])
        self.exact = abs(w1 - w2) < 1e-6 * max(w1, w2)
        if not self.exact:
            eigenvalues, vectors = np.linalg.eig(self.matrix)
            self.eigenvalues = eigenvalues.real
            self.vectors = vectors.real
            self.inverse = np.linalg.inv(self.vectors)
            self.input_modes = self.inverse @ self.input

        self.drive_low = stage_drive(corner, corner.range_low)
        self.drive_high = stage_drive(corner, corner.range_high)
        self.standby()

    def standby(self):
        self.state = np.array([self.corner.vdd_v, 0.0, 0.0])
        self.armed = True

    def set_state(self, vd_v, drive_v=None, armed=False):
        """Start from vd with the amplifier settled there, unless its output is given."""
        if drive_v is None:
            drive_v = np.clip(-self.corner.amp_gain * vd_v, self.drive_low, self.drive_high)
        self.state = np.array([vd_v, drive_v, drive_v])
        self.armed = armed

    @property
    def vd(self):
        return float(self.state[0])

    def propagate(self, state, rate, duration):
        """Exact solution over a phase of constant pump current."""
        if self.exact:
            augmented = np.zeros((4, 4))
            augmented[:3, :3] = self.matrix
            augmented[:3, 3] = self.input * rate
            return (expm(augmented * duration) @ np.append(state, 1.0))[:3]
        lam = self.eigenvalues * duration
        growth = np.exp(lam)
        still = np.abs(lam) < 1e-12
        integral = np.where(still, duration, np.expm1(lam) / np.where(still, 1.0, self.eigenvalues))
        modes = growth * (self.inverse @ state) + integral * self.input_modes * rate
        return self.vectors @ modes

    def branch_multiple(self, vd):
        corner = self.corner
        if abs(vd) <= corner.window_v:
            return 0.0
        return corner.branch_multiples[int(np.searchsorted(corner.region_edges_v, abs(vd)))]

    def duty(self, input_duty):
        corner = self.corner
        shift = stage_shift(corner, self.state[2])
        return float(np.clip(input_duty + corner.centre_skew + shift, 0.0, 1.0))

    def period(self, period_s, input_duty, preset, fl_en):
        """One strobe period: returns duty, win, branches on and vd at its start."""
        vd = self.vd
        win = abs(vd) <= self.corner.window_v
        if win:
            self.armed = False
        branches = bool(fl_en and self.armed and not win)
        multiple = self.branch_multiple(vd) if branches else 0.0

        duty = self.duty(input_duty)
        high, low = pump_rates(self.corner, preset, multiple)
        state = self.propagate(self.state, high, duty * period_s)
        state = self.propagate(state, low, (1.0 - duty) * period_s)

        # vc and vr stop at the rails, and the amplifier's output ends about where the stage does.
        state[0] = np.clip(state[0], -self.corner.vdd_v, self.corner.vdd_v)
        state[1:] = np.clip(state[1:], self.drive_low, self.drive_high)
        self.state = state
        return duty, int(win), branches, vd


class Plant:
    def __init__(self, corner: Corner, frequency_hz: float, input_duty: float):
        self.corner = corner
        self.delays_ps = corner.section_delays()
        self.frequency_hz = None
        self.input_duty = None
        self.set_input(frequency_hz, input_duty)

        # RESET STATE
        # Codes at the minimum and the duty loop as at standby exit, the product's own start.
        self.code_m = 0
        self.code_s = 0
        self.duty_loop = DutyLoop(corner)
        level = self.level()
        self.levels = deque([level] * corner.detector_latency_cycles,
                            maxlen=corner.detector_latency_cycles)

    def preload(self, code_m: int, code_s: int, vd_v: float, drive_v=None, armed=False):
        """Start at given codes with the pipeline full of their level and the duty loop at vd."""
        for name, value in (("code_m", code_m), ("code_s", code_s)):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= CODE_MAX:
                raise ValueError(f"{name} = {value!r} outside 0..{CODE_MAX}")
        self.code_m = int(code_m)
        self.code_s = int(code_s)
        self.levels = deque([self.level()] * self.corner.detector_latency_cycles,
                            maxlen=self.corner.detector_latency_cycles)
        self.duty_loop.set_state(float(vd_v), drive_v, armed)

    @property
    def period_ps(self):
        return 1e12 / self.frequency_hz

    def set_input(self, frequency_hz=None, input_duty=None):
        if frequency_hz is not None:
            if not 1e8 <= frequency_hz <= 1e11:
                raise ValueError(f"frequency_hz {frequency_hz} outside 0.1 to 100 GHz")
            self.frequency_hz = float(frequency_hz)
        if input_duty is not None:
            if not 0.0 < input_duty < 1.0:
                raise ValueError(f"input_duty {input_duty} outside 0 to 1")
            self.input_duty = float(input_duty)

    def master_delay_ps(self):
        return 4.0 * self.delays_ps[self.code_m]

    def slave_delay_ps(self):
        return float(self.delays_ps[self.code_s])

    def level(self):
        return sampled_level(self.master_delay_ps(), self.corner.detector_offset_ps,
                             self.period_ps, self.input_duty)

    def cycle(self, code_m: int, code_s: int, ld: int, fl_en: int, preset: int, stby: int) -> Sample:
        for name, value, top in (("code_m", code_m, CODE_MAX), ("code_s", code_s, CODE_MAX),
                                 ("ld", ld, 1), ("fl_en", fl_en, 1), ("preset", preset, 4),
                                 ("stby", stby, 1)):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
                raise ValueError(f"{name} = {value!r} outside 0..{top}")
        target = PRESET_DUTIES[preset]

        # STANDBY
        # No input edge reaches the sections or the detector, so codes, dec and the pipeline hold.
        if stby:
            self.duty_loop.standby()
            return Sample(dec=self.levels[0], win=0,
                          master_error_ps=self.master_error_ps(),
                          phase_error_ps=self.phase_error_ps(),
                          duty=0.0, duty_error=-target,
                          vd_v=self.duty_loop.vd, branches_on=False)

        # LINES AND DETECTOR
        # ld seen here was high over the period that ends at this edge, so the capture in it
        # applies to the edges launched from this edge on. The sense amplifier samples those at
        # the next reference edge and the retiming flop one edge later, so with L periods of
        # latency the new level shows on dec L - 1 calls after this one.
        if ld:
            self.code_m = int(code_m)
            self.code_s = int(code_s)
        self.levels.append(self.level())
        dec = self.levels[0]

        # DUTY LOOP
        duty, win, branches, vd = self.duty_loop.period(1.0 / self.frequency_hz, self.input_duty,
                                                        preset, fl_en)
        return Sample(dec=dec, win=win,
                      master_error_ps=self.master_error_ps(),
                      phase_error_ps=self.phase_error_ps(),
                      duty=duty, duty_error=duty - target,
                      vd_v=vd, branches_on=branches)

    def master_error_ps(self):
        return float(self.master_delay_ps() + self.corner.detector_offset_ps - self.period_ps)

    def phase_error_ps(self):
        return float(self.slave_delay_ps() - self.period_ps / 4.0)
