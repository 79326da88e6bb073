import re

import numpy as np
import pytest

from sevtile import decks, spice

TOP = spice.ROOT / "spice/sevtile.spice"
DECK = spice.ROOT / "benches/power.sp"
LOOP = spice.ROOT / "benches/loop.sp"


def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line for line in lines if line and not line.startswith("*")]


def subckt(text, name):
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise AssertionError(f"no single subcircuit {name}")
    end = next(index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[starts[0]].split()[2:], lines[starts[0] + 1:end]


def differences(top_text, deck_text):
    """Where the power deck's top differs from the product's top by more than each block's VDD net."""
    found = []
    top_pins, top_lines = subckt(top_text, "sevtile")
    deck_pins, deck_lines = subckt(deck_text, "sevtile_supplies")
    supplies = []
    for top_line, deck_line in zip(top_lines, deck_lines):
        top_words, deck_words = top_line.split(), deck_line.split()
        if len(top_words) != len(deck_words) or top_words[0] != deck_words[0]:
            found.append(f"{deck_line} is not {top_line}")
            continue
        own = f"VDD_{top_words[0][1:].upper()}"
        for top_word, deck_word in zip(top_words, deck_words):
            if top_word == "VDD" and deck_word == own:
                supplies.append(own)
            elif top_word != deck_word:
                found.append(f"{deck_line} is not {top_line}")
                break
    if len(top_lines) != len(deck_lines):
        found.append(f"the deck's top holds {len(deck_lines)} lines, the product's {len(top_lines)}")
    if len(set(supplies)) != len(supplies):
        found.append("a block has two VDD pins")
    position = top_pins.index("VDD")
    if deck_pins != top_pins[:position] + supplies + top_pins[position + 1:]:
        found.append(f"pins {deck_pins} do not follow {top_pins} with the supplies {supplies}")
    return found


def test_the_power_deck_holds_the_product_top():
    assert differences(TOP.read_text(), DECK.read_text()) == []


@pytest.mark.parametrize("old, new", [
    ("xpump UP UPB DN DNB VCTRL IBPUMP VDD VSS pump", "xpump UP UPB DN DNB VCTRL IBPUMP VDD VSS pump_fast"),
    ("cw_vctrl VCTRL VSS 15f", "cw_vctrl VCTRL VSS 30f"),
    ("cw_iblo IBLO VSS 8f", "cw_iblo IBLO VSS 8f\ncw_extra VREG VSS 1f"),
    ("xldo VCTRL EN IBLDO VREG VDD VSS ldo", "xldo VCTRL EN IBLDO VDD VREG VSS ldo"),
])
def test_a_changed_top_is_found(old, new):
    text = TOP.read_text()
    assert old in text
    assert differences(text.replace(old, new), DECK.read_text()) != []


def test_every_block_supply_is_in_one_group():
    _, lines = subckt(DECK.read_text(), "sevtile_supplies")
    powered = {line.split()[0][1:] for line in lines if any(word.startswith("VDD_") for word in line.split())}
    grouped = [block for blocks in decks.POWER_GROUPS.values() for block in blocks]
    assert sorted(grouped) == sorted(powered)


def test_each_supply_net_has_its_own_source():
    lines = logical_lines(DECK.read_text())
    dut = next(line for line in lines if line.lower().startswith("xdut "))
    nets = [word for word in dut.split() if word.startswith("vdd_")]
    assert len(nets) == sum(len(blocks) for blocks in decks.POWER_GROUPS.values())
    for net in nets:
        users = [line for line in lines if net in line.split()[1:] and not line.startswith(".")]
        assert sorted(users) == sorted([dut, f"{net} {net} 0 {{vdd}}"])


def test_the_bench_around_the_top_is_the_loop_deck():
    # the pump's current probe is the lock deck's own
    ignored = ("xdut ", ".include ../spice/sevtile.spice", "save ", "wrdata ", ".subckt", ".ends", ".probe ")
    loop = [line for line in logical_lines(LOOP.read_text())[1:] if not line.lower().startswith(ignored)]
    deck = logical_lines(DECK.read_text())
    assert [line for line in loop if line not in deck] == []


def fake_run(currents_ma, stop_share=1.0, drop=None):
    """A spice.run that writes the power deck's table with a constant current from each block's supply."""
    def run(setup, body, name, parameters):
        stop = float(parameters["tstop"]) * stop_share
        time = np.linspace(0, stop, 2001)
        columns = {"time": time, "v(ref)": np.zeros_like(time), "v(xdut.fbpfd)": np.zeros_like(time)}
        for block, current in currents_ma.items():
            columns[f"i(vdd_{block})"] = np.full_like(time, -current * 1e-3)
            columns[f"v(vdd_{block})"] = np.full_like(time, 1.8)
        columns.pop(drop, None)
        folder = setup.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "power.txt", np.column_stack(list(columns.values())), header=" ".join(columns), comments="")
        return {}, "Accepted timepoints = 1000\n", 1.0
    return run


CURRENTS = {"ldo": 0.6, "clkbuf": 0.5, "divider": 0.1, "pfd": 0.2, "pump": 0.05, "bias": 0.2, "window": 0.03, "filter": 0.01}


def test_block_power_adds_each_group(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(CURRENTS))
    setup = spice.Setup(tmp_path / "h", tmp_path / "n", tmp_path)
    figures = decks.block_power(setup, 15, (3, 0.9, 0.9, 1.2), 62.96e-9)
    assert figures["power_ring_ldo_mw"] == pytest.approx(1.08)
    assert figures["power_clkbuf_mw"] == pytest.approx(0.9)
    assert figures["power_divider_mw"] == pytest.approx(0.18)
    assert figures["power_pfd_pump_mw"] == pytest.approx(0.45)
    assert figures["power_bias_window_mw"] == pytest.approx(0.432)
    assert figures["power_blocks_mw"] == pytest.approx(1.8 * sum(CURRENTS.values()))


def test_block_power_places_the_reference_on_feedback(tmp_path, monkeypatch):
    seen = {}

    def run(setup, body, name, parameters):
        seen.update(parameters)
        return fake_run(CURRENTS)(setup, body, name, parameters)
    monkeypatch.setattr(spice, "run", run)
    decks.block_power(spice.Setup(tmp_path / "h", tmp_path / "n", tmp_path), 15, (3, 0.9, 0.9, 1.2), 62.96e-9)
    first = float(seen["tref"])
    assert first == pytest.approx(62.96e-9 - 3 * decks.PERIOD - 62.5e-12, abs=1e-12)
    assert float(seen["tstop"]) == pytest.approx(first + (4 + decks.POWER_CYCLES) * decks.PERIOD, rel=1e-4)


@pytest.mark.parametrize("share, drop", [(0.9, None), (1.0, "i(vdd_pump)"), (1.0, "v(vdd_filter)")])
def test_a_short_or_incomplete_power_deck_fails(tmp_path, monkeypatch, share, drop):
    monkeypatch.setattr(spice, "run", fake_run(CURRENTS, share, drop))
    with pytest.raises((spice.SimulationError, decks.measure.MeasureError)):
        decks.block_power(spice.Setup(tmp_path / "h", tmp_path / "n", tmp_path), 15, (3, 0.9, 0.9, 1.2), 62.96e-9)


@pytest.mark.parametrize("feedback", [62.96e-9, 70.123e-9, 61.234e-9])
def test_a_deck_that_ends_at_its_written_stop_passes(tmp_path, monkeypatch, feedback):
    # the stop time reaches the deck at four digits, which can round it down
    monkeypatch.setattr(spice, "run", fake_run(CURRENTS))
    figures = decks.block_power(spice.Setup(tmp_path / "h", tmp_path / "n", tmp_path), 15, (3, 0.9, 0.9, 1.2), feedback)
    assert figures["power_blocks_mw"] == pytest.approx(1.8 * sum(CURRENTS.values()))
