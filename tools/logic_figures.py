#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys

DERATE_EARLY = 0.95
DERATE_LATE = 1.05


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


# TESTBENCH FIGURES

def bench_count(text, name):
    """The count that a testbench prints once as 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name + " ")]
    if not lines:
        raise ReportError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise ReportError(f"{len(lines)} lines start with '{name}'")
    found = re.fullmatch(re.escape(name) + r" = (\d+)", lines[0])
    if not found:
        raise ReportError(f"unreadable line: {lines[0]}")
    return int(found.group(1))


# FLOW REPORTS

def route_violations(text):
    """Detailed-route violations left after the last iteration, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}")
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"no violation count in the route metrics (found {value!r})")
    return value


def timing_derate(sdc):
    """The early and late derates that an SDC sets for every path."""
    found = {}
    for line in sdc.splitlines():
        words = line.split()
        if words[:1] != ["set_timing_derate"]:
            continue
        if len(words) != 3 or words[1] not in ("-early", "-late"):
            raise ReportError(f"a derate this script cannot read: {line.strip()}")
        if words[1] in found:
            raise ReportError(f"{words[1]} derate set twice")
        try:
            found[words[1]] = float(words[2])
        except ValueError:
            raise ReportError(f"unreadable derate: {line.strip()}")
    if set(found) != {"-early", "-late"}:
        raise ReportError("the SDC must set both the early and the late derate")
    return found["-early"], found["-late"]


def worst_slack(text, path):
    """Worst slack in ns from OpenSTA's report_units and report_worst_slack -max or -min."""
    if path not in ("max", "min"):
        raise ValueError(path)
    for line in text.splitlines():
        if line.startswith(("Error", "Warning")):
            raise ReportError(f"OpenSTA: {line.strip()}")
    units = re.findall(r"^\s*time (\S+)\s*$", text, re.MULTILINE)
    if units != ["1ns"]:
        raise ReportError(f"time unit must be reported once as 1ns, found {units}")
    lines = [line.strip() for line in text.splitlines() if line.startswith("worst slack")]
    if len(lines) != 1:
        raise ReportError(f"{len(lines)} worst slack lines, expected one")
    found = re.fullmatch(r"worst slack (max|min) (\S+)", lines[0])
    if not found or found.group(1) != path:
        raise ReportError(f"unreadable line: {lines[0]}")
    try:
        value = float(found.group(2))
    except ValueError:
        raise ReportError(f"unreadable slack: {lines[0]}")
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ReportError(f"no constrained path: {lines[0]}")
    return value


# COMMAND LINE

def main(argv):
    parser = argparse.ArgumentParser(description="Figures of the sequencer's testbench and flow")
    commands = parser.add_subparsers(dest="command", required=True)
    count = commands.add_parser("count", help="a count printed by a testbench")
    count.add_argument("name")
    count.add_argument("log")
    route = commands.add_parser("route", help="detailed-route violations")
    route.add_argument("metrics")
    derate = commands.add_parser("derate", help="check the 5 %% derate in an SDC")
    derate.add_argument("sdc")
    slack = commands.add_parser("slack", help="worst slack from an OpenSTA log")
    slack.add_argument("path", choices=["max", "min"])
    slack.add_argument("name")
    slack.add_argument("log")
    args = parser.parse_args(argv)

    try:
        if args.command == "count":
            print(f"{args.name} = {bench_count(read_text(args.log), args.name)}")
        elif args.command == "route":
            print(f"route_violations = {route_violations(read_text(args.metrics))}")
        elif args.command == "derate":
            early, late = timing_derate(read_text(args.sdc))
            if not (math.isclose(early, DERATE_EARLY) and math.isclose(late, DERATE_LATE)):
                raise ReportError(f"derate is {early} early and {late} late, "
                                  f"not {DERATE_EARLY} and {DERATE_LATE}")
        else:
            print(f"{args.name} = {worst_slack(read_text(args.log), args.path):.4f}")
    except ReportError as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
