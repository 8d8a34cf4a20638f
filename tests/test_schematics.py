import re

import pytest
from schematic import check_leaf, device_notes, netlist_devices, read_schematic
from support import CASES, ROOT

# Each device's note is the text nearest its origin, within 200 units, and no two devices share one.
# The note's first line is the size: W/L in um with nf=N when there are fingers, W/L MF=N for a MIM
# array (W of a res_high_po is the model's width), or the value of a plain capacitor (5 fF).

XSCHEM = ROOT / "xschem"
NETLISTS = ROOT / "build" / "xschem"
LEAVES = sorted(path.stem for path in XSCHEM.glob("*.sch"))


def test_the_leaves_are_there():
    assert {"mf_bias", "mf_stage1", "mf_stage2", "mf_comp", "mf_switch", "mf_decoder", "mf_qualify"} <= set(LEAVES)


# LEAVES AGAINST THEIR NETLISTS
# The netlists are written by xschem in `make netlists`, which runs before pytest.

@pytest.mark.parametrize("leaf", LEAVES)
def test_leaf_netlists_with_the_sizes_its_notes_give(leaf):
    netlist = NETLISTS / f"{leaf}.spice"
    assert netlist.exists(), f"no netlist for {leaf}, run make netlists"
    assert check_leaf(XSCHEM / f"{leaf}.sch", netlist, leaf) == []


def size_label(leaf):
    texts = [fields[0] for tag, fields in read_schematic(XSCHEM / f"{leaf}.sym") if tag == "T"]
    return next((text for text in texts if re.fullmatch(r"N \S+  P \S+", text)), None)


GATES = [leaf for leaf in LEAVES if size_label(leaf)]


def test_the_gates_are_there():
    assert {"mf_inv_min", "mf_inv_drive", "mf_inv_late", "mf_nand2", "mf_nand3"} == set(GATES)


@pytest.mark.parametrize("gate", GATES)
def test_gate_symbol_shows_the_sizes_of_its_leaf(gate):
    shown = dict(part.split() for part in size_label(gate).split("  "))
    devices, _ = netlist_devices(NETLISTS / f"{gate}.spice", gate)
    for name, (model, parameters) in devices.items():
        kind = "N" if "nfet" in model else "P"
        assert f"{parameters['W']}/{parameters['L']}" == shown[kind], f"{gate}: {name}"


# THE CHECK ITSELF

def copy_of(leaf, tmp_path, edit=None):
    text = (XSCHEM / f"{leaf}.sch").read_text()
    if edit:
        assert edit[0] in text
        text = text.replace(edit[0], edit[1], 1)
    path = tmp_path / f"{leaf}.sch"
    path.write_text(text)
    return path


def test_every_device_of_the_bias_leaf_gets_its_own_note():
    notes = device_notes(XSCHEM / "mf_bias.sch")
    assert sorted(notes) == ["XM1", "XM2", "XM3", "XM4"]
    assert notes["XM1"][1].startswith("5/4\n")
    assert notes["XM3"][1].startswith("2/0.5\n")


def test_note_that_disagrees_with_the_device_fails(tmp_path):
    schematic = copy_of("mf_bias", tmp_path, ("T {5/4\n1:1 sink", "T {5/2\n1:1 sink"))
    problems = check_leaf(schematic, NETLISTS / "mf_bias.spice", "mf_bias")
    assert problems == ["XM2: note says L 2.0, netlist has 4.0"]


def test_fingers_left_out_of_a_note_fail(tmp_path):
    schematic = copy_of("mf_stage2", tmp_path, ("T {400/1 nf=20\n", "T {400/1\n"))
    problems = check_leaf(schematic, NETLISTS / "mf_stage2.spice", "mf_stage2")
    assert problems == ["XM6: note says nf 1.0, netlist has 20.0"]


def test_device_without_a_note_fails(tmp_path):
    schematic = copy_of("mf_bias", tmp_path, ("goes to VSS} -445 35 ", "goes to VSS} -445 535 "))
    problems = check_leaf(schematic, NETLISTS / "mf_bias.spice", "mf_bias")
    assert problems == ["XM3 has no note within 200"]


def test_device_missing_from_the_netlist_fails(tmp_path):
    schematic = copy_of("mf_bias", tmp_path)
    netlist = tmp_path / "mf_bias.spice"
    netlist.write_text("".join(line for line in (NETLISTS / "mf_bias.spice").read_text().splitlines(True)
                               if not line.startswith("XM3 ")))
    problems = check_leaf(schematic, netlist, "mf_bias")
    assert problems and problems[0].startswith("devices drawn")


def test_garbled_schematic_fails():
    with pytest.raises(ValueError, match="never closed"):
        check_leaf(CASES / "schematic_unclosed_brace.sch", NETLISTS / "mf_inv_min.spice", "mf_inv_min")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(OSError):
        check_leaf(tmp_path / "mf_bias.sch", NETLISTS / "mf_bias.spice", "mf_bias")


def test_netlist_without_the_leaf_fails(tmp_path):
    with pytest.raises(ValueError, match="no subcircuit"):
        check_leaf(XSCHEM / "mf_bias.sch", NETLISTS / "mf_comp.spice", "mf_bias")
