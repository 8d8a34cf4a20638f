#!/usr/bin/env python3
import argparse
import math
import os
import sys

from waveform import WaveformError as SettleError, read_columns


def read_waveform(path, source_name, output_name):
    return read_columns(path, ("time", source_name, output_name))


def interpolate_time(t0, t1, v0, v1, level):
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def find_edges(times, sources):
    """Midpoint crossings of the source as (time, direction, departure index)."""
    low, high = min(sources), max(sources)
    step = high - low
    if step <= 0:
        raise SettleError("the source has no step")
    middle = (low + high) / 2

    edges = []
    for k in range(1, len(times)):
        below_before = sources[k - 1] < middle
        below_after = sources[k] < middle
        if below_before == below_after:
            continue
        crossing = interpolate_time(times[k - 1], times[k], sources[k - 1], sources[k], middle)
        direction = "rise" if below_before else "fall"

        # The plateau before this edge ends where the source starts to ramp.
        departure = k - 1
        while departure > 0 and abs(sources[departure] - sources[departure - 1]) > 1e-4 * step:
            departure -= 1
        edges.append((crossing, direction, departure))
    return edges, step


def window_mean(times, values, start, end):
    """Time-weighted mean of values over [start, end] from the samples inside it."""
    area = 0.0
    span = 0.0
    for k in range(1, len(times)):
        t0, t1 = max(times[k - 1], start), min(times[k], end)
        if t1 <= t0:
            continue
        v0 = values[k - 1] + (values[k] - values[k - 1]) * (t0 - times[k - 1]) / (times[k] - times[k - 1])
        v1 = values[k - 1] + (values[k] - values[k - 1]) * (t1 - times[k - 1]) / (times[k] - times[k - 1])
        area += (v0 + v1) / 2 * (t1 - t0)
        span += t1 - t0
    if span < 0.99 * (end - start):
        raise SettleError("the averaging window lies outside the waveform")
    return area / span


def settle_times(times, sources, outputs, band, window, hold):
    """Settling time of every source edge, as a list of (direction, seconds)."""
    edges, step = find_edges(times, sources)
    if not any(direction == "rise" for _, direction, _ in edges):
        raise SettleError("no rising edge in the source")
    if not any(direction == "fall" for _, direction, _ in edges):
        raise SettleError("no falling edge in the source")

    _, _, first_departure = edges[0]
    if times[first_departure] - times[0] < window:
        raise SettleError("too little waveform before the first edge")
    previous_final = window_mean(times, outputs, times[first_departure] - window, times[first_departure])

    results = []
    for number, (crossing, direction, _) in enumerate(edges):
        if number + 1 < len(edges):
            end = times[edges[number + 1][2]]
        else:
            end = times[-1]
        if end - crossing < hold + window:
            raise SettleError(f"{direction} edge at {crossing:.4g} s: plateau too short")
        final = window_mean(times, outputs, end - window, end)

        moved = final - previous_final
        expected = step if direction == "rise" else -step
        if moved / expected < 0.5:
            raise SettleError(f"{direction} edge at {crossing:.4g} s: output moved {moved:.4g} V "
                              f"for a source step of {expected:.4g} V")
        previous_final = final

        last_outside = None
        for k in range(len(times)):
            if crossing <= times[k] <= end and abs(outputs[k] - final) > band:
                last_outside = k
        if last_outside is None:
            raise SettleError(f"{direction} edge at {crossing:.4g} s: output never left the band")
        if last_outside + 1 >= len(times) or times[last_outside + 1] > end:
            raise SettleError(f"{direction} edge at {crossing:.4g} s: output never entered the band")

        error_before = outputs[last_outside] - final
        error_after = outputs[last_outside + 1] - final
        boundary = math.copysign(band, error_before)
        exit_time = interpolate_time(times[last_outside], times[last_outside + 1],
                                     error_before, error_after, boundary)
        if end - exit_time < hold:
            raise SettleError(f"{direction} edge at {crossing:.4g} s: output settled "
                              f"only {end - exit_time:.4g} s before the plateau end")
        results.append((direction, exit_time - crossing))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Last exit of the output from a band around its final value, after each source edge.")
    parser.add_argument("runs", nargs="+", metavar="NAME=FILE",
                        help="figure prefix and wrdata file (relative to $SIGNOFF_DIR when set)")
    parser.add_argument("--source", default="v(source)", help="source column")
    parser.add_argument("--output", default="v(out)", help="output column")
    parser.add_argument("--band-mv", type=float, default=0.5, help="half width of the band")
    parser.add_argument("--window-ns", type=float, default=500, help="final-value average")
    parser.add_argument("--hold-ns", type=float, default=1000,
                        help="least time in the band before the plateau end")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = []
    try:
        for run in arguments.runs:
            name, separator, path = run.partition("=")
            if not separator or not name or not path:
                raise SettleError(f"expected NAME=FILE, got {run!r}")
            waveform = read_waveform(os.path.join(folder, path), arguments.source, arguments.output)
            results = settle_times(*waveform, band=arguments.band_mv * 1e-3,
                                   window=arguments.window_ns * 1e-9, hold=arguments.hold_ns * 1e-9)
            for direction in ("rise", "fall"):
                worst = max(seconds for edge, seconds in results if edge == direction)
                figures.append((f"{name}_{direction}_ns", worst * 1e9))
            figures.append((f"{name}_ns", max(seconds for _, seconds in results) * 1e9))
    except SettleError as error:
        print(f"settle_time: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
