# ----------------------------------------------------------------------
# test_wake.py -- known answers for the wake and power-on settling
# ----------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import wake  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write_wave(path, time, first, second):
    rows = [f"{t:.9e} {a:.9e} {t:.9e} {b:.9e}" for t, a, b in zip(time, first, second)]
    path.write_text("\n".join(rows) + "\n")


def settling(time, start, tau, low, high):
    return np.where(time < start, low, high + (low - high) * np.exp(-np.maximum(time - start, 0) / tau))


# ----------------------------------------------------------------------
# absolute band
# ----------------------------------------------------------------------
def test_absolute_band_known_answer():
    time = np.linspace(0, 40e-6, 40001)
    lp = settling(time, 6e-6, 1e-6, 0.0, 1.0)
    # within 1 mV of 1 V once exp(-t/tau) < 1e-3
    assert measure.settle_time(time, lp, 6e-6, absolute=1e-3) == pytest.approx(math.log(1000) * 1e-6, rel=2e-3)


def test_absolute_band_is_not_relative():
    time = np.linspace(0, 40e-6, 40001)
    lp = settling(time, 6e-6, 1e-6, 0.0, 1.0)
    relative = measure.settle_time(time, lp, 6e-6, band=1e-3)
    absolute = measure.settle_time(time, lp * 2, 6e-6, absolute=1e-3)
    assert absolute == pytest.approx(relative + math.log(2) * 1e-6, rel=2e-3)


# ----------------------------------------------------------------------
# wake and power-on
# ----------------------------------------------------------------------
@pytest.mark.parametrize("high, tau, start, end", [(1.8, 0.5e-6, 0.2, 1.0), (1.62, 2e-6, 1.6, 1.0)])
def test_wake_known_answer(tmp_path, high, tau, start, end):
    time = np.linspace(0, 46e-6, 46001)
    enable = np.where(time < 6e-6, 0.0, high)
    write_wave(tmp_path / "wake.data", time, enable, settling(time, 6e-6, tau, start, end))
    expected = tau * math.log(abs(end - start) / 1e-3) * 1e6
    assert wake.wake_us(tmp_path / "wake.data") == pytest.approx(expected, rel=5e-3)


def test_wake_without_en_fails(tmp_path):
    time = np.linspace(0, 46e-6, 4601)
    write_wave(tmp_path / "wake.data", time, np.zeros_like(time), np.full_like(time, 1.0))
    with pytest.raises(measure.MeasureError):
        wake.wake_us(tmp_path / "wake.data")


def test_poweron_known_answer(tmp_path):
    time = np.linspace(0, 250e-6, 25001)
    supply = np.minimum(time / 1e-6, 1) * 1.8
    lp = settling(time, 0.9e-6, 20e-6, 0.0, 1.0)
    write_wave(tmp_path / "poweron.data", time, supply, lp)
    expected = 20e-6 * math.log(1 / 1e-3) * 1e6
    assert wake.poweron_us(tmp_path / "poweron.data", 1.8) == pytest.approx(expected, rel=5e-3)


def test_wake_unsettled_fails(tmp_path):
    time = np.linspace(0, 46e-6, 4601)
    enable = np.where(time < 6e-6, 0.0, 1.8)
    write_wave(tmp_path / "wake.data", time, enable, time * 1e3)
    with pytest.raises(measure.MeasureError):
        wake.wake_us(tmp_path / "wake.data")


def test_wake_garbled_fails():
    with pytest.raises(measure.MeasureError):
        wake.wake_us(CASES / "garbled.data")


def test_wake_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        wake.wake_us(tmp_path / "wake.data")
