"""Phase-domain model of the loop, with a sampled stepper that runs the control sequence one reference cycle at a time."""

import copy
import dataclasses
import json
import math
from pathlib import Path

import control
import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

F_REF = 62.5e6
RATIOS = tuple(range(8, 16))
BANDS = tuple(range(16))
TEMPERATURES = (-40.0, 125.0)
WINDOW = (0.45, 1.35)
PADE_ORDER = 6

# control sequence in reference cycles, shared with rtl/sevtile_ctrl.sv
BIAS_WAIT = 64
PRESET_WAIT = 24
TRIAL_SETTLE = 2
GATE = 64
READBACK = 3
TRIAL = TRIAL_SETTLE + GATE + READBACK
TARGET = GATE
CAL_TOLERANCE = 8
SETTLE = 128
LOCK_CYCLES = 64
RELOCK_CYCLES = 1024
REACQUIRE = 2048
FB_TIMEOUT = 4
DRIFT_FILTER = 8

# stepper
SUBSTEPS = 16
GRID_STEP = 0.002
# the preset switches settle both filter nodes in five time constants within PRESET_WAIT at ss
PRESET_TAU = 60e-9
RAMP_CYCLES = 4096
HOLD_CYCLES = 256


class ModelError(ValueError):
    """The parameters cannot give the figure asked for."""


@dataclasses.dataclass
class Parameters:
    icp: float
    mismatch: float
    tau_reset: float
    r1: float
    c1: float
    c2: float
    ldo_pole_hz: float
    vos: float
    vdd: float
    vlo: float
    vmid: float
    vhi: float
    curves: dict
    f_ref: float = F_REF
    corner: str = "tt"
    temp: float = 27.0

    def __post_init__(self):
        scalars = ("icp", "mismatch", "tau_reset", "r1", "c1", "c2", "ldo_pole_hz", "vos", "vdd", "vlo", "vmid", "vhi",
                   "f_ref", "temp")
        for name in scalars:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} is not a finite number: {value!r}")
        for name in ("icp", "tau_reset", "r1", "c1", "c2", "ldo_pole_hz", "vdd", "f_ref"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive")
        if not self.vlo < self.vmid < self.vhi < self.vdd:
            raise ModelError("the window trip points are out of order")
        if not isinstance(self.curves, dict) or not self.curves:
            raise ModelError("no tuning curves")
        curves = {}
        for temp, bands in self.curves.items():
            if not isinstance(bands, dict) or not bands:
                raise ModelError(f"no bands at {temp} C")
            table = {}
            for band, (volts, freqs) in bands.items():
                volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
                if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 2:
                    raise ModelError(f"band {band} at {temp} C needs matching voltage and frequency lists")
                if not np.all(np.isfinite(volts)) or np.any(np.diff(volts) <= 0):
                    raise ModelError(f"band {band} at {temp} C: voltages must rise")
                if np.any(freqs[np.isfinite(freqs)] <= 0):
                    raise ModelError(f"band {band} at {temp} C holds a frequency that is not positive")
                if np.count_nonzero(np.isfinite(freqs)) < 2:
                    raise ModelError(f"band {band} at {temp} C runs at fewer than two voltages")
                table[int(band)] = (volts, freqs)
            curves[float(temp)] = table
        bands = {frozenset(table) for table in curves.values()}
        if len(bands) != 1:
            raise ModelError("the temperatures hold different bands")
        self.curves = dict(sorted(curves.items()))
        self._splines = {}

    @property
    def bands(self):
        return tuple(sorted(next(iter(self.curves.values()))))

    @property
    def temperatures(self):
        return tuple(self.curves)

    def _spline(self, temp, band):
        key = (temp, band)
        if key not in self._splines:
            volts, freqs = self.curves[temp][band]
            running = np.isfinite(freqs)
            # a NaN below the lowest running point is a stopped ring, one elsewhere is a failed measurement
            if not np.all(running[np.argmax(running):]):
                raise ModelError(f"band {band} at {temp} C stops above a voltage where it runs")
            volts, freqs = volts[running], freqs[running]
            self._splines[key] = (PchipInterpolator(volts, freqs, extrapolate=False), volts, freqs)
        return self._splines[key]

    def _at(self, temp, band, vctrl, derivative):
        spline, volts, freqs = self._spline(temp, band)
        vctrl = np.asarray(vctrl, dtype=float)
        inside = (vctrl >= volts[0]) & (vctrl <= volts[-1])
        slope = (freqs[-1] - freqs[-2]) / (volts[-1] - volts[-2])
        if derivative:
            result = np.where(inside, spline(np.clip(vctrl, volts[0], volts[-1]), 1), 0.0)
            return np.where(vctrl > volts[-1], slope, result)
        result = np.where(inside, spline(np.clip(vctrl, volts[0], volts[-1])), 0.0)
        # linear beyond the top point, and a stopped ring below the lowest point where it runs
        return np.where(vctrl > volts[-1], freqs[-1] + slope * (vctrl - volts[-1]), result)

    def _blend(self, band, vctrl, temp, derivative):
        if band not in self.bands:
            raise ModelError(f"no band {band}")
        temps = self.temperatures
        if len(temps) == 1 or temp <= temps[0]:
            return self._at(temps[0], band, vctrl, derivative)
        if temp >= temps[-1]:
            return self._at(temps[-1], band, vctrl, derivative)
        upper = int(np.searchsorted(temps, temp))
        low, high = temps[upper - 1], temps[upper]
        share = (temp - low) / (high - low)
        below = self._at(low, band, vctrl, derivative)
        above = self._at(high, band, vctrl, derivative)
        mixed = (1 - share) * below + share * above
        if derivative:
            return mixed
        stopped = (self._at(low, band, vctrl, False) == 0) | (self._at(high, band, vctrl, False) == 0)
        return np.where(stopped, 0.0, mixed)

    def frequency(self, band, vctrl, temp):
        """Ring frequency (Hz), monotone cubic in VCTRL and linear in temperature between the measured ends."""
        result = self._blend(band, vctrl, temp, False)
        return float(result) if result.ndim == 0 else result

    def kvco(self, band, vctrl, temp):
        """Oscillator gain (Hz/V) against VCTRL."""
        result = self._blend(band, vctrl, temp, True)
        return float(result) if result.ndim == 0 else result

    def to_json(self, path, generator=None):
        data = {"generated_by": generator} if generator else {}
        data |= {field.name: getattr(self, field.name) for field in dataclasses.fields(self) if field.name != "curves"}
        data["curves"] = {f"{temp:g}": {str(band): [list(map(float, volts)), [None if math.isnan(f) else float(f) for f in freqs]]
                                        for band, (volts, freqs) in table.items()}
                          for temp, table in self.curves.items()}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"cannot read parameters from {path}: {error}") from error
        if not isinstance(data, dict):
            raise ModelError(f"{path} holds no parameter table")
        data.pop("generated_by", None)
        names = {field.name for field in dataclasses.fields(cls)}
        if unknown := set(data) - names:
            raise ModelError(f"{path}: unknown fields {sorted(unknown)}")
        try:
            curves = {float(temp): {int(band): (pair[0], [math.nan if f is None else f for f in pair[1]])
                                    for band, pair in table.items()}
                      for temp, table in data.pop("curves").items()}
            return cls(curves=curves, **data)
        except (KeyError, TypeError, ValueError, AttributeError, IndexError) as error:
            raise ModelError(f"{path}: {error}") from error


class LoopModel:
    """The linearised loop at one lock point: L(s) = I_CP Z(s) K_VCO / (N s) e^(-s T_ref/2) / (1 + s/w_LDO)."""

    def __init__(self, parameters, ratio, band, vctrl, temp):
        self.parameters = parameters
        self.ratio = ratio
        self.band = band
        self.vctrl = vctrl
        self.temp = temp
        self.kvco = parameters.kvco(band, vctrl, temp)
        if not self.kvco > 0:
            raise ModelError(f"no oscillator gain in band {band} at {vctrl:.3f} V")

    def impedance(self, unit=1.0):
        """Z(s) with s counted in units of unit rad/s."""
        p = self.parameters
        s = unit * control.tf("s")
        return (1 + s * p.r1 * p.c1) / (s * (p.c1 + p.c2) * (1 + s * p.r1 * p.c1 * p.c2 / (p.c1 + p.c2)))

    def sampling_delay(self, unit=1.0):
        return control.tf(*control.pade(0.5 * unit / self.parameters.f_ref, PADE_ORDER))

    def ldo(self, unit=1.0):
        s = unit * control.tf("s")
        return 1 / (1 + s / (2 * math.pi * self.parameters.ldo_pole_hz))

    def open_loop(self, unit=1.0):
        s = unit * control.tf("s")
        gain = self.parameters.icp * self.kvco / self.ratio
        return gain * self.impedance(unit) / s * self.sampling_delay(unit) * self.ldo(unit)

    def _margins(self):
        # margins are found with s in Mrad/s, since SI coefficients span too many decades for the root finder
        if not hasattr(self, "_found"):
            unit = 1e6
            _, phase_margin, _, _, crossover, _ = control.stability_margins(self.open_loop(unit))
            if not (math.isfinite(crossover) and crossover > 0 and math.isfinite(phase_margin)):
                raise ModelError("the open loop has no unity-gain crossing")
            self._found = crossover * unit / (2 * math.pi), phase_margin
        return self._found

    def bandwidth_hz(self):
        return self._margins()[0]

    def phase_margin_deg(self):
        return self._margins()[1]

    def ldo_pole_ratio(self):
        return self.parameters.ldo_pole_hz / self.bandwidth_hz()

    def closed_loop(self):
        """Feedback phase over reference phase."""
        return control.feedback(self.open_loop(), 1)

    def _response(self, system, f):
        return np.asarray(system(2j * math.pi * np.asarray(f, dtype=float)), dtype=complex)

    def reference_to_output(self, f):
        """Output phase over reference phase."""
        loop = self._response(self.open_loop(), f)
        return self.ratio * loop / (1 + loop)

    def vco_to_output(self, f):
        """Output phase over the ring's own phase noise (high-pass)."""
        return 1 / (1 + self._response(self.open_loop(), f))

    def pump_current_to_output(self, f):
        """Output phase (rad) over a noise current (A) at the pump output."""
        loop = self._response(self.open_loop(), f)
        return 2 * math.pi * self.ratio / self.parameters.icp * loop / (1 + loop)

    def vctrl_to_output(self, f):
        """Output phase (rad) over a noise voltage (V) at VCTRL, carried through the LDO."""
        f = np.asarray(f, dtype=float)
        loop = self._response(self.open_loop(), f)
        ldo = self._response(self.ldo(), f)
        return 2 * math.pi * self.kvco * ldo / (2j * math.pi * f) / (1 + loop)

    def vreg_to_output(self, f):
        """Output phase (rad) over a noise voltage (V) on VREG, after the LDO."""
        f = np.asarray(f, dtype=float)
        loop = self._response(self.open_loop(), f)
        return 2 * math.pi * self.kvco / (2j * math.pi * f) / (1 + loop)

    def filter_impedance(self, f):
        return self._response(self.impedance(), f)


@dataclasses.dataclass
class Cycle:
    fb_edges: list
    hi: bool
    lo: bool
    vctrl: float
    freq_hz: float


class Plant:
    """Pump, filter, LDO, ring and divider stepped one reference cycle per call, the PFD included."""

    def __init__(self, parameters, temp, ratio=15, band=8, vctrl=None):
        self.parameters = parameters
        self.temp = temp
        self.ratio = ratio
        self.band = band
        self.vctrl = parameters.vmid if vctrl is None else vctrl
        self.vc1 = self.vctrl
        self.vring = self.vctrl
        self.phase = 0.0
        self.phase_error = 0.0
        self.up = self.down = False
        self.reset_at = None
        self.cycles = 0
        self._tables = {}
        self._last = None
        self._grid = np.arange(0.0, parameters.vdd + GRID_STEP, GRID_STEP)

    def _table(self, band, temp):
        if self._last is not None and self._last[0] == (band, temp):
            return self._last[1]
        temps = self.parameters.temperatures
        if len(temps) == 1 or temp <= temps[0] or temp >= temps[-1]:
            edge = temps[0] if temp <= temps[0] else temps[-1]
            pair, share = (edge, edge), 0.0
        else:
            upper = int(np.searchsorted(temps, temp))
            pair = temps[upper - 1], temps[upper]
            share = (temp - pair[0]) / (pair[1] - pair[0])
        columns = []
        for end in pair:
            if (band, end) not in self._tables:
                self._tables[(band, end)] = self.parameters.frequency(band, self._grid, end)
            columns.append(self._tables[(band, end)])
        stopped = (columns[0] == 0) | (columns[1] == 0)
        table = np.where(stopped, 0.0, (1 - share) * columns[0] + share * columns[1]).tolist()
        self._last = ((band, temp), table)
        return table

    def frequency(self):
        return self._lookup(self._table(self.band, self.temp), self.vring)

    def _lookup(self, table, volts):
        place = volts / GRID_STEP
        index = min(max(int(place), 0), len(table) - 2)
        share = min(max(place - index, 0.0), 1.0)
        return table[index] + (table[index + 1] - table[index]) * share

    def _advance(self, current, span):
        """Filter nodes and the LDO's lagging output after span seconds of constant pump current."""
        p = self.parameters
        total = p.c1 + p.c2
        charge = p.c1 * self.vc1 + p.c2 * self.vctrl + current * span
        final = current * p.r1 * p.c1 / total
        difference = final + (self.vctrl - self.vc1 - final) * math.exp(-span * total / (p.r1 * p.c1 * p.c2))
        vctrl = min(max((charge + p.c1 * difference) / total, 0.0), p.vdd)
        vc1 = min(max((charge - p.c2 * difference) / total, 0.0), p.vdd)
        omega = 2 * math.pi * p.ldo_pole_hz
        rate = (vctrl - self.vctrl) / span if span > 0 else 0.0
        vring = vctrl - rate / omega + (self.vring - self.vctrl + rate / omega) * math.exp(-omega * span)
        return vctrl, vc1, vring

    def step(self, en, pfd_en, preset, band, ratio):
        p = self.parameters
        period = 1 / p.f_ref
        self.band, self.ratio = band, ratio
        table = self._table(band, self.temp)
        source, sink = p.icp + p.mismatch / 2, p.icp - p.mismatch / 2
        closed = pfd_en and not preset and en
        if not closed:
            self.up = self.down = False
            self.reset_at = None
        elif not self.up:
            self.up = True
            if self.down:
                self.reset_at = p.tau_reset

        edges = []
        time = 0.0
        while time < period:
            span = min(period - time, period / SUBSTEPS)
            if self.reset_at is not None:
                span = min(span, max(self.reset_at - time, 0.0))
            current = (source if self.up else 0.0) - (sink if self.down else 0.0)
            if preset and en:
                current = 0.0
            vctrl, vc1, vring = self._advance(current, span)
            if en:
                rate = 0.5 * (self._lookup(table, self.vring) + self._lookup(table, vring)) / ratio
            else:
                rate = 0.0
            target = math.floor(self.phase) + 1
            if rate > 0 and self.phase + rate * span >= target:
                span = (target - self.phase) / rate
                self.vctrl, self.vc1, self.vring = self._advance(current, span)
                self.phase = float(target)
                time += span
                edges.append(time)
                if closed and not self.down:
                    self.down = True
                    if self.up:
                        self.reset_at = time + p.tau_reset
            else:
                self.vctrl, self.vc1, self.vring = vctrl, vc1, vring
                self.phase += rate * span
                time += span
            if self.reset_at is not None and time >= self.reset_at:
                self.up = self.down = False
                self.reset_at = None
        if self.reset_at is not None:
            self.reset_at -= period

        # preset switches pull both filter nodes to VMID
        if preset and en:
            decay = math.exp(-period / PRESET_TAU)
            self.vctrl = p.vmid + (self.vctrl - p.vmid) * decay
            self.vc1 = p.vmid + (self.vc1 - p.vmid) * decay

        self.cycles += 1
        self.phase_error = (self.phase - round(self.phase)) * 2 * math.pi
        return Cycle(edges, self.vctrl > p.vhi, self.vctrl < p.vlo, self.vctrl, self._lookup(table, self.vring))


class Sequencer:
    """The control sequence after START, as the logic runs it, in reference cycles."""

    def __init__(self, plant, ratio):
        self.plant = plant
        self.ratio = ratio
        self.cycles = 0
        self.band = plant.band
        self.count = 0
        self.failed = False

    def _step(self, pfd_en, preset, band):
        self.cycles += 1
        return self.plant.step(True, pfd_en, preset, band, self.ratio)

    def preset(self):
        for _ in range(PRESET_WAIT):
            self._step(False, True, self.band)

    def trial(self, band):
        for _ in range(TRIAL_SETTLE):
            self._step(False, True, band)
        count = sum(len(self._step(False, True, band).fb_edges) for _ in range(GATE))
        for _ in range(READBACK):
            self._step(False, True, band)
        return count

    def search(self):
        """Binary search MSB first, then the nearer of the two bands that bracket the target."""
        code, counts = 0, {}
        for bit in (8, 4, 2, 1):
            counts[code | bit] = self.trial(code | bit)
            if counts[code | bit] > TARGET:
                code |= bit
        if code == 0:
            counts[0] = self.trial(0)
        bracket = [band for band in (code, code + 1) if band in counts]
        self.band = min(bracket, key=lambda band: abs(counts[band] - TARGET))
        self.count = counts[self.band]
        self.failed = abs(self.count - TARGET) > CAL_TOLERANCE
        return self.band, self.count, self.failed

    def acquire(self, limit=SETTLE + REACQUIRE):
        """Close the loop and count to LOCK. Returns True once LOCK is asserted, False if it never is within limit cycles."""
        for _ in range(SETTLE):
            self._step(True, False, self.band)
        difference, within = 0, 0
        for _ in range(limit - SETTLE):
            difference += 1 - len(self._step(True, False, self.band).fb_edges)
            if abs(difference) >= 2:
                difference, within = 0, 0
                continue
            within += 1
            if within >= LOCK_CYCLES:
                return True
        return False

    def start(self):
        """Preset, search and acquisition. Returns True when LOCK is asserted."""
        self.preset()
        self.search()
        if self.failed:
            return False
        return self.acquire()


def calibrate(parameters, ratio, temp):
    """(band, count, failed) of the band search at one ratio and temperature."""
    sequencer = Sequencer(Plant(parameters, temp, ratio), ratio)
    sequencer.preset()
    return sequencer.search()


def lock_vctrl(parameters, ratio, band, temp):
    target = ratio * parameters.f_ref

    def error(volts):
        return parameters.frequency(band, volts, temp) - target

    low, high = 0.0, parameters.vdd
    volts = np.linspace(low, high, 181)
    values = np.asarray(parameters.frequency(band, volts, temp)) - target
    above = np.flatnonzero(values >= 0)
    if above.size == 0 or above[0] == 0:
        raise ModelError(f"band {band} does not reach {target / 1e6:.1f} MHz at {temp} C")
    return brentq(error, volts[above[0] - 1], volts[above[0]], xtol=1e-6)


def lock_point(parameters, ratio, temp):
    """(band, vctrl, vc1, vreg) of the locked loop after the band search; the C1 node carries no steady current."""
    band, _, failed = calibrate(parameters, ratio, temp)
    if failed:
        raise ModelError(f"calibration fails at N = {ratio}, {temp} C")
    vctrl = lock_vctrl(parameters, ratio, band, temp)
    return band, vctrl, vctrl, vctrl + parameters.vos


def loop_model(parameters, ratio, temp):
    band, vctrl, _, _ = lock_point(parameters, ratio, temp)
    return LoopModel(parameters, ratio, band, vctrl, temp)


def recentre(parameters, ratio, band, bandwidth=3.5e6, zero_share=1 / 6, pole_share=7.0, temp=None):
    """R1, C1 and C2 that put the unity-gain frequency at the design centre, the zero at w_c/6 and the shunt pole at 7 w_c."""
    temp = parameters.temp if temp is None else temp
    vctrl = lock_vctrl(parameters, ratio, band, temp)
    kvco = parameters.kvco(band, vctrl, temp)
    crossing = 2 * math.pi * bandwidth
    zero, pole = zero_share * crossing, pole_share * crossing
    ldo = abs(1 / (1 + 1j * crossing / (2 * math.pi * parameters.ldo_pole_hz)))
    shape = abs((1 + 1j * crossing / zero) / (1 + 1j * crossing / pole))
    total = parameters.icp * kvco / ratio * shape * ldo / crossing ** 2
    c1 = total * (1 - zero / pole)
    c2 = total * zero / pole
    return 1 / (zero * c1), c1, c2


def ramp(parameters, ratio, start, end, cycles=RAMP_CYCLES):
    """Calibrate and lock at start, ramp to end without a band change. Returns (least margin to the window in V, lock held)."""
    plant = Plant(parameters, start, ratio)
    sequencer = Sequencer(plant, ratio)
    if not sequencer.start():
        margin = min(plant.vctrl - WINDOW[0], WINDOW[1] - plant.vctrl)
        return -abs(margin), False
    margin = math.inf
    difference = 0
    for index in range(cycles + HOLD_CYCLES):
        plant.temp = start + (end - start) * min(index / cycles, 1.0)
        cycle = plant.step(True, True, False, sequencer.band, ratio)
        difference += 1 - len(cycle.fb_edges)
        margin = min(margin, cycle.vctrl - WINDOW[0], WINDOW[1] - cycle.vctrl)
        if abs(difference) >= 2:
            return -abs(margin), False
    return margin, True


def relock_cycles(parameters, temp, before, after):
    """Cycles from START with the new ratio to LOCK, from a loop locked at the old one; None if LOCK never returns."""
    plant = Plant(parameters, temp, before)
    if not Sequencer(plant, before).start():
        raise ModelError(f"no lock at N = {before}, {temp} C before the ratio change")
    sequencer = Sequencer(plant, after)
    return sequencer.cycles if sequencer.start() else None


def phase_step(parameters, ratio, temp, step, cycles=256, settle=512):
    """FB-minus-REF offset (s) at each reference edge after the reference is delayed by step seconds, from lock.

    Returns (time after the step, offset less the offset held before it)."""
    plant = Plant(parameters, temp, ratio)
    sequencer = Sequencer(plant, ratio)
    if not sequencer.start():
        raise ModelError(f"no lock at N = {ratio}, {temp} C")
    period = 1 / parameters.f_ref
    edges = []
    sign = 1.0
    for index in range(settle + cycles + 2):
        # a later reference is an earlier feedback edge against the cycle's own REF edge, from the next REF edge on
        if index == settle:
            # FB locks next to REF, so its phase sits next to a wrap at the cycle's end, and a step across the wrap
            # would skip or repeat an edge; there the opposite step is taken and its response negated, the loop
            # being linear
            increment = step * plant.frequency() / ratio
            if not 0 <= plant.phase - math.floor(plant.phase) + increment < 1:
                sign = -1.0
            plant.phase += sign * increment
        edges += [index * period + edge for edge in plant.step(True, True, False, sequencer.band, ratio).fb_edges]
    edges = np.array(edges)
    # an earlier FB edge first meets the next REF edge, a later one this cycle's own
    first = settle + 1 if sign * step > 0 else settle
    references = np.r_[np.arange(settle - 64, settle), np.arange(first, first + cycles)] * period
    offsets = edges[np.abs(edges[None, :] - references[:, None]).argmin(axis=1)] - references
    if np.any(np.abs(offsets) > period / 2):
        raise ModelError("a reference edge has no feedback edge within half a period")
    return np.arange(cycles) * period, sign * (offsets[64:] - np.mean(offsets[:64]))


def least(values):
    """Key of the smallest value; the first such key on a tie."""
    if not values:
        raise ModelError("nothing to pick a worst from")
    return min(values, key=values.get)


def most(values):
    """Key of the largest value; the first such key on a tie."""
    if not values:
        raise ModelError("nothing to pick a worst from")
    return max(values, key=values.get)


def relock_us(parameters, temp, ratios=RATIOS):
    """Longest relock over every ratio change (us) and the changes that never relocked."""
    cycles, stuck = {}, []
    for before in ratios:
        plant = Plant(parameters, temp, before)
        if not Sequencer(plant, before).start():
            raise ModelError(f"no lock at N = {before}, {temp} C before the ratio change")
        for after in ratios:
            if after == before:
                continue
            sequencer = Sequencer(copy.deepcopy(plant), after)
            locked = sequencer.start()
            cycles[(before, after)] = sequencer.cycles
            if not locked:
                stuck.append((before, after))
    return cycles[most(cycles)] / parameters.f_ref * 1e6, stuck


def report(parameters):
    """The model's rows at the parameters' own corner, and notes on how each was reached."""
    figures, notes = {}, []
    temp = parameters.temp

    # lock points and the linear loop
    bandwidths = {}
    for ratio in RATIOS:
        try:
            loop = loop_model(parameters, ratio, temp)
        except ModelError as error:
            notes.append(f"N = {ratio}: {error}")
            continue
        bandwidths[ratio] = loop.bandwidth_hz()
        notes.append(f"N = {ratio:2d}: band {loop.band:2d}, VCTRL {loop.vctrl:.3f} V, K_VCO {loop.kvco / 1e6:.0f} MHz/V, "
                     f"bandwidth {loop.bandwidth_hz() / 1e6:.3f} MHz, phase margin {loop.phase_margin_deg():.1f} deg")
        if ratio in (8, 15):
            figures[f"bandwidth_n{ratio}_mhz"] = loop.bandwidth_hz() / 1e6
            figures[f"phase_margin_n{ratio}_deg"] = loop.phase_margin_deg()
    if len(bandwidths) == len(RATIOS):
        widest = most(bandwidths)
        figures["ldo_pole_ratio"] = parameters.ldo_pole_hz / bandwidths[widest]
        notes.append(f"highest bandwidth at N = {widest}")

    # band search at both temperature ends
    failures = 0
    for end in TEMPERATURES:
        for ratio in RATIOS:
            band, count, failed = calibrate(parameters, ratio, end)
            failures += failed
            if failed:
                notes.append(f"calibration fails at N = {ratio}, {end:g} C: band {band} counts {count} against {TARGET}")
    figures["calibration_failures"] = failures

    # ramps between the ends without a band change
    for name, (start, end) in (("cold", TEMPERATURES), ("hot", TEMPERATURES[::-1])):
        margins = {}
        for ratio in RATIOS:
            margin, held = ramp(parameters, ratio, start, end)
            margins[ratio] = margin
            if not held:
                notes.append(f"lock lost in the ramp from {start:g} C at N = {ratio}")
        worst = least(margins)
        figures[f"ramp_from_{name}_margin_mv"] = margins[worst] * 1e3
        notes.append(f"ramp from {start:g} C: least margin {margins[worst] * 1e3:.1f} mV at N = {worst}")

    # ratio changes
    try:
        longest, stuck = relock_us(parameters, temp)
    except ModelError as error:
        notes.append(str(error))
    else:
        figures["relock_us"] = longest
        for before, after in stuck:
            notes.append(f"no LOCK after the change from N = {before} to {after} within {SETTLE + REACQUIRE} cycles "
                         "of closing the loop, so relock_us is a lower bound")
    return figures, notes
