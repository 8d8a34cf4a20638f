#!/usr/bin/env python3
import argparse
import json
import math
import sys

FIGURE_NAMES = ("setup_slack_ns", "hold_slack_ns", "cells", "cell_area_um2")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def read_timing(path):
    """The figures that flow/timing.tcl printed for one corner."""
    values = {}
    for line in read_text(path).splitlines():
        name, separator, text = line.partition(" = ")
        if not separator or name not in FIGURE_NAMES:
            continue
        if name in values:
            raise FlowError(f"{path} gives {name} twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: {name} is not a number ({text.strip()})")
        if not math.isfinite(value):
            raise FlowError(f"{path}: {name} is {text.strip()}")
        values[name] = value
    missing = [name for name in FIGURE_NAMES if name not in values]
    if missing:
        raise FlowError(f"{path} gives no {', '.join(missing)}")
    return values


def count_drc(path):
    """Violations listed in a detailed router's DRC report; an empty report lists none."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if lines and not lines[0].startswith("violation type:"):
        raise FlowError(f"{path} does not start with a violation: {lines[0].strip()}")
    return sum(1 for line in lines if line.startswith("violation type:"))


def read_route_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error.msg}")
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{path} has no count under {key}")
        counts[key] = value
    return counts["detailedroute__route__drc_errors"], counts["detailedroute__antenna__violating__nets"]


def flow_figures(timing_paths, drc_path, metrics_path):
    """Per-corner and worst slack, violations and cell figures, as (name, value) pairs."""
    corners = {corner: read_timing(path) for corner, path in timing_paths}
    figures = []
    for corner, values in corners.items():
        figures.append((f"setup_slack_{corner}_ns", values["setup_slack_ns"]))
        figures.append((f"hold_slack_{corner}_ns", values["hold_slack_ns"]))
    figures.append(("setup_slack_ns", min(values["setup_slack_ns"] for values in corners.values())))
    figures.append(("hold_slack_ns", min(values["hold_slack_ns"] for values in corners.values())))

    listed = count_drc(drc_path)
    drc_errors, antenna_nets = read_route_metrics(metrics_path)
    if listed != drc_errors:
        raise FlowError(f"{drc_path} lists {listed} violations, {metrics_path} counts {drc_errors}")
    figures.append(("drc_violations", listed))
    figures.append(("antenna_violations", antenna_nets))
    figures.append(("violations", listed + antenna_nets))

    # Every corner reads the same database, so the cell figures must agree.
    for name in ("cells", "cell_area_um2"):
        found = {values[name] for values in corners.values()}
        if len(found) != 1:
            raise FlowError(f"the corners disagree on {name}: {sorted(found)}")
        figures.append((name, found.pop()))
    return figures


def corner_file(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner.isidentifier() or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=FILE, got {text}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Worst slack over the corners and violation counts of a routed block.")
    parser.add_argument("--timing", type=corner_file, action="append", required=True, metavar="CORNER=FILE",
                        help="output of flow/timing.tcl at one corner")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-metrics", required=True, help="the flow's metrics of the routing step (JSON)")
    arguments = parser.parse_args(argv)

    names = [corner for corner, _ in arguments.timing]
    if len(set(names)) != len(names):
        parser.error("a corner is given twice")
    try:
        figures = flow_figures(arguments.timing, arguments.drc, arguments.route_metrics)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if name in ("cells",) or name.endswith("violations"):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
