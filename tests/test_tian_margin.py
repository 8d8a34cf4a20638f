import cmath
import math
from pathlib import Path

import pytest
from support import figures, load_script

ROOT = Path(__file__).resolve().parents[1]
tian_margin = load_script("tian_margin")

F_POLE = 2 * math.pi * 10e6


# SYNTHETIC PROBE

def probe_readings(loop_gain, frequency, driver_impedance, load_impedance):
    """What the deck records for a driver of output impedance driver_impedance
    loaded by load_impedance, with loop_gain the true gain around the loop."""
    ratio = driver_impedance / load_impedance
    amplifier = loop_gain * (1 + ratio)
    vsense = 1 / (1 + amplifier + ratio)
    vout = vsense - 1
    common = driver_impedance / (1 + amplifier + ratio)
    iprobe = -common / load_impedance
    return vout, vsense, iprobe


def write_probe(folder, stem, loop, gm6=3e-3, rz=2000.0, cc=8e-12, points=40, extra=None):
    rows = []
    for step in range(8 * points + 1):
        frequency = 10 ** (1 + step / points)
        s = 2j * math.pi * frequency
        load = 1 / (1e-6 + s * 2e-12)
        vout, vsense, iprobe = probe_readings(loop(s), frequency, 10e3, load)
        rows.append((frequency, vout.real, vout.imag, vsense.real, vsense.imag, iprobe.real, iprobe.imag))
    with open(folder / f"{stem}.txt", "w") as handle:
        handle.write(" ".join(tian_margin.AC_COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(folder / f"{stem}_op.txt", "w") as handle:
        handle.write(f"gm6 = {gm6:.10e}\nrz = {rz:.10e}\ncc = {cc:.10e}\n")
        for name, value in (extra or {}).items():
            handle.write(f"{name} = {value:.10e}\n")


def two_pole(s):
    # Unity gain at the second pole, so the margin is 45 deg at 10 MHz.
    dominant = 2 * math.pi * 10
    return (math.sqrt(2) * F_POLE / dominant) / ((1 + s / dominant) * (1 + s / F_POLE))


def three_pole(s):
    # Phase reaches -180 deg at the double pole, where the gain is 1/4.
    dominant = 2 * math.pi * 10
    return (0.5 * F_POLE / dominant) / ((1 + s / dominant) * (1 + s / F_POLE) ** 2)



def run(folder, *probes, capsys):
    code = tian_margin.main(["--dir", str(folder), *probes])
    return code, capsys.readouterr()


# KNOWN ANSWERS

def test_two_pole_margin(tmp_path, capsys):
    write_probe(tmp_path, "tian", two_pole)
    code, captured = run(tmp_path, "tian", capsys=capsys)
    assert code == 0
    values = figures(captured.out)
    assert values["pm_deg"] == pytest.approx(45.0, abs=0.2)
    assert values["ugf_mhz"] == pytest.approx(10.0, rel=0.01)
    assert "phase stays above -180" in captured.out


def test_three_pole_gain_margin(tmp_path, capsys):
    write_probe(tmp_path, "tian", three_pole)
    code, captured = run(tmp_path, "tian", capsys=capsys)
    assert code == 0
    values = figures(captured.out)
    assert values["gm_db"] == pytest.approx(20 * math.log10(4), abs=0.1)
    # |T| = 1 where 2 x (1 + x^2) = 1, x = f / 10 MHz
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if 2 * middle * (1 + middle ** 2) < 1 else (low, middle)
    assert values["ugf_mhz"] == pytest.approx(10 * low, rel=0.01)
    assert values["pm_deg"] == pytest.approx(90 - 2 * math.degrees(math.atan(low)), abs=0.2)
    assert "phase stays above" not in captured.out


def test_zero_over_unity_frequency(tmp_path, capsys):
    write_probe(tmp_path, "tian", two_pole, gm6=2.5e-3, rz=1900.0, cc=8e-12)
    code, captured = run(tmp_path, "--zero", "tian", capsys=capsys)
    zero = 1 / (2 * math.pi * 8e-12 * (1900.0 - 400.0))
    values = figures(captured.out)
    assert code == 0
    assert values["z_mhz"] == pytest.approx(zero / 1e6, rel=1e-3)
    assert values["z_over_gbw"] == pytest.approx(zero / 10e6, rel=0.01)


def test_tagged_probes_keep_their_own_figures(tmp_path, capsys):
    write_probe(tmp_path, "tian_near", two_pole)
    write_probe(tmp_path, "tian_far", three_pole)
    code, captured = run(tmp_path, "--zero", "tian_near", "tian_far:far", capsys=capsys)
    values = figures(captured.out)
    assert code == 0
    assert values["pm_deg"] == pytest.approx(45.0, abs=0.2)
    assert values["gm_far_db"] == pytest.approx(12.04, abs=0.1)
    assert values["pm_far_deg"] > 40 and "ugf_far_mhz" in values and "z_over_gbw_far" in values


def test_pole_over_unity_frequency(tmp_path, capsys):
    write_probe(tmp_path, "tian", two_pole, extra={"mirror_pole": 45e6})
    code, captured = run(tmp_path, "--pole", "mirror_pole", "tian", capsys=capsys)
    values = figures(captured.out)
    assert code == 0
    assert values["mirror_pole_over_gbw"] == pytest.approx(4.5, rel=0.01)
    assert "z_mhz" not in values


def test_tagged_pole_keeps_its_tag(tmp_path, capsys):
    write_probe(tmp_path, "tian_far", two_pole, extra={"mirror_pole": 25e6})
    code, captured = run(tmp_path, "--pole", "mirror_pole", "tian_far:far", capsys=capsys)
    assert code == 0
    assert figures(captured.out)["mirror_pole_over_gbw_far"] == pytest.approx(2.5, rel=0.01)


def test_margins_alone_need_no_operating_point(tmp_path, capsys):
    write_probe(tmp_path, "tian", two_pole)
    (tmp_path / "tian_op.txt").unlink()
    code, captured = run(tmp_path, "tian", capsys=capsys)
    values = figures(captured.out)
    assert code == 0
    assert values["pm_deg"] == pytest.approx(45.0, abs=0.2)
    assert not {"z_mhz", "z_over_gbw"} & set(values)


def test_driver_impedance_is_removed():
    # Voltage injection alone is wrong when the driver has output impedance.
    s = 2j * math.pi * 10e6
    load = 1 / (1e-6 + s * 2e-12)
    vout, vsense, iprobe = probe_readings(two_pole(s), 10e6, 10e3, load)
    gain = tian_margin.tian_gain(vout, vsense, iprobe)
    assert abs(gain - two_pole(s)) < 1e-9 * abs(two_pole(s))
    assert abs(-vout / vsense - two_pole(s)) > 0.5 * abs(two_pole(s))


# WORST OF SEVERAL CROSSINGS

def gains_from(magnitudes, phases):
    return [magnitude * cmath.exp(1j * math.radians(phase)) for magnitude, phase in zip(magnitudes, phases)]


@pytest.mark.parametrize("first, second", [(-100.0, -150.0), (-150.0, -100.0)])
def test_phase_margin_takes_worst_unity_crossing(first, second):
    frequency = [1, 2, 3, 4, 5, 6, 7, 8]
    magnitudes = [100, 10, 0.5, 0.5, 2, 2, 0.1, 0.1]
    phases = [-10, first, first, -120, -120, second, second, second]
    result = tian_margin.margins(frequency, gains_from(magnitudes, phases))
    assert result["pm_deg"] == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.5, 0.1), (0.1, 0.5)])
def test_gain_margin_takes_worst_phase_crossing(first, second):
    frequency = [1, 2, 3, 4, 5, 6, 7, 8]
    magnitudes = [100, 0.5, first, first, 0.05, second, second, 0.01]
    phases = [-10, -90, -170, -190, -300, -530, -550, -600]
    result = tian_margin.margins(frequency, gains_from(magnitudes, phases))
    assert result["gm_db"] == pytest.approx(-20 * math.log10(0.5), abs=1e-6)


# FAILURES

def test_positive_feedback_fails():
    frequency = [1, 10, 100]
    with pytest.raises(tian_margin.MeasureError):
        tian_margin.margins(frequency, [-100, -10 + 1j, -0.1 + 0.1j])


def test_gain_above_unity_at_top_fails():
    with pytest.raises(tian_margin.MeasureError):
        tian_margin.margins([1, 10, 100], [100, 30 - 5j, 5 - 5j])


def test_missing_file_fails(tmp_path, capsys):
    code, captured = run(tmp_path, "tian", capsys=capsys)
    assert code == 1 and "=" not in captured.out


def test_missing_operating_point_fails(tmp_path, capsys):
    write_probe(tmp_path, "tian", two_pole)
    (tmp_path / "tian_op.txt").write_text("gm6 = 3e-3\nrz = 2000\n")
    code, captured = run(tmp_path, "--zero", "tian", capsys=capsys)
    assert code == 1 and captured.out == ""


@pytest.mark.parametrize("option", [["--zero"], ["--pole", "mirror_pole"]])
def test_absent_operating_point_fails_when_asked(tmp_path, capsys, option):
    write_probe(tmp_path, "tian", two_pole, extra={"mirror_pole": 45e6})
    (tmp_path / "tian_op.txt").unlink()
    code, captured = run(tmp_path, *option, "tian", capsys=capsys)
    assert code == 1 and captured.out == ""


@pytest.mark.parametrize("value", ["-45e6", "0", "fast"])
def test_bad_pole_fails(tmp_path, capsys, value):
    write_probe(tmp_path, "tian", two_pole)
    with open(tmp_path / "tian_op.txt", "a") as handle:
        handle.write(f"mirror_pole = {value}\n")
    code, captured = run(tmp_path, "--pole", "mirror_pole", "tian", capsys=capsys)
    assert code == 1 and captured.out == ""


def test_pole_absent_from_operating_point_fails(tmp_path, capsys):
    write_probe(tmp_path, "tian", two_pole)
    code, captured = run(tmp_path, "--pole", "mirror_pole", "tian", capsys=capsys)
    assert code == 1 and captured.out == ""


@pytest.mark.parametrize("damage", ["nan", "garbage", "drop_field"])
def test_garbled_data_fails(tmp_path, capsys, damage):
    write_probe(tmp_path, "tian", two_pole)
    path = tmp_path / "tian.txt"
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    if damage == "nan":
        fields[2] = "nan"
    elif damage == "garbage":
        fields[2] = "1.2.3e"
    else:
        fields.pop()
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, captured = run(tmp_path, "tian", capsys=capsys)
    assert code == 1 and captured.out == ""


def test_case_file_without_header_fails(capsys):
    code, captured = run(ROOT / "tests" / "cases" / "tian_no_header", "tian", capsys=capsys)
    assert code == 1 and captured.out == ""


def test_failed_far_probe_prints_nothing(tmp_path, capsys):
    write_probe(tmp_path, "tian_near", two_pole)
    code, captured = run(tmp_path, "tian_near", "tian_far:far", capsys=capsys)
    assert code == 1 and captured.out == ""
