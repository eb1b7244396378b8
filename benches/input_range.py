#!/usr/bin/env python3
# ----------------------------------------------------------------------
# input_range.py -- largest lp input within the THD limit, by corner
# ----------------------------------------------------------------------
import argparse
import csv
import functools
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "input_range"
RECORD = ROOT / "doc" / "records" / "input_range.txt"

BENCH = "thd_range"
LIMIT_PCT = 1.0
LOW_MV = 100.0
HIGH_MV = 500.0
STEPS = 7
ROW_MV = 250.0
PARALLEL = 2

CONFIGS = {
    "signoff/biquad.toml": ["tt", "ss_cold", "ff_hot"],
    "signoff/crossing.toml": ["ss_lowres", "ff_cold", "ff_hot_lowv", "ss_hot", "ss_hot_lowres"],
}


class RunError(Exception):
    pass


# ----------------------------------------------------------------------
# bisection
# ----------------------------------------------------------------------
def bisect(measure, low=LOW_MV, high=HIGH_MV, steps=STEPS, limit=LIMIT_PCT):
    """Bracket of the amplitude where THD reaches the limit.

    Both ends are measured first, so a bracket that does not hold is
    reported as such rather than taken for a result.
    """
    points = [(low, measure(low)), (high, measure(high))]
    if points[0][1] > limit:
        return {"status": "over the limit at the low end", "points": points}
    if points[1][1] <= limit:
        return {"status": "within the limit at the high end", "points": points}

    below, above = points[0], points[1]
    for _ in range(steps):
        middle = (below[0] + above[0]) / 2
        point = (middle, measure(middle))
        points.append(point)
        if point[1] <= limit:
            below = point
        else:
            above = point
    return {"status": "bracketed", "points": points, "below": below, "above": above,
            "at_limit": interpolate(below, above, limit)}


def interpolate(below, above, limit):
    (low, low_thd), (high, high_thd) = below, above
    if high_thd == low_thd:
        return low
    return low + (limit - low_thd) * (high - low) / (high_thd - low_thd)


# ----------------------------------------------------------------------
# sign-off runs
# ----------------------------------------------------------------------
def read_figure(values_csv, row=BENCH):
    """The row's value from a spec/values.csv that signoff sim wrote."""
    path = pathlib.Path(values_csv)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = [line for line in csv.DictReader(handle) if line.get("row") == row]
    if len(rows) != 1:
        raise RunError(f"{path}: {len(rows)} rows named {row}, expected one")
    try:
        value = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise RunError(f"{path}: unreadable value '{rows[0]['value']}'") from None
    if not 0 <= value < 100:
        raise RunError(f"{path}: THD of {value} % is not a measurement")
    return value, rows[0].get("netlist", "")


def simulate(config, corner, amplitude_mv):
    out = RUNS / corner / f"{amplitude_mv:.3f}mV"
    command = ["signoff", "sim", config, BENCH, "--corner", corner, "--samples", "0", "-j", "1",
               "--at", f"amp={amplitude_mv / 1e3:.6g}", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if out.is_dir():
        (out / "sim.log").write_text(result.stdout + result.stderr)

    # signoff sim also exits non-zero when the row misses, so only the
    # figure tells a measured miss from a run that failed
    try:
        value, _ = read_figure(out / "spec" / "values.csv")
    except RunError as error:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        raise RunError(f"run at {amplitude_mv:.1f} mV failed ({error}; {tail[0]})") from None
    return value


def netlists(corner):
    """Words on the netlists that a corner's runs used, from the first run."""
    folders = sorted((RUNS / corner).glob("*mV/netlists"))
    if not folders:
        return "netlists unknown"
    kit = sorted(path.name[:-len(".spice")] for path in (folders[0] / "kit").glob("*.spice"))
    extracted, schematic = [], []
    for path in sorted(folders[0].glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            name = path.name[:-len(".schematic.spice")]
            if name not in kit:
                schematic.append(name)
        else:
            extracted.append(path.name[:-len(".spice")])
    return (f"{', '.join(extracted) or 'nothing'} extracted, "
            f"{', '.join(schematic) or 'nothing'} on the schematic, "
            f"{', '.join(kit) or 'no cell'} from the kit's SPICE")


def run_corner(measure):
    try:
        return bisect(measure)
    except RunError as error:
        return {"status": "failed", "error": str(error), "points": []}


# ----------------------------------------------------------------------
# record
# ----------------------------------------------------------------------
def verdict(result):
    if result["status"] == "bracketed":
        return "meets" if result["below"][0] >= ROW_MV else "misses"
    if result["status"] == "within the limit at the high end":
        return "meets"
    if result["status"] == "over the limit at the low end":
        return "misses"
    return "no result"


def record_lines(results, where):
    lines = [f"# written by make input-range, from ip/biquad.sp with {where}",
             f"lp THD at 500 kHz about 0.9 V, limit {LIMIT_PCT:g} %, bisection of {STEPS} steps "
             f"between {LOW_MV:g} and {HIGH_MV:g} mV peak; the row asks for {ROW_MV:g} mV",
             "",
             "Range is the largest amplitude measured within the limit, and the next column the "
             "smallest measured over it.",
             "",
             f"{'corner':<15}{'range mV':>10}{'THD %':>8}{'over mV':>10}{'THD %':>8}"
             f"{'1 % at mV':>11}  {'250 mV row':<11}"]
    for (config, corner), result in results.items():
        if result["status"] == "bracketed":
            (low, low_thd), (high, high_thd) = result["below"], result["above"]
            lines.append(f"{corner:<15}{low:>10.1f}{low_thd:>8.3f}{high:>10.1f}{high_thd:>8.3f}"
                         f"{result['at_limit']:>11.1f}  {verdict(result):<11}")
        else:
            lines.append(f"{corner:<15}{'-':>10}{'-':>8}{'-':>10}{'-':>8}{'-':>11}  "
                         f"{verdict(result):<11}{result['status']}")

    lines += ["", "Steps, amplitude in mV and THD in %:"]
    for (config, corner), result in results.items():
        steps = ", ".join(f"{amplitude:.1f} {thd:.3f}" for amplitude, thd in result["points"])
        lines.append(f"{corner} ({config}): {steps or 'none'}")
        if result["status"] == "failed":
            lines.append(f"{corner}: {result['error']}")
    return lines


# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(prog="input_range.py")
    parser.add_argument("--corner", help="these corners, with commas between them")
    args = parser.parse_args(argv)

    chosen = args.corner.split(",") if args.corner else None
    jobs = [(config, corner) for config, corners in CONFIGS.items() for corner in corners
            if chosen is None or corner in chosen]
    unknown = set(chosen or []) - {corner for _, corner in jobs}
    if unknown or not jobs:
        print(f"input_range: unknown corners {sorted(unknown)}", file=sys.stderr)
        return 2

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {job: pool.submit(run_corner, functools.partial(simulate, *job)) for job in jobs}
    results = {job: future.result() for job, future in futures.items()}

    RECORD.parent.mkdir(parents=True, exist_ok=True)
    text = "\n".join(record_lines(results, netlists(jobs[0][1]))) + "\n"
    RECORD.write_text(text)
    print(text, end="")
    return 1 if any(result["status"] == "failed" for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
