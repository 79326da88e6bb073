import numpy as np
import pytest

from sevtile import decks, measure, spice

# the library cells' ports as their schematics order them, and the two hand-written levels as committed
CELLS = "\n".join([
    ".subckt bias EN IBPUMP IBLDO IBHI IBLO IBPFD VDD VSS\n.ends",
    ".subckt pfd REF FB PFD_EN IB UP UPB DN DNB PHE VDD VSS\n.ends",
    ".subckt pump UP UPB DN DNB OUT IB VDD VSS\n.ends",
    ".subckt filter VCTRL PRESET VMID VDD VSS\n.ends",
    ".subckt ldo VCTRL EN IB VREG VDD VSS\n.ends",
    ".subckt ring VREG BAND0 BAND1 BAND2 BAND3 OSC VSS\n.ends",
    ".subckt clkbuf IN CLK CLKDIV VDD VSS\n.ends",
    (spice.ROOT / "spice/divider.spice").read_text(),
    (spice.ROOT / "spice/window.spice").read_text(),
])
PINS = {"ldo": 5, "clkbuf": 4, "divider": 7, "pfd": 10, "pump": 7, "bias": 7, "window": 7, "filter": 4}


def test_each_block_is_probed_on_its_vdd_pin():
    assert decks.supply_pins(decks.TOP.read_text(), CELLS) == PINS


@pytest.mark.parametrize("old, new", [
    # the cell's VDD port moved, so the top's VDD no longer lands on it
    (".subckt pump UP UPB DN DNB OUT IB VDD VSS", ".subckt pump UP UPB DN DNB OUT VDD IB VSS"),
    # a block with no VDD port
    (".subckt clkbuf IN CLK CLKDIV VDD VSS", ".subckt clkbuf IN CLK CLKDIV VCC VSS"),
    # a port more than the top connects
    (".subckt filter VCTRL PRESET VMID VDD VSS", ".subckt filter VCTRL PRESET VMID VDD VSS SUB"),
])
def test_a_cell_whose_vdd_pin_is_not_the_top_s_fails(old, new):
    assert old in CELLS
    with pytest.raises(spice.SimulationError):
        decks.supply_pins(decks.TOP.read_text(), CELLS.replace(old, new))


def test_a_block_on_vdd_outside_the_groups_fails():
    top = decks.TOP.read_text().replace("xring VREG", "xspare VCTRL VDD VSS filter\nxring VREG", 1)
    with pytest.raises(spice.SimulationError):
        decks.supply_pins(top, CELLS)


def test_the_lock_deck_writes_every_probed_supply():
    body = decks.with_supplies(decks.bench(), PINS)
    lines = body.split("\n")
    assert [line for line in lines if line.startswith(".probe")] == (
        [".probe i(xdut.xpump,5)"] + [f".probe i(xdut.x{block},{pin})" for block, pin in PINS.items()])
    branches = " ".join(f"xdut.x{block}:vdd#branch" for block in PINS)
    assert f"save v(vdd) {branches}" in lines
    assert lines.index(f"save v(vdd) {branches}") < lines.index("run")
    assert f"wrdata supplies.txt v(vdd) {branches}" in lines


def test_a_deck_with_nowhere_to_add_the_probes_fails():
    with pytest.raises(spice.SimulationError):
        decks.with_supplies(decks.bench().replace("rusage all", ""), PINS)


def supplies(currents_ma, volts=1.8, drop=None):
    """A supplies.txt table with a constant current into each block's VDD pin."""
    time = np.linspace(0, 1e-6, 2001)
    waves = {"time": time, "v(vdd)": np.full_like(time, volts)}
    waves |= {f"xdut.x{block}:vdd#branch": np.full_like(time, current * 1e-3) for block, current in currents_ma.items()}
    waves.pop(drop, None)
    return waves


CURRENTS = {"ldo": 0.6, "clkbuf": 0.5, "divider": 0.1, "pfd": 0.2, "pump": 0.05, "bias": 0.2, "window": 0.03, "filter": 0.01}


def test_block_power_adds_each_group():
    figures = decks.block_power(supplies(CURRENTS), 0.5e-6, 1e-6)
    assert figures["power_ring_ldo_mw"] == pytest.approx(1.08)
    assert figures["power_clkbuf_mw"] == pytest.approx(0.9)
    assert figures["power_divider_mw"] == pytest.approx(0.18)
    assert figures["power_pfd_pump_mw"] == pytest.approx(0.45)
    assert figures["power_bias_window_mw"] == pytest.approx(0.432)
    assert figures["power_blocks_mw"] == pytest.approx(1.8 * sum(CURRENTS.values()))


def test_block_power_follows_the_supply_and_the_span():
    waves = supplies(CURRENTS, volts=1.71)
    # the LDO draws twice as much over the second half only
    waves["xdut.xldo:vdd#branch"] = np.where(waves["time"] >= 0.5e-6, 1.2e-3, 0.6e-3)
    assert decks.block_power(waves, 0.5e-6, 1e-6)["power_ring_ldo_mw"] == pytest.approx(1.71 * 1.2, rel=1e-3)
    assert decks.block_power(waves, 0.0, 0.5e-6)["power_ring_ldo_mw"] == pytest.approx(1.71 * 0.6, rel=1e-3)


def test_a_current_out_of_the_pin_gives_negative_power():
    figures = decks.block_power(supplies(CURRENTS | {"filter": -0.01}), 0.5e-6, 1e-6)
    assert figures["power_bias_window_mw"] == pytest.approx(1.8 * (0.2 + 0.03 - 0.01))


@pytest.mark.parametrize("drop", ["xdut.xpump:vdd#branch", "v(vdd)"])
def test_a_missing_supply_column_fails(drop):
    with pytest.raises((spice.SimulationError, measure.MeasureError)):
        decks.block_power(supplies(CURRENTS, drop=drop), 0.5e-6, 1e-6)


def test_a_span_past_the_deck_s_end_fails():
    with pytest.raises(measure.MeasureError):
        decks.block_power(supplies(CURRENTS), 0.5e-6, 1.1e-6)
