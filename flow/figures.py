#!/usr/bin/env python3

import argparse
import json
import re
import sys

SLACK = re.compile(r"^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def worst_slack(path):
    try:
        with open(path) as report:
            lines = report.readlines()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    slacks = []
    for line in lines:
        match = SLACK.match(line)
        if match:
            try:
                slack = float(match.group(1))
            except ValueError:
                raise ReportError(f"{path}: slack '{match.group(1)}' is not a number")
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"{path}: slack {slack} disagrees with {match.group(2)}")
            slacks.append(slack)
    if not slacks:
        raise ReportError(f"{path}: no timed path")
    return min(slacks)


def violations(path):
    try:
        with open(path) as report:
            metrics = json.load(report)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    except ValueError:
        raise ReportError(f"{path}: not JSON")
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        count = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise ReportError(f"{path}: {key} missing or not a count")
        total += count
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="flow figures from the route metrics and one timing report a check and corner")
    parser.add_argument("--route", required=True, help="detailed route metrics (5_2_route.json)")
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            parser.add_argument(f"--{check}-{corner}", required=True, help=f"{check} report, {corner} corner")
    arguments = parser.parse_args(argv)
    try:
        figures = [("violations", str(violations(arguments.route)))]
        for corner in ("slow", "fast"):
            for check in ("setup", "hold"):
                slack = worst_slack(getattr(arguments, f"{check}_{corner}"))
                figures.append((f"{check}_{corner}_ns", f"{slack:.4f}"))
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
