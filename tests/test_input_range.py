# ----------------------------------------------------------------------
# test_input_range.py -- THD post script and input-range bisection
# ----------------------------------------------------------------------
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import input_range  # noqa: E402

FREQ = 500e3


def write_wave(path, second, third):
    """lp as thd_range.sp writes it, 250 mV peak about 0.9 V, 20 us at 4 ns."""
    time = np.arange(0, 20e-6, 4e-9)
    phase = 2 * math.pi * FREQ * time
    wave = 0.9 + 0.25 * (np.sin(phase) + second * np.sin(2 * phase) + third * np.cos(3 * phase))
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, wave)))


def post(tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "thd.py")], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)


# ----------------------------------------------------------------------
# post script
# ----------------------------------------------------------------------
def test_post_known_answer(tmp_path):
    write_wave(tmp_path / "thd_lp.data", 0.006, 0.008)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    name, _, figure = result.stdout.strip().partition(" = ")
    assert name == "lp_thd_pct"
    assert float(figure) == pytest.approx(1.0, rel=0.01)


def test_post_missing_wave_fails(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0
    assert "lp_thd_pct" not in result.stdout


def test_post_garbled_wave_fails(tmp_path):
    write_wave(tmp_path / "thd_lp.data", 0.006, 0.008)
    text = (tmp_path / "thd_lp.data").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "thd_lp.data").write_text("\n".join(text) + "\n")
    assert post(tmp_path).returncode != 0


# ----------------------------------------------------------------------
# bisection
# ----------------------------------------------------------------------
def square_law(amplitude):
    """THD that reaches 1 % at 350 mV."""
    return (amplitude / 350.0) ** 2


def test_bisection_brackets_the_limit():
    result = input_range.bisect(square_law)
    assert result["status"] == "bracketed"
    (low, low_thd), (high, high_thd) = result["below"], result["above"]
    assert high - low == pytest.approx(400 / 2 ** input_range.STEPS)
    assert low <= 350 < high and low_thd <= 1 < high_thd
    assert result["at_limit"] == pytest.approx(350, abs=1)
    assert len(result["points"]) == input_range.STEPS + 2
    assert input_range.verdict(result) == "meets"


def test_bisection_below_the_row():
    result = input_range.bisect(lambda amplitude: (amplitude / 245.0) ** 2)
    assert result["at_limit"] == pytest.approx(245, abs=1)
    assert input_range.verdict(result) == "misses"


def test_bisection_open_bracket():
    assert input_range.bisect(lambda amplitude: 0.1)["status"] == "within the limit at the high end"
    result = input_range.bisect(lambda amplitude: 5.0)
    assert result["status"] == "over the limit at the low end"
    assert input_range.verdict(result) == "misses"


# ----------------------------------------------------------------------
# figures of signoff sim
# ----------------------------------------------------------------------
def test_reads_figure(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nthd_range,tt amp=0.35,0.8995,%,schematic\n")
    assert input_range.read_figure(path) == (pytest.approx(0.8995), "schematic")


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nthd,tt,0.5,%,schematic\n",
    "row,where,value,unit,netlist\nthd_range,tt,,%,schematic\n",
    "row,where,value,unit,netlist\nthd_range,tt,0.5x,%,schematic\n",
    "row,where,value,unit,netlist\nthd_range,tt,-0.5,%,schematic\n",
    "row,where,value,unit,netlist\nthd_range,tt,0.5,%,schematic\nthd_range,tt,0.6,%,schematic\n",
])
def test_garbled_figure_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(input_range.RunError):
        input_range.read_figure(path)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(input_range.RunError):
        input_range.read_figure(tmp_path / "values.csv")


def test_failed_run_is_recorded():
    def failing(amplitude):
        raise input_range.RunError(f"run at {amplitude:.1f} mV failed")

    result = input_range.run_corner(failing)
    assert result["status"] == "failed"
    lines = input_range.record_lines({("signoff/biquad.toml", "tt"): result}, "netlists unknown")
    assert any(line.startswith("tt") and "no result" in line for line in lines)
    assert "tt: run at 100.0 mV failed" in lines
    assert lines[0].startswith("# written by make input-range")


def test_netlist_words_name_each_source(tmp_path, monkeypatch):
    monkeypatch.setattr(input_range, "RUNS", tmp_path)
    assert input_range.netlists("tt") == "netlists unknown"
    folder = tmp_path / "tt" / "250.000mV" / "netlists"
    (folder / "kit").mkdir(parents=True)
    for name in ("ddccta.spice", "bias.schematic.spice", "sky130_fd_sc_hd__buf_1.schematic.spice",
                 "kit/sky130_fd_sc_hd__buf_1.spice", "kit/sky130_fd_sc_hd__inv_1.spice"):
        (folder / name).write_text("* netlist\n")
    assert input_range.netlists("tt") == ("ddccta extracted, bias on the schematic, "
                                          "sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1 from the kit's SPICE")
