# ----------------------------------------------------------------------
# test_trim.py -- log reading, signal checks and target of the trim bench
# ----------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_echoed_known_answer():
    log = "noise\ntrim correlation -0.0251 0.3107 -0.0399 0.3396\ntrim code 50\n"
    assert trim.echoed(log, "code", 1) == [50.0]
    assert trim.echoed(log, "correlation", 4) == [-0.0251, 0.3107, -0.0399, 0.3396]


@pytest.mark.parametrize("log", ["trim code \n", "trim code fifty\n", "trim done 1.8\n"])
def test_echoed_missing_or_garbled_fails(log):
    with pytest.raises(SystemExit):
        trim.echoed(log, "code", 1)


def test_offsets_read_in_order():
    log = "trim offsets -12.5 0.75 3.25\ntrim finished\n"
    assert trim.echoed(log, "offsets", 3) == [-12.5, 0.75, 3.25]


@pytest.mark.parametrize("log", ["trim offsets -12.5 0.75\n", "trim offsets -12.5 nan? 3.25\n",
                                 "trim finished\n"])
def test_offsets_missing_or_garbled_fail(log):
    with pytest.raises(SystemExit):
        trim.echoed(log, "offsets", 3)


def test_searched_code_known_answer():
    log = "op\ntrimmed code: 102, held at 1.98 V and 85 C\ntrim finished\n"
    assert trim.searched_code(log) == 102


@pytest.mark.parametrize("log", ["trim finished\n",
                                 "trimmed code: , held at 1.8 V and 27 C\n",
                                 "trimmed code: 4x, held at 1.8 V and 27 C\n",
                                 "trimmed code: 128, held at 1.8 V and 27 C\n"])
def test_searched_code_missing_garbled_or_out_of_range_fails(log):
    with pytest.raises(SystemExit):
        trim.searched_code(log)


def test_hold_lines_put_the_lsb_on_vbit0():
    lines = trim.hold_lines(0b1000101).splitlines()
    assert lines == ["alter vbit0 dc=1", "alter vbit1 dc=0", "alter vbit2 dc=1", "alter vbit3 dc=0",
                     "alter vbit4 dc=0", "alter vbit5 dc=0", "alter vbit6 dc=1"]


def ac_deck(tmp_path, tester_code):
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
           "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "85"}
    trim.write_ac_deck(tmp_path, env, tester_code)
    return (tmp_path / "trim.sp").read_text()


def test_ac_deck_holds_the_tester_code_after_the_bank_ends(tmp_path):
    text = ac_deck(tmp_path, 3)
    ends = text.index("wrdata ac_code127.data h")
    assert text.index("alter vbit1 dc=1", ends) < text.index("wrdata ac_trim.data h p")
    assert "vdd  vdd  0 dc 1.62" in text
    assert "wrdata ac_supply_162.data h" in text and "wrdata ac_supply_198.data h" in text


def test_ac_deck_of_a_sample_keeps_the_searched_code(tmp_path):
    text = ac_deck(tmp_path, None)
    assert "ac_code0" not in text and "alter vbit" not in text and "ac_supply" not in text
    assert "benches/code_search.sp" in text


def test_offsets_come_from_the_corner_with_the_code_held(tmp_path):
    text = ac_deck(tmp_path, None)
    corner = text.index("option temp=85")
    operating_point = text.index("\nop\n", corner)
    assert text.index("alter vdd dc=1.62", corner) < operating_point
    assert operating_point < text.index('echo "trim offsets') < text.index("wrdata ac_corner.data h")
    assert "1e3 * (v(lp) - v(vin))" in text


def test_correlation_accepts_bp_at_unity():
    trim.check_correlation(-0.025, 0.31, -0.040, 0.34)


@pytest.mark.parametrize("values", [(-0.025, 0.31, 0.0, 0.0),
                                    (0.0, 0.0, -0.040, 0.34),
                                    (-0.025, 0.31, -0.4, 3.4)])
def test_correlation_without_signal_fails(values):
    with pytest.raises(SystemExit):
        trim.check_correlation(*values)


# ----------------------------------------------------------------------
# tester phase target
# ----------------------------------------------------------------------
TARGET_DECK = """tester target as ngspice reads it
.include {path}
vnone none 0 dc 0
rnone none 0 1k
.control
op
echo "target $&phase_target"
.endc
.end
"""


def ngspice_target(tmp_path, path):
    (tmp_path / "target.sp").write_text(TARGET_DECK.format(path=path))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "target.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    match = re.search(r"^target (\S+)$", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    return float(match.group(1))


def test_target_known_answer():
    values = trim.read_target(CASES / "tester_target.sp")
    assert values == {"follower_lag_rad": 0.02, "core_lag_rad": 0.03, "half_step_rad": 0.004}


@pytest.mark.parametrize("path", [CASES / "tester_target.sp", trim.TARGET_FILE])
def test_decks_see_the_same_target(tmp_path, path):
    values = trim.read_target(path)
    assert ngspice_target(tmp_path, path) == pytest.approx(-sum(values.values()), rel=1e-6)


@pytest.mark.parametrize("old, new", [("core_lag_rad ", "core_lag "),
                                      ("= 0.03\n", "= 0.03x\n"),
                                      ("= 0.02\n", "= {0.02}\n")])
def test_target_missing_or_garbled_fails(tmp_path, old, new):
    path = tmp_path / "target.sp"
    text = (CASES / "tester_target.sp").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(trim.measure.MeasureError):
        trim.read_target(path)
    with pytest.raises(trim.measure.MeasureError):
        trim.read_target(tmp_path / "absent.sp")


@pytest.mark.parametrize("code, margin", [(0, 0), (3, 3), (124, 3), (127, 0), (63, 63), (64, 63), (10, 10), (117, 10)])
def test_end_margin_known_answer(code, margin):
    assert trim.end_margin(code) == margin


@pytest.mark.parametrize("code", [-1, 128])
def test_end_margin_outside_the_bank_fails(code):
    with pytest.raises(trim.measure.MeasureError):
        trim.end_margin(code)
