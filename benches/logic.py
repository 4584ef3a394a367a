"""Trim decoder testbench in Icarus"""

import os
import subprocess
import sys
from pathlib import Path

from measure.logic import LogicError, combine_summaries, read_summary

BENCH = Path("benches/trim_decoder_tb.sv")
RTL = Path("rtl/trim_decoder.sv")
NETLIST = Path("build/rtl/trim_decoder_syn.v")
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
VIEWS = {
    "rtl": [RTL],
    "netlist": [NETLIST, CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"],
}
# Icarus parses the kit's specify blocks and prints this for each conditional edge path. Specify
# delays are off here, so the line is dropped from the log, and anything else on stderr is shown.
SPECIFY_NOTE = "sorry: ifnone with an edge-sensitive path is not supported."


class BenchError(RuntimeError):
    """A testbench that could not be compiled or run."""


def run(command, log):
    print("  " + " ".join(str(part) for part in command), flush=True)
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def simulate(view, sources, folder):
    """Compile the testbench with one view of the decoder, run it, and read its summary."""
    for source in [BENCH, *sources]:
        if not source.is_file():
            raise BenchError(f"{view}: {source} not found")

    # Compile
    image = folder / f"{view}.vvp"
    result = run(["iverilog", "-g2012", "-s", "trim_decoder_tb", "-o", image, BENCH, *sources],
                 folder / f"{view}_compile.log")
    notes = [line for line in result.stderr.splitlines() if line.strip() and SPECIFY_NOTE not in line]
    for line in notes:
        print(f"  {line}")
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"{view}: iverilog exit {result.returncode}")

    # Run
    result = run(["vvp", "-n", image, f"+view={view}"], folder / f"{view}.log")
    for line in result.stdout.splitlines():
        if line.startswith(f"{view}:"):
            print(f"  {line}")
    if result.returncode != 0:
        raise BenchError(f"{view}: vvp exit {result.returncode}")
    if result.stderr.strip():
        raise BenchError(f"{view}: vvp wrote to stderr: {result.stderr.strip().splitlines()[0]}")
    return read_summary(result.stdout, view)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    summaries = []
    for view, sources in VIEWS.items():
        print(f"logic: {view} of trim_decoder", flush=True)
        summaries.append(simulate(view, sources, folder))
    failures, vectors = combine_summaries(summaries)

    print(f"failures = {failures}")
    print(f"vectors = {vectors}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, LogicError, OSError) as error:
        sys.exit(f"logic: {error}")
