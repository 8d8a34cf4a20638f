import math

import pytest
from support import CASES, figures, load_script

chop_noise = load_script("chop_noise")

FOUR_KT = 4 * 1.380649e-23 * 300.15
PROBE_OHMS = 1e12
SWITCH_OHMS = 1000.0
PFET = "msky130_fd_pr__pfet_g5v0d10v5"
NFET = "msky130_fd_pr__nfet_g5v0d10v5"
PAIR = f"m.xdut.xcore.x1.xm1.{PFET}"
MIRROR = f"m.xdut.xcore.x1.xm3.{NFET}"
DUMMY = f"m.xdut.xcore.x1.xmd.{PFET}"
SECOND = f"m.xdut.xcore.x2.xm6.{NFET}"
SWITCH = f"m.xdut.xcore.x5.xms1.{NFET}"
CELLS = """* cells
.subckt mf_stage1 VDD VSS VBP GP GN DP DN DA DB MIR TAIL
XM1 DP GP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=60
XMD TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=60
XM3 DA MIR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=3 w=15
.ends
.subckt mf_stage2 VSS N1 OUT
XM6 OUT N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=40
.ends
.subckt mf_chop INP INN GP GN P1 P2 VSS
XMS1 GP P1 INP VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10
XMS2 GN P1 INN VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10
.ends
"""
CHOPPED = ("chopped xdut.xcore.x1 mf_stage1 GP,GN,MIR DP,DN,DA,DB\n"
           "chopped xdut.xcore mf_core GP,GN,MIR DP,DN,DA,DB\n")


# SYNTHETIC STATES

def frequencies(per_decade=20):
    return [10 ** (1 + step / per_decade) for step in range(5 * per_decade + 1)]


def write_raw(path, freq, vectors):
    names = list(vectors)
    lines = ["Title: bench", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(freq)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for point, frequency in enumerate(freq):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names]
    path.write_text("\n".join(lines) + "\n")


def device(vectors, name, freq, white, flicker):
    """A MOS device with a flat channel term and a flicker term of flicker V/rtHz at 1 Hz."""
    id_term = [white] * len(freq)
    flicker_term = [flicker / math.sqrt(f) for f in freq]
    vectors[f"onoise.{name}.id"] = id_term
    vectors[f"onoise.{name}.1overf"] = flicker_term
    vectors[f"onoise.{name}"] = [math.hypot(a, b) for a, b in zip(id_term, flicker_term)]


def write_state(folder, name, resistor=4e-9, pair_flicker=2e-6, second_flicker=1e-7):
    freq = frequencies()
    vectors = {"inoise_spectrum": [1e-9] * len(freq)}
    device(vectors, PAIR, freq, 5e-9, pair_flicker)
    device(vectors, MIRROR, freq, 3e-9, pair_flicker)
    device(vectors, DUMMY, freq, 0.0, 0.0)
    device(vectors, SECOND, freq, 1e-9, second_flicker)
    probe = math.sqrt(FOUR_KT / PROBE_OHMS) * SWITCH_OHMS
    vectors[f"onoise.{SWITCH}"] = [math.nan] * len(freq)
    vectors[f"onoise.{SWITCH}.id"] = [math.nan] * len(freq)
    vectors["onoise_rref"] = [resistor] * len(freq)
    vectors["onoise_rref_thermal"] = [resistor] * len(freq)
    vectors["onoise_rprobe_gp"] = [probe] * len(freq)
    vectors["onoise_rprobe_gp_thermal"] = [probe] * len(freq)
    vectors["onoise_spectrum"] = [math.nan] * len(freq)
    write_raw(folder / f"noise_{name}.raw", freq, vectors)
    (folder / f"switch_{name}.txt").write_text(
        f"probe_ohms {PROBE_OHMS:g}\n"
        f"channel chin xdut.xcore.x5 mf_chop INP GP {1 / SWITCH_OHMS:.6e} rprobe_gp\n"
        f"channel chin xdut.xcore mf_core INP GP {1 / SWITCH_OHMS:.6e} rprobe_gp\n")


def write_run(folder, first=None, second=None):
    write_state(folder, "state1", **(first or {}))
    write_state(folder, "state2", **(second or {}))
    (folder / "cells.spice").write_text(CELLS)
    (folder / "chopped.txt").write_text(CHOPPED)


def white_power(resistor=4e-9):
    # pair and mirror channel, M6 channel, the resistor and the switch as 4kT R
    return 25e-18 + 9e-18 + 1e-18 + resistor ** 2 + FOUR_KT * SWITCH_OHMS


def run(folder, capsys, *options):
    code = chop_noise.main(["--dir", str(folder), *options])
    return code, capsys.readouterr()


# KNOWN ANSWERS

def test_chopped_flicker_is_left_out_and_the_rest_kept(tmp_path, capsys):
    write_run(tmp_path)
    code, captured = run(tmp_path, capsys)
    assert code == 0, captured.err
    values = figures(captured.out)
    band = 1e4 - 10
    flicker_kept = 1e-14 * math.log(1e3)
    assert values["integrated_uv"] == pytest.approx(math.sqrt(white_power() * band + flicker_kept) * 1e6, rel=2e-3)
    assert values["density_nv"] == pytest.approx(math.sqrt(white_power() + 1e-14 / 1e5) * 1e9, rel=1e-3)
    chopped_flicker = 2 * 4e-12 * math.log(1e3)
    assert values["state1_unchopped_uv"] == pytest.approx(
        math.sqrt(white_power() * band + flicker_kept + chopped_flicker) * 1e6, rel=2e-3)


@pytest.mark.parametrize("first, second", [(4e-9, 12e-9), (12e-9, 4e-9)])
def test_the_worse_state_is_reported(tmp_path, capsys, first, second):
    write_run(tmp_path, {"resistor": first}, {"resistor": second})
    code, captured = run(tmp_path, capsys)
    assert code == 0, captured.err
    values = figures(captured.out)
    worse = math.sqrt(white_power(12e-9) + 1e-14 / 1e5) * 1e9
    better = math.sqrt(white_power(4e-9) + 1e-14 / 1e5) * 1e9
    assert values["density_nv"] == pytest.approx(worse, rel=1e-3)
    assert values["state1_density_nv"] == pytest.approx(worse if first > second else better, rel=1e-3)
    assert values["integrated_uv"] == max(values["state1_integrated_uv"], values["state2_integrated_uv"])


def test_spectrum_file_holds_both_curves(tmp_path, capsys):
    write_run(tmp_path)
    assert run(tmp_path, capsys)[0] == 0
    lines = (tmp_path / "chop_noise_spectrum.txt").read_text().splitlines()
    assert lines[0].split() == ["frequency", "chopped_v", "unchopped_v"]
    frequency, chopped, unchopped = map(float, lines[1].split())
    assert frequency == pytest.approx(10)
    assert unchopped ** 2 - chopped ** 2 == pytest.approx(2 * 4e-12 / 10, rel=1e-3)


# FAILURES

def test_missing_chopped_list_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "chopped.txt").unlink()
    code, captured = run(tmp_path, capsys)
    assert code == 1 and captured.out == ""


@pytest.mark.parametrize("text", ["chopped xdut.xcore.x1 mf_stage1 GP,GN,MIR\n", "flicker xdut a b c\n", ""])
def test_garbled_chopped_list_fails(tmp_path, capsys, text):
    write_run(tmp_path)
    (tmp_path / "chopped.txt").write_text(text)
    code, captured = run(tmp_path, capsys)
    assert code == 1 and captured.out == ""


def test_chopped_nets_that_match_no_device_fail(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "chopped.txt").write_text("chopped xdut.xcore.x1 mf_stage1 INP,INN OUT\n")
    code, captured = run(tmp_path, capsys)
    assert code == 1 and "no transistor" in captured.err


def test_missing_flicker_term_fails(tmp_path, capsys):
    write_run(tmp_path)
    raw = tmp_path / "noise_state2.raw"
    raw.write_text(raw.read_text().replace(f"onoise.{MIRROR}.1overf", f"onoise.{MIRROR}.1overf_gone"))
    code, captured = run(tmp_path, capsys)
    assert code == 1 and captured.out == ""


def test_switch_found_in_neither_view_fails(tmp_path, capsys):
    write_run(tmp_path)
    switches = tmp_path / "switch_state1.txt"
    switches.write_text(switches.read_text().replace("INP GP", "INN GP"))
    code, captured = run(tmp_path, capsys)
    assert code == 1 and "switch chin" in captured.err


def test_missing_state_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "noise_state2.raw").unlink()
    code, captured = run(tmp_path, capsys)
    assert code == 1 and captured.out == ""


def test_case_raw_without_values_fails(capsys):
    code, captured = run(CASES / "noise_no_values", capsys, "--state", "state1=truncated_noise.txt,switch_op.txt")
    assert code == 1 and captured.out == ""
