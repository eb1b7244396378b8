# ----------------------------------------------------------------------
# test_logic.py -- flag tables and log reading of the trim logic bench
# ----------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# flags set at a few scattered codes, so that any reordering of bits shows
SCATTERED = [1 if code in (0, 1, 5, 64, 100) else 0 for code in range(128)]
THRESHOLD = [1 if code <= 49 else 0 for code in range(128)]
TABLES = [("scattered", SCATTERED, 5), ("threshold", THRESHOLD, 49)]


# ----------------------------------------------------------------------
# simulation output
# ----------------------------------------------------------------------
def test_counts_known_answer():
    log = (CASES / "logic_counts.log").read_text()
    assert logic.read_counts(log) == {"failures": 3, "unknown_outputs": 2}
    assert logic.read_endings(log, 2) == [49, 13]


@pytest.mark.parametrize("name", ["logic_no_counts.log", "logic_garbled_count.log",
                                  "logic_empty_count.log", "logic_unfinished.log"])
def test_counts_missing_or_garbled_fails(name):
    with pytest.raises(logic.LogicError):
        logic.read_counts((CASES / name).read_text())


def test_count_given_twice_fails():
    log = (CASES / "logic_counts.log").read_text().replace("count failures 3\n",
                                                           "count failures 3\ncount failures 0\n")
    with pytest.raises(logic.LogicError):
        logic.read_counts(log)


def test_missing_ending_fails():
    with pytest.raises(logic.LogicError):
        logic.read_endings((CASES / "logic_counts.log").read_text(), 3)


# ----------------------------------------------------------------------
# flag tables
# ----------------------------------------------------------------------
def test_flag_word_bit_order():
    word = logic.flag_word(SCATTERED)
    assert len(word) == 128
    assert int(word, 2) == (1 << 0) | (1 << 1) | (1 << 5) | (1 << 64) | (1 << 100)


def test_tables_round_trip_in_python(tmp_path):
    logic.write_tables(tmp_path, TABLES)
    words = (tmp_path / "flags.mem").read_text().splitlines()
    bests = (tmp_path / "best.mem").read_text().splitlines()
    assert len(words) == len(bests) == 2
    for (_, flags, best), word, text in zip(TABLES, words, bests):
        assert [(int(word, 2) >> code) & 1 for code in range(128)] == flags
        assert int(text, 16) == best


def test_tables_round_trip_in_icarus(tmp_path):
    logic.write_tables(tmp_path, TABLES)
    compiled = subprocess.run(["iverilog", "-g2012", "-Pflag_table_probe.CASES=2", "-o", "probe.vvp",
                               str(CASES / "flag_table_probe.sv")],
                              cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", "probe.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "WARNING" not in result.stdout + result.stderr

    flags = [[None] * 128 for _ in TABLES]
    bests = [None] * len(TABLES)
    for line in result.stdout.splitlines():
        words = line.split()
        if words[0] == "flag":
            flags[int(words[1])][int(words[2])] = int(words[3])
        elif words[0] == "best":
            bests[int(words[1])] = int(words[2])
    assert flags == [table for _, table, _ in TABLES]
    assert bests == [best for _, _, best in TABLES]


@pytest.mark.parametrize("cases", [
    [],
    [("short", SCATTERED[:127], 5)],
    [("two", [2] + SCATTERED[1:], 5)],
    [("wide", SCATTERED, 128)],
    [("negative", SCATTERED, -1)],
    [("tt", SCATTERED, 5), ("tt", THRESHOLD, 49)],
    [("tt = 5", SCATTERED, 5)],
    [("pair", SCATTERED)],
    [("number", 5, 5)],
    [("real", [float(flag) for flag in SCATTERED], 5)],
])
def test_bad_cases_fail(tmp_path, cases):
    with pytest.raises(logic.LogicError):
        logic.write_tables(tmp_path, cases)
    assert not (tmp_path / "flags.mem").exists()
