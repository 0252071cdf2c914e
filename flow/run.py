#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve().parent
DESIGN = "ambef_sinc3"
PLATFORM = "sky130hd"
THREADS = 2
FLOW_MINUTES = 20
TIMING_MINUTES = 5
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
SLACKS = ("setup_slack_ns", "hold_slack_ns")


class FlowError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is not set to a folder")
    return Path(value)


def run(command, log, minutes, env=None):
    try:
        with open(log, "w") as output:
            result = subprocess.run([str(part) for part in command], stdout=output,
                                    stderr=subprocess.STDOUT, env=env, timeout=60 * minutes)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{log.name}: no end within {minutes} minutes") from None
    if result.returncode != 0:
        sys.stderr.write("".join(log.read_text().splitlines(keepends=True)[-40:]))
        raise FlowError(f"{log.name}: exit status {result.returncode}")
    return log.read_text()


def existing(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def route_violations(reports, logs):
    # the detailed router's own report lists each violation; its metrics must agree
    listed = len(re.findall(r"^\s*violation type:", existing(reports / "5_route_drc.rpt").read_text(),
                            re.MULTILINE))
    try:
        metrics = json.loads(existing(logs / "5_2_route.json").read_text())
        counted = int(metrics["detailedroute__route__drc_errors"])
    except (ValueError, KeyError, TypeError):
        raise FlowError("5_2_route.json has no count of route violations") from None
    if listed != counted:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the metrics {counted}")
    return listed


def corner_slacks(folder, results, pdk, corner, library):
    env = dict(os.environ,
               LIBERTY=str(existing(pdk / LIBRARY.format(library))),
               ODB=str(existing(results / "6_final.odb")),
               SPEF=str(existing(results / "6_final.spef")),
               SDC=str(existing(HERE / f"{DESIGN}.sdc")),
               REPORT=str(folder / f"timing_{corner}.rpt"))
    output = run(["openroad", "-exit", "-no_init", "-threads", THREADS, HERE / "timing.tcl"],
                 folder / f"timing_{corner}.log", TIMING_MINUTES, env)
    return read_slacks(output, f"timing_{corner}.log")


def read_slacks(output, source):
    slacks = {}
    for name in SLACKS:
        found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
        try:
            value = float(found[0]) if len(found) == 1 else None
        except ValueError:
            value = None
        # a slack of 1e30 or more is OpenSTA's infinity, where no path was timed
        if value is None or not abs(value) < 1e29:
            raise FlowError(f"{source}: no single finite {name}")
        slacks[name] = value
    return slacks


def worst_slacks(per_corner):
    return {name: min(slacks[name] for slacks in per_corner.values()) for name in SLACKS}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve() / "orfs"
    try:
        flow_home = environment("FLOW_HOME")
        pdk = environment("PDK_ROOT")

        # a fresh run every time, so that no result of an earlier one is judged
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        start = time.monotonic()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        # the flow's make must not join the jobserver of a make that started this script (make
        # test): with its flags inherited, ORFS stopped at "No rule to make target 2_1_floorplan.sdc"
        flow_env = {key: value for key, value in os.environ.items()
                    if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={folder}",
             f"NUM_CORES={THREADS}", "finish"], folder / "flow.log", FLOW_MINUTES, flow_env)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        print(f"flow: {time.monotonic() - start:.0f} s of wall time, {cpu:.0f} s of CPU time",
              file=sys.stderr)

        variant = Path(PLATFORM) / DESIGN / "base"
        results = folder / "results" / variant
        existing(results / "6_final.gds")
        violations = route_violations(folder / "reports" / variant, folder / "logs" / variant)
        per_corner = {corner: corner_slacks(folder, results, pdk, corner, library)
                      for corner, library in CORNERS.items()}
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, slacks in per_corner.items():
        print(f"flow: {corner} corner, setup slack {slacks['setup_slack_ns']:.4f} ns, "
              f"hold slack {slacks['hold_slack_ns']:.4f} ns", file=sys.stderr)
    print(f"route_violations = {violations}")
    for name, value in worst_slacks(per_corner).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
