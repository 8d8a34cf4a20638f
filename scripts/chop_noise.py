#!/usr/bin/env python3
import argparse
import math
import os
import sys

from switch_noise import (DENSITY_FREQUENCY, PREFIX, MeasureError, cells_file, integrate_power, interpolate_log,
                          mos_devices, output_power, read_raw, read_text)

BAND = (10.0, 1e4)


def read_chopped(path):
    """Instance, cell, gate nets and drain nets of each line of the chopped-device list."""
    groups = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] != "chopped" or len(fields) != 5:
            raise MeasureError(f"{path} line {number}: cannot read '{line}'")
        gates = {net.lower() for net in fields[3].split(",") if net}
        drains = {net.lower() for net in fields[4].split(",") if net}
        if not gates or not drains:
            raise MeasureError(f"{path} line {number}: no gate or drain nets")
        groups.append({"instance": fields[1], "cell": fields[2], "gates": gates, "drains": drains})
    if not groups:
        raise MeasureError(f"{path} names no chopped devices")
    return groups


def chopped_devices(cells_path, groups):
    """Noise names of the devices whose gate and drain lie on a line's nets, in those of the
    named cells that the netlist holds. A line names the cell both as a schematic leaf and
    as an extracted block, so one of them may be missing, but not every one."""
    found = []
    for group in groups:
        try:
            devices = list(mos_devices(cells_path, group["cell"]))
        except MeasureError:
            continue
        found += [f"m.{group['instance']}.{name}.m{model}" for name, drain, gate, _, model in devices
                  if gate in group["gates"] and drain in group["drains"]]
    if not found:
        raise MeasureError(f"{cells_path}: no transistor has its gate and drain on a chopped line's nets")
    return found


def chopped_state(noise_path, switch_path, chopped_path, cells_path=None, quiet=()):
    """Frequencies, the output power with the chopped devices' flicker left out, the same with
    it kept, and the chopped devices."""
    cells_path = cells_path or cells_file(switch_path)
    freq, power, kept, _, _ = output_power(noise_path, switch_path, cells_path, quiet)
    devices = chopped_devices(cells_path, read_chopped(chopped_path))
    _, vectors = read_raw(noise_path)
    flicker = [0.0] * len(freq)
    for device in devices:
        if device not in kept:
            raise MeasureError(f"{noise_path}: chopped device {device} has no usable noise")
        term = vectors.get(f"{PREFIX}.{device}.1overf")
        if term is None:
            raise MeasureError(f"{noise_path} has no flicker term for {device}")
        flicker = [total + value ** 2 for total, value in zip(flicker, term)]
    chopped = []
    for index, (total, part) in enumerate(zip(power, flicker)):
        if part > total * (1 + 1e-9):
            raise MeasureError(f"{noise_path}: flicker exceeds the total at {freq[index]:g} Hz")
        chopped.append(max(0.0, total - part))
    return freq, chopped, power, devices


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Chopped-mode output noise estimate: the worse of the static chopper states, with the "
                    "chopped devices' flicker left out and each conducting switch as 4kT gds.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--state", action="append", metavar="NAME=NOISE,SWITCHES",
                        help="a state's noise run and switch list (default: state1 and state2)")
    parser.add_argument("--chopped", default="chopped.txt", help="list of chopped devices by their nets")
    parser.add_argument("--cells", help="cell netlists (default: cells.spice in the run folder)")
    parser.add_argument("--quiet", action="append", default=[],
                        help="prefix of devices left out where the kit gives them no usable noise")
    parser.add_argument("--spectrum", default="chop_noise_spectrum.txt",
                        help="file written with the worse state's spectrum, chopped and not")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    states = arguments.state or ["state1=noise_state1.raw,switch_state1.txt",
                                 "state2=noise_state2.raw,switch_state2.txt"]

    folder = arguments.dir
    results = []
    try:
        for state in states:
            name, separator, files = state.partition("=")
            noise, comma, switches = files.partition(",")
            if not separator or not comma or not name:
                raise MeasureError(f"expected NAME=NOISE,SWITCHES, got {state!r}")
            freq, chopped, plain, devices = chopped_state(
                os.path.join(folder, noise), os.path.join(folder, switches),
                os.path.join(folder, arguments.chopped), arguments.cells, arguments.quiet)
            density = math.sqrt(interpolate_log(freq, chopped, DENSITY_FREQUENCY))
            integrated = math.sqrt(integrate_power(freq, chopped, *BAND))
            unchopped = math.sqrt(integrate_power(freq, plain, *BAND))
            results.append((name, density, integrated, unchopped, len(devices), freq, chopped, plain))
    except MeasureError as error:
        print(f"chop_noise: {error}", file=sys.stderr)
        return 1

    for name, density, integrated, unchopped, count, *_ in results:
        print(f"{name}_density_nv = {density * 1e9:.4f}")
        print(f"{name}_integrated_uv = {integrated * 1e6:.4f}")
        print(f"{name}_unchopped_uv = {unchopped * 1e6:.4f}")
    worst_density = max(results, key=lambda result: result[1])
    worst_integrated = max(results, key=lambda result: result[2])
    print(f"density_nv = {worst_density[1] * 1e9:.4f}")
    print(f"integrated_uv = {worst_integrated[2] * 1e6:.4f}")
    print(f"note: an estimate from .noise in each static chopper state, with the flicker of "
          f"{results[0][4]} chopped devices left out; the worse state is {worst_integrated[0]} in the band "
          f"and {worst_density[0]} at 100 kHz")

    # Spectrum of the state that is worse in the band, for the datasheet's plot.
    _, _, _, _, _, freq, chopped, plain = worst_integrated
    lines = ["frequency chopped_v unchopped_v"]
    lines += [f"{f:.6e} {math.sqrt(c):.6e} {math.sqrt(p):.6e}" for f, c, p in zip(freq, chopped, plain)]
    with open(os.path.join(folder, arguments.spectrum), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
