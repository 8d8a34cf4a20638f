import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest
from support import CASES, ROOT

SCRIPT = ROOT / "model" / "fit.py"

specification = importlib.util.spec_from_file_location("fit", SCRIPT)
fit = importlib.util.module_from_spec(specification)
specification.loader.exec_module(fit)

LOAD = 20e-12
PASSIVE = {"r1": 640e3, "c1": 1.2e-12, "rz": 1.5e3, "cc": 8.5e-12}
ACTIVE = {"gm1": 195e-6, "gm2": 2.7e-3, "r2": 62e3, "mirror_pole": 19e6}
NETWORK = dict(PASSIVE, **ACTIVE, c2=0.0)


def frequencies(start, stop, per_decade=20):
    return np.logspace(math.log10(start), math.log10(stop), int(round(per_decade * math.log10(stop / start))) + 1)


# SMALL-SIGNAL FITS

def test_impedance_fit_recovers_the_passives():
    points = frequencies(1, 1e9)
    parameters, error = fit.fit_impedance(points, fit.node_impedance(PASSIVE, points))
    assert error < 1e-3
    for name, value in PASSIVE.items():
        assert parameters[name] == pytest.approx(value, rel=0.02), name


def test_open_loop_fit_recovers_gains_and_mirror():
    points = frequencies(0.01, 1e9)
    output, node = fit.open_loop(NETWORK, points, LOAD)
    parameters, error = fit.fit_open_loop(points, output, node, PASSIVE, LOAD)
    assert error < 1e-3
    for name, value in ACTIVE.items():
        assert parameters[name] == pytest.approx(value, rel=0.03), name


def test_loop_figures_of_a_known_network():
    figures = fit.loop_figures(NETWORK, LOAD)
    zero = 1 / (2 * math.pi * PASSIVE["cc"] * (PASSIVE["rz"] - 1 / ACTIVE["gm2"])) / 1e6
    gain = ACTIVE["gm1"] * PASSIVE["r1"] * ACTIVE["gm2"] * ACTIVE["r2"]
    assert figures["zero_mhz"] == pytest.approx(zero, rel=1e-6)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert figures["unity_gain_mhz"] == pytest.approx(3.5, rel=0.1)
    assert 70 < figures["phase_margin_deg"] < 95


def test_short_nulling_resistor_puts_the_zero_in_the_right_half_plane():
    short = dict(NETWORK, rz=0.5 / ACTIVE["gm2"])
    assert fit.loop_figures(short, LOAD)["zero_mhz"] < 0


def test_inverted_stage_fails_the_open_loop_fit():
    points = frequencies(0.01, 1e9)
    output, node = fit.open_loop(NETWORK, points, LOAD)
    with pytest.raises(fit.FitError):
        fit.fit_open_loop(points, output, -node, PASSIVE, LOAD)


def test_non_finite_response_fails():
    points = frequencies(1, 1e9)
    impedance = fit.node_impedance(PASSIVE, points)
    impedance[40] = np.nan
    with pytest.raises(fit.FitError, match="not finite"):
        fit.fit_impedance(points, impedance)


def test_fit_that_cannot_converge_raises():
    # Residuals that keep falling as x grows have no minimum to reach.
    with pytest.raises(fit.FitError, match="converge"):
        fit.levenberg_marquardt(lambda x: np.array([math.exp(-x[0]), 1.0]), [0.0], iterations=5)


# NOISE

@pytest.mark.parametrize("white, corner, exponent", [(16e-9, 30e3, 0.9), (20e-9, 2e3, 1.1)])
def test_noise_fit_recovers_white_corner_and_exponent(white, corner, exponent):
    points = frequencies(10, 1e6, 50)
    power = white ** 2 * (1 + (corner / points) ** exponent)
    fitted_white, fitted_corner, fitted_exponent, error = fit.fit_noise(points, power)
    assert fitted_white == pytest.approx(white, rel=0.02)
    assert fitted_corner == pytest.approx(corner, rel=0.05)
    assert fitted_exponent == pytest.approx(exponent, abs=0.01)
    assert error < 1e-3


def test_negative_noise_power_fails():
    points = frequencies(10, 1e6, 50)
    power = (16e-9) ** 2 * (1 + 3e4 / points)
    power[10] = -power[10]
    with pytest.raises(fit.FitError, match="positive"):
        fit.fit_noise(points, power)


# WAVEFORMS

def ramp_follower(rise_rate, fall_rate, low=0.6, high=1.3, start=1e-6, width=2.5e-6, stop=6e-6, spacing=2e-9):
    times = np.arange(0, stop + spacing / 2, spacing)
    sources = np.interp(times, [0, start, start + 2e-9, start + width, start + width + 2e-9, stop],
                        [low, low, high, high, low, low])
    outputs = np.full_like(times, low)
    for k in range(1, len(times)):
        target = sources[k]
        move = target - outputs[k - 1]
        limit = (rise_rate if move > 0 else fall_rate) * spacing
        outputs[k] = outputs[k - 1] + max(-limit, min(limit, move))
    return list(times), list(sources), list(outputs)


@pytest.mark.parametrize("rise, fall", [(2.5e6, 1.25e6), (1.25e6, 2.5e6)])
def test_slew_rates_in_both_orders(rise, fall):
    measured_rise, measured_fall = fit.slew_rates(*ramp_follower(rise, fall))
    assert measured_rise == pytest.approx(rise, rel=0.01)
    assert measured_fall == pytest.approx(fall, rel=0.01)


def test_output_that_does_not_follow_fails_the_slew_measure():
    times, sources, outputs = ramp_follower(2.5e6, 2.5e6)
    flat = [0.6] * len(times)
    with pytest.raises(fit.FitError, match="moved"):
        fit.slew_rates(times, sources, flat)


@pytest.mark.parametrize("model, transistor, expected", [
    ({"rise": 250e-9, "fall": 200e-9}, {"rise": 200e-9, "fall": 200e-9}, 25.0),
    ({"rise": 200e-9, "fall": 170e-9}, {"rise": 200e-9, "fall": 200e-9}, 15.0),
])
def test_settle_error_takes_the_worse_edge(model, transistor, expected):
    assert fit.settle_error(model, transistor) == pytest.approx(expected)


# FILES

def test_garbled_loop_file_fails():
    with pytest.raises(fit.WaveformError):
        fit.read_complex(CASES / "fit_loop_garbled.txt", ("out_re", "n1_re"), ("out_im", "n1_im"))


def test_garbled_operating_point_file_fails():
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_values(CASES / "fit_op_garbled.txt", ("offset", "supply"))


def test_missing_value_fails(tmp_path):
    path = tmp_path / "loop_op.txt"
    path.write_text("offset 1e-5\n")
    with pytest.raises(fit.FitError, match="supply"):
        fit.read_values(path, ("offset", "supply"))


def test_missing_header_exits_non_zero(tmp_path):
    environment = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_HEADER": str(tmp_path / "absent.spice"), "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "absent.spice is missing" in result.stderr
    assert result.stdout == ""


# THE COMPILED MODEL AGAINST THE FIT'S EQUATIONS

def model_parameters():
    return dict(NETWORK, offset=0.0, white_density=16e-9, flicker_corner=3e4, flicker_exponent=0.9,
                rise_current=20e-6, fall_current=10e-6, source_current=200e-6, sink_current=18e-3,
                n1_low=0.85, n1_high=1.1, bias_current=10e-6)


def run_model(folder, body):
    if not fit.OSDI.is_file():
        pytest.fail(f"{fit.OSDI} is missing; run make model")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {fit.OSDI}\n")
    (folder / "model_card.spice").write_text(fit.model_card(model_parameters()))
    (folder / "deck.sp").write_text(f"* model check\n.param vdd=3.3\n.include model_card.spice\n{body}\n.end\n")
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert not fit.SIMULATION_FAILURES.search(completed.stdout + completed.stderr)


def test_compiled_model_has_the_fit_equations(tmp_path):
    run_model(tmp_path, f"""vref vref 0 dc 0.65
cload out 0 {LOAD}
vprobe sense out dc 0 ac 1
{fit.MODEL.format(sense="sense")}
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1 100meg
let difference = v(vref) - v(sense)
let out_re = real(v(out) / difference)
let out_im = imag(v(out) / difference)
wrdata loop.txt out_re out_im
.endc""")
    points, (output,) = fit.read_complex(tmp_path / "loop.txt", ("out_re",), ("out_im",))
    expected, _ = fit.open_loop(NETWORK, points, LOAD)
    assert np.max(np.abs(output / expected - 1)) < 0.01


def test_compiled_model_slews_each_way_at_its_own_current(tmp_path):
    parameters = model_parameters()
    run_model(tmp_path, fit.step_deck("* slew", fit.MODEL, "", fit.LARGE_LOW, fit.LARGE_HIGH, "step.txt",
                                      **fit.LARGE_TIMES).split("\n", 1)[1].replace(".end\n", ""))
    rise, fall = fit.slew_rates(*fit.read_columns(tmp_path / "step.txt", ("time", "v(source)", "v(out)")))
    assert rise == pytest.approx(parameters["rise_current"] / parameters["cc"], rel=0.15)
    assert fall == pytest.approx(parameters["fall_current"] / parameters["cc"], rel=0.15)
