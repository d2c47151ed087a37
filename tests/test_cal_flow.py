import json

import pytest

from benches import cal_flow
from benches.cal_flow import FlowError

PATH = """Startpoint: state[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: code[3]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
            7.509   data required time
           -9.149   data arrival time
-----------------------------------------------------------
           {slack}   slack ({verdict})

"""


def report(tmp_path, text):
    path = tmp_path / "setup_violations_cold.rpt"
    path.write_text(text)
    return path


def test_violated_paths_are_counted(tmp_path):
    text = PATH.format(slack="-1.640", verdict="VIOLATED") + PATH.format(slack="-0.013", verdict="VIOLATED")
    assert cal_flow.setup_violations(report(tmp_path, text)) == 2


def test_a_path_at_zero_slack_is_no_violation(tmp_path):
    text = PATH.format(slack="0.000", verdict="MET") + PATH.format(slack="-0.200", verdict="VIOLATED")
    assert cal_flow.setup_violations(report(tmp_path, text)) == 1


def test_an_empty_report_has_no_violation(tmp_path):
    assert cal_flow.setup_violations(report(tmp_path, "No paths found.\n")) == 0


@pytest.mark.parametrize("text", ["", "Startpoint: state[1]\nError: timer stopped\n", "slack -1.6\n"])
def test_a_garbled_report_fails(tmp_path, text):
    with pytest.raises(FlowError):
        cal_flow.setup_violations(report(tmp_path, text))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        cal_flow.setup_violations(tmp_path / "absent.rpt")


def sdc(tmp_path, *lines):
    path = tmp_path / "sta_slow.sdc"
    path.write_text("\n".join(["create_clock -name clk -period 6.5 [get_ports {clk}]", *lines]) + "\n")
    return path


def test_derate_of_the_flow_constraints(tmp_path):
    path = sdc(tmp_path, "set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
    assert cal_flow.derate(path) == 5.0


@pytest.mark.parametrize("early, late", [("0.9700", "1.0500"), ("0.9500", "1.0300")])
def test_derate_is_the_smaller_side_in_either_order(tmp_path, early, late):
    path = sdc(tmp_path, f"set_timing_derate -early {early}", f"set_timing_derate -late {late}")
    assert cal_flow.derate(path) == 3.0


def test_derate_on_cell_delays_alone_leaves_nets_underated(tmp_path):
    path = sdc(tmp_path, "set_timing_derate -early -cell_delay 0.9500", "set_timing_derate -late -cell_delay 1.0500")
    assert cal_flow.derate(path) == 0.0


def test_derate_the_wrong_way_round_is_negative(tmp_path):
    path = sdc(tmp_path, "set_timing_derate -early 1.0500", "set_timing_derate -late 0.9500")
    assert cal_flow.derate(path) == -5.0


def test_a_missing_constraint_file_fails(tmp_path):
    with pytest.raises(OSError):
        cal_flow.derate(tmp_path / "absent.sdc")


def test_route_violations_from_the_metrics(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert cal_flow.route_violations(tmp_path) == 3


@pytest.mark.parametrize("text", ["{}", "{\"detailedroute__route__drc_errors\": \"many\"}", "not json"])
def test_unreadable_route_metrics_fail(tmp_path, text):
    (tmp_path / "5_2_route.json").write_text(text)
    with pytest.raises(FlowError):
        cal_flow.route_violations(tmp_path)
