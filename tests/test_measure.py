# ----------------------------------------------------------------------
# test_measure.py -- known answers for the bench measurements
# ----------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import noise_shares  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def bandpass(freq, f0, q):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    return np.abs(s * w0 / q / (s ** 2 + s * w0 / q + w0 ** 2))


# ----------------------------------------------------------------------
# f0 and Q
# ----------------------------------------------------------------------
@pytest.mark.parametrize("f0, q", [(1.6e6, 1.0), (1.52e6, 0.85), (1.7e6, 1.15), (0.8e6, 2.0)])
def test_bandpass_known_answer(f0, q):
    freq = np.logspace(np.log10(2e5), np.log10(13e6), 1000)
    found_f0, found_q = measure.bandpass_f0_q(freq, bandpass(freq, f0, q))
    assert found_f0 == pytest.approx(f0, rel=2e-4)
    assert found_q == pytest.approx(q, rel=2e-3)


def test_bandpass_peak_at_sweep_end_fails():
    freq = np.logspace(5, 6, 200)
    with pytest.raises(measure.MeasureError):
        measure.bandpass_f0_q(freq, bandpass(freq, 3e6, 1.0))


def test_bandpass_without_upper_edge_fails():
    freq = np.logspace(np.log10(2e5), np.log10(2e6), 400)
    with pytest.raises(measure.MeasureError):
        measure.bandpass_f0_q(freq, bandpass(freq, 1.6e6, 1.0))


def test_bandpass_nan_fails():
    freq = np.logspace(5, 7, 200)
    magnitude = bandpass(freq, 1.6e6, 1.0)
    magnitude[50] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.bandpass_f0_q(freq, magnitude)


# ----------------------------------------------------------------------
# phase margin
# ----------------------------------------------------------------------
def two_pole(freq, dc_gain, pole1, pole2):
    s = 2j * math.pi * freq
    return dc_gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def test_phase_margin_known_answer():
    # 1e4 / (1 + s/p1) with p1 = 1 kHz crosses one at 10 MHz; a second pole
    # at 10 MHz then leaves 45 deg.
    freq = np.logspace(3, 9, 3000)
    margin, ugf = measure.phase_margin(freq, two_pole(freq, 1e4, 1e3, 1e7))
    exact_ugf = 1e7 * math.sqrt((math.sqrt(5) - 1) / 2)
    exact = 180 - 90 - math.degrees(math.atan(exact_ugf / 1e7))
    assert ugf == pytest.approx(exact_ugf, rel=2e-3)
    assert margin == pytest.approx(exact, abs=0.1)


def test_phase_margin_wrong_sign_is_negative():
    freq = np.logspace(3, 9, 3000)
    margin, _ = measure.phase_margin(freq, -two_pole(freq, 1e4, 1e3, 1e7))
    assert margin == pytest.approx(-180 + 51.8, abs=0.2)


def test_phase_margin_negative_dc_gain_of_a_follower():
    # A closed-loop gain of 1 + 1e-4 at DC makes the loop gain read -1e4 far
    # below crossover. The margin must still be that of the ideal loop
    # 1 / ((1 + s/a)(1 + s/b) - 1), found here by bisection.
    a, b = 2 * math.pi * 20e6, 2 * math.pi * 60e6

    def ideal(w):
        s = 1j * w
        return 1 / ((1 + s / a) * (1 + s / b) - 1)

    low, high = 1e5, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(ideal(middle)) > 1 else (low, middle)
    exact = 180 + math.degrees(np.angle(ideal(low)))

    freq = np.logspace(1, 9, 4000)
    s = 2j * math.pi * freq
    closed = (1 + 1e-4) / ((1 + s / a) * (1 + s / b))
    margin, ugf = measure.phase_margin(freq, closed / (1 - closed))
    assert margin == pytest.approx(exact, abs=0.5)
    assert ugf == pytest.approx(low / (2 * math.pi), rel=0.01)


def test_phase_margin_never_crossing_fails():
    freq = np.logspace(3, 6, 300)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, two_pole(freq, 1e4, 1e3, 1e7))


def injections(freq, gm, load, drive):
    """Both injection runs at a break between a transconductor's output and its input.

    The driving side takes gm v(load) from its node through the admittance
    `drive`, and the loaded side is the admittance `load`; the loop gain is
    then gm / (load + drive). Each run is solved as the two node equations.
    """
    v_drive, v_load, i_load = [], [], []
    for g, y_load, y_drive in zip(gm, load, drive):
        # unknowns: v_drive, v_load, current through the 0 V source
        kcl = np.array([[y_drive, g, 1], [0, y_load, -1], [1, -1, 0]], complex)
        voltage_run = np.linalg.solve(kcl, [0, 0, 1])
        current_run = np.linalg.solve(kcl, [1, 0, 0])
        v_drive.append(voltage_run[0])
        v_load.append(voltage_run[1])
        i_load.append(current_run[2])
    return np.array(v_drive), np.array(v_load), np.array(i_load)


def soft_driver(points):
    """A soft driver (20 kOhm with 0.5 pF) into a hard load (5 kOhm with 2 pF)."""
    freq = np.logspace(3, 9, points)
    s = 2j * math.pi * freq
    return freq, np.full(freq.size, 2e-3, complex), 1 / 5e3 + s * 2e-12, 1 / 20e3 + s * 0.5e-12


def test_double_injection_known_answer():
    # Neither injection alone reads the loop gain of this break.
    freq, gm, load, drive = soft_driver(601)
    exact = gm / (load + drive)
    found = measure.double_injection(*injections(freq, gm, load, drive))
    assert np.allclose(found, exact, rtol=1e-9)
    v_drive, v_load, _ = injections(freq, gm, load, drive)
    assert abs(-v_drive[0] / v_load[0] / exact[0]) > 1.5


def test_double_injection_margin_of_a_loaded_break():
    # gm / (load + drive) falls through one with two poles; the margin is
    # that of the exact loop gain, not of the voltage ratio alone.
    freq = np.logspace(3, 10, 3000)
    s = 2j * math.pi * freq
    gm = 1e-2 / (1 + s / (2 * math.pi * 30e6))
    drive = 1e-6 + s * 20e-12
    load = s * 5e-12
    exact = measure.phase_margin(freq, gm / (load + drive))
    found = measure.phase_margin(freq, measure.double_injection(*injections(freq, gm, load, drive)))
    v_drive, v_load, _ = injections(freq, gm, load, drive)
    voltage_only = measure.phase_margin(freq, -v_drive / v_load)
    assert found[0] == pytest.approx(exact[0], abs=0.01)
    assert found[1] == pytest.approx(exact[1], rel=1e-4)
    assert voltage_only[0] > exact[0] + 5


def test_double_injection_swapped_sides_fail_the_answer():
    freq, gm, load, drive = soft_driver(61)
    v_drive, v_load, i_load = injections(freq, gm, load, drive)
    exact = gm / (load + drive)
    assert not np.allclose(measure.double_injection(v_load, v_drive, i_load), exact, rtol=0.1)
    assert not np.allclose(measure.double_injection(v_drive, v_load, 1 - i_load), exact, rtol=0.1)


def test_double_injection_of_missing_runs_fails():
    with pytest.raises(measure.MeasureError):
        measure.double_injection(np.ones(4), np.ones(4), np.zeros(4))
    with pytest.raises(measure.MeasureError):
        measure.double_injection(np.ones(4), np.ones(3), np.ones(4))
    with pytest.raises(measure.MeasureError):
        measure.double_injection(np.ones(4), np.array([1, np.nan, 1, 1]), np.ones(4))


def write_runs(folder, freq, v_drive, v_load, i_load):
    voltage = folder / "voltage.data"
    current = folder / "current.data"
    voltage.write_text("".join(f"{f} {a.real} {a.imag} {f} {b.real} {b.imag}\n"
                               for f, a, b in zip(freq, v_drive, v_load)))
    current.write_text("".join(f"{f} {c.real} {c.imag}\n" for f, c in zip(freq, i_load)))
    return voltage, current


def test_loop_gain_from_runs_known_answer(tmp_path):
    freq, gm, load, drive = soft_driver(61)
    voltage, current = write_runs(tmp_path, freq, *injections(freq, gm, load, drive))
    found_freq, gain = measure.loop_gain_from_runs(voltage, current)
    assert np.allclose(found_freq, freq)
    assert np.allclose(gain, gm / (load + drive), rtol=1e-6)


def test_loop_gain_from_runs_of_missing_or_other_sweeps_fails(tmp_path):
    freq, gm, load, drive = soft_driver(61)
    runs = injections(freq, gm, load, drive)
    voltage, current = write_runs(tmp_path, freq, *runs)
    with pytest.raises(measure.MeasureError):
        measure.loop_gain_from_runs(voltage, tmp_path / "absent.data")
    write_runs(tmp_path, freq * 1.1, *runs)
    shifted = tmp_path / "shifted.data"
    (tmp_path / "current.data").rename(shifted)
    voltage, _ = write_runs(tmp_path, freq, *runs)
    with pytest.raises(measure.MeasureError):
        measure.loop_gain_from_runs(voltage, shifted)
    with pytest.raises(measure.MeasureError):
        measure.loop_gain_from_runs(CASES / "garbled.data", current)


def test_worst_in_both_orders():
    assert measure.worst({"lp": 61.0, "vcm": 57.5}) == ("vcm", 57.5)
    assert measure.worst({"vcm": 57.5, "lp": 61.0}) == ("vcm", 57.5)


def test_worst_of_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst({"lp": 61.0, "bp": float("nan")})
    with pytest.raises(measure.MeasureError):
        measure.worst({})


# ----------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------
def test_thd_known_answer():
    freq = 500e3
    time = np.linspace(0, 20e-6, 10001)
    wave = (0.9 + 0.15 * np.sin(2 * math.pi * freq * time)
            + 0.0015 * np.sin(4 * math.pi * freq * time + 0.3)
            + 0.00075 * np.cos(6 * math.pi * freq * time))
    assert measure.thd_pct(time, wave, freq, 8) == pytest.approx(100 * math.hypot(0.01, 0.005), rel=1e-3)


def test_thd_of_clean_sine_is_small():
    time = np.linspace(0, 20e-6, 10001)
    wave = 0.9 + 0.15 * np.sin(2 * math.pi * 500e3 * time)
    assert measure.thd_pct(time, wave, 500e3, 8) < 1e-3


def test_thd_short_waveform_fails():
    time = np.linspace(0, 4e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.thd_pct(time, np.sin(2 * math.pi * 500e3 * time), 500e3, 8)


# ----------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------
def test_settle_time_known_answer():
    time = np.linspace(0, 50e-6, 50001)
    current = 2.5e-6 * (1 - np.exp(-np.maximum(time - 1e-6, 0) / 2e-6))
    # within 5% once exp(-t/tau) < 0.05, 3 tau after the start
    settle = measure.settle_time(time, current, 1e-6, band=0.05)
    assert settle == pytest.approx(2e-6 * math.log(20), rel=1e-3)


def test_settle_time_overshoot_counts():
    time = np.linspace(0, 50e-6, 50001)
    current = np.where(time < 10e-6, 0, 2.5e-6)
    current = np.where((time > 20e-6) & (time < 21e-6), 3.0e-6, current)
    assert measure.settle_time(time, current, 0.0) == pytest.approx(21e-6, abs=2e-9)


def test_settle_time_unsettled_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time * 1e-6, 1e-6)


def test_crossing_time_known_answer():
    time = np.linspace(0, 2e-6, 2001)
    supply = np.minimum(time / 1e-6, 1) * 1.8
    assert measure.crossing_time(time, supply, 0.9 * 1.8) == pytest.approx(0.9e-6, rel=1e-6)


# ----------------------------------------------------------------------
# files
# ----------------------------------------------------------------------
def test_garbled_wrdata_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "garbled.data", 2)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.data", 1)


def test_wrdata_wrong_width_fails(tmp_path):
    path = tmp_path / "two.data"
    path.write_text("1 2 1 3\n2 2 2 3\n3 2 3 3\n")
    assert measure.read_wrdata(path, 2)[1][1][0] == 3
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 1)


def test_complex_wrdata(tmp_path):
    path = tmp_path / "complex.data"
    path.write_text("1 2 -3\n2 4 -5\n3 6 -7\n")
    freq, (value,) = measure.read_complex(path, 1)
    assert value[1] == 4 - 5j


# ----------------------------------------------------------------------
# noise shares
# ----------------------------------------------------------------------
def test_noise_shares_known_answer():
    shares = noise_shares.block_shares(noise_shares.read_contributions(CASES / "noise_devices.txt"))
    assert shares == {"xcore": pytest.approx(3e-6), "xr1": pytest.approx(4e-6)}


def test_noise_shares_must_add_up(tmp_path):
    path = tmp_path / "noise.txt"
    text = (CASES / "noise_devices.txt").read_text().replace("onoise_total = 5.0", "onoise_total = 7.0")
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        noise_shares.block_shares(noise_shares.read_contributions(path))


def test_noise_shares_garbled_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("onoise_total = 5e-6\nonoise_total_r.xdut.xr1.x0.rbody = lots\n")
    with pytest.raises(measure.MeasureError):
        noise_shares.read_contributions(path)
    with pytest.raises(measure.MeasureError):
        noise_shares.read_contributions(tmp_path / "absent.txt")


# ----------------------------------------------------------------------
# spread over supply
# ----------------------------------------------------------------------
def test_spread_known_answer():
    assert measure.spread_pct(1.5385, 1.5731) == pytest.approx(2.2239, abs=1e-3)
    assert measure.spread_pct(1.5731, 1.5385) == pytest.approx(2.2239, abs=1e-3)
    assert measure.spread_pct(1.0, 1.0) == 0


@pytest.mark.parametrize("values", [(0.0, 1.6), (1.6, -1.6), (float("nan"), 1.6), (1.6, None)])
def test_spread_of_bad_values_fails(values):
    with pytest.raises(measure.MeasureError):
        measure.spread_pct(*values)
