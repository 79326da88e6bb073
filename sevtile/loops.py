"""Loop-gain bench: every feedback loop of the IP broken by Tian's method, with the unbroken netlist's operating
point alongside."""

import dataclasses
import math
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, ring, spice
from .decks import logical_lines


@dataclasses.dataclass(frozen=True)
class Break:
    """A loop opened at net of cell, between the net's driver and the gates on it (only those of devices whose
    drain is drain, where given). Candidates are tried in turn, so that one row serves the extracted pump and
    its schematic."""

    name: str
    candidates: tuple
    drain: str | None = None
    negative: bool = True


# break points
BREAKS = (
    Break("source_regulator", (("pump", "gp"),)),
    Break("sink_regulator", (("pump", "gn"),)),
    Break("idle_buffer", (("pump", "ref"), ("pump_buffer", "out"))),
    Break("ldo", (("ldo", "fb"),)),
    Break("ldo_offset", (("ldo", "a"),)),
    Break("bias_vr", (("bias", "pg"),), drain="vr"),
    Break("bias_core", (("bias", "nb"),), drain="pb", negative=False),
)
INSTANCES = {"pump": "xpump", "ldo": "xldo", "bias": "xbias"}
PUMP_LOOPS = ("source_regulator", "sink_regulator", "idle_buffer")
REGULATORS = ("source_regulator", "sink_regulator")
LDO_LOOPS = ("ldo",)
ONCE_LOOPS = ("ldo_offset", "bias_vr", "bias_core")

DECKS = {name: spice.ROOT / f"benches/loops_{name}.sp" for name in ("pump", "ldo", "ring", "window")}
LEVELS = (0.45, 0.60, 0.90, 1.20, 1.35)
STATES = ((0, 0), (1, 0), (0, 1), (1, 1))
BIASES = (1.0, 1.25)
LDO_LEVELS = 5
LDO_LOW = 0.45
# VREG moves by this much each side of its operating point in the ring's two runs
RING_STEP = 0.01
RING_BANDS = (0, 15)
RING_SETTLE_CYCLES = 6
RING_CYCLES = 8
RING_STEPS_PER_CYCLE = 50
# a run lasts long enough for a ring at this share of the fit's frequency, which reads up to 1.8 times band 0's
# frequency at ff, 125 C
RING_SLOW = 0.45
SWEEP = "dec 20 1 10g"
# the operating points that are compared are solved far below the bound in sessions of their own, because at
# reltol=1e-7 the idle buffer's nearly-off input pair left 3 mV between the two copies at ss, -40 C, and tolerances
# changed inside the AC session sent its operating points to a transient start at a sixth of the points there.
# At reltol=1e-8 two points there still differed by 3 uV, and at 1e-10 a fifth of them found no solution.
TIGHT = "option reltol=1e-9 abstol=1e-16 vntol=1e-13"
DC_BOUND = 1e-6
# a compared operating point that one copy cannot solve so tightly is listed and left out, up to this share
UNSOLVED_SHARE = 0.25
SINK = "sink"


class LoopError(spice.SimulationError):
    """A loop that cannot be judged: no crossover, a positive loop where a negative one belongs, a moved
    operating point."""


# netlist

def subckts(lines):
    """{name: (first line index, .ends index)} of the netlist's subcircuits, by lower-case name."""
    found, start = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            start, name = index, words[1].lower()
        elif words and words[0].lower() == ".ends" and start is not None:
            found[name] = (start, index)
            start = None
    return found


def terminals(line):
    """Name and nodes of a device line, and its model: the words before the first parameter."""
    words = line.split("=")[0].split()
    if "=" in line:
        words = words[:-1]
    return words


def is_mosfet(words):
    return len(words) == 6 and words[0][0].lower() == "x" and re.search(r"(?i)[np]fet", words[-1])


def gated(lines, span, net, drain=None):
    """Indices of the transistors in span whose gate is net (and whose drain is drain, where given)."""
    found = []
    for index in range(span[0] + 1, span[1]):
        words = terminals(lines[index])
        if is_mosfet(words) and words[2].lower() == net and (drain is None or words[1].lower() == drain):
            found.append(index)
    return found


def probe_names(loop, net):
    return {"load": f"{net}_probed", "source": f"vprobe_{loop}", "current": f"iprobe_{loop}"}


def instance_path(text, cell):
    """The deck's path to cell: its own instance, or the instance of it inside one of those."""
    if cell in INSTANCES:
        return INSTANCES[cell]
    lines = logical_lines(text)
    for parent, span in subckts(lines).items():
        if parent not in INSTANCES:
            continue
        for index in range(span[0] + 1, span[1]):
            words = lines[index].split("=")[0].split()
            if words and words[0][0].lower() == "x" and words[-1].lower() == cell:
                return f"{INSTANCES[parent]}.{words[0].lower()}"
    raise LoopError(f"no instance of {cell} under {', '.join(INSTANCES)}")


def insert_probes(text, breaks=BREAKS):
    """A copy of the netlist with a 0 V probe source between each break net and the gates it drives, and a 0 A
    current source into the driven net; {loop: vectors and alter names}."""
    lines = logical_lines(text)
    spans = subckts(lines)
    added, probes = {}, {}
    for loop in breaks:
        for cell, net in loop.candidates:
            if cell in spans and (devices := gated(lines, spans[cell], net, loop.drain)):
                break
        else:
            raise LoopError(f"{loop.name}: no transistor gate on any of "
                            f"{', '.join(f'{cell}.{net}' for cell, net in loop.candidates)}")
        names = probe_names(loop.name, net)
        for index in devices:
            lines[index] = re.sub(r"^(\s*\S+\s+\S+\s+)\S+", lambda match: match[1] + names["load"], lines[index], count=1)
        added.setdefault(cell, []).extend([f"{names['source']} {names['load']} {net} dc 0 ac 0",
                                           f"{names['current']} 0 {net} dc 0 ac 0"])
        path = instance_path(text, cell)
        probes[loop.name] = {"voltage": f"v({path}.{names['load']})", "branch": f"i(v.{path}.{names['source']})",
                             "alter_v": f"@v.{path}.{names['source']}[acmag]",
                             "alter_i": f"@i.{path}.{names['current']}[acmag]", "gates": len(devices)}
    for cell in sorted(added, key=lambda name: -spans[name][1]):
        end = spans[cell][1]
        lines[end:end] = added[cell]
    return "\n".join(lines) + ("" if lines[-1] == "" else "\n"), probes


# ngspice output

def read_raw(path, wanted=None):
    """{vector: values} of an ascii raw file with one plot, complex where the plot is."""
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    text = path.read_text(errors="replace")
    try:
        head, body = text.split("Values:\n", 1)
        count = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", head)[1])
        points = int(re.search(r"(?m)^No\. Points:\s*(\d+)", head)[1])
        names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", re.split(r"(?m)^Variables:", head, maxsplit=1)[-1])
        complex_plot = "complex" in re.search(r"(?m)^Flags:\s*(.*)$", head)[1]
        words = body.split()
        if len(names) != count or len(words) != points * (count + 1):
            raise ValueError("the table does not match its header")
        table = np.array([word for index, word in enumerate(words) if index % (count + 1)]).reshape(points, count)
        if complex_plot:
            values = np.array([[complex(*map(float, cell.split(","))) for cell in row] for row in table])
        else:
            values = table.astype(float)
    except (TypeError, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path} is no ngspice table: {error}") from None
    found = {name.lower(): values[:, index] for index, name in enumerate(names)}
    if missing := [name for name in (wanted or ()) if name.lower() not in found]:
        raise spice.SimulationError(f"{path} holds no {', '.join(missing)}")
    if not all(np.all(np.isfinite(column)) for column in found.values()):
        raise spice.SimulationError(f"{path} holds a value that is not a number")
    return found


# loop gain

def tian(voltage_run, current_run):
    """Loop gain from the probe's two runs: the probed gate node with 1 V in the probe source, and the probe's
    branch current with 1 A into the driven node. T is positive at DC for a negative loop."""
    voltage_run, current_run = np.asarray(voltage_run), np.asarray(current_run)
    driver = voltage_run - 1
    voltage_gain = -driver / voltage_run
    forward = -current_run
    current_gain = 1 / forward - 1
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def _between(x, y, at):
    """Linear interpolation of y at x = at between two samples."""
    share = (at - x[0]) / (x[1] - x[0])
    return y[0] + share * (y[1] - y[0])


def margins(frequency, loop, negative=True):
    """Phase margin (deg), gain margin (dB), crossover (Hz), low-frequency gain (dB) and largest |T| of one loop
    gain; a negative loop must start positive and cross unity."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if frequency.size < 2 or frequency.size != loop.size or not np.all(np.diff(frequency) > 0):
        raise LoopError("the loop gain has no frequency sweep")
    magnitude = 20 * np.log10(np.abs(loop))
    found = {"dc_db": float(magnitude[0]), "peak": float(np.abs(loop).max())}
    if not negative:
        return found
    if loop[0].real <= 0:
        raise LoopError(f"the loop gain starts at {loop[0].real:.3g}, so the loop is not negative")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    logf = np.log10(frequency)
    gain_crossings = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0) | (magnitude[:-1] < 0) & (magnitude[1:] >= 0))
    if not gain_crossings.size:
        raise LoopError(f"the loop gain does not cross unity between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    crossovers = []
    for index in gain_crossings:
        pair = slice(index, index + 2)
        at = _between(magnitude[pair], logf[pair], 0.0)
        crossovers.append((180 + _between(logf[pair], phase[pair], at), 10 ** at))
    found["pm_deg"], found["crossover_hz"] = min(crossovers)
    first = min(frequency for _, frequency in crossovers)
    turns = np.floor((phase + 180) / 360)
    gains = []
    for index in np.flatnonzero(np.diff(turns) != 0):
        pair = slice(index, index + 2)
        target = 360 * max(turns[pair]) - 180
        at = _between(phase[pair], logf[pair], target)
        if 10 ** at > first:
            gains.append(-_between(logf[pair], magnitude[pair], at))
    found["gm_db"] = min(gains) if gains else math.inf
    return found


def worst(results, key, largest=False):
    """(value, point) of the least (or largest) figure over {point: figures}."""
    if not results:
        raise LoopError(f"no point to judge {key} over")
    pick = max if largest else min
    point = pick(results, key=lambda point: results[point][key])
    return results[point][key], point


# decks

def ac_lines(loop, probes, tag, folder):
    probe = probes[loop]
    lines = []
    for kind, vector in (("v", probe["voltage"]), ("i", probe["branch"])):
        lines += [f"alter {probe['alter_' + kind]}=1", f"ac {SWEEP}",
                  f"write {folder / f'{tag}_{loop}_{kind}.raw'} {vector}", f"alter {probe['alter_' + kind]}=0"]
    return lines


def pump_control(setup, probes, folder):
    """One operating point a bias, switch state and level, shared by the pump's three loops; without probes,
    the operating points alone, solved tightly and written."""
    lines = [".control", "set filetype=ascii"] + ([] if probes else [TIGHT]) + ["op"]
    for bias in BIASES:
        name = f"extra{round(bias * 100)}"
        lines += [f"let {name} = {bias - 1:g}*i(vsense)", f'set {name} = "$&{name}"']
    for bias in BIASES:
        lines.append(f"alter iextra dc=$extra{round(bias * 100)}")
        for up, down in STATES:
            lines += [f"alter vup dc={up * setup.vdd}", f"alter vupb dc={(1 - up) * setup.vdd}",
                      f"alter vdn dc={down * setup.vdd}", f"alter vdnb dc={(1 - down) * setup.vdd}"]
            for level in LEVELS:
                tag = pump_tag(bias, up, down, level)
                lines.append(f"alter vout dc={level}")
                if probes:
                    for loop in PUMP_LOOPS:
                        lines += ac_lines(loop, probes, tag, folder)
                else:
                    lines += ["op", f"write {folder / f'{tag}_op.raw'} all"]
    return "\n".join(lines + [".endc"])


def pump_tag(bias, up, down, level):
    return f"b{round(bias * 100)}_u{up}d{down}_{round(level * 100):03d}"


def pump_point(tag):
    bias, state, level = tag.split("_")
    return (f"UP {'on' if state[1] == '1' else 'off'}, DN {'on' if state[3] == '1' else 'off'}, "
            f"OUT {int(level) / 100:.2f} V, {int(bias[1:]) / 100:g} x bias")


def window_control(folder):
    return "\n".join([".control", "set filetype=ascii", "op", f"write {folder / 'window_op.raw'} v(xwindow.vhi)",
                      "dc vctrl 0.40 1.50 0.05", f"write {folder / 'window_dc.raw'} v(vctrl) v(vreg)", ".endc"])


def ring_control(setup, runs, folder):
    lines = [".control", "set filetype=ascii"]
    process = setup.corner[:2]
    for tag, (band, vctrl, vreg) in runs.items():
        expected = ring.expected_mhz(band, vctrl, process, setup.temp) * 1e6
        step = 1 / (RING_STEPS_PER_CYCLE * expected)
        stop = (RING_SETTLE_CYCLES + RING_CYCLES + 2) / (RING_SLOW * expected)
        lines += [f"alter vband{bit} dc={((band >> bit) & 1) * setup.vdd}" for bit in range(4)]
        lines += [f"alter vring dc={vreg:.5f}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                  f"write {folder / f'{tag}.raw'} v(osc) i(vring)", "destroy all"]
    return "\n".join(lines + [".endc"])


def ldo_control(loads, probes, folder):
    """The LDO's loop at each point and load, the loops that do not follow VCTRL once at the first."""
    lines = [".control", "set filetype=ascii"] + ([] if probes else [TIGHT])
    for index, (tag, (vctrl, current, conductance, vreg)) in enumerate(loads.items()):
        lines += [f"alter vctrl dc={vctrl:.5f}", f"alter iload dc={current - conductance * vreg:.6e}",
                  f"alter @gload[gain]={conductance:.6e}"]
        if probes:
            for loop in LDO_LOOPS + (ONCE_LOOPS if index == 0 else ()):
                lines += ac_lines(loop, probes, tag, folder)
        else:
            lines += ["op", f"write {folder / f'{tag}_op.raw'} all"]
    return "\n".join(lines + [".endc"])


# runs

SPENT = {}


STARTED = {}


def transient_starts(control, log):
    """Tags of the written operating points that ngspice reached only by its transient start."""
    lines = control.split("\n") + [""]
    tags = []
    for line, following in zip(lines, lines[1:]):
        if line == "op" or line.startswith(("ac ", "tran ", "dc ")):
            written = re.match(r"^write \S*/(\w+)_op\.raw all$", following) if line == "op" else None
            tags.append(written[1] if written else None)
    sections = log.split("Doing analysis at TEMP")[1:]
    if len(sections) != len(tags):
        raise spice.SimulationError(f"the log holds {len(sections)} analyses where the deck ran {len(tags)}")
    return {tag for tag, section in zip(tags, sections) if tag and "Transient op started" in section}


UNSOLVED = {}
# what ngspice prints when one operating point finds no solution, and the failed write after it
UNSOLVED_LINE = re.compile(r"(?i)operating point|op failed|timestep too small|dc solution failed|no writable vector|"
                           r"op simulation\(s\) aborted")


def session(setup, deck, control, name, netlist=None, compared=False):
    """One ngspice session. A session of compared operating points may fail at single points, which are kept
    in UNSOLVED; every other session must run clean."""
    run_setup = dataclasses.replace(setup, netlist=netlist) if netlist else setup
    _, log, cpu = spice.run(run_setup, deck.read_text() + "\n" + control, name, tolerate=compared)
    SPENT[name] = (cpu, log.count("Transient op started"))
    STARTED[name] = transient_starts(control, log)
    if compared:
        if unexplained := [line for line in spice.errors(log) if not UNSOLVED_LINE.search(line)]:
            raise spice.SimulationError(f"ngspice failed in {setup.folder / name}: {unexplained[0]}")
        written = re.findall(r"(?m)^write (\S+)_op\.raw all$", control)
        UNSOLVED[name] = {Path(path).name for path in written if not Path(f"{path}_op.raw").exists()}
        if len(UNSOLVED[name]) == len(written):
            raise spice.SimulationError(f"ngspice solved no operating point in {setup.folder / name}")
    return cpu


def loop_gains(folder, tag, loops, probes, negative):
    found = {}
    for loop in loops:
        voltage = read_raw(folder / f"{tag}_{loop}_v.raw", ["frequency", probes[loop]["voltage"]])
        current = read_raw(folder / f"{tag}_{loop}_i.raw", ["frequency", probes[loop]["branch"]])
        frequency = voltage["frequency"].real
        if not np.allclose(frequency, current["frequency"].real):
            raise spice.SimulationError(f"{folder}: the two runs of {loop} at {tag} have different sweeps")
        gain = tian(voltage[probes[loop]["voltage"]], current[probes[loop]["branch"]])
        try:
            found[loop] = margins(frequency, gain, negative[loop])
        except LoopError as error:
            raise LoopError(f"{loop} at {tag}: {error}") from None
    return found


def dc_difference(probed, plain, tags):
    """Largest node-voltage difference between the probed and the unbroken operating points, and where. Points
    where either copy's operating point came from ngspice's transient start, which ends on a settled transient
    rather than a solved operating point, or found no solution at the tight tolerance are left out and listed."""
    approximate = sorted(STARTED.get(probed.name, set()) | STARTED.get(plain.name, set())
                         | UNSOLVED.get(probed.name, set()) | UNSOLVED.get(plain.name, set()))
    compared = [tag for tag in tags if tag not in approximate]
    if len(compared) < (1 - UNSOLVED_SHARE) * len(tags):
        raise LoopError(f"only {len(compared)} of {len(tags)} operating points of {probed.name} were solved in both copies")
    largest = (0.0, None, None, approximate)
    for tag in compared:
        broken = read_raw(probed / f"{tag}_op.raw")
        whole = read_raw(plain / f"{tag}_op.raw")
        common = [name for name in whole if name.startswith("v(") and name in broken]
        if len(common) < 2:
            raise spice.SimulationError(f"{tag}: the two operating points share no node voltages")
        for name in common:
            difference = abs(float(broken[name][0] - whole[name][0]))
            if difference > largest[0]:
                largest = (difference, tag, name, approximate)
    return largest


def ring_loads(setup, folder, vregs):
    """{(band, vctrl): (current, conductance, vreg)} of the running ring, from two runs each side of vreg."""
    runs = {}
    for band in RING_BANDS:
        for vctrl, vreg in vregs.items():
            for side, sign in (("low", -1), ("high", 1)):
                runs[f"ring_b{band:02d}_{round(vctrl * 1000):04d}_{side}"] = (band, vctrl, vreg + sign * RING_STEP)
    cpu = session(setup, DECKS["ring"], ring_control(setup, runs, folder / "ring"), "ring")
    means = {}
    for tag, (band, vctrl, vreg) in runs.items():
        waves = read_raw(folder / "ring" / f"{tag}.raw", ["time", "v(osc)", "i(vring)"])
        time = waves["time"]
        edges = measure.crossings(time, waves["v(osc)"], vreg / 2)[RING_SETTLE_CYCLES:]
        if edges.size < RING_CYCLES + 1:
            raise LoopError(f"the ring ran {max(edges.size - 1, 0)} settled cycles of {RING_CYCLES} at {tag}")
        edges = edges[:RING_CYCLES + 1]
        span = (time >= edges[0]) & (time <= edges[-1])
        mean = -np.trapezoid(waves["i(vring)"][span], time[span]) / (time[span][-1] - time[span][0])
        means[tag] = (mean, vreg)
    loads = {}
    for band in RING_BANDS:
        for vctrl, vreg in vregs.items():
            (low, vlow), (high, vhigh) = (means[f"ring_b{band:02d}_{round(vctrl * 1000):04d}_{side}"]
                                          for side in ("low", "high"))
            loads[(band, vctrl)] = ((low + high) / 2, (high - low) / (vhigh - vlow), vreg)
    return loads, cpu


def run_pump(setup, folder, probed, probes):
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = [pool.submit(session, setup, DECKS["pump"], pump_control(setup, probes, folder / "pump"), "pump", probed),
                pool.submit(session, setup, DECKS["pump"], pump_control(setup, None, folder / "pump_dc"), "pump_dc",
                            probed, True),
                pool.submit(session, setup, DECKS["pump"], pump_control(setup, None, folder / "pump_plain"),
                            "pump_plain", None, True)]
        cpu = sum(run.result() for run in runs)
    tags = [pump_tag(bias, up, down, level) for bias in BIASES for up, down in STATES for level in LEVELS]
    negative = {loop.name: loop.negative for loop in BREAKS}
    results = {tag: loop_gains(folder / "pump", tag, PUMP_LOOPS, probes, negative) for tag in tags}
    sensed = []
    for bias in BIASES:
        tag = pump_tag(bias, 0, 0, LEVELS[0])
        solved = folder / ("pump_plain" if tag in UNSOLVED["pump_dc"] else "pump_dc") / f"{tag}_op.raw"
        sensed.append(float(read_raw(solved, ["i(vsense)"])["i(vsense)"][0]))
    print(f"* pump bias {sensed[0] * 1e6:.2f} uA from the bias block, and {sensed[-1] * 1e6:.2f} uA from it with "
          f"{(BIASES[-1] - 1) * sensed[0] * 1e6:.2f} uA more into the extra sink")
    return results, dc_difference(folder / "pump_dc", folder / "pump_plain", tags), cpu


def run_ldo(setup, folder, probed, probes):
    cpu = session(setup, DECKS["window"], window_control(folder / "window"), "window")
    vhi = float(read_raw(folder / "window" / "window_op.raw", ["v(xwindow.vhi)"])["v(xwindow.vhi)"][0])
    sweep = read_raw(folder / "window" / "window_dc.raw", ["v(vctrl)", "v(vreg)"])
    levels = np.linspace(LDO_LOW, vhi + 0.05, LDO_LEVELS)
    vregs = {float(round(level, 4)): float(np.interp(level, sweep["v(vctrl)"], sweep["v(vreg)"])) for level in levels}
    loads, ring_cpu = ring_loads(setup, folder, vregs)
    cases = {}
    for (band, vctrl), (current, conductance, vreg) in loads.items():
        cases[f"ring{band:02d}_{round(vctrl * 1000):04d}"] = (vctrl, current, conductance, vreg)
        cases[f"{SINK}{band:02d}_{round(vctrl * 1000):04d}"] = (vctrl, current, 0.0, vreg)
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = [pool.submit(session, setup, DECKS["ldo"], ldo_control(cases, probes, folder / "ldo"), "ldo", probed),
                pool.submit(session, setup, DECKS["ldo"], ldo_control(cases, None, folder / "ldo_dc"), "ldo_dc", probed,
                            True),
                pool.submit(session, setup, DECKS["ldo"], ldo_control(cases, None, folder / "ldo_plain"), "ldo_plain",
                            None, True)]
        cpu += ring_cpu + sum(run.result() for run in runs)
    negative = {loop.name: loop.negative for loop in BREAKS}
    results = {tag: loop_gains(folder / "ldo", tag, LDO_LOOPS, probes, negative) for tag in cases}
    first = next(iter(cases))
    once = loop_gains(folder / "ldo", first, ONCE_LOOPS, probes, negative)
    return results, once, first, cases, loads, vhi, dc_difference(folder / "ldo_dc", folder / "ldo_plain", cases), cpu


def ldo_point(tag, cases):
    vctrl, current, conductance, _ = cases[tag]
    kind, band = tag[:-7], int(tag[-7:-5])
    load = (f"ring band {band}, {current * 1e3:.3f} mA, {conductance * 1e3:.3f} mS" if kind == "ring"
            else f"ideal sink {current * 1e3:.3f} mA (band {band})")
    return f"VCTRL {vctrl:.3f} V, {load}"


def report(name, results, describe):
    """One line of a loop's worst figures over its points; returns them."""
    pm, pm_at = worst(results, "pm_deg")
    gm, gm_at = worst(results, "gm_db")
    dc, dc_at = worst(results, "dc_db")
    crossover = results[pm_at]["crossover_hz"]
    print(f"* {name}: phase margin {pm:.1f} deg ({describe(pm_at)}), gain margin {gm:.1f} dB ({describe(gm_at)}), "
          f"crossover {crossover / 1e6:.2f} MHz, DC loop gain {dc:.1f} dB ({describe(dc_at)})")
    return pm, gm, dc


def main():
    started = clock.process_time()
    setup = spice.Setup.from_environment(Path("build/loops"))
    folder = setup.folder
    # each deck gets only its own probes, because at ss, -40 C the pump's operating point with every probe in the
    # netlist fell back to a transient start at a third of its points, and with its own probes alone at none
    text, probes, probed = setup.netlist.read_text(), {}, {}
    for deck, names in (("pump", PUMP_LOOPS), ("ldo", LDO_LOOPS + ONCE_LOOPS)):
        probed_text, found = insert_probes(text, [loop for loop in BREAKS if loop.name in names])
        probed[deck] = folder / f"probed_{deck}.spice"
        probed[deck].write_text(probed_text)
        probes |= found
    for loop in BREAKS:
        print(f"* {loop.name}: probe at {probes[loop.name]['voltage'][2:-1]}, {probes[loop.name]['gates']} gates")

    with ThreadPoolExecutor(max_workers=2) as pool:
        pump_run = pool.submit(run_pump, setup, folder, probed["pump"], probes)
        ldo_run = pool.submit(run_ldo, setup, folder, probed["ldo"], probes)
        try:
            pump, pump_dc, pump_cpu = pump_run.result()
            ldo, once, first, cases, loads, vhi, ldo_dc, ldo_cpu = ldo_run.result()
        except LoopError as error:
            print(f"* loop failed: {error}")
            return 1

    print(f"* VHI {vhi:.4f} V; ring load over VCTRL: " + ", ".join(
        f"band {band} at {vctrl:.3f} V {current * 1e3:.3f} mA {conductance * 1e3:.3f} mS"
        for (band, vctrl), (current, conductance, _) in loads.items()))
    least_pm, least_gm = [], []
    for loop in PUMP_LOOPS:
        pm, gm, _ = report(loop, {tag: found[loop] for tag, found in pump.items()}, pump_point)
        least_pm.append(pm)
        least_gm.append(gm)
    for kind in ("ring", SINK):
        chosen = {tag: found["ldo"] for tag, found in ldo.items() if tag.startswith(kind)}
        pm, gm, _ = report(f"ldo with {'the ring' if kind == 'ring' else 'an ideal sink'}", chosen,
                           lambda tag: ldo_point(tag, cases))
        least_pm.append(pm)
        least_gm.append(gm)
    for loop in ("ldo_offset", "bias_vr"):
        pm, gm, _ = report(loop, {first: once[loop]}, lambda tag: ldo_point(tag, cases))
        least_pm.append(pm)
        least_gm.append(gm)
    core = once["bias_core"]
    print(f"* bias_core: largest |T| {core['peak']:.3f}, DC loop gain {core['dc_db']:.2f} dB")
    regulators = min(worst({tag: found[loop] for tag, found in pump.items()}, "dc_db")[0] for loop in REGULATORS)

    moved = max(pump_dc, ldo_dc)
    print(f"* largest node-voltage difference between the probed and unbroken netlists: {moved[0] * 1e6:.4f} uV "
          f"({moved[2]} at {moved[1]})")
    if skipped := pump_dc[3] + ldo_dc[3]:
        print(f"* operating points not compared, since one copy reached them only by ngspice's transient start or "
              f"found no solution at the tight tolerance: {', '.join(skipped)}")
    cpu = pump_cpu + ldo_cpu + clock.process_time() - started
    print("* ngspice CPU seconds and transient starts: " + ", ".join(
        f"{name} {seconds:.1f} s, {starts}" for name, (seconds, starts) in SPENT.items()))
    print(f"cpu_s = {cpu:.1f}")
    if moved[0] > DC_BOUND:
        print(f"* the probes moved the operating point by more than {DC_BOUND * 1e6:g} uV")
        return 1
    figures = {"amp_phase_margin_deg": min(least_pm), "amp_gain_margin_db": min(least_gm),
               "pump_loop_dc_gain_db": regulators, "bias_core_loop_gain": core["peak"], "dc_moved_uv": moved[0] * 1e6}
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0 if all(math.isfinite(value) for value in figures.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
