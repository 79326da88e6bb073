"""Reference phase step on the transistor loop, and its comparison with the model's response."""

import numpy as np

from . import measure


def reference_source(name, node, vdd, first_edge, period, stop, step_time, step, edge=125e-12):
    """A PWL reference whose rising edges move by step from the first edge at or after step_time."""
    if period <= 4 * edge or stop <= first_edge:
        raise measure.MeasureError("the reference needs a period longer than its edges and a stop after its first edge")
    points = [(0.0, 0.0)]
    rise = first_edge
    while rise < stop:
        shifted = rise + (step if rise >= step_time else 0.0)
        points += [(shifted, 0.0), (shifted + edge, vdd), (shifted + period / 2, vdd), (shifted + period / 2 + edge, 0.0)]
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
