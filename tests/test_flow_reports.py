# ------------------------------------------------------------------------------
# test_flow_reports.py  parsers for the place-and-route flow's reports
# ------------------------------------------------------------------------------
import pytest

from masbpres import flow_reports
from masbpres.flow_reports import FlowReportError

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

DRC_REPORT = """\
violation type: Short
\tsrcs: net:_0412_ net:_0977_
\tbbox = (101.2800, 40.1100) - (101.4800, 40.3100) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_1203_ net:fir.acc_i[3]
\tbbox = (12.0000, 8.4000) - (12.2100, 8.6000) on Layer Metal3
violation type: Short
\tsrcs: net:_0412_ net:VSS
\tbbox = (101.2800, 44.0000) - (101.4800, 44.2000) on Layer Metal2
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 2464.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 5 pin violations.
[WARNING ODB-0232] Net _0412_ is not routed.
[WARNING ODB-0232] Net fir.busy is not routed.
Unrouted check: nets left unrouted
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
Design area 118852 um^2 50% utilization.
"""


def test_drc_markers_counted_by_type():
    assert flow_reports.drc_violations(DRC_REPORT) == {"Short": 2, "Metal Spacing": 1}


def test_empty_drc_report_is_clean():
    assert flow_reports.drc_violations("") == {}


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: net:a net:b\n",
    "Short at 101.28 40.11\n",
    "violation type: Short\n\tsrcs: net:a\n\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer M2\n"
    "\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer M2\n",
    "violation type: Short\n\tsrcs: net:a\n\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer M2\n"
    "\tarea: 0.04\n",
])
def test_garbled_drc_report_raises(text):
    with pytest.raises(FlowReportError):
        flow_reports.drc_violations(text)


def test_route_log_gives_the_last_iteration():
    assert flow_reports.route_log_violations(ROUTE_LOG) == 3


def test_unfinished_route_raises():
    with pytest.raises(FlowReportError):
        flow_reports.route_log_violations(ROUTE_LOG.replace("Complete detail routing", "Abort"))


def test_antenna_check_gives_the_last_one():
    assert flow_reports.antenna_violations(ROUTE_LOG) == (2, 3)


def test_antenna_count_with_net_total():
    log = "[INFO ANT-0001] Found 1 pin violations.\n[INFO ANT-0002] Found 1 net violations in 2 nets.\n"
    assert flow_reports.antenna_violations(log) == (1, 1)


def test_missing_antenna_check_raises():
    with pytest.raises(FlowReportError):
        flow_reports.antenna_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_unrouted_nets_named():
    assert flow_reports.unrouted_nets(ROUTE_LOG) == 2


def test_all_routed():
    assert flow_reports.unrouted_nets("Unrouted check: all nets routed\n") == 0


@pytest.mark.parametrize("text", [
    "[INFO DRT-0198] Complete detail routing.\n",
    "Unrouted check: nets left unrouted\n",
    "[WARNING ODB-0232] Net a is not routed.\nUnrouted check: all nets routed\n",
    "Unrouted check: all nets routed\nUnrouted check: all nets routed\n",
])
def test_unrouted_verdict_missing_or_contradicted_raises(text):
    with pytest.raises(FlowReportError):
        flow_reports.unrouted_nets(text)


# ------------------------------------------------------------------------------
# Final report
# ------------------------------------------------------------------------------

CELL_USAGE = """\
Cell type report:                       Count       Area
  Fill cell                               120    1000.00
  Buffer                                   10     100.50
  Sequential cell                          20     980.00
  Multi-Input combinational cell           30     300.25
  Total                                   180    2380.75
Report metrics stage 6, finish...
"""

POWER_REPORT = """\
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             6.85e-05   2.57e-06   1.61e-06   7.27e-05  17.9%
----------------------------------------------------------------
Total                  2.19e-04   1.81e-04   7.42e-06   4.07e-04 100.0%
                          53.8%      44.4%       1.8%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  3.41e-04   2.71e-04   4.40e-06   6.16e-04 100.0%
                          55.3%      44.0%       0.7%
"""


def test_cell_usage_leaves_out_fill():
    cells, area = flow_reports.cell_usage(CELL_USAGE)
    assert cells == 60
    assert area == pytest.approx(1380.75)


@pytest.mark.parametrize("text", [
    "Design area 2 um^2 1% utilization.\n",
    CELL_USAGE.replace("  Total                                   180",
                       "  Total                                   181"),
    CELL_USAGE.replace("  Buffer                                   10     100.50",
                       "  Buffer                                   ten    100.50"),
    CELL_USAGE.replace("  Total                                   180    2380.75\n", ""),
])
def test_garbled_cell_usage_raises(text):
    with pytest.raises(FlowReportError):
        flow_reports.cell_usage(text)


def test_design_area():
    assert flow_reports.design_area(ROUTE_LOG) == 118852.0


def test_missing_design_area_raises():
    with pytest.raises(FlowReportError):
        flow_reports.design_area(CELL_USAGE)


def test_power_of_each_corner():
    power = flow_reports.corner_power(POWER_REPORT)
    assert power == {"slow": pytest.approx(407e-6), "fast": pytest.approx(616e-6)}


@pytest.mark.parametrize("text", [
    "finish report_power\n",
    POWER_REPORT.replace("Total                  3.41e-04   2.71e-04   4.40e-06   6.16e-04 100.0%\n",
                         ""),
    POWER_REPORT.replace("6.16e-04", "n/a"),
    POWER_REPORT.replace("Power (Watts)", "Power (mW)"),
])
def test_garbled_power_report_raises(text):
    with pytest.raises(FlowReportError):
        flow_reports.corner_power(text)


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

SETUP_SECTION = """\
Group                                    Slack
----------------------------------------------
asynchronous                          273.4710
CLK                                   215.5533

worst slack max 215.5533
"""

HOLD_SECTION = """\
Group                                    Slack
----------------------------------------------
CLK                                     0.2857
asynchronous                           -0.0412

worst slack min -0.0412
"""

STA_LOG = """\
OpenSTA 3.1.0
== annotation
Found 2 unannotated drivers.
 clkload0/Y
 clkload1/X
Found 0 partially unannotated drivers.
== check_setup
== setup
{setup}== hold
{hold}== paths
Startpoint: RST_N (input port clocked by CLK)
== end
""".format(setup=SETUP_SECTION, hold=HOLD_SECTION)


def test_setup_slack_is_the_worst_group_in_either_order():
    assert flow_reports.worst_slack(SETUP_SECTION, "max") == pytest.approx(215.5533)


def test_negative_removal_slack_is_the_worst():
    assert flow_reports.worst_slack(HOLD_SECTION, "min") == pytest.approx(-0.0412)


@pytest.mark.parametrize("text, kind", [
    (SETUP_SECTION, "min"),
    (SETUP_SECTION.replace("worst slack max 215.5533", "worst slack max 273.4710"), "max"),
    (SETUP_SECTION.replace("215.5533", "INF"), "max"),
    ("No paths found.\nworst slack max 1.0\n", "max"),
    (HOLD_SECTION.replace("CLK                                     0.2857",
                          "CLK          0.2857   met"), "min"),
])
def test_garbled_or_inconsistent_slack_raises(text, kind):
    with pytest.raises(FlowReportError):
        flow_reports.worst_slack(text, kind)


def test_sta_sections_and_annotation():
    sections = flow_reports.sta_sections(STA_LOG)
    assert not sections["check_setup"].strip()
    assert flow_reports.unannotated_drivers(sections["annotation"]) == ["clkload0/Y", "clkload1/X"]
    assert flow_reports.worst_slack(sections["hold"], "min") == pytest.approx(-0.0412)


def test_missing_sta_section_raises():
    with pytest.raises(FlowReportError):
        flow_reports.sta_sections(STA_LOG.replace("== end\n", ""))


@pytest.mark.parametrize("text", [
    "Found 3 unannotated drivers.\n clkload0/Y\nFound 0 partially unannotated drivers.\n",
    "Found 0 unannotated drivers.\nFound 4 partially unannotated drivers.\n",
    "Found 0 unannotated drivers.\n",
])
def test_bad_annotation_raises(text):
    with pytest.raises(FlowReportError):
        flow_reports.unannotated_drivers(text)


def test_log_problems_found():
    log = "read_sdc\nWarning: constraint.sdc line 9, port 'DIN_X' not found.\nError: link failed\n"
    assert len(flow_reports.log_problems(log)) == 2
    assert flow_reports.log_problems(STA_LOG) == []
