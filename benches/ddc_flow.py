#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ddc_flow.py  mixer place and route, corner timing and figures
# ------------------------------------------------------------------------------
"""Run the stock flow on the mixer to the final GDS, time the routed netlist
at each corner in OpenSTA, and print the flow's figures."""

import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from masbpres import batch, flow_reports  # noqa: E402
from masbpres.flow_reports import FlowReportError  # noqa: E402

CONFIG = ROOT / "flow" / "ddc" / "config.mk"
CORNERS = ("slow", "fast")
LOG_TAIL = 30


class FlowError(RuntimeError):
    pass



def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"missing: {path}")
    return path.read_text(errors="replace")


def tail(path):
    try:
        lines = pathlib.Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return ""
    return "\n".join(lines[-LOG_TAIL:])


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def flow_environment():
    """The caller's environment for make, with a short TMPDIR.

    Yosys's abc was seen to hang under a long TMPDIR when TERM is unset.
    """
    environment = dict(os.environ)
    environment["TMPDIR"] = "/tmp"
    return environment


def make_command(flow_home, work, *targets):
    return ["make", "--no-print-directory", "-C", str(flow_home),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]


def flow_variables(flow_home, work, names):
    """Values of make variables as the flow itself sets them."""
    command = make_command(flow_home, work, *[f"print-{name}" for name in names])
    result = subprocess.run(command, capture_output=True, text=True, env=flow_environment())
    if result.returncode != 0:
        raise FlowError(f"make print failed ({result.returncode}):\n{result.stderr[-2000:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def run_flow(flow_home, work, cores):
    log = work / "make.log"
    command = make_command(flow_home, work, f"NUM_CORES={cores}", "finish")
    print(" ".join(command), file=sys.stderr)
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=flow_environment())
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}; end of {log}:\n{tail(log)}")


# ------------------------------------------------------------------------------
# Corner timing
# ------------------------------------------------------------------------------

STA_SCRIPT = """\
set sta_recovery_removal_checks_enabled 1
{reads}
read_verilog {netlist}
link_design ddc
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]

puts "== annotation"
report_parasitic_annotation -report_unannotated
puts "== check_setup"
check_setup -verbose
puts "== setup"
report_checks -path_delay max -format slack_only -digits 4
report_worst_slack -max -digits 4
puts "== hold"
report_checks -path_delay min -format slack_only -digits 4
report_worst_slack -min -digits 4
puts "== paths"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4
puts "== end"
"""


def time_corner(folder, corner, liberty, netlist, spef, sdc):
    """Setup and hold slack in ns at one corner, its Liberty alone."""
    for path in (*liberty.split(), netlist, spef, sdc):
        if not pathlib.Path(path).is_file():
            raise FlowError(f"missing: {path}")
    script = folder / f"sta_{corner}.tcl"
    log = folder / f"sta_{corner}.log"
    reads = "\n".join(f"read_liberty {path}" for path in liberty.split())
    script.write_text(STA_SCRIPT.format(reads=reads, netlist=netlist, spef=spef, sdc=sdc))
    with open(log, "w") as handle:
        result = subprocess.run(["sta", "-no_init", "-exit", str(script)], stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = read(log)
    if result.returncode != 0:
        raise FlowError(f"sta at {corner} exited with {result.returncode}; end of {log}:\n"
                        f"{tail(log)}")
    problems = flow_reports.log_problems(text)
    if problems:
        raise FlowError(f"sta at {corner} reported, in {log}:\n" + "\n".join(problems[:10]))
    sections = flow_reports.sta_sections(text)
    if sections["check_setup"].strip():
        raise FlowError(f"sta at {corner}: check_setup found\n{sections['check_setup'].strip()}")

    # Only the clock tree's dummy loads may go without parasitics: they drive nothing.
    stray = [pin for pin in flow_reports.unannotated_drivers(sections["annotation"])
             if not pin.startswith("clkload")]
    if stray:
        raise FlowError(f"sta at {corner}: SPEF leaves {len(stray)} drivers unannotated, "
                        f"such as {', '.join(stray[:5])}")
    return (flow_reports.worst_slack(sections["setup"], "max"),
            flow_reports.worst_slack(sections["hold"], "min"))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def route_figures(reports, logs):
    route_log = read(logs / "5_2_route.log")
    drc = sum(flow_reports.drc_violations(read(reports / "5_route_drc.rpt")).values())
    if drc != flow_reports.route_log_violations(route_log):
        raise FlowError("5_route_drc.rpt and the route log disagree on the violation count")
    antenna_nets, antenna_pins = flow_reports.antenna_violations(route_log)
    antenna_report = read(reports / "drt_antennas.log")
    if bool(antenna_nets) != bool(antenna_report.strip()):
        raise FlowError(f"the route log counts {antenna_nets} antenna nets, "
                        f"drt_antennas.log disagrees")
    unrouted = flow_reports.unrouted_nets(route_log)
    return {"drc_violations": drc, "antenna_violations": antenna_nets,
            "antenna_pins": antenna_pins, "unrouted_nets": unrouted}


def final_figures(reports, logs):
    final_log = read(logs / "6_report.log")
    cells, cell_area = flow_reports.cell_usage(final_log)
    area = flow_reports.design_area(final_log)
    if abs(area - cell_area) > 1.0:
        raise FlowError(f"design area {area} and the cell type report's {cell_area} disagree")
    power = flow_reports.corner_power(read(reports / "6_finish.rpt"))
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise FlowError(f"6_finish.rpt has no power at {', '.join(missing)}")
    return {"area_um2": area, "cells": cells,
            **{f"power_{corner}_uw": power[corner] * 1e6 for corner in CORNERS}}


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    if shutil.which("sta") is None:
        raise FlowError("sta is not on PATH")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ddc_flow")).resolve()
    work = folder / "orfs"
    if work.resolve().is_relative_to(pathlib.Path(flow_home).resolve()):
        raise FlowError(f"the run folder {work} lies inside FLOW_HOME")

    # a fresh run each time: make would keep stale stages of an older configuration
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    cores = len(os.sched_getaffinity(0))
    run_flow(flow_home, work, cores)

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE",
             *[f"{corner.upper()}_LIB_FILES" for corner in CORNERS]]
    variables = flow_variables(flow_home, work, names)
    results = pathlib.Path(variables["RESULTS_DIR"])
    reports = pathlib.Path(variables["REPORTS_DIR"])
    logs = pathlib.Path(variables["LOG_DIR"])
    for name in ("6_final.gds", "6_final.odb"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    figures = route_figures(reports, logs)
    figures["violations"] = (figures["drc_violations"] + figures["antenna_violations"]
                             + figures["unrouted_nets"])
    for corner in CORNERS:
        setup, hold = time_corner(folder, corner, variables[f"{corner.upper()}_LIB_FILES"],
                                  results / "6_final.v", results / "6_final.spef",
                                  variables["SDC_FILE"])
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures.update(final_figures(reports, logs))

    print("cells exclude fill cells (the kit has no tap or endcap cells); power is the flow's "
          "estimate at its default activity", file=sys.stderr)
    for name in ("violations", "drc_violations", "antenna_violations", "antenna_pins",
                 "unrouted_nets"):
        print(f"{name} = {figures[name]}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"area_um2 = {figures['area_um2']:.0f}")
    print(f"cells = {figures['cells']}")
    for corner in CORNERS:
        print(f"power_{corner}_uw = {figures[f'power_{corner}_uw']:.1f}")
    print(f"cores = {cores}")
    print(f"cpu_s = {batch.record_cpu(folder):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, FlowReportError, OSError) as error:
        sys.exit(f"ddc_flow: {error}")
