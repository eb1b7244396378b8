#!/usr/bin/env python3
# ----------------------------------------------------------------------
# wake.py -- lp settling after en rises and after power-on
# ----------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

BAND = 1e-3


def wake_us(path):
    """From en crossing half its high level to lp within 1 mV of its last value."""
    time, (enable, lp) = measure.read_wrdata(path, 2)
    if enable[-1] < 0.5:
        raise measure.MeasureError(f"{path.name}: en ends at {enable[-1]:.3f} V, never raised")
    start = measure.crossing_time(time, enable, 0.5 * enable[-1])
    return measure.settle_time(time, lp, start, absolute=BAND) * 1e6


def poweron_us(path, vdd):
    """From vdd crossing 90% to lp within 1 mV of its last value."""
    time, (supply, lp) = measure.read_wrdata(path, 2)
    start = measure.crossing_time(time, supply, 0.9 * vdd)
    return measure.settle_time(time, lp, start, absolute=BAND) * 1e6


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"wake_us = {wake_us(run / 'wake.data'):.3f}")
    print(f"poweron_us = {poweron_us(run / 'poweron.data', vdd):.2f}")


if __name__ == "__main__":
    measure.run_post(main, "wake")
