#!/usr/bin/env python3
"""Short decks that place the loop's lock between the charge bench and the whole loop: the PFD and pump driven
from set leads, with one more of the loop's neighbours in each case, a few reference cycles each."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT)]

from sevtile import decks, measure, spice  # noqa: E402

PERIOD = decks.PERIOD
RATIO = 15

# blocks of the analog top that each case keeps, from the charge bench's form to the whole top; FB comes from a
# 50 ohm source in every case but divider, where the divider drives the PFD as in the loop
CASES = {
    "held": ("xbias", "xpfd", "xpump"),
    "filter": ("xbias", "xpfd", "xpump", "xfilter"),
    "window": ("xbias", "xpfd", "xpump", "xfilter", "xwindow"),
    "ldo": ("xbias", "xpfd", "xpump", "xfilter", "xwindow", "xldo", "xring", "xclkbuf", "xdivider"),
    "divider": ("xbias", "xpfd", "xpump", "xfilter", "xwindow", "xldo", "xring", "xclkbuf", "xdivider"),
}


def netlist(schematic, extracted):
    """The built cells, with the pump's extracted netlist in place of its schematic unless asked otherwise."""
    cells = (ROOT / "build/cells.spice").read_text()
    if schematic:
        return ROOT / "build/cells.spice"
    text, count = re.subn(r"(?ims)^\.subckt\s+pump\s.*?^\.ends\b[^\n]*\n", "", cells)
    if count != 1:
        raise spice.SimulationError("build/cells.spice holds no single pump")
    path = ROOT / "build/offset/cells_extracted.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n" + Path(extracted).read_text())
    return path


def top(case, dropped=()):
    """The analog top cut down to the case's blocks, the wire loads of dropped nets and any named line left out,
    and the PFD's FB pin moved to its own net where FB comes from a source."""
    text = decks.TOP.read_text()
    ports, elements = decks.top_lines(text)
    elements = [line for line in elements if line.split()[0].lower() not in dropped]
    kept = [line for line in elements if line.split()[0].lower() in CASES[case] or line[0].lower() == "c"]
    if case != "divider":
        kept = [re.sub(r"(?i)^(xpfd\s+REF\s+)FBPFD\b", r"\1FBPIN", line) for line in kept]
    driven = {word.lower() for line in kept if line[0].lower() == "x" for word in line.split()[1:-1]}
    kept = [line for line in kept if line[0].lower() != "c" or line.split()[1].lower() in driven]
    return f".subckt sevtile {' '.join(ports)}\n" + "\n".join(kept) + "\n.ends\n"


def source(name, node, start, edge):
    """A 16 ns clock through 50 ohm whose edges take edge from 0 to 100 %."""
    return (f"v{name}src {name}src 0 pulse(0 {{vdd}} {{{start}}} {edge * 1e12:g}p {edge * 1e12:g}p "
            f"{(PERIOD / 2 - edge) * 1e9:.4f}n 16n)\nr{name} {name}src {node} 50")


def deck(case, held, ref_edge=100e-12, fb_edge=100e-12, dropped=()):
    body = (ROOT / "benches/loop.sp").read_text()
    body, count = re.subn(r"(?im)^vrefsrc\s.*\n^rref\s.*$", lambda _: source("ref", "ref", "tref", ref_edge), body)
    if count != 1:
        raise spice.SimulationError("benches/loop.sp has no single reference source")
    body = decks.expanded(body, top(case, dropped))
    body = re.sub(r"(?im)^\.include\s+\.\./spice/sevtile\.spice\s*$", "", body)
    blocks = CASES[case]
    extra = []
    if case != "divider":
        extra += [source("fb", "xdut.fbpin", "tfb", fb_edge)]
    if case == "held":
        extra += [f"vhold xdut.vctrl 0 {held:.4f}"]
    if case == "filter":
        # the window's ladder is not in this case, so VMID is held at its tap
        extra += ["vmid xdut.vmid 0 {vdd/2}"]
    if "xldo" not in blocks:
        body = re.sub(r"(?im)^(xcload|cfb|chi|clo)\s.*$", "", body)
    conditions = []
    if case != "held":
        conditions.append("v(xdut.vctrl)={vinit}")
    if "xfilter" in blocks:
        conditions.append("v(xdut.xfilter.nc)={vc1}")
    if "xldo" in blocks:
        conditions.append("v(xdut.vreg)={vreg}")
    body = re.sub(r"(?im)^\.ic\s.*$", (".ic " + " ".join(conditions)) if conditions else "", body)
    pin = "v(xdut.fbpfd)" if case == "divider" else "v(xdut.fbpin)"
    control = (".control\n"
               f"save v(ref) {pin} v(xdut.up) v(xdut.dn) {decks.PUMP_PROBE}\nrun\nset wr_singlescale\nset wr_vecnames\n"
               f"wrdata loop.txt v(ref) {pin} v(xdut.up) v(xdut.dn) {decks.PUMP_PROBE}\nrusage all\nquit\n.endc\n")
    body = re.sub(r"(?ims)^\.control.*?^\.endc\s*$", lambda _: control, body)
    return body.replace(".probe", "\n".join(extra) + "\n.probe", 1)


def cycles(setup, waves, start, current, judged):
    """Per judged cycle: FB-minus-REF offset at the pins, DN-minus-UP lead at the pump, skew and net charge."""
    time = waves["time"]
    pin = next(name for name in waves if "fb" in name)
    threshold = setup.vdd / 2
    reference = measure.crossings(time, waves["v(ref)"], threshold)
    reference = reference[reference > start][-judged:]
    edges, offsets = measure.edge_offsets(reference, measure.crossings(time, waves[pin], threshold), PERIOD)
    up = measure.crossings(time, waves["v(xdut.up)"], threshold)
    down = measure.crossings(time, waves["v(xdut.dn)"], threshold)
    current_out = -waves[decks.PUMP_PROBE]
    rows = []
    for edge, offset in zip(edges, offsets):
        lead, skew = measure.pump_timing([edge], [edge + offset], up, down, PERIOD)
        charge = measure.charge_per_cycle(time, current_out, edge - PERIOD / 2, edge + PERIOD / 2, PERIOD)
        ref_up = measure.following([edge], up, PERIOD / 4)[0] - edge
        fb_down = measure.following([edge + offset], down, PERIOD / 4)[0] - edge - offset
        rows.append({"offset_ps": offset * 1e12, "lead_ps": lead * 1e12, "skew_ps": skew * 1e12,
                     "ref_up_ps": ref_up * 1e12, "fb_down_ps": fb_down * 1e12,
                     "charge_fc": charge * 1e15, "zero_lead_ps": (lead - charge / current) * 1e12})
    return rows


def run_case(setup, case, offset, point, current, max_step, edges, cycles_run, judged, dropped=()):
    """One case at one FB-minus-REF offset at the PFD's pins. Where FB comes from the divider, a first run of the
    same deck and step with the PFD held off finds its first edge after the PFD is released."""
    band, vinit, vc1, vreg = point
    start = decks.START
    body = deck(case, vinit, *edges, dropped)
    tag = f"{case}_{offset * 1e12:+.0f}ps_{max_step}_{edges[0] * 1e12:.0f}_{edges[1] * 1e12:.0f}"
    tag += "".join(f"_no_{name}" for name in dropped)
    if case == "divider":
        values = decks.parameters(RATIO, band, vinit, vc1, vreg, 0.0, start + 40e-9, closed=False)
        spice.run(setup, body, tag + "_open", values | {"tfb": "0", "tmax": max_step})
        waves = read(setup.folder / (tag + "_open") / "loop.txt")
        found = measure.crossings(waves["time"], waves["v(xdut.fbpfd)"], setup.vdd / 2)
        feedback = float(found[found > start][0])
    else:
        feedback = start + 2e-9
    first = (feedback - offset) % PERIOD
    stop = feedback + cycles_run * PERIOD - PERIOD / 4
    values = decks.parameters(RATIO, band, vinit, vc1, vreg, first, stop) | {"tfb": f"{feedback % PERIOD:.6e}",
                                                                            "tmax": max_step}
    _, log, cpu = spice.run(setup, body, tag, values)
    waves = read(setup.folder / tag / "loop.txt")
    rows = cycles(setup, waves, start, current, judged)
    summary = {key: float(np.mean([row[key] for row in rows])) for key in rows[0]}
    spread = {f"{key}_sd": float(np.std([row[key] for row in rows])) for key in ("skew_ps", "zero_lead_ps")}
    return summary | spread | {"case": case, "set_offset_ps": offset * 1e12, "cycles": rows, "cpu_s": cpu,
                               "points": spice.accepted_points(log), "max_step": max_step,
                               "ref_edge_ps": edges[0] * 1e12, "fb_edge_ps": edges[1] * 1e12}


PLATES = ("xring.c12", "xring.c13", "xring.c22", "xring.c23", "xring.c32", "xring.c33", "xclkbuf.a", "xldo.gf")


def drift(setup, point, length, max_step):
    """The whole top with the PFD held off from the lock point, so that VCTRL stays where the filter holds it: the
    FB period and the slow nodes of the ring, the clkbuf's input and the LDO's offset filter against time."""
    band, vinit, vc1, vreg = point
    nodes = " ".join(f"v(xdut.{node})" for node in PLATES)
    body = decks.bench()
    control = (".control\n"
               f"save v(xdut.fbpfd) v(xdut.vctrl) v(xdut.vreg) {nodes}\nrun\nset wr_singlescale\nset wr_vecnames\n"
               f"wrdata loop.txt v(xdut.fbpfd) v(xdut.vctrl) v(xdut.vreg) {nodes}\nrusage all\nquit\n.endc\n")
    body = re.sub(r"(?ims)^\.control.*?^\.endc\s*$", lambda _: control, body)
    values = decks.parameters(RATIO, band, vinit, vc1, vreg, 0.0, length, closed=False) | {"tmax": max_step}
    _, log, cpu = spice.run(setup, body, f"drift_{max_step}", values)
    waves = read(setup.folder / f"drift_{max_step}" / "loop.txt")
    time = waves["time"]
    edges = measure.crossings(time, waves["v(xdut.fbpfd)"], setup.vdd / 2)
    rows = []
    for first, last in zip(edges[1:-8:8], edges[9::8]):
        kept = (time >= first) & (time < last)
        means = {name: float(np.trapezoid(values[kept], time[kept]) / (last - first))
                 for name, values in waves.items() if name != "time" and "fbpfd" not in name}
        rows.append({"time_ns": first * 1e9, "fb_mhz": 8 / (last - first) / 1e6} | means)
    for row in rows:
        print(" ".join(f"{key} {value:.6g}" for key, value in row.items()), flush=True)
    (setup.folder / f"drift_{max_step}.json").write_text(json.dumps(rows, indent=1))
    print(f"drift: {spice.accepted_points(log)} points, {cpu:.0f} s")


def read(path):
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    with open(path) as stream:
        names = stream.readline().split()
        data = np.loadtxt(stream)
    return {name: data[:, index] for index, name in enumerate(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--offsets", default="-16,-28", help="FB minus REF at the PFD's pins, ps")
    parser.add_argument("--vctrl", type=float, required=True, help="locked VCTRL of the loop bench, V")
    parser.add_argument("--vos", type=float, required=True, help="the LDO's V_OS at the corner, V")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--kvco", type=float, default=1435, help="the model's K_VCO at the lock point, MHz/V")
    parser.add_argument("--icp", type=float, required=True, help="I_CP at the locked VCTRL from the pump bench, uA")
    parser.add_argument("--schematic", action="store_true", help="the pump's schematic in place of its extraction")
    # the pump's extraction as sign-off writes it for any bench that holds the pump
    parser.add_argument("--extracted", default=str(ROOT / "build/signoff/sevtile.sim.charge/netlists/pump.spice"))
    parser.add_argument("--max-step", default="20p")
    parser.add_argument("--ref-edge", type=float, default=100, help="REF source's 0 to 100 %% edge, ps")
    parser.add_argument("--fb-edge", type=float, default=100, help="FB source's 0 to 100 %% edge, ps")
    parser.add_argument("--cycles", type=int, default=6, help="reference cycles after the PFD is released")
    parser.add_argument("--judged", type=int, default=4, help="last cycles averaged")
    parser.add_argument("--drop", default="", help="lines of the analog top left out, by instance name")
    parser.add_argument("--drift", type=float, default=0, help="a run of this many ns with the PFD held off instead")
    parser.add_argument("--tag", default="")
    arguments = parser.parse_args(argv)

    header = ROOT / "build/header" / f"{arguments.corner}.spice"
    os.environ |= {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist(arguments.schematic, arguments.extracted)),
                   "SIGNOFF_DIR": str(ROOT / "build/offset" / (arguments.corner + arguments.tag)),
                   "SIGNOFF_CORNER": arguments.corner}
    setup = spice.Setup.from_environment(Path("build/offset"))
    point = (arguments.band, arguments.vctrl, arguments.vctrl, arguments.vctrl + arguments.vos)
    current = arguments.icp * 1e-6
    if {"ldo", "divider"} & set(arguments.cases.split(",")):
        # as the loop bench does, the ring is first put on 937.5 MHz with the loop open
        point, shift = decks.tuned(setup, RATIO, point, arguments.kvco * 1e6)
        print(f"VCTRL moved by {shift * 1e3:+.2f} mV to {point[1]:.4f} V for 937.5 MHz", flush=True)
    if arguments.drift:
        drift(setup, point, arguments.drift * 1e-9, arguments.max_step)
        return 0
    results = []
    for case in arguments.cases.split(","):
        for offset in (float(value) * 1e-12 for value in arguments.offsets.split(",")):
            result = run_case(setup, case, offset, point, current, arguments.max_step,
                              (arguments.ref_edge * 1e-12, arguments.fb_edge * 1e-12), arguments.cycles,
                              arguments.judged, tuple(filter(None, arguments.drop.lower().split(","))))
            results.append(result)
            print(f"{case:8s} set {result['set_offset_ps']:+6.1f} ps: offset {result['offset_ps']:+7.2f} "
                  f"lead {result['lead_ps']:+7.2f} skew {result['skew_ps']:+6.2f} charge {result['charge_fc']:+7.3f} fC "
                  f"zero-charge lead {result['zero_lead_ps']:+7.2f} ps "
                  f"REF-UP {result['ref_up_ps']:.2f} FB-DN {result['fb_down_ps']:.2f} "
                  f"(sd of skew {result['skew_ps_sd']:.2f}, of zero-charge lead {result['zero_lead_ps_sd']:.2f}) "
                  f"({result['points']} points, {result['cpu_s']:.0f} s)", flush=True)
        pair = [result for result in results if result["case"] == case]
        if len(pair) >= 2:
            slope = np.polyfit([r["lead_ps"] for r in pair], [r["charge_fc"] for r in pair], 1)
            print(f"{case:8s} charge slope {slope[0] * 1e3:.2f} uA, zero charge at lead {-slope[1] / slope[0]:+.2f} ps",
                  flush=True)
    (setup.folder / "results.json").write_text(json.dumps(results, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
