"""Noise budget arithmetic"""

import math
import subprocess

import numpy as np
import pytest

from leyrelock import noise, sim
from leyrelock.loop import Loop

F0 = 4.0e9
GRID = np.logspace(4, 8, 401)


def first_order(fc):
    """Open-loop gain of a first-order loop crossing at fc."""
    return fc / (1j * GRID)


def band_current_jitter(relative, fc, share=1.0):
    s_f = noise.frequency_noise(relative, F0, share)
    s_phi = noise.phase_from_frequency(GRID, s_f) * noise.oscillator_shaping(first_order(fc))
    return noise.jitter(GRID, s_phi, F0)


def test_flat_phase_noise_integrates_to_known_jitter():
    print("flat -100 dBc/Hz from 10 kHz to 100 MHz at 4 GHz")
    s_phi = noise.from_dbc(np.full(GRID.size, -100.0))
    expected = math.sqrt(2e-10 * (1e8 - 1e4)) / (2 * math.pi * F0)
    assert noise.jitter(GRID, s_phi, F0) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(5.6267e-12, rel=1e-4)


def test_power_law_is_integrated_exactly():
    s_phi = 1e-3 / GRID ** 2
    assert noise.integrate(GRID, s_phi) == pytest.approx(1e-3 * (1e-4 - 1e-8), rel=1e-9)
    s_phi = 1e-6 / GRID
    assert noise.integrate(GRID, s_phi) == pytest.approx(1e-6 * math.log(1e4), rel=1e-9)


def test_integration_band_is_honoured():
    s_phi = np.full(GRID.size, 1e-12)
    assert noise.integrate(GRID, s_phi, 1e5, 1e6) == pytest.approx(1e-12 * 9e5, rel=1e-9)


def test_dbc_round_trip():
    assert noise.dbc(noise.from_dbc([-120.0, -80.0])) == pytest.approx([-120.0, -80.0])


def test_band_current_noise_matches_the_review_figure():
    print("5.7e-15 /Hz relative band current noise above an 8 MHz loop")

    # The review's figure runs a first-order loop to infinity, so the 100 MHz limit takes 2 to 3% off
    assert band_current_jitter(5.7e-15, 8e6) * 1e12 == pytest.approx(5.3, rel=0.03)
    assert band_current_jitter(5.7e-15, 8.7e6, share=0.94) * 1e12 == pytest.approx(4.8, rel=0.03)


def test_factor_of_two_in_each_input_shows():
    base = band_current_jitter(5.7e-15, 8e6)
    assert band_current_jitter(2 * 5.7e-15, 8e6) == pytest.approx(math.sqrt(2) * base, rel=1e-6)
    assert band_current_jitter(5.7e-15, 8e6, share=2.0) == pytest.approx(2 * base, rel=1e-6)
    assert band_current_jitter(5.7e-15, 16e6) < 0.75 * base
    assert noise.frequency_noise(1e-15, 2 * F0) == pytest.approx(4 * noise.frequency_noise(1e-15, F0))
    s_phi = noise.from_dbc(np.full(GRID.size, -100.0))
    assert noise.jitter(GRID, s_phi, 2 * F0) == pytest.approx(noise.jitter(GRID, s_phi, F0) / 2)
    assert noise.jitter(GRID, 2 * s_phi, F0) == pytest.approx(math.sqrt(2) * noise.jitter(GRID, s_phi, F0))


def test_shaping_of_oscillator_and_in_band_sources():
    gain = np.array([1e6 + 0j, 1j, 1e-6 + 0j])
    assert noise.oscillator_shaping(gain) == pytest.approx([1e-12, 0.5, 1.0], rel=1e-5, abs=1e-15)
    assert noise.in_band_shaping(gain, 16) == pytest.approx([256.0, 128.0, 256e-12], rel=1e-5)
    assert noise.in_band_shaping(gain, 10)[0] == pytest.approx(100.0, rel=1e-5)


def test_pump_noise_refers_to_phase():
    assert noise.pump_phase_noise(1e-24, 50e-6) == pytest.approx((2 * math.pi / 100e-6) ** 2 * 1e-24)
    assert noise.pump_phase_noise(1e-24, 100e-6) == pytest.approx(noise.pump_phase_noise(1e-24, 50e-6) / 4)


def test_filter_resistor_noise_without_loop_gain():
    loop = Loop(1e-30, 0.8e9, 10e3, 9.1e-12, 0.3e-12, 16)
    s_phi = noise.filter_resistor_noise(GRID, loop, 25.0)
    f = GRID[0]
    expected = (0.8e9 / f) ** 2 * 2 * 4 * noise.BOLTZMANN * 298.15 * 10e3 * (9.1 / 9.4) ** 2
    assert s_phi[0] == pytest.approx(expected, rel=1e-6)
    doubled = noise.filter_resistor_noise(GRID, Loop(1e-30, 0.8e9, 20e3, 9.1e-12, 0.3e-12, 16), 25.0)
    assert doubled[0] == pytest.approx(2 * s_phi[0], rel=1e-3)


def test_edge_jitter_refers_to_phase():
    assert noise.edge_phase_noise(1e-13) == pytest.approx(2 * (2 * math.pi * 250e6 * 1e-13) ** 2 / 250e6)
    assert noise.edge_phase_noise(2e-13) == pytest.approx(4 * noise.edge_phase_noise(1e-13))


def test_cyclostationary_white_and_flicker():
    print("white noise through the whole sensitivity, flicker through its mean")
    phase = (np.arange(16) + 0.5) / 16
    white = np.full(16, 2e-24)
    flicker = np.full((16, 3), 4e-22)
    flat = noise.cyclostationary_frequency_noise(np.full(16, 3e9), white, flicker)
    assert flat == pytest.approx(9e18 * (2e-24 + 4e-22))
    swing = 3e9 * np.sin(2 * np.pi * phase)
    wave = noise.cyclostationary_frequency_noise(swing, white, flicker)
    assert wave == pytest.approx(np.full(3, 9e18 / 2 * 2e-24), rel=1e-9)

    # Gate the flicker into the positive half of the sensitivity
    gated = flicker * (swing > 0)[:, None]
    half = noise.cyclostationary_frequency_noise(swing, white, gated)
    expected = wave[0] + (np.mean(swing * (swing > 0)) * 2e-11) ** 2
    assert half == pytest.approx(np.full(3, expected), rel=1e-9)
    assert expected > 30 * wave[0]


def test_kick_responses_recover_known_steps():
    print("synthetic edges with known steps")
    period = 250e-12
    kicks = np.array([1.1e-9, 2.0e-9, 2.8e-9, 3.6e-9])
    steps = np.array([0.3e-12, -0.2e-12, 0.05e-12, 0.4e-12])
    index = np.arange(40)
    times = index * period / 2 + 5e-12 * (index % 2)
    for t, step in zip(kicks, steps):
        times = times + step * (times > t)
    rising = index % 2 == 0
    found = noise.kick_responses(times, rising, kicks, period)
    assert found == pytest.approx(steps, abs=1e-16)
    found = noise.kick_responses(times, rising, kicks, period * 1.01)
    assert found == pytest.approx(steps, abs=1e-16)


def test_fourier_fit_recovers_a_harmonic():
    phase = (np.arange(20) + 0.5) / 20
    values = 2.0 + 1.5 * np.cos(2 * np.pi * phase) - 0.5 * np.sin(4 * np.pi * phase)
    coefficients = noise.fourier_fit(phase, values)
    assert coefficients[:5] == pytest.approx([2.0, 1.5, 0.0, 0.0, -0.5], abs=1e-12)
    assert noise.fourier_value(coefficients, np.array([0.25])) == pytest.approx([2.0], abs=1e-12)


@pytest.mark.parametrize("freq, density", [
    ([1e4, 1e8], [1.0]),
    ([1e4], [1.0]),
    ([1e4, 1e8], [1.0, float("nan")]),
    ([1e4, 1e8], [1.0, -1.0]),
    ([1e8, 1e4], [1.0, 1.0]),
    ([0.0, 1e8], [1.0, 1.0]),
    ([1e5, 1e8], [1.0, 1.0]),
    ([1e4, 1e7], [1.0, 1.0]),
])
def test_garbled_density_fails(freq, density):
    with pytest.raises(noise.NoiseError):
        noise.integrate(freq, density)


@pytest.mark.parametrize("call", [
    lambda: noise.jitter(GRID, np.ones(GRID.size), 0.0),
    lambda: noise.jitter(GRID, np.ones(GRID.size), float("nan")),
    lambda: noise.frequency_noise(-1e-15, F0),
    lambda: noise.frequency_noise(1e-15, F0, float("nan")),
    lambda: noise.in_band_shaping(np.ones(3), 0),
    lambda: noise.oscillator_shaping(np.array([np.nan])),
    lambda: noise.pump_phase_noise(1e-24, 0.0),
    lambda: noise.edge_phase_noise(float("nan")),
    lambda: noise.filter_resistor_noise(GRID, Loop(50e-6, 0.8e9, 0.0, 9.1e-12, 0.3e-12, 16), 25.0),
    lambda: noise.kick_responses([1e-9, 2e-9], [True, False], [1.5e-9], 250e-12),
    lambda: noise.kick_responses(np.arange(10) * 1e-10, np.ones(10, bool), [3e-10], 2e-10),
    lambda: noise.cyclostationary_frequency_noise(np.ones(4), np.ones(3), np.ones((4, 2))),
    lambda: noise.fourier_fit(np.arange(5) / 5, np.ones(5)),
])
def test_missing_or_garbled_input_fails(call):
    with pytest.raises(noise.NoiseError):
        call()


def test_garbled_rawfile_fails(tmp_path):
    path = tmp_path / "broken.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                    "\t1\tonoise_np0\tvoltage\nValues:\n0\t1e3\n\t1e-12\n1\t1e4\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)
    with pytest.raises(FileNotFoundError):
        noise.read_raw(tmp_path / "absent.raw")


def test_subcircuit_devices_are_read(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text("* cell\n.subckt cell a b vdd vss\nnm_one a b vss vss nmos_lvt l=40n $ long\n"
                    "+ nfin=4\nr_one a b 1k\n.ends cell\n")

    class Corner:
        cells = [str(path)]

    devices = noise.subckt_devices(Corner(), "cell")
    assert devices == [("nm_one", ["a", "b", "vss", "vss"], "nmos_lvt", "l=40n nfin=4")]
    with pytest.raises(noise.NoiseError):
        noise.subckt_devices(Corner(), "absent")


def test_result_lines_keep_the_note_apart_from_figures():
    result = {"rj_ps": 4.25, "rj_ring_ps": 2.0, "method": "estimate", "csv": "x.csv",
              "curves": {"frequency_hz": [1e4]}}
    text = noise.lines(result).splitlines()
    assert "rj_ps = 4.25" in text and "rj_ring_ps = 2" in text
    notes = [line for line in text if "estimate" in line]
    assert notes and all(" = " not in line for line in notes)


def test_fourier_fit_refuses_clustered_phases():
    phase = np.linspace(0.6, 0.8, 20)
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(phase, np.sin(2 * np.pi * phase))


@pytest.mark.parametrize("band, loop", [
    (22, Loop(50e-6, 0.0, 10e3, 9.1e-12, 0.3e-12, 16)),
    (22, Loop(50e-6, 0.75e9, 10e3, 9.1e-12, 0.3e-12, 17)),
    (22, Loop(50e-6, 0.75e9, float("nan"), 9.1e-12, 0.3e-12, 16)),
    (40, Loop(50e-6, 0.75e9, 10e3, 9.1e-12, 0.3e-12, 16)),
])
def test_run_refuses_a_bad_loop_or_band_before_simulating(tmp_path, band, loop):
    with pytest.raises(noise.NoiseError):
        noise.run(None, band, 0.0, loop, tmp_path)


def test_subcircuit_resistor_follows_rscale(tmp_path):
    path = tmp_path / "pump.sp"
    path.write_text(".subckt trial a b vss\nr_cm_p a b {2Meg*rscale}\nr_cm_n a b 2meg\n.ends trial\n")

    class Corner:
        cells = [str(path)]
        rscale = 1.2

    assert noise.subckt_resistor(Corner(), "trial", "r_cm_p") == pytest.approx(2.4e6)
    with pytest.raises(noise.NoiseError):
        noise.subckt_resistor(Corner(), "trial", "r_cm_n")


def test_run_refuses_a_garbled_control(tmp_path):
    loop = Loop(50e-6, 0.75e9, 10e3, 9.1e-12, 0.3e-12, 16)
    for vd in (float("nan"), 0.9):
        with pytest.raises(noise.NoiseError):
            noise.run(None, 22, vd, loop, tmp_path)


def test_cycle_average_drops_the_ripple_and_reads_the_frequency():
    f0 = 4e9
    t = np.arange(0, 3e-9, 1e-13)
    ripple = 0.32 + 5e-3 * np.sin(2 * np.pi * f0 * t)
    edges = np.arange(1, 12) / f0 + 0.1e-9
    f, mean = noise.cycle_average(t, ripple, edges, 0.05e-9, 2.95e-9)
    assert f == pytest.approx(f0, rel=1e-9)
    assert mean == pytest.approx(0.32, abs=2e-6)
    # A window cut mid-cycle would be off by more than the step being read
    cut = (t > 0.05e-9) & (t < 2.95e-9)
    assert abs(np.trapezoid(ripple[cut], t[cut]) / 2.9e-9 - 0.32) > 1e-5


def test_cycle_average_follows_a_step_in_both_directions():
    t = np.linspace(0, 4e-9, 40001)
    edges = np.arange(1, 16) * 0.25e-9
    for low, high in ((0.30, 0.31), (0.31, 0.30)):
        wave = np.where(t < 2e-9, low, high)
        _, before = noise.cycle_average(t, wave, edges, 0, 2e-9)
        _, after = noise.cycle_average(t, wave, edges, 2e-9, 4e-9)
        assert before == pytest.approx(low, abs=1e-6)
        assert after == pytest.approx(high, abs=1e-6)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9]])
def test_cycle_average_needs_three_edges(edges):
    t = np.linspace(0, 3e-9, 301)
    with pytest.raises(noise.NoiseError):
        noise.cycle_average(t, np.zeros_like(t), edges, 0, 3e-9)


def test_cycle_average_refuses_a_garbled_wave():
    t = np.linspace(0, 3e-9, 301)
    wave = np.zeros_like(t)
    wave[7] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.cycle_average(t, wave, [0.5e-9, 1e-9, 1.5e-9], 0, 3e-9)
    with pytest.raises(noise.NoiseError):
        noise.cycle_average(t, wave[:-1], [0.5e-9, 1e-9, 1.5e-9], 0, 3e-9)


def test_a_kick_is_delivered_whole_at_the_transient_step(tmp_path):
    peak = 2 * noise.KICK_CHARGE / noise.KICK_WIDTH
    centres = [10.3e-12, 31.7e-12]
    points = [(0.0, 0.0)]
    for t in centres:
        points += [(t - noise.KICK_WIDTH / 2, 0.0), (t, peak), (t + noise.KICK_WIDTH / 2, 0.0)]
    wave = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
    deck = tmp_path / "kick.sp"
    deck.write_text(f"* two kicks into 1 fF\ni_kick 0 n pwl({wave})\nc_node n 0 1f\nr_node n 0 1e12\n"
                    f".control\ntran {noise.TIME_STEP / 2:.3g} 50p 0 {noise.TIME_STEP:.3g}\n"
                    "meas tran v_half find v(n) at=20p\nmeas tran v_end find v(n) at=50p\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    figures = sim.parse(result.stdout)
    assert result.returncode == 0 and {"v_half", "v_end"} <= set(figures)
    assert figures["v_half"] == pytest.approx(noise.KICK_CHARGE / 1e-15, rel=0.01)
    assert figures["v_end"] == pytest.approx(2 * noise.KICK_CHARGE / 1e-15, rel=0.01)
