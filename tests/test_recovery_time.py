import math
import pathlib
import subprocess
import sys

import pytest
from support import CASES, figures

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "recovery_time.py"

EDGE = 2e-6
END = 12e-6
BAND = 0.5e-3


def approach(start_level, final, tau, begin=EDGE):
    def output(t):
        if t < begin:
            return start_level
        return final + (start_level - final) * math.exp(-(t - begin) / tau)

    return output


def write_waveform(path, output, spacing=1e-9):
    lines = [" time            v(out)         "]
    for k in range(int(round(END / spacing)) + 1):
        t = k * spacing
        lines.append(f" {t:.8e}  {output(t):.8e} ")
    path.write_text("\n".join(lines) + "\n")


def run_script(*arguments, folder):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)})


# KNOWN ANSWERS

@pytest.mark.parametrize("start_level, final", [(0.0, 0.95), (1.95, 0.95)])
def test_exponential_recovery_is_tau_ln_step_over_band(tmp_path, start_level, final):
    write_waveform(tmp_path / "wave.txt", approach(start_level, final, 100e-9))
    result = run_script("--start-us", "2", "wake=wave.txt", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = 100e-3 * math.log(abs(start_level - final) / BAND)
    assert values["wake_us"] == pytest.approx(expected, abs=0.002)
    assert values["wake_exit_us"] == pytest.approx(2 + expected, abs=0.002)


def test_time_counts_from_the_given_instant(tmp_path):
    write_waveform(tmp_path / "wave.txt", approach(0.0, 0.95, 100e-9))
    result = run_script("--start-us", "2.5", "wake=wave.txt", folder=tmp_path)
    values = figures(result.stdout)
    assert values["wake_us"] == pytest.approx(100e-3 * math.log(0.95 / BAND) - 0.5, abs=0.002)


def test_output_settled_before_the_start_takes_no_time(tmp_path):
    write_waveform(tmp_path / "wave.txt", approach(0.0, 0.95, 100e-9))
    result = run_script("--start-us", "5", "startup=wave.txt", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["startup_us"] == 0
    assert values["startup_exit_us"] == pytest.approx(2 + 0.1 * math.log(0.95 / BAND), abs=0.002)


def test_late_excursion_is_the_last_exit(tmp_path):
    settled = approach(0.0, 0.95, 50e-9)

    def output(t):
        # A 2 mV triangle peaking at 4 us is outside the band from 3.9925 to 4.0075 us.
        return settled(t) + max(0.0, 2e-3 * (1 - abs(t - 4e-6) / 10e-9))

    write_waveform(tmp_path / "wave.txt", output, spacing=0.5e-9)
    result = run_script("--start-us", "2", "wake=wave.txt", folder=tmp_path)
    assert figures(result.stdout)["wake_us"] == pytest.approx(2.0075, abs=0.001)


# WORST OF TWO RUNS

@pytest.mark.parametrize("first, second", [(60e-9, 120e-9), (120e-9, 60e-9)])
def test_worst_is_the_slower_run(tmp_path, first, second):
    write_waveform(tmp_path / "first.txt", approach(0.0, 0.95, first))
    write_waveform(tmp_path / "second.txt", approach(0.0, 0.95, second))
    result = run_script("--start-us", "2", "--worst", "wake", "wake_a=first.txt", "wake_b=second.txt",
                        folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    ln_ratio = math.log(0.95 / BAND)
    assert values["wake_a_us"] == pytest.approx(first * 1e6 * ln_ratio, abs=0.002)
    assert values["wake_b_us"] == pytest.approx(second * 1e6 * ln_ratio, abs=0.002)
    assert values["wake_us"] == pytest.approx(0.12 * ln_ratio, abs=0.002)


# FAILURES

def test_output_that_never_settles_fails(tmp_path):
    write_waveform(tmp_path / "wave.txt", approach(0.0, 0.95, 2e-6))
    result = run_script("--start-us", "2", "wake=wave.txt", folder=tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_flat_output_fails(tmp_path):
    write_waveform(tmp_path / "wave.txt", lambda t: 0.95)
    result = run_script("--start-us", "2", "wake=wave.txt", folder=tmp_path)
    assert result.returncode != 0 and "never left" in result.stderr


def test_start_outside_the_record_fails(tmp_path):
    write_waveform(tmp_path / "wave.txt", approach(0.0, 0.95, 100e-9))
    result = run_script("--start-us", "20", "wake=wave.txt", folder=tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run_script("--start-us", "2", "wake=absent.txt", folder=tmp_path)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("case", ["recovery_garbled.txt", "recovery_nan.txt"])
def test_garbled_file_fails(case):
    result = run_script("--start-us", "0", f"wake={case}", folder=CASES)
    assert result.returncode != 0 and result.stdout == ""


def test_missing_column_fails(tmp_path):
    write_waveform(tmp_path / "wave.txt", approach(0.0, 0.95, 100e-9))
    result = run_script("--start-us", "2", "--output", "v(sense)", "wake=wave.txt", folder=tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_one_failed_run_prints_nothing(tmp_path):
    write_waveform(tmp_path / "good.txt", approach(0.0, 0.95, 100e-9))
    result = run_script("--start-us", "2", "--worst", "wake", "wake_a=good.txt", "wake_b=absent.txt",
                        folder=tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_argument_without_name_fails(tmp_path):
    write_waveform(tmp_path / "wave.txt", approach(0.0, 0.95, 100e-9))
    result = run_script("--start-us", "2", "wave.txt", folder=tmp_path)
    assert result.returncode != 0


def test_start_is_required(tmp_path):
    write_waveform(tmp_path / "wave.txt", approach(0.0, 0.95, 100e-9))
    result = run_script("wake=wave.txt", folder=tmp_path)
    assert result.returncode != 0
