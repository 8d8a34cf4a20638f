#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from fit import TOP, TRANSISTORS, FitError, run_deck  # noqa: E402
from waveform import WaveformError, read_columns  # noqa: E402

# SAR CONVERTER
BITS = 12
UNIT = 1e-15                 # F, so the DAC holds 4096 units, 4.1 pF
REFERENCE = 1.0              # V
LOAD = 20e-12
PERIOD = 1e-6                # 1 MS/s
SAMPLING = 200e-9            # no reference charge while the DAC tracks the input
KICK = 2e-9                  # charge of one bit trial, delivered as a 2 ns pulse
CONVERSIONS = 1000
SETTLE = 5e-6                # before the first conversion
BEFORE = 1e-9                # a decision is taken this long before the next trial


class KickError(Exception):
    pass


def bit_cycle():
    return (PERIOD - SAMPLING) / BITS


def bit_charges():
    """Charge that each trial draws from OUT, MSB first: the bottom plate of the bit's
    capacitor goes from VSS to the reference, and a rejected bit returns it to VSS."""
    return [UNIT * 2 ** (BITS - 1 - k) * REFERENCE for k in range(BITS)]


def trial_times(conversion):
    start = SETTLE + conversion * PERIOD + SAMPLING
    return [start + k * bit_cycle() for k in range(BITS)]


def decision_times(conversions=CONVERSIONS):
    """Decision of each bit, as an array of conversions by bits."""
    return np.array([[time + bit_cycle() - BEFORE for time in trial_times(conversion)]
                     for conversion in range(conversions)])


def deck(card, conversions=CONVERSIONS, cells=None):
    """The kick train on the fitted model, or on the transistors when cells gives the
    header and netlist of the model bench's run at the same corner."""
    stop = SETTLE + conversions * PERIOD
    if cells is None:
        title = "model"
        device = [
            ".param vdd=3.3",
            f".include {card}",
            "",
            "* The model has no supply dependence; VDD only carries its quiescent current.",
            "vdd vdd 0 {vdd}",
            "ndut vdd 0 vref out out matin_follower_fitted",
        ]
    else:
        title = "transistors"
        device = [f".include {cells[0]}", f".include {cells[1]}", f".include {TOP}", "",
                  TRANSISTORS.format(sense="out")]
    lines = [
        f"* MATIN-FOLLOWER {title} under a 12-bit SAR DAC's reference kicks",
        "",
        *device,
        f"vsource source 0 dc {REFERENCE}",
        "rsource source vref 1k",
        f"cload out 0 {LOAD:g}",
        "",
        "* BIT TRIALS",
        "* One pulse source a bit, each repeating once a conversion.",
    ]
    for bit, (charge, delay) in enumerate(zip(bit_charges(), trial_times(0)), start=1):
        current = charge / KICK
        lines.append(f"ikick{bit} out 0 pulse(0 {current:.6g} {delay:.12g} 0.5n 0.5n {KICK - 0.5e-9:.6g} "
                     f"{PERIOD:g} {conversions})")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(out)",
        f"tran 1n {stop:.12g} 0 5n",
        "wrdata kick_train.txt v(out)",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def errors_at_decisions(times, outputs, decisions):
    """OUT at each decision against OUT just before the first trial, in volts."""
    times = np.asarray(times)
    outputs = np.asarray(outputs)
    first = SETTLE + SAMPLING - BEFORE
    if times[0] > first - 100e-9 or times[-1] < decisions.max():
        raise KickError("the waveform does not cover the train")
    settled = np.interp(first, times, outputs)
    return np.interp(decisions, times, outputs) - settled


def figures(errors):
    worst = np.unravel_index(np.argmax(np.abs(errors)), errors.shape)
    return {
        "kick_error_worst_mv": float(errors[worst]) * 1e3,
        "kick_error_worst_bit": worst[1] + 1,
        "kick_error_worst_conversion": worst[0] + 1,
        "kick_error_msb_mv": float(errors[:, 0][np.argmax(np.abs(errors[:, 0]))]) * 1e3,
        "kick_error_lsb_uv": float(errors[:, -1][np.argmax(np.abs(errors[:, -1]))]) * 1e6,
        "kick_error_last_conversion_mv": float(errors[-1][np.argmax(np.abs(errors[-1]))]) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reference error of the model at each bit decision of a SAR train.")
    parser.add_argument("card", help="model_card.spice written by model/fit.py at one corner")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--conversions", type=int, default=CONVERSIONS)
    parser.add_argument("--transistors", action="store_true",
                        help="run the transistors instead, from header.spice and cells.spice beside the card")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.dir)
    osdi = ROOT / "build" / "model" / "matin_follower.osdi"
    try:
        card = Path(arguments.card).resolve()
        if not card.is_file():
            raise KickError(f"{card} is missing")
        if not osdi.is_file():
            raise KickError(f"{osdi} is missing (run make model)")
        cells = None
        if arguments.transistors:
            cells = (card.parent / "header.spice", card.parent / "cells.spice")
            for path in cells:
                if not path.is_file():
                    raise KickError(f"{path} is missing")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nosdi {osdi}\n")
        run_deck(folder, "kick_train", deck(card, arguments.conversions, cells), ["kick_train.txt"])
        times, outputs = read_columns(folder / "kick_train.txt", ("time", "v(out)"))
        errors = errors_at_decisions(times, outputs, decision_times(arguments.conversions))
    except (KickError, FitError, WaveformError) as error:
        print(f"kick_train: {error}", file=sys.stderr)
        return 1

    for name, value in figures(errors).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
