#!/usr/bin/env python3
# ----------------------------------------------------------------------
# stability.py -- phase margins and step settling from stability.sp
# ----------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

STEP_AT = 2e-6
STEP_SIZE = 0.05
SETTLE_BAND = 0.01
SETTLE_LIMIT = 4e-6


def loop_gain(run, loop):
    return measure.loop_gain_from_runs(run / f"stability_{loop}_voltage.data",
                                       run / f"stability_{loop}_current.data")


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])

    margins = {name: measure.phase_margin(*loop_gain(run, name)) for name in ("lp", "bp", "hp", "vcm")}
    xloop = measure.phase_margin(*loop_gain(run, "x"))

    for name, (margin, ugf) in margins.items():
        print(f"{name} follower: {margin:.1f} deg at {ugf / 1e6:.1f} MHz")
    print(f"X loop: {xloop[0]:.1f} deg at {xloop[1] / 1e6:.1f} MHz")

    # A 50 mV step at vin moves lp by -50 mV, and must settle.
    time, (lp,) = measure.read_wrdata(run / "stability_step.data", 1)
    before = float(lp[time < STEP_AT][-1])
    change = float(lp[-1]) - before
    if not -1.2 * STEP_SIZE < change < -0.8 * STEP_SIZE:
        raise measure.MeasureError(f"lp moved {change * 1e3:.1f} mV for a +50 mV step")
    after = time >= STEP_AT
    settle = measure.settle_time(time[after], lp[after] - before, STEP_AT,
                                 band=SETTLE_BAND * STEP_SIZE / abs(change))
    print(f"step: lp settles to 1% in {settle * 1e6:.2f} us")
    if settle > SETTLE_LIMIT:
        raise measure.MeasureError(f"lp step takes {settle * 1e6:.2f} us to settle")

    worst_name, worst_margin = measure.worst({name: value[0] for name, value in margins.items()})
    print(f"worst follower: {worst_name}")
    print(f"follower_pm_deg = {worst_margin:.2f}")
    print(f"xloop_pm_deg = {xloop[0]:.2f}")


if __name__ == "__main__":
    measure.run_post(main, "stability")
