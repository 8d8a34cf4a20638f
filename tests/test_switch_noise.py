import math
from pathlib import Path

import pytest
from support import figures, load_script

ROOT = Path(__file__).resolve().parents[1]
switch_noise = load_script("switch_noise")

FOUR_KT = 4 * 1.380649e-23 * 300.15
PROBE_OHMS = 1e12
SWITCH_OHMS = 500.0
POLE = 1e5
NMOS = "m.xdut.xsw.xmnr.msky130_fd_pr__nfet_g5v0d10v5"
OFF_NMOS = "m.xdut.xsw.xmni.msky130_fd_pr__nfet_g5v0d10v5"
SWITCH_CELL = """* switch bank
.subckt mf_switch VDD VSS VREF ATB INP EN_REF EN_IN
XMNR INP EN_REF VREF VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as=1.45 sa=0
XMNI INP EN_IN ATB VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1
XRISO ATB VREF VSS sky130_fd_pr__res_high_po_1p41 l=56.86
.ends
"""


# SYNTHETIC RUN

def frequencies(per_decade=20):
    return [10 ** (1 + step / per_decade) for step in range(5 * per_decade + 1)]


def transfer_power(frequency):
    # A current across the switch reaches the output through its own resistance and one pole.
    return SWITCH_OHMS ** 2 / (1 + (frequency / POLE) ** 2)


def write_raw(path, freq, vectors):
    names = list(vectors)
    lines = [
        "Title: bench",
        "Date: today",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        f"No. Points: {len(freq)}",
        "Variables:",
        "\t0\tfrequency\tfrequency grid=3",
    ]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for point, frequency in enumerate(freq):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def bare_switch(folder, switch_kit=1e-10, resistor=4e-9, flicker=0.0, extra=None):
    """S_REF, one NMOS of SWITCH_OHMS, behind a flat resistor noise of resistor V/rtHz,
    plus flicker V/rtHz at 1 Hz falling as 1/sqrt(f) and an S_IN that is off."""
    freq = frequencies()
    probe = [math.sqrt(FOUR_KT / PROBE_OHMS * transfer_power(f)) for f in freq]
    vectors = {
        "inoise_spectrum": [1e-9] * len(freq),
        f"onoise.{NMOS}": [switch_kit] * len(freq),
        f"onoise.{NMOS}.id": [switch_kit] * len(freq),
        f"onoise.{NMOS}.1overf": [0.0] * len(freq),
        f"onoise.{OFF_NMOS}": [1e-12] * len(freq),
        f"onoise.{OFF_NMOS}.id": [1e-12] * len(freq),
        "onoise.m.xdut.xamp.xm1.msky130_fd_pr__pfet_g5v0d10v5": [flicker / math.sqrt(f) for f in freq],
        "onoise_rref": [resistor] * len(freq),
        "onoise_rref_thermal": [resistor] * len(freq),
        "onoise_rprobe_sw": probe,
        "onoise_rprobe_sw_thermal": probe,
    }
    if extra:
        vectors.update(extra)
    devices = ["onoise." + NMOS, "onoise." + OFF_NMOS, "onoise.m.xdut.xamp.xm1.msky130_fd_pr__pfet_g5v0d10v5",
               "onoise_rref", "onoise_rprobe_sw"]
    vectors["onoise_spectrum"] = [
        math.sqrt(sum(vectors[name][index] ** 2 for name in devices)) for index in range(len(freq))
    ]
    write_raw(folder / "noise_density.raw", freq, vectors)
    (folder / "cells.spice").write_text(SWITCH_CELL)
    (folder / "switch_op.txt").write_text(
        f"probe_ohms {PROBE_OHMS:g}\n"
        f"channel sref xdut.xsw mf_switch VREF INP {1 / SWITCH_OHMS:.6e} rprobe_sw\n"
    )
    return freq


def extracted_fingers(folder):
    """The same run with S_REF drawn as two renumbered fingers on pieces of its nets."""
    raw = folder / "noise_density.raw"
    _, vectors = switch_noise.read_raw(raw)
    freq = vectors.pop("frequency")
    renamed = {}
    for name, values in vectors.items():
        if NMOS in name:
            for finger in ("x0", "x3"):
                renamed[name.replace("xmnr", finger)] = [value / math.sqrt(2) for value in values]
        else:
            renamed[name.replace("xmni", "x1")] = values
    write_raw(raw, freq, renamed)
    (folder / "cells.spice").write_text(
        ".subckt mf_switch VDD VSS VREF ATB INP EN_REF EN_IN\n"
        "X0 INP__label2xt4 EN_REF__label6xt0 VREF VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 w=5 l=0.5\n"
        "X1 INP EN_IN ATB__label3xt1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 w=5 l=0.5\n"
        "X3 VREF__label0xt2 EN_REF__label6xt1 INP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 w=5 l=0.5\n"
        ".ends\n")


def run(folder, capsys, *options):
    code = switch_noise.main(["--dir", str(folder), *options])
    return code, capsys.readouterr()


# KNOWN ANSWERS

def test_switch_noise_is_4kt_over_r_through_its_transfer(tmp_path, capsys):
    bare_switch(tmp_path)
    code, captured = run(tmp_path, capsys)
    values = figures(captured.out)
    switch = FOUR_KT / SWITCH_OHMS * transfer_power(1e5)
    assert code == 0
    assert values["sref_4ktg_nv"] == pytest.approx(math.sqrt(switch) * 1e9, rel=1e-3)
    assert values["density_nv"] == pytest.approx(math.sqrt(16e-18 + 1e-24 + switch) * 1e9, rel=1e-3)
    assert values["sref_kit_nv"] == pytest.approx(0.1, rel=1e-3)


def test_extracted_fingers_are_found_by_their_nets(tmp_path, capsys):
    bare_switch(tmp_path)
    code, captured = run(tmp_path, capsys)
    assert code == 0
    schematic = figures(captured.out)
    extracted_fingers(tmp_path)
    code, captured = run(tmp_path, capsys)
    assert code == 0
    values = figures(captured.out)
    for name in ("density_nv", "sref_4ktg_nv", "sref_kit_nv"):
        assert values[name] == pytest.approx(schematic[name], rel=1e-6)
    assert "x1.msky130" in captured.out and "x0.msky130" not in captured.out


def test_the_switch_off_beside_it_is_kept(tmp_path, capsys):
    bare_switch(tmp_path, extra={f"onoise.{OFF_NMOS}": [3e-9] * 101, f"onoise.{OFF_NMOS}.id": [3e-9] * 101})
    code, captured = run(tmp_path, capsys)
    switch = FOUR_KT / SWITCH_OHMS * transfer_power(1e5)
    assert code == 0
    assert figures(captured.out)["density_nv"] == pytest.approx(math.sqrt(25e-18 + switch) * 1e9, rel=1e-3)


def test_one_device_switch_line(tmp_path, capsys):
    bare_switch(tmp_path)
    (tmp_path / "switch_op.txt").write_text(
        f"probe_ohms {PROBE_OHMS:g}\nswitch sref {NMOS} {1 / SWITCH_OHMS:.6e} rprobe_sw\n")
    (tmp_path / "cells.spice").unlink()
    code, captured = run(tmp_path, capsys)
    switch = FOUR_KT / SWITCH_OHMS * transfer_power(1e5)
    assert code == 0
    assert figures(captured.out)["sref_4ktg_nv"] == pytest.approx(math.sqrt(switch) * 1e9, rel=1e-3)


def test_cells_from_the_command_bench_netlist(tmp_path, capsys, monkeypatch):
    bare_switch(tmp_path)
    netlist = tmp_path / "netlist.spice"
    (tmp_path / "cells.spice").rename(netlist)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert run(tmp_path, capsys)[0] == 0


def test_integrated_noise_of_white_and_flicker(tmp_path, capsys):
    bare_switch(tmp_path, flicker=1e-6)
    code, captured = run(tmp_path, capsys)
    switch = FOUR_KT / SWITCH_OHMS * SWITCH_OHMS ** 2 * POLE * (math.atan(1e6 / POLE) - math.atan(10 / POLE))
    power = 16e-18 * (1e6 - 10) + 1e-12 * math.log(1e5) + switch
    assert code == 0
    assert figures(captured.out)["integrated_uv"] == pytest.approx(math.sqrt(power) * 1e6, rel=5e-3)


def test_kit_nan_in_a_switch_is_replaced(tmp_path, capsys):
    bare_switch(tmp_path, switch_kit=math.nan)
    code, captured = run(tmp_path, capsys)
    values = figures(captured.out)
    assert code == 0
    assert "sref_kit_nv" not in values and "not a number" in captured.out
    assert values["density_nv"] == pytest.approx(math.sqrt(16e-18 + 1e-24 + FOUR_KT * 250) * 1e9, rel=1e-3)


def test_top_level_and_subcircuit_names_split_into_devices():
    vectors = {
        "onoise_rref": [1.0], "onoise_rref_thermal": [1.0], "onoise_rref_far": [2.0],
        "onoise.m.x1.xm1.msky": [3.0], "onoise.m.x1.xm1.msky.id": [3.0], "onoise_spectrum": [1.0],
    }
    assert sorted(switch_noise.device_totals(vectors)) == ["m.x1.xm1.msky", "rref", "rref_far"]


def test_terms_that_miss_the_total_fail(tmp_path, capsys):
    freq = bare_switch(tmp_path)
    raw = tmp_path / "noise_density.raw"
    _, vectors = switch_noise.read_raw(raw)
    vectors.pop("frequency")
    vectors["onoise_rb"] = [2e-9] * len(freq)
    write_raw(raw, freq, vectors)
    code, captured = run(tmp_path, capsys)
    assert code == 1 and "do not add up" in captured.err


def test_ranking_order(tmp_path, capsys):
    for low, high in ((1e-9, 3e-9), (3e-9, 1e-9)):
        freq = frequencies()
        folder = tmp_path / f"case_{low:g}"
        folder.mkdir()
        bare_switch(folder, resistor=low, extra={"onoise_rb": [high] * len(freq)})
        raw = folder / "noise_density.raw"
        _, vectors = switch_noise.read_raw(raw)
        vectors.pop("frequency")
        vectors["onoise_spectrum"] = [math.sqrt(value ** 2 + high ** 2) for value in vectors["onoise_spectrum"]]
        write_raw(raw, freq, vectors)
        code, captured = run(folder, capsys)
        notes = [line for line in captured.out.splitlines() if line.startswith("note:") and "gives" in line]
        assert code == 0
        assert notes[0].split()[1] == ("rb" if high > low else "rref")


# A logic block's NMOS that is on with no current gets a NaN term from the kit, and a
# quiet prefix leaves it out; the same device outside the prefix still fails.
def test_quiet_prefix_leaves_out_a_logic_device(tmp_path, capsys):
    gate = "m.xdut.xdecoder.x2.msky130_fd_pr__nfet_g5v0d10v5"
    bare_switch(tmp_path, extra={f"onoise.{gate}": [math.nan] * 101, f"onoise.{gate}.id": [math.nan] * 101})
    code, captured = run(tmp_path, capsys, "--quiet", "m.xdut.xdecoder.")
    switch = FOUR_KT / SWITCH_OHMS * transfer_power(1e5)
    assert code == 0
    assert figures(captured.out)["density_nv"] == pytest.approx(math.sqrt(16e-18 + switch) * 1e9, rel=1e-3)
    assert "1 logic devices" in captured.out
    code, captured = run(tmp_path, capsys, "--quiet", "m.xdut.xbias.")
    assert code == 1 and "xdecoder" in captured.err


def test_quiet_prefix_keeps_a_finite_logic_device(tmp_path, capsys):
    gate = "m.xdut.xdecoder.x3.msky130_fd_pr__pfet_g5v0d10v5"
    freq = bare_switch(tmp_path, extra={f"onoise.{gate}": [3e-9] * 101})
    raw = tmp_path / "noise_density.raw"
    _, vectors = switch_noise.read_raw(raw)
    vectors.pop("frequency")
    vectors["onoise_spectrum"] = [math.sqrt(value ** 2 + 9e-18) for value in vectors["onoise_spectrum"]]
    write_raw(raw, freq, vectors)
    code, captured = run(tmp_path, capsys, "--quiet", "m.xdut.xdecoder.")
    switch = FOUR_KT / SWITCH_OHMS * transfer_power(1e5)
    assert code == 0 and "left out" not in captured.out
    assert figures(captured.out)["density_nv"] == pytest.approx(math.sqrt(25e-18 + switch) * 1e9, rel=1e-3)


def test_quiet_gate_net_leaves_out_the_devices_it_drives(tmp_path, capsys):
    inverter = "m.xdut.xsw.xmi1n.msky130_fd_pr__nfet_g5v0d10v5"
    bare_switch(tmp_path, extra={f"onoise.{inverter}": [math.nan] * 101})
    cells = (tmp_path / "cells.spice").read_text().replace(
        ".ends", "XMI1N HEADB HD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1\n.ends")
    (tmp_path / "cells.spice").write_text(cells)
    switches = tmp_path / "switch_op.txt"
    plain = switches.read_text()
    switches.write_text(plain + "quiet xdut.xcore mf_core HD\nquiet xdut.xsw mf_switch HD\n")
    code, captured = run(tmp_path, capsys)
    switch = FOUR_KT / SWITCH_OHMS * transfer_power(1e5)
    assert code == 0
    assert figures(captured.out)["density_nv"] == pytest.approx(math.sqrt(16e-18 + switch) * 1e9, rel=1e-3)
    switches.write_text(plain + "quiet xdut.xsw mf_switch HEADB\n")
    code, captured = run(tmp_path, capsys)
    assert code == 1 and "quiet" in captured.err
    switches.write_text(plain + "quiet xdut.xsw mf_switch\n")
    code, captured = run(tmp_path, capsys)
    assert code == 1 and "cannot read" in captured.err


# FAILURES

def test_nan_outside_the_switches_fails(tmp_path, capsys):
    bare_switch(tmp_path, extra={"onoise_rbad": [math.nan] * 101})
    code, captured = run(tmp_path, capsys)
    assert code == 1 and captured.out == ""
    assert "rbad" in captured.err


def test_missing_files_fail(tmp_path, capsys):
    bare_switch(tmp_path)
    (tmp_path / "switch_op.txt").unlink()
    assert run(tmp_path, capsys)[0] == 1
    bare_switch(tmp_path)
    (tmp_path / "noise_density.raw").unlink()
    assert run(tmp_path, capsys)[0] == 1


def test_truncated_raw_fails(tmp_path, capsys):
    bare_switch(tmp_path)
    raw = tmp_path / "noise_density.raw"
    lines = raw.read_text().splitlines()
    raw.write_text("\n".join(lines[:-20]) + "\n")
    code, captured = run(tmp_path, capsys)
    assert code == 1 and captured.out == ""


@pytest.mark.parametrize("old, new", [("e-09", "x-09"), ("No. Points: 101", "No. Points: many")])
def test_garbled_raw_fails(tmp_path, capsys, old, new):
    bare_switch(tmp_path)
    raw = tmp_path / "noise_density.raw"
    raw.write_text(raw.read_text().replace(old, new, 1))
    code, captured = run(tmp_path, capsys)
    assert code == 1 and captured.out == ""


def test_probe_without_transfer_fails(tmp_path, capsys):
    bare_switch(tmp_path, extra={"onoise_rprobe_sw": [0.0] * 101})
    code, captured = run(tmp_path, capsys)
    assert code == 1 and "no transfer" in captured.err


def test_unknown_switch_device_fails(tmp_path, capsys):
    bare_switch(tmp_path)
    op = tmp_path / "switch_op.txt"
    op.write_text(op.read_text() + "switch decoder m.xdut.xsw.xmq.msky130_fd_pr__pfet_g5v0d10v5 1e-3 rprobe_sw\n")
    code, captured = run(tmp_path, capsys)
    assert code == 1 and "xmq" in captured.err


@pytest.mark.parametrize("nets", ["VREF ATB", "VREF OUT"])
def test_channel_on_nets_no_switch_joins_fails(tmp_path, capsys, nets):
    bare_switch(tmp_path)
    op = tmp_path / "switch_op.txt"
    op.write_text(op.read_text().replace("VREF INP", nets))
    code, captured = run(tmp_path, capsys)
    assert code == 1 and "no transistor" in captured.err


def test_channel_without_cells_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    bare_switch(tmp_path)
    (tmp_path / "cells.spice").unlink()
    code, captured = run(tmp_path, capsys)
    assert code == 1 and "cells.spice" in captured.err


def test_cells_without_the_switch_cell_fails(tmp_path, capsys):
    bare_switch(tmp_path)
    (tmp_path / "cells.spice").write_text(SWITCH_CELL.replace("mf_switch", "mf_other"))
    code, captured = run(tmp_path, capsys)
    assert code == 1 and "no subcircuit mf_switch" in captured.err


@pytest.mark.parametrize("extra", ["xdut.xsw.xleaf mf_leaf VREF INP", "xdut.xsw mf_switch VREF ATB"])
def test_a_channel_form_that_finds_no_switch_is_skipped(tmp_path, capsys, extra):
    # The first names a leaf missing from the netlist, the second a cell with no switch on those nets.
    bare_switch(tmp_path)
    code, captured = run(tmp_path, capsys)
    single = figures(captured.out)
    op = tmp_path / "switch_op.txt"
    op.write_text(op.read_text() + f"channel sref {extra} {1 / SWITCH_OHMS:.6e} rprobe_sw\n")
    code, captured = run(tmp_path, capsys)
    assert code == 0
    assert figures(captured.out) == single


def test_a_channel_whose_forms_are_all_missing_fails(tmp_path, capsys):
    bare_switch(tmp_path)
    op = tmp_path / "switch_op.txt"
    op.write_text(op.read_text().replace("mf_switch", "mf_other")
                  + f"channel sref xdut.xsw.xleaf mf_leaf VREF INP {1 / SWITCH_OHMS:.6e} rprobe_sw\n")
    code, captured = run(tmp_path, capsys)
    assert code == 1 and "no subcircuit mf_other" in captured.err


@pytest.mark.parametrize("line", ["switch sref only three", "probe_ohms nan", "switch sref dev -1e-3 rprobe_sw",
                                  "channel sref xdut.xsw mf_switch VREF INP nan rprobe_sw",
                                  "channel sref xdut.xsw mf_switch VREF INP"])
def test_garbled_switch_list_fails(tmp_path, capsys, line):
    bare_switch(tmp_path)
    op = tmp_path / "switch_op.txt"
    op.write_text(op.read_text() + line + "\n")
    assert run(tmp_path, capsys)[0] == 1


def test_case_raw_without_values_fails(capsys):
    code, captured = run(ROOT / "tests" / "cases" / "noise_no_values", capsys, "--noise", "truncated_noise.txt")
    assert code == 1 and captured.out == ""
