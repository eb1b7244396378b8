# ----------------------------------------------------------------------
# test_search.py -- trim search of the decks on a known phase
# ----------------------------------------------------------------------
import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ["noise", "thd", "stability"]
FIRST = "* corner conditions"
LAST = "option temp=$corner_temp\n"

# An RC lag of 190 Ohm into code x 1 pF crosses the fixed target of
# tests/cases/search_target.sp between codes 37 and 38 at 1.6 MHz, so the
# search must keep code 37. Each bit's plate is joined by a conductance that v(bitK) sets, because an ngspice sw switch
# stayed open in .ac after its control was altered.
RESISTOR = 190.0
EXPECTED = 37

DECK = """trim search on an RC lag
.include {root}/tests/cases/search_target.sp
.param vdd=1.62 vccd=1.62
.temp -40
{params}
vdd  vdd  0 dc {{vdd}}
vccd vccd 0 dc {{vccd}}
btemper temper 0 v = temper
vsource vin 0 dc 0 ac 1
rlag vin bp {resistor}
{bits}
.control
{search}
op
let supply = v(vdd)
let core = v(vccd)
let temperature = v(temper)
echo "after search $&supply $&core $&temperature"
.endc
.end
"""


def corner_params():
    text = (ROOT / "benches" / "code_search.sp").read_text()
    return "\n".join(line for line in text.splitlines() if line.startswith(".csparam"))


def search_block():
    text = (ROOT / "benches" / "code_search.sp").read_text()
    start = text.index(FIRST)
    return text[start:text.index(LAST, start) + len(LAST)]


def bits():
    lines = []
    for k in range(7):
        lines += [f"vbit{k} bit{k} 0 dc 0",
                  f"bbit{k} bp plate{k} i = v(bp, plate{k}) * (1e-9 + 1e3 * v(bit{k}))",
                  f"cbit{k} plate{k} 0 {2 ** k}p"]
    return "\n".join(lines)


def ngspice_search(tmp_path, search, target=True, params=None):
    params = corner_params() if params is None else params
    text = DECK.format(root=ROOT, resistor=RESISTOR, bits=bits(), search=search, params=params)
    if not target:
        text = text.replace(".include", "* no target", 1)
    (tmp_path / "search.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


def run_search(tmp_path, search):
    log = ngspice_search(tmp_path, search)
    assert not re.search(r"^\s*Error", log, re.M), log
    code = re.search(r"^trimmed code: (\d+), held at (\S+) V and (\S+) C$", log, re.M)
    after = re.search(r"^after search (\S+) (\S+) (\S+)$", log, re.M)
    assert code and after, log
    return int(code.group(1)), [float(word) for word in code.groups()[1:] + after.groups()]


def test_expected_code_lies_at_the_target():
    target = -0.0713
    omega = 2 * math.pi * 1.6e6
    assert -math.atan(omega * RESISTOR * EXPECTED * 1e-12) > target
    assert -math.atan(omega * RESISTOR * (EXPECTED + 1) * 1e-12) < target


def test_decks_share_one_search():
    assert "ac lin 1 1.6e6 1.6e6" in search_block()
    for name in DECKS:
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        assert ".include $ROOT/benches/code_search.sp" in text
        assert "ac lin 1 1.6e6" not in text


def test_search_known_answer(tmp_path):
    code, conditions = run_search(tmp_path, search_block())
    assert code == EXPECTED
    assert conditions == pytest.approx([1.62, -40, 1.62, 1.62, -40])


def test_search_with_flag_inverted_walks_away(tmp_path):
    inverted = search_block().replace("if phase > $target", "if phase < $target")
    assert inverted != search_block()
    code, _ = run_search(tmp_path, inverted)
    assert code != EXPECTED


def test_missing_target_is_an_error(tmp_path):
    log = ngspice_search(tmp_path, search_block(), target=False)
    assert re.search(r"^\s*Error", log, re.M)


def test_corner_supplies_come_from_the_deck_parameters():
    assert ".csparam corner_vdd_param = {vdd}" in corner_params()
    assert ".csparam corner_vccd_param = {vccd}" in corner_params()


def test_missing_corner_parameter_is_an_error(tmp_path):
    params = corner_params().replace("{vccd}", "{no_such_supply}")
    log = ngspice_search(tmp_path, search_block(), params=params)
    assert re.search(r"^\s*(Error|ERROR)", log, re.M) and "trimmed code" not in log
