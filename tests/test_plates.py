import pytest

from sevtile import decks, spice


def figures(start, low):
    found = {}
    for plate in decks.PLATES:
        found[f"plate_start_{plate}"] = start
        found[f"plate_low_{plate}"] = low
    return found


def test_open_plates_are_raised_by_their_dip_below_the_floor():
    plates = decks.settled_plates(figures(0.0, -0.39), band=3)
    assert set(plates) == {f"c{stage}{bit}" for stage in (1, 2, 3) for bit in (2, 3)}
    assert plates["c12"] == pytest.approx(0.39 + decks.PLATE_FLOOR)


def test_a_plate_that_rides_high_is_lowered():
    plates = decks.settled_plates(figures(0.5, 0.2), band=0)
    assert len(plates) == 12
    assert plates["c33"] == pytest.approx(0.5 - 0.2 + decks.PLATE_FLOOR)


def test_band_bits_pick_the_open_plates():
    plates = decks.settled_plates(figures(0.0, -0.3), band=0b1010)
    assert sorted({name[-1] for name in plates}) == ["0", "2"]


def test_a_missing_plate_figure_fails():
    found = figures(0.0, -0.3)
    del found["plate_low_c22"]
    with pytest.raises(spice.SimulationError):
        decks.settled_plates(found, band=0)


def test_the_plate_start_goes_in_beside_the_deck_initial_conditions():
    body = ".ic v(xdut.vctrl)=0.9\n.control\nsave v(ref)\nrun\n.endc\n"
    text = decks.with_plates(body, {"c12": 0.3776})
    assert ".ic v(xdut.vctrl)=0.9\n.ic v(xdut.xring.c12)=0.3776" in text
    assert decks.with_plates(body, {}) == body
    with pytest.raises(spice.SimulationError):
        decks.with_plates(".control\nrun\n.endc\n", {"c12": 0.3})


def test_plate_measures_are_saved_and_measured_before_the_control_block():
    body = ".ic v(xdut.vctrl)=0.9\n.control\nsave v(ref)\nrun\n.endc\n"
    text = decks.with_plate_measures(body)
    assert text.index(".meas tran plate_low_c33") < text.index(".control")
    assert "save v(xdut.xring.c10)" in text and text.count(".meas tran plate_") == 24
    with pytest.raises(spice.SimulationError):
        decks.with_plate_measures(".ic v(x)=1\nrun\n")
