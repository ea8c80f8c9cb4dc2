import re

import pytest

from helpers import CASES, ROOT, one_line_error, run_module
from kumo.views.plot import PlotError, read_delays, svg, ticks

PLOT = CASES / "plot"


def test_delays_are_read_by_cell_and_input():
    found = read_delays(PLOT / "delays.csv")
    assert len(found) == 18 and found[("kumo_nand4f_1", "D")][0] == (1.0, 78.0)


@pytest.mark.parametrize("name, words", [
    ("garbled.csv", "row 3 has no number for h or mean_ps"),
    ("no_mean.csv", "no table with the columns"),
    ("absent.csv", "cannot read it"),
])
def test_a_bad_table_is_refused(name, words):
    with pytest.raises(PlotError, match=words):
        read_delays(PLOT / name)


def test_each_cell_has_a_panel_with_a_line_for_each_input_and_its_kit_counterpart():
    text = svg(read_delays(PLOT / "delays.csv"), "probe")
    assert text.startswith("<svg") and text.rstrip().endswith("</svg>")
    assert re.findall(r'font-weight="bold">(\w+)<', text) == ["kumo_inv_1", "kumo_nand2_1", "kumo_nand4f_1",
                                                                 "kumo_nor2_1"]
    # five segments a series of six points, the kit's dashed
    assert text.count("<line") - 2 * 4 == 18 * 5
    assert text.count("stroke-dasharray") == 9 * 5


def test_a_missing_cell_is_refused():
    delays = {key: points for key, points in read_delays(PLOT / "delays.csv").items() if key[0] != "kumo_nor2_1"}
    with pytest.raises(PlotError, match="no delays of kumo_nor2_1"):
        svg(delays, "probe")


@pytest.mark.parametrize("high, last", [(66, 80), (105, 150), (218, 250), (0.9, 1.0)])
def test_ticks_reach_past_the_largest_value(high, last):
    found = ticks(high)
    assert found[0] == 0 and found[-1] == pytest.approx(last) and found[-2] < high <= found[-1]


def test_the_command_writes_nothing_for_a_bad_table(tmp_path):
    result = run_module("kumo.views.plot", str(PLOT / "delays.csv"), str(PLOT / "garbled.csv"), "--out",
                        str(tmp_path / "out"), cwd=ROOT)
    one_line_error(result, "plot: ", "garbled.csv: row 3")
    assert not (tmp_path / "out").exists()
