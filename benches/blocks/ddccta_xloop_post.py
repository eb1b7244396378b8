#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ddccta_xloop_post.py -- X loop margin from ddccta_xloop.sp
# ----------------------------------------------------------------------
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    freq, gain = measure.loop_gain_from_runs(run / "xloop_voltage.data", run / "xloop_current.data")
    margin, ugf = measure.phase_margin(freq, gain)
    print(f"xloop_gain_1khz_db = {20 * math.log10(abs(gain[0])):.2f}")
    print(f"xloop_ugf_mhz = {ugf / 1e6:.3f}")
    print(f"xloop_pm_deg = {margin:.2f}")


if __name__ == "__main__":
    measure.run_post(main, "ddccta_xloop")
