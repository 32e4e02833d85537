#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN_CONFIG = os.path.join(ROOT, "flow", "config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "pisvga_trim"
CORES = 2
CORNERS = ("slow", "fast")
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout")


class FlowError(Exception):
    pass


# REPORT PARSING

def read_counts(path, keys):
    """Sum of the named integer metrics in one of the flow's JSON metric files."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        raise FlowError(f"{path} is not JSON: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics table")
    total = 0
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{path} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 0:
            raise FlowError(f"{path}: {key} = {value!r} is not a count")
        total += int(value)
    return total


def drc_items(path, top):
    """Number of markers in a KLayout report database, each counted with its multiplicity."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} is not a report database: {error}")
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError(f"{path} has no item list")
    if (root.findtext("top-cell") or "").strip() != top:
        raise FlowError(f"{path} checked cell '{root.findtext('top-cell')}', not {top}")
    total = 0
    for item in root.find("items").iter("item"):
        text = (item.findtext("multiplicity") or "1").strip()
        if not text.isdigit():
            raise FlowError(f"{path}: multiplicity '{text}' is not a count")
        total += int(text)
    return total


def worst_slack(text):
    """Worst of the setup and hold slack from report_worst_slack's two lines."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst slack {kind} '{found[0]}' is not a number")
        if not math.isfinite(value):
            raise FlowError(f"worst slack {kind} is {found[0]}: no path is timed")
        slacks[kind] = value
    return min(slacks.values())


# RUNS

def flow_environment():
    environment = dict(os.environ, TMPDIR="/tmp")
    # A calling make (make check, make sim) passes its own command-line variables down
    # through MAKEFLAGS, and CORNER or BENCH would then override the flow's own.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def run_logged(command, folder, log_name, environment):
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        tail = " | ".join(line.strip() for line in text.splitlines()[-5:])
        raise FlowError(f"{command[0]} stopped with exit {result.returncode} (see {log_path}): {tail}")
    return text


def make_variables(make, folder, environment, names):
    text = run_logged(make + [f"print-{name}" for name in names], folder, "variables.log", environment)
    values = {}
    for name in names:
        found = re.findall(rf"^{name}: (.*)$", text, re.MULTILINE)
        if len(found) != 1 or not found[0].split():
            raise FlowError(f"the flow does not say {name}")
        values[name] = found[0].split()
    return values


def corner_script(results, libraries):
    lines = [f"read_db {results}/6_final.odb"]
    lines += [f"read_liberty {library}" for library in libraries]
    lines += [f"read_sdc {results}/6_final.sdc",
              f"read_spef {results}/6_final.spef",
              "report_worst_slack -max -digits 4",
              "report_worst_slack -min -digits 4"]
    return "\n".join(lines) + "\n"


def main():
    try:
        folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
        flow_home = os.environ["FLOW_HOME"]
    except KeyError as error:
        print(f"flow_bench.py: {error.args[0]} is not set", file=sys.stderr)
        return 1

    work = os.path.join(folder, "orfs")
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    environment = flow_environment()
    make = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={DESIGN_CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    try:
        # Stale results would let make skip stages, so every run starts empty.
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        variables = make_variables(make, work, environment,
                                   ["SLOW_LIB_FILES", "FAST_LIB_FILES", "KLAYOUT_DRC_FILE"])

        # FLOW
        run_logged(make, work, "flow.log", environment)

        # DRC
        # The kit's minimal deck without its density rules, because density is met by the
        # chip's fill, not by a block of 140 um.
        drc_report = os.path.join(work, "drc.lyrdb")
        run_logged(["klayout", "-zz", "-rd", f"in_gds={results}/6_final.gds",
                    "-rd", f"report_file={drc_report}", "-rd", "densityRules=false",
                    "-r", variables["KLAYOUT_DRC_FILE"][0]], work, "drc.log", environment)

        violations = (read_counts(os.path.join(logs, "5_2_route.json"), ROUTE_COUNTS)
                      + read_counts(os.path.join(logs, "6_report.json"), FINISH_COUNTS)
                      + drc_items(drc_report, DESIGN))

        # CORNER TIMING
        # One library corner a session, so no clock latency mixes the two.
        slacks = {}
        for corner in CORNERS:
            script = os.path.join(work, f"slack_{corner}.tcl")
            with open(script, "w") as handle:
                handle.write(corner_script(results, variables[f"{corner.upper()}_LIB_FILES"]))
            text = run_logged(["openroad", "-no_init", "-exit", "-threads", "1", script], work,
                              f"slack_{corner}.log", environment)
            slacks[corner] = worst_slack(text)
    except FlowError as error:
        print(f"flow_bench.py: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
