# ---------------------------------------------------------------------------
# test_startup.py   start-up figures from a supply-ramp run
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import startup  # noqa: E402

MeasureError = startup.measure.MeasureError
VDD = 1.71


def run(ready=1.0e-6, settle=2.0e-6, tau=50e-9, hertz=1.0e9, ramp=1e-6):
    """Waves of one start: ready, charge released 75 cycles later, a gate settling with tau from settle."""
    begin, stop = startup.window(ramp, VDD)
    time = np.arange(0, stop, 10e-12)
    waves = {
        "ready":  np.where(time >= ready, VDD, 0.0),
        "charge": np.where(time >= ready + startup.HOLD * startup.CYCLE, 0.0, VDD),
        "ib_cco": np.full(time.size, 1.1),
        "ngate":  1.1 * (1 - np.exp(-np.clip(time - settle, 0, None) / tau)) * (time >= settle),
        "fout":   np.where(np.sin(2 * np.pi * hertz * time) >= 0, VDD, 0.0),
    }
    return time, waves


def test_opening_counts_hundred_cycles_and_preset():
    assert startup.search_opening(1e-6) == pytest.approx(1e-6 + 100 * 20e-9 + 0.2e-6)


def test_known_start():
    time, waves = run()
    found = startup.figures(time, waves, VDD, 1e-6)
    assert found["ready"] == pytest.approx(1.0e-6, abs=20e-12)
    assert found["release"] == pytest.approx(2.5e-6, abs=20e-12)
    assert found["opening"] == pytest.approx(3.2e-6, abs=20e-12)
    assert found["settled"] == pytest.approx(2.0e-6 + 50e-9 * np.log(100), abs=1e-9)
    assert found["frequency"] == pytest.approx(1.0e9, rel=1e-3)
    assert abs(found["error"]) < 1e-6


def test_slow_gate_shows_at_the_opening():
    time, waves = run(tau=1e-6)
    found = startup.figures(time, waves, VDD, 1e-6)
    assert found["settled"] > found["opening"]
    assert found["error"] == pytest.approx(-np.exp(-1.2), rel=1e-3)


def test_frequency_follows_the_ring():
    time, waves = run(hertz=0.5e9)
    assert startup.figures(time, waves, VDD, 1e-6)["frequency"] == pytest.approx(0.5e9, rel=1e-3)


def test_opening_outside_the_comb_fails():
    time, waves = run(ready=2.2e-6, settle=2.3e-6)
    with pytest.raises(MeasureError):
        startup.figures(time, waves, VDD, 1e-6)


def test_ready_never_rising_fails():
    time, waves = run()
    waves["ready"] = np.zeros(time.size)
    with pytest.raises(MeasureError):
        startup.figures(time, waves, VDD, 1e-6)
