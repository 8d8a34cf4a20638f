import math
import subprocess
import sys

import pytest
from support import CASES, ROOT, figures

SCRIPT = ROOT / "scripts" / "chop_ripple.py"

VDD = 3.3
PERIOD = 100e-9
BUDGET = 0.5e-3
HEADER = " time  v(chopclk)  v(chopen)  v(source)  v(tm1)  v(tm0)  v(out)"


# SYNTHETIC RECORDS

def ramp(t, at, low, high, edge=2e-9):
    if t <= at:
        return low
    if t >= at + edge:
        return high
    return low + (high - low) * (t - at) / edge


def phase(t):
    """Place in the clock period, in units of 0.1 ns, free of rounding at the edges."""
    return round(t * 1e10) % round(PERIOD * 1e10)


def clock(t):
    tenths = phase(t)
    if tenths < 20:
        return VDD * tenths / 20
    if tenths < 500:
        return VDD
    if tenths < 520:
        return VDD * (1 - (tenths - 500) / 20)
    return 0.0


def square(t):
    """+1 while the clock is high, -1 while it is low, as a chopped offset at OUT."""
    return 1.0 if phase(t) < 500 else -1.0


def write_record(path, end, output, chop_on=1e-6, source=lambda t: 1.2, tm1=lambda t: 0.0, tm0=lambda t: 0.0,
                 spacing=1e-9):
    lines = [HEADER]
    for k in range(int(round(end / spacing)) + 1):
        t = k * spacing
        values = (t, clock(t), ramp(t, chop_on, 0.0, VDD), source(t), tm1(t), tm0(t), output(t))
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def decaying_ripple(start_pp, tau, chop_on=1e-6, floor_pp=0.0):
    def output(t):
        if t < chop_on:
            return 1.2
        swing = start_pp * math.exp(-(t - chop_on) / tau) + floor_pp
        return 1.2 + swing / 2 * square(t)

    return output


def run_script(*arguments, folder):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)})


def measured(*arguments, folder):
    result = run_script(*arguments, folder=folder)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout), result.stdout


# RIPPLE AND START

def test_start_is_where_the_decaying_ripple_enters_the_budget(tmp_path):
    # 4 mV peak to peak falling with 2 us reaches 0.5 mV after 2 ln 8 = 4.159 us.
    write_record(tmp_path / "run.txt", 12e-6, decaying_ripple(4e-3, 2e-6))
    values, _ = measured("--ripple", "run.txt", folder=tmp_path)
    assert values["start_us"] == pytest.approx(2 * math.log(8), abs=0.1)
    assert values["clock_mhz"] == pytest.approx(10, rel=1e-6)


def test_ripple_counts_the_twice_clock_component(tmp_path):
    # A 0.2 mV square plus a 0.05 mV sine at 2 f_ch peaks together once a period: 0.3 mV.
    def output(t):
        return 1.2 + 0.1e-3 * square(t) + 0.05e-3 * math.sin(4 * math.pi * t / PERIOD)

    write_record(tmp_path / "run.txt", 6e-6, output)
    values, _ = measured("--ripple", "run.txt", folder=tmp_path)
    assert values["ripple_mv"] == pytest.approx(0.3, abs=0.003)
    assert values["start_us"] < 0.1


def test_ripple_is_taken_at_the_end_of_the_quiet_window(tmp_path):
    # The reference steps at 10 us; the 1.2 mV left at that time is the figure, not the larger start.
    write_record(tmp_path / "run.txt", 14e-6, decaying_ripple(8e-3, 4e-6),
                 source=lambda t: ramp(t, 10e-6, 1.2, 1.3))
    values, _ = measured("--ripple", "run.txt", folder=tmp_path)
    expected = 8 * math.exp(-7.025e-6 / 4e-6)
    assert values["ripple_mv"] == pytest.approx(expected, rel=0.05)


def test_ripple_never_in_budget_gives_no_start(tmp_path):
    write_record(tmp_path / "run.txt", 8e-6, decaying_ripple(0.0, 1e-6, floor_pp=0.8e-3))
    values, text = measured("--ripple", "run.txt", folder=tmp_path)
    assert "start_us" not in values
    assert values["ripple_mv"] == pytest.approx(0.8, abs=0.005)
    assert "no start_us" in text


def test_start_needs_periods_in_budget_before_the_window_ends(tmp_path):
    # In budget only for the last 5 periods: not enough to call it settled.
    write_record(tmp_path / "run.txt", 8e-6, decaying_ripple(4e-3, 6.5e-6 / math.log(8)))
    values, text = measured("--ripple", "--hold-periods", "10", "run.txt", folder=tmp_path)
    assert "start_us" not in values
    assert "no start_us" in text and "ripple_mv" in values


# SETTLING

def stepped(rise_tau, fall_tau, ripple_pp=0.0, rise_at=4e-6, fall_at=7e-6, step=0.1):
    def output(t):
        level = 1.2
        if t >= rise_at + 1e-9:
            level = 1.2 + step * (1 - math.exp(-(t - rise_at - 1e-9) / rise_tau))
        if t >= fall_at + 1e-9:
            start = 1.2 + step * (1 - math.exp(-(fall_at - rise_at) / rise_tau))
            level = 1.2 + (start - 1.2) * math.exp(-(t - fall_at - 1e-9) / fall_tau)
        return level + ripple_pp / 2 * square(t)

    def source(t):
        return ramp(t, rise_at, 1.2, 1.2 + step) if t < fall_at else ramp(t, fall_at, 1.2 + step, 1.2)

    return output, source


@pytest.mark.parametrize("rise_tau, fall_tau", [(50e-9, 80e-9), (80e-9, 50e-9)])
def test_settling_is_tau_ln_step_over_band_for_each_edge(tmp_path, rise_tau, fall_tau):
    output, source = stepped(rise_tau, fall_tau)
    write_record(tmp_path / "run.txt", 10e-6, output, source=source)
    values, _ = measured("--steps", "run.txt", folder=tmp_path)
    ln_ratio = math.log(0.1 / 0.5e-3)
    assert values["settle_rise_ns"] == pytest.approx(rise_tau * 1e9 * ln_ratio, abs=1.5)
    assert values["settle_fall_ns"] == pytest.approx(fall_tau * 1e9 * ln_ratio, abs=1.5)
    assert values["settle_ns"] == pytest.approx(80 * ln_ratio, abs=1.5)


def test_settling_band_is_around_the_period_mean(tmp_path):
    # 0.4 mV of square ripple: the band is left when the exponential is 0.3 to 0.7 mV away.
    output, source = stepped(50e-9, 50e-9, ripple_pp=0.4e-3)
    write_record(tmp_path / "run.txt", 10e-6, output, source=source)
    values, _ = measured("--steps", "run.txt", folder=tmp_path)
    assert 50 * math.log(0.1 / 0.7e-3) - 2 <= values["settle_ns"] <= 50 * math.log(0.1 / 0.3e-3) + 2


def test_output_stepping_the_wrong_way_fails(tmp_path):
    output, source = stepped(50e-9, 50e-9, step=-0.1)
    _, up = stepped(50e-9, 50e-9)
    write_record(tmp_path / "run.txt", 10e-6, output, source=up)
    result = run_script("--steps", "run.txt", folder=tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "moved" in result.stderr


def test_edge_not_settled_on_its_plateau_gives_the_plateau(tmp_path):
    output, source = stepped(50e-9, 1e-6)
    write_record(tmp_path / "run.txt", 10e-6, output, source=source)
    values, text = measured("--steps", "run.txt", folder=tmp_path)
    assert values["settle_fall_ns"] == pytest.approx(3000, abs=2)
    assert "at least the plateau" in text


# WAKE-UP

def waking(band_tau, ripple_tau, sleep_at=3e-6, wake_at=8e-6):
    """OUT 20 mV off and 4 mV of ripple after the wake, each decaying with its own time constant."""
    def output(t):
        if t < wake_at:
            return 1.2
        age = t - wake_at
        return 1.2 + 20e-3 * math.exp(-age / band_tau) + 2e-3 * math.exp(-age / ripple_tau) * square(t)

    def tm1(t):
        return ramp(t, sleep_at, 0.0, VDD) if t < wake_at else ramp(t, wake_at, VDD, 0.0)

    def tm0(t):
        return tm1(t - 100e-9)

    return output, tm1, tm0


@pytest.mark.parametrize("band_tau, ripple_tau", [(0.5e-6, 0.2e-6), (0.2e-6, 0.8e-6)])
def test_wake_is_the_later_of_band_and_ripple(tmp_path, band_tau, ripple_tau):
    output, tm1, tm0 = waking(band_tau, ripple_tau)
    write_record(tmp_path / "run.txt", 16e-6, output, tm1=tm1, tm0=tm0)
    values, _ = measured("--wake", "run.txt", folder=tmp_path)
    # The band is left while the exponential plus the ripple's half swing exceeds 0.5 mV, and
    # the ripple is in budget once 4 mV e^(-t/tau) falls under 0.5 mV, to within a period.
    band_time = band_tau * math.log(20e-3 / 0.5e-3)
    ripple_time = ripple_tau * math.log(4e-3 / 0.5e-3)
    expected = max(band_time, ripple_time) * 1e6
    assert values["wake_us"] == pytest.approx(expected, abs=0.12)
    assert values["sleep_us"] == pytest.approx(4.9, abs=0.01)


def test_wake_not_settled_gives_the_record_after_the_wake(tmp_path):
    output, tm1, tm0 = waking(5e-6, 0.2e-6)
    write_record(tmp_path / "run.txt", 12e-6, output, tm1=tm1, tm0=tm0)
    values, text = measured("--wake", "run.txt", folder=tmp_path)
    assert values["wake_us"] == pytest.approx(4.0, abs=0.01)
    assert "at least" in text


def test_wake_without_mode_11_fails(tmp_path):
    write_record(tmp_path / "run.txt", 6e-6, decaying_ripple(1e-3, 1e-6))
    result = run_script("--wake", "run.txt", folder=tmp_path)
    assert result.returncode != 0 and result.stdout == ""


# OFFSET

@pytest.mark.parametrize("offset", [0.13e-3, -0.13e-3])
def test_offset_is_the_mean_over_whole_periods(tmp_path, offset):
    # 0.8 mV of square ripple averages out only over whole periods.
    write_record(tmp_path / "run.txt", 5e-6, lambda t: 1.2 + offset + 0.4e-3 * square(t))
    values, _ = measured("--offset-us", "2.03", "4.97", "run.txt", folder=tmp_path)
    assert values["offset_mv"] == pytest.approx(offset * 1e3, abs=0.002)


# FAILURES

def test_missing_file_fails(tmp_path):
    result = run_script("--ripple", "absent.txt", folder=tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_file_fails():
    result = run_script("--ripple", "--steps", "chop_garbled.txt", folder=CASES)
    assert result.returncode != 0 and result.stdout == ""


def test_missing_column_fails(tmp_path):
    write_record(tmp_path / "run.txt", 6e-6, decaying_ripple(1e-3, 1e-6))
    result = run_script("--ripple", "--output", "v(sense)", "run.txt", folder=tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_chopen_that_never_rises_fails(tmp_path):
    write_record(tmp_path / "run.txt", 6e-6, decaying_ripple(1e-3, 1e-6), chop_on=10e-6)
    result = run_script("--ripple", "run.txt", folder=tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_steps_without_a_step_fail(tmp_path):
    write_record(tmp_path / "run.txt", 6e-6, decaying_ripple(1e-3, 1e-6))
    result = run_script("--ripple", "--steps", "run.txt", folder=tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_nothing_to_measure_fails(tmp_path):
    write_record(tmp_path / "run.txt", 6e-6, decaying_ripple(1e-3, 1e-6))
    result = run_script("run.txt", folder=tmp_path)
    assert result.returncode != 0 and result.stdout == ""
