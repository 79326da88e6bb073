"""Figures that the benches compute from simulated waveforms and tables."""

import math

import numpy as np

WINDOW = (0.45, 1.35)


class MeasureError(ValueError):
    """The input cannot give the figure asked for."""


def _series(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, values


def crossings(time, values, level, rising=True):
    """Times where the waveform crosses level in one direction, by linear interpolation."""
    time, values = _series(time, values)
    above = values >= level
    if rising:
        found = np.flatnonzero(~above[:-1] & above[1:])
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])
    low, high = values[found], values[found + 1]
    share = (level - low) / (high - low)
    return time[found] + share * (time[found + 1] - time[found])


def frequency(time, values, level, cycles=None):
    """Mean frequency over whole cycles between rising crossings, optionally the last cycles only."""
    edges = crossings(time, values, level)
    if cycles is not None:
        edges = edges[-(cycles + 1):]
    if edges.size < 2:
        raise MeasureError("fewer than two rising edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_offsets(reference_edges, feedback_edges, period):
    """(reference edge, feedback minus reference) for each reference edge with a feedback edge within half a period."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if period <= 0:
        raise MeasureError("the period must be positive")
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise MeasureError("no edges to pair")
    nearest = np.clip(np.searchsorted(feedback_edges, reference_edges), 1, feedback_edges.size - 1)
    before, after = feedback_edges[nearest - 1], feedback_edges[nearest]
    chosen = np.where(np.abs(before - reference_edges) <= np.abs(after - reference_edges), before, after)
    if feedback_edges.size == 1:
        chosen = np.full_like(reference_edges, feedback_edges[0])
    offsets = chosen - reference_edges
    kept = np.abs(offsets) <= period / 2
    return reference_edges[kept], offsets[kept]


def lock_state(reference_edges, offsets, period, bound, cycles, vctrl_range=None, window=WINDOW):
    """Locked when each of the last cycles has a feedback edge within bound of the reference edge, and VCTRL stays in the window.

    Returns (locked, mean offset of those cycles, their spread)."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if reference_edges.size < cycles:
        return False, math.nan, math.nan
    last = reference_edges[-1]
    paired = reference_edges >= last - (cycles - 0.5) * period
    if np.count_nonzero(paired) < cycles:
        return False, math.nan, math.nan
    tail = offsets[paired][-cycles:]
    held = bool(np.all(np.abs(tail) <= bound))
    if vctrl_range is not None:
        low, high = vctrl_range
        held = held and window[0] <= low and high <= window[1]
    return held, float(np.mean(tail)), float(np.ptp(tail))


def tone(time, values, frequency_hz, periods):
    """Amplitude of the component at frequency_hz over the last whole periods, by a single-bin DFT of the resampled waveform."""
    time, values = _series(time, values)
    if periods < 1 or frequency_hz <= 0:
        raise MeasureError("needs at least one period of a positive frequency")
    span = periods / frequency_hz
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"the waveform is shorter than {periods} periods")
    points = 64 * periods
    grid = time[-1] - span + np.arange(points) * span / points
    sampled = np.interp(grid, time, values)
    phasor = np.exp(-2j * np.pi * frequency_hz * grid)
    return float(2 * abs(np.mean(sampled * phasor)))


def spur_dbc(ripple_volts, gain_hz_per_volt, reference_hz):
    """Reference sideband of a clock frequency-modulated by ripple on its control, narrowband FM."""
    if ripple_volts < 0 or reference_hz <= 0:
        raise MeasureError("ripple must be non-negative and the reference frequency positive")
    index = abs(gain_hz_per_volt) * ripple_volts / reference_hz
    if index == 0:
        return -math.inf
    return 20 * math.log10(index / 2)


def mean_power(time, volts, amps, periods_start, periods_stop):
    """Mean of volts times the current into the circuit, over a span that should hold whole periods."""
    time, volts = _series(time, volts)
    _, amps = _series(time, amps)
    if not periods_start < periods_stop:
        raise MeasureError("the span is empty")
    if periods_start < time[0] or periods_stop > time[-1]:
        raise MeasureError("the span runs past the waveform")
    grid = np.linspace(periods_start, periods_stop, 20001)
    power = np.interp(grid, time, volts) * np.interp(grid, time, amps)
    return float(np.trapezoid(power, grid) / (periods_stop - periods_start))


def interpolate(points, values, at):
    """Linear interpolation inside a table; outside it is an error."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.size < 2 or points.shape != values.shape or np.any(np.diff(points) <= 0):
        raise MeasureError("the table needs two or more rising points")
    if not points[0] <= at <= points[-1]:
        raise MeasureError(f"{at} lies outside the table's {points[0]}..{points[-1]}")
    return float(np.interp(at, points, values))


def tau_mis(source, sink, reset_seconds):
    """Static phase error that pump mismatch gives, as feedback minus reference edge time."""
    current = (source + sink) / 2
    if current <= 0:
        raise MeasureError("the pump current must be positive")
    return -(source - sink) / current * reset_seconds


def band_table(table):
    """Each band's (lowest, highest) frequency of a {band: [(vctrl, MHz), ...]} table.

    A point with no clock (NaN) is left out, and a band needs two points with a clock."""
    if not table:
        raise MeasureError("the tuning table is empty")
    spans = {}
    for band, points in table.items():
        frequencies = [mhz for _, mhz in points if math.isfinite(mhz)]
        if len(frequencies) < 2 or min(frequencies) <= 0:
            raise MeasureError(f"band {band} gives a clock at fewer than two voltages")
        spans[band] = (min(frequencies), max(frequencies))
    return spans


def clock_floor(table):
    """The lowest VCTRL from which every band gives a clock at every tabled voltage above."""
    floor = -math.inf
    for points in table.values():
        dead = [volt for volt, mhz in points if not math.isfinite(mhz)]
        running = [volt for volt, mhz in points if math.isfinite(mhz)]
        if dead and running and max(dead) > min(running):
            raise MeasureError("a band stops at a voltage above one where it runs")
        floor = max(floor, min(running, default=math.inf))
    return floor


def coverage(table):
    """Lowest and highest frequency over every band, and the least overlap of adjacent bands as a share of the narrower band."""
    spans = band_table(table)
    bands = sorted(spans)
    lowest = min(low for low, _ in spans.values())
    highest = max(high for _, high in spans.values())
    overlaps = []
    for first, second in zip(bands, bands[1:]):
        (low_a, high_a), (low_b, high_b) = spans[first], spans[second]
        common = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise MeasureError(f"band {first} or {second} does not tune")
        overlaps.append(100 * common / narrower)
    return lowest, highest, min(overlaps) if overlaps else math.nan


def operating_point(table, target_mhz, centre):
    """Band and VCTRL that put the ring at target_mhz with VCTRL nearest the centre, and the gain there in MHz/V."""
    best = None
    for band, points in sorted(table.items()):
        points = sorted(points)
        volts = [volt for volt, _ in points]
        frequencies = [mhz for _, mhz in points]
        for index in range(len(points) - 1):
            low, high = sorted(frequencies[index:index + 2])
            if low <= target_mhz <= high and frequencies[index + 1] != frequencies[index]:
                slope = (frequencies[index + 1] - frequencies[index]) / (volts[index + 1] - volts[index])
                volt = volts[index] + (target_mhz - frequencies[index]) / slope
                if best is None or abs(volt - centre) < abs(best[1] - centre):
                    best = (band, volt, slope)
    if best is None:
        raise MeasureError(f"no band reaches {target_mhz} MHz")
    return best


def band_centring(vmid, low_mhz=500.0, high_mhz=937.5):
    """Margins of band 0 above high_mhz and of the slowest band below low_mhz at VMID, each in its own band step.

    The step of an end band is its frequency difference from the adjacent band at the same voltage."""
    if len(vmid) < 2:
        raise MeasureError("centring needs at least two bands")
    bands = sorted(vmid)
    fastest, slowest = bands[0], bands[-1]
    for band in (fastest, bands[1], bands[-2], slowest):
        if not math.isfinite(vmid[band]) or vmid[band] <= 0:
            raise MeasureError(f"band {band} gives no clock at VMID")
    fast_step = vmid[fastest] - vmid[bands[1]]
    slow_step = vmid[bands[-2]] - vmid[slowest]
    if fast_step <= 0 or slow_step <= 0:
        raise MeasureError("the end bands do not slow down with the band code")
    return (vmid[fastest] - high_mhz) / fast_step, (low_mhz - vmid[slowest]) / slow_step


def tracking_error(points, vmid, top):
    """Largest |(VREG - VCTRL) - V_OS| over VCTRL up to top, with V_OS taken at VMID; returns (error, V_OS) in volts."""
    points = sorted(points)
    if not points:
        raise MeasureError("no VREG points")
    if any(not (math.isfinite(vctrl) and math.isfinite(vreg)) for vctrl, vreg in points):
        raise MeasureError("a VREG point is not finite")
    middle = [vreg - vctrl for vctrl, vreg in points if abs(vctrl - vmid) < 1e-6]
    if len(middle) != 1:
        raise MeasureError(f"no single point at VMID = {vmid} V")
    inside = [vreg - vctrl for vctrl, vreg in points if vctrl <= top + 1e-6]
    if len(inside) < 2 or max(vctrl for vctrl, _ in points) < top - 1e-6:
        raise MeasureError(f"the points do not reach up to {top} V")
    offset = middle[0]
    return max(abs(value - offset) for value in inside), offset


def division_errors(clock_edges, divided_edges, ratio, periods):
    """Divided periods that do not last ratio clock periods, counting missing periods as errors.

    Each divided period is divided by the mean clock period inside it and rounded, so that a
    divided edge that lands on a clock edge (a divider delay near a whole clock period) is not
    read as a lost or extra clock edge. A period whose clock edges inside are more than one away
    from ratio (a clock that stopped or ran in bursts) is an error too. The last periods are
    judged, so that the divider's start-up is left out."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if ratio < 1 or periods < 1:
        raise MeasureError("ratio and periods must be positive")
    if np.any(np.diff(clock_edges) <= 0) or np.any(np.diff(divided_edges) <= 0):
        raise MeasureError("edge times must rise")
    judged = divided_edges[-(periods + 1):]
    errors = periods + 1 - judged.size
    for start, stop in zip(judged, judged[1:]):
        inside = clock_edges[(clock_edges >= start) & (clock_edges <= stop)]
        if inside.size < 2 or abs(inside.size - ratio) > 1:
            errors += 1
            continue
        clock_period = (inside[-1] - inside[0]) / (inside.size - 1)
        errors += round((stop - start) / clock_period) != ratio
    return int(errors)


def following(edges, later, limit):
    """For each edge, the first of the later edges at or after it and within limit; a missing one is an error."""
    edges = np.asarray(edges, dtype=float)
    later = np.asarray(later, dtype=float)
    if edges.size == 0 or later.size == 0:
        raise MeasureError("no edges to follow")
    if np.any(np.diff(later) <= 0):
        raise MeasureError("the later edges must rise in time")
    index = np.searchsorted(later, edges)
    if np.any(index >= later.size):
        raise MeasureError("an edge has no later edge after it")
    found = later[index]
    if np.any(found - edges > limit):
        raise MeasureError(f"an edge has no later edge within {limit:.3g} s")
    return found


def pump_timing(reference, feedback, up, down, period):
    """Mean lead at the pump's inputs and mean skew from the PFD's pins to them, over paired REF and FB edges.

    reference and feedback are the paired rising edges at the PFD's input pins, up and down every rising edge of
    UP and DN. The lead is DN rise minus UP rise and the skew is REF pin to UP rise minus FB pin to DN rise, so
    that lead plus skew is the mean FB-minus-REF offset at the pins. Returns (lead, skew) in seconds."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.shape != feedback.shape or reference.size == 0:
        raise MeasureError("the reference and feedback edges must pair one to one")
    if np.any(np.abs(feedback - reference) > period / 4):
        raise MeasureError("a feedback edge lies more than a quarter period from its reference edge")
    rise_up = following(reference, up, period / 4)
    rise_down = following(feedback, down, period / 4)
    lead = float(np.mean(rise_down - rise_up))
    skew = float(np.mean((rise_up - reference) - (rise_down - feedback)))
    return lead, skew


def charge_per_cycle(time, current, start, stop, period):
    """Mean charge per period of a current over a span of whole periods, trapezoidal on the simulator's points."""
    time, current = _series(time, current)
    if period <= 0 or not start < stop:
        raise MeasureError("needs a positive period and a span")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the span runs past the waveform")
    cycles = (stop - start) / period
    if abs(cycles - round(cycles)) > 1e-6 * cycles:
        raise MeasureError(f"the span holds {cycles:.4f} periods, not a whole number")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / round(cycles))


def offset_parts(offset, lead, skew, charge, current):
    """Parts of a locked loop's static offset, each as FB minus REF at the PFD's pins in seconds.

    offset is the mean FB-minus-REF offset at the pins, lead and skew come from pump_timing, charge is the pump's
    net output charge per reference cycle (positive into the filter) and current is I_CP. An ideal pump would
    deliver current times lead per cycle, so the pump part, lead less charge over current, is the lead at the
    pump's inputs at which it would deliver no net charge. The rest is what neither the pump nor the skew
    accounts for: the net charge that the pump does deliver, as time over I_CP."""
    if not current > 0:
        raise MeasureError("I_CP must be positive")
    values = (offset, lead, skew, charge)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a part of the offset is not finite")
    pump = lead - charge / current
    return {"pump": pump, "skew": skew, "rest": offset - pump - skew}


def drift_per_us(edges, start, stop):
    """Fractional change of frequency per microsecond between start and stop, from a parabola through the times of
    successive rising edges, which is less disturbed by each edge's interpolation than a line through the periods."""
    edges = np.asarray(edges, dtype=float)
    if stop <= start:
        raise MeasureError("the span must end after it starts")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 10:
        raise MeasureError(f"{inside.size} edges between {start:.3e} and {stop:.3e} s, too few for a drift")
    if inside[-1] - inside[0] < 0.5 * (stop - start):
        raise MeasureError("the edges cover less than half of the span")
    count = np.arange(inside.size) - (inside.size - 1) / 2
    curve, period, _ = np.polyfit(count, inside, 2)
    # the period grows by twice the curvature every cycle, and frequency is its inverse
    return -2 * curve / period ** 2 * 1e-6


def cycle_means(time, values, edges):
    """Mean of the waveform over each cycle between successive edges, from its running integral, so a cycle's
    ends need not fall on a time point."""
    time, values = _series(time, values)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("the edges do not lie inside the waveform")
    running = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    area = np.interp(edges, time, running)
    return np.diff(area) / np.diff(edges)


def settling_constant(time, values, edges, start, stop, least=1e-3):
    """Time from start until the waveform's mean over each cycle between edges has moved by 1 - 1/e of its
    change from the cycle before start to the last cycle before stop, which must exceed least. The time is
    read at the middle of the first cycle past that point."""
    edges = np.asarray(edges, dtype=float)
    before = edges[edges < start]
    inside = edges[(edges >= start) & (edges <= stop)]
    if before.size == 0 or inside.size < 6:
        raise MeasureError(f"{inside.size} edges in the span and {before.size} before it, too few for cycle means")
    cycles = np.concatenate([before[-1:], inside])
    means = cycle_means(time, values, cycles)
    begin, end = means[0], means[-1]
    target = begin + (1 - math.exp(-1)) * (end - begin)
    moved = np.flatnonzero((means - target) * np.sign(end - begin) >= 0)
    if abs(end - begin) < least or moved.size == 0:
        raise MeasureError("the cycle means do not move")
    # a settled waveform moves by little over the last quarter of the span, where a slow ramp moves by a quarter
    if abs(end - means[(3 * means.size) // 4]) > 0.1 * abs(end - begin):
        raise MeasureError("the cycle means still move at the end of the span")
    return float((cycles[moved[0]] + cycles[moved[0] + 1]) / 2 - start)
