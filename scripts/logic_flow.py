#!/usr/bin/env python3

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time

DESIGN = "halim_ctrl"
PLATFORM = "ihp-sg13g2"
THREADS = 2
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300
ROUTE_METRIC = "detailedroute__route__drc_errors"
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY = {  # corner: the kit's Liberty, as the flow reads it
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# REPORT PARSING

def route_violations(metrics_text, report_text):
    """Violations left by detailed routing, from its metrics and its DRC report, which must agree."""
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise FlowError(f"route metrics are not JSON: {error}")
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics lack {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_METRIC} is not a count: {count!r}")

    listed = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        if line.startswith("violation type:"):
            listed += 1
        elif line and not line[0].isspace():
            raise FlowError(f"DRC report line {number}: cannot read {line!r}")
    if listed != count:
        raise FlowError(f"the DRC report lists {listed} violations, the metrics {count}")
    return count


def sta_figures(text, corner):
    """Worst setup and hold slack (ns) from one corner's OpenSTA log."""
    named = re.findall(r"^corner (\S+)$", text, re.MULTILINE)
    if named != [corner]:
        raise FlowError(f"the timing log names corners {named}, expected [{corner!r}]")

    for kind in ("unannotated", "partially unannotated"):
        found = re.findall(rf"^Found (\d+) {kind} drivers\.$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{corner}: no single count of {kind} drivers")
        if int(found[0]) != 0:
            raise FlowError(f"{corner}: {found[0]} {kind} drivers, the SPEF does not cover the netlist")

    slacks = {}
    for side, figure in (("max", "setup"), ("min", "hold")):
        lines = re.findall(rf"^worst slack {side}\b.*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"{corner}: {len(lines)} lines of worst {figure} slack, expected one")
        match = re.fullmatch(rf"worst slack {side} ({NUMBER})", lines[0].strip())
        if not match:
            raise FlowError(f"{corner}: cannot read {lines[0]!r}")
        value = float(match.group(1))
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{corner}: {figure} slack {value} means nothing was timed")
        slacks[figure] = value
    return slacks


def figure_lines(violations, slacks):
    lines = [f"route_violations = {violations}"]
    for corner in ("slow", "fast"):
        for figure in ("setup", "hold"):
            lines.append(f"{figure}_slack_{corner}_ns = {slacks[corner][figure]:.4f}")
    return lines


# RUNS

def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def run(command, log, cwd, env, timeout):
    # Own process group, so that a time-out also stops the tools make started.
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=handle,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            returncode = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"{command[0]} ran past {timeout} s, see {log}")
    if returncode != 0:
        with open(log) as handle:
            tail = handle.readlines()[-30:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"{command[0]} exited with {returncode}, see {log}")


def written_since(folder, start):
    for parent, _, files in os.walk(folder):
        for name in files:
            path = os.path.join(parent, name)
            if os.lstat(path).st_mtime >= start:
                return path
    return None


def main():
    root = os.getcwd()
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isabs(flow_home) or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"FLOW_HOME ({flow_home!r}) holds no ORFS Makefile")
    kit = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", KIT_LIBRARY)
    config = os.path.join(root, "flow", DESIGN, "config.mk")
    sdc = os.path.join(root, "flow", DESIGN, "constraint.sdc")
    timing = os.path.join(root, "flow", DESIGN, "timing.tcl")
    for path in [config, sdc, timing] + [os.path.join(kit, name) for name in LIBERTY.values()]:
        read_text(path)

    # A fresh work area each run, so that no stale result is read.
    work = os.path.abspath(os.path.join(os.environ.get("SIGNOFF_DIR") or "build/logic_flow", "orfs"))
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(os.path.join(work, "home"))

    # The tools get a home of their own, because CI runs with HOME empty.
    env = dict(os.environ, HOME=os.path.join(work, "home"),
               XDG_RUNTIME_DIR=os.path.join(work, "home"), PYTHONDONTWRITEBYTECODE="1")
    env.pop("MAKEFLAGS", None)

    # ORFS
    start = time.time()
    run(["make", "-f", os.path.join(flow_home, "Makefile"), f"FLOW_HOME={flow_home}",
         f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"],
        os.path.join(work, "flow.log"), work, env, FLOW_TIMEOUT_S)
    stray = written_since(flow_home, start)
    if stray:
        raise FlowError(f"the flow wrote into FLOW_HOME: {stray}")

    variant = os.path.join(PLATFORM, DESIGN, "base")
    results = os.path.join(work, "results", variant)
    violations = route_violations(
        read_text(os.path.join(work, "logs", variant, "5_2_route.json")),
        read_text(os.path.join(work, "reports", variant, "5_route_drc.rpt")))

    # OPENSTA, ONE CORNER A SESSION
    netlist = os.path.join(results, "6_final.v")
    spef = os.path.join(results, "6_final.spef")
    read_text(netlist)
    read_text(spef)
    slacks = {}
    for corner, liberty in LIBERTY.items():
        log = os.path.join(work, f"sta_{corner}.log")
        sta_env = dict(env, CORNER=corner, LIBERTY=os.path.join(kit, liberty),
                       NETLIST=netlist, SPEF=spef, SDC=sdc)
        run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", timing],
            log, work, sta_env, STA_TIMEOUT_S)
        slacks[corner] = sta_figures(read_text(log), corner)

    for line in figure_lines(violations, slacks):
        print(line)
    print(f"logic flow and timing took {time.time() - start:.0f} s, results in {results}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"logic_flow: {error}")
