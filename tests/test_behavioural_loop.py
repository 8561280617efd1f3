import subprocess
from pathlib import Path

import numpy as np
import pytest

from leyrelock import measure, sim
from leyrelock.loop import Loop

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "model" / "loop_behavioural.sp"


def run(tmp_path, changes=()):
    text = DECK.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    deck = tmp_path / "loop.sp"
    deck.write_text(text.replace("build/model/loop_behavioural.dat", str(tmp_path / "loop.dat")))
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert sim.parse(result.stdout).get("reached_ns") == pytest.approx(800)
    data = np.loadtxt(tmp_path / "loop.dat")
    t = data[:, 0]
    ref = measure.edges(t, data[:, 1], 0.35)
    fb = measure.edges(t, data[:, 3], 0.35)
    return measure.phase_errors(ref, fb, window=(3e-9, t[-1] - 1e-9))


def test_behavioural_loop_locks(tmp_path):
    times, errors = run(tmp_path)
    print(f"behavioural loop: first error {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.2f} ps")
    assert abs(errors[0]) > 500e-12
    assert abs(measure.static_phase_error(errors)) < 2e-12
    assert abs(measure.drift(errors)) < 0.2e-12


def test_behavioural_loop_settles_like_the_linear_model(tmp_path):
    times, errors = run(tmp_path)
    tau = Loop(50e-6, 0.8e9, 10e3, 9.1e-12, 0.30e-12, 16).slowest_time_constant()
    settle = measure.settling_time(times, errors, 25e-12) - times[0]
    # A large first error slews before the linear tail, so settling lies between 2 and 8 tau
    assert 2 * tau < settle < 8 * tau


def test_reversed_pump_does_not_lock(tmp_path):
    try:
        times, errors = run(tmp_path, [("bup 0 vcp", "bup vcp 0"), ("bdn vcn 0", "bdn 0 vcn")])
    except measure.MeasureError:
        return
    assert abs(measure.static_phase_error(errors)) > 100e-12
