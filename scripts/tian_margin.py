#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import sys

AC_COLUMNS = ("frequency", "vout_re", "vout_im", "vsense_re", "vsense_im", "iprobe_re", "iprobe_im")
OP_NAMES = ("gm6", "rz", "cc")


class MeasureError(Exception):
    pass


# READERS

def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: value is {text}")
    return value


def read_columns(path, names):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        for name, field in zip(header, fields):
            columns[name].append(parse_number(field, f"{path} line {number}"))
    if len(columns[header[0]]) < 2:
        raise MeasureError(f"{path} holds fewer than two frequencies")
    return columns


def read_values(path, names):
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                if "=" in line:
                    name, _, text = line.partition("=")
                    values[name.strip()] = parse_number(text.strip(), path)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return values


# LOOP GAIN

def tian_gain(vout, vsense, iprobe):
    """Combine the voltage run (OUT and SENSE voltages) and the current run
    (current through the probe source, SENSE to OUT) into the loop gain."""
    if vsense == 0 or iprobe == 0:
        raise MeasureError("probe reading of zero, the loop is not closed through the probe")
    voltage_gain = -vout / vsense
    current_gain = -(1 + iprobe) / iprobe
    denominator = voltage_gain + current_gain + 2
    if denominator == 0:
        raise MeasureError("the two injections give no finite loop gain")
    return (voltage_gain * current_gain - 1) / denominator


def unwrap_degrees(gains):
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def crossings(freq, values, level):
    """Log-frequency points where values pass level, with the interpolation weight."""
    found = []
    for index in range(len(freq) - 1):
        low, high = values[index] - level, values[index + 1] - level
        if (low >= 0) != (high >= 0):
            weight = low / (low - high)
            log_f = math.log(freq[index]) + weight * (math.log(freq[index + 1]) - math.log(freq[index]))
            found.append((index, weight, math.exp(log_f)))
    return found


def between(values, index, weight):
    return values[index] + weight * (values[index + 1] - values[index])


def margins(freq, gains):
    if len(freq) < 2 or any(b <= a for a, b in zip(freq, freq[1:])):
        raise MeasureError("frequencies must rise")
    if any(gain == 0 for gain in gains):
        raise MeasureError("loop gain of zero")
    magnitude = [20 * math.log10(abs(gain)) for gain in gains]
    phase = unwrap_degrees(gains)

    if magnitude[0] <= 0:
        raise MeasureError(f"loop gain is below 1 at {freq[0]:g} Hz")
    if magnitude[-1] >= 0:
        raise MeasureError(f"loop gain is still above 1 at {freq[-1]:g} Hz")
    if abs(phase[0]) >= 90:
        raise MeasureError(f"loop phase is {phase[0]:.1f} deg at {freq[0]:g} Hz, so the feedback is not negative")

    unity = crossings(freq, magnitude, 0.0)
    phase_margin = min(180 + between(phase, index, weight) for index, weight, _ in unity)
    unity_frequency = unity[-1][2]

    inverted = []
    lowest, highest = math.floor(min(phase) / 360), math.ceil(max(phase) / 360)
    for turn in range(lowest, highest + 1):
        inverted += crossings(freq, phase, 360.0 * turn - 180)
    if inverted:
        gain_margin = min(-between(magnitude, index, weight) for index, weight, _ in inverted)
    else:
        gain_margin = -magnitude[-1]
    return {
        "pm_deg": phase_margin,
        "ugf_hz": unity_frequency,
        "gm_db": gain_margin,
        "gm_found": bool(inverted),
    }


def zero_frequency(gm6, rz, cc):
    if gm6 <= 0 or rz <= 0 or cc <= 0:
        raise MeasureError(f"operating point values must be positive (gm6 {gm6:g}, rz {rz:g}, cc {cc:g})")
    return 1 / (2 * math.pi * cc * (rz - 1 / gm6))


# FIGURES

def figure_names(tag):
    if not tag:
        return {"pm": "pm_deg", "gm": "gm_db", "ugf": "ugf_mhz", "ratio": "z_over_gbw", "zero": "z_mhz"}
    return {
        "pm": f"pm_{tag}_deg",
        "gm": f"gm_{tag}_db",
        "ugf": f"ugf_{tag}_mhz",
        "ratio": f"z_over_gbw_{tag}",
        "zero": f"z_{tag}_mhz",
    }


def measure_probe(directory, stem, tag, zero=False, poles=()):
    columns = read_columns(os.path.join(directory, f"{stem}.txt"), AC_COLUMNS)
    operating = {}
    if zero or poles:
        wanted = (OP_NAMES if zero else ()) + tuple(poles)
        operating = read_values(os.path.join(directory, f"{stem}_op.txt"), wanted)
    gains = [
        tian_gain(complex(vr, vi), complex(sr, si), complex(ir, ii))
        for vr, vi, sr, si, ir, ii in zip(*(columns[name] for name in AC_COLUMNS[1:]))
    ]
    result = margins(columns["frequency"], gains)
    names = figure_names(tag)
    lines = [
        f"{names['pm']} = {result['pm_deg']:.3f}",
        f"{names['gm']} = {result['gm_db']:.3f}",
        f"{names['ugf']} = {result['ugf_hz'] / 1e6:.5g}",
    ]
    if zero:
        frequency = zero_frequency(operating["gm6"], operating["rz"], operating["cc"])
        lines.append(f"{names['zero']} = {frequency / 1e6:.5g}")
        lines.append(f"{names['ratio']} = {frequency / result['ugf_hz']:.4g}")
    for pole in poles:
        if operating[pole] <= 0:
            raise MeasureError(f"{stem}_op.txt: {pole} must be positive, not {operating[pole]:g}")
        suffix = f"_{tag}" if tag else ""
        lines.append(f"{pole}_over_gbw{suffix} = {operating[pole] / result['ugf_hz']:.4g}")
    if not result["gm_found"]:
        top = columns["frequency"][-1]
        lines.append(f"note: {stem} phase stays above -180 deg up to {top:.3g} Hz, "
                     f"so {names['gm']} is the margin there, a lower bound")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase and gain margin from a Tian loop-break probe.")
    parser.add_argument("probes", nargs="+", metavar="STEM[:TAG]",
                        help="STEM.txt as the deck writes it; TAG goes into the figure names")
    parser.add_argument("--zero", action="store_true",
                        help="also print the compensation zero and its ratio to the unity-gain "
                             "frequency, from gm6, rz and cc in STEM_op.txt")
    parser.add_argument("--pole", action="append", default=[], metavar="NAME",
                        help="also print NAME_over_gbw, with NAME a frequency in Hz in STEM_op.txt")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")

    try:
        lines = []
        for probe in arguments.probes:
            stem, _, tag = probe.partition(":")
            lines += measure_probe(arguments.dir, stem, tag, arguments.zero, arguments.pole)
    except MeasureError as error:
        print(f"tian_margin: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
