import klayout.db as kdb
import pytest

from knitshift import layout

DBU = 0.001
HEIGHT = 3780


def _region(*boxes):
    region = kdb.Region()
    for box in boxes:
        region.insert(kdb.Box(*box))
    return region


def _points(template, net, metal2=None, sites=4):
    found = layout._pin_candidates(net.merged(), metal2 or kdb.Region(), template, sites, DBU, HEIGHT)
    return [access for access, _ in found]


def test_access_point_on_a_track(kit_template):
    piece = _region((900, 1600, 1060, 1760))
    assert _points(kit_template, piece) == [(960, 1680)]


def test_access_point_just_off_the_track(kit_template):
    assert _points(kit_template, _region((900, 1681, 1060, 1841))) == []


def test_access_point_beside_the_lowest_track(kit_template):
    assert _points(kit_template, _region((900, 760, 1060, 840))) == [(960, 840)]
    assert _points(kit_template, _region((900, 340, 1060, 500))) == []


def test_access_points_lowest_then_leftmost(kit_template):
    piece = _region((400, 1600, 1500, 1760), (1380, 1600, 1540, 2560))
    assert _points(kit_template, piece) == [(480, 1680), (960, 1680), (1440, 1680), (1440, 2100), (1440, 2520)]


def test_metal2_anywhere_on_the_track_blocks_it(kit_template):
    piece = _region((900, 1600, 1060, 1760))
    assert _points(kit_template, piece, _region((860, 3000, 1060, 3500))) == []
    assert _points(kit_template, piece, _region((860, 200, 1060, 500))) == []


def test_metal2_just_outside_and_just_inside_the_track(kit_template):
    # the track is a 0.20 um wire with 0.21 um spacing on each side
    piece = _region((900, 1600, 1060, 1760))
    assert _points(kit_template, piece, _region((1270, 0, 1470, 3780))) == [(960, 1680)]
    assert _points(kit_template, piece, _region((1269, 0, 1469, 3780))) == []
    assert _points(kit_template, piece, _region((450, 0, 650, 3780))) == [(960, 1680)]
    assert _points(kit_template, piece, _region((451, 0, 651, 3780))) == []


def test_metal2_of_the_routed_block_finding(kit_template):
    # the CLK island and the Metal2 above it that the routed block found
    assert _points(kit_template, _region((5630, 1550, 5890, 1810)), _region((5615, 2375, 5905, 2665)), sites=16) == []


@pytest.mark.parametrize("order", [0, 1])
def test_pins_stacked_in_one_column_get_their_own(kit_template, order):
    nets = {"A": _region((900, 1200, 1060, 1320)), "B": _region((900, 2040, 1500, 2200))}
    candidates = {port: layout._pin_candidates(net, kdb.Region(), kit_template, 4, DBU, HEIGHT)
                  for port, net in nets.items()}
    if order:
        candidates = dict(reversed(list(candidates.items())))
    pins = layout._assign_pins(candidates)
    assert {port: access for port, (_, access) in pins.items()} == {"A": (960, 1260), "B": (1440, 2100)}


def test_pins_with_only_one_column_between_them(kit_template):
    nets = {"A": _region((900, 1200, 1060, 1320)), "B": _region((900, 2040, 1060, 2200))}
    candidates = {port: layout._pin_candidates(net, kdb.Region(), kit_template, 4, DBU, HEIGHT)
                  for port, net in nets.items()}
    assert layout._assign_pins(candidates) is None


def test_small_island_grows_to_the_minimum_area(kit_template):
    metal1 = _region((1000, 1000, 1260, 1260), (0, -220, 3840, 220))
    fixed = layout._fix_metal1_area(metal1, kit_template, DBU, 3840)
    island = [polygon for polygon in fixed.each() if polygon.bbox().bottom > 0]
    assert len(island) == 1 and island[0].area() >= 90000
    assert fixed.space_check(180).is_empty()


def test_island_without_room_fails(kit_template):
    # hemmed in by wires 0.18 um away on all four sides
    metal1 = _region((1000, 1000, 1260, 1260), (0, 1440, 3840, 1600), (0, 660, 3840, 820),
                     (660, 820, 820, 1440), (1440, 820, 1600, 1440))
    with pytest.raises(layout.LayoutError, match="no room to grow"):
        layout._fix_metal1_area(metal1, kit_template, DBU, 3840)


def test_metal1_nets_join_through_metal2_and_poly():
    regions = {
        "Metal1.drawing": _region((0, 0, 200, 200), (1000, 0, 1200, 200), (2000, 0, 2200, 200), (3000, 0, 3200, 200)),
        "Metal2.drawing": _region((0, 0, 1200, 200)),
        "Via1.drawing": _region((10, 10, 190, 190), (1010, 10, 1190, 190)),
        "GatPoly.drawing": _region((2000, 0, 3200, 150)),
        "Cont.drawing": _region((2020, 20, 2180, 130), (3020, 20, 3180, 130)),
    }
    groups = sorted(sorted(polygon.bbox().left for polygon in group.each()) for group in layout._metal1_nets(regions))
    assert groups == [[0, 1000], [2000, 3000]]


@pytest.mark.parametrize("order", [0, 1])
def test_pin_takes_the_lowest_island_in_either_order(kit_template, order):
    islands = [(1380, 2020, 1540, 2180), (900, 1600, 1060, 1760)]
    if order:
        islands.reverse()
    candidates = layout._pin_candidates(_region(*islands), kdb.Region(), kit_template, 4, DBU, HEIGHT)
    island, access = layout._assign_pins({"A": candidates})["A"]
    assert access == (960, 1680)
    assert island.bbox() == kdb.Box(900, 1600, 1060, 1760)


def test_lclayout_taps_are_refused(kit_template, tmp_path):
    raw = kdb.Layout()
    cell = raw.create_cell("kn_tap_1")
    cell.shapes(raw.layer(1000, 0)).insert(kdb.Box(0, 0, 400, 400))
    cell.shapes(raw.layer(*kit_template.layer("prBoundary.boundary"))).insert(kdb.Box(0, 0, 960, 3780))
    raw.write(str(tmp_path / "raw.gds"))
    schematic = {"ports": ["A", "VDD", "VSS"], "directions": {}, "devices": []}
    out = tmp_path / "out.gds"
    out.write_text("stale")
    with pytest.raises(layout.LayoutError, match="lclayout drew well taps on 1000/0"):
        layout.post_pass(tmp_path / "raw.gds", "kn_tap_1", schematic, kit_template, "test",
                         out, layout.LCLAYOUT_IMPLANTS)
    assert out.read_text() == "stale"


@pytest.mark.parametrize("box, near", [
    ((1000, 2000, 1200, 3675), False), ((1000, 2000, 1200, 3676), True),
    ((1000, 105, 1200, 1000), False), ((1000, 104, 1200, 1000), True),
    ((105, 1000, 305, 2000), False), ((104, 1000, 304, 2000), True),
    ((3535, 1000, 3735, 2000), False), ((3536, 1000, 3736, 2000), True),
    ((1000, 3500, 1200, 3925), True),
])
def test_metal2_keeps_half_its_spacing_from_the_boundary(kit_template, box, near):
    # M2.b is 0.21 um, so each cell keeps its Metal2 0.105 um inside a 3.84 um wide boundary
    found = layout._metal2_near_the_boundary(_region(box), kit_template, DBU, 3840, HEIGHT)
    assert found.is_empty() is not near


def test_metal2_over_the_boundary_is_a_placement_error(kit_template, tmp_path):
    # the Metal2 that lclayout drew over the VDD rail on one placement of kn_tspc_dff_2
    raw = kdb.Layout()
    cell = raw.create_cell("kn_over_1")
    cell.shapes(raw.layer(*kit_template.layer("Metal2.drawing"))).insert(kdb.Box(1055, 2375, 1345, 3925))
    cell.shapes(raw.layer(*kit_template.layer("prBoundary.boundary"))).insert(kdb.Box(0, 0, 1920, 3780))
    raw.write(str(tmp_path / "raw.gds"))
    schematic = {"ports": ["A", "VDD", "VSS"], "directions": {}, "devices": []}
    out = tmp_path / "out.gds"
    out.write_text("stale")
    with pytest.raises(layout.PlacementError, match="kn_over_1: Metal2 at \\(1.055,3.675;1.345,3.925\\) lies within "
                                                    "0.105 um of the cell boundary or beyond it"):
        layout.post_pass(tmp_path / "raw.gds", "kn_over_1", schematic, kit_template, "test",
                         out, layout.LCLAYOUT_IMPLANTS)
    assert out.read_text() == "stale"
