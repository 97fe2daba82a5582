"""Place and route the sinc3 decimator with the stock flow, then time it at the slow and fast corners."""

import math
import os
import re
import shutil
import subprocess
import sys
import time

# the flow comes last in the sign-off's queue, where most cores stand idle
THREADS = 4
PLATFORM = "ihp-sg13g2"
DESIGN = "sinc3"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

TIMING_TCL = """\
read_liberty $::env(DECIM_LIBERTY)
read_db $::env(DECIM_ODB)
read_spef $::env(DECIM_SPEF)

set ::clock_tree_built 1
source $::env(DECIM_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "figure setup [worst_slack -max]"
puts "figure hold [worst_slack -min]"

# signal nets with two or more pins and no wire
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}

# The tree's dummy loads have no net on their outputs, so nothing is extracted there: only
# other unannotated drivers count.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if {![regexp {Found (\d+) partially unannotated drivers} $annotation -> unannotated]} {
  error "no parasitic annotation report"
}
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)/([^/\s]+)$} $line -> instance pin]} continue
  set inst [$block findInst $instance]
  if {$inst ne "NULL" && [[$inst findITerm $pin] getNet] eq "NULL"} continue
  incr unannotated
}
puts "figure unannotated $unannotated"

set cells 0
set area 0.0
set units [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts "figure unrouted $unrouted"
puts "figure cells $cells"
puts "figure area $area"
"""


class FlowError(RuntimeError):
    pass


def flow_home():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    return os.environ["FLOW_HOME"]


def need(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    return path


def run_flow(root, work, log):
    command = [
        "make", "-f", os.path.join(flow_home(), "Makefile"),
        f"DESIGN_CONFIG={os.path.join(root, 'flow', 'config.mk')}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
    ]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, TMPDIR="/tmp"))
    if result.returncode != 0:
        raise FlowError(f"the flow failed (exit {result.returncode}), see {log}")


def time_corner(root, work, results, corner):
    script = os.path.join(work, "timing.tcl")
    with open(script, "w") as handle:
        handle.write(TIMING_TCL)
    liberty = os.path.join(flow_home(), "platforms", PLATFORM, "lib", LIBERTY[corner])
    env = dict(os.environ,
               DECIM_LIBERTY=need(liberty),
               DECIM_ODB=need(os.path.join(results, "6_final.odb")),
               DECIM_SPEF=need(os.path.join(results, "6_final.spef")),
               DECIM_SDC=need(os.path.join(root, "flow", "constraint.sdc")))
    log = os.path.join(work, f"timing_{corner}.log")
    result = subprocess.run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", script],
                            cwd=work, env=env, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^\[ERROR", output, re.M):
        raise FlowError(f"timing at the {corner} corner failed, see {log}")

    figures = dict(re.findall(r"^figure (\w+) (\S+)$", result.stdout, re.M))
    for name in ("setup", "hold", "unrouted", "unannotated", "cells", "area"):
        if name not in figures:
            raise FlowError(f"{log}: no {name} figure")
    if int(figures["unannotated"]):
        raise FlowError(f"{log}: {figures['unannotated']} drivers without extracted parasitics")
    for name in ("setup", "hold"):
        value = float(figures[name])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{log}: no constrained {name} path ({figures[name]})")
    return figures


def route_violations(reports, logs):
    drc = need(os.path.join(reports, "5_route_drc.rpt"))
    with open(drc) as handle:
        text = handle.read()
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and not count:
        raise FlowError(f"{drc}: no violation entries in a report that is not empty")

    # the last antenna check in the route log is the one that wrote drt_antennas.log
    need(os.path.join(reports, "drt_antennas.log"))
    route_log = need(os.path.join(logs, "5_2_route.log"))
    with open(route_log) as handle:
        antennas = re.findall(r"ANT-0002\] Found (\d+) net violations", handle.read())
    if not antennas:
        raise FlowError(f"{route_log}: no antenna check")
    return count + int(antennas[-1])


def run(root, folder):
    work = os.path.join(os.path.abspath(folder), "orfs")
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    start = time.monotonic()
    run_flow(root, work, os.path.join(work, "flow.log"))

    tail = os.path.join(PLATFORM, DESIGN, "base")
    results = os.path.join(work, "results", tail)
    figures = {corner: time_corner(root, work, results, corner) for corner in LIBERTY}
    violations = route_violations(os.path.join(work, "reports", tail), os.path.join(work, "logs", tail))
    violations += max(int(corner["unrouted"]) for corner in figures.values())
    runtime = time.monotonic() - start

    with open(os.path.join(work, "summary.txt"), "w") as handle:
        for corner, values in figures.items():
            handle.write(f"{corner}: setup {float(values['setup']):.3f} ns, hold {float(values['hold']):.3f} ns\n")
        handle.write(f"cells {figures['slow']['cells']}, cell area {float(figures['slow']['area']):.0f} um2\n")
        handle.write(f"run time {runtime:.0f} s\n")

    setup = min(float(values["setup"]) for values in figures.values())
    hold = min(float(values["hold"]) for values in figures.values())
    return setup, hold, violations


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("decim_flow: set SIGNOFF_DIR or name a work folder", file=sys.stderr)
        return 2
    try:
        setup, hold, violations = run(root, folder)
    except (KeyError, OSError, ValueError, FlowError) as error:
        print(f"decim_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
