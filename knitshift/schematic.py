"""Reader of the hand-written CDL schematics."""

import re
from pathlib import Path

KIT_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUPPLIES = ("VDD", "VSS")
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SIZE_UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class SchematicError(Exception):
    """A schematic is missing or cannot be read."""


def read(cdl_path, cell):
    """Ports, pin directions and devices of one CDL subcircuit."""
    path = Path(cdl_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"cannot read schematic {path} of {cell}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SchematicError(f"schematic {path} is not a text file") from None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = None
    directions = {}
    devices = []
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            if len(words) > 1 and words[1] == cell:
                if ports is not None:
                    raise SchematicError(f"{path}: {cell} is defined twice")
                ports = words[2:]
                inside = True
            continue
        if not inside:
            continue
        if head == ".ENDS":
            inside = False
            continue
        if head == "*.PININFO":
            for entry in words[1:]:
                name, _, code = entry.rpartition(":")
                if code not in DIRECTIONS or not name:
                    raise SchematicError(f"{path}: PININFO entry {entry!r} is not NAME:I, NAME:O or NAME:B")
                directions[name] = code
            continue
        if line.startswith("*"):
            continue
        if head.startswith("M"):
            devices.append(_read_device(words, path, number))
            continue
        raise SchematicError(f"{path}:{number}: cannot read {line.strip()!r}")

    if ports is None:
        raise SchematicError(f"{path}: no .SUBCKT {cell}")
    if inside:
        raise SchematicError(f"{path}: .SUBCKT {cell} has no .ENDS")
    if not devices:
        raise SchematicError(f"{path}: {cell} has no transistors")
    for supply in SUPPLIES:
        if supply not in ports:
            raise SchematicError(f"{path}: {cell} has no {supply} port")
    if not directions:
        raise SchematicError(f"{path}: .SUBCKT {cell} has no *.PININFO line")
    missing = [port for port in ports if port not in directions]
    if missing:
        raise SchematicError(f"{path}: PININFO gives no direction for {', '.join(missing)}")
    unknown = sorted(set(directions) - set(ports))
    if unknown:
        raise SchematicError(f"{path}: PININFO names {', '.join(unknown)}, which are not ports of {cell}")
    return {"ports": ports, "directions": directions, "devices": devices}


def _read_device(words, path, number):
    if len(words) < 6:
        raise SchematicError(f"{path}:{number}: transistor line has too few fields")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in KIT_MODELS:
        raise SchematicError(f"{path}:{number}: model {model} is not one of {', '.join(KIT_MODELS)}")
    parameters = {}
    for item in words[6:]:
        key, equals, value = item.partition("=")
        if not equals:
            raise SchematicError(f"{path}:{number}: cannot read parameter {item!r}")
        parameters[key.lower()] = value
    sizes = {}
    for key in ("w", "l"):
        if key not in parameters:
            raise SchematicError(f"{path}:{number}: transistor {name} has no {key}")
        match = re.fullmatch(r"(\d+(?:\.\d*)?|\.\d+)(?:[eE]([-+]?\d+))?([munp]?)", parameters[key])
        if not match:
            raise SchematicError(f"{path}:{number}: cannot read size {parameters[key]!r}")
        mantissa, exponent, unit = match.groups()
        sizes[key] = float(mantissa) * 10 ** int(exponent or 0) * SIZE_UNITS[unit]
    return {"name": name, "nets": (drain, gate, source, bulk), "model": model, "parameters": parameters,
            "sizes": sizes}


def ngspice_lines(cdl_path):
    """The CDL's lines for ngspice, which needs X instances for the kit's subcircuit devices."""
    path = Path(cdl_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"cannot read schematic {path}: {error.strerror}") from None
    return ["X" + line if line[:1] in ("M", "m") else line for line in text.splitlines()]
