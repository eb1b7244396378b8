# ----------------------------------------------------------------------
# measure.py -- figures from ngspice wrdata files
# ----------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np


class MeasureError(Exception):
    pass


def run_post(main, name):
    """Run a post script's main; a measurement that fails exits non-zero."""
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


# ----------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------
def read_wrdata(path, columns, complex_values=False):
    """Return the x column and `columns` value columns of a wrdata file.

    wrdata writes x and the value again for every vector, so a real vector
    takes two numbers a row and a complex one three (x, real, imaginary).
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number row") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than three rows")
    stride = 3 if complex_values else 2
    width = {len(row) for row in rows}
    if width != {stride * columns}:
        raise MeasureError(f"{path}: rows of {sorted(width)} numbers, expected {stride * columns}")
    data = np.array(rows)
    if complex_values:
        return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def read_complex(path, vectors):
    """x column and complex vectors of a wrdata file written from complex data."""
    return read_wrdata(path, vectors, complex_values=True)


# ----------------------------------------------------------------------
# bandpass peak and bandwidth
# ----------------------------------------------------------------------
def bandpass_f0_q(freq, mag):
    """f0 at the peak of a bandpass magnitude, and Q = f0 / (f_high - f_low) at -3 dB."""
    freq = np.asarray(freq, float)
    mag = np.asarray(mag, float)
    if freq.size < 5 or np.any(np.diff(freq) <= 0) or np.any(~np.isfinite(mag)):
        raise MeasureError("sweep must rise and hold finite values")
    top = int(np.argmax(mag))
    if top == 0 or top == freq.size - 1:
        raise MeasureError("peak lies at the end of the sweep")

    # parabola through the three points about the peak, in log frequency
    x = np.log(freq[top - 1:top + 2])
    y = np.log(mag[top - 1:top + 2])
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        raise MeasureError("no maximum at the peak")
    x_peak = -b / (2 * a)
    f0 = math.exp(x_peak)
    peak = math.exp(np.polyval([a, b, c], x_peak))

    level = peak / math.sqrt(2)
    f_low = _crossing(freq[:top + 1][::-1], mag[:top + 1][::-1], level)
    f_high = _crossing(freq[top:], mag[top:], level)
    return f0, f0 / (f_high - f_low)


def _crossing(freq, mag, level):
    below = np.nonzero(mag < level)[0]
    if below.size == 0:
        raise MeasureError("magnitude never falls 3 dB below the peak")
    k = int(below[0])
    f1, f2, m1, m2 = freq[k - 1], freq[k], mag[k - 1], mag[k]
    share = (math.log(level) - math.log(m1)) / (math.log(m2) - math.log(m1))
    return math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))


def spread_pct(first, second):
    """Distance between two values in percent of their mean, as a magnitude."""
    for value in (first, second):
        if value is None or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"spread of {value}: values must be positive")
    return 200 * abs(second - first) / (first + second)


# ----------------------------------------------------------------------
# loop gain
# ----------------------------------------------------------------------
def phase_margin(freq, gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain.

    The loop gain of a unity follower in place is v(out) / (v(in) - v(out)).
    Its sign far below crossover can be either, because a closed-loop gain a
    few ppm above one makes it negative there, so only the phase at the
    first fall through |gain| = 1 counts. That phase is taken in (-360, 0]
    deg, and a loop of the wrong sign then gives a negative margin.
    """
    freq = np.asarray(freq, float)
    gain = np.asarray(gain, complex)
    if freq.size < 5 or np.any(np.diff(freq) <= 0) or np.any(~np.isfinite(gain)):
        raise MeasureError("sweep must rise and hold finite values")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is under one at the start of the sweep")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls through one")
    k = int(below[0])
    share = -math.log(magnitude[k - 1]) / (math.log(magnitude[k]) - math.log(magnitude[k - 1]))
    ugf = math.exp(math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1])))
    before, after = np.unwrap(np.angle(gain[k - 1:k + 1]))
    phase = math.degrees(before + share * (after - before))
    phase = (phase + 360) % 360 - 360
    return 180 + phase, ugf


def double_injection(v_drive, v_load, i_load):
    """Loop gain at a break, from Middlebrook's voltage and current injections.

    The break holds a 0 V source from the driving side to the loaded side
    and a current source into the driving side, each set to AC 1 in its own
    run. v_drive and v_load are the two sides in the voltage run, i_load the
    current through the 0 V source in the current run. Both loadings stay
    in place, so a low-impedance load or a soft driver reads true.
    """
    v_drive, v_load, i_load = (np.asarray(value, complex) for value in (v_drive, v_load, i_load))
    if not v_drive.shape == v_load.shape == i_load.shape:
        raise MeasureError("injection runs of different lengths")
    if np.any(~np.isfinite(v_drive)) or np.any(~np.isfinite(v_load)) or np.any(~np.isfinite(i_load)):
        raise MeasureError("injection runs hold values that are not finite")
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise MeasureError("no signal reached the loaded side of the break")
    voltage_ratio = -v_drive / v_load
    current_ratio = (1 - i_load) / i_load
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_gain_from_runs(voltage_path, current_path):
    """Frequencies and loop gain of one break, from the wrdata files of its two runs.

    The voltage run holds v(driving side) and v(loaded side), the current
    run the current through the break's 0 V source.
    """
    freq, (v_drive, v_load) = read_complex(voltage_path, 2)
    current_freq, (i_load,) = read_complex(current_path, 1)
    if current_freq.shape != freq.shape or not np.allclose(current_freq, freq):
        raise MeasureError(f"{current_path}: not the sweep of {voltage_path}")
    return freq, double_injection(v_drive, v_load, i_load)


def worst(figures):
    """Smallest of named figures, with its name; a missing figure fails."""
    if not figures:
        raise MeasureError("no figures to compare")
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"figure {name} is missing")
    name = min(figures, key=figures.get)
    return name, figures[name]


# ----------------------------------------------------------------------
# harmonic distortion
# ----------------------------------------------------------------------
def thd_pct(time, value, freq, cycles, harmonics=9):
    """THD in percent over the last whole `cycles` periods of a waveform."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.size < 10 or np.any(np.diff(time) < 0) or np.any(~np.isfinite(value)):
        raise MeasureError("waveform must rise in time and hold finite values")
    span = cycles / freq
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError("waveform shorter than the analysis window")
    points = 64 * harmonics * cycles
    grid = time[-1] - span + span * np.arange(points) / points
    sample = np.interp(grid, time, value)
    spectrum = np.fft.rfft(sample) / points
    bins = [cycles * k for k in range(1, harmonics + 1)]
    amplitude = np.abs(spectrum[bins])
    if amplitude[0] <= 0:
        raise MeasureError("no fundamental")
    return 100 * math.sqrt(float(np.sum(amplitude[1:] ** 2))) / amplitude[0]


# ----------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------
def settle_time(time, value, start, band=0.05, absolute=None):
    """Time from `start` until `value` enters and stays within `band` of its last value.

    band is relative to the last value, or `absolute` is the band in the
    waveform's own unit.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.size < 3 or np.any(np.diff(time) < 0) or np.any(~np.isfinite(value)):
        raise MeasureError("waveform must rise in time and hold finite values")
    if not time[0] <= start <= time[-1]:
        raise MeasureError("start lies outside the waveform")
    final = value[-1]
    width = band * abs(final) if absolute is None else absolute
    outside = np.nonzero(np.abs(value - final) > width)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    # still moving in the last tenth of the run: the final value is not final
    if time[last] > start + 0.9 * (time[-1] - start):
        raise MeasureError("waveform never settles")
    return max(0.0, time[last + 1] - start)


def crossing_time(time, value, level):
    """First time a rising waveform reaches `level`."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    above = np.nonzero(value >= level)[0]
    if above.size == 0:
        raise MeasureError("waveform never reaches the level")
    k = int(above[0])
    if k == 0:
        return float(time[0])
    share = (level - value[k - 1]) / (value[k] - value[k - 1])
    return float(time[k - 1] + share * (time[k] - time[k - 1]))
