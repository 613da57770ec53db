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


def test_access_point_on_a_track(kit_template):
    piece = _region((900, 1600, 1060, 1760))
    assert layout._access_point(piece, kdb.Region(), kit_template, 4, DBU, HEIGHT) == (960, 1680)


def test_access_point_just_off_the_track(kit_template):
    piece = _region((900, 1681, 1060, 1841))
    assert layout._access_point(piece, kdb.Region(), kit_template, 4, DBU, HEIGHT) is None


def test_access_point_beside_the_lowest_track(kit_template):
    assert layout._access_point(_region((900, 760, 1060, 840)), kdb.Region(), kit_template, 4, DBU, HEIGHT) == (960, 840)
    assert layout._access_point(_region((900, 340, 1060, 500)), kdb.Region(), kit_template, 4, DBU, HEIGHT) is None


def test_access_point_needs_a_free_metal2_track(kit_template):
    piece = _region((900, 1600, 1060, 1760))
    above = _region((860, 1900, 1060, 3000))
    below = _region((860, 200, 1060, 1500))
    assert layout._access_point(piece, above, kit_template, 4, DBU, HEIGHT) == (960, 1680)
    assert layout._access_point(piece, below, kit_template, 4, DBU, HEIGHT) == (960, 1680)
    assert layout._access_point(piece, above + below, kit_template, 4, DBU, HEIGHT) is None


def test_access_point_clears_metal2_spacing(kit_template):
    piece = _region((900, 1600, 1060, 1760))
    # 0.21 um from a 0.20 um track edge
    beside = _region((1270, 0, 1470, 3780))
    closer = _region((1265, 0, 1465, 3780))
    assert layout._access_point(piece, beside, kit_template, 4, DBU, HEIGHT) == (960, 1680)
    assert layout._access_point(piece, closer, kit_template, 4, DBU, HEIGHT) is None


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
    piece, access = layout._pin_shape(_region(*islands), kdb.Region(), kit_template, 4, DBU, HEIGHT)
    assert access == (960, 1680)
    assert piece.bbox() == kdb.Box(900, 1600, 1060, 1760)


def test_pin_without_access(kit_template):
    assert layout._pin_shape(_region((900, 1700, 1060, 1860)), kdb.Region(), kit_template, 4, DBU, HEIGHT) is None


def test_lclayout_taps_are_refused(kit_template, tmp_path):
    raw = kdb.Layout()
    cell = raw.create_cell("kn_tap_1")
    cell.shapes(raw.layer(1000, 0)).insert(kdb.Box(0, 0, 400, 400))
    cell.shapes(raw.layer(*kit_template.layer("prBoundary.boundary"))).insert(kdb.Box(0, 0, 960, 3780))
    raw.write(str(tmp_path / "raw.gds"))
    schematic = {"ports": ["A", "VDD", "VSS"], "directions": {}, "devices": []}
    with pytest.raises(layout.LayoutError, match="drew well taps on 1000/0"):
        layout.post_pass(tmp_path / "raw.gds", "kn_tap_1", schematic, kit_template, "test",
                         tmp_path / "out.gds", layout.LCLAYOUT_IMPLANTS)
    assert not (tmp_path / "out.gds").exists()
