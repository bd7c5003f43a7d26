#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
PLATFORM = "sky130hd"
NICKNAME = "gaincal"
THREADS = 2

# slow is ss, 1.60 V, 100 C and fast is ff, 1.95 V, -40 C, the library's customary ends
LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIBRARY / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIBRARY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# parasitics are the flow's own OpenRCX extraction of the routed design (its final report's 6_final.spef)
TIMING = """\
read_liberty {library}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "figure setup [worst_slack -max]"
puts "figure hold [worst_slack -min]"

set cells 0
foreach inst [[ord::get_db_block] getInsts] {{
  if {{[[$inst getMaster] getType] ni {{CORE_SPACER CORE_WELLTAP}}}} {{ incr cells }}
}}
puts "figure cells $cells"
exit
"""


class FlowError(RuntimeError):
    pass


def folders(work):
    return {name: work / name / PLATFORM / NICKNAME / "base" for name in ("logs", "objects", "reports", "results")}


def run_flow(work):
    for folder in folders(work).values():
        shutil.rmtree(folder, ignore_errors=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    log = work / "flow.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"the flow failed ({done.returncode}), see {log}:\n" + "\n".join(tail))


def route_violations(reports, logs):
    report = reports / "5_route_drc.rpt"
    log = logs / "5_2_route.log"
    for path in (report, log):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    # the report lists every violation left after the last iteration, and the log's last count must agree
    listed = len(re.findall(r"^\s*violation type:", report.read_text(errors="replace"), re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"no violation count in {log}")
    if int(counts[-1]) != listed:
        raise FlowError(f"{report} lists {listed} violations but {log} ends with {counts[-1]}")
    return listed


def figures(text, source):
    found = {}
    for name, value in re.findall(r"^figure (\w+) (\S+)$", text, re.MULTILINE):
        if name in found:
            raise FlowError(f"{name} printed twice in {source}")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"{name} = {value} in {source} is not a number") from None
    for name in ("setup", "hold", "cells"):
        if name not in found:
            raise FlowError(f"no {name} figure in {source}")
        # an unconstrained design reports a slack near 1e30
        if not math.isfinite(found[name]) or abs(found[name]) > 1e6:
            raise FlowError(f"{name} = {found[name]} in {source} is not a slack")
    return found


def time_corner(work, results, corner):
    library = CORNERS[corner]
    for path in (library, results / "6_final.odb", results / "6_final.spef", SDC):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    script = work / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(library=library, results=results, sdc=SDC))
    log = work / f"timing_{corner}.log"
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                          capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} failed ({done.returncode}), see {log}")
    return figures(done.stdout, log)


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    places = folders(work)

    run_flow(work)
    violations = route_violations(places["reports"], places["logs"])
    timing = {corner: time_corner(work, places["results"], corner) for corner in CORNERS}

    print(f"route_violations = {violations}")
    for corner, found in timing.items():
        print(f"slack_{corner}_ns = {min(found['setup'], found['hold']):.4f}")
    print(f"note: {int(timing['slow']['cells'])} standard cells in the final design, besides fill and tap cells")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
