import klayout.db as db
import pytest

from kumo.slices import inverter, stack
from kumo.tech import RULES
from kumo.topology import TopologyError, finger_widths

NAMED = r"(at scale = .*, fingers = |^scale: |fingers)"


# INVERTER: n finger at most 0.96 um, p finger at most 1.24 um, none under 0.3 um
@pytest.mark.parametrize("scale, fingers", [(0.6, 1), (1.24, 1), (2.48, 2), (1.0, 1)])
def test_inverter_at_the_limits_is_drawn(scale, fingers):
    piece = inverter.build("kumo_inv_1", scale, fingers)
    assert piece.width % 480 == 0


@pytest.mark.parametrize("scale, fingers, words", [
    (0.59, 1, "narrower than 0.3 um"),          # n finger 0.295 um
    (1.25, 1, "wider than the 1.24 um"),         # p finger 1.25 um
    (2.5, 2, "wider than the 1.24 um"),
    (1.002, 1, "off the 5 nm grid"),              # n 0.501 um
    (1.0, 3, "off the 5 nm grid"),                # 0.5 um in three fingers
    (-1.0, 1, "scale"),
    (0, 1, "scale"),
    ("1.0", 1, "scale"),
    (1.0, 0, "fingers"),
    (1.0, -2, "fingers"),
    (1.0, 1.5, "fingers"),
    (1.0, "two", "fingers"),
])
def test_inverter_refuses_what_cannot_be_drawn(scale, fingers, words):
    with pytest.raises(TopologyError, match=words) as refusal:
        inverter.build("kumo_inv_1", scale, fingers)
    assert refusal.match(NAMED)


@pytest.mark.parametrize("scale", [1.25, 1.3, 1.41])
def test_too_wide_inverter_names_its_scale(scale):
    with pytest.raises(TopologyError, match=rf"kumo_inv_1 at scale = {scale}, fingers = 1: pMOS finger"):
        inverter.build("kumo_inv_1", scale, 1)


# NAND2: two chain copies of 0.5 um a finger at scale 1. Past scale 1.4 with two chains, or 0.7
# with one, the rows leave no room for two input straps between them.
@pytest.mark.parametrize("scale, fingers", [(1.0, 2), (1.4, 2), (0.6, 2), (0.3, 1), (0.7, 1)])
def test_nand2_at_the_limits_is_drawn(scale, fingers):
    assert stack.build("kumo_nand2_1", scale, fingers).width % 480 == 0


@pytest.mark.parametrize("scale, fingers, words", [
    (1.41, 2, "strap tracks"),
    (1.93, 2, "wider than the 0.96 um"),          # n finger 0.965 um
    (0.59, 2, "narrower than 0.3 um"),
    (1.001, 2, "off the 5 nm grid"),
    (1.0, 3, "fingers"),
    (1.0, 1, "wider than the 0.96 um"),           # one chain of 1.0 um devices
    (0.71, 1, "strap tracks"),
    (0.29, 1, "narrower than 0.3 um"),
    (-0.5, 2, "scale"),
    (1.0, "2", "fingers"),
])
def test_nand2_refuses_what_cannot_be_drawn(scale, fingers, words):
    with pytest.raises(TopologyError, match=words) as refusal:
        stack.build("kumo_nand2_1", scale, fingers)
    assert refusal.match(NAMED)


# METAL AREA: every Metal1 island of every variant that the generator draws meets M1.d
def accepted():
    for family, name, fingers_range in ((inverter, "kumo_inv_1", (1, 2, 3, 4)), (stack, "kumo_nand2_1", (1, 2))):
        for fingers in fingers_range:
            for step in range(20, 500):
                try:
                    yield name, step / 100, fingers, family.build(name, step / 100, fingers)
                except TopologyError:
                    pass


def test_every_drawn_metal_meets_the_area_rule():
    count = 0
    for name, scale, fingers, piece in accepted():
        count += 1
        for net in {net for kind, _, net in piece.boxes if kind == "Metal1"}:
            for polygon in db.Region(piece.on("Metal1", net)).merged().each():
                assert polygon.area() >= RULES["M1.d"], (name, scale, fingers, net, polygon.area())
    assert count > 300


@pytest.mark.parametrize("strap, keep, expected", [
    ((0, 375), (-1000, 1000), (0, 375)),          # at the area: untouched
    ((0, 370), (-1000, 1000), (-5, 370)),         # 5 nm short: grown on the grid
    ((0, 300), (-1000, 1000), (-40, 335)),
    ((0, 300), (0, 1000), (0, 375)),              # blocked on the left
    ((0, 300), (-1000, 300), (-75, 300)),         # blocked on the right
    ((0, 300), (0, 300), (0, 300)),               # blocked on both sides: left short
])
def test_strap_grows_to_the_area_rule(strap, keep, expected):
    assert stack.lengthen(*strap, *keep) == expected


@pytest.mark.parametrize("family, name", [(inverter, "kumo_nand2_1"), (stack, "kumo_inv_1"),
                                          (inverter, "kumo_inv_9"), (stack, "")])
def test_wrong_topology_is_refused(family, name):
    with pytest.raises(TopologyError, match="topology"):
        family.build(name)


@pytest.mark.parametrize("width, fingers", [(0.3, 1), (0.6, 2), (3.0, 4)])
def test_equal_fingers_on_grid(width, fingers):
    assert sum(finger_widths(width, fingers, "x")) == pytest.approx(width)


@pytest.mark.parametrize("width, fingers, words", [
    (0.295, 1, "narrower"), (0.5004, 1, "1 nm grid"), (0.615, 2, "5 nm grid"), (float("nan"), 1, "not a number"),
    (-0.5, 1, "positive"), ("0.5", 1, "not a number"), (0.5, True, "fingers"),
])
def test_finger_widths_refused(width, fingers, words):
    with pytest.raises(TopologyError, match=words):
        finger_widths(width, fingers, "x")


def test_strap_short_of_the_area_is_refused(monkeypatch):
    monkeypatch.setattr(stack, "lengthen", lambda left, right, keep_left, keep_right: (left, left + 370))
    with pytest.raises(TopologyError, match=r"kumo_nand2_1 at scale = 0.6, fingers = 1: .* under the 0.09 um2 of M1.d"):
        stack.build("kumo_nand2_1", 0.6, 1)
