# ----------------------------------------------------------------------
# test_offset_shares.py -- probes, sigmas and shares of the offset bench
# ----------------------------------------------------------------------
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "blocks" / "offset_shares.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("offset_shares", SCRIPT)
offset_shares = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_shares)

CELLS = (CASES / "offset_shares_cells.sp").read_text()
LOG = (CASES / "offset_shares.log").read_text()
KIT = {
    "sw_mm_vth0_sky130_fd_pr__nfet_01v8": 3.356e-03,
    "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt": 5.456e-03,
    "sw_mm_vth0_sky130_fd_pr__pfet_01v8": 5.856e-03,
    "sw_mm_sky130_fd_pr__res_high_po": 2.060e-02,
    "sw_mm_sky130_fd_pr__res_generic_po_head": 6.300e-02,
}
GROUPS = [("amp", r"^xamp\.", "test"), ("buffers", r"^xbuf", "test"), ("load", r"^xr1$", "test")]


def words(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


@pytest.fixture
def groups(monkeypatch):
    monkeypatch.setattr(offset_shares, "GROUPS", GROUPS)


# ----------------------------------------------------------------------
# probed copy
# ----------------------------------------------------------------------
def test_gate_source_runs_from_new_gate_to_old():
    text, _ = offset_shares.probe_netlist(CELLS, "case")
    assert words(text, "xm1")[:5] == ["xm1", "out", "gate_xm1", "tail", "vss"]
    assert words(text, "vgate_xm1") == ["vgate_xm1", "gate_xm1", "in", "0"]


def test_series_source_sits_on_first_node():
    text, _ = offset_shares.probe_netlist(CELLS, "case")
    assert words(text, "xrt")[:4] == ["xrt", "series_xrt", "vss", "vss"]
    assert words(text, "vseries_xrt") == ["vseries_xrt", "tail", "series_xrt", "0"]


def test_probes_skip_capacitors_and_keep_comments():
    text, probes = offset_shares.probe_netlist(CELLS, "case")
    assert [(subckt, name, kind) for subckt, name, kind, _ in probes] == [
        ("biquad", "xr1", "resistor"), ("amp", "xm1", "mos"), ("amp", "xm2", "mos"),
        ("amp", "xrt", "resistor"), ("buffer", "xm3", "mos")]
    assert words(text, "xc1")[:3] == ["xc1", "out", "vss"]
    assert "$ input" in text


def test_paths_repeat_for_each_placement():
    _, probes = offset_shares.probe_netlist(CELLS, "case")
    paths = [path for path, _, _ in offset_shares.device_paths([CELLS], probes)]
    assert sorted(paths) == ["xamp.xm1", "xamp.xm2", "xamp.xrt", "xbuf1.xm3", "xbuf2.xm3", "xr1"]


def test_spice_names():
    assert offset_shares.spice_names("xamp.xm1", "mos", "sky130_fd_pr__nfet_01v8_lvt") == (
        "v.xdut.xamp.vgate_xm1", "m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt")
    assert offset_shares.spice_names("xr1", "resistor", "sky130_fd_pr__res_high_po_0p35") == (
        "v.xdut.vseries_xr1", "r.xdut.xr1.x0")


@pytest.mark.parametrize("netlist, message", [
    (CELLS.replace(" tail vss sky130_fd_pr__nfet", " gate_xm1 vss sky130_fd_pr__nfet"),
     "node gate_xm1 is already"),
    (CELLS + "xm9 a b c sky130_fd_pr__nfet_01v8 w=1 l=1\n", "outside a subcircuit"),
    (CELLS.replace("xm2 out out vdd vdd", "xm2 out out vdd"), "xm2 has 3 nodes"),
    (CELLS.replace("xm2 out", "xm1 out"), "xm1 appears twice"),
])
def test_unfit_netlist_fails(netlist, message):
    with pytest.raises(offset_shares.ProbeError, match=message):
        offset_shares.probe_netlist(netlist, "case")


def test_unplaced_subcircuit_fails():
    _, probes = offset_shares.probe_netlist(CELLS.replace("xamp in mid", "* xamp in mid"), "case")
    with pytest.raises(offset_shares.ProbeError, match="amp is not placed"):
        offset_shares.device_paths([CELLS.replace("xamp in mid", "* xamp in mid")], probes)


# ----------------------------------------------------------------------
# kit sigmas
# ----------------------------------------------------------------------
def test_mos_sigma_known_values():
    assert offset_shares.mos_sigma(KIT, "sky130_fd_pr__pfet_01v8", 8, 1) == pytest.approx(2.0704e-3, rel=1e-4)
    assert offset_shares.mos_sigma(KIT, "sky130_fd_pr__nfet_01v8_lvt", 40, 0.5) == pytest.approx(1.2200e-3, rel=1e-4)
    # nfet_01v8 carries the kit's geometry factor, 1.098 at 4 x 1
    assert offset_shares.mos_sigma(KIT, "sky130_fd_pr__nfet_01v8", 4, 1) == pytest.approx(1.8421e-3, rel=1e-4)


def test_resistor_sigma_adds_body_and_head():
    sigma = offset_shares.resistor_sigma(KIT, (0.326152, 4.307, 4291.79), (0.481952, 717.564))
    assert sigma == pytest.approx(math.hypot(74.61, 65.11), rel=1e-3)


def test_kit_constants_read_and_missing():
    text = "".join(f"+ {name} = {value:e} ;  note\n" for name, value in KIT.items())
    assert offset_shares.kit_constants(text) == pytest.approx(KIT)
    with pytest.raises(offset_shares.ProbeError, match="res_high_po"):
        offset_shares.kit_constants(text.replace("res_high_po", "res_xhigh_po"))


# ----------------------------------------------------------------------
# log and shares
# ----------------------------------------------------------------------
def table():
    _, probes = offset_shares.probe_netlist(CELLS, "case")
    paths = [entry for entry in offset_shares.device_paths([CELLS], probes) if entry[0].startswith("xamp")]
    log = offset_shares.parse_log(LOG)
    return paths, log, offset_shares.device_table(paths, log, KIT)


def test_log_reads_offsets_and_devices():
    log = offset_shares.parse_log(LOG)
    assert log["mc"] == 0
    assert log["offset"]["lp"] == pytest.approx(-3.96588e-5)
    assert log["sens"]["v.xdut.xamp.vgate_xm1"] == [-1.0, 0.5, 0.0]
    assert log["current"]["v.xdut.xamp.vseries_xrt"] == 2e-5


@pytest.mark.parametrize("text, message", [
    (LOG.replace("sens v.xdut.xamp.vgate_xm2 0.25 0 0", "sens v.xdut.xamp.vgate_xm2 0.25 0"), "expected 3"),
    (LOG.replace("-1.0 0.5 0", "-1.0 nan? 0"), "unreadable"),
    (LOG.replace("offset hp -0.000111335\n", ""), "no offsets"),
    (LOG.replace("mc 0\n", ""), "no offsets"),
    ("", "no offsets"),
])
def test_garbled_log_fails(text, message):
    with pytest.raises(offset_shares.ProbeError, match=message):
        offset_shares.parse_log(text)


def test_shares_known_sum(groups):
    _, _, rows = table()
    sigma = offset_shares.predicted_sigma(rows)
    # lp: 1.22 mV from xm1, 0.25 x 2.07 mV from xm2, 2 V/V x 20 uA x 99 Ohm from xrt
    expected = math.sqrt(1.2200e-3 ** 2 + (0.25 * 2.0704e-3) ** 2 + (2.0 * 2e-5 * 99.02) ** 2)
    assert sigma[0] == pytest.approx(expected, rel=1e-3)
    assert sigma[1] == pytest.approx(0.5 * 1.2200e-3, rel=1e-3)
    assert sigma[2] == pytest.approx(0.1 * 2e-5 * 99.02, rel=1e-3)


def test_group_top_is_largest_in_either_order(groups):
    _, _, rows = table()
    for order in (rows, rows[::-1]):
        entry = offset_shares.group_table(order)["amp"]
        assert entry["count"] == 3
        assert entry["top"]["path"] == "xamp.xrt"


def test_linear_offset_signs(groups):
    paths, log, rows = table()
    nominal = offset_shares.draws_of(paths, log)
    draws = dict(nominal)
    draws["xamp.xm1"] += 1e-3
    draws["xamp.xrt"] += 10.0
    lp, bp, hp = offset_shares.predicted_offset(rows, draws, nominal)
    # a Vth rise of 1 mV acts as -1 mV at the gate, a resistor rise as I dR in series
    assert lp == pytest.approx(1e-3 + 2.0 * 2e-5 * 10.0)
    assert bp == pytest.approx(-0.5e-3)
    assert hp == pytest.approx(0.1 * 2e-5 * 10.0)


def test_missing_sensitivity_fails(groups):
    _, probes = offset_shares.probe_netlist(CELLS, "case")
    paths = offset_shares.device_paths([CELLS], probes)
    with pytest.raises(offset_shares.ProbeError, match="no sensitivity"):
        offset_shares.device_table(paths, offset_shares.parse_log(LOG), KIT)


def test_device_outside_groups_fails(groups):
    with pytest.raises(offset_shares.ProbeError, match="in no group"):
        offset_shares.group_of("xother.xm1")


def test_margin_is_smallest_in_either_order():
    paths = [("xamp.xm1", "mos", "sky130_fd_pr__nfet_01v8_lvt")]
    device = "m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt"
    cold = {"mos": {device: [0, 0, 0, 0.30, 0.10]}}
    hot = {"mos": {device: [0, 0, 0, -0.25, -0.12]}}
    for logs in ({"cold": cold, "hot": hot}, {"hot": hot, "cold": cold}):
        value, corner = offset_shares.margins(paths, logs)["xamp.xm1"]
        assert value == pytest.approx(0.13)
        assert corner == "hot"
    with pytest.raises(offset_shares.ProbeError, match="no operating point"):
        offset_shares.margins(paths, {"cold": cold, "hot": {"mos": {}}})


# ----------------------------------------------------------------------
# nodesets
# ----------------------------------------------------------------------
def test_nodesets_take_node_voltages_only():
    text = offset_shares.nodesets((CASES / "offset_nodes.txt").read_text())
    assert text.split() == [".nodeset", "v(lp)=0.8999603", "v(xdut.xcore.fn)=1.234567", "v(vdd)=1.8"]


@pytest.mark.parametrize("text, message", [
    ("lp = 0.9\nvdd = fast\n", "unreadable"),
    ("v.x#branch = 0\n", "no node voltages"),
])
def test_bad_nodes_fail(text, message):
    with pytest.raises(offset_shares.ProbeError, match=message):
        offset_shares.nodesets(text)


def test_missing_cells_exit_nonzero(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--cells", str(tmp_path)],
                            capture_output=True, text=True, env={"PDK_ROOT": "/nonexistent", "PATH": ""})
    assert result.returncode != 0
    assert "offset_shares:" in result.stderr


@pytest.mark.parametrize("value", [0.025, -0.025])
def test_lost_operating_point_fails(value):
    offset_shares.check_nominal({"lp": 0.001, "bp": -0.019, "hp": 0.0})
    with pytest.raises(offset_shares.ProbeError, match="operating point is lost"):
        offset_shares.check_nominal({"lp": 0.001, "bp": value, "hp": 0.0})
