# ----------------------------------------------------------------------
# test_flow.py -- figures read from the stock flow's final layout
# ----------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import flow  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def figures_log(setup, hold, drc=0, antenna=0):
    lines = [f"figure drc_markers {drc}", f"figure antenna_nets {antenna}"]
    for corner in ("slow", "fast"):
        lines.append(f"figure setup_slack {corner} {setup[corner]:.4f}")
        lines.append(f"figure hold_slack {corner} {hold[corner]:.4f}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------
def test_known_log():
    figures = flow.parse_figures((CASES / "flow_figures.log").read_text())
    assert figures["drc_markers"] == 3
    assert figures["antenna_nets"] == 2
    assert figures["setup"] == {"slow": pytest.approx(1.25, abs=1e-4), "fast": pytest.approx(3.5, abs=1e-4)}
    assert figures["hold"] == {"slow": pytest.approx(0.4, abs=1e-4), "fast": pytest.approx(-0.05, abs=1e-4)}

    result = flow.judged(figures)
    assert result["route_violations"] == 5
    assert result["setup_slack_ns"] == pytest.approx(1.25, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(-0.05, abs=1e-4)


# ----------------------------------------------------------------------
# Worst corner, either way round
# ----------------------------------------------------------------------
@pytest.mark.parametrize("worse, better", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_picked(worse, better):
    setup = {worse: 0.8, better: 2.3}
    hold = {worse: -0.12, better: 0.35}
    result = flow.judged(flow.parse_figures(figures_log(setup, hold)))
    assert result["setup_slack_ns"] == pytest.approx(0.8, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(-0.12, abs=1e-4)


# ----------------------------------------------------------------------
# Missing or garbled logs
# ----------------------------------------------------------------------
GOOD = figures_log({"slow": 5.3, "fast": 7.0}, {"slow": 0.9, "fast": 0.21})


@pytest.mark.parametrize("log", [
    "",
    GOOD.replace("figure hold_slack fast 0.2100\n", ""),
    GOOD.replace("figure drc_markers 0\n", ""),
    GOOD.replace("figure antenna_nets 0", "figure antenna_nets two"),
    GOOD.replace("figure antenna_nets 0", "figure antenna_nets -1"),
    GOOD.replace("0.2100", "INF"),
    GOOD.replace("0.2100", "nan"),
    GOOD.replace("0.2100", "1e+30"),
    GOOD.replace("5.3000", "5.3 ns"),
    GOOD + "figure setup_slack slow 4.0000\n",
    GOOD + "figure setup_slack typical 4.0000\n",
    GOOD + "figure setup_slack 4.0000\n",
    GOOD.replace(" slow ", " ss ").replace(" fast ", " ff "),
])
def test_missing_or_garbled_fails(log):
    with pytest.raises(flow.FigureError):
        flow.parse_figures(log)


def test_flow_without_figures_exits_nonzero(tmp_path):
    # a flow that builds nothing leaves no figures to read
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\t@true\nrun:\n\t@true\n")
    env = dict(os.environ, FLOW_HOME=str(home), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(BENCHES / "flow.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_failed_flow_exits_nonzero(tmp_path):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\t@false\n")
    env = dict(os.environ, FLOW_HOME=str(home), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(BENCHES / "flow.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout
