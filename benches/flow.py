"""Trim decoder through the stock OpenROAD flow"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from benches.logic import CELL_MODELS, BenchError, simulate
from measure.logic import LogicError, read_flow_report

CONFIG = Path("flow/config.mk").resolve()
REPORT_SCRIPT = Path("flow/report.tcl").resolve()
NETLIST = Path("build/rtl/trim_decoder_syn.v")
# The flow shares the machine with the ngspice benches, so it keeps to two threads
THREADS = 2


class FlowError(RuntimeError):
    """A flow run that did not finish or left no report."""


def flow_make(folder, targets, log, echo):
    """Run the stock flow's make in folder, write its output to log, and show the lines that echo picks."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the stock OpenROAD flow")
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={THREADS}", *targets]
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            if echo(line):
                print("  " + line.rstrip(), flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} exit {process.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder, emptied first (default $SIGNOFF_DIR/flow or build/flow)")
    args = parser.parse_args()
    if args.out:
        folder = Path(args.out)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"], "flow")
    else:
        folder = Path("build/flow")
    folder = folder.resolve()
    if not NETLIST.is_file():
        raise FlowError(f"{NETLIST} not found, run make rtl first")

    # Start from an empty folder, so no earlier result is read
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # Place and route
    print(f"flow: trim_decoder on ihp-sg13g2 in {folder}, {THREADS} threads", flush=True)
    start = time.time()
    flow_make(folder, ["finish"], folder / "flow.log", lambda line: line.startswith("Running "))
    print(f"flow: routed in {time.time() - start:.0f} s", flush=True)

    # Time both corners and count violations on the routed result
    report = folder / "report.log"
    flow_make(folder, ["run", f"RUN_SCRIPT={REPORT_SCRIPT}", "RUN_LOG_NAME_STEM=decoder_report"],
              report, lambda line: line.startswith(("flow ", "untimed ", "unrouted ")))
    slack, (corner, check), violations = read_flow_report(report.read_text())
    print(f"flow: worst slack is {check} at the {corner} corner")

    # The flow buffers the ports and may resize cells, so the routed netlist gets the testbench too
    routed = folder / "results/ihp-sg13g2/trim_decoder/base/6_final.v"
    print("flow: testbench on the routed netlist", flush=True)
    counts = simulate("routed", [routed, CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"],
                      folder)
    if counts["failures"]:
        raise FlowError(f"the routed netlist fails the testbench: {counts['failures']} failures "
                        f"in {counts['vectors']} vectors and {counts['reset_checks']} reset checks")

    print(f"worst_slack_ns = {slack:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, BenchError, LogicError, OSError) as error:
        sys.exit(f"flow: {error}")
