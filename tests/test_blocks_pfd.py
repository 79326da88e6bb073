import pytest

from sevtile import blocks, spice


def test_the_model_s_pfd_deck_keeps_the_reset_figures_and_leaves_out_the_flag_runs():
    text = (blocks.BENCHES / "pfd.sp").read_text()
    deck = blocks.pfd_reset_deck(text)
    assert 'echo "tau_reset_ns = $&tau_reset_ns"' in deck and 'echo "skew_ps = $&skew_ps"' in deck
    assert "phe_window" not in deck and "repeat 6" not in deck
    assert deck.rstrip().endswith(".endc\n.end") and deck.count(".control") == 1 and deck.count(".endc") == 1


def test_the_model_s_pfd_deck_runs_its_measured_pass_at_10_ps():
    deck = blocks.pfd_reset_deck((blocks.BENCHES / "pfd.sp").read_text())
    assert "alterparam max_step = 10p" in deck and "alterparam max_step = 2p" not in deck


def test_a_pfd_deck_without_its_flag_runs_or_reset_figures_fails():
    text = (blocks.BENCHES / "pfd.sp").read_text()
    with pytest.raises(spice.SimulationError):
        blocks.pfd_reset_deck(text.replace(blocks.FLAG_RUNS, "* other runs"))
    with pytest.raises(spice.SimulationError):
        blocks.pfd_reset_deck(text.replace("tau_reset_ns", "width_ns"))
    with pytest.raises(spice.SimulationError):
        blocks.pfd_reset_deck(text.replace(blocks.MEASURED_STEP, "alterparam max_step = 3p"))
