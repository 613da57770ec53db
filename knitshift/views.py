"""Library views generated from a cell's built layout.

The LEF abstract is read from build/gds/CELL.gds, so it can only describe what
was drawn. Pins are the Metal1 pin shapes under each port's label, with their
directions taken from the schematic's PININFO line. Every other Metal1 shape and
all of Metal2 and Via1 become obstructions. The writer checks the boundary, the
rails, the labels and the pin access, and measures the antenna areas of the
signal pins on the net that KLayout extracts from each pin, before it writes
anything.

The Verilog model is read from the cell's typical Liberty. Its register, output
functions, path delays and timing checks follow the Liberty's ff group, pin
functions and tables, so that the model can only describe what was characterised.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as kdb

from knitshift import schematic as cell_schematic
from knitshift import template as cell_template
from knitshift.liberty_files import (LibertyError, attribute, interpolate, name_of, one_group, read_liberty,
                                     table, timing_type)

PROJECT_ROOT = Path(__file__).resolve().parent.parent
BUILD = PROJECT_ROOT / "build"

DIRECTIONS = cell_schematic.DIRECTIONS
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
OBSTRUCTION_LAYERS = ("Metal1", "Metal2", "Via1")
ANTENNA_AREAS = {"INPUT": "gate", "OUTPUT": "diffusion"}

# Antenna areas are written in units of 0.0001 um2, as in the kit's LEF
AREA_UNIT = 100


class ViewError(Exception):
    """An input of a view is missing, unreadable or does not describe a valid cell."""


def build_path(path):
    """The output path, resolved, when it lies under the project's build folder."""
    resolved = Path(path).resolve()
    if BUILD not in resolved.parents:
        raise ViewError(f"{path}: generators write under {BUILD} only")
    return resolved


def metal2_track_is_free(metal2, template, x, height, dbu=0.001):
    """True when no Metal2 shape comes within a minimum wire and its spacing of the column at x."""
    clearance = round(template.pin_track_clearance / dbu)
    return (metal2 & kdb.Region(kdb.Box(x - clearance, 0, x + clearance, height))).is_empty()


def read_ports(cdl_path, cell):
    """Ports of the cell's subcircuit in order, each with its LEF direction."""
    try:
        schematic = cell_schematic.read(cdl_path, cell)
    except cell_schematic.SchematicError as error:
        raise ViewError(str(error)) from None
    return [(port, DIRECTIONS[schematic["directions"][port]]) for port in schematic["ports"]]


def _format(nanometres):
    sign = "-" if nanometres < 0 else ""
    whole, fraction = divmod(abs(nanometres), 1000)
    return f"{sign}{whole}.{fraction:03d}".rstrip("0").rstrip(".")


class CellLayout:
    """Shapes of one cell's GDS in integer nanometres."""

    def __init__(self, gds_path, cell, template):
        self.path = gds_path
        if not Path(gds_path).is_file():
            raise ViewError(f"cannot read layout {gds_path}: no such file")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(gds_path))
        except RuntimeError as error:
            raise ViewError(f"{gds_path}: not a readable layout ({error})") from None
        top = self.layout.cell(cell)
        if top is None:
            raise ViewError(f"{gds_path}: no top cell {cell}")
        self.top = top
        self.template = template

        # Coordinates are read as integer nanometres
        if abs(self.layout.dbu - 0.001) > 1e-12:
            raise ViewError(f"{gds_path}: database unit is {self.layout.dbu} um, not 0.001 um as in the kit's GDS")

    def _index(self, name):
        return self.layout.find_layer(*self.template.layer(name))

    def region(self, name):
        index = self._index(name)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index)).merged()

    def nets(self):
        """KLayout's connectivity from Activ and GatPoly up to Metal2."""
        extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        extractor.threads = 1

        def make(name, key):
            index = self._index(name)
            if index is None:
                return extractor.make_layer(key)
            return extractor.make_layer(index, key)

        activ = make("Activ.drawing", "activ")
        poly = make("GatPoly.drawing", "poly")
        cont = make("Cont.drawing", "cont")
        metal1 = make("Metal1.drawing", "metal1")
        via1 = make("Via1.drawing", "via1")
        metal2 = make("Metal2.drawing", "metal2")

        # Gate is GatPoly over Activ and belongs to the net of its poly. Diffusion is
        # Activ outside GatPoly, so each source or drain is a piece of its own that
        # joins a net only through a Cont on it.
        gate = poly & activ
        diffusion = activ - poly
        extractor.register(gate, "gate")
        extractor.register(diffusion, "diffusion")

        # A Cont on both GatPoly and diffusion would join a gate to a drain
        shorted = cont.overlapping(poly).overlapping(diffusion)
        if not shorted.is_empty():
            corner = shorted.bbox()
            raise ViewError(f"{self.path}: Cont near ({_format(corner.left)}, {_format(corner.bottom)}) "
                            f"lies on both GatPoly and Activ")

        for layer in (poly, diffusion, cont, metal1, via1, metal2):
            extractor.connect(layer)
        for lower, upper in ((gate, poly), (poly, cont), (diffusion, cont), (cont, metal1),
                             (metal1, via1), (via1, metal2)):
            extractor.connect(lower, upper)
        try:
            extractor.extract_netlist()
        except RuntimeError as error:
            raise ViewError(f"{self.path}: net extraction failed ({error})") from None
        return extractor, {"metal1": metal1, "gate": gate, "diffusion": diffusion}

    def labels(self, name):
        index = self._index(name)
        if index is None:
            return []
        texts = kdb.Texts(self.top.begin_shapes_rec(index))
        return sorted((text.string, text.x, text.y) for text in texts.each())

    def rectangles(self, region, what):
        """Rectangles (left, bottom, right, top) covering a merged region, sorted."""
        rectangles = []
        for polygon in region.each():
            for part in polygon.decompose_convex(kdb.Polygon.PO_any):
                box = part.bbox()
                if not part.is_box():
                    raise ViewError(f"{self.path}: {what} has a shape that is not made of rectangles "
                                    f"near ({_format(box.left)}, {_format(box.bottom)})")
                rectangles.append((box.left, box.bottom, box.right, box.top))
        return sorted(rectangles)


def read_antenna(layout, ports, pin_rectangles):
    """Gate area on each input's net and diffusion area on each output's net, in units of AREA_UNIT nm2."""
    extractor, layers = layout.nets()
    areas = {}
    for name, direction in ports:
        if name in SUPPLIES or direction not in ANTENNA_AREAS:
            continue
        what = ANTENNA_AREAS[direction]

        # Net of the pin shapes
        nets = {}
        for left, bottom, right, top in pin_rectangles[name]:
            net = extractor.probe_net(layers["metal1"], kdb.Point((left + right) // 2, (bottom + top) // 2))
            if net is None:
                raise ViewError(f"{layout.path}: pin {name} near ({_format(left)}, {_format(bottom)}) "
                                f"lies on no extracted net")
            nets[net.cluster_id] = net
        if len(nets) != 1:
            raise ViewError(f"{layout.path}: pin {name} lies on {len(nets)} separate nets")
        net = next(iter(nets.values()))

        area = extractor.shapes_of_net(net, layers[what], True).merged().area()
        units = (area + AREA_UNIT // 2) // AREA_UNIT
        if units == 0:
            raise ViewError(f"{layout.path}: {direction.lower()} pin {name} reaches no {what}")
        areas[name] = units
    return areas


def read_abstract(gds_path, cell, ports, template):
    """Size, pin rectangles and obstructions of the cell in nanometres, and its antenna areas."""
    layout = CellLayout(gds_path, cell, template)

    # Boundary
    boundary = layout.region("prBoundary.boundary")
    if boundary.is_empty():
        raise ViewError(f"{gds_path}: {cell} has no prBoundary")
    if boundary.count() != 1 or not boundary.is_box():
        raise ViewError(f"{gds_path}: prBoundary of {cell} is not one rectangle")
    box = boundary.bbox()
    site_width = round(template.site_width * 1000)
    site_height = round(template.site_height * 1000)
    if box.left != 0 or box.bottom != 0:
        raise ViewError(f"{gds_path}: prBoundary of {cell} does not start at (0, 0)")
    if box.height() != site_height:
        raise ViewError(f"{gds_path}: prBoundary of {cell} is {_format(box.height())} um high, "
                        f"the site {_format(site_height)} um")
    if box.width() % site_width:
        raise ViewError(f"{gds_path}: prBoundary of {cell} is {_format(box.width())} um wide, "
                        f"not a whole number of {_format(site_width)} um sites")
    width, height = box.width(), box.height()
    sites = width // site_width

    # Pin shapes and labels
    metal1 = layout.region("Metal1.drawing")
    pins = layout.region("Metal1.pin")
    uncovered = pins - metal1
    if not uncovered.is_empty():
        corner = uncovered.bbox()
        raise ViewError(f"{gds_path}: Metal1 pin shape without Metal1 under it "
                        f"near ({_format(corner.left)}, {_format(corner.bottom)})")
    port_names = [name for name, _ in ports]
    pin_shapes = list(pins.each())
    owners = [None] * len(pin_shapes)
    labelled = set()
    for name, x, y in layout.labels("Metal1.text"):
        where = f"({_format(x)}, {_format(y)})"
        if name not in port_names:
            raise ViewError(f"{gds_path}: label {name} at {where} names no port of {cell}")
        under = [number for number, shape in enumerate(pin_shapes) if shape.inside(kdb.Point(x, y))]
        if not under:
            raise ViewError(f"{gds_path}: label {name} at {where} has no Metal1 pin shape under it")
        for number in under:
            if owners[number] not in (None, name):
                raise ViewError(f"{gds_path}: one Metal1 pin shape carries labels {owners[number]} and {name}")
            owners[number] = name
        labelled.add(name)
    unlabelled = [name for name in port_names if name not in labelled]
    if unlabelled:
        raise ViewError(f"{gds_path}: no Metal1 label for port {', '.join(unlabelled)}")
    for shape, owner in zip(pin_shapes, owners):
        if owner is None:
            corner = shape.bbox()
            raise ViewError(f"{gds_path}: Metal1 pin shape near ({_format(corner.left)}, {_format(corner.bottom)}) "
                            f"has no label")

    pin_rectangles = {}
    for name in port_names:
        region = kdb.Region([shape for shape, owner in zip(pin_shapes, owners) if owner == name])
        pin_rectangles[name] = layout.rectangles(region, f"pin {name}")

    # Rails
    half_rail = round(template.rail_width * 1000 / 2)
    for name, centre in (("VSS", 0), ("VDD", height)):
        rail = kdb.Region(kdb.Box(0, centre - half_rail, width, centre + half_rail))
        region = kdb.Region([shape for shape, owner in zip(pin_shapes, owners) if owner == name])
        if not (rail - region).is_empty():
            raise ViewError(f"{gds_path}: {name} pin does not cover the {_format(2 * half_rail)} um rail "
                            f"at y = {_format(centre)} across the cell")

    # Pin access
    for name, direction in ports:
        if name in SUPPLIES:
            continue
        boxes = [tuple(value / 1000 for value in rectangle) for rectangle in pin_rectangles[name]]
        if not template.pin_is_accessible(boxes, sites):
            tracks = template.pin_tracks
            raise ViewError(f"{gds_path}: pin {name} covers no access point "
                            f"({template.site_width} i, {template.metal1_pitch} j) "
                            f"with 1 <= i <= {sites - 1} and {tracks[0]} <= j <= {tracks[-1]}")

    obstructions = {
        "Metal1": layout.rectangles(metal1 - pins, "Metal1"),
        "Metal2": layout.rectangles(layout.region("Metal2.drawing"), "Metal2"),
        "Via1": layout.rectangles(layout.region("Via1.drawing"), "Via1"),
    }
    # Metal2 track over each pin
    clearance = round(template.pin_track_clearance * 1000)
    metal2 = layout.region("Metal2.drawing")
    candidates = {}
    for name, direction in ports:
        if name in SUPPLIES:
            continue
        candidates[name] = []
        for x, y in template.pin_access_points(sites):
            point = (round(x * 1000), round(y * 1000))
            if not any(left <= point[0] <= right and bottom <= point[1] <= top
                       for left, bottom, right, top in pin_rectangles[name]):
                continue
            if metal2_track_is_free(metal2, template, point[0], height):
                candidates[name].append((point, None))
        if not candidates[name]:
            raise ViewError(f"{gds_path}: pin {name} has no access point whose vertical Metal2 track "
                            f"({_format(2 * clearance)} um wide) is free of Metal2 across the cell")
    if cell_template.assign_columns(candidates) is None:
        raise ViewError(f"{gds_path}: pins {', '.join(candidates)} cannot each have a free Metal2 track of their own")

    antenna = read_antenna(layout, ports, pin_rectangles)
    return width, height, pin_rectangles, obstructions, antenna


def _format_area(units):
    whole, fraction = divmod(units, 10000)
    return f"{whole}.{fraction:04d}".rstrip("0").rstrip(".")


def format_lef(cell, gds_name, cdl_name, site_name, size, ports, pin_rectangles, obstructions, antenna):
    width, height = size

    def rect(rectangle, indent):
        return f"{indent}RECT {' '.join(_format(value) for value in rectangle)} ;"

    lines = [
        f"# Generated by knitshift.views from {gds_name} and {cdl_name}.",
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {_format(width)} BY {_format(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site_name} ;",
    ]
    for name, direction in ports:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(name, 'SIGNAL')} ;"]
        if name in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        elif direction == "INPUT":
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_format_area(antenna[name])} LAYER Metal1 ;"]
        elif direction == "OUTPUT":
            lines.append(f"    ANTENNADIFFAREA {_format_area(antenna[name])} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [rect(rectangle, "        ") for rectangle in pin_rectangles[name]]
        lines += ["    END", f"  END {name}"]
    if any(obstructions[layer] for layer in OBSTRUCTION_LAYERS):
        lines.append("  OBS")
        for layer in OBSTRUCTION_LAYERS:
            if obstructions[layer]:
                lines.append(f"    LAYER {layer} ;")
                lines += [rect(rectangle, "      ") for rectangle in obstructions[layer]]
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(cell, gds_path, cdl_path, out_path, template):
    """Check the cell and write its LEF, or raise ViewError before writing anything."""
    out = build_path(out_path)
    ports = read_ports(cdl_path, cell)
    width, height, pin_rectangles, obstructions, antenna = read_abstract(gds_path, cell, ports, template)
    text = format_lef(cell, Path(gds_path).name, Path(cdl_path).name, template.site_name,
                      (width, height), ports, pin_rectangles, obstructions, antenna)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    os.replace(partial, out)
    return out


# Verilog model

SPECIFY_SLEW_NS = 0.05
SPECIFY_LOAD_PF = 0.005

# Value of each table variable at the specify point
SPECIFY_POINT = {
    "input_net_transition": SPECIFY_SLEW_NS,
    "total_output_net_capacitance": SPECIFY_LOAD_PF,
    "constrained_pin_transition": SPECIFY_SLEW_NS,
    "related_pin_transition": SPECIFY_SLEW_NS,
}

# Groups that carry no logic or timing for the model
IGNORED_CELL_GROUPS = {"leakage_power", "pg_pin"}
IGNORED_PIN_GROUPS = {"internal_power"}

OUTPUT_ARCS = {"rising_edge": "posedge", "falling_edge": "negedge", "combinational": None}
CONSTRAINTS = {
    "setup_rising": ("setup", "posedge"),
    "hold_rising": ("hold", "posedge"),
    "setup_falling": ("setup", "negedge"),
    "hold_falling": ("hold", "negedge"),
}
CONSTRAINT_EDGES = (("rise_constraint", "posedge"), ("fall_constraint", "negedge"))
FF_ATTRIBUTES = {"next_state", "clocked_on"}

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_FUNCTION_TOKEN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|\S")

# Liberty operators from the loosest to the tightest binding, with their Verilog operator
_FUNCTION_LEVELS = ({"+": "|", "|": "|"}, {"*": "&", "&": "&"}, {"^": "^"})


def translate_function(text, names, context):
    """Verilog expression of a Liberty function, bracketed so that Liberty's precedence holds.

    Liberty inverts first, then applies XOR, then AND, then OR, whereas Verilog binds &
    tighter than ^, so every binary operation is written in brackets. names maps each
    Liberty name that the function may use to its Verilog name.
    """
    tokens = _FUNCTION_TOKEN.findall(str(text))
    position = 0

    def fail(reason):
        raise ViewError(f"{context}: cannot translate function {text!r}: {reason}")

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        if token is None:
            fail("it ends early")
        position += 1
        return token

    def binary(level):
        if level == len(_FUNCTION_LEVELS):
            return unary()
        operators = _FUNCTION_LEVELS[level]
        expression = binary(level + 1)
        while peek() in operators:
            operator = operators[take()]
            expression = f"({expression} {operator} {binary(level + 1)})"
        return expression

    def unary():
        token = take()
        if token == "!":
            return f"~{unary()}"
        if token == "(":
            expression = binary(0)
            if peek() != ")":
                fail("a bracket is not closed")
            take()
            return expression
        if IDENTIFIER.fullmatch(token):
            if token not in names:
                fail(f"{token} is not one of {', '.join(names)}")
            return names[token]
        fail(f"{'constant' if token.isdigit() else 'operator'} {token!r} is not translated")

    expression = binary(0)
    token = peek()
    if token is not None:
        if token == "(" or token == "!" or IDENTIFIER.fullmatch(token):
            fail("juxtaposition (AND written as a space) is not translated")
        if token == ")":
            fail("a closing bracket has no opening one")
        fail(f"operator {token!r} is not translated")
    return expression


def _specify_value(lookup_table):
    """The table at the specify point, written so that it lies within the table's values."""
    coordinates = []
    for variable in lookup_table.variables:
        if variable not in SPECIFY_POINT:
            raise ViewError(f"{lookup_table.where}: table variable {variable} has no specify point")
        coordinates.append(SPECIFY_POINT[variable])
    value = interpolate(lookup_table, *coordinates)

    # Six significant figures could round a corner value past the table's range
    low, high = lookup_table.value_range()
    text = f"{value:.6g}"
    if float(text) < low:
        text = repr(low)
    elif float(text) > high:
        text = repr(high)
    return text


def _delay(lookup_table):
    text = _specify_value(lookup_table)
    if float(text) < 0:
        raise ViewError(f"{lookup_table.where} is {text} ns at the specify point, below zero")
    return text


def _related_pins(timing, inputs):
    related = str(attribute(timing, "related_pin", "")).split()
    if not related:
        raise ViewError(f"{timing.where} has no related_pin")
    for name in related:
        if name not in inputs:
            raise ViewError(f"{timing.where} is related to {name}, which is not an input pin")
    return related


def _read_flip_flop(cell, inputs, pin_names):
    """Clock pin, clock edge, state names and next-state function of the cell's ff group, or None."""
    groups = cell.get_groups("ff")
    if not groups:
        return None
    if len(groups) > 1:
        raise ViewError(f"{cell.where} has more than one ff group")
    group = groups[0]
    state = [name_of(name) for name in group.args]
    if len(state) != 2 or not all(IDENTIFIER.fullmatch(name) for name in state):
        raise ViewError(f"{group.where} does not name two state variables")
    for name in state:
        if name in pin_names:
            raise ViewError(f"{group.where}: state variable {name} has the name of a pin")
    unknown = sorted({item.name for item in group.attributes} - FF_ATTRIBUTES)
    if unknown:
        raise ViewError(f"{group.where} has {', '.join(unknown)}, but the model carries only "
                        f"next_state and clocked_on (no reset or preset)")
    if group.groups or group.defines:
        raise ViewError(f"{group.where} has entries other than next_state and clocked_on")

    clocked_on = str(attribute(group, "clocked_on"))
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*", clocked_on)
    if not match or match.group(2) not in inputs:
        raise ViewError(f"{group.where}: clocked_on {clocked_on!r} is not one input pin or its inverse")
    return {
        "clock": match.group(2),
        "edge": "negedge" if match.group(1) else "posedge",
        "state": state,
        "next_state": str(attribute(group, "next_state")),
        "where": group.where,
    }


def _read_pins(cell):
    """Input and output pin names in Liberty order."""
    inputs, outputs = [], []
    for pin in cell.get_groups("pin"):
        # A bus pin such as A[3:0] comes as a NameBitSelection, whose text is no identifier
        name = name_of(pin.args[0]) if len(pin.args) == 1 else ""
        if not IDENTIFIER.fullmatch(name):
            raise ViewError(f"{pin.where} is not one pin with a Verilog name")
        direction = attribute(pin, "direction")
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            outputs.append(name)
        else:
            raise ViewError(f"{pin.where}: pin {name} has direction {direction}, not input or output")
        for group in pin.groups:
            if group.group_name not in {"timing"} | IGNORED_PIN_GROUPS:
                raise ViewError(f"{group.where}: pin {name} has a {group.group_name} group, "
                                f"which the model cannot carry")
    if not outputs:
        raise ViewError(f"{cell.where} has no output pin")
    if len(set(inputs + outputs)) != len(inputs) + len(outputs):
        raise ViewError(f"{cell.where} names a pin twice")
    return inputs, outputs


def _clocked(flip_flop):
    if not flip_flop:
        return "nothing"
    return f"{'!' if flip_flop['edge'] == 'negedge' else ''}{flip_flop['clock']}"


def _read_paths(cell, inputs, outputs, flip_flop):
    """Path delays of the output pins, each with its clock edge or its condition."""
    input_names = {name: name for name in inputs}
    paths = []
    for name in outputs:
        for timing in one_group(cell, "pin", name).get_groups("timing"):
            kind = timing_type(timing)
            if kind not in OUTPUT_ARCS:
                raise ViewError(f"{timing.where}: the model has no {kind} arc")
            edge = OUTPUT_ARCS[kind]
            condition = None
            if "when" in timing:
                if edge:
                    raise ViewError(f"{timing.where}: a condition on a clock arc is not modelled")
                condition = translate_function(attribute(timing, "when"), input_names, f"{timing.where}, when")
            rise = _delay(table(timing, "cell_rise"))
            fall = _delay(table(timing, "cell_fall"))
            for related in _related_pins(timing, inputs):
                if edge and (not flip_flop or (related, edge) != (flip_flop["clock"], flip_flop["edge"])):
                    raise ViewError(f"{timing.where}, but the ff is clocked on {_clocked(flip_flop)}")
                paths.append({"edge": edge, "related": related, "output": name, "condition": condition,
                              "rise": rise, "fall": fall, "where": timing.where})

    # An unconditional arc beside conditional ones of the same pins is the ifnone path
    for path in paths:
        key = (path["related"], path["output"], path["edge"])
        same = [other for other in paths if (other["related"], other["output"], other["edge"]) == key]
        if sum(other["condition"] == path["condition"] for other in same) > 1:
            raise ViewError(f"{path['where']}: arc from {path['related']} to {path['output']} is given twice")
        path["ifnone"] = path["condition"] is None and len(same) > 1
    return paths


def _read_checks(cell, inputs, flip_flop):
    """Setup and hold checks (clock edge, clock, data edge, data, setup, hold) and pulse widths."""
    found = {}
    widths = []
    for name in inputs:
        for timing in one_group(cell, "pin", name).get_groups("timing"):
            kind = timing_type(timing)
            if "when" in timing:
                raise ViewError(f"{timing.where}: a condition on a timing check is not modelled")
            if kind == "min_pulse_width":
                tables = [(table_kind, edge) for table_kind, edge in CONSTRAINT_EDGES if timing.get_groups(table_kind)]
                if not tables:
                    raise ViewError(f"{timing.where} has no rise_constraint or fall_constraint table")
                for table_kind, edge in tables:
                    widths.append((edge, name, _delay(table(timing, table_kind))))
                continue
            if kind not in CONSTRAINTS:
                raise ViewError(f"{timing.where}: the model has no {kind} check")
            check, edge = CONSTRAINTS[kind]
            for related in _related_pins(timing, inputs):
                if not flip_flop or (related, edge) != (flip_flop["clock"], flip_flop["edge"]):
                    raise ViewError(f"{timing.where}, but the ff is clocked on {_clocked(flip_flop)}")
                entry = found.setdefault((edge, related, name), {})
                if check in entry:
                    raise ViewError(f"{timing.where} is given twice")
                values = {data_edge: _specify_value(table(timing, table_kind))
                          for table_kind, data_edge in CONSTRAINT_EDGES}
                entry[check] = (values, timing.where)

    checks = []
    for (edge, clock, data), entry in found.items():
        for check, other in (("setup", "hold"), ("hold", "setup")):
            if check in entry and other not in entry:
                raise ViewError(f"{entry[check][1]}: pin {data} has {check} but no {other} against {clock}")
        setup, hold = entry["setup"][0], entry["hold"][0]
        for _, data_edge in CONSTRAINT_EDGES:
            checks.append((edge, clock, data_edge, data, setup[data_edge], hold[data_edge]))
    return checks, widths


def read_model(liberty_path, cell_name):
    """Ports, state, functions, path delays and timing checks of a cell from its Liberty."""
    library = read_liberty(liberty_path, cell_name)
    cell = one_group(library, "cell", cell_name)
    if not IDENTIFIER.fullmatch(cell_name):
        raise ViewError(f"{cell.where}: cell name {cell_name} is not a Verilog identifier")
    for group in cell.groups:
        if group.group_name not in {"pin", "ff"} | IGNORED_CELL_GROUPS:
            raise ViewError(f"{group.where}: cell {cell_name} has a {group.group_name} group, "
                            f"which the model cannot carry")

    inputs, outputs = _read_pins(cell)
    flip_flop = _read_flip_flop(cell, inputs, set(inputs + outputs))
    state = flip_flop["state"] if flip_flop else []

    # Output functions
    functions = {}
    function_names = {name: name for name in inputs + list(state)}
    for name in outputs:
        pin = one_group(cell, "pin", name)
        if "function" not in pin:
            raise ViewError(f"{pin.where}: output pin {name} has no function")
        functions[name] = translate_function(attribute(pin, "function"), function_names, pin.where)

    paths = _read_paths(cell, inputs, outputs, flip_flop)
    checks, widths = _read_checks(cell, inputs, flip_flop)

    # Setup and hold checks delay their clock and data pins, which the register must then use
    delayed = {}
    for _, clock, _, data, _, _ in checks:
        for name in (clock, data):
            delayed[name] = f"delayed_{name}"
    for name in delayed.values():
        if name in inputs + outputs + list(state):
            raise ViewError(f"{cell.where}: cell {cell_name} uses the name {name}, which the model needs")

    if flip_flop:
        context = f"{flip_flop['where']}: next_state"
        flip_flop["next_state"] = {
            "delayed": translate_function(flip_flop["next_state"], {name: delayed.get(name, name) for name in inputs},
                                          context),
            "data": translate_function(flip_flop["next_state"], {name: name for name in inputs}, context),
        }
    return {
        "cell": cell_name,
        "inputs": inputs,
        "outputs": outputs,
        "flip_flop": flip_flop,
        "functions": functions,
        "delayed": delayed,
        "paths": paths,
        "checks": checks,
        "widths": widths,
    }


def format_verilog(model, liberty_name):
    flip_flop = model["flip_flop"]
    delayed = model["delayed"]
    ports = model["inputs"] + model["outputs"]
    lines = [
        f"// Generated by `python -m knitshift.views verilog` from {liberty_name}. Do not edit.",
        f"// Path delays and timing checks are its tables at {SPECIFY_SLEW_NS} ns input slew "
        f"and {SPECIFY_LOAD_PF} pF load.",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {model['cell']} ({', '.join(ports)});",
    ]
    lines += [f"  input {name};" for name in model["inputs"]]
    lines += [f"  output {name};" for name in model["outputs"]]

    # The register has no initial value, so it starts at X as the cell does at power-up
    if flip_flop:
        stored, inverted = flip_flop["state"]
        used = any(re.search(rf"\b{inverted}\b", function) for function in model["functions"].values())
        clock = delayed.get(flip_flop["clock"], flip_flop["clock"])
        lines += ["", f"  reg {stored};"]
        if used:
            lines.append(f"  wire {inverted};")
        if delayed:
            lines.append(f"  wire {', '.join(delayed.values())};")
        lines += ["", f"  always @({flip_flop['edge']} {clock})",
                  f"    {stored} <= {flip_flop['next_state']['delayed']};"]
        if used:
            lines.append(f"  assign {inverted} = ~{stored};")

    lines.append("")
    lines += [f"  assign {name} = {model['functions'][name]};" for name in model["outputs"]]

    specify = []
    for path in model["paths"]:
        if path["edge"]:
            source = f"{path['edge']} {path['related']} => ({path['output']} : {flip_flop['next_state']['data']})"
        else:
            source = f"{path['related']} => {path['output']}"
        prefix = "ifnone " if path["ifnone"] else f"if ({path['condition']}) " if path["condition"] else ""
        specify.append(f"    {prefix}({source}) = ({path['rise']}, {path['fall']});")
    for edge, clock, data_edge, data, setup, hold in model["checks"]:
        specify.append(f"    $setuphold ({edge} {clock}, {data_edge} {data}, {setup}, {hold}, , , , "
                       f"{delayed[clock]}, {delayed[data]});")
    for edge, name, width in model["widths"]:
        specify.append(f"    $width ({edge} {name}, {width});")
    if specify:
        lines += ["", "  specify"] + specify + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_verilog(cell, liberty_path, out_path):
    """Write the cell's Verilog model from its Liberty, or raise before writing anything."""
    out = build_path(out_path)
    try:
        model = read_model(liberty_path, cell)
    except LibertyError as error:
        raise ViewError(str(error)) from None
    text = format_verilog(model, Path(liberty_path).name)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    os.replace(partial, out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m knitshift.views")
    views = parser.add_subparsers(dest="view", required=True)
    lef = views.add_parser("lef", help="write the LEF abstract of a cell from its GDS")
    lef.add_argument("--cell", required=True)
    lef.add_argument("--gds", required=True)
    lef.add_argument("--schematic", required=True)
    lef.add_argument("--out", required=True)
    lef.add_argument("--kit", default=cell_template.DEFAULT_KIT)
    verilog = views.add_parser("verilog", help="write the Verilog model of a cell from its typical Liberty")
    verilog.add_argument("--cell", required=True)
    verilog.add_argument("--liberty", required=True)
    verilog.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        out = build_path(args.out)
    except ViewError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    try:
        if args.view == "verilog":
            write_verilog(args.cell, args.liberty, out)
        else:
            template = cell_template.load(args.kit)
            write_lef(args.cell, args.gds, args.schematic, out, template)
    except (ViewError, cell_template.KitError) as error:
        # Remove a view of an earlier run, so that it cannot pass for this one
        out.unlink(missing_ok=True)
        print(f"views: {error}", file=sys.stderr)
        return 1
    print(f"views: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
