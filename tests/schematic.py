import math
import re
from pathlib import Path

NOTE_REACH = 200
CONNECTORS = {"ipin.sym", "opin.sym", "iopin.sym", "lab_pin.sym", "lab_wire.sym", "noconn.sym"}
FIELD_COUNTS = {"C": 6, "T": 8, "N": 5}
SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SIZE = re.compile(r"(?P<W>\d+(?:\.\d+)?)/(?P<L>\d+(?:\.\d+)?)(?: nf=(?P<nf>\d+))?(?: MF=(?P<MF>\d+))?")
VALUE = re.compile(r"(?P<number>\d+(?:\.\d+)?) (?P<prefix>[afpnu]?)F")


# READERS

def read_schematic(path):
    """The objects of an xschem file as (tag, fields), brace fields unwrapped."""
    text = Path(path).read_text()
    objects = []
    position = 0
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        tag = text[position]
        if not tag.isalpha():
            raise ValueError(f"{path}: unexpected '{tag}' at offset {position}")
        position += 1
        fields = []
        while position < len(text) and text[position] != "\n":
            if text[position] in " \t":
                position += 1
            elif text[position] == "{":
                field, position = read_braces(text, position, path)
                fields.append(field)
            else:
                end = position
                while end < len(text) and not text[end].isspace():
                    end += 1
                fields.append(text[position:end])
                position = end
        objects.append((tag, fields))
    if not objects or objects[0][0] != "v":
        raise ValueError(f"{path}: no xschem version line")
    for tag, fields in objects:
        if tag in FIELD_COUNTS and len(fields) != FIELD_COUNTS[tag]:
            raise ValueError(f"{path}: {tag} object with {len(fields)} fields")
    return objects


def read_braces(text, start, path):
    depth = 0
    position = start
    while position < len(text):
        character = text[position]
        if character == "\\":
            position += 2
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:position], position + 1
        position += 1
    raise ValueError(f"{path}: brace opened at offset {start} is never closed")


def attributes(text):
    found = re.findall(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)', text)
    return {key: value.strip('"') for key, value in found}


def number(text):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip("'"))
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match.group(1)) * SI[match.group(2)[:1].lower()]


def netlist_devices(path, cell):
    """Element name to (model, parameters) inside .subckt CELL, and the names of all subcircuits."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    subcircuits = {line.split()[1] for line in lines if line.lower().startswith(".subckt")}
    devices, inside = {}, False
    for line in lines:
        words = re.findall(r"\S+='[^']*'|\S+", line)
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0]] = (positional[-1], parameters)
    if cell not in subcircuits:
        raise ValueError(f"{path} holds no subcircuit {cell}")
    return devices, subcircuits


# NOTES

def device_notes(path):
    """Each instance other than a pin or label, with the index and text of its note."""
    objects = read_schematic(path)
    texts = [(fields[0], float(fields[1]), float(fields[2])) for tag, fields in objects if tag == "T"]
    devices = {}
    for tag, fields in objects:
        if tag != "C" or Path(fields[0]).name in CONNECTORS:
            continue
        attribute = attributes(fields[5])
        x, y = float(fields[1]), float(fields[2])
        distances = [math.hypot(text_x - x, text_y - y) for _, text_x, text_y in texts]
        nearest = min(range(len(texts)), key=distances.__getitem__, default=None)
        if nearest is not None and distances[nearest] > NOTE_REACH:
            nearest = None
        note = texts[nearest][0] if nearest is not None else None
        devices[attribute.get("spiceprefix", "") + attribute["name"]] = (nearest, note)
    return devices


def stated_size(note):
    """The sizes that the first line of a note gives, or None."""
    first = note.splitlines()[0].strip() if note else ""
    match = SIZE.fullmatch(first)
    if match:
        return {key: float(value) for key, value in match.groupdict().items() if value}
    match = VALUE.fullmatch(first)
    if match:
        return {"value": float(match.group("number")) * SI[match.group("prefix")]}
    return None


def netlist_size(model, parameters):
    if model.endswith("fet_g5v0d10v5"):
        return {key: number(parameters.get(key, "1")) for key in ("W", "L", "nf")}
    resistor = re.search(r"res_high_po_(\d+)p(\d+)$", model)
    if resistor:
        return {"W": float(f"{resistor.group(1)}.{resistor.group(2)}"), "L": number(parameters["L"])}
    if model.endswith("cap_mim_m3_1"):
        return {key: number(parameters.get(key, "1")) for key in ("W", "L", "MF")}
    if model[:1].isdigit():
        return {"value": number(model)}
    raise ValueError(f"unknown device model {model}")


# CHECK

def check_leaf(schematic, netlist, cell):
    """What disagrees between a leaf's schematic notes and its netlist, as a list of lines."""
    drawn = device_notes(schematic)
    listed, subcircuits = netlist_devices(netlist, cell)
    problems = []
    if sorted(drawn) != sorted(listed):
        problems.append(f"devices drawn {sorted(drawn)}, netlisted {sorted(listed)}")
    owners = {}
    for name, (index, note) in drawn.items():
        if name not in listed:
            continue
        model, parameters = listed[name]
        if note is None:
            problems.append(f"{name} has no note within {NOTE_REACH}")
            continue
        if index in owners:
            problems.append(f"{name} and {owners[index]} share one note")
        owners[index] = name
        if model in subcircuits:
            continue
        # The kit's MIM symbol sets m to its unit count; every other device is drawn once per copy.
        copies = parameters.get("MF", "1") if model.endswith("cap_mim_m3_1") else "1"
        if parameters.get("mult", "1") != "1" or parameters.get("m", "1") != copies:
            problems.append(f"{name} is multiplied, draw each copy")
        stated = stated_size(note)
        actual = netlist_size(model, parameters)
        if stated is None:
            problems.append(f"{name}: note '{note.splitlines()[0]}' gives no size")
        else:
            for key in sorted(stated.keys() | actual.keys()):
                default = 1.0 if key in ("nf", "MF") else None
                said, got = stated.get(key, default), actual.get(key, default)
                if said is None or got is None or not math.isclose(said, got, rel_tol=1e-9):
                    problems.append(f"{name}: note says {key} {said}, netlist has {got}")
    return problems
