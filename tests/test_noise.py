import math

import numpy as np
import pytest

from sevtile import noise


# integration and units

def test_flat_phase_noise_integrates_to_its_jitter():
    freq = noise.frequency_grid()
    psd = np.full_like(freq, 1e-10)
    span = noise.BAND[1] - noise.BAND[0]
    expected = math.sqrt(1e-10 * span) / (2 * math.pi * 1e9) * 1e12
    assert expected == pytest.approx(8.8955, rel=1e-4)
    assert noise.jitter_ps(freq, psd, 1e9) == pytest.approx(expected, rel=1e-9)


def test_power_law_integrates_exactly():
    freq = np.geomspace(1e4, 1e7, 7)
    assert noise.integrate(freq, 1e-2 / freq ** 2) == pytest.approx(1e-2 * (1 / 1e4 - 1 / 1e7), rel=1e-12)
    assert noise.integrate(freq, 3.0 / freq) == pytest.approx(3.0 * math.log(1e3), rel=1e-12)


def test_phase_noise_in_dbc_is_half_the_phase_psd():
    assert noise.dbc([2e-10])[0] == pytest.approx(-100.0)


def test_bad_spectra_fail():
    freq = np.geomspace(1e4, 1e7, 5)
    with pytest.raises(noise.NoiseError):
        noise.integrate(freq, -np.ones(5))
    with pytest.raises(noise.NoiseError):
        noise.integrate(freq[::-1], np.ones(5))
    with pytest.raises(noise.NoiseError):
        noise.integrate(freq, np.array([1, 1, np.nan, 1, 1]))
    with pytest.raises(noise.NoiseError):
        noise.resample(freq, np.ones(5), np.array([1e3, 1e4]))


# impulse sensitivity

def synthetic_edges(period, kicks, steps, count=200):
    """Edges of a free ring and of one whose phase advances by steps[k] rad at each kick."""
    free = np.arange(count) * period + 0.3 * period
    kicked = free.copy()
    for (time, _), step in zip(kicks, steps):
        kicked[free > time + 0.5 * period] -= step / (2 * math.pi) * period
    return free, kicked


def test_kick_steps_and_phases_are_recovered():
    period = 1e-9
    kicks = noise.kick_times(period, 10 * period, per_node=4, nodes=3)
    steps = np.linspace(-0.02, 0.03, len(kicks))
    free, kicked = synthetic_edges(period, kicks, steps)
    phases, found = noise.phase_kicks(free, kicked, kicks, period)
    assert found == pytest.approx(steps, abs=1e-12)
    expected = [((time - 0.3 * period) / period) % 1 for time, _ in kicks]
    assert phases == pytest.approx(expected, abs=1e-9)


def test_a_late_edge_is_a_phase_lag():
    period = 1e-9
    kicks = [(20.4e-9, 0)]
    free = np.arange(60) * period
    kicked = free + np.where(free > 21e-9, 2e-12, 0.0)
    _, found = noise.phase_kicks(free, kicked, kicks, period)
    assert found[0] == pytest.approx(-2 * math.pi * 2e-3)


def test_kicks_that_are_not_small_or_unpaired_fail():
    period = 1e-9
    kicks = [(20.4e-9, 0), (23.0e-9, 1)]
    free = np.arange(60) * period
    with pytest.raises(noise.NoiseError):
        noise.phase_kicks(free, free + np.where(free > 21e-9, 0.3e-9, 0.0), kicks, period)
    with pytest.raises(noise.NoiseError):
        noise.phase_kicks(free, free[:50], kicks, period)
    with pytest.raises(noise.NoiseError):
        noise.phase_kicks(free, free, [(5e-9, 0), (5.2e-9, 1)], period)


def test_cycle_weights_follow_the_gaps_in_either_order():
    uniform = noise.cycle_weights(np.arange(8) / 8)
    assert uniform == pytest.approx(np.full(8, 1 / 8))
    phases = np.array([0.0, 0.1, 0.5])
    forward = noise.cycle_weights(phases)
    backward = noise.cycle_weights(phases[::-1])
    assert forward == pytest.approx([0.5 / 2 + 0.1 / 2, 0.1 / 2 + 0.4 / 2, 0.4 / 2 + 0.5 / 2])
    assert backward == pytest.approx(forward[::-1])


def node(phases, sensitivity, white, flicker):
    return {"phases": phases, "sensitivity": sensitivity, "white": white, "flicker": flicker}


def test_white_noise_takes_the_mean_square_and_flicker_the_mean():
    freq = np.geomspace(1e4, 1e7, 4)
    phases = np.arange(16) / 16
    flicker = np.tile(1e-18 / freq, (16, 1))
    white = np.full(16, 1e-24)

    # a sensitivity with no mean passes white noise at half its peak squared and no flicker
    sine = 1e13 * np.sin(2 * math.pi * phases)
    psd = noise.ring_phase_psd(freq, [node(phases, sine, white, flicker)])
    assert psd == pytest.approx(1e26 / 2 * 1e-24 / (2 * math.pi * freq) ** 2, rel=1e-9)

    # a constant sensitivity passes both
    constant = np.full(16, 1e13)
    psd = noise.ring_phase_psd(freq, [node(phases, constant, white, flicker)])
    assert psd == pytest.approx(1e26 * (1e-24 + 1e-18 / freq) / (2 * math.pi * freq) ** 2, rel=1e-9)

    # a negative mean gives the same flicker as a positive one
    assert noise.ring_phase_psd(freq, [node(phases, -constant, white, flicker)]) == pytest.approx(psd, rel=1e-12)


def test_noise_only_where_the_ring_is_sensitive_counts():
    freq = np.array([1e6])
    phases = np.arange(4) / 4
    sensitivity = np.array([1e13, 0, 0, 0])
    quiet_there = np.array([0, 1e-24, 1e-24, 1e-24])
    loud_there = np.array([1e-24, 0, 0, 0])
    flicker = np.zeros((4, 1))
    assert noise.ring_phase_psd(freq, [node(phases, sensitivity, quiet_there, flicker)])[0] == 0
    assert noise.ring_phase_psd(freq, [node(phases, sensitivity, loud_there, flicker)])[0] > 0


# pump duty

def test_pump_noise_follows_its_duty():
    white, flicker = np.array([4e-24]), np.array([6e-24])
    on = (white + flicker, flicker)
    off = (np.array([1e-25]), np.array([0.0]))
    found = noise.switched(on, off, 0.1)
    assert found[0] == pytest.approx(0.1 * 4e-24 + 0.01 * 6e-24 + 0.9 * 1e-25)


# shaping and sums

class OpenLoop:
    """No loop at all: every transfer is the open-loop one, so each source's shape is plain."""

    def __init__(self, kvco, ratio, icp):
        self.kvco, self.ratio, self.icp = kvco, ratio, icp

    def vco_to_output(self, f):
        return np.ones_like(f)

    def vreg_to_output(self, f):
        return self.kvco / (1j * f)

    def pump_current_to_output(self, f):
        return np.full_like(f, 2 * math.pi * self.ratio / self.icp)

    def reference_to_output(self, f):
        return np.full_like(f, self.ratio, dtype=complex)


def test_each_source_takes_its_own_transfer():
    freq = np.geomspace(1e4, 1e7, 5)
    flat = np.full_like(freq, 1e-16)
    zero = np.zeros_like(freq)
    spectra = {"ring": flat * 3, "vreg": {"ldo": flat}, "idle": {"filter": (flat, zero), "pump": (zero, zero)},
               "conducting": {"filter": (flat, zero), "pump": (flat * 2, zero)}, "reference": flat * 5}
    phase = noise.shape(freq, spectra, OpenLoop(2e9, 15, 40e-6), duty=0.25)
    assert phase["ring"] == pytest.approx(3e-16)
    assert phase["ldo"] == pytest.approx(1e-16 * (2e9 / freq) ** 2)
    assert phase["filter"] == pytest.approx(1e-16 * (2 * math.pi * 15 / 40e-6) ** 2)
    assert phase["pump"] == pytest.approx(0.25 * 2e-16 * (2 * math.pi * 15 / 40e-6) ** 2)
    assert phase["reference"] == pytest.approx(5e-16 * 225)


def test_sources_keep_their_names_in_either_order():
    freq = np.geomspace(1e4, 1e7, 5)
    small, large = np.full_like(freq, 1e-12), np.full_like(freq, 4e-12)
    for phase in ({"ring": small, "ldo": large}, {"ldo": large, "ring": small}):
        total, by_source, notes = noise.summarize(freq, phase, 1e9, required=("ring", "ldo"))
        assert by_source["ldo"] == pytest.approx(2 * by_source["ring"])
        assert total == pytest.approx(math.sqrt(5) * by_source["ring"])
        assert notes == []


def test_a_missing_source_voids_the_total():
    freq = np.geomspace(1e4, 1e7, 5)
    total, by_source, notes = noise.summarize(freq, {"ring": np.full_like(freq, 1e-12)}, 1e9, required=("ring", "vos"))
    assert math.isnan(by_source["vos"]) and math.isnan(total)
    assert notes


def test_reference_edge_jitter_comes_back_through_the_loop_bandwidth():
    # white edge jitter sampled at the reference rate holds its variance up to half the reference frequency
    reference_hz = 62.5e6
    freq = np.geomspace(1.0, reference_hz / 2, 50)
    psd = noise.reference_phase_psd(freq, [1e-12, 2e-12], reference_hz)
    variance = noise.integrate(freq, psd) / (2 * math.pi * reference_hz) ** 2
    assert variance == pytest.approx(5e-24, rel=1e-6)


# ngspice output

RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage
\t2\tonoise.m.xpump.xm1.msky130_fd_pr__nfet_01v8\tvoltage
\t3\tonoise.m.xpump.xm1.msky130_fd_pr__nfet_01v8.1overf\tvoltage
\t4\tonoise_r.xfilter.xr1.x0.rbody\tvoltage
Values:
 0\t1.0e3
\t5.0e-12
\t3.0e-12
\t2.0e-12
\t4.0e-12
 1\t1.0e6
\t5.0e-13
\t3.0e-13
\t1.0e-14
\t4.0e-13
"""


def test_raw_file_gives_devices_and_sources(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(RAW)
    freq, devices = noise.device_noise(noise.read_raw(path))
    assert freq == pytest.approx([1e3, 1e6])
    assert devices["xpump.xm1"][0] == pytest.approx([9e-24, 9e-26])
    assert devices["xpump.xm1"][1] == pytest.approx([4e-24, 1e-28])
    assert devices["xfilter.xr1.x0"][0] == pytest.approx([16e-24, 16e-26])
    sources = noise.grouped(devices)
    assert set(sources) == {"pump", "filter"}


def test_offset_path_devices_form_their_own_line():
    zero = (np.zeros(1), np.zeros(1))
    one = (np.ones(1), np.zeros(1))
    sources = noise.grouped({"xldo.xro1.x0": one, "xldo.xmr5": one, "xldo.xrf.x0": one, "xldo.xma1": zero,
                             "xldo.xmp": zero, "xload.x0": one})
    assert sources["vos"][0][0] == 3 and sources["ldo"][0][0] == 0
    with pytest.raises(noise.NoiseError):
        noise.grouped({"xstranger.xm1": one})


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.raw")
    short = tmp_path / "short.raw"
    short.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(RAW.replace("5.0e-13", "5.0e-1x"))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(garbled)
    unbalanced = tmp_path / "unbalanced.raw"
    unbalanced.write_text(RAW.replace("\t5.0e-12", "\t9.0e-12"))
    with pytest.raises(noise.NoiseError):
        noise.device_noise(noise.read_raw(unbalanced))
    integrated = tmp_path / "integrated.raw"
    integrated.write_text("Title: t\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(onoise_total)\tvoltage\nValues:\n 0\t1e-6\n")
    with pytest.raises(noise.NoiseError):
        noise.device_noise(noise.read_raw(integrated))


def test_edge_jitter_is_the_output_noise_over_the_edge_slope():
    # 1 nV/rtHz white at the input, gain 10, over 1 Hz to 100 MHz: 10 uV rms at the output, 1 uV at the input
    freq = np.geomspace(1.0, 1e8, 9)
    vectors = {"frequency": freq, "inoise_spectrum": np.full(9, 1e-9), "onoise_spectrum": np.full(9, 1e-8)}
    slew = 0.8 * 1.8 / 100e-12
    found = noise.edge_jitter(vectors, slew)
    assert found == pytest.approx(math.sqrt(1e8 - 1) * 1e-9 / slew, rel=1e-9)
    assert found == pytest.approx(0.0694e-15, rel=1e-3)
    assert noise.edge_jitter(vectors, slew / 2) == pytest.approx(2 * found)


def test_edge_jitter_of_a_garbled_plot_fails():
    freq = np.geomspace(1.0, 1e8, 9)
    good = {"frequency": freq, "inoise_spectrum": np.full(9, 1e-9), "onoise_spectrum": np.full(9, 1e-8)}
    for broken in ({k: v for k, v in good.items() if k != "inoise_spectrum"},
                   good | {"inoise_spectrum": np.zeros(9)}):
        with pytest.raises(noise.NoiseError):
            noise.edge_jitter(broken, 1e10)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(good, -1e10)


def test_kick_sources_put_the_charge_into_their_own_node():
    period = 1e-9
    kicks = noise.kick_times(period, 10 * period, per_node=2, nodes=3)
    lines = noise.kick_sources(kicks, 0.5e-15).split("\n")
    assert len(lines) == 3
    for node, line in enumerate(lines):
        name, low, high = line.split()[:3]
        # current flows out of ground into the ring node, so a positive value adds charge there
        assert (low, high) == ("0", noise.RING_NODES[node])
        points = line.split("pwl(")[1].rstrip(")").split()
        times = [float(value) for value in points[0::2]]
        peaks = [float(value.strip("{}").split("*")[1]) for value in points[1::2] if value.startswith("{")]
        assert len(peaks) == 2
        charge = sum(peak * noise.KICK_WIDTH for peak in peaks) / 2
        assert charge == pytest.approx(0.5e-15)
        assert times == sorted(times)


def test_an_ldo_without_offset_gives_a_zero_vos_line_and_one_with_offset_must_show_it():
    freq = np.geomspace(1e4, 1e7, 5)
    phase = {"ring": np.full_like(freq, 1e-12)}
    plain, note = noise.offset_line(phase, 0.002)
    assert plain["vos"] == pytest.approx(np.zeros(5)) and "2 mV" in note
    total, by_source, notes = noise.summarize(freq, plain, 1e9, required=("ring", "vos"))
    assert total == pytest.approx(by_source["ring"]) and notes == []
    offset, note = noise.offset_line(phase, 0.3)
    assert "vos" not in offset and note is None
    assert math.isnan(noise.summarize(freq, offset, 1e9, required=("ring", "vos"))[0])
    found = phase | {"vos": np.full_like(freq, 1e-12)}
    assert noise.offset_line(found, 0.3) == (found, None)
