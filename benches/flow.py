#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flow.py -- stock OpenROAD flow of trim_search and its figures
# ----------------------------------------------------------------------
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
FIGURES_TCL = ROOT / "flow" / "figures.tcl"

PLATFORM = "sky130hd"
DESIGN = "trim_search"
CORNERS = ("slow", "fast")

# A worst slack this large means that no path was timed.
NO_PATH_NS = 1e6

FIGURE_LINE = re.compile(r"^figure (\w+)(?: (\w+))? (\S+)\s*$")


class FigureError(Exception):
    pass


# ----------------------------------------------------------------------
# Reading the figures
# ----------------------------------------------------------------------
def read_lines(text):
    found = {}
    for line in text.splitlines():
        if not line.startswith("figure"):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise FigureError(f"unparsed figure line: {line!r}")
        name, corner, value = match.groups()
        key = (name, corner)
        if key in found:
            raise FigureError(f"figure {name} {corner or ''} printed twice")
        found[key] = value
    return found


def count(found, name):
    if (name, None) not in found:
        raise FigureError(f"no figure {name}")
    value = found[(name, None)]
    if not re.fullmatch(r"\d+", value):
        raise FigureError(f"figure {name} is not a count: {value!r}")
    return int(value)


def slack(found, name, corner):
    if (name, corner) not in found:
        raise FigureError(f"no figure {name} at corner {corner}")
    value = found[(name, corner)]
    try:
        number = float(value)
    except ValueError:
        raise FigureError(f"figure {name} at {corner} is not a number: {value!r}") from None
    if not math.isfinite(number) or abs(number) >= NO_PATH_NS:
        raise FigureError(f"figure {name} at {corner} times no path: {value}")
    return number


def parse_figures(text):
    found = read_lines(text)
    expected = {("drc_markers", None), ("antenna_nets", None)}
    expected |= {(name, corner) for name in ("setup_slack", "hold_slack") for corner in CORNERS}
    unexpected = set(found) - expected
    if unexpected:
        raise FigureError(f"unexpected figures {sorted(unexpected, key=str)}")

    setup = {corner: slack(found, "setup_slack", corner) for corner in CORNERS}
    hold = {corner: slack(found, "hold_slack", corner) for corner in CORNERS}
    return {
        "drc_markers": count(found, "drc_markers"),
        "antenna_nets": count(found, "antenna_nets"),
        "setup": setup,
        "hold": hold,
    }


def judged(figures):
    return {
        "route_violations": figures["drc_markers"] + figures["antenna_nets"],
        "setup_slack_ns": min(figures["setup"].values()),
        "hold_slack_ns": min(figures["hold"].values()),
    }


# ----------------------------------------------------------------------
# Running the flow
# ----------------------------------------------------------------------
def run(command, log, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FigureError(f"{command[0]} failed with status {result.returncode}, see {log}")


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Earlier results are removed, because make would reuse them after a
    # change to the configuration.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)

    # TMPDIR and TERM are set because Yosys's abc can hang with TERM unset
    # or a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "dumb")
    if "FLOW_HOME" not in env:
        raise FigureError("FLOW_HOME is not set")
    make = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    run(make, work / "flow.log", env)
    run(make + ["run", f"RUN_SCRIPT={FIGURES_TCL}", "RUN_LOG_NAME_STEM=figures"], work / "figures.log", env)

    figures = parse_figures((work / "figures.log").read_text(errors="replace"))
    for corner in CORNERS:
        print(f"setup slack at {corner}: {figures['setup'][corner]:.4f} ns")
        print(f"hold slack at {corner}: {figures['hold'][corner]:.4f} ns")
    print(f"drc markers: {figures['drc_markers']}")
    print(f"antenna nets: {figures['antenna_nets']}")

    result = judged(figures)
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
