# Stock flow run of wattle_seq

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from flow import report

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "wattle_seq"
CORES = 2
FLOW_SECONDS = 3600


def say(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def fail(message):
    say(f"failed, {message}")
    return 1


def main():
    # Check the flow and its tools
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = Path(flow_home, "Makefile")
    if not flow_home or not makefile.is_file():
        return fail("FLOW_HOME does not hold the stock flow's Makefile")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            return fail(f"{tool} is not on the PATH")

    # Start from an empty work area, so that make reuses nothing
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Keep TMPDIR short, because yosys-abc can hang under a long one
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES), WORK_HOME=str(work))
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}"]

    # Run the flow to the final report
    say(f"{DESIGN} on {PLATFORM} in {work}")
    started = time.monotonic()
    with open(work / "flow.log", "w") as log:
        try:
            done = subprocess.run(command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=FLOW_SECONDS)
        except subprocess.TimeoutExpired:
            return fail(f"the flow ran past {FLOW_SECONDS} s, see {work / 'flow.log'}")
    say(f"make finished in {time.monotonic() - started:.0f} s")
    if done.returncode != 0:
        return fail(f"make exited with {done.returncode}, see {work / 'flow.log'}")

    # Read the figures that the final report hook wrote
    figures_path = work / "reports" / PLATFORM / DESIGN / "base" / "6_wattle_figures.rpt"
    if not figures_path.is_file():
        return fail(f"the flow wrote no {figures_path}")
    try:
        figures = report.read(figures_path.read_text(errors="replace"))
    except report.ReportError as error:
        return fail(f"{figures_path.name}: {error}")

    # Print the worst figures over both corners
    for corner in report.CORNERS:
        say(f"{corner} corner, setup slack {figures[('setup_slack_ns', corner)]:.4f} ns, "
            f"hold slack {figures[('hold_slack_ns', corner)]:.4f} ns, EN, RST_N or AWAKE to READY "
            f"{figures[('ready_delay_ns', corner)]:.4f} ns with {figures[('ready_slack_ns', corner)]:.4f} ns to spare")
    say(f"{figures[('routing_drc', None)]} routing DRC markers, {figures[('antenna_nets', None)]} antenna nets, "
        f"{figures[('sync_cells', None)]} cells inside the synchroniser")
    say(f"die {figures[('die_width_um', None)]:.2f} x {figures[('die_height_um', None)]:.2f} um, core "
        f"{figures[('core_width_um', None)]:.2f} x {figures[('core_height_um', None)]:.2f} um, "
        f"{figures[('cell_area_um2', None)]:.1f} um2 of cells")
    for name, value in report.summary(figures).items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


sys.exit(main())
