from pathlib import Path

import pytest

from lofvf.kit import bins

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bins"


def parsed(name, subcircuit="nfet_small"):
    return bins.parse((CASES / name).read_text(), subcircuit)


# the model cards

def test_binned_card_gives_every_edge():
    assert parsed("binned.lib") == bins.Bins((0.15, 0.5, 1.0), (0.42, 5.0, 7.0))


@pytest.mark.parametrize("name", ["comment.lib", "indented.lib", "suffix.lib"])
def test_card_written_another_way_gives_the_same_edges(name):
    assert parsed(name) == bins.Bins((0.15, 0.5), (0.42, 5.0))


def test_model_without_bins_has_no_edges():
    assert parsed("unbinned.lib", "small_nmos") == bins.Bins((), ())


def test_card_missing_a_key_is_refused():
    with pytest.raises(bins.BinError, match="gives no wmax"):
        parsed("missing_key.lib")


def test_subcircuit_that_is_not_there_is_refused():
    with pytest.raises(bins.BinError, match="no subcircuit"):
        parsed("binned.lib", "pfet_small")


def test_kit_edges_are_read_from_its_model_cards():
    # edges that the kit's nfet_01v8_lvt cards give (lmin, lmax, wmin and wmax of its bins)
    edges = bins.read("sky130", "nfet_01v8_lvt")
    assert {0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0} <= set(edges.lengths)
    assert {0.42, 1.0, 3.0, 5.0, 7.0} <= set(edges.widths)
    assert bins.read("sg13g2", "sg13_lv_nmos") == bins.Bins((), ())


# the margin: 10 nm from an edge is clear, 9 nm is not, on either side

@pytest.mark.parametrize("value, edge", [(0.5, 0.5), (0.509, 0.5), (0.491, 0.5), (2.0, 2.0), (4.991, 5.0)])
def test_within_the_margin_is_on_the_edge(value, edge):
    assert bins.nearest(value, (0.15, 0.5, 2.0, 5.0)) == edge


@pytest.mark.parametrize("value", [0.51, 0.49, 2.02, 5.5, 4.99])
def test_at_the_margin_or_past_it_is_clear(value):
    assert bins.nearest(value, (0.15, 0.5, 2.0, 5.0)) is None


def test_clear_moves_to_the_nearest_value_off_the_edge():
    assert bins.clear(0.5, (0.5,), 0.01, 0.3, 1.0) == 0.51
    assert bins.clear(2.0, (2.0,), 0.01, 0.3, 2.0) == 1.99
    assert bins.clear(0.7, (0.5,), 0.01, 0.3, 1.0) == 0.7
    assert bins.clear(0.5, (0.5,), 0.01, 0.5, 0.5) is None


# the netlist check

def check(name, kit="sky130"):
    return bins.main([str(CASES / name), "--kit", kit])


def test_device_on_an_edge_fails(capsys):
    assert check("on_edge.spice") == 1
    out = capsys.readouterr().out
    assert "XM6" in out and "L = 0.5 um on the 0.5 um edge" in out and "W/nf = 5 um on the 5 um edge" in out
    assert "XM4 sky130_fd_pr__nfet_01v8_lvt L = 4.1 um, W/nf = 5.5 um: clear" in out


def test_device_just_short_of_the_margin_fails():
    assert check("near_edge.spice") == 1


def test_finger_width_on_an_edge_fails(capsys):
    assert check("finger_edge.spice") == 1
    out = capsys.readouterr().out
    assert "W/nf = 5 um on the 5 um edge" in out and "W/nf = 3 um on the 3 um edge" in out


def test_devices_just_inside_their_bins_pass():
    assert check("clear.spice") == 0


def test_kit_without_bins_passes():
    assert check("sg13g2.spice", "ihp-sg13g2") == 0


@pytest.mark.parametrize("name, says", [
    ("garbled.spice", "not a number"),
    ("parameter.spice", "not a number"),
    ("no_mos.spice", "no MOS device"),
    ("unknown_model.spice", "no subcircuit"),
    ("absent.spice", "is not there"),
])
def test_netlist_that_cannot_be_checked_fails(capsys, name, says):
    assert check(name) == 2
    assert says in capsys.readouterr().err


def test_unknown_kit_fails(capsys):
    assert check("clear.spice", "nokit") == 2


def test_committed_netlist_is_clear_of_every_edge():
    netlist = ROOT / "build" / "netlist" / "sky130" / "fvf_follower.spice"
    if not netlist.is_file():
        raise AssertionError(f"{netlist} is not there; run make netlist KIT=sky130")
    placed = bins.devices(netlist, "sky130")
    assert len(placed) == 21
    assert [item.instance for item in placed if not item.clear] == []
