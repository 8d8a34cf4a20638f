import os
import re
import subprocess

from support import CASES, ROOT

# The placing schematic wires each pin of the symbol to a net named after it, with
# OUT and SENSE joined at the pins.
WIRED = {"VDD": "AVDD", "VSS": "AVSS", "VREF": "REF_IN", "IBIAS": "BIAS_5U", "TM1": "TEST1",
         "TM0": "TEST0", "OUT": "REF_OUT", "SENSE": "REF_OUT", "ATB": "ATB_BUS", "CHOPEN": "CHOP_EN",
         "CHOPCLK": "CHOP_CLK"}


def subcircuits(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found[words[1]] = words[2:]
    return found


def placed_netlist(tmp_path):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
         "--tcl", "set undo_type memory", "-o", str(tmp_path), "--netlist_filename", "place_top.spice",
         str(CASES / "place_top.sch")],
        check=True, capture_output=True, env={**os.environ, "HOME": str(home)}, timeout=120)
    return (tmp_path / "place_top.spice").read_text()


def test_symbol_pins_are_the_ports_of_the_top():
    symbol = (ROOT / "xschem" / "matin_follower.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=", symbol, re.M)
    ports = subcircuits((ROOT / "spice" / "matin_follower.spice").read_text())["matin_follower"]
    assert sorted(pins) == sorted(ports)


def test_placed_symbol_netlists_to_the_top_in_port_order(tmp_path):
    netlist = placed_netlist(tmp_path)
    instance = next(line.split() for line in netlist.splitlines() if line.lower().startswith("xbuffer "))
    assert instance[-1] == "matin_follower"
    ports = subcircuits((ROOT / "spice" / "matin_follower.spice").read_text())["matin_follower"]
    assert dict(zip(ports, instance[1:-1])) == WIRED


def test_placed_symbol_includes_the_whole_ip(tmp_path):
    netlist = placed_netlist(tmp_path)
    includes = re.findall(r"^\.include (\S+)$", netlist, re.M)
    assert len(includes) == 1
    ip = open(includes[0]).read()
    defined = subcircuits(ip)
    assert "matin_follower" in defined
    top = ip[ip.index(".subckt matin_follower"):]
    top = top[:top.index(".ends")]
    used = {line.split()[-1] for line in top.splitlines() if line.lower().startswith("x")}
    assert used and used <= set(defined)
