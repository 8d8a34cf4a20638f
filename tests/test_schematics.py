import subprocess
import sys

import pytest
from support import ROOT, load_script

make_schematics = load_script("make_schematics")


def test_committed_schematics_match_their_sources():
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "make_schematics.py"), "--check"],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr


def test_every_device_note_reaches_the_schematic():
    for source in sorted((ROOT / "xschem" / "src").glob("*.toml")):
        block = make_schematics.load(source)
        text = make_schematics.schematic(source.stem, block)
        for device in block["device"]:
            assert device.get("note"), f"{source.stem}: {device['name']} has no reason"
            assert device["note"] in text


def test_symbol_keeps_the_port_order():
    block = {"ports": [("B", "out"), ("A", "in"), ("C", "inout")], "device": []}
    text = make_schematics.symbol("demo", block)
    names = [line.split("name=")[1].split()[0] for line in text.splitlines() if line.startswith("B 5")]
    assert names == ["B", "A", "C"]


def test_unknown_symbol_fails():
    block = {"ports": [("A", "in")], "device": [{"name": "X1", "symbol": "nfet_01v8", "pins": {}}]}
    with pytest.raises(ValueError):
        make_schematics.schematic("demo", block)


def test_missing_pin_fails():
    device = {"name": "M1", "symbol": "nfet_g5v0d10v5", "W": 1, "L": 1, "pins": {"D": "A", "G": "B", "S": "C"}}
    with pytest.raises(ValueError):
        make_schematics.schematic("demo", {"ports": [("A", "in")], "device": [device]})
