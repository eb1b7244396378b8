# ----------------------------------------------------------------------
# test_margin.py -- device mapping and margins of the margin bench
# ----------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import margin  # noqa: E402
import measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "margin_schematic.sp").read_text()
EXTRACTED = (CASES / "margin_extracted.spice").read_text()
TOP = (CASES / "margin_top.sp").read_text()


def amp_devices(netlist_text=EXTRACTED):
    return margin.walk(TOP, netlist_text, {"amp": SCHEMATIC, "cap_pair": SCHEMATIC})


# ----------------------------------------------------------------------
# mapping
# ----------------------------------------------------------------------
def test_extracted_fingers_map_to_schematic():
    mapping = margin.map_devices("amp", EXTRACTED, SCHEMATIC)
    assert mapping == {"x0": "xn1", "x3": "xn1", "x2": "xp1", "x4": "xp2", "x7": "xn2",
                       "x5": "xt1/xt2", "x8": "xt1/xt2", "x9": "xt1/xt2"}


def test_schematic_maps_to_itself():
    mapping = margin.map_devices("amp", SCHEMATIC, SCHEMATIC)
    assert mapping == {"xp1": "xp1", "xp2": "xp2", "xn1": "xn1", "xn2": "xn2",
                       "xt1": "xt1/xt2", "xt2": "xt1/xt2"}


def test_walk_skips_bank_and_kit_cells():
    devices = amp_devices()
    assert {device.path for device in devices} == {f"xdut.xamp.x{k}" for k in (0, 2, 3, 4, 5, 7, 8, 9)}
    assert {device.block for device in devices} == {"xamp"}
    assert {device.cell for device in devices} == {"amp"}
    pfet = next(device for device in devices if device.path == "xdut.xamp.x2")
    assert pfet.vector("vdsat") == "@m.xdut.xamp.x2.msky130_fd_pr__pfet_01v8[vdsat]"


def test_unmapped_device_fails():
    text = EXTRACTED.replace("X3 mid in tail", "X3 mid out tail")
    with pytest.raises(measure.MeasureError, match="x3.*maps to no schematic"):
        margin.map_devices("amp", text, SCHEMATIC)


def test_schematic_device_missing_from_netlist_fails():
    text = EXTRACTED.replace("X7 out mid vss vss", "X7 vss vss vss vss")
    with pytest.raises(measure.MeasureError, match="no netlist device for xn2"):
        margin.map_devices("amp", text, SCHEMATIC)


def test_unknown_transistor_model_fails():
    text = EXTRACTED.replace("X4 out bias vdd vdd sky130_fd_pr__pfet_01v8 ",
                             "X4 out bias vdd vdd sky130_fd_pr__pfet_01v8_hvt ")
    with pytest.raises(measure.MeasureError, match="pfet_01v8_hvt"):
        amp_devices(text)


# ----------------------------------------------------------------------
# margin arithmetic
# ----------------------------------------------------------------------
@pytest.mark.parametrize("vds, vdsat, expected", [
    (0.25, 0.10, 150.0),            # nfet
    (-0.25, 0.10, 150.0),           # nfet, drain and source swapped
    (0.181061, 0.232035, -50.974),  # pfet as ngspice reads it, in triode
    (-0.187212, 0.233767, -46.555), # pfet, drain and source swapped
    (-0.40, -0.15, 250.0),          # pfet with both negative
])
def test_margin_known_answer(vds, vdsat, expected):
    assert margin.margin_mv(vds, vdsat) == pytest.approx(expected, abs=1e-9)


# ----------------------------------------------------------------------
# values and worst picking
# ----------------------------------------------------------------------
def amp_groups():
    devices = amp_devices()
    values, points = margin.read_values(CASES / "margin_values.txt", devices)
    margin.check_points(points)
    return {group.name: group for group in margin.group_margins(devices, values)}


def test_worst_finger_in_both_orders():
    groups = amp_groups()
    pair = groups["xn1"]
    assert pair.fingers == 2
    assert pair.worst[-40].finger == "xdut.xamp.x3"
    assert pair.worst[-40].margin == pytest.approx(150.0)
    assert pair.worst[85].finger == "xdut.xamp.x0"
    assert pair.worst[85].margin == pytest.approx(120.0)
    assert pair.current[-40] == pytest.approx(20e-6)
    tail = groups["xt1/xt2"]
    assert tail.fingers == 3
    assert tail.worst[85].finger == "xdut.xamp.x5"
    assert tail.worst[85].margin == pytest.approx(80.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_gm_margin_picks_smallest_in_both_orders(reverse):
    groups = list(amp_groups().values())
    if reverse:
        groups.reverse()
    (group, temp, reading), idle = margin.gm_margin(groups, gm_cells=("amp",))
    assert (group.name, temp) == ("xp1", -40)
    assert reading.margin == pytest.approx(-50.0)
    assert reading.vds == pytest.approx(0.18)
    assert [(other.name, point) for other, point, _ in idle] == [("xn2", 85)]


def test_gm_margin_without_gm_cells_fails():
    with pytest.raises(measure.MeasureError):
        margin.gm_margin(list(amp_groups().values()), gm_cells=("ddccta",))


def test_table_lists_every_device(tmp_path):
    margin.write_table(tmp_path / "margin.txt", list(amp_groups().values()))
    rows = [line.split() for line in (tmp_path / "margin.txt").read_text().splitlines()[3:]]
    assert sorted(row[2] for row in rows) == ["xn1", "xn2", "xp1", "xp2", "xt1/xt2"]
    assert [row[2] for row in rows[:2]] == ["xn2", "xp1"]
    assert rows[1][4] == "-50.0" and rows[1][8] == "50.0"
    assert rows[0][11] == "0.020"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        margin.read_values(tmp_path / "margin_values.txt", amp_devices())


@pytest.mark.parametrize("old, new, message", [
    ("mos 85 xdut.xamp.x4 4.0E-01", "mos 85 xdut.xamp.x4 4.0E-0x", "not a number"),
    ("mos 85 xdut.xamp.x4 4.0E-01", "mos 85 xdut.xamp.x4 nan", "not finite"),
    ("mos 85 xdut.xamp.x4 4.0E-01 1.5E-01", "mos 85 xdut.xamp.x4 1.5E-01", "reads 2 of 3"),
    ("mos 85 xdut.xamp.x4", "mos 85 xdut.xamp.x44", "x4 reads no value at 85"),
    ("op 85 85 1.62 7.0e-04\n", "", "no operating point at 85"),
    ("op 85 85", "op 85 85 volts", "unreadable line"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    text = (CASES / "margin_values.txt").read_text()
    assert old in text
    (tmp_path / "margin_values.txt").write_text(text.replace(old, new, 1))
    with pytest.raises(measure.MeasureError, match=message):
        margin.read_values(tmp_path / "margin_values.txt", amp_devices())


@pytest.mark.parametrize("point, message", [
    ((-40.0, 1.62, 5e-4), "ran at -40 C"),
    ((85.0, 1.8, 7e-4), "ran at 1.8 V"),
    ((85.0, 1.62, 2e-6), "bias is off"),
])
def test_bad_operating_point_fails(point, message):
    points = {-40: (-40.0, 1.62, 5e-4), 85: point}
    with pytest.raises(measure.MeasureError, match=message):
        margin.check_points(points)


def test_bench_without_environment_exits_nonzero():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "margin.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
