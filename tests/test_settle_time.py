import math
import pathlib
import subprocess
import sys

import pytest
from support import figures, load_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "settle_time.py"
CASES = ROOT / "tests" / "cases"

settle_time = load_script("settle_time")

BASE = 0.6
STEP = 0.1
RISE_MIDPOINT = 2.001e-6
FALL_MIDPOINT = 5.001e-6
END = 8e-6


def source_level(t):
    if t < 2e-6:
        return BASE
    if t < 2.002e-6:
        return BASE + STEP * (t - 2e-6) / 2e-9
    if t < 5e-6:
        return BASE + STEP
    if t < 5.002e-6:
        return BASE + STEP - STEP * (t - 5e-6) / 2e-9
    return BASE


def exponential(t, start, final, midpoint, tau):
    if t < midpoint:
        return start
    return final + (start - final) * math.exp(-(t - midpoint) / tau)


def follower(rise_tau, fall_tau, gain=1.0, bump=None):
    """Output that starts moving at each edge midpoint with its own time constant."""
    high = BASE + gain * STEP

    def output(t):
        if t < FALL_MIDPOINT:
            value = exponential(t, BASE, high, RISE_MIDPOINT, rise_tau)
        else:
            value = exponential(t, high, BASE, FALL_MIDPOINT, fall_tau)
        if bump is not None:
            start, width, height = bump
            if start <= t <= start + 2 * width:
                value += height * (1 - abs(t - start - width) / width)
        return value

    return output


def write_waveform(path, output, spacing=0.5e-9):
    count = int(round(END / spacing))
    lines = [" time            v(source)       v(out)         "]
    for k in range(count + 1):
        t = k * spacing
        lines.append(f" {t:.8e}  {source_level(t):.8e}  {output(t):.8e} ")
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(*arguments, folder=None):
    environment = {"PATH": "/usr/bin:/bin"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True,
                          text=True, env=environment)



# KNOWN ANSWERS

def test_first_order_settling_matches_tau_ln_200(tmp_path):
    write_waveform(tmp_path / "wave.txt", follower(40e-9, 40e-9))
    result = run_script("settle=wave.txt", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = 40 * math.log(STEP / 0.5e-3)
    assert values["settle_rise_ns"] == pytest.approx(expected, abs=0.5)
    assert values["settle_fall_ns"] == pytest.approx(expected, abs=0.5)
    assert values["settle_ns"] == pytest.approx(expected, abs=0.5)


def test_last_exit_counts_not_first_entry(tmp_path):
    # A 2 mV triangle from 300 to 320 ns after the rising midpoint leaves the band until 317.5 ns.
    bump = (RISE_MIDPOINT + 300e-9, 10e-9, 2e-3)
    write_waveform(tmp_path / "wave.txt", follower(20e-9, 20e-9, bump=bump))
    result = run_script("settle=wave.txt", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_rise_ns"] == pytest.approx(317.5, abs=0.5)
    assert values["settle_fall_ns"] == pytest.approx(20 * math.log(200), abs=0.5)


# WORST EDGE IN BOTH ORDERS

@pytest.mark.parametrize("rise_tau, fall_tau", [(30e-9, 60e-9), (60e-9, 30e-9)])
def test_worst_edge_is_the_slower_one(tmp_path, rise_tau, fall_tau):
    write_waveform(tmp_path / "wave.txt", follower(rise_tau, fall_tau))
    result = run_script("settle_5p=wave.txt", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    ln_200 = math.log(200)
    assert values["settle_5p_rise_ns"] == pytest.approx(rise_tau * 1e9 * ln_200, abs=0.5)
    assert values["settle_5p_fall_ns"] == pytest.approx(fall_tau * 1e9 * ln_200, abs=0.5)
    assert values["settle_5p_ns"] == pytest.approx(60 * ln_200, abs=0.5)


def test_two_runs_keep_their_own_names(tmp_path):
    write_waveform(tmp_path / "fast.txt", follower(20e-9, 20e-9))
    write_waveform(tmp_path / "slow.txt", follower(50e-9, 50e-9))
    result = run_script("settle=fast.txt", "settle_5p=slow.txt", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_ns"] == pytest.approx(20 * math.log(200), abs=0.5)
    assert values["settle_5p_ns"] == pytest.approx(50 * math.log(200), abs=0.5)


# BAD WAVEFORMS

def test_inverted_output_fails(tmp_path):
    write_waveform(tmp_path / "wave.txt", follower(40e-9, 40e-9, gain=-1.0))
    result = run_script("settle=wave.txt", folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_output_that_never_settles_fails(tmp_path):
    write_waveform(tmp_path / "wave.txt", follower(40e-9, 400e-9))
    result = run_script("settle=wave.txt", folder=tmp_path)
    assert result.returncode != 0
    assert "settled only" in result.stderr or "never entered" in result.stderr
    assert result.stdout == ""


def test_source_without_falling_edge_fails():
    times = [k * 1e-9 for k in range(4000)]
    sources = [BASE if t < 1e-6 else BASE + STEP for t in times]
    with pytest.raises(settle_time.SettleError, match="falling"):
        settle_time.settle_times(times, sources, sources, 0.5e-3, 500e-9, 1e-6)


# BAD FILES

def test_missing_file_fails(tmp_path):
    result = run_script("settle=absent.txt", folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["settle_garbled.txt", "settle_nan.txt"])
def test_garbled_file_fails(case):
    result = run_script(f"settle={case}", folder=CASES)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_column_fails(tmp_path):
    write_waveform(tmp_path / "wave.txt", follower(40e-9, 40e-9))
    result = run_script("--output", "v(sense)", "settle=wave.txt", folder=tmp_path)
    assert result.returncode != 0


def test_argument_without_name_fails(tmp_path):
    write_waveform(tmp_path / "wave.txt", follower(40e-9, 40e-9))
    result = run_script("wave.txt", folder=tmp_path)
    assert result.returncode != 0
