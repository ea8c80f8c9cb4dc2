import csv
import io
import math
import os
import sys

import pytest

from helpers import (CASES, EXTRACTED, ROOT, extracted, marking_ngspice, one_line_error, run_module,
                     stand_in_ngspice)
from kumo import effort
from kumo.char import logical, models
from kumo.char.decks import MeasurementError
from kumo.char.extracted import read_netlist
from kumo.char.logical import (RESIDUAL_LIMIT, RING_STAGES, Bench, Chain, Fit, LogicalError, Ring, Window,
                               chain_deck, chain_points, copies, effort_table, one_by_one, ring_figures,
                               significant)
from kumo.char.runner import Pool, Run, RunError, figures

LOGICAL = CASES / "logical"
TYPICAL = "typ_1p20V_25C"
FANOUTS = logical.FANOUTS
QUALITY = ROOT / "doc" / "results" / f"quality_{TYPICAL}.csv"


def typical_corner():
    return models.corners(ROOT / models.LIMITS)[TYPICAL]


def fit_of(means, spread=0.0, cell="kumo_nand2_1"):
    """A fit of mean delays in s, the rising edge `spread` s slower than the mean and the falling one faster."""
    return Fit(cell, "A", TYPICAL, tuple((h, value + spread, value - spread) for h, value in zip(FANOUTS, means)))


# FITS on made-up delays
def test_a_fit_gives_back_the_g_and_p_that_made_its_delays():
    tau, g, p = 12e-12, 4 / 3, 2.0
    fit = fit_of([tau * (g * h + p) for h in FANOUTS], spread=1.5e-12)
    assert fit.line.slope / tau == pytest.approx(g) and fit.line.intercept / tau == pytest.approx(p)
    assert fit.residual == pytest.approx(0, abs=1e-18) and fit.check() is fit


def bend(share):
    """Mean delays of slope 10 ps and intercept 20 ps plus a bow whose RMS is `share` of their mean."""
    bow = [(h - 3.5) ** 2 for h in FANOUTS]
    bow = [value - sum(bow) / len(bow) for value in bow]
    rms = math.sqrt(sum(value ** 2 for value in bow) / len(bow))
    line = [10e-12 * h + 20e-12 for h in FANOUTS]
    size = share * (sum(line) / len(line)) / rms
    return [value + size * part for value, part in zip(line, bow)]


@pytest.mark.parametrize("share, flagged", [(RESIDUAL_LIMIT * 1.001, True), (RESIDUAL_LIMIT * 0.999, False)])
def test_a_fit_just_past_the_residual_limit_is_flagged(share, flagged):
    fit = fit_of(bend(share))
    assert fit.residual_share == pytest.approx(share)
    assert fit.line.slope == pytest.approx(10e-12) and fit.line.intercept == pytest.approx(20e-12)
    if flagged:
        with pytest.raises(LogicalError, match=f"kumo_nand2_1 A {TYPICAL}: the line misses the mean delays by "):
            fit.check()
    else:
        fit.check()


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_unequal_edges_give_the_same_mean_fit_and_each_edge_its_own(slower):
    slow = [16e-12 * h + 30e-12 for h in FANOUTS]
    fast = [12e-12 * h + 18e-12 for h in FANOUTS]
    rise, fall = (slow, fast) if slower == "rise" else (fast, slow)
    fit = Fit("kumo_nor2_1", "B", TYPICAL, tuple(zip(FANOUTS, rise, fall)))
    assert (fit.line.slope, fit.line.intercept) == pytest.approx((14e-12, 24e-12))
    edges = {"rise": fit.rise, "fall": fit.fall}
    other = "fall" if slower == "rise" else "rise"
    assert (edges[slower].slope, edges[slower].intercept) == pytest.approx((16e-12, 30e-12))
    assert (edges[other].slope, edges[other].intercept) == pytest.approx((12e-12, 18e-12))


@pytest.mark.parametrize("means, words", [
    ([-10e-12 * h + 90e-12 for h in FANOUTS], "a slope of -10 ps"),
    ([10e-12 * h - 5e-12 for h in FANOUTS], "an intercept of -5 ps"),
])
def test_a_line_that_gives_no_g_or_p_is_refused(means, words):
    with pytest.raises(LogicalError, match=words):
        fit_of(means).check()


def test_a_line_needs_two_fanouts():
    with pytest.raises(LogicalError, match="two fanouts or more"):
        Fit("kumo_inv_1", "A", TYPICAL, ((3, 1e-11, 1e-11), (3, 1e-11, 1e-11))).line


# CHAIN FIGURES
def chain(cell="kumo_nand2_1", pin="B"):
    return Chain(read_netlist(extracted(cell), cell), pin, typical_corner(), LOGICAL / "header.spice")


def chain_log(vdd=1.2, **changed):
    """Figures of a chain run as a log would give them: delays of 10 ps a fanout, levels on their rails."""
    found = {}
    for h in FANOUTS:
        found.update({f"rise_{h}": (10 * h + 16) * 1e-12, f"fall_{h}": (10 * h + 14) * 1e-12,
                      f"out_first_{h}": 0.0, f"out_second_{h}": vdd, f"last_first_{h}": vdd,
                      f"last_second_{h}": 0.0})
    found.update(changed)
    return found


def test_chain_points_are_read_by_fanout():
    points = chain_points(chain(), chain_log())
    assert [h for h, _, _ in points] == list(FANOUTS)
    assert points[3] == (4, pytest.approx(56e-12), pytest.approx(54e-12))


@pytest.mark.parametrize("changed, words", [
    ({"out_first_3": 0.121}, "kumo_nand2_1 B typ_1p20V_25C fanout 3: node 3 before the second edge is 0.121 V"),
    ({"last_second_5": 0.13}, "fanout 5: node 4 at the end is 0.13 V"),
    ({"last_first_1": 1.07}, "fanout 1: node 4 before the second edge is 1.07 V"),
    ({"fall_6": 0.0}, "fanout 6: a fall delay of 0 s is not positive"),
    ({"rise_2": -1e-12}, "fanout 2: a rise delay of -1e-12 s is not positive"),
])
def test_a_chain_that_did_not_settle_or_measure_gives_no_points(changed, words):
    with pytest.raises(MeasurementError, match=words):
        chain_points(chain(), chain_log(**changed))


def test_levels_just_inside_their_rails_are_taken():
    assert len(chain_points(chain(), chain_log(out_first_3=0.119, last_first_1=1.081))) == len(FANOUTS)


@pytest.mark.parametrize("log, words", [
    ("drop", "rise_3 is missing from the log"),
    ("rise_3 = garbage", "rise_3 = garbage is not a number"),
    ("Error: measure  rise_3  (TRIG) : out of interval", "ngspice reports 'Error: measure  rise_3"),
    (" meas tran rise_3 trig v(h3_n2) val=0.6 fall=1 failed!", "failed!"),
])
def test_a_garbled_chain_log_gives_no_figures(log, words):
    _, expected = chain_deck(chain().netlist, "B", 1.2, "header.spice", Window(1e-11, 1e-11, 1e-9, 1e-12))
    lines = [f"{name} = {value:e}" for name, value in chain_log().items() if name != "rise_3"]
    if log != "drop":
        lines.append(log)
    with pytest.raises(RunError, match=words):
        figures("\n".join(lines), expected)


# DECKS
def test_the_chain_places_its_copies_and_reads_its_middle_stage():
    netlist = chain("kumo_inv_1", "A").netlist
    deck, expected = chain_deck(netlist, "A", 1.2, "header.spice", Window(1e-11, 1e-11, 1e-9, 1e-12), fanouts=(3,))
    lines = deck.splitlines()
    assert [line for line in lines if line.startswith("xh3_s")] == [
        "xh3_s0 source h3_n1 vdd 0 kumo_inv_1", "xh3_s1 h3_n1 h3_n2 vdd 0 kumo_inv_1",
        "xh3_s2 h3_n2 h3_n3 vdd 0 kumo_inv_1", "xh3_s3 h3_n3 h3_n4 vdd 0 kumo_inv_1"]
    assert "xh3_n3_off h3_n3 h3_n3_off vdd 0 kumo_inv_1 m=2" in lines
    assert "xh3_n3_off_far h3_n3_off h3_n3_off_far vdd 0 kumo_inv_1 m=8" in lines
    assert "xh3_n4_end h3_n4 h3_n4_end vdd 0 kumo_inv_1 m=3" in lines and "xh3_n4_end_far" not in deck
    assert "meas tran rise_3 trig v(h3_n2) val=0.6 fall=1 targ v(h3_n3) val=0.6 rise=1" in lines
    assert expected[:2] == ("rise_3", "fall_3")
    assert copies(netlist, "none", "A", {}, "x", 0) == []


def test_the_other_inputs_hold_their_sensitising_levels():
    netlist = chain("kumo_nor2_1", "B").netlist
    deck, _ = chain_deck(netlist, "B", 1.2, "header.spice", Window(1e-11, 1e-11, 1e-9, 1e-12), fanouts=(2,))
    assert "xh2_s2 0 h2_n2 h2_n3 vdd 0 kumo_nor2_1" in deck.splitlines()


def test_a_kit_cell_stands_for_the_gate_of_its_counterpart():
    assert [logical.kind_of(cell) for cell in logical.cells()] == ["inv", "nand2", "nand4", "nor2"] * 2
    with pytest.raises(LogicalError, match="nokit_inv_1: neither one of our cells"):
        logical.kind_of("nokit_inv_1")


# RING FIGURES
def test_tau_is_a_quarter_of_the_period_over_the_stages():
    ring = ring_figures(TYPICAL, {"start": 3e-9, "next": 4e-9, "end": 3e-9 + logical.RING_PERIODS * 1e-9})
    assert ring.period == pytest.approx(1e-9) and ring.frequency == pytest.approx(1e9)
    assert ring.tau == pytest.approx(1e-9 / (4 * RING_STAGES))


@pytest.mark.parametrize("first, settled", [(1.0101e-9, False), (1.0099e-9, True), (0.9899e-9, False),
                                             (0.9901e-9, True)])
def test_a_ring_whose_first_period_strays_has_not_settled(first, settled):
    found = {"start": 3e-9, "next": 3e-9 + first, "end": 3e-9 + logical.RING_PERIODS * 1e-9}
    period = 1e-9
    assert (abs(first - period) <= logical.RING_STEADY * period) == settled
    if settled:
        assert ring_figures(TYPICAL, found).period == pytest.approx(period)
    else:
        with pytest.raises(LogicalError, match=f"{RING_STAGES}-stage ring {TYPICAL}: its first counted period"):
            ring_figures(TYPICAL, found)


# TABLES
@pytest.mark.parametrize("value, text", [(12345.6, "12350"), (0.000123449, "0.0001234"), (1.2, "1.200"),
                                         (-2.71828, "-2.718"), (0.0, "0"), (99995, "100000"),
                                         (9.9996, "10.00")])
def test_figures_are_written_to_four_significant_figures(value, text):
    assert significant(value) == text


def test_a_table_needs_its_inverter():
    with pytest.raises(LogicalError, match="no inverter among kumo_nand2_1"):
        effort_table([fit_of([1e-11 * h + 2e-11 for h in FANOUTS])], Ring(TYPICAL, 1e-9), "the run")


# COMMAND LINE with a stand-in for ngspice
def fake_ngspice(tmp_path):
    return stand_in_ngspice(tmp_path / "fake", f'exec {sys.executable} {LOGICAL / "fake_ngspice.py"} "$@"\n')


def command(tmp_path, *extra, **environment):
    return run_module("kumo.char.logical", "--corners", TYPICAL, "--out", str(tmp_path / "out"), "--extracted",
                      str(EXTRACTED), "--runs", str(tmp_path / "runs"), *extra, cwd=ROOT, **environment)


def refused(result, *words):
    """A failed command: progress lines, then one line naming the fault, and no traceback."""
    assert result.returncode != 0 and "Traceback" not in result.stderr, result.stderr
    last = result.stderr.strip().splitlines()[-1]
    for word in ("logical: ", *words):
        assert word in last, last


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def test_the_command_writes_tables_that_the_sizer_reads(tmp_path):
    path = fake_ngspice(tmp_path)
    result = command(tmp_path, "--workers", "3", PATH=path)
    assert result.returncode == 0, result.stderr
    assert "[logical 20/20 " in result.stderr and "logical: 20 ngspice runs on 3 workers" in result.stderr
    out = tmp_path / "out"
    names = ["effort_delays_typ_1p20V_25C.csv", "effort_kit_typ_1p20V_25C.csv", "effort_tau.csv",
             "effort_typ_1p20V_25C.csv"]
    assert sorted(os.listdir(out)) == names
    texts = {name: (out / name).read_text() for name in names}

    # The stand-in's delays are 10 ps a fanout plus 15 ps, and its ring's period is 1 ns.
    tau = 1e3 / (4 * RING_STAGES)
    first = texts["effort_typ_1p20V_25C.csv"].splitlines()[0]
    assert first == (f"# Written by python -m kumo.char.logical --corners {TYPICAL} --out {out} --extracted "
                     f"{EXTRACTED}; tau = {significant(tau)} ps from the 31-stage ring of kumo_inv_1 at {TYPICAL}")
    ours, theirs = (effort.read_table(out / name) for name in ("effort_typ_1p20V_25C.csv",
                                                               "effort_kit_typ_1p20V_25C.csv"))
    assert set(ours.rows) == set(theirs.rows) == set(effort.PINS)
    assert ours.effort("nand4", "C").g == pytest.approx(10 / tau, rel=1e-3)
    assert theirs.effort("nor2", "B").p == pytest.approx(15 / tau, rel=1e-3)
    row = rows(out / "effort_typ_1p20V_25C.csv")[0]
    assert list(row) == list(logical.EFFORT_COLUMNS)
    assert (row["cell"], row["g_over_g_inv"], row["slope_ps"], row["intercept_ps"]) == ("kumo_inv_1", "1.000",
                                                                                        "10.00", "15.00")
    assert (row["rise_intercept_ps"], row["fall_intercept_ps"]) == ("16.00", "14.00")
    assert float(row["residual_ps"]) == pytest.approx(0, abs=1e-9)
    assert [row["cell"] for row in rows(out / "effort_kit_typ_1p20V_25C.csv")][:2] == ["sg13g2_inv_1",
                                                                                       "sg13g2_nand2_1"]
    delays = rows(out / "effort_delays_typ_1p20V_25C.csv")
    assert len(delays) == 6 * 18 and delays[0] == {"cell": "kumo_inv_1", "input": "A", "h": "1", "rise_ps": "26.00",
                                                  "fall_ps": "24.00", "mean_ps": "25.00"}
    assert rows(out / "effort_tau.csv") == [{"corner": TYPICAL, "stages": "31", "frequency_GHz": "1.000",
                                             "tau_ps": significant(tau), "inv_slope_ps": "10.00",
                                             "p_inv": significant(15 / tau)}]

    assert command(tmp_path, "--workers", "1", PATH=path).returncode == 0
    assert {name: (out / name).read_text() for name in names} == texts


@pytest.mark.parametrize("deck, fault, words", [
    ("kumo_nor2_1 from B", "failed rise_3", "kumo_nor2_1 B typ_1p20V_25C chains: ngspice reports 'meas tran rise_3"),
    ("sg13g2_nand4_1 from C", "missing fall_5", "sg13g2_nand4_1 C typ_1p20V_25C chains: fall_5 is missing"),
    ("kumo_nand2_1 from A", "garbled out_first_2",
     "kumo_nand2_1 A typ_1p20V_25C chains: out_first_2 = garbage is not a number"),
    ("ring", "missing end", "kumo_inv_1 typ_1p20V_25C ring: end is missing from the log"),
    ("kumo_nand4f_1 from D", "bent", "kumo_nand4f_1 D typ_1p20V_25C: the line misses the mean delays by"),
])
def test_a_failed_or_bent_chain_writes_no_table(tmp_path, deck, fault, words):
    old = tmp_path / "out" / "effort_tau.csv"
    old.parent.mkdir()
    old.write_text("old\n")
    result = command(tmp_path, "--workers", "2", PATH=fake_ngspice(tmp_path), FAKE_DECK=deck, FAKE_FAULT=fault)
    refused(result, words)
    assert os.listdir(tmp_path / "out") == ["effort_tau.csv"] and old.read_text() == "old\n"


@pytest.mark.parametrize("arguments, words", [
    (("--corners", "nocorner"), "has no corner nocorner"),
    (("--extracted", "nowhere"), "no netlist nowhere/kumo_inv_1.spice"),
    (("--workers", "0"), "--workers must be at least 1, not 0"),
    (("--workers", "x"), "argument --workers: invalid int value: 'x'"),
])
def test_a_bad_request_stops_before_any_run(tmp_path, arguments, words):
    result = command(tmp_path, *arguments, PATH=marking_ngspice(tmp_path))
    one_line_error(result, "logical: ", words)
    assert not (tmp_path / "started").exists() and not (tmp_path / "out").exists()


def test_the_command_needs_an_output_folder(tmp_path):
    result = run_module("kumo.char.logical", "--runs", str(tmp_path / "runs"), cwd=ROOT,
                        PATH=marking_ngspice(tmp_path))
    one_line_error(result, "logical: give --out")
    assert not (tmp_path / "started").exists() and not (tmp_path / "runs").exists()


def test_a_failed_run_is_named(tmp_path):
    result = command(tmp_path, PATH=marking_ngspice(tmp_path))
    one_line_error(result, "logical: kumo_inv_1 typ_1p20V_25C probe: ngspice exited 1: 'Error: no simulation here'")
    assert (tmp_path / "started").exists() and not (tmp_path / "out").exists()


# SIMULATION at the typical corner
@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The inverter's fit and ring at the typical corner, as the command measures them."""
    folder = tmp_path_factory.mktemp("logical")
    corner = typical_corner()
    header = folder / "header.spice"
    header.write_text(models.header(corner))
    inverter = read_netlist(extracted("kumo_inv_1"), "kumo_inv_1")
    pool = Pool(folder / "runs", workers=2, init=models.osdi_lines(), out=io.StringIO())
    fits, rings = logical.measure([Chain(inverter, "A", corner, header)], [Bench(corner, header, inverter)], pool)
    return fits[0].check(), rings[TYPICAL], pool, header


def test_the_ring_runs_at_the_frequency_of_the_chain_delay(measured):
    fit, ring, _, _ = measured
    # One period carries a rising and a falling edge through every stage, each stage loaded by one more.
    delay = fit.line.at(1)
    hand = 1 / (2 * RING_STAGES * delay)
    assert ring.frequency == pytest.approx(hand, rel=0.05), (ring.frequency, hand)


def quality_fo4():
    return float(next(row for row in rows(QUALITY) if row["cell"] == "kumo_inv_1")["fo4_ps"])


def test_the_quality_table_holds_the_inverter_fo4():
    assert quality_fo4() == 59.98


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss: the chain's FO4 of 64.2 ps is 7% over the quality bench's 59.98 ps. Its loads "
                          "at h = 4 match that bench's, but the bench drives the cell from a shaper fed by an ideal "
                          "ramp, whose sharper edge makes the FO4 6% faster than in a chain; with that shaper the "
                          "chain gives 60.1 ps, and the ring then misses its hand figure by 8%")
def test_the_fit_predicts_the_fo4_of_the_quality_bench(measured):
    fit, ring, _, _ = measured
    g, p = fit.line.slope / ring.tau, fit.line.intercept / ring.tau
    assert ring.tau * (4 * g + p) * 1e12 == pytest.approx(quality_fo4(), rel=0.02)


def test_copies_as_one_instance_match_them_one_by_one(measured):
    _, _, pool, header = measured
    inverter = read_netlist(extracted("kumo_inv_1"), "kumo_inv_1")
    window = Window(50e-12, 50e-12, 1e-9, 2.5e-12)
    found = []
    for name, place in (("merged", copies), ("separate", one_by_one)):
        deck, expected = chain_deck(inverter, "A", 1.2, header, window, fanouts=(3,), place=place)
        found.append(pool.run([Run(f"copies {name}", deck, expected)])[0])
    merged, separate = ({name: values[name] for name in ("rise_3", "fall_3")} for values in found)
    assert merged["rise_3"] > 20e-12 and merged["fall_3"] > 20e-12
    assert merged == pytest.approx(separate, rel=1e-4)
