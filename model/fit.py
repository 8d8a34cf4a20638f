#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from settle_time import find_edges, settle_times, window_mean  # noqa: E402
from switch_noise import LOGIC_DEVICES, MeasureError, output_power  # noqa: E402
from waveform import WaveformError, read_columns  # noqa: E402

OSDI = ROOT / "build" / "model" / "matin_follower.osdi"
TOP = ROOT / "spice" / "matin_follower.spice"
NOISE_BENCH = ROOT / "benches" / "noise.sp"
BENCH_INCLUDE = ".include ../spice/matin_follower.spice"

# SETTLE BENCH CONDITIONS
LOAD = 20e-12
BASE = 0.6
STEP = 0.1
BAND = 0.5e-3
WINDOW = 500e-9
HOLD = 1000e-9

# FIT CONDITIONS
LOOP_LEVEL = 0.65            # middle of the settling step
OFFSET_LEVEL = 0.95          # as the offset bench
LIMIT_OVERDRIVE = 0.2        # input difference that saturates the loop with OUT forced
LARGE_LOW, LARGE_HIGH = 0.6, 1.3
LARGE_TIMES = {"start": 1e-6, "width": 2.5e-6, "stop": 6e-6, "resolution": 4e-9}
SLEW_WINDOW = 200e-9
IMPEDANCE_BAND = (10.0, 200e6)
LOOP_BAND = (0.01, 20e6)
NOISE_BAND = (10.0, 100e3)
NOISE_FREQUENCY = 1e5
FIT_LIMIT = 0.1              # rms of the log error of a fitted response
SLEW_TOLERANCE = 0.01

SIMULATION_FAILURES = re.compile(
    r"^\s*error|error:|aborted|timestep too small|singular matrix|no such vector|"
    r"cannot open|not found|unknown model|could not find",
    re.IGNORECASE | re.MULTILINE)


class FitError(Exception):
    pass


# SMALL-SIGNAL NETWORK
# N1 with r1 and c1 to ground, Rz and Cc in series from N1 to OUT, gm2 from N1 to OUT,
# and r2 and c2 plus the load at OUT: the model's own equations, linearised.

def network_polynomials(parameters, load):
    """Numerators of OUT and N1 over the input difference, and their denominator,
    as coefficient arrays with the highest power of s first, without the mirror."""
    g1, c1 = 1 / parameters["r1"], parameters["c1"]
    g2, c2 = 1 / parameters["r2"], parameters["c2"] + load
    rz, cc = parameters["rz"], parameters["cc"]
    gm1, gm2 = parameters["gm1"], parameters["gm2"]

    first = np.array([c1, g1])
    second = np.array([c2, g2])
    branch = np.array([rz * cc, 1.0])
    coupling = np.array([cc, 0.0])

    denominator = np.polyadd(np.polymul(np.polymul(first, second), branch),
                             np.polymul(coupling, np.polyadd(np.polyadd(first, second), [gm2])))
    output = gm1 * np.array([cc * (gm2 * rz - 1), gm2])
    node = -gm1 * np.polyadd(np.polymul(second, branch), coupling)
    return output, node, denominator


def polynomials(parameters, load):
    """The same with the mirror: half the pair's current reaches N1 behind the mirror's
    pole, which puts a doublet (pole, and zero at twice the pole) in front of N1."""
    output, node, denominator = network_polynomials(parameters, load)
    mirror = 2 * np.pi * parameters["mirror_pole"]
    doublet_zero = np.array([1 / (2 * mirror), 1.0])
    doublet_pole = np.array([1 / mirror, 1.0])
    return (np.polymul(output, doublet_zero), np.polymul(node, doublet_zero),
            np.polymul(denominator, doublet_pole))


def open_loop(parameters, frequencies, load):
    """OUT and N1 over the input difference, complex, at each frequency."""
    s = 2j * np.pi * np.asarray(frequencies)
    output, node, denominator = polynomials(parameters, load)
    below = np.polyval(denominator, s)
    return np.polyval(output, s) / below, np.polyval(node, s) / below


def node_impedance(parameters, frequencies):
    """Impedance at N1 with OUT held and no input difference."""
    s = 2j * np.pi * np.asarray(frequencies)
    rz, cc = parameters["rz"], parameters["cc"]
    branch = s * cc / (1 + s * rz * cc)
    return 1 / (1 / parameters["r1"] + s * parameters["c1"] + branch)


def loop_figures(parameters, load):
    """DC gain, poles, zero, unity-gain frequency and phase margin of the fitted loop."""
    output, _, denominator = network_polynomials(parameters, load)
    poles = np.sort(np.abs(np.roots(denominator))) / (2 * np.pi)
    zeros = np.roots(output)
    if len(zeros) != 1 or abs(zeros[0].imag) > 0:
        raise FitError("the fitted loop has no single real zero")
    gain = abs(output[-1] / denominator[-1])

    frequencies = np.logspace(-3, 10, 6501)
    response, _ = open_loop(parameters, frequencies, load)
    magnitude = np.abs(response)
    above = np.nonzero(magnitude >= 1)[0]
    if len(above) == 0 or above[-1] + 1 >= len(frequencies):
        raise FitError("the fitted loop has no unity-gain crossing")
    k = above[-1]
    weight = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    unity = math.exp(math.log(frequencies[k]) + weight * math.log(frequencies[k + 1] / frequencies[k]))
    phase = np.angle(open_loop(parameters, [unity], load)[0][0], deg=True)
    return {
        "dc_gain_db": 20 * math.log10(gain),
        "pole1_hz": poles[0],
        "pole2_mhz": poles[1] / 1e6,
        "pole3_mhz": poles[2] / 1e6,
        # A zero at negative s is in the left half-plane; its figure is negative otherwise.
        "zero_mhz": -zeros[0].real / (2 * np.pi) / 1e6,
        "mirror_pole_mhz": parameters["mirror_pole"] / 1e6,
        "unity_gain_mhz": unity / 1e6,
        "phase_margin_deg": 180 + phase if phase < 0 else phase - 180,
    }


# LEAST SQUARES

def levenberg_marquardt(residuals, start, iterations=300):
    """Minimum of the sum of squared residuals, from a start vector."""
    x = np.array(start, dtype=float)
    r = residuals(x)
    if not np.all(np.isfinite(r)):
        raise FitError("the fit's start gives residuals that are not finite")
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(x)))
        for k in range(len(x)):
            shifted = x.copy()
            shifted[k] += 1e-7
            jacobian[:, k] = (residuals(shifted) - r) / 1e-7
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            try:
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            except np.linalg.LinAlgError:
                step = None
            if step is not None:
                trial = x + step
                trial_residuals = residuals(trial)
                trial_cost = float(trial_residuals @ trial_residuals)
                if np.all(np.isfinite(trial_residuals)) and trial_cost <= cost:
                    break
            damping *= 4
            if damping > 1e12:
                # No step lowers the cost: a minimum.
                return x, math.sqrt(cost / len(r))
        damping = max(damping / 3, 1e-12)
        converged = cost - trial_cost <= 1e-12 * cost and np.max(np.abs(step)) < 1e-6
        x, r, cost = trial, trial_residuals, trial_cost
        if converged or cost == 0:
            return x, math.sqrt(cost / len(r))
    raise FitError(f"the fit did not converge in {iterations} iterations")


def log_error(model, measured):
    ratio = np.log(np.asarray(model) / np.asarray(measured))
    return np.concatenate([ratio.real, ratio.imag])


def fit_impedance(frequencies, impedance):
    """r1, c1, rz and cc from the impedance at N1 with OUT held."""
    frequencies = np.asarray(frequencies)
    impedance = np.asarray(impedance)
    chosen = (frequencies >= IMPEDANCE_BAND[0]) & (frequencies <= IMPEDANCE_BAND[1])
    if chosen.sum() < 20:
        raise FitError("too few points in the band of the N1 impedance fit")
    frequencies, impedance = frequencies[chosen], impedance[chosen]
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise FitError("the N1 impedance is not finite")

    # Start from the resistive low end, the capacitive middle and the resistive top.
    phase = np.angle(impedance)
    middle = np.argmin(np.abs(phase + np.pi / 2))
    cc = 1 / (2 * np.pi * frequencies[middle] * abs(impedance[middle]))
    top = np.argmin(np.abs(frequencies - 20 / (2 * np.pi * 2e3 * cc)))
    start = {"r1": abs(impedance[0]), "c1": 0.05 * cc, "rz": max(impedance[top].real, 10.0), "cc": cc}
    names = list(start)

    def residuals(x):
        return log_error(node_impedance(dict(zip(names, np.exp(x))), frequencies), impedance)

    x, error = levenberg_marquardt(residuals, np.log([start[name] for name in names]))
    if error > FIT_LIMIT:
        raise FitError(f"the N1 impedance fit leaves an rms log error of {error:.3f}")
    return dict(zip(names, np.exp(x))), error


def fit_open_loop(frequencies, output, node, fixed, load):
    """gm1, gm2, r2 and the mirror pole from OUT and N1 over the input difference, with r1, c1, rz and cc fixed."""
    frequencies = np.asarray(frequencies)
    output, node = np.asarray(output), np.asarray(node)
    chosen = (frequencies >= LOOP_BAND[0]) & (frequencies <= LOOP_BAND[1])
    if chosen.sum() < 20:
        raise FitError("too few points in the band of the open-loop fit")
    frequencies, output, node = frequencies[chosen], output[chosen], node[chosen]
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(node))) or np.any(output == 0) or np.any(node == 0):
        raise FitError("the open-loop response is not finite")

    magnitude = np.abs(output)
    above = np.nonzero(magnitude >= 1)[0]
    if len(above) == 0 or above[-1] + 1 >= len(frequencies):
        raise FitError("the open-loop response has no unity-gain crossing in its band")
    unity = frequencies[above[-1]]
    gm1 = 2 * np.pi * unity * fixed["cc"]
    middle = np.argmin(np.abs(frequencies - unity / 10))
    gm2 = gm1 * (load + fixed["cc"]) / (fixed["cc"] * abs(node[middle]))
    r2 = magnitude.max() / (gm1 * fixed["r1"] * gm2)
    start = {"gm1": gm1, "gm2": gm2, "r2": r2, "mirror_pole": 5 * unity}
    names = list(start)

    # OUT's own capacitance is a few percent of the load and is not told apart from it,
    # so it is left out.
    fixed = dict(fixed, c2=0.0)

    def residuals(x):
        parameters = dict(fixed, **dict(zip(names, np.exp(x))))
        model_output, model_node = open_loop(parameters, frequencies, load)
        return np.concatenate([log_error(model_output, output), log_error(model_node, node)])

    x, error = levenberg_marquardt(residuals, np.log([start[name] for name in names]))
    if error > FIT_LIMIT:
        raise FitError(f"the open-loop fit leaves an rms log error of {error:.3f}")
    return dict(zip(names, np.exp(x)), c2=0.0), error


def fit_noise(frequencies, power):
    """White density, corner and exponent of an input-referred noise power S = a + b / f^e."""
    frequencies = np.asarray(frequencies, dtype=float)
    power = np.asarray(power, dtype=float)
    chosen = (frequencies >= NOISE_BAND[0]) & (frequencies <= NOISE_BAND[1])
    if chosen.sum() < 10:
        raise FitError("too few points in the band of the noise fit")
    frequencies, power = frequencies[chosen], power[chosen]
    if not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise FitError("the input-referred noise power is not positive and finite")

    best = None
    for exponent in np.arange(0.5, 1.5001, 0.005):
        basis = np.column_stack([np.ones_like(frequencies), frequencies ** -exponent]) / power[:, None]
        (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequencies), rcond=None)
        error = math.sqrt(np.mean((basis @ [white, flicker] - 1) ** 2))
        if best is None or error < best[0]:
            best = (error, white, flicker, exponent)
    error, white, flicker, exponent = best
    if white <= 0 or flicker < 0:
        raise FitError("the noise fit gives a negative white or flicker part")
    if error > FIT_LIMIT:
        raise FitError(f"the noise fit leaves an rms error of {error:.3f}")
    return math.sqrt(white), (flicker / white) ** (1 / exponent), float(exponent), error


# WAVEFORM MEASURES

def first_crossing(times, values, level, start):
    """Time at which values first pass level after start."""
    for k in range(1, len(times)):
        if times[k] <= start:
            continue
        low, high = sorted((values[k - 1], values[k]))
        if low <= level <= high and values[k] != values[k - 1]:
            return times[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1])
    raise FitError(f"the output never reaches {level:.4g} V after {start:.4g} s")


def slew_rates(times, sources, outputs):
    """Rising and falling output slopes between 20 and 80% of each source step, in V/s."""
    edges, step = find_edges(times, sources)
    rates = {}
    for number, (crossing, direction, departure) in enumerate(edges):
        end = times[edges[number + 1][2]] if number + 1 < len(edges) else times[-1]
        if times[departure] - times[0] < SLEW_WINDOW or end - crossing < 2 * SLEW_WINDOW:
            raise FitError(f"{direction} edge at {crossing:.4g} s: plateau too short")
        before = window_mean(times, outputs, times[departure] - SLEW_WINDOW, times[departure])
        after = window_mean(times, outputs, end - SLEW_WINDOW, end)
        moved = after - before
        if (moved > 0) != (direction == "rise") or abs(moved) < 0.5 * step:
            raise FitError(f"{direction} edge at {crossing:.4g} s: output moved {moved:.4g} V")
        early = first_crossing(times, outputs, before + 0.2 * moved, crossing - 10e-9)
        late = first_crossing(times, outputs, before + 0.8 * moved, early)
        rates.setdefault(direction, []).append(0.6 * abs(moved) / (late - early))
    for direction in ("rise", "fall"):
        if direction not in rates:
            raise FitError(f"no {direction} edge in the source")
    return min(rates["rise"]), min(rates["fall"])


def settle_by_edge(path):
    """Settling time of the worse edge in each direction, as the settle bench measures it."""
    times, sources, outputs = read_columns(path, ("time", "v(source)", "v(out)"))
    results = settle_times(times, sources, outputs, band=BAND, window=WINDOW, hold=HOLD)
    return {direction: max(seconds for edge, seconds in results if edge == direction)
            for direction in ("rise", "fall")}


def settle_error(model, transistor):
    """Worse edge of |t_model - t_transistor| / t_transistor, in percent."""
    return max(abs(model[direction] - transistor[direction]) / transistor[direction] * 100
               for direction in ("rise", "fall"))


# DECKS

BIAS_INCLUDE = ".include bias_source.sp"
BIAS_SOURCE = ROOT / "benches" / "bias_source.sp"

SUPPLIES = f"""\
vdd vdd 0 {{{{vdd}}}}
.include {BIAS_SOURCE}
xbias_source ibias bias_source
rtm1 tm1 0 1k
rtm0 tm0 0 1k
vatb atb_level 0 0.95
ratb atb_level atb 1k
vchopen chopen 0 0
rchopclk chopclk 0 1k
"""

TRANSISTORS = SUPPLIES + "xdut vdd 0 vref ibias tm1 tm0 out {sense} atb chopen chopclk matin_follower\n"
MODEL = "vdd vdd 0 {{vdd}}\nndut vdd 0 vref out {sense} matin_follower_fitted\n"


def pwl(low, high, start, width, end):
    """A step up at start and back down width later, with 2 ns edges."""
    return (f"pwl(0 {low} {start} {low} {start + 2e-9:.12g} {high} {start + width:.12g} {high} "
            f"{start + width + 2e-9:.12g} {low} {end} {low})")


def step_deck(title, dut_lines, includes, low, high, name, stop, start=2e-6, width=3e-6, resolution=1e-9):
    return f"""{title}

{includes}
vsource source 0 {pwl(low, high, start, width, stop)}
rsource source vref 1k
cload out 0 {LOAD:g}
{dut_lines.format(sense="out")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(source) v(out)
tran {resolution:g} {stop:g} 0 {resolution:g}
wrdata {name} v(source) v(out)
.endc

.end
"""


def loop_deck(includes):
    return f"""* MATIN-FOLLOWER open loop, N1 impedance and output limits for the model fit

{includes}
vsource source 0 dc {OFFSET_LEVEL}
rsource source vref 1k
cload out 0 {LOAD:g}
{TRANSISTORS.format(sense="sense")}
* LOOP BREAK AND PROBES
* SENSE is a gate, so a voltage injected between OUT and SENSE breaks the loop
* without loading it. The current source and the forcing path stay idle until used.
vprobe sense out dc 0 ac 1
iinject 0 xdut.xcore.n1 dc 0 ac 0
rforce force out 1e12
vforce force 0 dc {OFFSET_LEVEL}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all

* QUIESCENT POINT AND OFFSET
op
let offset = v(out) - v(source)
let supply = -i(vdd)
let node = v(xdut.xcore.n1)
echo "offset $&offset" > loop_op.txt
echo "supply $&supply" >> loop_op.txt
echo "n1_quiescent $&node" >> loop_op.txt

* OPEN LOOP
alter vsource = {LOOP_LEVEL}
ac dec 20 0.01 1g
let difference = v(xdut.inp) - v(sense)
let out_re = real(v(out) / difference)
let out_im = imag(v(out) / difference)
let n1_re = real(v(xdut.xcore.n1) / difference)
let n1_im = imag(v(xdut.xcore.n1) / difference)
wrdata loop.txt out_re out_im n1_re n1_im

* N1 IMPEDANCE WITH OUT HELD
alter @vprobe[acmag] = 0
alter @iinject[acmag] = 1
alter cload = 1
ac dec 20 1 1g
let z_re = real(v(xdut.xcore.n1))
let z_im = imag(v(xdut.xcore.n1))
wrdata impedance.txt z_re z_im

* OUTPUT LIMITS WITH OUT FORCED
alter cload = {LOAD:g}
alter rforce = 1m
alter vsource = {OFFSET_LEVEL + LIMIT_OVERDRIVE}
op
let current = i(vforce)
let node = v(xdut.xcore.n1)
echo "source_limit $&current" >> loop_op.txt
echo "n1_sourcing $&node" >> loop_op.txt
alter vsource = {OFFSET_LEVEL - LIMIT_OVERDRIVE}
op
let current = -i(vforce)
let node = v(xdut.xcore.n1)
echo "sink_limit $&current" >> loop_op.txt
echo "n1_sinking $&node" >> loop_op.txt
.endc

.end
"""


def model_noise_deck(includes):
    return f"""* MATIN-FOLLOWER model noise in unity gain into 20 pF through 1 kOhm

{includes}
vref vref_source 0 dc 0.95 ac 1
rref vref_source vref 1k
cload out 0 {LOAD:g}
{MODEL.format(sense="out")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vref dec 50 10 1meg 1
setplot noise1
let power = onoise_spectrum * onoise_spectrum
wrdata model_noise.txt power
.endc

.end
"""


def transistor_noise_deck(includes):
    """The noise bench's own deck, with the cells at this corner in place of its include."""
    text = read_text(NOISE_BENCH)
    if text.count(BENCH_INCLUDE) != 1:
        raise FitError(f"{NOISE_BENCH} has no single line '{BENCH_INCLUDE}'")
    if text.count(BIAS_INCLUDE) != 1:
        raise FitError(f"{NOISE_BENCH} has no single line '{BIAS_INCLUDE}'")
    return text.replace(BENCH_INCLUDE, includes).replace(BIAS_INCLUDE, f".include {BIAS_SOURCE}")


def model_card(parameters):
    lines = [".model matin_follower_fitted matin_follower_va"]
    lines += [f"+ {name}={value:.8g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


# RUNS

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None


def run_deck(folder, name, text, outputs):
    """Runs one deck in batch mode and checks that it wrote its outputs."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = completed.stdout + completed.stderr
    (folder / f"{name}.log").write_text(log)
    failure = SIMULATION_FAILURES.search(log)
    if completed.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {completed.returncode}"
        raise FitError(f"{name}: ngspice failed ({reason}), see {folder / name}.log")
    for output in outputs:
        if not (folder / output).is_file():
            raise FitError(f"{name}: ngspice wrote no {output}")


def read_values(path, names):
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: cannot read '{line}'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise FitError(f"{path}:{number}: '{fields[1]}' is not a number") from None
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise FitError(f"{path} gives no value for {name}")
    return values


def read_complex(path, real, imaginary):
    frequencies, *pairs = read_columns(path, ("frequency", *real, *imaginary), scale="frequency")
    count = len(real)
    return np.array(frequencies), [np.array(pairs[k]) + 1j * np.array(pairs[count + k]) for k in range(count)]


def large_step(folder, title, dut_lines, includes, name):
    run_deck(folder, name, step_deck(title, dut_lines, includes, LARGE_LOW, LARGE_HIGH, f"{name}.txt",
                                     **LARGE_TIMES), [f"{name}.txt"])
    return slew_rates(*read_columns(folder / f"{name}.txt", ("time", "v(source)", "v(out)")))


def fit_slew(folder, includes, parameters, target_rise, target_fall):
    """Rise and fall currents that give the model the transistors' slew rates."""
    for _ in range(8):
        (folder / "model_card.spice").write_text(model_card(parameters))
        rise, fall = large_step(folder, "* MATIN-FOLLOWER large step, model", MODEL, includes,
                                "model_large_step")
        if abs(rise / target_rise - 1) < SLEW_TOLERANCE and abs(fall / target_fall - 1) < SLEW_TOLERANCE:
            return parameters
        parameters["rise_current"] *= target_rise / rise
        parameters["fall_current"] *= target_fall / fall
    raise FitError(f"the slew fit did not converge: model {rise * 1e-6:.4g} and {fall * 1e-6:.4g} V/us "
                   f"against {target_rise * 1e-6:.4g} and {target_fall * 1e-6:.4g} V/us")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fits the Verilog-A model to the transistors at this corner and compares their settling.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.dir:
            raise FitError("no run folder: give --dir or set SIGNOFF_DIR")
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(variable):
                raise FitError(f"{variable} is not set")
        figures = fit(Path(arguments.dir), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    except (FitError, MeasureError, WaveformError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def fit(folder, header, netlist):
    for path in (header, netlist, TOP, OSDI):
        if not path.is_file():
            raise FitError(f"{path} is missing" + (" (run make model)" if path == OSDI else ""))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
        f"osdi {OSDI}\n")
    transistor_includes = f".include {header}\n.include {netlist}\n.include {TOP}\n"
    model_includes = f".param vdd={os.environ.get('SIGNOFF_VDD', '3.3')}\n.include model_card.spice\n"

    # TRANSISTORS
    run_deck(folder, "transistor_loop", loop_deck(transistor_includes),
             ["loop_op.txt", "loop.txt", "impedance.txt"])
    values = read_values(folder / "loop_op.txt", ("offset", "supply", "n1_quiescent", "source_limit",
                                                    "n1_sourcing", "sink_limit", "n1_sinking"))
    frequencies, (impedance,) = read_complex(folder / "impedance.txt", ("z_re",), ("z_im",))
    passive, impedance_error = fit_impedance(frequencies, impedance)
    frequencies, (output, node) = read_complex(folder / "loop.txt", ("out_re", "n1_re"), ("out_im", "n1_im"))
    active, loop_error = fit_open_loop(frequencies, output, node, passive, LOAD)

    slew_rise, slew_fall = large_step(folder, "* MATIN-FOLLOWER large step, transistors", TRANSISTORS,
                                      transistor_includes, "transistor_large_step")

    run_deck(folder, "transistor_noise", transistor_noise_deck(transistor_includes),
             ["noise_density.raw", "switch_op.txt"])
    noise_frequencies, noise_power, devices, *_ = output_power(
        folder / "noise_density.raw", folder / "switch_op.txt", quiet=LOGIC_DEVICES)
    if "rref" not in devices:
        raise FitError("the noise run has no term for its source resistor rref")
    source_power = np.array(devices["rref"]) ** 2
    white, corner, exponent, noise_error = fit_noise(noise_frequencies, np.array(noise_power) - source_power)

    settle_stop = 8e-6
    run_deck(folder, "transistor_settle",
             step_deck("* MATIN-FOLLOWER settling, transistors", TRANSISTORS, transistor_includes,
                       BASE, BASE + STEP, "transistor_settle.txt", settle_stop),
             ["transistor_settle.txt"])
    transistor_settle = settle_by_edge(folder / "transistor_settle.txt")

    # MODEL PARAMETERS
    # The model's output resistance returns to VREF, so the forced-output limits carry
    # the overdrive across it as well.
    parameters = {"offset": values["offset"], "white_density": white, "flicker_corner": corner,
                  "flicker_exponent": exponent}
    parameters.update(passive)
    parameters.update(active)
    resistive = LIMIT_OVERDRIVE / parameters["r2"]
    parameters["source_current"] = values["source_limit"] - resistive
    parameters["sink_current"] = values["sink_limit"] - resistive
    parameters["n1_low"] = values["n1_quiescent"] - values["n1_sourcing"]
    parameters["n1_high"] = values["n1_sinking"] - values["n1_quiescent"]
    parameters["bias_current"] = values["supply"] - parameters["source_current"]
    for name in ("source_current", "sink_current", "n1_low", "n1_high", "bias_current"):
        if parameters[name] <= 0:
            raise FitError(f"the fitted {name} is {parameters[name]:.4g}, not positive")
    parameters["rise_current"] = slew_rise * parameters["cc"]
    parameters["fall_current"] = slew_fall * parameters["cc"]
    parameters = fit_slew(folder, model_includes, parameters, slew_rise, slew_fall)

    # MODEL AGAINST TRANSISTORS
    (folder / "model_card.spice").write_text(model_card(parameters))
    run_deck(folder, "model_settle",
             step_deck("* MATIN-FOLLOWER settling, model", MODEL, model_includes,
                       BASE, BASE + STEP, "model_settle.txt", settle_stop),
             ["model_settle.txt"])
    model_settle = settle_by_edge(folder / "model_settle.txt")

    run_deck(folder, "model_noise", model_noise_deck(model_includes), ["model_noise.txt"])
    model_frequencies, model_power = read_columns(folder / "model_noise.txt", ("frequency", "power"),
                                                  scale="frequency")
    model_density = math.sqrt(np.interp(math.log(NOISE_FREQUENCY), np.log(model_frequencies), model_power))
    transistor_density = math.sqrt(np.interp(math.log(NOISE_FREQUENCY), np.log(noise_frequencies), noise_power))

    figures = {
        "settle_error_pct": settle_error(model_settle, transistor_settle),
        "settle_model_ns": max(model_settle.values()) * 1e9,
        "settle_transistor_ns": max(transistor_settle.values()) * 1e9,
        "settle_model_rise_ns": model_settle["rise"] * 1e9,
        "settle_model_fall_ns": model_settle["fall"] * 1e9,
        "settle_transistor_rise_ns": transistor_settle["rise"] * 1e9,
        "settle_transistor_fall_ns": transistor_settle["fall"] * 1e9,
        "offset_mv": parameters["offset"] * 1e3,
        "gbw_mhz": parameters["gm1"] / (2 * np.pi * parameters["cc"]) / 1e6,
    }
    figures.update(loop_figures(parameters, LOAD))
    figures.update({
        "gm1_us": parameters["gm1"] * 1e6,
        "r1_mohm": parameters["r1"] * 1e-6,
        "c1_pf": parameters["c1"] * 1e12,
        "rz_kohm": parameters["rz"] * 1e-3,
        "cc_pf": parameters["cc"] * 1e12,
        "gm2_ms": parameters["gm2"] * 1e3,
        "r2_kohm": parameters["r2"] * 1e-3,
        "slew_rise_v_us": slew_rise * 1e-6,
        "slew_fall_v_us": slew_fall * 1e-6,
        "rise_current_ua": parameters["rise_current"] * 1e6,
        "fall_current_ua": parameters["fall_current"] * 1e6,
        "source_current_ua": parameters["source_current"] * 1e6,
        "sink_current_ma": parameters["sink_current"] * 1e3,
        "n1_low_v": parameters["n1_low"],
        "n1_high_v": parameters["n1_high"],
        "bias_current_ua": parameters["bias_current"] * 1e6,
        "noise_white_nv": white * 1e9,
        "noise_corner_hz": corner,
        "noise_exponent": exponent,
        "noise_model_nv": model_density * 1e9,
        "noise_transistor_nv": transistor_density * 1e9,
        "impedance_fit_error_pct": impedance_error * 100,
        "loop_fit_error_pct": loop_error * 100,
        "noise_fit_error_pct": noise_error * 100,
    })
    return figures


if __name__ == "__main__":
    sys.exit(main())
