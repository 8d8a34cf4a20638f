#!/usr/bin/env python3
import argparse
import math
import os
import sys

from waveform import WaveformError as RecoveryError, read_columns


def read_waveform(path, output_name):
    return read_columns(path, ("time", output_name))


def final_value(times, outputs, window):
    """Time-weighted mean of the output over the last window of the record."""
    start = times[-1] - window
    if start < times[0]:
        raise RecoveryError("the record is shorter than the averaging window")
    area = 0.0
    for k in range(1, len(times)):
        t0, t1 = max(times[k - 1], start), times[k]
        if t1 <= t0:
            continue
        slope = (outputs[k] - outputs[k - 1]) / (times[k] - times[k - 1])
        v0 = outputs[k - 1] + slope * (t0 - times[k - 1])
        area += (v0 + outputs[k]) / 2 * (t1 - t0)
    return area / window


def last_exit(times, outputs, band, window, hold):
    """Time of the output's last exit from the band around its final value."""
    final = final_value(times, outputs, window)
    outside = [k for k in range(len(times)) if abs(outputs[k] - final) > band]
    if not outside:
        raise RecoveryError("the output never left the band, so there is nothing to time")
    k = outside[-1]
    if k + 1 >= len(times):
        raise RecoveryError("the output is outside the band at the end of the record")
    error_before, error_after = outputs[k] - final, outputs[k + 1] - final
    boundary = math.copysign(band, error_before)
    exit_time = times[k] + (boundary - error_before) / (error_after - error_before) * (times[k + 1] - times[k])
    if times[-1] - exit_time < hold:
        raise RecoveryError(f"the output settled only {times[-1] - exit_time:.4g} s before the end of the record")
    return exit_time


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Time from a given instant to the output's last exit from a band around its final value.")
    parser.add_argument("runs", nargs="+", metavar="NAME=FILE",
                        help="figure prefix and wrdata file (relative to $SIGNOFF_DIR when set)")
    parser.add_argument("--start-us", type=float, required=True,
                        help="instant the time is counted from, in the record's time")
    parser.add_argument("--output", default="v(out)", help="output column")
    parser.add_argument("--band-mv", type=float, default=0.5, help="half width of the band")
    parser.add_argument("--window-ns", type=float, default=500, help="final-value average at the record's end")
    parser.add_argument("--hold-ns", type=float, default=1000,
                        help="least time in the band before the record's end")
    parser.add_argument("--worst", metavar="NAME", help="also print NAME_us, the longest of the runs")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    start = arguments.start_us * 1e-6
    figures = []
    recoveries = []
    try:
        for run in arguments.runs:
            name, separator, path = run.partition("=")
            if not separator or not name or not path:
                raise RecoveryError(f"expected NAME=FILE, got {run!r}")
            times, outputs = read_waveform(os.path.join(folder, path), arguments.output)
            if not times[0] <= start < times[-1]:
                raise RecoveryError(f"{path}: the start at {start:.4g} s lies outside the record")
            try:
                exit_time = last_exit(times, outputs, arguments.band_mv * 1e-3,
                                      arguments.window_ns * 1e-9, arguments.hold_ns * 1e-9)
            except RecoveryError as error:
                raise RecoveryError(f"{path}: {error}") from None

            # An output already in its band at the start has taken no time.
            recovery = max(0.0, exit_time - start)
            recoveries.append(recovery)
            figures.append((f"{name}_us", recovery * 1e6))
            figures.append((f"{name}_exit_us", exit_time * 1e6))
        if arguments.worst:
            figures.append((f"{arguments.worst}_us", max(recoveries) * 1e6))
    except RecoveryError as error:
        print(f"recovery_time: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
