import klayout.db as db
import pytest

from kumo.slices import stack, template
from kumo.slices.template import NoRoom, PAD_LENGTH, Slice, blocked, free, label_output, pad_choices
from kumo.topology import TopologyError


# KEEP-OUT INTERVALS: a shape spanning bottom..top keeps `spacing` from a box, Euclidean
@pytest.mark.parametrize("box, bottom, top, expected", [
    (db.Box(0, 0, 100, 100), 0, 100, [(-180, 280)]),           # side by side
    (db.Box(0, 0, 100, 100), 280, 400, []),                     # 180 above: clear whatever x
    (db.Box(0, 0, 100, 100), 279, 400, [(-19, 119)]),          # 179 above: corners within 19 nm of x
    (db.Box(0, 0, 100, 100), 240, 400, [(-114, 214)]),         # 140 above: 113.1 rounds up to 114
])
def test_blocked_intervals(box, bottom, top, expected):
    assert blocked([box], bottom, top, 180) == expected


@pytest.mark.parametrize("left, right, clear", [
    (280, 400, True),       # 180 nm right of the box: M1.b
    (275, 400, False),      # 175 nm
    (-400, -180, True),
    (-400, -175, False),
    (-400, 400, False),     # across it
])
def test_free_at_and_past_the_spacing(left, right, clear):
    assert free(blocked([db.Box(0, 0, 100, 100)], 0, 100, 180), left, right) is clear


def test_corner_spacing_is_euclidean():
    # 140 nm above and 114 nm aside is 181 nm apart; 113 nm aside is 179.9 nm
    intervals = blocked([db.Box(0, 0, 100, 100)], 240, 400, 180)
    assert free(intervals, 214, 500)
    assert not free(intervals, 213, 500)


# PAD GROWTH to the Metal1 area rule
@pytest.mark.parametrize("hull, expected", [
    ((0, PAD_LENGTH), [(0, PAD_LENGTH)]),
    ((0, PAD_LENGTH + 40), [(0, PAD_LENGTH + 40)]),
    ((0, 290), [(-45, PAD_LENGTH - 45), (290 - PAD_LENGTH, 290), (0, PAD_LENGTH)]),
    ((0, PAD_LENGTH - 5), [(-5, PAD_LENGTH - 5), (-5, PAD_LENGTH - 5), (0, PAD_LENGTH)]),
])
def test_pad_grows_to_the_area_rule(hull, expected):
    choices = pad_choices(hull)
    assert choices == expected
    for left, right in choices:
        assert (right - left) * 240 >= 90000 and left <= hull[0] and right >= hull[1]
        assert left % 5 == 0 and right % 5 == 0


# OUTPUT LABEL
def test_output_label_needs_a_via_landing():
    piece = Slice("probe", 960)
    piece.box("Metal1", 380, 1500, 580, 2500, "Y")      # 0.20 um wide: one short of a Via1 landing
    with pytest.raises(NoRoom, match="no Via1 landing"):
        label_output(piece, "Y", [])
    piece.box("Metal1", 375, 1500, 585, 2500, "Y")      # 0.21 um
    label_output(piece, "Y", [])
    assert piece.labels == [("Y", 480, 2100)]


def test_output_label_keeps_off_the_input_tracks():
    piece = Slice("probe", 1440)
    piece.box("Metal1", 300, 2400, 1200, 2640, "Y")
    label_output(piece, "Y", [480])
    assert piece.labels == [("Y", 960, 2520)]
    with pytest.raises(NoRoom):
        label_output(piece, "Y", [480, 960])


def test_width_must_be_whole_sites():
    with pytest.raises(TopologyError, match="sites"):
        Slice("probe", 500)
    with pytest.raises(TopologyError, match="sites"):
        Slice("probe", 0)


def test_a_pad_without_room_is_refused_by_name(monkeypatch):
    # The unit NAND2 needs its middle diffusion 0.05 um wider for A's pad; without the stretch it has none.
    monkeypatch.setattr(template, "STRETCH_LIMIT", 40)
    with pytest.raises(TopologyError, match=r"^kumo_nand2_1 at nA = 0.96, .* um: input A has no room for its pad "
                                            r"on the tracks at y = 1.68 and 2.1 um"):
        stack.build("kumo_nand2_1")
    monkeypatch.setattr(template, "STRETCH_LIMIT", 50)
    assert stack.build("kumo_nand2_1").width == 1920
