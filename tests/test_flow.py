import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

SLACKS = """setup_slack_slow_ns = 47.3819
hold_slack_slow_ns = 0.7755
setup_slack_fast_ns = 48.9999
hold_slack_fast_ns = -0.0125
Startpoint: rst_n (input port clocked by clk)
"""

POWER = """finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
Total                  1.44e-05   4.34e-06   1.70e-06   2.05e-05 100.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
Total                  2.09e-05   6.45e-06   2.08e-09   2.74e-05 100.0%
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_derate_from_final_sdc(tmp_path):
    write(tmp_path, "6_1_fill.sdc", "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    assert flow.derate_pct(tmp_path) == 5


@pytest.mark.parametrize("sdc", [
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -cell_delay -early 0.95\nset_timing_derate -cell_delay -late 1.05\n",
])
def test_missing_or_uneven_derate_fails(tmp_path, sdc):
    write(tmp_path, "6_1_fill.sdc", sdc)
    with pytest.raises(flow.FlowError):
        flow.derate_pct(tmp_path)


def test_slack_at_each_corner_keeps_its_sign(tmp_path):
    write(tmp_path, "6_corners.rpt", SLACKS)
    figures = flow.slacks(tmp_path)
    assert figures["setup_slack_slow_ns"] == 47.3819
    assert figures["hold_slack_fast_ns"] == -0.0125
    assert len(figures) == 4


def test_missing_slack_fails_rather_than_reading_zero(tmp_path):
    write(tmp_path, "6_corners.rpt", SLACKS.replace("hold_slack_fast_ns = -0.0125\n", ""))
    with pytest.raises(flow.FlowError, match="hold_slack_fast_ns"):
        flow.slacks(tmp_path)


def test_power_total_at_each_corner(tmp_path):
    write(tmp_path, "6_finish.rpt", "Corner: fast\nTotal 1 1 1 1\n" + POWER)
    power = flow.power_uw(tmp_path)
    assert power["slow"] == pytest.approx(20.5)
    assert power["fast"] == pytest.approx(27.4)


def test_missing_power_corner_fails(tmp_path):
    write(tmp_path, "6_finish.rpt", POWER.split("Corner: fast")[0])
    with pytest.raises(flow.FlowError, match="fast"):
        flow.power_uw(tmp_path)


def test_route_violations_need_their_metric(tmp_path):
    write(tmp_path, "5_2_route.json", json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow.route_violations(tmp_path) == 3
    write(tmp_path, "5_2_route.json", json.dumps({"detailedroute__route__wirelength": 3}))
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.slacks(tmp_path)
