import itertools
import tomllib

import pytest

from helpers import CASES, ROOT, one_line_error, run_module
from kumo import limits
from kumo.build import layout_of
from kumo.limits import LimitsError, nand4f
from kumo.topology import TopologyError

LIMITS = CASES / "limits"


def case(name):
    path = LIMITS / f"{name}.sizes.toml"
    return name, path.read_text()


@pytest.fixture(scope="module")
def macro_files():
    return limits.sizes_files()


# SIZINGS
def test_sizings_are_three_limits_three_lags_two_tables():
    found = [(sizing.input_limit, sizing.lag_fo4, sizing.table) for sizing in limits.SIZINGS]
    assert len(found) == 18
    assert set(found) == set(itertools.product((5, 10, 20), (0, 1, 2), ("note", "topology")))


def test_each_sizes_file_holds_its_sizing(macro_files):
    assert len({name for name, _ in macro_files}) == 18
    for sizing, (name, text) in zip(limits.SIZINGS, macro_files):
        fields = tomllib.loads(text)
        assert name == fields["name"] == f"kumo_dec4x16_{sizing.suffix}"
        assert fields["input_limit_units"] == sizing.input_limit
        assert fields["lag_fo4"] == [0, 0, 0, sizing.lag_fo4]
        assert fields["table"] == sizing.table
        assert fields["gate"]


def test_the_macros_own_sizing_gives_the_committed_gates(macro_files):
    files = dict(macro_files)
    committed = tomllib.loads((ROOT / "spec" / "kumo_dec4x16.sizes.toml").read_text())["gate"]
    assert tomllib.loads(files["kumo_dec4x16_limit10_lag1_topology"])["gate"] == committed


def test_a_sizer_failure_names_the_sizing():
    sizings = [limits.Sizing(5, 0, "note"), limits.Sizing(10, 0, "note")]
    assert len(limits.sizes_files(LIMITS / "small_load.toml", sizings[:1])) == 1
    with pytest.raises(LimitsError) as error:
        limits.sizes_files(LIMITS / "small_load.toml", sizings)
    message = str(error.value)
    assert "small_load.toml at input_limit = 10, lag_fo4[3] = 0, table = note" in message
    assert "above the load of 8 units" in message


def test_a_sizer_failure_stops_the_run_before_any_file(tmp_path):
    result = run_module("kumo.limits", "--out", "limits", "--spec", str(LIMITS / "small_load.toml"), cwd=tmp_path)
    one_line_error(result, "limits: ", "at input_limit = 10, lag_fo4[3] = 0, table = note")
    assert "[limits" not in result.stdout
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name, words", [
    ("garbled.toml", ["garbled.toml", "not TOML"]),
    ("nosuch.toml", ["nosuch.toml", "cannot read it"]),
])
def test_a_spec_that_cannot_be_read_is_named(name, words):
    with pytest.raises(LimitsError) as error:
        limits.sizes_files(LIMITS / name)
    for word in words:
        assert word in str(error.value)


# GATES OF THE SIZES FILES
def test_one_gate_in_two_sizes_files_is_one_variant():
    gates = limits.distinct([case("first"), case("second")])
    assert [(topology, widths) for topology, widths, _ in gates] == [
        ("kumo_inv_1", {"nA": 0.8, "pA": 1.6}), ("kumo_inv_1", {"nA": 1.6, "pA": 3.195})]
    assert gates[0][2] == ("first stage 1", "second stage 1")
    assert gates[1][2] == ("first stage 2",)


@pytest.mark.parametrize("order", [1, -1])
def test_a_gate_has_one_name_whatever_order_its_file_gives_the_devices(order):
    names = [name for _, _, name, _ in limits.variants(limits.distinct([case("first"), case("second")][::order]))]
    assert "kumo_inv_1_nA0p8_pA1p6" in names
    assert not any(name.startswith("kumo_inv_1_pA") for name in names)


@pytest.mark.parametrize("name", ["swapped", "swapped_back"])
def test_unequal_widths_in_both_orders_are_two_variants(name):
    gates = limits.distinct([case(name)])
    assert sorted(tuple(widths.values()) for _, widths, _ in gates) == [(0.8, 1.6), (1.6, 0.8)]
    names = [name for _, _, name, _ in limits.variants(gates)][len(limits.VARIANTS):]
    assert sorted(names) == ["kumo_inv_1_nA0p8_pA1p6", "kumo_inv_1_nA1p6_pA0p8"]


def test_a_gate_among_the_limit_variants_is_drawn_once():
    every = limits.variants(limits.distinct([case("limit_variant")]))
    assert len(every) == len(limits.VARIANTS)
    assert [name for _, _, name, _ in every].count("kumo_inv_1_nA0p96_pA2p48") == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_two_gates_under_one_name_are_refused(reverse):
    name, text = case("same_name")
    gates = limits.distinct([(name, text)])
    assert len(gates) == 2
    with pytest.raises(LimitsError, match=r"kumo_inv_1_nA0p8_pA1p6: two variants would take this name"):
        limits.variants(gates[::-1] if reverse else gates)


@pytest.mark.parametrize("name, words", [
    ("no_width", ["no_width: gate 1: devices.nA.width_um: None"]),
    ("text_width", ["text_width: gate 1: devices.nA.width_um: '0.8'"]),
    ("half_finger", ["half_finger: gate 1: devices.nA.fingers: 1.5"]),
    ("no_cell", ["no_cell: gate 1: cell 'kumo_inv_9'"]),
    ("text_stage", ["text_stage: gate 1: stage: 'first' is not a stage number"]),
    ("missing_device", ["missing_device: gate 1: devices must give nA, pA of kumo_inv_1"]),
    ("no_gates", ["no_gates: no [[gate]] entries"]),
    ("not_toml", ["not_toml: not TOML"]),
    ("fingers_past", ["fingers_past: gate 1: nA is 2 fingers of 0.48 um in the sizes file",
                      "folds 0.96 um into 1 of 0.96 um"]),
])
def test_a_garbled_sizes_file_is_named(name, words):
    with pytest.raises(LimitsError) as error:
        limits.distinct([case(name)])
    assert "\n" not in str(error.value)
    for word in words:
        assert word in str(error.value)


def test_fingers_that_the_pcell_draws_are_taken():
    (gate,) = limits.gates_of(*case("fingers_at"))
    assert gate == ("kumo_inv_1", {"nA": 0.97, "pA": 1.6}, "fingers_at stage 1")


def test_variant_names_of_the_macros_sizings_are_unique(macro_files):
    gates = limits.distinct(macro_files)
    every = limits.variants(gates)
    names = [name for _, _, name, _ in every]
    assert len(names) == len(set(names)) == len(limits.VARIANTS) + len(gates)
    assert all(sources for _, _, _, sources in every[len(limits.VARIANTS):])


# REFUSALS
@pytest.mark.parametrize("topology, widths, reason", limits.REFUSED)
def test_the_listed_gates_are_limits_of_the_stack_family(topology, widths, reason):
    with pytest.raises(TopologyError, match=reason):
        layout_of(topology, widths)


def test_every_listed_refusal_is_a_gate_of_the_macros_sizings(macro_files):
    names = {name for _, _, name, _ in limits.variants(limits.distinct(macro_files))}
    assert len(limits.expected_refusals(limits.REFUSED, names)) == len(limits.REFUSED)


# a NAND4 that the stack family refuses, in place of the listed ones
CHAIN = ("kumo_nand4f_1", {**nand4f(0.555, 1.665, 0.555), "nD": 1.67})
CHAIN_NAME = limits.variant_name(*CHAIN)


def test_a_listed_refusal_that_no_sizing_gives_is_stale():
    with pytest.raises(LimitsError, match=r"REFUSED lists kumo_nand4f_1_nA0p555_.*, which no sizing gives"):
        limits.expected_refusals([(*CHAIN, limits.STRAPS)], {"kumo_inv_1_nA0p8_pA1p6"})


def test_a_listed_refusal_is_kept_with_its_message():
    layout, message = limits.drawn(*CHAIN, CHAIN_NAME, ("s stage 2",), {CHAIN_NAME: limits.STRAPS})
    assert layout is None
    assert message.startswith("kumo_nand4f_1 at nA = 0.555") and limits.STRAPS in message


@pytest.mark.parametrize("reasons, words", [
    ({}, [f"{CHAIN_NAME} (from s stage 2): kumo_nand4f_1 at nA = 0.555", limits.STRAPS]),
    ({CHAIN_NAME: "16 straps are more than the planner tries"},
     [limits.STRAPS, "REFUSED expects: 16 straps are more than the planner tries"]),
])
def test_a_refusal_that_is_not_listed_stops_the_run(reasons, words):
    with pytest.raises(LimitsError) as error:
        limits.drawn(*CHAIN, CHAIN_NAME, ("s stage 2",), reasons)
    for word in words:
        assert word in str(error.value)


def test_a_listed_gate_that_draws_stops_the_run():
    widths = {"nA": 0.8, "pA": 1.6}
    with pytest.raises(LimitsError, match="kumo_inv_1_nA0p8_pA1p6 .from s stage 1.: drawn, though REFUSED expects"):
        limits.drawn("kumo_inv_1", widths, "kumo_inv_1_nA0p8_pA1p6", ("s stage 1",),
                     {"kumo_inv_1_nA0p8_pA1p6": limits.STRAPS})


def test_the_run_records_a_refused_gate_and_leaves_it_out_of_signoff(tmp_path, monkeypatch, capsys):
    chain = "\n".join(f"{key} = {{ fingers = {count}, finger_um = {finger}, width_um = {width}, clamped = false }}"
                      for key, count, finger, width in [("nA", 1, 0.555, 0.555), ("nB", 3, 0.555, 1.665),
                                                        ("nC", 3, 0.555, 1.665), ("nD", 2, 0.835, 1.67)]
                      + [(f"p{pin}", 1, 0.555, 0.555) for pin in "ABCD"])
    text = case("second")[1] + f"\n[[gate]]\nstage = 2\ncell = \"kumo_nand4f_1\"\n[gate.devices]\n{chain}\n"
    monkeypatch.setattr(limits, "VARIANTS", ())
    monkeypatch.setattr(limits, "REFUSED", ((*CHAIN, limits.STRAPS),))
    monkeypatch.setattr(limits, "sizes_files", lambda path: [("second", text)])
    monkeypatch.chdir(tmp_path)
    limits.main(["--out", "run"])
    printed = capsys.readouterr().out
    assert f"{CHAIN_NAME} refused: kumo_nand4f_1 at nA = 0.555" in printed
    assert "1 variants drawn, 1 refused" in printed
    configuration = tomllib.loads((tmp_path / "run" / "kumo_limits.toml").read_text())
    assert configuration["library"]["cells"] == ["kumo_inv_1_nA0p8_pA1p6"]
    refused = (tmp_path / "run" / "refused.txt").read_text().splitlines()
    assert refused[0].startswith("# Written by python -m kumo.limits")
    assert refused[1].startswith(f"{CHAIN_NAME}: kumo_nand4f_1 at nA = 0.555") and limits.STRAPS in refused[1]
    assert refused[2] == "  from second stage 2"
    assert not (tmp_path / "run" / "gds" / f"{CHAIN_NAME}.gds").exists()
    assert (tmp_path / "run" / "sizes" / "second.sizes.toml").read_text() == text
