#!/usr/bin/env python3
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError  # noqa: E402

RESET_SOURCES = ("tb/pisvga_trim_reset_tb.sv", "rtl/pisvga_trim.sv")
LOGIC_SOURCES = ("tb/pisvga_trim_tb.sv", "tb/pisvga_trim_unit.sv", "model/pisvga_model.sv", "rtl/pisvga_trim.sv")
SUMMARY_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# SUMMARY

def read_summary(text, names):
    """The bench's own counts, each printed exactly once as a non-negative integer."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"'{name}' printed twice")
        if not value.isdigit():
            raise MeasureError(f"'{name}' is not a count: {value}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no summary line for {', '.join(missing)}")
    if found.get("checks") == 0:
        raise MeasureError("the bench made no checks")
    return found


# ICARUS

def simulate(root, folder, name, sources, options=()):
    """Builds the bench with iverilog (with any extra options) and runs it with vvp, leaving
    its log in the folder."""
    folder = os.path.abspath(folder)
    image = os.path.join(folder, name + ".vvp")
    log_path = os.path.join(folder, name + ".log")
    paths = [os.path.join(root, source) for source in sources]
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", image] + list(options) + paths, capture_output=True,
                               text=True, stdin=subprocess.DEVNULL)
        if built.returncode != 0:
            raise MeasureError(f"{name}: iverilog failed: {(built.stderr or built.stdout).strip()[:500]}")
        ran = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MeasureError(f"{name}: {error}")
    with open(log_path, "w") as log:
        log.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasureError(f"{name}: vvp exited with {ran.returncode}, see {log_path}")
    return ran.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("logic_bench.py: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    root = os.getcwd()

    try:
        reset_text = simulate(root, folder, "reset", RESET_SOURCES)
        reset = read_summary(reset_text, ("checks", "reset_unknown"))
        logic_text = simulate(root, folder, "logic", LOGIC_SOURCES)
        logic = read_summary(logic_text, ("checks", "failures"))
    except MeasureError as error:
        print(f"logic_bench.py: {error}", file=sys.stderr)
        return 1

    # Failed cases go to stderr, so that a miss is listed beside its figure.
    for line in (reset_text + logic_text).splitlines():
        if line.startswith(("FAIL", "unknown")):
            print(line, file=sys.stderr)

    print(f"failures = {logic['failures']}")
    print(f"checks = {logic['checks']}")
    print(f"reset_unknown = {reset['reset_unknown']}")
    print(f"reset_checks = {reset['checks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
