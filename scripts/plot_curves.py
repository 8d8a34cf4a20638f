#!/usr/bin/env python3
"""Draws the loop gain and settling plots in doc/img from a `make` run at tt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import settle_time  # noqa: E402
import tian_margin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "characterise" / "spec"
IMAGES = ROOT / "doc" / "img"
SOURCE = "extracted mf_core, tt, from make (signoff sim --corner tt)"


def loop_gain():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for load in ("5p", "20p", "50p"):
        columns = tian_margin.read_columns(RUNS / "stability" / f"tt_cload_{load}" / "tian.txt",
                                           tian_margin.AC_COLUMNS)
        gains = [
            tian_margin.tian_gain(complex(vr, vi), complex(sr, si), complex(ir, ii))
            for vr, vi, sr, si, ir, ii in zip(*(columns[name] for name in tian_margin.AC_COLUMNS[1:]))
        ]
        degrees = tian_margin.unwrap_degrees(gains)
        frequency = columns["frequency"]
        magnitude.semilogx(frequency, [20 * tian_margin.math.log10(abs(g)) for g in gains], label=load)
        phase.semilogx(frequency, degrees, label=load)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    phase.axhline(-180, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(title="load")
    magnitude.set_title(f"Loop gain, Tian probe ({SOURCE})", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "loop_gain.png", dpi=80)


def settling():
    times, sources, outputs = settle_time.read_waveform(
        RUNS / "settle" / "tt_vbase_0.6" / "settle_20p.txt", "v(source)", "v(out)")
    figure, axis = plt.subplots(figsize=(6, 3))
    start, stop = 1.9e-6, 2.8e-6
    window = [k for k, t in enumerate(times) if start <= t <= stop]
    axis.plot([times[k] * 1e6 for k in window], [sources[k] for k in window], label="source")
    axis.plot([times[k] * 1e6 for k in window], [outputs[k] for k in window], label="OUT, 20 pF")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend()
    axis.set_title(f"100 mV step at 0.6 V ({SOURCE})", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "settle.png", dpi=80)


def main():
    IMAGES.mkdir(parents=True, exist_ok=True)
    loop_gain()
    settling()
    return 0


if __name__ == "__main__":
    sys.exit(main())
