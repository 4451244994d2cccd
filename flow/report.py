#!/usr/bin/env python3
"""Routed trim_sar figures"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from error


def one_number(text, pattern, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one line of {what}, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise ReportError(f"{what} is not a finite number")
    return value


def refuse_warnings(text):
    found = re.search(r"^(?:Warning|Error|\[WARNING|\[ERROR).*$", text, flags=re.MULTILINE)
    if found:
        raise ReportError(f"session complained: {found.group(0)}")


def parse_timing(text):
    """Return (setup, hold) worst slack in ns from one corner's session log."""
    refuse_warnings(text)
    setup_start = text.find("check_setup begin")
    setup_end = text.find("check_setup end")
    if setup_start < 0 or setup_end < setup_start:
        raise ReportError("check_setup section missing")
    complaints = text[setup_start + len("check_setup begin"):setup_end].strip()
    if complaints:
        raise ReportError(f"check_setup found problems: {complaints.splitlines()[0]}")
    setup = one_number(text, rf"^worst slack max {NUMBER}\s*$", "worst slack max")
    hold = one_number(text, rf"^worst slack min {NUMBER}\s*$", "worst slack min")
    return setup, hold


def parse_layout(text):
    """Return (antenna nets, unrouted nets, signal nets) from the layout session log."""
    refuse_warnings(text)
    antenna = one_number(text, rf"^\[INFO ANT-0002\] Found {NUMBER} net violations\.\s*$",
                         "antenna net count")
    found = re.findall(rf"^unrouted nets {NUMBER} of {NUMBER}\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one line of unrouted nets, found {len(found)}")
    unrouted, signal = (int(float(value)) for value in found[0])
    if signal <= 0:
        raise ReportError("the layout has no signal nets")
    return int(antenna), unrouted, signal


def count_drc(report_text, metrics):
    """Return the detailed router's violation count, read from its report and its metrics."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"route metrics have no {key}")
    listed = len(re.findall(r"^violation type:", report_text, flags=re.MULTILINE))
    if report_text.strip() and not listed:
        raise ReportError("DRC report has text but no violation entries")
    if listed != metrics[key]:
        raise ReportError(f"DRC report lists {listed} violations, route metrics say {metrics[key]}")
    return listed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="slow corner session log")
    parser.add_argument("--fast", required=True, help="fast corner session log")
    parser.add_argument("--layout", required=True, help="antenna and unrouted-net session log")
    parser.add_argument("--drc", required=True, help="detailed routing DRC report")
    parser.add_argument("--metrics", required=True, help="detailed routing metrics (JSON)")
    args = parser.parse_args(argv)

    try:
        slacks = {}
        for corner in ("slow", "fast"):
            setup, hold = parse_timing(read_text(getattr(args, corner)))
            print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns (recovery and removal included)")
            slacks[f"{corner} setup"] = setup
            slacks[f"{corner} hold"] = hold

        try:
            metrics = json.loads(read_text(args.metrics))
        except json.JSONDecodeError as error:
            raise ReportError(f"can't parse {args.metrics}: {error}") from error
        if not isinstance(metrics, dict):
            raise ReportError(f"{args.metrics} holds no metrics table")
        drc = count_drc(read_text(args.drc), metrics)
        antenna, unrouted, signal = parse_layout(read_text(args.layout))
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    worst = min(slacks, key=slacks.get)
    print(f"drc: {drc} detailed routing violations")
    print(f"antenna: {antenna} nets in violation on the finished block")
    print(f"unrouted: {unrouted} of {signal} signal nets without a wire")
    print(f"worst: {worst}")
    print(f"worst_slack_ns = {slacks[worst]:.4f}")
    print(f"violations = {drc + antenna + unrouted}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
