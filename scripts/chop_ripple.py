#!/usr/bin/env python3
import argparse
import bisect
import os
import sys

from settle_time import find_edges, interpolate_time, window_mean
from waveform import WaveformError as ChopError, read_columns

COLUMNS = {"clock": "v(chopclk)", "enable": "v(chopen)", "reference": "v(source)",
           "tm1": "v(tm1)", "tm0": "v(tm0)", "output": "v(out)"}


# EDGES

def crossings(times, values, level, rising):
    found = []
    for k in range(1, len(times)):
        below_before, below_after = values[k - 1] < level, values[k] < level
        if below_before != below_after and below_before == rising:
            found.append(interpolate_time(times[k - 1], times[k], values[k - 1], values[k], level))
    return found


def logic_edges(times, values, name, rising):
    """Midpoint crossings of a pin that swings by at least 1 V."""
    low, high = min(values), max(values)
    if high - low < 1.0:
        raise ChopError(f"{name} does not switch (it spans {low:.3g} to {high:.3g} V)")
    return crossings(times, values, (low + high) / 2, rising)


def reference_departures(times, reference):
    """Departure times of the reference steps, or none when the reference stands still."""
    if max(reference) - min(reference) < 10e-3:
        return []
    edges, _ = find_edges(times, reference)
    return [times[departure] for _, _, departure in edges]


# PERIODS

def value_at(times, values, t):
    k = bisect.bisect_left(times, t)
    if k == 0:
        return values[0]
    if k >= len(times):
        return values[-1]
    return values[k - 1] + (values[k] - values[k - 1]) * (t - times[k - 1]) / (times[k] - times[k - 1])


def peak_to_peak(times, values, start, end):
    inside = values[bisect.bisect_right(times, start):bisect.bisect_left(times, end)]
    ends = [value_at(times, values, start), value_at(times, values, end)]
    return max(inside + ends) - min(inside + ends)


def periods(clock_edges, start, end):
    """Whole clock periods, from one rising edge to the next, that lie inside [start, end]."""
    return [(a, b) for a, b in zip(clock_edges, clock_edges[1:]) if a >= start and b <= end]


def ripple_profile(times, outputs, clock_edges, start, end):
    return [(a, b, peak_to_peak(times, outputs, a, b)) for a, b in periods(clock_edges, start, end)]


def period_mean(times, values, clock_edges, end, count):
    """Mean over the last count whole periods before end."""
    spans = periods(clock_edges, times[0], end)
    if len(spans) < count:
        raise ChopError(f"fewer than {count} whole clock periods before {end * 1e6:.4g} us")
    return window_mean(times, values, spans[-count][0], spans[-1][1])


def settled_from(profile, budget, hold_periods):
    """Start of the first period after which every period's peak to peak stays within the
    budget, or None when fewer than hold_periods such periods close the profile."""
    last_bad = max((k for k, (_, _, swing) in enumerate(profile) if swing > budget), default=-1)
    if len(profile) - (last_bad + 1) < hold_periods:
        return None
    return profile[last_bad + 1][0]


def last_exit(times, outputs, final, band, start, end):
    """Time of the output's last exit from final +- band within [start, end], None if it never
    left, or end if it is outside at the end."""
    first, stop = bisect.bisect_left(times, start), bisect.bisect_right(times, end)
    outside = [k for k in range(first, stop) if abs(outputs[k] - final) > band]
    if not outside:
        return None
    k = outside[-1]
    if k + 1 >= stop:
        return end
    error_before, error_after = outputs[k] - final, outputs[k + 1] - final
    boundary = band if error_before > 0 else -band
    return interpolate_time(times[k], times[k + 1], error_before, error_after, boundary)


# MEASUREMENTS

class Record:
    def __init__(self, path, columns):
        names = ["time"] + list(columns.values())
        values = read_columns(path, names)
        self.times = values[0]
        for key, column in zip(columns, values[1:]):
            setattr(self, key, column)
        self.clock_edges = logic_edges(self.times, self.clock, columns["clock"], rising=True)
        if len(self.clock_edges) < 3:
            raise ChopError(f"{path}: only {len(self.clock_edges)} rising clock edges")
        enable_edges = logic_edges(self.times, self.enable, columns["enable"], rising=True)
        if not enable_edges:
            raise ChopError(f"{path}: {columns['enable']} never rises")
        self.chop_on = enable_edges[0]
        self.period = (self.clock_edges[-1] - self.clock_edges[0]) / (len(self.clock_edges) - 1)
        self.departures = reference_departures(self.times, self.reference)

    def pin_edges(self, rising):
        found = []
        for name in ("tm1", "tm0"):
            values = getattr(self, name)
            if max(values) - min(values) >= 1.0:
                found += logic_edges(self.times, values, name, rising)
        return sorted(found)

    def quiet_end(self):
        """End of the window after CHOPEN rises in which neither the reference nor a TM pin moves."""
        events = [t for t in self.departures + self.pin_edges(True) if t > self.chop_on]
        return min(events, default=self.times[-1])


def measure_start(record, budget, ripple_span, hold_periods):
    end = record.quiet_end()
    profile = ripple_profile(record.times, record.output, record.clock_edges, record.chop_on, end)
    tail = [swing for a, _, swing in profile if a >= end - ripple_span]
    if len(tail) < 5:
        raise ChopError(f"fewer than 5 whole periods in the last {ripple_span * 1e6:.3g} us before "
                        f"{end * 1e6:.4g} us")
    figures = [("ripple_mv", max(tail) * 1e3)]
    error = [out - ref for out, ref in zip(record.output, record.reference)]
    tail_start = min(a for a, _, _ in profile if a >= end - ripple_span)
    tail_end = max(b for _, b, _ in profile)
    figures.append(("end_offset_mv", window_mean(record.times, error, tail_start, tail_end) * 1e3))
    notes = []
    settled = settled_from(profile, budget, hold_periods)
    if settled is None:
        # No figure: a start later than a short window is not a measured time.
        notes.append(f"no start_us: the ripple is not within {budget * 1e3:g} mV by the end of the "
                     f"{(end - record.chop_on) * 1e6:.4g} us window")
    else:
        figures.append(("start_us", max(0.0, settled - record.chop_on) * 1e6))
    return figures, notes


def measure_steps(record, band, final_periods, hold):
    if len(record.departures) < 2:
        raise ChopError("the reference has no rising and falling step")
    edges, step = find_edges(record.times, record.reference)
    closing = [t for t in record.pin_edges(True) if t > edges[-1][0]]
    record_end = min(closing, default=record.times[-1])

    previous_final = period_mean(record.times, record.output, record.clock_edges, record.departures[0],
                                 final_periods)
    results, notes = [], []
    for number, (crossing, direction, _) in enumerate(edges):
        end = record.departures[number + 1] if number + 1 < len(edges) else record_end
        final = period_mean(record.times, record.output, record.clock_edges, end, final_periods)
        moved = final - previous_final
        expected = step if direction == "rise" else -step
        if moved / expected < 0.5:
            raise ChopError(f"{direction} edge at {crossing * 1e6:.4g} us: output moved {moved * 1e3:.4g} mV "
                            f"for a reference step of {expected * 1e3:.4g} mV")
        previous_final = final

        exit_time = last_exit(record.times, record.output, final, band, crossing, end)
        if exit_time is None:
            raise ChopError(f"{direction} edge at {crossing * 1e6:.4g} us: output never left the band")
        if end - exit_time < hold:
            results.append((direction, end - crossing))
            notes.append(f"the {direction} edge at {crossing * 1e6:.4g} us is not settled {hold * 1e6:g} us "
                         f"before its plateau ends, so its time is at least the plateau")
        else:
            results.append((direction, exit_time - crossing))

    figures = []
    for direction in ("rise", "fall"):
        times = [seconds for edge, seconds in results if edge == direction]
        if not times:
            raise ChopError(f"no {direction} edge in the reference")
        figures.append((f"settle_{direction}_ns", max(times) * 1e9))
    figures.append(("settle_ns", max(seconds for _, seconds in results) * 1e9))
    return figures, notes


def measure_wake(record, band, budget, ripple_span, final_periods, hold, hold_periods):
    entries, exits = record.pin_edges(True), record.pin_edges(False)
    if len(entries) < 2 or not exits:
        raise ChopError("the TM pins do not both rise and then fall")
    later = [t for t in exits if t > max(entries)]
    if not later:
        raise ChopError("no TM pin falls after both have risen")
    origin = later[0]
    end = record.times[-1]
    final = period_mean(record.times, record.output, record.clock_edges, end, final_periods)

    exit_time = last_exit(record.times, record.output, final, band, origin, end)
    if exit_time is None:
        raise ChopError("the output never left the band after the wake, so there is nothing to time")
    profile = ripple_profile(record.times, record.output, record.clock_edges, origin, end)
    quiet = settled_from(profile, budget, hold_periods)
    tail = [swing for a, _, swing in profile if a >= end - ripple_span]
    if len(tail) < 5:
        raise ChopError(f"fewer than 5 whole periods in the last {ripple_span * 1e6:.3g} us of the record")

    figures = [("wake_ripple_mv", max(tail) * 1e3), ("sleep_us", (origin - max(entries)) * 1e6)]
    notes = []
    if quiet is None or end - exit_time < hold:
        figures.append(("wake_us", (end - origin) * 1e6))
        notes.append(f"OUT is not within {band * 1e3:g} mV with its ripple in budget by the end of the record, "
                     f"so the wake-up time is at least {(end - origin) * 1e6:.4g} us")
    else:
        figures.append(("wake_us", (max(exit_time, quiet) - origin) * 1e6))
    return figures, notes


def measure_offset(record, start, end):
    spans = periods(record.clock_edges, start, end)
    if len(spans) < 5:
        raise ChopError(f"fewer than 5 whole clock periods between {start * 1e6:.4g} and {end * 1e6:.4g} us")
    error = [out - ref for out, ref in zip(record.output, record.reference)]
    return [("offset_mv", window_mean(record.times, error, spans[0][0], spans[-1][1]) * 1e3)], []


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Ripple, start, settling, wake-up and offset of the chopped buffer over whole clock periods.")
    parser.add_argument("record", help="wrdata file (relative to $SIGNOFF_DIR when set)")
    parser.add_argument("--ripple", action="store_true", help="ripple and start time after CHOPEN rises")
    parser.add_argument("--steps", action="store_true", help="settling after each reference step")
    parser.add_argument("--wake", action="store_true", help="wake-up after the TM pins leave mode 11")
    parser.add_argument("--offset-us", type=float, nargs=2, metavar=("FROM", "TO"),
                        help="mean of OUT less the reference over whole periods in this window")
    parser.add_argument("--budget-mv", type=float, default=0.5, help="largest ripple, peak to peak")
    parser.add_argument("--band-mv", type=float, default=0.5, help="half width of the settling band")
    parser.add_argument("--ripple-us", type=float, default=2.0, help="span at a window's end for the ripple")
    parser.add_argument("--final-periods", type=int, default=5, help="periods averaged for a final value")
    parser.add_argument("--hold-ns", type=float, default=1000, help="least time settled before a window ends")
    parser.add_argument("--hold-periods", type=int, default=10,
                        help="least periods within the budget that must close a window")
    for key, column in COLUMNS.items():
        parser.add_argument(f"--{key}", default=column, help=f"{key} column")
    arguments = parser.parse_args(argv)
    if not (arguments.ripple or arguments.steps or arguments.wake or arguments.offset_us):
        parser.error("nothing to measure: give --ripple, --steps, --wake or --offset-us")

    folder = os.environ.get("SIGNOFF_DIR", ".")
    columns = {key: getattr(arguments, key) for key in COLUMNS}
    budget, band = arguments.budget_mv * 1e-3, arguments.band_mv * 1e-3
    span, hold = arguments.ripple_us * 1e-6, arguments.hold_ns * 1e-9
    figures, notes = [], []
    try:
        record = Record(os.path.join(folder, arguments.record), columns)
        figures.append(("clock_mhz", 1e-6 / record.period))
        jobs = []
        if arguments.ripple:
            jobs.append(lambda: measure_start(record, budget, span, arguments.hold_periods))
        if arguments.steps:
            jobs.append(lambda: measure_steps(record, band, arguments.final_periods, hold))
        if arguments.wake:
            jobs.append(lambda: measure_wake(record, band, budget, span, arguments.final_periods, hold,
                                             arguments.hold_periods))
        if arguments.offset_us:
            start, end = (value * 1e-6 for value in arguments.offset_us)
            jobs.append(lambda: measure_offset(record, start, end))
        for job in jobs:
            more, said = job()
            figures += more
            notes += said
    except ChopError as error:
        print(f"chop_ripple: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
