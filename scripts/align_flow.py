# Bit alignment through the stock flow
import argparse
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "bit_align", "config.mk")
CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"^slack (\w+) (setup|hold) (-?[0-9.]+(?:e-?\d+)?)$")


class FlowError(Exception):
    pass


def parse_slacks(text):
    """Worst setup and hold slack over the corners, from the timing script's lines."""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if match:
            corner, kind, value = match.groups()
            found[(corner, kind)] = float(value)
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in ("setup", "hold") if (corner, kind) not in found]
    if missing:
        raise FlowError("no slack reported for " + ", ".join(missing))
    setup = min(found[(corner, "setup")] for corner in CORNERS)
    hold = min(found[(corner, "hold")] for corner in CORNERS)
    return setup, hold


def route_violations(metrics_path):
    try:
        with open(metrics_path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {metrics_path}: {error}") from error
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{metrics_path} has no {key}")
    return int(metrics[key])


def setting(name):
    """A path that the Makefile exports, which must name an existing folder."""
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set; run through make, which sets it")
    if not os.path.isdir(value):
        raise FlowError(f"{name} names {value}, which is not a folder")
    return value


def run(command, log_path, environment=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])} failed, see {log_path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/flow")
    arguments = parser.parse_args()
    build = os.path.abspath(arguments.build)

    try:
        flow_home = setting("FLOW_HOME")
        library = os.path.join(setting("PDK_ROOT"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")

        # place and route from a clean folder
        shutil.rmtree(build, ignore_errors=True)
        os.makedirs(build)
        environment = dict(os.environ, PROJECT_ROOT=ROOT, WORK_HOME=build, TMPDIR="/tmp")
        print("align_flow: running the stock flow", flush=True)
        run(["make", "-C", build, "-f", os.path.join(flow_home, "Makefile"),
             f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={os.cpu_count()}"],
            os.path.join(build, "flow.log"), environment)

        # time the routed block at each corner
        results = os.path.join(build, "results", "sky130hd", "bit_align", "base")
        environment.update(FINAL_ODB=os.path.join(results, "6_final.odb"),
                           FINAL_SPEF=os.path.join(results, "6_final.spef"),
                           SDC=os.path.join(ROOT, "flow", "bit_align", "constraint.sdc"),
                           SLOW_LIB=os.path.join(library, "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
                           FAST_LIB=os.path.join(library, "sky130_fd_sc_hd__ff_n40C_1v95.lib"))
        timing_log = os.path.join(build, "timing.log")
        print("align_flow: timing the slow and fast corners", flush=True)
        run(["openroad", "-no_init", "-exit", os.path.join(ROOT, "flow", "bit_align", "timing.tcl")],
            timing_log, environment)
        with open(timing_log) as handle:
            setup, hold = parse_slacks(handle.read())
        violations = route_violations(os.path.join(build, "logs", "sky130hd", "bit_align", "base", "5_2_route.json"))
    except FlowError as error:
        print(f"align_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
