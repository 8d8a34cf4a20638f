#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chop_ripple  # noqa: E402
import switch_noise  # noqa: E402
import tian_margin  # noqa: E402
from waveform import WaveformError, read_columns  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "tt, every block extracted"

# 600 x 400 pixels
SIZE = (7.5, 5)
DPI = 80


class PlotError(Exception):
    pass


def label_noise_axes(axis):
    axis.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.legend()

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def loop_gain(runs, images):
    curves = []
    for load in ("5p", "20p", "50p"):
        path = runs / "stability" / f"tt_cload_{load}" / "tian.txt"
        try:
            columns = tian_margin.read_columns(path, tian_margin.AC_COLUMNS)
            gains = [
                tian_margin.tian_gain(complex(vr, vi), complex(sr, si), complex(ir, ii))
                for vr, vi, sr, si, ir, ii in zip(*(columns[name] for name in tian_margin.AC_COLUMNS[1:]))
            ]
        except tian_margin.MeasureError as error:
            raise PlotError(str(error)) from None
        curves.append((load, columns["frequency"], gains))

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for load, frequency, gains in curves:
        magnitude.semilogx(frequency, [20 * math.log10(abs(gain)) for gain in gains], label=load)
        phase.semilogx(frequency, tian_margin.unwrap_degrees(gains), label=load)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    phase.axhline(-180, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(title="load")
    magnitude.set_title(f"Loop gain, Tian probe ({SOURCE})", fontsize=9)
    save(figure, images / "loop_gain.png")


def step_response(runs, images):
    traces = []
    for load in ("20p", "5p"):
        path = runs / "settle" / "tt_vbase_0.6" / f"settle_{load}.txt"
        traces.append((load, read_columns(path, ("time", "v(source)", "v(out)"))))

    start, stop = 1.9e-6, 2.8e-6
    figure, axis = plt.subplots(figsize=SIZE)
    times, sources, _ = traces[0][1]
    window = [k for k, t in enumerate(times) if start <= t <= stop]
    axis.plot([times[k] * 1e6 for k in window], [sources[k] for k in window], label="source", color="grey")
    for load, (times, _, outputs) in traces:
        window = [k for k, t in enumerate(times) if start <= t <= stop]
        axis.plot([times[k] * 1e6 for k in window], [outputs[k] for k in window], label=f"OUT, {load}F")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend()
    axis.set_title(f"100 mV step at 0.6 V through 1 kOhm ({SOURCE})", fontsize=9)
    save(figure, images / "settle.png")


def noise_spectrum(runs, images):
    folder = runs / "noise" / "tt_vbase_0.95"
    try:
        frequency, power, *_ = switch_noise.output_power(
            folder / "noise_density.raw", folder / "switch_op.txt", quiet=switch_noise.LOGIC_DEVICES)
    except switch_noise.MeasureError as error:
        raise PlotError(str(error)) from None

    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency, [math.sqrt(value) * 1e9 for value in power])
    axis.plot([1e5], [40], "rv", label="limit at 100 kHz")
    label_noise_axes(axis)
    axis.set_title(f"Output noise, 0.95 V, 20 pF, switches at 4kT gds ({SOURCE})", fontsize=9)
    save(figure, images / "noise.png")


def output_error(runs, images):
    path = runs / "linearity" / "tt" / "linearity.txt"
    reference, error = read_columns(path, ("v(vref)", "error"), scale="v(vref)")
    middle = None
    for k in range(len(reference) - 1):
        if reference[k] <= 0.95 <= reference[k + 1]:
            weight = (0.95 - reference[k]) / (reference[k + 1] - reference[k])
            middle = error[k] + weight * (error[k + 1] - error[k])
    if middle is None:
        raise PlotError(f"{path}: the sweep does not pass 0.95 V")

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(reference, [(value - middle) * 1e6 for value in error])
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("VREF (V)")
    axis.set_ylabel("output error against 0.95 V (uV)")
    axis.set_title(f"Output error over the reference range, 20 pF ({SOURCE})", fontsize=9)
    save(figure, images / "output_error.png")


def supply_rejection(runs, images):
    path = runs / "psrr" / "tt" / "psrr.txt"
    frequency, rejection = read_columns(path, ("frequency", "rejection"), scale="frequency")

    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency, rejection)
    axis.plot([1e5], [40], "r^", label="stretch limit at 100 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend()
    axis.set_title(f"Supply rejection, 0.95 V, 20 pF ({SOURCE})", fontsize=9)
    save(figure, images / "psrr.png")


def atb_settling(runs, images):
    path = runs / "atb_drive" / "tt_cload_50p_vbase_1.2" / "atb_drive.txt"
    times, outputs, readings = read_columns(path, ("time", "v(out)", "v(atb)"))
    window = [k for k, t in enumerate(times) if t <= 20e-6]
    if len(window) < 3:
        raise PlotError(f"{path} holds too little of the first edge")
    microseconds = [times[k] * 1e6 for k in window]

    figure, (levels, difference) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    levels.plot(microseconds, [outputs[k] for k in window], label="OUT")
    levels.plot(microseconds, [readings[k] for k in window], label="ATB, 100 pF")
    levels.set_ylabel("V")
    levels.legend()
    difference.semilogy(microseconds, [max(abs(readings[k] - outputs[k]) * 1e3, 1e-3) for k in window])
    difference.axhline(0.5, color="red", linewidth=0.8, linestyle="--", label="0.5 mV")
    difference.set_ylabel("|ATB - OUT| (mV)")
    difference.set_xlabel("time (us)")
    difference.legend()
    levels.set_title(f"Mode 01, 100 mV step at 1.2 V, 50 pF on OUT ({SOURCE})", fontsize=9)
    save(figure, images / "atb_drive.png")


def mode_11(runs, images):
    # The run with Cc's plate at its own level, the plate parameter's first value.
    path = runs / "pd_charge" / "tt_plate_1" / "pd_charge.txt"
    times, outputs, currents, first_stage = read_columns(path, ("time", "v(out)", "i(vhold)", "v(xdut.xcore.n1)"))

    # The run wakes from mode 11 first to set its starting state, which is left out.
    window = [k for k, t in enumerate(times) if t >= 4e-6]
    microseconds = [times[k] * 1e6 for k in window]

    figure, (line, node, current) = plt.subplots(3, 1, figsize=SIZE, sharex=True)
    line.plot(microseconds, [outputs[k] for k in window])
    line.set_ylabel("OUT (V)")
    node.plot(microseconds, [first_stage[k] for k in window], color="tab:orange")
    node.set_ylabel("N1 (V)")
    current.plot(microseconds, [currents[k] * 1e3 for k in window], color="tab:green")
    current.set_ylabel("into line (mA)")
    current.set_xlabel("time (us)")
    for axis in (line, node, current):
        for edge in (5, 15):
            axis.axvline(edge, color="grey", linewidth=0.5)
    line.set_title(f"Mode 11 entry at 5 us and exit at 15 us, OUT held at 0.95 V through 1 kOhm ({SOURCE})",
                   fontsize=9)
    save(figure, images / "mode_11.png")


PLOTS = [loop_gain, step_response, noise_spectrum, output_error, supply_rejection, atb_settling, mode_11]


# CHOPPED MODE
# From the chopped configuration's own run, at tt.

def chopped_noise(runs, images):
    path = runs / "chop_noise" / "tt" / "chop_noise_spectrum.txt"
    frequency, chopped, unchopped = read_columns(path, ("frequency", "chopped_v", "unchopped_v"), scale="frequency")

    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency, [value * 1e9 for value in unchopped], label="chopper held in one state, flicker kept")
    axis.loglog(frequency, [value * 1e9 for value in chopped], label="chopped (estimate)")
    axis.plot([1e5], [25], "rv", label="chopped limit at 100 kHz")
    axis.axvspan(10, 1e4, color="grey", alpha=0.1, label="10 Hz to 10 kHz")
    label_noise_axes(axis)
    axis.set_title(f"Output noise estimate from .noise, worse static chopper state, 1.2 V, 20 pF ({SOURCE})",
                   fontsize=9)
    save(figure, images / "chop_noise.png")


def chopped_ripple(runs, images):
    path = runs / "chop_sequence" / "tt" / "chop_sequence.txt"
    try:
        record = chop_ripple.Record(path, chop_ripple.COLUMNS)
        end = record.quiet_end()
        mean = chop_ripple.window_mean(record.times, record.output, end - 2e-6, end)
    except chop_ripple.ChopError as error:
        raise PlotError(str(error)) from None

    start = [k for k, t in enumerate(record.times) if t <= end]
    tail = [k for k, t in enumerate(record.times) if end - 0.5e-6 <= t <= end]
    figure, (whole, detail) = plt.subplots(2, 1, figsize=SIZE)
    whole.plot([record.times[k] * 1e6 for k in start], [(record.output[k] - mean) * 1e3 for k in start])
    whole.axvline(record.chop_on * 1e6, color="grey", linewidth=0.5)
    whole.set_ylabel("OUT - mean (mV)")
    whole.set_xlabel("time (us), CHOPEN rising at the grey line")
    detail.plot([(record.times[k] - end) * 1e9 for k in tail], [(record.output[k] - mean) * 1e3 for k in tail])
    for level in (-0.25, 0.25):
        detail.axhline(level, color="red", linewidth=0.8, linestyle="--")
    detail.set_ylabel("OUT - mean (mV)")
    detail.set_xlabel("time before the first reference step (ns); dashed: 0.5 mV peak to peak")
    whole.set_title(f"Ripple at OUT, chopped at 10 MHz, 1.2 V, 20 pF ({SOURCE})", fontsize=9)
    save(figure, images / "chop_ripple.png")


CHOPPED_PLOTS = [chopped_noise, chopped_ripple]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Typical-curve plots for the datasheet, from a run at tt.")
    parser.add_argument("--runs", default=str(ROOT / "build" / "characterise" / "spec"),
                        help="the spec folder of the run")
    parser.add_argument("--chopped-runs", default=str(ROOT / "build" / "signoff" / "matin_follower_chopped" / "spec"),
                        help="the spec folder of the chopped configuration's run")
    parser.add_argument("--images", default=str(ROOT / "doc" / "img"))
    arguments = parser.parse_args(argv)

    runs, chopped, images = Path(arguments.runs), Path(arguments.chopped_runs), Path(arguments.images)
    images.mkdir(parents=True, exist_ok=True)
    failed = 0
    for plot, folder in [(plot, runs) for plot in PLOTS] + [(plot, chopped) for plot in CHOPPED_PLOTS]:
        try:
            plot(folder, images)
        except (PlotError, WaveformError) as error:
            print(f"plot_curves: {plot.__name__}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
