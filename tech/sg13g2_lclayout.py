# lclayout technology file for SG13G2 core cells.
# Rule values, layer numbers, the rail width and the site come from the kit's
# files through knitshift.template. The few values chosen here say why.
# Wells, implants, ties and the boundary are replaced by the template post-pass.

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

from knitshift.template import load

_template = load()
_rule = _template.rules


def _nm(value_um):
    return int(round(value_um * 1000))


def _layer(name):
    return _template.layer(name)


db_unit = 1e-9
transistor_channel_width_sizing = 1

# Scratch layers for lclayout's own wells and implants. The post-pass copies none
# of them and refuses a cell on which lclayout drew well taps.
scratch_nplus = (1000, 0)
scratch_pplus = (1001, 0)
scratch_nwell = (1002, 0)

output_map = {
    l_ndiffusion: _layer("Activ.drawing"),
    l_pdiffusion: _layer("Activ.drawing"),
    l_nwell: scratch_nwell,
    l_nplus: scratch_nplus,
    l_pplus: scratch_pplus,
    l_poly: _layer("GatPoly.drawing"),
    l_poly_contact: _layer("Cont.drawing"),
    l_pdiff_contact: _layer("Cont.drawing"),
    l_ndiff_contact: _layer("Cont.drawing"),
    l_metal1: _layer("Metal1.drawing"),
    l_metal1_label: _layer("Metal1.text"),
    l_metal1_pin: _layer("Metal1.pin"),
    l_via1: _layer("Via1.drawing"),
    l_metal2: _layer("Metal2.drawing"),
    l_metal2_label: _layer("Metal2.text"),
    l_metal2_pin: _layer("Metal2.pin"),
    l_abutment_box: _layer("prBoundary.boundary"),
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# Routing layers
# Metal2 runs vertically only, as in the kit's tech LEF, so that an inner Metal2
# wire blocks only its own column and never the track over a pin.
routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'hv',
    l_metal1: 'hv',
    l_metal2: 'v',
}

# Spacing
min_spacing = {
    (l_ndiffusion, l_ndiffusion): _nm(_rule["Act_b"]),
    (l_pdiffusion, l_pdiffusion): _nm(_rule["Act_b"]),
    (l_ndiffusion, l_pdiffusion): _nm(_rule["Act_b"]),
    (l_ndiffusion, l_poly_contact): _nm(_rule["Cnt_e"]),
    (l_pdiffusion, l_poly_contact): _nm(_rule["Cnt_e"]),
    (l_nwell, l_nwell): _nm(_rule["NW_b"]),
    (l_nwell, l_pwell): 0,
    (l_pwell, l_pwell): _nm(_rule["NW_b"]),
    (l_poly, l_ndiffusion): _nm(_rule["Gat_d"]),
    (l_poly, l_pdiffusion): _nm(_rule["Gat_d"]),
    (l_poly, l_poly): _nm(_rule["Gat_b"]),
    (l_poly, l_pdiff_contact): _nm(_rule["Cnt_f"]),
    (l_poly, l_ndiff_contact): _nm(_rule["Cnt_f"]),
    (l_pdiff_contact, l_pdiff_contact): _nm(_rule["Cnt_b"]),
    (l_ndiff_contact, l_ndiff_contact): _nm(_rule["Cnt_b"]),
    (l_pdiff_contact, l_ndiff_contact): _nm(_rule["Cnt_b"]),
    (l_poly_contact, l_poly_contact): _nm(_rule["Cnt_b"]),
    (l_poly_contact, l_pdiff_contact): _nm(_rule["Cnt_b"]),
    (l_poly_contact, l_ndiff_contact): _nm(_rule["Cnt_b"]),
    (l_metal1, l_metal1): _nm(_rule["M1_b"]),
    (l_via1, l_via1): _nm(_rule["V1_b"]),
    (l_metal2, l_metal2): _nm(_rule["Mn_b"]),
}

pin_layer = l_metal1
power_layer = [l_metal1]
connectable_layers = {l_nwell}

# Cell grid
# Gates sit one column apart; the column is two sites, which routes the
# TSPC flip-flop where one site (under the 0.51 um contacted pitch) cannot.
unit_cell_width = 2 * _nm(_template.site_width)
unit_cell_height = _nm(_template.site_height)
routing_grid_pitch_x = _nm(_template.site_width)
routing_grid_pitch_y = _nm(_template.metal1_pitch)
grid_offset_x = 0
grid_offset_y = 0
tracks = round(unit_cell_height / routing_grid_pitch_y)
grid_ys = [routing_grid_pitch_y * j for j in range(tracks)] + [unit_cell_height]

gate_length_nmos = _nm(_rule["Gat_a"])
gate_length_pmos = _nm(_rule["Gat_a"])
gate_extension = _nm(_rule["Gat_c"])

# Diffusion edge to the cell's lower or upper boundary. The NMOS must clear the
# VSS tie's pSD by pSD.i, and lclayout sets the PMOS row the same distance down.
transistor_offset_y = _nm(_template.reference["psd_tie"][1] + _rule["pSD_i"])

power_rail_width = _nm(_template.rail_width)
minimum_gate_width_nfet = _nm(_rule["Act_a"])
minimum_gate_width_pfet = _nm(_rule["Act_a"])
minimum_pin_width = _nm(_rule["M1_a"])

# Poly wires are as wide as a contact. At the 0.13 um minimum, lclayout routed
# kn_tspc_dff_1 with pin D on no access point.
wire_width = {
    l_poly: _nm(_rule["Cnt_a"]),
    l_metal1: _nm(_rule["M1_a"]),
    l_metal2: _nm(_rule["Mn_a"]),
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_poly_contact: _nm(_rule["Cnt_a"]),
    l_pdiff_contact: _nm(_rule["Cnt_a"]),
    l_ndiff_contact: _nm(_rule["Cnt_a"]),
    l_via1: _nm(_rule["V1_a"]),
}

minimum_width = {
    l_poly: _nm(_rule["Gat_a"]),
    l_metal1: _nm(_rule["M1_a"]),
    l_metal2: _nm(_rule["Mn_a"]),
}

# Enclosures take the larger two-side value on every side.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): _nm(_rule["Cnt_c"]),
    (l_pdiffusion, l_pdiff_contact): _nm(_rule["Cnt_c"]),
    (l_nplus, l_ndiff_contact): _nm(_rule["Cnt_c"]),
    (l_pplus, l_pdiff_contact): _nm(_rule["Cnt_c"]),
    (l_poly, l_poly_contact): _nm(_rule["Cnt_d"]),
    (l_metal1, l_ndiff_contact): _nm(_rule["M1_c1"]),
    (l_metal1, l_pdiff_contact): _nm(_rule["M1_c1"]),
    (l_metal1, l_poly_contact): _nm(_rule["M1_c1"]),
    (l_metal1, l_via1): _nm(_rule["V1_c1"]),
    (l_metal2, l_via1): _nm(_rule["Vn_c1"]),
    (l_nwell, l_pdiffusion): _nm(_rule["NW_c"]),
    (l_pwell, l_ndiffusion): _nm(_rule["NW_d"]),
}

minimum_notch = {
    l_ndiffusion: _nm(_rule["Act_b"]),
    l_pdiffusion: _nm(_rule["Act_b"]),
    l_poly: _nm(_rule["Gat_b"]),
    l_metal1: _nm(_rule["M1_b"]),
    l_metal2: _nm(_rule["Mn_b"]),
    l_nwell: _nm(_rule["NW_b"]),
}

min_area = {
    l_metal1: int(_rule["M1_d"] * 1e6),
    l_metal2: int(_rule["Mn_d"] * 1e6),
}

# Routing costs
orientation_change_penalty = 100

# Metal2 is dear, so that pins stay on Metal1 and the Metal2 tracks over them stay free.
weights_horizontal = {
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 4,
}
weights_vertical = {
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 4,
}

via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 2000,
}

multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}
