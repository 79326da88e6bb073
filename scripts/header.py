#!/usr/bin/env python3
"""Write an ngspice model header for one Sevtile corner, with the kit's library sections written out."""

import argparse
import os
import re
import sys
from pathlib import Path

CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="typical", cap="typical"),
    "ss": dict(process="ss", vdd=1.71, temp=125, res="high", cap="high"),
    "ff": dict(process="ff", vdd=1.89, temp=-40, res="low", cap="low"),
}

# crossings run outside sign-off: each corner at the other temperature end, and the passives against the transistors
CROSSINGS = {
    "ss_cold": dict(process="ss", vdd=1.71, temp=-40, res="high", cap="high"),
    "ff_hot": dict(process="ff", vdd=1.71, temp=125, res="low", cap="low"),
    "ss_low": dict(process="ss", vdd=1.71, temp=125, res="low", cap="low"),
    "ff_high": dict(process="ff", vdd=1.89, temp=-40, res="high", cap="high"),
}
PASSIVES = ("typical", "low", "high")


def section(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise SystemExit(f"no section {name} in {path}")
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, temp=None, vdd=None, res=None, cap=None):
    settings = dict((CORNERS | CROSSINGS)[corner])
    settings.update({key: value for key, value in dict(temp=temp, vdd=vdd, res=res, cap=cap).items() if value is not None})
    if (settings["res"] == "typical") != (settings["cap"] == "typical"):
        raise SystemExit("the kit has no library with one of res and cap typical and the other not")
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.exists():
        raise SystemExit(f"no model library at {library}")
    text = "\n".join(section(library, settings["process"]))

    # the kit pairs passive corners with typical transistors only
    if settings["res"] != "typical":
        text = text.replace("res_nom", f"res_{settings['res']}").replace("cap_nom", f"cap_{settings['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{settings['res']}__cap_{settings['cap']}")
    for path in re.findall(r"(?m)^\.include (\S+)", text):
        if not Path(path).exists():
            raise SystemExit(f"the header would include {path}, which the kit lacks")
    lines = [f"* {corner} models", text, ".option seed=1", f".temp {settings['temp']}", f".param vdd={settings['vdd']}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS | CROSSINGS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--res", choices=PASSIVES, help="resistor corner in place of the corner's own")
    parser.add_argument("--cap", choices=PASSIVES, help="capacitor corner in place of the corner's own")
    parser.add_argument("-o", "--output", type=Path)
    arguments = parser.parse_args()
    text = header(arguments.corner, arguments.temp, arguments.vdd, arguments.res, arguments.cap)
    if arguments.output:
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        arguments.output.write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
