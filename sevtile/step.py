"""Reference phase step on the transistor loop, and its comparison with the model's response."""

import numpy as np

from . import measure


# corners on each rising edge, RESOLUTION apart from MARGIN before its ramp to MARGIN after it. Every corner of a
# PWL source is a breakpoint, so ngspice's step stays at or under RESOLUTION while REF and, once locked, FB cross
# mid-rail. At the loop deck's 20 ps step the REF-to-FB skew read -2.1 ps with an sd of 2.8 ps over 12 cycles,
# against -0.2 ps (sd 0.06) at a 5 ps step and -0.4 ps (sd 0.24) with these corners (tt, scratch decks)
RESOLUTION = 5e-12
MARGIN = 40e-12


def rising_corners(start, edge, vdd):
    """The same straight ramp from start to start + edge, with corners RESOLUTION apart around it."""
    count = round((edge + 2 * MARGIN) / RESOLUTION)
    times = start - MARGIN + RESOLUTION * np.arange(count + 1)
    return [(float(time), float(vdd * np.clip((time - start) / edge, 0.0, 1.0))) for time in times]


def reference_source(name, node, vdd, first_edge, period, stop, step_time, step, edge=125e-12, resolved_from=0.0):
    """A PWL reference whose rising edges move by step from the first edge at or after step_time. Rising edges from
    resolved_from on carry the corners of rising_corners, the earlier ones only their ramp's ends."""
    if period <= 4 * edge or stop <= first_edge:
        raise measure.MeasureError("the reference needs a period longer than its edges and a stop after its first edge")
    points = [(0.0, 0.0)]
    rise = first_edge
    while rise < stop:
        shifted = rise + (step if rise >= step_time else 0.0)
        rising = rising_corners(shifted, edge, vdd) if shifted >= resolved_from else [(shifted, 0.0), (shifted + edge, vdd)]
        points += rising + [(shifted + period / 2, vdd), (shifted + period / 2 + edge, 0.0)]
        rise += period
    kept = [points[0]] + [point for point in points[1:] if point[0] > 0]
    text = " ".join(f"{time:.6e} {volts:.4g}" for time, volts in kept)
    return f"{name} {node} 0 pwl({text})"


def step_error_pct(edge_times, offsets, step_time, step, model_response, settle):
    """Largest gap between the measured and modelled FB-minus-REF offsets after the step, as a share of the step.

    edge_times are reference edges (seconds), offsets the measured FB-minus-REF times there. The offset held
    before the step is taken off, since the model has no static phase error. model_response(t) gives the
    model's offset t seconds after the step. Only edges from the step to step_time + settle count."""
    edge_times = np.asarray(edge_times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if edge_times.shape != offsets.shape or edge_times.size == 0:
        raise measure.MeasureError("edges and offsets differ in shape or are empty")
    if step == 0 or settle <= 0:
        raise measure.MeasureError("needs a non-zero step and a positive settling span")
    before = offsets[(edge_times < step_time) & (edge_times >= step_time - settle / 4)]
    after = (edge_times >= step_time) & (edge_times <= step_time + settle)
    if before.size < 4 or np.count_nonzero(after) < 8:
        raise measure.MeasureError("too few reference edges around the step")
    measured = offsets[after] - np.mean(before)
    modelled = np.asarray(model_response(edge_times[after] - step_time), dtype=float)
    if modelled.shape != measured.shape or not np.all(np.isfinite(modelled)):
        raise measure.MeasureError("the model's response does not match the edges")
    return float(np.max(np.abs(measured - modelled)) / abs(step) * 100)
