"""Cell template of the SG13G2 core row, read from the kit's own files.

Every number here comes from the kit at run time: the site and the rails from
the stdcell LEF, routing pitches from the tech LEF, layer numbers from the
KLayout layer properties, rule values from the DRC deck's values file, and the
well, implant and tie geometry from sg13g2_inv_1 in the stdcell GDS.
"""

import argparse
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

DEFAULT_KIT = "ihp-sg13g2"
REFERENCE_CELL = "sg13g2_inv_1"


class KitError(Exception):
    """A kit file is missing, unreadable or lacks a value the template needs."""


def kit_files(kit_root):
    root = Path(kit_root)
    return {
        "stdcell_lef": root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        "tech_lef": root / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
        "stdcell_gds": root / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
        "rule_values": root / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "layer_map": root / "libs.tech/klayout/tech/sg13g2.lyp",
    }


def kit_root(kit=DEFAULT_KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found under PDK_ROOT ({pdk_root})")
    return root


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise KitError(f"{path}: not a text file") from None


def _number(text, what, path):
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{path}: {what} is not a number: {text!r}") from None


def read_site(lef_path, site="CoreSite"):
    text = _read(lef_path)
    match = re.search(rf"^\s*SITE\s+{site}\b(.*?)^\s*END\s+{site}\b", text, re.S | re.M)
    if not match:
        raise KitError(f"{lef_path}: no SITE {site}")
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1))
    if not size:
        raise KitError(f"{lef_path}: SITE {site} has no SIZE")
    return _number(size.group(1), "site width", lef_path), _number(size.group(2), "site height", lef_path)


def read_macro_pin_rects(lef_path, macro, pin):
    text = _read(lef_path)
    body = re.search(rf"^MACRO\s+{macro}\s*$(.*?)^END\s+{macro}\s*$", text, re.S | re.M)
    if not body:
        raise KitError(f"{lef_path}: no MACRO {macro}")
    pin_body = re.search(rf"^\s*PIN\s+{pin}\s*$(.*?)^\s*END\s+{pin}\s*$", body.group(1), re.S | re.M)
    if not pin_body:
        raise KitError(f"{lef_path}: MACRO {macro} has no PIN {pin}")
    rects = []
    for match in re.finditer(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", pin_body.group(1)):
        rects.append(tuple(_number(value, f"{pin} RECT", lef_path) for value in match.groups()))
    if not rects:
        raise KitError(f"{lef_path}: PIN {pin} of {macro} has no RECT")
    return rects


def read_routing_pitch(tech_lef_path, layer):
    text = _read(tech_lef_path)
    body = re.search(rf"^LAYER\s+{layer}\s*$(.*?)^END\s+{layer}\s*$", text, re.S | re.M)
    if not body:
        raise KitError(f"{tech_lef_path}: no LAYER {layer}")
    pitch = re.search(r"^\s*PITCH\s+(\S+)\s*;", body.group(1), re.M)
    width = re.search(r"^\s*WIDTH\s+(\S+)\s*;", body.group(1), re.M)
    if not pitch or not width:
        raise KitError(f"{tech_lef_path}: LAYER {layer} lacks PITCH or WIDTH")
    return _number(pitch.group(1), f"{layer} pitch", tech_lef_path), _number(width.group(1), f"{layer} width", tech_lef_path)


def read_rule_values(path):
    try:
        rules = json.loads(_read(path))["drc_rules"]
    except (ValueError, KeyError, TypeError):
        raise KitError(f"{path}: not a rule values file with a drc_rules table") from None
    return rules


def read_layer_map(path):
    try:
        tree = ElementTree.fromstring(_read(path))
    except ElementTree.ParseError as error:
        raise KitError(f"{path}: not a layer properties file ({error})") from None
    layers = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise KitError(f"{path}: no layer numbers found")
    return layers


def read_reference_geometry(gds_path, layers, cell=REFERENCE_CELL):
    """Wells, implant and ties of the kit's inverter, in um."""
    import klayout.db as kdb

    if not Path(gds_path).is_file():
        raise KitError(f"cannot read {gds_path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise KitError(f"{gds_path}: {error}") from None
    if not layout.has_cell(cell):
        raise KitError(f"{gds_path}: no cell {cell}")
    top = layout.cell(cell)

    def boxes(name):
        index = layout.find_layer(*layers[name])
        if index is None:
            return []
        return sorted((shape.dbox for shape in top.shapes(index).each() if shape.is_box() or shape.is_polygon()),
                      key=lambda box: (box.bottom, box.left))

    width = top.dbbox_per_layer(layout.find_layer(*layers["prBoundary.boundary"])).width()
    nwell = boxes("NWell.drawing")
    psd = boxes("pSD.drawing")
    activ = boxes("Activ.drawing")
    cont = boxes("Cont.drawing")
    if len(nwell) != 1 or len(psd) != 2 or not activ or not cont:
        raise KitError(f"{gds_path}: {cell} does not have the expected wells, implant and ties")
    height = top.dbbox_per_layer(layout.find_layer(*layers["prBoundary.boundary"])).height()
    ties = [box for box in activ if box.left <= 0 and box.right >= width]
    if len(ties) != 2:
        raise KitError(f"{gds_path}: {cell} has no tie strip under each rail")
    tie_contacts = [box for box in cont if box.bottom < ties[0].top or box.top > ties[1].bottom]
    return {
        "nwell": (nwell[0].bottom, nwell[0].top, -nwell[0].left),
        "psd_tie": (psd[0].bottom, psd[0].top, -psd[0].left),
        "psd_pmos": (psd[1].bottom, psd[1].top, -psd[1].left),
        "tie_vss": (ties[0].bottom, ties[0].top),
        "tie_vdd": (ties[1].bottom, ties[1].top),
        "tie_contact": (tie_contacts[0].width(), tie_contacts[0].height()),
        "height": height,
    }


@dataclass(frozen=True)
class Template:
    kit: str
    root: Path
    site_name: str
    site_width: float
    site_height: float
    rail_width: float
    metal1_pitch: float
    metal2_pitch: float
    layers: dict = field(repr=False)
    rules: dict = field(repr=False)
    reference: dict = field(repr=False)

    @property
    def gate_pitch(self):
        """Contacted gate pitch, Gat.a + 2 Cnt.f + Cnt.a."""
        return round(self.rules["Gat_a"] + 2 * self.rules["Cnt_f"] + self.rules["Cnt_a"], 6)

    @property
    def pin_tracks(self):
        """Metal1 track indices j whose minimum wire clears both rails."""
        half_wire = self.rules["M1_a"] / 2
        low = self.rail_width / 2 + self.rules["M1_b"] + half_wire
        high = self.site_height - low
        first = math.ceil(low / self.metal1_pitch - 1e-9)
        last = math.floor(high / self.metal1_pitch + 1e-9)
        return list(range(first, last + 1))

    @property
    def pin_track_clearance(self):
        """Half width of the vertical Metal2 track kept free over a pin: a minimum wire and its spacing."""
        return round(self.rules["Mn_a"] / 2 + self.rules["Mn_b"], 6)

    def sites_for(self, width):
        return math.ceil(width / self.site_width - 1e-9)

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"layer {name} is not in the kit's layer map") from None

    def pin_access_points(self, sites):
        return [(round(self.site_width * i, 6), round(self.metal1_pitch * j, 6))
                for i in range(1, sites) for j in self.pin_tracks]

    def pin_is_accessible(self, boxes, sites):
        """True when one of the Metal1 boxes (left, bottom, right, top) covers an access point."""
        for x, y in self.pin_access_points(sites):
            for left, bottom, right, top in boxes:
                if left <= x <= right and bottom <= y <= top:
                    return True
        return False


def widest_rail(rectangles):
    """The widest of a supply pin's (left, bottom, right, top) rectangles, which is its rail."""
    if not rectangles:
        raise KitError("no rail rectangles to pick the widest from")
    rail = max(rectangles, key=lambda rect: rect[2] - rect[0])

    # An equally wide rectangle of another height would make the pick depend on the order.
    for rect in rectangles:
        if rect[2] - rect[0] == rail[2] - rail[0] and rect[3] - rect[1] != rail[3] - rail[1]:
            raise KitError(f"rail is ambiguous: {rail} and {rect} are equally wide")
    return rail


def assign_columns(candidates):
    """First choice of access point per pin, in pin order, that gives every pin a column of its own.

    A router leaves a pin on the Metal2 track above or below it, so two pins in
    one column would block each other. `candidates` maps each pin to its access
    points, best first, as ((x, y), anything). Returns {pin: choice} or None.
    """
    pins = list(candidates)

    def place(index, taken):
        if index == len(pins):
            return {}
        for choice in candidates[pins[index]]:
            column = choice[0][0]
            if column in taken:
                continue
            rest = place(index + 1, taken | {column})
            if rest is not None:
                return {pins[index]: choice, **rest}
        return None

    return place(0, frozenset())


def load(kit=DEFAULT_KIT, root=None):
    root = Path(root) if root else kit_root(kit)
    files = kit_files(root)
    site_width, site_height = read_site(files["stdcell_lef"])
    rail = widest_rail(read_macro_pin_rects(files["stdcell_lef"], REFERENCE_CELL, "VSS"))
    rail_width = round(rail[3] - rail[1], 6)
    metal1_pitch, _ = read_routing_pitch(files["tech_lef"], "Metal1")
    metal2_pitch, _ = read_routing_pitch(files["tech_lef"], "Metal2")
    rules = read_rule_values(files["rule_values"])
    for name in ("Gat_a", "Cnt_a", "Cnt_f", "M1_a", "M1_b"):
        if not isinstance(rules.get(name), (int, float)):
            raise KitError(f"{files['rule_values']}: rule {name} is missing")
    layers = read_layer_map(files["layer_map"])
    for name in ("Activ.drawing", "NWell.drawing", "pSD.drawing", "Cont.drawing", "prBoundary.boundary"):
        if name not in layers:
            raise KitError(f"{files['layer_map']}: layer {name} is missing")
    reference = read_reference_geometry(files["stdcell_gds"], layers)
    if abs(reference["height"] - site_height) > 1e-6:
        raise KitError(f"{REFERENCE_CELL} is {reference['height']} um high, the site {site_height} um")
    return Template(kit, root, "CoreSite", site_width, site_height, rail_width,
                    metal1_pitch, metal2_pitch, layers, rules, reference)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m knitshift.template")
    parser.add_argument("--kit", default=DEFAULT_KIT)
    args = parser.parse_args(argv)
    try:
        template = load(args.kit)
    except KitError as error:
        print(f"template: {error}", file=sys.stderr)
        return 1
    print(f"site {template.site_name} {template.site_width} x {template.site_height} um")
    print(f"rail width {template.rail_width} um")
    print(f"contacted gate pitch {template.gate_pitch} um")
    print(f"Metal1 pitch {template.metal1_pitch} um, pin tracks j = {template.pin_tracks}")
    for key, value in template.reference.items():
        print(f"{key} {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
