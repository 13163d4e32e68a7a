import math
from pathlib import Path

import pytest

from lofvf.kit import config
from lofvf.spec import margins
from lofvf.spec.margins import MarginError, Row

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = config.load(ROOT / "signoff" / "fvf_sky130.toml", root=ROOT)

GAIN = Row("gain", "ac", "gain", low=0.90)
IQ = Row("iq", "dc", "iq_ua", high=80.0)
OFFSET = Row("offset", "dc", "offset_mv", low=-25.0, high=25.0)


def test_rows_of_the_configuration():
    names = [row.name for row in margins.rows(CONFIGURATION)]
    assert names[:8] == ["gain", "rout", "bw", "peaking", "sr_rise", "sr_fall", "iq", "offset"]
    assert {"settle", "startup"} <= set(names)
    assert not {"yield", "yield_fs_hot", "thd", "input_range", "area"} & set(names)


@pytest.mark.parametrize(
    "row, value, margin, inside",
    [
        pytest.param(GAIN, 0.901, 0.0, True, id="gain_just_inside"),
        pytest.param(GAIN, 0.899, 0.0, False, id="gain_just_past"),
        pytest.param(GAIN, 0.9451, 0.05, True, id="gain_inside_its_margin"),
        pytest.param(GAIN, 0.9449, 0.05, False, id="gain_past_its_margin"),
        pytest.param(IQ, 75.9, 0.05, True, id="iq_inside_its_margin"),
        pytest.param(IQ, 76.1, 0.05, False, id="iq_past_its_margin"),
        pytest.param(OFFSET, -19.9, 0.2, True, id="offset_negative_inside"),
        pytest.param(OFFSET, -20.1, 0.2, False, id="offset_negative_past"),
        pytest.param(OFFSET, 20.1, 0.2, False, id="offset_positive_past"),
    ],
)
def test_margin_sign(row, value, margin, inside):
    assert (margins.normalised(row, value, margin) >= 0) == inside


def test_margin_is_normalised_by_the_limit():
    assert margins.normalised(GAIN, 0.99) == pytest.approx(0.1)
    assert margins.normalised(IQ, 60.0) == pytest.approx(0.25)
    assert margins.normalised(OFFSET, 5.0) == pytest.approx(0.8)


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "0.95"])
def test_missing_or_garbled_figure_is_a_failed_candidate(value):
    assert margins.normalised(GAIN, value) == margins.FAILED


@pytest.mark.parametrize("margin", [-0.01, 1.0])
def test_margin_outside_its_range_fails(margin):
    with pytest.raises(MarginError):
        margins.normalised(GAIN, 0.95, margin)


def test_margin_that_closes_a_window_fails():
    with pytest.raises(MarginError):
        margins.required(Row("band", "ac", "gain", low=1.0, high=1.1), 0.2)


@pytest.mark.parametrize("order", ["tighter_first", "tighter_last"])
def test_worst_picks_least_margin(order):
    figures = {"tt": {"ac": {"gain": 0.97}}, "ff_hot": {"ac": {"gain": 0.93}}}
    corners = ["ff_hot", "tt"] if order == "tighter_first" else ["tt", "ff_hot"]
    worst = margins.worst(margins.judge([GAIN], figures, corners=corners))
    assert (worst.corner, worst.row) == ("ff_hot", "gain")
    assert worst.margin == pytest.approx(0.03 / 0.9)


@pytest.mark.parametrize("order", ["gain_first", "iq_first"])
def test_worst_over_rows_in_both_orders(order):
    table = [GAIN, IQ] if order == "gain_first" else [IQ, GAIN]
    figures = {"tt": {"ac": {"gain": 0.95}, "dc": {"iq_ua": 79.0}}}
    assert margins.worst(margins.judge(table, figures)).row == "iq"


def test_a_bench_that_printed_nothing_fails_its_rows():
    figures = {"tt": {"ac": {"gain": 0.95}}}
    judged = margins.judge([GAIN, IQ], figures)
    assert margins.worst(judged).margin == margins.FAILED


def test_margin_on_an_unknown_row_fails():
    with pytest.raises(MarginError):
        margins.judge([GAIN], {"tt": {"ac": {"gain": 0.95}}}, margins={"gian": 0.05})


def test_row_limited_to_corners():
    row = Row("hot", "ac", "gain", low=0.9, corners=("fs_hot",))
    judged = margins.judge([GAIN, row], {"tt": {"ac": {"gain": 0.95}}, "fs_hot": {"ac": {"gain": 0.95}}})
    assert sorted((item.row, item.corner) for item in judged) == [
        ("gain", "fs_hot"), ("gain", "tt"), ("hot", "fs_hot")
    ]


def test_empty_inputs_fail():
    with pytest.raises(MarginError):
        margins.worst([])
    with pytest.raises(MarginError):
        margins.rows({"spec": []})
    with pytest.raises(MarginError):
        margins.rows({"spec": [{"name": "odd", "figure": "gain", "min": 1}]})


@pytest.mark.parametrize("order", ["tighter_first", "tighter_last"])
def test_stretch_items_have_their_own_worst(order):
    binding = margins.Margin("gain", "tt", 0.95, 0.05)
    tight = margins.Margin("saturation M2C", "fs_hot", 0.1, -0.3, stretch=True)
    loose = margins.Margin("saturation M2", "fs_hot", 0.1, -0.1, stretch=True)
    judged = [binding, tight, loose] if order == "tighter_first" else [loose, binding, tight]
    assert margins.worst(judged) is binding
    assert margins.worst_stretch(judged) is tight


def test_no_stretch_item_gives_none_and_no_binding_item_fails():
    assert margins.worst_stretch([margins.Margin("gain", "tt", 0.95, 0.05)]) is None
    with pytest.raises(margins.MarginError):
        margins.worst([margins.Margin("saturation M2", "fs_hot", 0.1, -0.1, stretch=True)])
