"""ngspice runs of the project's decks, with the corner's header and the built cells put in front."""

import contextlib
import dataclasses
import math
import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
ERRORS = re.compile(r"(?i)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|could not find a valid modelname|unknown subckt")
# what ngspice prints after a measure fails, which values() accounts for
FOLLOW_ON = re.compile(r"(?i)^\s*(undefined parameter|expression err)")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
# every thread of a bench shares these, so no bench runs more than two ngspice processes at once, besides a run
# that sets the bench's time and so never waits for one
SLOTS = threading.BoundedSemaphore(2)
FAILED = re.compile(r"(?i)^\s*(?:error: measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+).*failed)")


class SimulationError(RuntimeError):
    """ngspice failed, or a figure that was asked for is missing."""


@dataclasses.dataclass
class Setup:
    """Where a run takes its models and cells: sign-off's files when it calls, else the built ones."""

    header: Path
    netlist: Path
    folder: Path
    corner: str = "tt"
    vdd: float = 1.8
    temp: float = 27.0

    @classmethod
    def from_environment(cls, default_folder):
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        header = os.environ.get("SIGNOFF_HEADER") or ROOT / "build/header" / f"{corner}.spice"
        netlist = os.environ.get("SIGNOFF_NETLIST") or ROOT / "build/cells.spice"
        folder = os.environ.get("SIGNOFF_DIR") or ROOT / default_folder / corner
        setup = cls(Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve(), corner)
        for path in (setup.header, setup.netlist):
            if not path.exists():
                raise SimulationError(f"{path} is missing; run make first")
        text = setup.header.read_text()
        vdd = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", text)
        temp = re.search(r"(?im)^\.temp\s+(\S+)", text)
        if not (vdd and temp):
            raise SimulationError(f"{setup.header} sets no vdd or temperature")
        setup.vdd, setup.temp = float(vdd[1]), float(temp[1])
        setup.folder.mkdir(parents=True, exist_ok=True)
        return setup


def kit_cells(text, defined=""):
    """Definitions of the kit standard cells that text uses and defined lacks."""
    wanted = {name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)}
    wanted -= {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(sky130_fd_sc_hd__\w+)", defined)}
    if not wanted:
        return ""
    if not KIT_CELLS.exists():
        raise SimulationError(f"no standard-cell netlist at {KIT_CELLS}")
    kit = {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b.*?$", KIT_CELLS.read_text())}
    if missing := sorted(wanted - set(kit)):
        raise SimulationError(f"the kit has no cell {', '.join(missing)}")
    return "\n".join(kit[name] for name in sorted(wanted)) + "\n"


def included(line, origin):
    """An .include of the deck's own tree, with its path made whole, since the run happens elsewhere."""
    match = re.match(r"""(?i)^\s*\.inc\w*\s+['"]?([^'"\s]+)""", line)
    if not match or Path(match[1]).is_absolute():
        return line, None
    path = (origin / match[1]).resolve()
    if not path.exists():
        raise SimulationError(f"the deck includes {match[1]}, which is not in {origin}")
    return f".include {path}", path


def compose(setup, body, parameters=None, title="sevtile run", origin=ROOT / "benches"):
    """A whole deck: title, models, cells, the body and the parameters that override its own."""
    lines = body.strip().split("\n")
    if lines and not lines[0].startswith("."):
        title, lines = lines[0], lines[1:]
    lines = [line for line in lines if line.strip().lower() != ".end"]
    lines, paths = zip(*(included(line, origin) for line in lines)) if lines else ((), ())
    cells = setup.netlist.read_text()
    extra = kit_cells("\n".join(lines) + "".join(path.read_text() for path in paths if path), cells)
    if extra:
        (setup.folder / "kit_cells.spice").write_text(extra)
    head = [title, f".include {setup.header}", f".include {setup.netlist}"]
    head += [f".include {setup.folder / 'kit_cells.spice'}"] * bool(extra)
    lines = list(lines)
    tail = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join(head + lines + tail + [".end"]) + "\n"


def run(setup, body, name, parameters=None, expect=(), waits=True, tolerate=False):
    """Run one deck in its own folder, in one of the bench's slots unless waits is false. Returns (figures, log
    text, CPU seconds). With tolerate, a run that printed its errors returns as well, for a caller that judges
    what it wrote point by point."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = folder / "deck.sp"
    deck.write_text(compose(dataclasses.replace(setup, folder=folder), body, parameters))
    log = folder / "run.log"
    with SLOTS if waits else contextlib.nullcontext(), open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
        # this child's own CPU time, since runs side by side share the process-wide children's counters
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    found = errors(text)
    # a tolerated run may exit non-zero on the errors it printed, but never from a signal or silently
    if (process.returncode != 0 or found) and not (tolerate and process.returncode >= 0 and found):
        why = found[0] if process.returncode == 0 else f"exit code {process.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {why}")
    figures = values(text)
    if missing := [word for word in expect if word not in figures]:
        raise SimulationError(f"{folder}: no figure {', '.join(missing)}")
    return figures, text, cpu


def failed_measures(text):
    return {(match[1] or match[2]).lower() for match in map(FAILED.match, text.split("\n")) if match}


def errors(text):
    """Lines that void a run. A failed measure is no error here, since its figure is then missing."""
    failed = failed_measures(text)
    return [line.strip() for line in text.split("\n")
            if ERRORS.search(line) and not FAILED.match(line) and not (failed and FOLLOW_ON.match(line))]


def values(text):
    """{name: last value} of 'name = number' lines, leaving out any name whose measure failed."""
    failed = failed_measures(text)
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match and match[1].lower() not in failed:
            number = float(match[2])
            if math.isfinite(number):
                found[match[1].lower()] = number
    return found


def accepted_points(text):
    """Accepted transient time points that `rusage` printed: a count that, unlike CPU seconds, does not follow the machine's load."""
    found = re.findall(r"(?im)^\s*accepted timepoints\s*=\s*(\d+)\s*$", text)
    if len(found) != 1:
        raise SimulationError(f"the log gives {len(found)} counts of accepted time points, not one")
    return int(found[0])
