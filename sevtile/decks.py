"""Whole-loop transistor decks: lock from the model's lock point, with the power by block, and beside it a
reference phase step on a deck started in lock."""

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, spice, step

REF_HZ = 62.5e6
PERIOD = 1 / REF_HZ
START = 60e-9
PHASE_ERROR = 0.5e-9
LOCK_BOUND = 50e-12
LOCK_CYCLES = 32
# the pump's charge is summed over cycles that start this share of a period before the judged reference edges
CHARGE_START = 0.55
# REF's edges carry their fine corners from this many cycles before the judged ones, so the step that resolves
# them has passed before the judged window opens
RESOLVED_LEAD = 10

# the step deck holds lock for STEP_HOLD cycles after START, then steps REF and is compared over STEP_CYCLES
STEP_HOLD = 16
STEP_CYCLES = 40
STEP_SIZE = 0.5e-9

# open-loop reference cycles that measure the ring at the model's lock point, and the largest correction taken
TUNE_CYCLES = 8
MAX_TUNE = 0.05

REF_EDGE = 125e-12

# the blocks whose VDD pins the lock deck probes, by printed group, where the LDO's carries the ring through VREG
POWER_GROUPS = {
    "ring_ldo": ("ldo",),
    "clkbuf": ("clkbuf",),
    "divider": ("divider",),
    "pfd_pump": ("pfd", "pump"),
    "bias_window": ("bias", "window", "filter"),
}


# ngspice's .probe reaches top-level instances only, so the deck carries the analog top expanded by one level
TOP = spice.ROOT / "spice/sevtile.spice"
INSTANCE = "xdut"
PUMP_PROBE = "xdut.xpump:out#branch"


def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def top_lines(text, cell="sevtile"):
    """Ports and element lines of one subcircuit, comments left out."""
    lines = [line.strip() for line in logical_lines(text)]
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{cell}\s", line)]
    if len(starts) != 1:
        raise spice.SimulationError(f"no single subcircuit {cell}")
    end = next((index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise spice.SimulationError(f"subcircuit {cell} has no .ends")
    body = [line for line in lines[starts[0] + 1:end] if line and not line.startswith("*")]
    return lines[starts[0]].split()[2:], body


def expanded(body, top_text, instance=INSTANCE, cell="sevtile"):
    """The deck with its instance of the analog top replaced by the top's own lines, named as ngspice names them
    when it flattens the instance: nets and instances under the instance's prefix, ports on the deck's nets."""
    ports, elements = top_lines(top_text, cell)
    pattern = rf"(?im)^{instance}[ \t]+(.*)[ \t]+{cell}[ \t]*$"
    calls = re.findall(pattern, body)
    if len(calls) != 1:
        raise spice.SimulationError(f"the deck has no single instance {instance} of {cell}")
    nets = calls[0].split()
    if len(nets) != len(ports):
        raise spice.SimulationError(f"{instance} connects {len(nets)} nets to the {len(ports)} ports of {cell}")
    mapping = {port.lower(): net.lower() for port, net in zip(ports, nets)}

    def net(name):
        return mapping.get(name.lower(), f"{instance}.{name.lower()}")

    lines = [f"* {cell} expanded as {instance}"]
    for element in elements:
        words = element.split()
        kind = words[0][0].lower()
        if kind == "x" and len(words) >= 3 and not any("=" in word for word in words):
            nodes, rest = words[1:-1], words[-1:]
            name = f"{instance}.{words[0].lower()}"
        elif kind in "rc" and len(words) >= 4:
            nodes, rest = words[1:3], words[3:]
            name = f"{kind}.{instance}.{words[0].lower()}"
        else:
            raise spice.SimulationError(f"the deck cannot expand the line '{element}' of {cell}")
        lines.append(" ".join([name] + [net(node) for node in nodes] + rest))
    return re.sub(pattern, lambda _: "\n".join(lines), body)


def probed_pin(body, top_text, cells_text):
    """Check that the deck's .probe of the pump lands on its OUT pin and that this pin is on VCTRL."""
    found = re.findall(r"(?im)^\.probe\s+i\(\s*(\S+?)\s*,\s*(\d+)\s*\)\s*$", body)
    if len(found) != 1 or found[0][0].lower() != f"{INSTANCE}.xpump":
        raise spice.SimulationError(f"the deck has no single .probe of {INSTANCE}.xpump")
    pin = int(found[0][1])
    _, elements = top_lines(top_text)
    pumps = [line.split() for line in elements if line.split()[0].lower() == "xpump"]
    if len(pumps) != 1 or pumps[0][-1].lower() != "pump":
        raise spice.SimulationError("the analog top has no single pump instance xpump")
    if pin != port_pin(pumps[0], cells_text, "out", "vctrl"):
        raise spice.SimulationError(f"pin {pin} of the pump is not its OUT on VCTRL")
    return pin


def port_pin(words, cells_text, port, net):
    """The pin, counted from 1 as .probe counts them, of an instance line's single port named port, which must
    be on net in the top. cells_text holds the instance's subcircuit."""
    ports, _ = top_lines(cells_text, words[-1])
    if len(ports) != len(words) - 2:
        raise spice.SimulationError(f"{words[0]} connects {len(words) - 2} nets to the {len(ports)} ports of {words[-1]}")
    own = [index for index, name in enumerate(ports, 1) if name.lower() == port]
    if len(own) != 1 or words[own[0]].lower() != net:
        raise spice.SimulationError(f"{words[0]} has no single {port.upper()} pin on the top's {net.upper()}")
    return own[0]


def supply_pins(top_text, cells_text):
    """{block: pin} of the VDD pin of every block in POWER_GROUPS, counted from 1 as .probe counts them. Each
    must be the block's one VDD port, tied to the top's VDD, and every instance of the top that takes VDD must
    be in a group, so that the groups add up to the top's supply. cells_text holds the blocks' subcircuits."""
    _, elements = top_lines(top_text)
    calls = {words[0].lower()[1:]: words for words in map(str.split, elements) if words[0].lower().startswith("x")}
    fed = {block for block, words in calls.items() if "vdd" in (word.lower() for word in words[1:-1])}
    grouped = [block for blocks in POWER_GROUPS.values() for block in blocks]
    if sorted(grouped) != sorted(fed):
        raise spice.SimulationError(f"the top feeds {sorted(fed)} from VDD, and the power groups hold {sorted(grouped)}")
    return {block: port_pin(calls[block], cells_text, "vdd", "vdd") for block in grouped}


def supply_branch(block):
    """The vector of ngspice's probe on a block's VDD pin, its current flowing into the pin."""
    return f"{INSTANCE}.x{block}:vdd#branch"


def with_supplies(body, pins):
    """The lock deck with a probe on each block's VDD pin and their currents written to supplies.txt."""
    probes = "\n".join(f".probe i({INSTANCE}.x{block},{pin})" for block, pin in pins.items())
    branches = " ".join(supply_branch(block) for block in pins)
    text, found = re.subn(r"(?im)^(\.probe\s.*)$", lambda match: match[1] + "\n" + probes, body, count=1)
    text, saved = re.subn(r"(?im)^run\s*$", f"save v(vdd) {branches}\nrun", text, count=1)
    text, written = re.subn(r"(?im)^rusage all\s*$", f"wrdata supplies.txt v(vdd) {branches}\nrusage all", text, count=1)
    if not found == saved == written == 1:
        raise spice.SimulationError("the loop deck has no .probe, run and rusage lines to add the supply probes to")
    return text


def block_power(waves, start, stop):
    """Mean supply power of each group over a span, from v(vdd) and the VDD pins' currents in supplies.txt."""
    if missing := [supply_branch(block) for blocks in POWER_GROUPS.values() for block in blocks
                   if supply_branch(block) not in waves]:
        raise spice.SimulationError(f"the lock deck wrote no {', '.join(missing)}")
    figures = {f"power_{group}_mw": 1e3 * sum(measure.mean_power(waves["time"], column(waves, "v(vdd)"),
                                                                 waves[supply_branch(block)], start, stop)
                                              for block in blocks)
               for group, blocks in POWER_GROUPS.items()}
    return figures | {"power_blocks_mw": sum(figures.values())}


def bench(setup=None):
    body = expanded((spice.ROOT / "benches/loop.sp").read_text(), TOP.read_text())
    if setup is not None:
        probed_pin(body, TOP.read_text(), setup.netlist.read_text())
    return body


def parameters(ratio, band, vinit, vc1, vreg, tref, stop, closed=True):
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    bits |= {f"p{bit}": ((ratio - 8) >> bit) & 1 for bit in range(3)}
    enable = START if closed else 2 * stop
    return bits | {"vinit": f"{vinit:.4f}", "vc1": f"{vc1:.4f}", "vreg": f"{vreg:.4f}",
                   "tref": f"{tref:.4e}", "ten": f"{enable:.4e}", "tstop": f"{stop:.4e}"}


def read_waveforms(path):
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    with open(path) as stream:
        names = stream.readline().split()
        data = np.loadtxt(stream)
    if data.ndim != 2 or data.shape[1] != len(names) or len(names) < 7:
        raise spice.SimulationError(f"{path} holds no waveform table")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, key):
    found = [name for name in waves if key in name.lower()]
    if len(found) != 1:
        raise spice.SimulationError(f"no single column {key} among {list(waves)}")
    return waves[found[0]]


def stepped(body, vdd, first_edge, stop, step_time, size, resolved_from=0.0):
    """The loop deck with its pulse reference replaced by one whose edges move by size from step_time, with the
    rising edges from resolved_from on resolved to 5 ps (step.rising_corners)."""
    source = step.reference_source("vrefsrc", "refsrc", vdd, first_edge, PERIOD, stop, step_time, size,
                                   edge=REF_EDGE, resolved_from=resolved_from)
    text, count = re.subn(r"(?im)^vrefsrc\s.*$", lambda _: source, body)
    if count != 1:
        raise spice.SimulationError("the loop deck has no single reference source vrefsrc")
    return text


def feedback_edges(setup, ratio, point, name, length):
    """FB edges after START from a run with the PFD held off."""
    band, vinit, vc1, vreg = point
    stop = START + length
    spice.run(setup, bench(), name, parameters(ratio, band, vinit, vc1, vreg, 0.0, stop, closed=False))
    waves = read_waveforms(setup.folder / name / "loop.txt")
    edges = measure.crossings(waves["time"], column(waves, "fbpfd"), setup.vdd / 2)
    return edges[edges > START]


def tuned(setup, ratio, point, gain_hz_per_volt):
    """The model's lock point moved by the VCTRL error that the transistor ring shows at it, from the FB period
    with the loop open, so that the deck starts with a phase error and no frequency error."""
    edges = feedback_edges(setup, ratio, point, "tune", TUNE_CYCLES * PERIOD)
    if edges.size < TUNE_CYCLES // 2:
        raise spice.SimulationError(f"the divider gave {edges.size} feedback edges with the loop open")
    # the first edges carry the LDO's settling from the initial condition
    used = edges[2:]
    frequency = ratio * (used.size - 1) / (used[-1] - used[0])
    shift = (ratio * REF_HZ - frequency) / gain_hz_per_volt
    if abs(shift) > MAX_TUNE:
        raise spice.SimulationError(f"the ring runs {frequency / 1e6:.1f} MHz at the model's lock point, "
                                    f"{shift * 1e3:.0f} mV from its target")
    band, vinit, vc1, vreg = point
    return (band, vinit + shift, vc1 + shift, vreg + shift), shift


def first_feedback(setup, ratio, point):
    """A short run with the PFD held off gives the first feedback edge after the loop would close."""
    edges = feedback_edges(setup, ratio, point, "prerun", 1.25 * PERIOD)
    if edges.size == 0:
        raise spice.SimulationError("the divider gave no feedback edge before the loop was closed")
    return float(edges[0])


def offsets_of(setup, waves):
    time, threshold = waves["time"], setup.vdd / 2
    reference = measure.crossings(time, column(waves, "(ref)"), threshold)
    feedback = measure.crossings(time, column(waves, "fbpfd"), threshold)
    return measure.edge_offsets(reference[reference > START], feedback, PERIOD)


def judge_lock(setup, waves, gain_hz_per_volt):
    """Lock, static phase error, ripple, spur and power over the last cycles of the lock deck."""
    time = waves["time"]
    edges, offsets = offsets_of(setup, waves)
    tail_start = time[-1] - LOCK_CYCLES * PERIOD
    vctrl = column(waves, "vctrl")
    held = vctrl[time >= tail_start]
    locked, mean, spread = measure.lock_state(edges, offsets, PERIOD, LOCK_BOUND, LOCK_CYCLES, (held.min(), held.max()))
    ripple = measure.tone(time, vctrl, REF_HZ, LOCK_CYCLES)
    ripple_vreg = measure.tone(time, column(waves, "vreg"), REF_HZ, LOCK_CYCLES)
    power = measure.mean_power(time, column(waves, "v(vdd)"), -column(waves, "i(vdd)"), tail_start, time[-1])
    settled = next((float(edge) for edge, offset in zip(edges[::-1], offsets[::-1]) if abs(offset) > LOCK_BOUND), START)

    # pump inputs and output current over the judged cycles, for the parts of the offset of a locked loop
    parts = {}
    if locked:
        judged, shifts = edges[-LOCK_CYCLES:], offsets[-LOCK_CYCLES:]
        threshold = setup.vdd / 2
        lead, skew = measure.pump_timing(judged, judged + shifts,
                                         measure.crossings(time, column(waves, "v(xdut.up)"), threshold),
                                         measure.crossings(time, column(waves, "v(xdut.dn)"), threshold), PERIOD)
        # whole cycles of the judged edges, each from well after the last pulse pair to well before the next, and
        # the probe's current flows into the pump's pin, so the output current is its negative
        start = judged[0] - CHARGE_START * PERIOD
        charge = measure.charge_per_cycle(time, -column(waves, PUMP_PROBE), start, start + LOCK_CYCLES * PERIOD,
                                          PERIOD)
        parts = {"pump_lead_ps": lead * 1e12, "pin_skew_ps": skew * 1e12, "pump_net_charge_fc": charge * 1e15}
    return {
        "locked": int(locked),
        "phase_error_ps": mean * 1e12,
        "static_phase_error_ps": abs(mean) * 1e12,
        "offset_spread_ps": spread * 1e12,
        "vctrl_locked_v": float(np.mean(held)),
        "ripple_vctrl_mv": ripple * 1e3,
        "ripple_vreg_mv": ripple_vreg * 1e3,
        "spur_dbc": measure.spur_dbc(ripple, gain_hz_per_volt, REF_HZ),
        "power_mw": power * 1e3,
        "lock_time_ns": (settled - START) * 1e9,
    } | parts, (edges, offsets)


def reference_on(feedback):
    """The first REF edge's start that puts REF's 50 % crossing on the feedback edge at feedback, so a deck closed
    from there starts in lock."""
    return (feedback - REF_EDGE / 2) % PERIOD


def step_deck(setup, ratio, point, feedback, model_offset):
    """The step deck, started in lock from the tuned point with REF's 50 % crossing on the first feedback edge. It
    holds lock for STEP_HOLD cycles after START, then REF's edges move by STEP_SIZE, and the offsets are compared
    with the model's over STEP_CYCLES. Returns the comparison and the deck's figures."""
    band, vinit, vc1, vreg = point
    first = reference_on(feedback)
    step_time = first + (START // PERIOD + 1 + STEP_HOLD - 0.5) * PERIOD
    stop = step_time + (STEP_CYCLES + 0.5) * PERIOD
    # resolved from the offset held before the step, which the comparison takes off, to the deck's end
    body = stepped(bench(setup), setup.vdd, first, stop, step_time, STEP_SIZE,
                   step_time - (STEP_CYCLES / 4 + 1) * PERIOD)
    _, log, cpu = spice.run(setup, body, "step", parameters(ratio, band, vinit, vc1, vreg, first, stop))
    edges, offsets = offsets_of(setup, read_waveforms(setup.folder / "step/loop.txt"))
    moved = edges[edges >= step_time]
    if moved.size == 0:
        raise spice.SimulationError("the step deck ended before its step")
    error = step.step_error_pct(edges, offsets, moved[0], STEP_SIZE,
                                lambda t: model_offset(t, STEP_SIZE), STEP_CYCLES * PERIOD - PERIOD / 2)
    np.savetxt(setup.folder / "step_offsets.txt", np.column_stack([edges, offsets]), header="reference_edge_s offset_s")
    return {"model_step_error_pct": error, "step_deck_points": spice.accepted_points(log), "step_deck_cpu_s": cpu}


def run(setup, ratio, point, settle_cycles, model_offset, gain_hz_per_volt):
    """The loop's decks. The ring's VCTRL is first corrected to its 937.5 MHz point with the loop open. The lock
    deck then closes the loop with the reference PHASE_ERROR ahead and is judged over LOCK_CYCLES once
    settle_cycles have passed, with the power of each block from probes on their VDD pins over the same cycles.
    Beside it, from the same corrected point and started in lock, the step deck takes a reference step whose
    response is compared with the model's.

    point is (band, VCTRL, C1 node, VREG) from the model. model_offset(t, size) is the model's FB-minus-REF
    offset t seconds after a reference step of size seconds."""
    point, shift = tuned(setup, ratio, point, gain_hz_per_volt)
    feedback = first_feedback(setup, ratio, point)
    band, vinit, vc1, vreg = point
    first = (feedback - PHASE_ERROR) % PERIOD
    stop = first + (START // PERIOD + 1 + settle_cycles + LOCK_CYCLES + 0.5) * PERIOD
    # REF's edges never move here, since the step time is past the deck's end, and the judged cycles are resolved
    body = stepped(bench(setup), setup.vdd, first, stop, stop, 0.0,
                   stop - (LOCK_CYCLES + RESOLVED_LEAD) * PERIOD)
    cells = setup.netlist.read_text() + "".join((spice.ROOT / f"spice/{name}.spice").read_text() for name in ("divider", "window"))
    body = with_supplies(body, supply_pins(TOP.read_text(), cells))

    # the step deck runs beside the lock deck, one ngspice thread each
    with ThreadPoolExecutor(max_workers=1) as pool:
        stepping = pool.submit(step_deck, setup, ratio, point, feedback, model_offset)
        # the lock deck is the longest, and once it waited for the step deck's slot at ss in CI
        _, log, cpu = spice.run(setup, body, "lock", parameters(ratio, band, vinit, vc1, vreg, first, stop), waits=False)
        stepped_figures = stepping.result()
    waves = read_waveforms(setup.folder / "lock/loop.txt")

    figures, (edges, offsets) = judge_lock(setup, waves, gain_hz_per_volt)
    np.savetxt(setup.folder / "offsets.txt", np.column_stack([edges, offsets]), header="reference_edge_s offset_s")

    # the blocks' power over the same judged cycles as power_mw
    supplies = read_waveforms(setup.folder / "lock/supplies.txt")
    powers = block_power(supplies, waves["time"][-1] - LOCK_CYCLES * PERIOD, waves["time"][-1])
    powers["power_gap_pct"] = (powers["power_blocks_mw"] / figures["power_mw"] - 1) * 100

    return figures | powers | stepped_figures | {
        "settle_cycles": settle_cycles,
        "preset_correction_mv": shift * 1e3,
        "preset_vctrl_v": vinit,
        "reference_start_ns": first * 1e9,
        "accepted_points": spice.accepted_points(log),
        "cpu_s": cpu,
        "sim_ns": stop * 1e9,
    }
