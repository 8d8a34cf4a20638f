#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

DENSITY_FREQUENCY = 1e5
BAND = (10.0, 1e6)
PREFIX = "onoise"
TERMS = {"1overf", "thermal", "id", "igs", "igd", "igb", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb",
         "corl", "ib", "ic", "rb", "rc", "re"}


class MeasureError(Exception):
    pass


# READERS

def parse_number(text, where):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with real values."""
    try:
        return parse_raw(path, read_text(path).splitlines())
    except (ValueError, IndexError) as error:
        raise MeasureError(f"{path} is garbled: {error}") from None


def parse_raw(path, lines):
    header = {}
    names = []
    position = 0
    while position < len(lines):
        line = lines[position]
        position += 1
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            for offset in range(count):
                fields = lines[position + offset].split()
                if len(fields) < 2:
                    raise MeasureError(f"{path}: bad variable line '{lines[position + offset]}'")
                names.append(fields[1])
            position += count
        elif line.startswith("Values:"):
            break
        elif ":" in line:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path} has no values")
    if not names or header.get("Flags", "") != "real":
        raise MeasureError(f"{path} is not a real ASCII raw file")
    points = int(header.get("No. Points", "0"))
    numbers = " ".join(lines[position:]).split()
    stride = len(names) + 1
    if points < 2 or len(numbers) != points * stride:
        raise MeasureError(f"{path}: expected {points} points of {len(names)} values, found {len(numbers)} numbers")
    vectors = {name: [] for name in names}
    for point in range(points):
        row = numbers[point * stride:(point + 1) * stride]
        if int(row[0]) != point:
            raise MeasureError(f"{path}: point {point} is numbered {row[0]}")
        for name, text in zip(names, row[1:]):
            vectors[name].append(parse_number(text, path))
    return names[0], vectors


def read_switches(path):
    """Probe resistance, and each switch's group, devices or channel, gds and probe.
    A switch line names one device and its gds at the operating point. A channel line
    names a cell instance and the two nets of its switch, with the conductance measured
    between them, for a drawn cell whose devices are renumbered by extraction."""
    probe_ohms = None
    switches = []
    quiet_gates = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path} line {number}"
        if fields[0] == "probe_ohms" and len(fields) == 2:
            probe_ohms = parse_number(fields[1], where)
        elif fields[0] == "switch" and len(fields) == 5:
            gds = parse_number(fields[3], where)
            if not math.isfinite(gds) or gds <= 0:
                raise MeasureError(f"{where}: gds of {fields[2]} is {fields[3]}")
            switches.append({"group": fields[1], "device": fields[2], "gds": gds, "probe": fields[4]})
        elif fields[0] == "channel" and len(fields) == 8:
            gds = parse_number(fields[6], where)
            if not math.isfinite(gds) or gds <= 0:
                raise MeasureError(f"{where}: conductance of {fields[1]} is {fields[6]}")
            switches.append({"group": fields[1], "instance": fields[2], "cell": fields[3],
                             "nets": {fields[4].lower(), fields[5].lower()}, "gds": gds, "probe": fields[7]})
        elif fields[0] == "quiet" and len(fields) == 4:
            quiet_gates.append({"instance": fields[1], "cell": fields[2], "gate": fields[3].lower()})
        else:
            raise MeasureError(f"{where}: cannot read '{line}'")
    if probe_ohms is None or not math.isfinite(probe_ohms) or probe_ohms <= 0:
        raise MeasureError(f"{path} gives no usable probe resistance")
    if not switches:
        raise MeasureError(f"{path} names no switch")
    return probe_ohms, switches, quiet_gates


def cell_lines(path, cell):
    """The element lines of .subckt CELL in a netlist, continuation lines joined."""
    lines = []
    for line in read_text(path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            body = []
        elif words[0].lower() == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(re.findall(r"\S+='[^']*'|\S+", line))
    raise MeasureError(f"{path} holds no subcircuit {cell}")


def mos_devices(path, cell):
    """Name, drain, gate, source and model of each MOS device of CELL, nets cut at "__",
    which extraction appends to the pieces of a net."""
    for words in cell_lines(path, cell):
        positional = [word for word in words[1:] if "=" not in word]
        if words[0].lower().startswith("x") and len(positional) == 5 and "fet_" in positional[4]:
            drain, gate, source = (positional[k].lower().split("__")[0] for k in (0, 1, 2))
            yield words[0].lower(), drain, gate, source, positional[4].lower()


def channel_devices(path, instance, cell, nets):
    """Noise names of the MOS devices of CELL whose drain and source lie on the two nets."""
    found = [f"m.{instance}.{name}.m{model}"
             for name, drain, _, source, model in mos_devices(path, cell) if {drain, source} == nets]
    if not found:
        raise MeasureError(f"{path}: no transistor of {cell} joins {' and '.join(sorted(nets))}")
    return found


def gate_devices(path, quiet_gates):
    """Noise names of the MOS devices whose gate is a quiet line's net, in those of the
    named cells that the netlist holds. A line names the cell both as a schematic leaf and
    as an extracted block, so one of the two may be missing, but not every one."""
    found = []
    for line in quiet_gates:
        try:
            devices = list(mos_devices(path, line["cell"]))
        except MeasureError:
            continue
        found += [f"m.{line['instance']}.{name}.m{model}"
                  for name, _, gate, _, model in devices if gate == line["gate"]]
    if quiet_gates and not found:
        raise MeasureError(f"{path}: no transistor is gated by a quiet line's net")
    return found


# NOISE SUMS

def device_totals(vectors):
    """Output noise vectors of whole devices, leaving out their separate terms.
    ngspice names a term DEVICE.TERM inside a subcircuit and DEVICE_TERM at the top.
    A term missing from TERMS is taken as a device and then fails the sum check."""
    names = [name for name in vectors if name.startswith(PREFIX + ".") or name.startswith(PREFIX + "_")]
    names = [name for name in names if name != PREFIX + "_spectrum"]
    present = set(names)
    totals = {}
    for name in names:
        term = any(
            name[cut] in "._" and name[:cut] in present and name[cut + 1:] in TERMS
            for cut in range(len(name))
        )
        if not term:
            totals[name[len(PREFIX) + 1:]] = vectors[name]
    return totals


def interpolate_log(freq, values, target):
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")
    for index in range(len(freq) - 1):
        if freq[index] <= target <= freq[index + 1]:
            low, high = values[index], values[index + 1]
            if low <= 0 or high <= 0:
                return low + (high - low) * (target - freq[index]) / (freq[index + 1] - freq[index])
            weight = math.log(target / freq[index]) / math.log(freq[index + 1] / freq[index])
            return math.exp(math.log(low) + weight * math.log(high / low))
    raise MeasureError(f"no interval holds {target:g} Hz")


def integrate_power(freq, power, start, stop):
    """Integral of a power density over [start, stop], each interval taken as a power law."""
    if freq[0] > start * (1 + 1e-9) or freq[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the noise run covers {freq[0]:g} to {freq[-1]:g} Hz, not {start:g} to {stop:g} Hz")
    total = 0.0
    for index in range(len(freq) - 1):
        f1, f2 = max(freq[index], start), min(freq[index + 1], stop)
        if f2 <= f1:
            continue
        s1 = interpolate_log(freq, power, f1)
        s2 = interpolate_log(freq, power, f2)
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


# The decoder's devices, whose kit terms are NaN or negative and whose noise reaches OUT
# only through the switch gates.
DECODER_DEVICES = "m.xdut.xdecoder."

# The chopping clock's devices, the same kind of logic, static while CHOPEN is low.
CLOCK_DEVICES = "m.xdut.xclock."
LOGIC_DEVICES = (DECODER_DEVICES, CLOCK_DEVICES)


def cells_file(switch_path):
    """The cell netlists of a run: cells.spice beside the switch list, which signoff writes
    for a deck, or $SIGNOFF_NETLIST for a command bench."""
    beside = os.path.join(os.path.dirname(os.path.abspath(switch_path)), "cells.spice")
    if os.path.isfile(beside):
        return beside
    if os.environ.get("SIGNOFF_NETLIST"):
        return os.environ["SIGNOFF_NETLIST"]
    raise MeasureError(f"no cells.spice beside {switch_path} and no SIGNOFF_NETLIST")


def output_power(noise_path, switch_path, cells_path=None, quiet=()):
    """Frequencies, output noise power with the switches as 4kT gds, each kept device's
    output density, each switch group's kit and own power at 100 kHz, and the devices
    under a quiet prefix that were left out."""
    scale, vectors = read_raw(noise_path)
    freq = vectors[scale]
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise MeasureError(f"{noise_path}: frequencies must rise")
    probe_ohms, switches, quiet_gates = read_switches(switch_path)
    totals = device_totals(vectors)
    quiet_devices = set()
    if quiet_gates:
        cells_path = cells_path or cells_file(switch_path)
        quiet_devices = set(gate_devices(cells_path, quiet_gates))
    # A switch inside a leaf is named once as the schematic has it and once as the
    # extraction flattens it. Each group needs one form that finds its devices.
    found, missing = [], {}
    for switch in switches:
        if "device" in switch:
            switch["devices"] = [switch["device"]]
        else:
            cells_path = cells_path or cells_file(switch_path)
            try:
                switch["devices"] = channel_devices(cells_path, switch["instance"], switch["cell"], switch["nets"])
            except MeasureError as error:
                missing.setdefault(switch["group"], error)
                continue
        found.append(switch)
    for group, error in missing.items():
        if not any(switch["group"] == group for switch in found):
            raise MeasureError(f"no form of switch {group} finds its devices: {error}")
    switches = found

    # Every listed device and its probe must be in the noise run.
    removed = set()
    for switch in switches:
        for name in switch["devices"] + [switch["probe"]]:
            if name not in totals:
                raise MeasureError(f"{noise_path} has no noise vector for {name}")
        probe_values = totals[switch["probe"]]
        if not all(map(math.isfinite, probe_values)) or max(probe_values) <= 0:
            raise MeasureError(f"probe {switch['probe']} sees no transfer to the output")
        removed.update(switch["devices"] + [switch["probe"]])
    kept = {device: values for device, values in totals.items() if device not in removed}
    if not kept:
        raise MeasureError(f"{noise_path} has no device noise besides the switches")
    left_out = []
    for device, values in kept.items():
        bad = [value for value in values if not math.isfinite(value) or value < 0]
        if bad and (device in quiet_devices or any(device.startswith(prefix) for prefix in quiet)):
            left_out.append(device)
        elif bad:
            raise MeasureError(f"noise of {device} is {bad[0]}, which only a listed switch may give")
    for device in left_out:
        del kept[device]

    # The device terms must add up to the simulator's own total wherever it is a number.
    reported = vectors.get(PREFIX + "_spectrum")
    if reported is None:
        raise MeasureError(f"{noise_path} has no {PREFIX}_spectrum")
    for index, value in enumerate(reported):
        kit_power = sum(values[index] ** 2 for values in totals.values())
        if math.isfinite(value) and math.isfinite(kit_power):
            if abs(math.sqrt(kit_power) - value) > 1e-3 * value:
                raise MeasureError(f"device terms do not add up to {PREFIX}_spectrum at {freq[index]:g} Hz")

    # Probe noise is 4kT/R through the switch's transfer, so gds R times it is 4kT gds through the same.
    power = [sum(values[index] ** 2 for values in kept.values()) for index in range(len(freq))]
    own_power, kit_power = {}, {}
    for switch in switches:
        own = own_power.setdefault(switch["group"], [0.0] * len(freq))
        kit = kit_power.setdefault(switch["group"], [0.0] * len(freq))
        probe = totals[switch["probe"]]
        for index in range(len(freq)):
            own[index] += switch["gds"] * probe_ohms * probe[index] ** 2
            kit[index] += sum(totals[device][index] ** 2 for device in switch["devices"])
    switch_figures = {}
    for group, own in own_power.items():
        power = [total + value for total, value in zip(power, own)]
        kit = kit_power[group]
        switch_figures[group] = (
            interpolate_log(freq, kit, DENSITY_FREQUENCY) if all(map(math.isfinite, kit)) else math.nan,
            interpolate_log(freq, own, DENSITY_FREQUENCY),
        )
    return freq, power, kept, switch_figures, left_out


def output_noise(noise_path, switch_path, cells_path=None, quiet=()):
    freq, power, kept, switch_figures, left_out = output_power(noise_path, switch_path, cells_path, quiet)
    density = math.sqrt(interpolate_log(freq, power, DENSITY_FREQUENCY))
    integrated = math.sqrt(integrate_power(freq, power, *BAND))
    ranking = sorted(
        ((interpolate_log(freq, [value ** 2 for value in values], DENSITY_FREQUENCY), device)
         for device, values in kept.items()),
        reverse=True,
    )
    return density, integrated, switch_figures, ranking, left_out


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Output noise with each conducting switch's channel noise taken as 4kT gds.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--noise", default="noise_density.raw")
    parser.add_argument("--switches", default="switch_op.txt")
    parser.add_argument("--cells", help="cell netlists for channel lines (default: cells.spice in the run folder)")
    parser.add_argument("--top", type=int, default=8, help="devices listed by their share at 100 kHz")
    parser.add_argument("--quiet", action="append", default=[],
                        help="prefix of a logic block's devices, left out where the kit gives them no usable noise")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")

    folder = arguments.dir
    try:
        density, integrated, switches, ranking, left_out = output_noise(
            os.path.join(folder, arguments.noise), os.path.join(folder, arguments.switches), arguments.cells,
            arguments.quiet)
    except MeasureError as error:
        print(f"switch_noise: {error}", file=sys.stderr)
        return 1

    print(f"density_nv = {density * 1e9:.4f}")
    print(f"integrated_uv = {integrated * 1e6:.4f}")
    for group, (kit, own) in switches.items():
        if math.isfinite(kit):
            print(f"{group}_kit_nv = {math.sqrt(kit) * 1e9:.4g}")
        else:
            print(f"note: the kit's noise of {group} at 100 kHz is not a number")
        print(f"{group}_4ktg_nv = {math.sqrt(own) * 1e9:.4g}")
    if left_out:
        print(f"note: {len(left_out)} logic devices with no usable noise term were left out, such as {left_out[0]}")
    for power, device in ranking[:arguments.top]:
        print(f"note: {device} gives {math.sqrt(power) * 1e9:.3f} nV/rtHz at 100 kHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
