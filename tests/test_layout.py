import os
import re

import klayout.db as db
import pytest

from command import lofvf
from lofvf.layout import LayoutError, build, sky130

HERE = os.path.dirname(__file__)
FIRST_CUT = os.path.join(HERE, "cases", "fvf_follower_sky130_first_cut.spice")
PROVISIONAL = os.path.join(HERE, "cases", "fvf_follower_sky130_provisional.spice")
RESIZED = os.path.join(HERE, "cases", "fvf_follower_sky130_resized.spice")
LEVEL_SHIFT = os.path.join(HERE, "cases", "fvf_follower_sky130_levelshift.spice")
PORTS = {"vdd", "vss", "in", "out", "ibias"}

# poly resistor marker, one shape per drawn segment
RESISTOR_BODY = (66, 13)


def edited(tmp_path, pattern, replacement, source=FIRST_CUT, name="fvf_follower.spice"):
    with open(source, encoding="utf-8") as handle:
        text, count = re.subn(pattern, replacement, handle.read(), count=1, flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def refused(tmp_path, netlist, match):
    gds = tmp_path / "out" / "fvf_follower.gds"
    with pytest.raises(LayoutError, match=match) as caught:
        build("sky130", netlist, str(gds))
    assert "\n" not in str(caught.value)
    assert not gds.exists()
    assert not list(tmp_path.rglob("*.gds"))


def test_missing_netlist(tmp_path):
    refused(tmp_path, str(tmp_path / "absent.spice"), "does not exist")


def test_empty_netlist(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    refused(tmp_path, str(path), "no .subckt fvf_follower")


REFUSED_EDITS = [
    (r"^(XM1 .*?) W=80 ", r"\1 W=abc ", "M1 has W=abc"),
    (r"^(XM4 .*?) L=4 ", r"\1 ", "M4 has no L"),
    (r"^(XM3 .*?) sky130_fd_pr__nfet_01v8 ", r"\1 sky130_fd_pr__nfet_bogus ", "unknown model"),
    (r"^XM6 x ibias n4 vss", "XM6 x ibias n5 vss", "M6 connects"),
    (r"^XRZ .*\n", "", "lacks RZ"),
    (r"^XRD g vcp vss", "XRD g vcp vdd", "RD connects"),
    (r"^(XRD .*) mult=1 m=1", r"\1 mult=2 m=2", "draws single resistors"),
    (r"^(XRD .*) L=33 ", r"\1 L=33.333 ", "no equal segments"),
    (r"^(XM1 .*?) W=80 nf=16 ", r"\1 W=75 nf=15 ", "M1 needs an even finger count to split into two units"),
    (r"^(XM2 .*?) W=80 nf=16 ", r"\1 W=85 nf=17 ", "M2 needs an even finger count to split into two units"),
    (r"^(XM5 .*?) W=20 nf=4 ", r"\1 W=15 nf=3 ", "M5 needs an even finger count to split over two rows"),
]


@pytest.mark.parametrize("pattern, replacement, message", REFUSED_EDITS)
def test_edited_netlist_refused(tmp_path, pattern, replacement, message):
    refused(tmp_path, edited(tmp_path, pattern, replacement), message)


# the level shift is drawn whole or not at all
REFUSED_LEVEL_SHIFT_EDITS = [
    (r"^XM16 .*\n", "", "lacks M16"),
    (r"^XM15 .*\n", "", "lacks M15"),
    (r"^XM2C vcp vcp m2d out", "XM2C g vcp m2d out", "M2C connects g vcp m2d out, expected vcp vcp m2d out"),
    (r"^XM5C vcp vbn n5 vss", "XM5C g vbn n5 vss", "M5C connects g vbn n5 vss, expected vcp vbn n5 vss"),
    (r"^XM15 g g out out", "XM15 g g out in", "M15 connects g g out in"),
    (r"^XM16 vcp n7 vss vss", "XM16 vcp n7 n5 vss", "M16 connects vcp n7 n5 vss"),
    (r"^(XM16 .*?) sky130_fd_pr__nfet_01v8_lvt ", r"\1 sky130_fd_pr__nfet_01v8 ", "M16 is a sky130_fd_pr__nfet_01v8, expected"),
]


@pytest.mark.parametrize("pattern, replacement, message", REFUSED_LEVEL_SHIFT_EDITS)
def test_edited_level_shift_refused(tmp_path, pattern, replacement, message):
    refused(tmp_path, edited(tmp_path, pattern, replacement, LEVEL_SHIFT), message)


def test_level_shift_device_in_the_committed_topology_refused(tmp_path):
    netlist = edited(tmp_path, r"^(XM12 .*)$", r"\1\nXM16 vcp n7 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=5 nf=1 m=1")
    refused(tmp_path, netlist, "M2C connects g vcp m2d out, expected vcp vcp m2d out")


def test_odd_pair_refused_by_the_command(tmp_path):
    netlist = edited(tmp_path, r"^(XM1 .*?) W=80 nf=16 ", r"\1 W=75 nf=15 ")
    gds = tmp_path / "out" / "fvf_follower.gds"
    result = lofvf("layout", "--kit", "sky130", "--netlist", netlist, "--out", str(gds), timeout=120)
    assert result.returncode == 2
    assert result.stderr.splitlines() == ["lofvf layout: M1 needs an even finger count to split into two units, it has 15"]
    assert not gds.exists()


def test_provisional_netlist_refused(tmp_path):
    refused(tmp_path, PROVISIONAL, "MD is no device of the follower")


def test_other_kit_not_drawn(tmp_path):
    gds = tmp_path / "fvf_follower.gds"
    with pytest.raises(LayoutError, match="not drawn yet"):
        build("sg13g2", FIRST_CUT, str(gds))
    assert not gds.exists()


def labelled_layout(netlist, tmp_path):
    gds = tmp_path / "gds" / "fvf_follower.gds"
    build("sky130", netlist, str(gds))

    layout = db.Layout()
    layout.read(str(gds))
    tops = [cell.name for cell in layout.top_cells()]
    assert tops == ["fvf_follower"]
    top = layout.cell("fvf_follower")

    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype, shape.text.x, shape.text.y, index)
    assert set(labels) == PORTS

    # each label sits on the label purpose of a metal, over drawn metal of that layer
    for name, (layer, datatype, x, y, _) in labels.items():
        assert datatype == 5 and 68 <= layer <= 72, name
        metal = db.Region(top.begin_shapes_rec(layout.layer(layer, 20)))
        point = db.Box(x - 1, y - 1, x + 1, y + 1)
        assert not (metal & db.Region(point)).is_empty(), name
    return layout


def cell_names(layout):
    return sorted(cell.name for cell in layout.each_cell())


def segment_count(layout):
    top = layout.cell("fvf_follower")
    return db.Region(top.begin_shapes_rec(layout.layer(*RESISTOR_BODY))).merged().count()


def test_first_cut_layout(tmp_path):
    layout = labelled_layout(FIRST_CUT, tmp_path)
    names = cell_names(layout)
    assert "fvf_mim_w15_l15" in names
    assert "fvf_plvt_w5_l2_n8" in names
    assert "fvf_plvt_w5_l9_n4" in names
    assert {"fvf_rhp_l6p6_n5", "fvf_rhp_l7_n5"} <= set(names)
    assert segment_count(layout) == 10


def test_resized_layout(tmp_path):
    layout = labelled_layout(RESIZED, tmp_path)
    names = cell_names(layout)
    assert {"fvf_mim_w15_l15", "fvf_mim_w10_l12"} <= set(names)
    assert "fvf_plvt_w5_l1_n3" in names
    assert "fvf_nfet_w5_l0p5_n4" in names
    assert "fvf_plvt_w4_l0p5_n9" in names
    assert {"fvf_rhp_l5_n4", "fvf_rhp_l4p15_n10"} <= set(names)
    assert segment_count(layout) == 14


def test_level_shift_layout(tmp_path):
    layout = labelled_layout(LEVEL_SHIFT, tmp_path)
    names = cell_names(layout)
    assert "fvf_plvt_w5_l2_n1" in names
    assert "fvf_nlvt_w5p36_l5p57_n1" in names
    assert {"fvf_rhp_l6p25_n8", "fvf_rhp_l6p2_n6"} <= set(names)
    assert segment_count(layout) == 14


def test_level_shift_devices_read_and_drawn(tmp_path):
    devices, _, _ = sky130.read_devices(LEVEL_SHIFT)
    assert devices["M15"].nets == {"d": "g", "g": "g", "s": "out", "b": "out"}
    assert devices["M16"].nets == {"d": "vcp", "g": "n7", "s": "vss", "b": "vss"}
    assert devices["M2C"].nets["d"] == devices["M5C"].nets["d"] == "vcp"

    gds = tmp_path / "fvf_follower.gds"
    build("sky130", LEVEL_SHIFT, str(gds))
    layout = db.Layout()
    layout.read(str(gds))
    centres = unit_centres(LEVEL_SHIFT, layout)

    # M15 whole at the pair row's centre, M16 with one finger past the lower sink row's end dummy
    assert [row for row, _ in centres["M15"]] == ["pair"]
    pair = [x for name in ("M1", "M2") for _, x in centres[name]]
    assert centres["M15"][0][1] == pytest.approx(sum(pair) / len(pair), abs=0.005)
    assert [row for row, _ in centres["M16"]] == ["sink_lower"]
    lower = [x for name in CENTROID_GROUPS["sink"] for row, x in centres[name] if row == "sink_lower"]
    assert centres["M16"][0][1] > max(lower)


def test_unsettled_pitches_refused(tmp_path, monkeypatch):
    # the resized cascode band settles on its second trial placement
    monkeypatch.setattr(sky130, "PITCH_ROUNDS", 1)
    gds = tmp_path / "fvf_follower.gds"
    message = "rows cascode_upper and cascode_lower find no common tile pitches, the limit is 1 trial placements"
    with pytest.raises(LayoutError, match=message):
        build("sky130", RESIZED, str(gds))
    assert not gds.exists()


# common centroid in the drawn GDS

CENTROID_GROUPS = {"pair": ("M1", "M2"), "cascode": ("M6", "M5C", "M8"), "sink": ("M4", "M5", "M7", "M11", "M12")}
ROW_GAP_UM = 3.0


def drawn_rows(layout):
    # rows of instances, split wherever a gap of more than 3 um opens in height
    top = layout.cell("fvf_follower")
    placed = []
    for instance in top.each_inst():
        box = instance.bbox()
        placed.append((box.center().y * layout.dbu, box.center().x * layout.dbu, layout.cell(instance.cell_index).name))
    placed.sort()
    rows = [[placed[0]]]
    for item in placed[1:]:
        if item[0] - rows[-1][-1][0] > ROW_GAP_UM:
            rows.append([])
        rows[-1].append(item)
    return [[(x, name) for _, x, name in sorted(row, key=lambda item: item[1])] for row in rows]


def unit_centres(netlist, layout):
    devices, resistors, _ = sky130.read_devices(netlist)
    # the ring and the MIM capacitors are drawn beside the rows, not in them
    drawn = [[item for item in row if not item[1].startswith(("fvf_guard_", "fvf_mim_"))] for row in drawn_rows(layout)]
    centres = {}
    for band in sky130.plan(devices, resistors):
        for row in band:
            names = [unit.cell for unit in row.units]
            matches = [items for items in drawn if [name for _, name in items] == names]
            assert len(matches) == 1, f"row {row.name} is not drawn once in the order planned"
            for unit, (x, _) in zip(row.units, matches[0]):
                if isinstance(unit, sky130.Unit) and unit.device:
                    centres.setdefault(unit.device, []).append((row.name, x))
    return centres


# the netlist of the committed schematic, which carries the sizes of lofvf size
SIZED = os.path.join(os.path.dirname(HERE), "build", "netlist", "sky130", "fvf_follower.spice")

# the level shift with two fingers in M15 and M16, which the sink rows then cross
LEVEL_SHIFT_TWO = [
    (r"^(XM15 .*?) W=5 nf=1 ", r"\1 W=10 nf=2 "),
    (r"^(XM16 .*?) L=5.57 W=5.36 nf=1 ", r"\1 L=1 W=10 nf=2 "),
]

# M15 stands whole at the pair row's centre, and M16 joins the sinks' crossing only with an even count
LEVEL_SHIFT_GROUPS = {"pair": ("M1", "M2", "M15"), "cascode": CENTROID_GROUPS["cascode"], "sink": CENTROID_GROUPS["sink"]}
LEVEL_SHIFT_TWO_GROUPS = {**LEVEL_SHIFT_GROUPS, "sink": CENTROID_GROUPS["sink"] + ("M16",)}


def centroid_case(netlist, name, group, groups=CENTROID_GROUPS):
    return pytest.param(netlist, groups[group], id=f"{name}-{group}")


def level_shift_two(tmp_path):
    path = LEVEL_SHIFT
    for number, (pattern, replacement) in enumerate(LEVEL_SHIFT_TWO):
        path = edited(tmp_path, pattern, replacement, path, f"levelshift_{number}.spice")
    return path


@pytest.mark.parametrize("netlist, names", [
    *(centroid_case(FIRST_CUT, "first_cut", group) for group in CENTROID_GROUPS),
    centroid_case(RESIZED, "resized", "pair"),
    centroid_case(RESIZED, "resized", "cascode"),
    centroid_case(RESIZED, "resized", "sink"),
    centroid_case(SIZED, "sized", "pair"),
    centroid_case(SIZED, "sized", "cascode"),
    centroid_case(SIZED, "sized", "sink"),
    *(centroid_case(LEVEL_SHIFT, "levelshift", group, LEVEL_SHIFT_GROUPS) for group in CENTROID_GROUPS),
    *(centroid_case(level_shift_two, "levelshift_two", group, LEVEL_SHIFT_TWO_GROUPS) for group in CENTROID_GROUPS),
])
def test_units_share_their_centroid(tmp_path, netlist, names):
    if callable(netlist):
        netlist = netlist(tmp_path)
    if not os.path.isfile(netlist):
        raise AssertionError(f"{netlist} is not there; run make netlist KIT=sky130")
    gds = tmp_path / "fvf_follower.gds"
    build("sky130", netlist, str(gds))
    layout = db.Layout()
    layout.read(str(gds))
    centres = unit_centres(netlist, layout)

    # halves in the same rows, and a whole unit in a row of the halves
    rows = {name: sorted(row for row, _ in centres[name]) for name in names}
    halved = [name for name in names if len(centres[name]) == 2]
    assert names[0] in halved, (names, centres)
    for name in names:
        assert len(centres[name]) in (1, 2), (name, centres[name])
        if name in halved:
            assert rows[name] == rows[names[0]], (name, rows)
        else:
            assert set(rows[name]) <= set(rows[names[0]]), (name, rows)
    means = {name: sum(x for _, x in centres[name]) / len(centres[name]) for name in names}
    for name in names:
        assert means[name] == pytest.approx(means[names[0]], abs=0.005), means
