#!/usr/bin/env python3
# ----------------------------------------------------------------------
# logic.py -- trim_search testbench on the model's flag tables
# ----------------------------------------------------------------------
import argparse
import numbers
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

RTL = ROOT / "rtl" / "trim_search.sv"
TESTBENCH = ROOT / "benches" / "blocks" / "trim_search_model_tb.sv"
TOP = "trim_search_model_tb"
FINISHED = f"{TOP} finished"

CODES = 128
COUNTS = ("failures", "unknown_outputs")
NAME = re.compile(r"^[A-Za-z0-9_]+$")
COUNT = re.compile(r"^count (\w+) (.*)$", re.M)
ENDED = re.compile(r"^case (\d+) ended on code (\d+)$", re.M)


class LogicError(Exception):
    pass


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------
# flag tables
# ----------------------------------------------------------------------
def check_cases(cases):
    """Cases as (name, flags, best): a word name, 128 flags of 0 or 1, best in 0..127.

    Integer types such as numpy's are taken and returned as plain ints.
    """
    if not cases:
        raise LogicError("the model gives no cases")
    checked = []
    for case in cases:
        try:
            name, flags, best = case
        except (TypeError, ValueError):
            raise LogicError(f"case {case!r} is not (name, flags, best)") from None
        if not isinstance(name, str) or not NAME.match(name):
            raise LogicError(f"case name {name!r} is not a plain word")
        if name in (other for other, _, _ in checked):
            raise LogicError(f"case {name} given twice")
        try:
            flags = list(flags)
        except TypeError:
            raise LogicError(f"case {name}: flags are not a list") from None
        if len(flags) != CODES or not all(integral(flag) and flag in (0, 1) for flag in flags):
            raise LogicError(f"case {name}: flags must be {CODES} integers of 0 or 1")
        if not integral(best) or not 0 <= best < CODES:
            raise LogicError(f"case {name}: best code {best!r} is not in 0..{CODES - 1}")
        checked.append((name, [int(flag) for flag in flags], int(best)))
    return checked


def integral(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def flag_word(flags):
    """One $readmemb word, most significant bit first, so that bit c is flags[c]."""
    return "".join(str(flags[code]) for code in reversed(range(CODES)))


def write_tables(run, cases):
    cases = check_cases(cases)
    run = pathlib.Path(run)
    (run / "flags.mem").write_text("".join(flag_word(flags) + "\n" for _, flags, _ in cases))
    (run / "best.mem").write_text("".join(f"{best:02x}\n" for _, _, best in cases))
    return cases


def load_cases():
    try:
        from model import trim_cases
    except ImportError as error:
        raise LogicError(f"no flag tables from the model: {error}") from None
    return list(trim_cases.cases())


# ----------------------------------------------------------------------
# simulation output
# ----------------------------------------------------------------------
def read_counts(log):
    """The testbench's counts, each given exactly once as a whole number."""
    if FINISHED not in log.splitlines():
        raise LogicError("the testbench did not finish")
    counts = {}
    for name, value in COUNT.findall(log):
        if name not in COUNTS:
            continue
        if name in counts:
            raise LogicError(f"count {name} given twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise LogicError(f"garbled count {name}: '{value}'")
        counts[name] = int(value)
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise LogicError(f"no count of {', '.join(missing)} in the simulation output")
    return counts


def read_endings(log, cases):
    """Code each case's first search ended on, one line per case."""
    endings = {}
    for index, code in ENDED.findall(log):
        index = int(index)
        if index >= cases or index in endings:
            raise LogicError(f"unexpected ending line for case {index}")
        endings[index] = int(code)
    if len(endings) != cases:
        raise LogicError(f"ending lines for {len(endings)} of {cases} cases")
    return [endings[index] for index in range(cases)]


# ----------------------------------------------------------------------
# run
# ----------------------------------------------------------------------
def simulate(run, rtl, cases):
    compiled = subprocess.run(["iverilog", "-g2012", f"-P{TOP}.CASES={cases}", "-s", TOP,
                               "-o", f"{TOP}.vvp", str(rtl), str(TESTBENCH)],
                              cwd=run, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError("iverilog failed:\n" + compiled.stdout + compiled.stderr)

    result = subprocess.run(["vvp", "-n", f"{TOP}.vvp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "logic.log").write_text(log)
    if result.returncode != 0:
        raise LogicError(f"vvp failed with status {result.returncode}; see {run / 'logic.log'}")
    return log


def main():
    parser = argparse.ArgumentParser(description="trim_search testbench on the model's flag tables")
    parser.add_argument("--rtl", default=str(RTL), help="trim_search source to simulate")
    arguments = parser.parse_args()

    rtl = pathlib.Path(arguments.rtl).resolve()
    if not rtl.is_file():
        fail(f"{rtl}: no such file")
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    run.mkdir(parents=True, exist_ok=True)

    try:
        cases = write_tables(run, load_cases())
        log = simulate(run, rtl, len(cases))
        counts = read_counts(log)
        endings = read_endings(log, len(cases))
    except LogicError as error:
        fail(str(error))

    for line in log.splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            print(line)
    checks = re.search(r"^count checks (\d+)$", log, re.M)
    if checks:
        print(f"testbench checks: {checks.group(1)}")
    for (name, _, best), ending in zip(cases, endings):
        print(f"case {name}: best code {best}, search ended on {ending}")
    for name in COUNTS:
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    main()
