#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noise_shares.py -- lowpass noise of each block, from noise.sp
# ----------------------------------------------------------------------
import collections
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

TOTAL = "onoise_total"
LINE = re.compile(r"^(onoise_total\S*) = (\S+)$")


def read_contributions(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line.startswith(TOTAL):
            continue
        match = LINE.match(line)
        if not match:
            raise measure.MeasureError(f"{path}: unreadable line '{line}'")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise measure.MeasureError(f"{path}: unreadable value in '{line}'") from None
    if TOTAL not in values:
        raise measure.MeasureError(f"{path}: no {TOTAL}")
    return values


def block_shares(values, top="xdut"):
    """Integrated rms noise of each instance under `top`, from device totals.

    ngspice names a device total onoise_total.m.PATH (MOS) or
    onoise_total_r.PATH (resistors), and its terms add .id, _thermal and the
    like. A device total is a name that other names extend.
    """
    names = sorted(name for name in values if name != TOTAL)
    devices = [name for name in names
               if any(other.startswith(name + ".") or other.startswith(name + "_")
                      for other in names)]
    shares = collections.defaultdict(float)
    for name in devices:
        path = name[len(TOTAL) + 1:].split(".")
        if top not in path[:-1]:
            shares["bench"] += values[name] ** 2
            continue
        shares[path[path.index(top) + 1]] += values[name] ** 2
    total = values[TOTAL]
    summed = math.sqrt(sum(shares.values()))
    if not math.isclose(summed, total, rel_tol=0.02):
        raise measure.MeasureError(f"block shares add to {summed:.4g}, total is {total:.4g}")
    return {name: math.sqrt(power) for name, power in shares.items()}


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    shares = block_shares(read_contributions(run / "noise_devices.txt"))
    for name, value in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"noise share of {name}: {value * 1e6:.1f} uVrms")


if __name__ == "__main__":
    measure.run_post(main, "noise_shares")
