import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "glitch.sp"

# switch gates as in the bench, 50 % points at 2.0625 ns and 4.0625 ns of every 10 ns
GATES = """
.param sinking=1 vdd=1.8
VDD VDD 0 {vdd}
VDN DN 0 pulse(0 {sinking*vdd} 2n 125p 125p 1.875n 10n)
VUP UP 0 pulse(0 {(1 - sinking)*vdd} 2n 125p 125p 1.875n 10n)
VOUT OUT 0 0.9
"""


def waveform(spikes, delay_ns=0.0, width_ns=2.0):
    """40 uA on the gate's 50 % points, plus triangular spikes given as (offset_ns, peak_ua, base_ps) from turn-on."""
    times = [round(0.0025 * k, 4) for k in range(8801)]
    values = []
    for time in times:
        current = 0.0
        for on in (2.0625 + delay_ns, 12.0625 + delay_ns):
            if on <= time < on + width_ns:
                current = 40.0
            for offset, peak, base in spikes:
                distance = abs(time - on - offset) * 1000
                if distance < base / 2:
                    current += peak * (1 - 2 * distance / base)
        values.append(f"{time}n {current:.4f}")
    return " ".join(values)


def measure(sink_spikes, source_spikes, sink_delay_ns=0.0, sink_width_ns=2.0, gates=GATES):
    control = BENCH.read_text().split(".control", 1)[1]
    deck = (
        "glitch measurement check\n" + gates
        + f"VWSINK WSINK 0 pwl({waveform(sink_spikes, sink_delay_ns, sink_width_ns)})\n"
        + f"VWSOURCE WSOURCE 0 pwl({waveform(source_spikes)})\n"
        + "BSINK OUT 0 I = sinking * v(wsink) * 1e-6\n"
        + "BSOURCE 0 OUT I = (1 - sinking) * v(wsource) * 1e-6\n"
        + ".tran 2p 22n 0 2p\n.control\nset num_threads=1\n" + control
    )
    result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (-?[0-9.eE+-]+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, result.stdout + result.stderr


def test_known_spikes_give_their_peak_and_charge():
    # sink: +20 uA over 100 ps at turn-on is 1 fC; source: -10 uA over 100 ps at turn-on and +15 uA over 40 ps just before turn-off
    figures, _ = measure([(0, 20, 100)], [(0, -10, 100), (1.96, 15, 40)])
    assert figures["sink_ua"] == pytest.approx(40, abs=0.2)
    assert figures["sink_glitch_ua"] == pytest.approx(20, abs=0.5)
    assert figures["sink_excess_fc"] == pytest.approx(1.0, abs=0.05)
    assert figures["source_glitch_ua"] == pytest.approx(15, abs=0.5)
    assert figures["source_excess_fc"] == pytest.approx(-0.2, abs=0.05)


def test_a_dip_gives_negative_excess_charge():
    figures, _ = measure([(0.5, -20, 100)], [])
    assert figures["sink_excess_fc"] == pytest.approx(-1.0, abs=0.05)
    assert figures["sink_glitch_ua"] == pytest.approx(0, abs=0.5)


def test_a_late_pulse_of_full_width_carries_no_excess():
    figures, _ = measure([], [], sink_delay_ns=0.025)
    assert figures["sink_excess_fc"] == pytest.approx(0, abs=0.05)


def test_a_pulse_25_ps_short_misses_one_femtocoulomb():
    figures, _ = measure([], [], sink_width_ns=1.975)
    assert figures["sink_excess_fc"] == pytest.approx(-1.0, abs=0.05)


def test_a_gate_that_never_switches_fails():
    gates = GATES.replace("pulse(0 {sinking*vdd} 2n 125p 125p 1.875n 10n)", "0")
    figures, log = measure([(0, 20, 100)], [], gates=gates)
    assert "sink_excess_fc" not in figures
    assert re.search(r"error|failed", log, re.I)
