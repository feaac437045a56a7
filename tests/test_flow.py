import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

DRC_REPORT = """\
violation type: Short
\tsrcs: net:_1234_ net:_1235_
\tbbox = (101.2800, 44.1000) - (101.4800, 44.3000) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_77_ obstruction: 
\tcomment: parallel run
\tbbox = (12.0000, 3.7800) - (12.2000, 3.9000) on Layer Metal3
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 2619.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 40.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

CHECK_SETUP = "check_setup begin\ncheck_setup end\n"


def timing_output(setup, hold):
    return CHECK_SETUP + f"worst slack max {setup}\nworst slack min {hold}\n"


POWER_REPORT = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           9.055940e-04 3.241435e-05 5.237057e-07 9.385320e-04  37.5%
Combinational        1.036625e-04 1.308967e-04 6.573428e-07 2.352165e-04   9.4%
Clock                9.844411e-04 3.420562e-04 4.792655e-07 1.326977e-03  53.1%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.993698e-03 5.053672e-04 1.660364e-06 2.500726e-03 100.0%
                            79.7%        20.2%         0.1%
"""


# routing

def test_drc_report_counts_violations():
    assert flow.drc_violations(DRC_REPORT) == 2
    assert flow.drc_violations("") == 0


def test_drc_report_garbled():
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.drc_violations(DRC_REPORT + "Segmentation fault\n")


def test_router_log_takes_the_last_iteration():
    assert flow.router_violations(ROUTE_LOG) == 2


def test_antenna_check_takes_the_last_one():
    assert flow.antenna_violations(ROUTE_LOG) == 1
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations(ROUTE_LOG.replace("ANT-0002", "ANT-2"))


def test_router_log_without_a_count():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.router_violations(ROUTE_LOG.replace("Number of violations", "violations"))


# timing

def test_worst_slack_from_known_output():
    slacks = flow.corner_slacks(timing_output("0.4120", "-0.0250"))
    assert slacks == {"setup": pytest.approx(0.412), "hold": pytest.approx(-0.025)}


@pytest.mark.parametrize("slow, fast, expected", [
    ("-0.3000", "0.2000", -0.3),
    ("0.2000", "-0.3000", -0.3),
])
def test_worst_of_two_corners_in_both_orders(slow, fast, expected):
    setup = {"slow": flow.corner_slacks(timing_output(slow, "1.0")),
             "fast": flow.corner_slacks(timing_output(fast, "1.0"))}
    assert flow.worst(setup, "setup") == pytest.approx(expected)
    assert flow.worst(setup, "hold") == pytest.approx(1.0)
    hold = {"slow": flow.corner_slacks(timing_output("1.0", slow)),
            "fast": flow.corner_slacks(timing_output("1.0", fast))}
    assert flow.worst(hold, "hold") == pytest.approx(expected)


def test_worst_slack_missing_corner():
    with pytest.raises(flow.FlowError, match="no timing at fast"):
        flow.worst({"slow": flow.corner_slacks(timing_output("0.1", "0.1"))}, "setup")


def test_worst_slack_missing_line():
    with pytest.raises(flow.FlowError, match="no worst hold slack"):
        flow.corner_slacks(timing_output("0.1", "0.1").replace("slack min", "slack mn"))
    with pytest.raises(flow.FlowError, match="two worst setup"):
        flow.corner_slacks(timing_output("0.1", "0.1") + "worst slack max 0.3\n")


def test_worst_slack_not_a_number():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.corner_slacks(timing_output("0.1", "INF"))


def test_check_setup_problems():
    assert flow.setup_problems(CHECK_SETUP) == []
    output = "check_setup begin\nWarning: There is 1 unconstrained endpoint.\ncheck_setup end\n"
    assert len(flow.setup_problems(output)) == 1
    with pytest.raises(flow.FlowError, match="did not run"):
        flow.setup_problems("check_setup begin\n")


# power

def test_power_from_known_report():
    assert flow.total_power_mw(POWER_REPORT) == pytest.approx(2.500726)


def test_power_split_from_known_report():
    split = flow.power_split_mw(POWER_REPORT)
    assert split == {"Sequential": pytest.approx(0.938532), "Combinational": pytest.approx(0.2352165),
                     "Clock": pytest.approx(1.326977)}


def test_power_split_garbled():
    with pytest.raises(flow.FlowError, match="Clock row"):
        flow.power_split_mw(POWER_REPORT.replace("Clock   ", "Clocks  "))
    with pytest.raises(flow.FlowError, match="Sequential row"):
        flow.power_split_mw("")


def test_power_report_garbled():
    with pytest.raises(flow.FlowError, match="Total row"):
        flow.total_power_mw(POWER_REPORT.replace("2.500726e-03", "nan"))
    with pytest.raises(flow.FlowError, match="Total row"):
        flow.total_power_mw("")


NETLIST = """\
module rimtrip_logic (clk);
 sg13g2_lgcp_1 \\histogram.clock_gate  (.CLK(clknet_0_clk),
    .GATE(_0042_),
    .GCLK(\\histogram.counts_clk ));
 sg13g2_lgcp_1 \\sequencer.clock_gate  (.CLK(clknet_1_0__leaf_clk),
    .GATE(_0107_),
    .GCLK(\\sequencer.sequencer_clk ));
endmodule
"""

VCD = """\
$timescale 1ps $end
$scope module dut $end
$var wire 1 ! histogram.counts_clk $end
$var wire 1 " clk $end
$var wire 1 # \\clknet_leaf_9_histogram.counts_clk $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
0"
0#
$end
#2500
1"
#5000
0"
"""


def test_gated_clock_nets_and_their_changes():
    assert flow.gated_clock_nets(NETLIST) == {"histogram.clock_gate": "histogram.counts_clk",
                                              "sequencer.clock_gate": "sequencer.sequencer_clk"}
    name = "histogram.counts_clk"
    assert flow.vcd_changes(VCD, name) == 0
    assert flow.vcd_changes(VCD, "clk") == 2
    assert flow.vcd_changes(VCD + "#7500\n1!\n", name) == 1
    assert flow.vcd_changes(VCD + "#7500\n1#\n#10000\n0#\n", name) == 2


def test_gated_clock_missing():
    with pytest.raises(flow.FlowError, match="found none"):
        flow.gated_clock_nets(NETLIST.replace("sg13g2_lgcp_1", "sg13g2_buf_1"))
    one = NETLIST.replace("sg13g2_lgcp_1 \\sequencer", "sg13g2_buf_1 \\sequencer")
    with pytest.raises(flow.FlowError, match="found histogram.clock_gate$"):
        flow.gated_clock_nets(one)
    third = NETLIST.replace("endmodule", " sg13g2_lgcp_1 extra_gate (.CLK(clk), .GATE(x), .GCLK(y));\nendmodule")
    with pytest.raises(flow.FlowError, match="extra_gate"):
        flow.gated_clock_nets(third)
    with pytest.raises(flow.FlowError, match="GCLK pin of clock-gating cell sequencer.clock_gate"):
        flow.gated_clock_nets(NETLIST.replace(".GCLK(\\sequencer.sequencer_clk )", ".GCLK()"))
    with pytest.raises(flow.FlowError, match="not in the VCD"):
        flow.vcd_changes(VCD, "histogram.other_clk")


def test_missing_report():
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read(ROOT / "build" / "nokit" / "5_route_drc.rpt")
