"""Random jitter estimate of the locked loop from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is
an estimate: .noise at the locked bias points gives the device noise, charge kicks in one transient give
the ring's impulse sensitivity function, and the loop model shapes each source.
"""

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, spice

BAND = (10e3, 31.25e6)
GRID_POINTS = 200
NOISE_SWEEP = "dec 10 1e3 1e10"
BOLTZMANN = 1.380649e-23

KICKS_PER_NODE = 12
RING_NODES = ("xring.s1", "xring.s2", "osc")
# spacing of 2 + 0.618 cycles spreads the kick phases evenly whatever the exact period
KICK_SPACING = 2 + (math.sqrt(5) - 1) / 2
KICK_WIDTH = 5e-12
KICK_CHARGE = 0.5e-15
SETTLE_CYCLES = 10
STEPS_PER_CYCLE = 100
# edges this soon after a kick are still bent by it
AFTER_KICK = 0.75

# the reference edge, 10 to 90 % in 100 ps
EDGE_SWING = 0.8
EDGE_TIME = 100e-12

# a ring load drawn with res_high_po_0p35: about 995 ohm per um and 960 ohm of ends at tt
LOAD_OHM_PER_UM = 995.0
LOAD_END_OHM = 960.0

GROUPS = {"xpump": "pump", "xfilter": "filter", "xbias": "bias", "xwindow": "window", "xldo": "ldo"}
# devices of the LDO's offset path: its reference (XMR, XRR), start-up (XMS), filter (XRF, XCF) and feedback resistors (XRO)
OFFSET_DEVICES = re.compile(r"^xldo\.x(mr|rr|ms|rf|cf|ro)\d*(\.|$)", re.IGNORECASE)
BENCH_PARTS = {"xload"}
# an LDO whose VREG sits less than this above VCTRL has no offset path
OFFSET_PRESENT = 0.1
SOURCES = ("ring", "ldo", "vos", "pump", "filter", "bias", "window", "reference")


class NoiseError(RuntimeError):
    """A noise run or its output cannot give the estimate."""


# spectra

def frequency_grid():
    return np.geomspace(*BAND, GRID_POINTS)


def integrate(freq, psd):
    """Integral of a PSD given on ascending frequencies, exact for a power law between points."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
        raise NoiseError("frequency and PSD must be one-dimensional and of equal length")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise NoiseError("frequencies must be positive and rising")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise NoiseError("the PSD holds a negative or non-finite value")
    total = 0.0
    for f1, f2, s1, s2 in zip(freq[:-1], freq[1:], psd[:-1], psd[1:]):
        if s1 == 0 or s2 == 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_ps(freq, phase_psd, clock_hz):
    """rms jitter in ps of a clock whose one-sided phase PSD (rad^2/Hz) is given."""
    if clock_hz <= 0:
        raise NoiseError("the clock frequency must be positive")
    return math.sqrt(integrate(freq, phase_psd)) / (2 * math.pi * clock_hz) * 1e12


def dbc(phase_psd):
    """Single-sideband phase noise L(f) in dBc/Hz from a one-sided phase PSD."""
    return 10 * np.log10(np.maximum(np.asarray(phase_psd, dtype=float), 1e-300) / 2)


def resample(freq, psd, onto):
    """Log-log interpolation of a PSD onto other frequencies inside its span."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if onto[0] < freq[0] * (1 - 1e-9) or onto[-1] > freq[-1] * (1 + 1e-9):
        raise NoiseError(f"the noise sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz does not span {onto[0]:.3g} to {onto[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(onto), np.log(freq), np.log(np.maximum(psd, 1e-300))))


# ngspice noise output

def read_raw(path):
    """{vector name: real array} of an ngspice ascii raw file."""
    if not path.exists():
        raise NoiseError(f"{path} was not written")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = lines.index("Values:") + 1
        numbers = " ".join(lines[values:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path} is not an ngspice ascii raw file") from error
    if len(numbers) != points * (count + 1):
        raise NoiseError(f"{path} holds {len(numbers)} numbers where {points} points of {count} vectors were announced")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise NoiseError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds a value that is not finite")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def device_noise(vectors):
    """(frequency, {device path: (total, flicker)} in units^2/Hz) from a noise1 plot with its contributions.

    Transistors are listed as onoise.m.PATH.MODEL with parts such as .1overf, and resistors as
    onoise_r.PATH with parts such as _1overf.
    """
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError("the noise plot has no frequency or onoise_spectrum")
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        if any(name[:index] in names for index, letter in enumerate(name) if letter in "._"):
            continue
        flicker = next((vectors[name + joint + "1overf"] for joint in "._" if name + joint + "1overf" in vectors), None)
        flicker = np.zeros_like(vectors[name]) if flicker is None else flicker
        match = re.match(r"onoise[._][a-z]\.(.+)\.[^.]+$", name)
        if not match:
            raise NoiseError(f"unread noise contribution {name}")
        path = match[1]
        total, slow = vectors[name] ** 2, flicker ** 2
        if path in devices:
            total, slow = total + devices[path][0], slow + devices[path][1]
        devices[path] = (total, slow)
    if not devices:
        raise NoiseError("the noise plot lists no device contributions")
    spectrum = vectors["onoise_spectrum"] ** 2
    summed = sum(total for total, _ in devices.values())
    if not np.allclose(summed, spectrum, rtol=1e-3, atol=0):
        raise NoiseError("the device contributions do not add up to the output noise")
    return vectors["frequency"], devices


def source_of(path):
    block = path.split(".", 1)[0]
    if block in BENCH_PARTS:
        return None
    if block == "xldo" and OFFSET_DEVICES.match(path):
        return "vos"
    if block not in GROUPS:
        raise NoiseError(f"no noise source is named for device {path}")
    return GROUPS[block]


def grouped(devices):
    """{source: (total, flicker)} from device contributions."""
    sources = {}
    for path, (total, flicker) in devices.items():
        name = source_of(path)
        if name is None:
            continue
        old = sources.get(name, (0, 0))
        sources[name] = (old[0] + total, old[1] + flicker)
    return sources


def switched(on, off, duty):
    """Noise of a pump whose branches conduct for the share duty of every cycle.

    White noise is sampled with its power weighted by duty, while flicker, slow against the reference,
    passes as duty squared.
    """
    total_on, flicker_on = on
    return duty * (total_on - flicker_on) + duty ** 2 * flicker_on + (1 - duty) * off[0]


# impulse sensitivity

def kick_times(period, start, per_node=KICKS_PER_NODE, nodes=len(RING_NODES)):
    """[(time, node index)], node by node, spaced KICK_SPACING cycles apart."""
    count = per_node * nodes
    return [(start + index * KICK_SPACING * period, index // per_node) for index in range(count)]


def kick_sources(kicks, charge, width=KICK_WIDTH):
    """Triangular current pulses of the given charge into the ring nodes, scaled by the deck's kick parameter."""
    lines = []
    for node, name in enumerate(RING_NODES):
        points = ["0 0"]
        for time, target in kicks:
            if target == node:
                points += [f"{time - width:.6e} 0", f"{time:.6e} {{kick*{charge / width:.6e}}}", f"{time + width:.6e} 0"]
        lines.append(f"ikick{node + 1} 0 {name} pwl({' '.join(points)})")
    return "\n".join(lines)


def phase_kicks(free_edges, kicked_edges, kicks, period):
    """(phase of each kick in cycles after a rising edge, phase step in rad) from edge times of two runs.

    A positive step is an advance. The step of a kick is the edge shift after it less the shift after the
    kick before.
    """
    free_edges = np.asarray(free_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    if period <= 0:
        raise NoiseError("the period must be positive")
    count = min(free_edges.size, kicked_edges.size)
    if count < 4 or abs(free_edges.size - kicked_edges.size) > 1:
        raise NoiseError(f"the runs give {free_edges.size} and {kicked_edges.size} edges, which do not pair")
    free_edges, kicked_edges = free_edges[:count], kicked_edges[:count]
    shift = kicked_edges - free_edges
    if np.any(np.abs(shift) > period / 4):
        raise NoiseError("a kick moved an edge by more than a quarter period, so the kicks are not small")
    times = np.array([time for time, _ in kicks])
    ends = np.append(times[1:], np.inf)
    phases, steps = [], []
    before = None
    first = free_edges < times[0]
    if not np.any(first):
        raise NoiseError("no edge precedes the first kick")
    before = shift[first][-1]
    for time, end in zip(times, ends):
        after = (free_edges > time + AFTER_KICK * period) & (free_edges < end)
        if not np.any(after):
            raise NoiseError(f"no edge follows the kick at {time:.4e} s before the next one")
        previous = free_edges[free_edges <= time]
        if previous.size == 0:
            raise NoiseError(f"no edge precedes the kick at {time:.4e} s")
        level = shift[after][0]
        phases.append(((time - previous[-1]) / period) % 1.0)
        steps.append(-2 * math.pi * (level - before) / period)
        before = shift[after][-1]
    return np.array(phases), np.array(steps)


def cycle_weights(phases):
    """Weights of samples at the given phases (cycles) for a mean over one period, by the periodic trapezoid rule."""
    phases = np.asarray(phases, dtype=float)
    if phases.size < 3:
        raise NoiseError("a cycle mean needs at least three phases")
    if np.any((phases < 0) | (phases >= 1)):
        raise NoiseError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    ordered = phases[order]
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 1]]))
    weights = np.empty_like(phases)
    weights[order] = (gaps + np.roll(gaps, 1)) / 2
    return weights


def ring_phase_psd(freq, nodes):
    """Open-loop phase PSD (rad^2/Hz) of the ring from its nodes' sensitivities and noise.

    Each node is a dict of phases (cycles), sensitivity (rad/C), white (A^2/Hz, one per phase) and
    flicker (A^2/Hz, phases by frequencies). White noise takes the mean square of the effective
    sensitivity and flicker the square of its mean, the Hajimiri-Lee conversion with cyclostationary noise.
    """
    freq = np.asarray(freq, dtype=float)
    total = np.zeros_like(freq)
    for node in nodes:
        weights = cycle_weights(node["phases"])
        sensitivity = np.asarray(node["sensitivity"], dtype=float)
        white = np.asarray(node["white"], dtype=float)
        flicker = np.asarray(node["flicker"], dtype=float)
        if flicker.shape != (weights.size, freq.size) or white.shape != weights.shape or sensitivity.shape != weights.shape:
            raise NoiseError("a node's sensitivity and noise tables differ in shape")
        if np.any(white < 0) or np.any(flicker < 0):
            raise NoiseError("a noise density is negative")
        white_part = np.sum(weights * sensitivity ** 2 * white)
        flicker_part = (weights * sensitivity) @ np.sqrt(flicker)
        total += (white_part + flicker_part ** 2) / (2 * math.pi * freq) ** 2
    return total


# decks

def bench(name):
    return (spice.ROOT / "benches" / name).read_text()


def isf_runs(setup, name, band, vreg, period):
    """Kicked and kick-free transients side by side. Returns the kicks, both waveforms and the charge."""
    kicks = kick_times(period, SETTLE_CYCLES * period)
    charge = KICK_CHARGE * (1 + band / 6)
    stop = kicks[-1][0] + 3 * period
    body = bench("noise_isf.sp").replace("\n.end", "") + "\n" + kick_sources(kicks, charge) + f"""
.control
tran {period / STEPS_PER_CYCLE:.4e} {stop:.4e} 0 {period / STEPS_PER_CYCLE:.4e}
wrdata isf.txt v(osc) v(xring.s1) v(xring.s2) i(vreg)
.endc
"""

    def one(kick):
        folder = f"{name}_{'kicked' if kick else 'free'}"
        spice.run(setup, body, folder, {"band": band, "vreg": f"{vreg:.5f}", "kick": kick})
        table = np.loadtxt(setup.folder / folder / "isf.txt")
        if table.ndim != 2 or table.shape[1] != 8:
            raise NoiseError(f"{folder}/isf.txt holds no waveform table")
        return table

    with ThreadPoolExecutor(2) as pool:
        free, kicked = pool.map(one, (0, 1))
    return kicks, free, kicked, charge


def ring_noise_runs(setup, name, band, vreg, bias_points, kicks):
    """Short-circuit noise current of each kicked node at its kick's bias point, in one session."""
    lines = [".control", "set filetype=ascii"]
    for index, ((_, node), volts) in enumerate(zip(kicks, bias_points)):
        lines += [f"alter vnode{number + 1} dc={volt:.5f}" for number, volt in enumerate(volts)]
        lines += ["destroy all", f"noise v(sense{node + 1}) vreg {NOISE_SWEEP} 1", "setplot noise1", f"write kick{index:02d}.raw", "destroy all"]
    lines.append(".endc")
    body = bench("noise_ring.sp").replace("\n.end", "") + "\n" + "\n".join(lines) + "\n"
    spice.run(setup, body, name, {"band": band, "vreg": f"{vreg:.5f}"})
    return [device_noise(read_raw(setup.folder / name / f"kick{index:02d}.raw")) for index in range(len(kicks))]


def ring_estimate(setup, name, band, vctrl, vreg, frequency_hz, freq):
    """Open-loop ring phase PSD at the lock point, and the figures behind it."""
    period = 1 / frequency_hz
    kicks, free, kicked, charge = isf_runs(setup, f"{name}_isf", band, vreg, period)
    time = free[:, 0]
    level = vreg / 2
    free_edges = measure.crossings(time, free[:, 1], level)
    kicked_edges = measure.crossings(kicked[:, 0], kicked[:, 1], level)
    settled = free_edges[free_edges > kicks[0][0] - 8 * period]
    measured = float(np.median(np.diff(settled[:8])))
    phases, steps = phase_kicks(free_edges, kicked_edges, kicks, measured)

    # bias points at the kick times in the kick-free run
    bias = [[float(np.interp(when, time, free[:, column])) for column in (3, 5, 1)] for when, _ in kicks]
    current = -float(np.mean(free[time > kicks[0][0], 7]))
    spectra = ring_noise_runs(setup, f"{name}_devices", band, vreg, bias, kicks)
    nodes = []
    for node in range(len(RING_NODES)):
        chosen = [index for index, (_, target) in enumerate(kicks) if target == node]
        white, flicker = [], []
        for index in chosen:
            sweep, devices = spectra[index]
            total = sum(pair[0] for pair in devices.values())
            slow = sum(pair[1] for pair in devices.values())
            at_clock = np.argmin(np.abs(np.log(sweep / frequency_hz)))
            white.append(float(total[at_clock] - slow[at_clock]))
            flicker.append(resample(sweep, slow, freq))
        nodes.append({"phases": phases[chosen], "sensitivity": steps[chosen] / charge,
                      "white": np.array(white), "flicker": np.array(flicker)})
    psd = ring_phase_psd(freq, nodes)
    figures = {"frequency_hz": 1 / measured, "ring_current_a": current, "kick_charge_c": charge,
               "sensitivity_rms_rad_per_fc": [float(math.sqrt(np.sum(cycle_weights(node["phases"]) * node["sensitivity"] ** 2)) * 1e-15)
                                              for node in nodes],
               "sensitivity_dc_rad_per_fc": [float(np.sum(cycle_weights(node["phases"]) * node["sensitivity"]) * 1e-15) for node in nodes]}
    return psd, figures


def block_runs(setup, name, vctrl, vreg, ring_current):
    """Noise current into VCTRL with the pump idle and conducting, and noise voltage on VREG, in one session."""
    if ring_current <= 0:
        raise NoiseError("the ring draws no current from VREG")
    length = max((vreg / ring_current - LOAD_END_OHM) / LOAD_OHM_PER_UM, 1.0)
    control = """
.control
set filetype=ascii
noise v(sense) vdd {sweep} 1
setplot noise1
write idle.raw
destroy all
noise v(vreg) vdd {sweep} 1
setplot noise1
write vreg.raw
destroy all
alterparam conducting=1
reset
destroy all
noise v(sense) vdd {sweep} 1
setplot noise1
write conducting.raw
.endc
""".format(sweep=NOISE_SWEEP)
    body = bench("noise_blocks.sp").replace("\n.end", "") + control
    spice.run(setup, body, name, {"vctrl": f"{vctrl:.5f}", "lload": f"{length:.3f}"})
    return {kind: device_noise(read_raw(setup.folder / name / f"{kind}.raw")) for kind in ("idle", "vreg", "conducting")}


def reference_runs(setup, name):
    """Edge jitter (s rms) of the PFD's REF and FB input stages, each held at its trip point behind 50 ohm."""
    control = """
.control
set filetype=ascii
dc vref 0 {vdd} 0.005
meas dc reftrip when v(xpfd.ref_b)={half}
set reflevel = $&reftrip
dc vfb 0 {vdd} 0.005
meas dc fbtrip when v(xpfd.fb_b)={half}
set fblevel = $&fbtrip
alter vref dc=$reflevel
alter vfb dc=$fblevel
destroy all
noise v(xpfd.ref_b) vref {sweep} 1
setplot noise1
write ref.raw
destroy all
noise v(xpfd.fb_b) vfb {sweep} 1
setplot noise1
write fb.raw
.endc
""".format(vdd=setup.vdd, half=setup.vdd / 2, sweep=NOISE_SWEEP)
    body = bench("noise_reference.sp").replace("\n.end", "") + control
    figures, _, _ = spice.run(setup, body, name, expect=("reftrip", "fbtrip"))
    slew = EDGE_SWING * setup.vdd / EDGE_TIME
    edges = {kind: edge_jitter(read_raw(setup.folder / name / f"{kind}.raw"), slew) for kind in ("ref", "fb")}
    return edges, figures


def edge_jitter(vectors, slew):
    """Timing error (s rms) of an input stage held at its trip point, from its noise plot and the input edge's slew (V/s)."""
    if not {"frequency", "onoise_spectrum", "inoise_spectrum"} <= set(vectors):
        raise NoiseError("the noise plot has no output and input-referred noise")
    if not slew > 0:
        raise NoiseError("the input edge must have a positive slew")
    freq, output = vectors["frequency"], vectors["onoise_spectrum"]
    # the stage's gain at the lowest frequency turns the input edge's slew into the output's
    if not vectors["inoise_spectrum"][0] > 0:
        raise NoiseError("the noise plot has no input-referred noise at its lowest frequency")
    gain = output[0] / vectors["inoise_spectrum"][0]
    if not (math.isfinite(gain) and gain > 0):
        raise NoiseError("the stage shows no gain at the lowest frequency")
    return math.sqrt(integrate(freq, output ** 2)) / (gain * slew)


def reference_phase_psd(freq, edge_jitter, reference_hz):
    """One-sided phase PSD (rad^2/Hz, reference cycles) of a white timing error sampled once a reference cycle."""
    variance = sum(value ** 2 for value in edge_jitter)
    return np.full_like(np.asarray(freq, dtype=float), 2 * variance / reference_hz * (2 * math.pi * reference_hz) ** 2)


# loop shaping

def magnitude(values):
    return np.abs(np.asarray(values, dtype=complex))


def shape(freq, spectra, model, duty):
    """Phase PSD at the output clock (rad^2/Hz) of every source.

    spectra holds the open-loop ring phase PSD (ring), noise voltages on VREG (vreg, V^2/Hz),
    noise currents into VCTRL with the pump idle and conducting (idle, conducting, (total, flicker) in A^2/Hz)
    and the reference phase PSD (reference). duty is the pump's conducting share of a reference cycle.
    """
    high_pass = magnitude(model.vco_to_output(freq)) ** 2
    current_gain = magnitude(model.pump_current_to_output(freq)) ** 2
    reference_gain = magnitude(model.reference_to_output(freq)) ** 2
    supply_gain = magnitude(model.vreg_to_output(freq)) ** 2

    phase = {"ring": spectra["ring"] * high_pass}
    for source, psd in spectra["vreg"].items():
        phase[source] = psd * supply_gain
    idle, conducting = spectra["idle"], spectra["conducting"]
    for source in idle:
        if source in ("pump", "bias"):
            current = switched(conducting[source], idle[source], duty)
        else:
            current = idle[source][0]
        phase[source] = phase.get(source, 0) + current * current_gain
    phase["reference"] = spectra["reference"] * reference_gain
    return phase


def offset_line(phase, vos):
    """Phase PSDs with a zero vos line where the LDO measures no offset, and a note that says so.

    An LDO with an offset must show its offset devices, so there the vos line is left missing and voids the total.
    """
    if "vos" in phase or vos >= OFFSET_PRESENT:
        return phase, None
    some = next(iter(phase.values()))
    note = f"the LDO holds VREG {vos * 1e3:.0f} mV above VCTRL, so it has no offset path and the vos line is zero"
    return phase | {"vos": np.zeros_like(some)}, note


def summarize(freq, phase, clock_hz, required=SOURCES):
    """(total ps, {source: ps}, notes). A required source with no PSD is given as NaN, and so is the total."""
    by_source = {source: jitter_ps(freq, psd, clock_hz) for source, psd in phase.items()}
    notes = []
    for source in required:
        if source not in by_source:
            by_source[source] = math.nan
            notes.append(f"no {source} line")
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))
    return total, by_source, notes


# whole estimate

def simulate(setup, name, band, vctrl, vreg, clock_hz, reference_hz, freq, edges):
    """Every source's open-loop spectrum at one lock point, from this corner's runs, with the PFD's input stages'
    edge jitter from reference_runs, which holds for every lock point."""
    ring_psd, ring = ring_estimate(setup, name, band, vctrl, vreg, clock_hz, freq)
    blocks = block_runs(setup, f"{name}_blocks", vctrl, vreg, ring["ring_current_a"])
    sweep = blocks["idle"][0]
    for kind in ("vreg", "conducting"):
        if not np.allclose(blocks[kind][0], sweep):
            raise NoiseError("the block noise sweeps differ in frequency")

    def on_grid(pair):
        return tuple(resample(sweep, part, freq) for part in pair)

    idle = {source: on_grid(pair) for source, pair in grouped(blocks["idle"][1]).items() if source not in ("ldo", "vos")}
    conducting = {source: on_grid(pair) for source, pair in grouped(blocks["conducting"][1]).items() if source in idle}
    vreg_noise = {source: resample(sweep, pair[0], freq) for source, pair in grouped(blocks["vreg"][1]).items()
                  if source in ("ldo", "vos", "bias")}
    spectra = {"ring": ring_psd, "vreg": vreg_noise, "idle": idle, "conducting": conducting,
               "reference": reference_phase_psd(freq, edges.values(), reference_hz)}
    return spectra, ring | {"edge_jitter_s": edges}


def jitter(setup, loop_models, ratios=(8, 15)):
    """{ratio: {"total_ps", "by_source", "freq", "psd", "notes", "figures"}} at the setup's corner.

    Every figure is an estimate from simulated sensitivities and device noise. Each ratio's spectra are
    also written to noise_nN.json in the setup's folder for the phase-noise plot.
    """
    freq = frequency_grid()
    if missing := [ratio for ratio in ratios if ratio not in loop_models]:
        raise NoiseError(f"no loop model for N = {missing[0]}")
    # the ratios' lock points run side by side, after the input stages' runs that they share
    edges, _ = reference_runs(setup, "noise_reference")
    with ThreadPoolExecutor(max(len(ratios), 1)) as pool:
        runs = {ratio: pool.submit(simulate, setup, f"noise_n{ratio}", loop_models[ratio].band, loop_models[ratio].vctrl,
                                   loop_models[ratio].vctrl + loop_models[ratio].parameters.vos,
                                   ratio * loop_models[ratio].parameters.f_ref, loop_models[ratio].parameters.f_ref,
                                   freq, edges)
                for ratio in ratios}
        simulated = {ratio: run.result() for ratio, run in runs.items()}
    results = {}
    for ratio in ratios:
        model = loop_models[ratio]
        parameters = model.parameters
        clock_hz = ratio * parameters.f_ref
        spectra, figures = simulated[ratio]
        phase = shape(freq, spectra, model, parameters.tau_reset * parameters.f_ref)
        phase, offset_note = offset_line(phase, parameters.vos)
        total, by_source, notes = summarize(freq, phase, clock_hz)
        notes += [offset_note] if offset_note else []
        results[ratio] = {"total_ps": total, "by_source": by_source, "freq": freq,
                          "psd": {source: dbc(psd) for source, psd in phase.items()},
                          "notes": notes, "figures": figures}
        record = {"corner": setup.corner, "vdd": setup.vdd, "temp": setup.temp, "ratio": ratio, "band": model.band,
                  "vctrl": model.vctrl, "total_ps": total, "by_source": by_source, "notes": notes,
                  "figures": figures, "freq": freq.tolist(),
                  "psd_dbc": {source: dbc(psd).tolist() for source, psd in phase.items()}}
        (setup.folder / f"noise_n{ratio}.json").write_text(json.dumps(record, indent=1, default=float))

        print(f"* jitter estimate at N = {ratio} from simulated sensitivities and device noise: band {model.band}, "
              f"VCTRL {model.vctrl:.3f} V, ring {figures['frequency_hz'] / 1e6:.1f} MHz, "
              f"{KICKS_PER_NODE * len(RING_NODES)} kicks of {figures['kick_charge_c'] * 1e15:.2f} fC")
        for source, value in by_source.items():
            print(f"* jitter estimate at N = {ratio}, {source}: {value:.3f} ps rms, 10 kHz to 31.25 MHz")
        for note in notes:
            print(f"* noise: {note}")
    return results
