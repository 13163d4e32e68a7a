import copy
import shutil
from pathlib import Path

import pytest

from command import lofvf
from lofvf.layout import sky130
from lofvf.spec import cross_checks
from lofvf.spec import sizing_spec as spec
from lofvf.spec.sizing_spec import SpecError
from lofvf.tables import lut

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "fvf_follower.toml"
CASES = ROOT / "tests" / "cases" / "spec"
ROLES = ROOT / "design" / "sky130" / "roles.toml"


def merged(base, fragment):
    result = copy.deepcopy(base)
    for key, value in fragment.items():
        if isinstance(value, dict) and isinstance(result.get(key), dict):
            result[key] = merged(result[key], value)
        else:
            result[key] = value
    return result


def case(name, without=()):
    data = merged(spec.parse(SPEC), spec.parse(CASES / f"{name}.toml"))
    for path in without:
        table = data
        for key in path[:-1]:
            table = table[key]
        del table[path[-1]]
    return data


def checked(data, kit="sky130", root=ROOT, **options):
    return spec.validate(data, "case.toml", kit, root, **options)


def refused(data, match, kit="sky130", **options):
    with pytest.raises(SpecError, match=match) as caught:
        checked(data, kit, **options)
    assert "\n" not in str(caught.value)
    return str(caught.value)


def test_committed_spec_holds_on_sky130():
    loaded = spec.load(SPEC, "sky130", ROOT)
    assert [group.name for group in loaded.groups][:2] == ["pair", "cascodes"]
    assert loaded.role("M2C") == "cascode" and loaded.role("MR") == "pseudo_resistor"
    assert loaded.group("M1").units == {"M1": 2, "M2": 2}
    with pytest.raises(SpecError, match="no group holds M99"):
        loaded.group("M99")


def test_roles_file_is_generated_from_the_spec():
    loaded = spec.load("specs/fvf_follower.toml", "sky130", ROOT)
    assert ROLES.read_text() == spec.roles_text(loaded)


# a case just past each limit, and the one at it

PAST = [
    ("pair_length_short", "under the 0.35 um of pfet_01v8_lvt"),
    ("pair_length_downwards", "runs downwards"),
    ("mr_length_long", "over the 20 um of pfet_01v8_lvt"),
    ("pair_finger_width", "table is taken at 5.5 um"),
    ("pair_length_edge", "a length bound of 2 um, within 10 nm of the 2 um bin edge of pfet_01v8_lvt"),
    ("mr_finger_width_edge", "0.42 um fingers, within 10 nm of the 0.42 um bin edge"),
    ("mr_finger_width_narrow", "under the 0.42 um"),
    ("mr_finger_width_off_grid", "off the 0.01 um grid that fingers are drawn on"),
    ("pair_fingers_fraction", "not whole numbers of fingers"),
    ("reference_fingers_over", "M8 has 202 fingers, more than the layout draws"),
    ("shunt_length_alternating", "alternates gate contacts under 0.26 um"),
    ("shunt_model", "the schematic has sky130_fd_pr__nfet_01v8"),
    ("pair_unknown_model", "names model pfet_bogus, which is no transistor of sky130"),
    ("rd_length_short", "under the 1 um of res_high_po_0p35"),
    ("rd_length_long", "over the 70 um of res_high_po_0p35"),
    ("rd_length_off_step", "off the 0.1 um step"),
    ("c1_side_small", "under the 2 um of cap_mim_m3_1"),
    ("c1_side_large", "over the 30 um of cap_mim_m3_1"),
    ("yield_margin_over", "asks for a share of 1.001, above 1"),
    ("margin_whole", "must be a fraction from 0 up to 1"),
    ("margin_negative", "must be a fraction from 0 up to 1"),
    ("margin_unknown_row", "row nothere, which signoff/fvf_sky130.toml lacks"),
    ("objective_unknown", "objective must be one of iq, area"),
    ("role_unknown", "role 'input'"),
    ("device_unknown", "M99, which the schematic netlist"),
    ("device_twice", "M5C is in two groups"),
    ("group_unknown", r"\[sky130.nogroup\] names an unknown group"),
    ("section_unknown", "unknown section nokit"),
    ("ratio_fraction", "ratio of 1.5"),
    ("ratio_stranger", "ratio for M9, which is not one of its devices"),
    ("cz_overdrive_zero", "is a MOS capacitor and needs overdrive"),
    ("mr_window_downwards", "resistance = .* runs downwards"),
    ("mr_window_zero", "resistance = .* must stay above zero"),
    ("pair_window", "is a signal, which takes no resistance window"),
    ("mr_overdrive", "is a pseudo_resistor, which takes no overdrive"),
]

AT = [
    "pair_length_least",
    "reference_fingers_most",
    "shunt_length_least",
    "shunt_one_finger_short",
    "sinks_length_clear",
    "rd_length_least",
    "rd_length_most",
    "c1_side_least",
    "yield_margin_most",
    "objective_area",
    "cz_overdrive_least",
]


@pytest.mark.parametrize("name, match", PAST)
def test_case_past_a_limit_is_refused(name, match):
    refused(case(name), match)


@pytest.mark.parametrize("name", AT)
def test_case_at_a_limit_holds(name):
    checked(case(name))


def test_cz_without_overdrive_is_refused():
    refused(case("startup_margin", without=[("sky130", "cz", "overdrive")]), "needs overdrive")


def test_mr_without_window_is_refused():
    refused(case("startup_margin", without=[("sky130", "mr", "resistance")]), "needs resistance")


def test_locked_corners_come_from_the_included_file():
    loaded = spec.load(SPEC, "sky130", ROOT)
    assert loaded.locked == ("tt", "tt_low", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs")
    assert [corner.name for corner in loaded.corners][-1] == "fs_hot"


def test_margin_tightens_each_side():
    loaded = checked(case("yield_margin_most"))
    assert loaded.target("yield")[0] == pytest.approx(0.9 * 1.111)
    low, high = loaded.target("offset")
    assert (low, high) == (pytest.approx(-15.0), pytest.approx(15.0))
    assert loaded.target("gain") == (pytest.approx(0.918), None)
    assert loaded.target("iq") == (None, pytest.approx(76.0))
    assert loaded.target("thd") == (None, pytest.approx(1.0))
    with pytest.raises(SpecError):
        loaded.target("nothere")


def test_startup_margin_is_accepted():
    loaded = checked(case("startup_margin"))
    assert loaded.margins["startup"] == 0.3
    assert loaded.target("startup") == (None, pytest.approx(17.5))
    assert loaded.target("settle") == (None, pytest.approx(3.5))


# the pair keeps two units per device in ABBA

def test_pair_bounded_by_finger_count_is_refused():
    refused(case("pair_nf"), "bounds nf, but a group bounds fingers per unit")


def test_pair_in_one_unit_is_refused():
    refused(case("pair_one_unit"), "the layout draws M1 in 2 units")


def test_every_bound_gives_a_count_the_layout_places():
    loaded = spec.load(SPEC, "sky130", ROOT)
    variables = loaded.variables()
    for corner in ("low", "high"):
        values = {variable.name: getattr(variable, corner) for variable in variables}
        sizes = loaded.sizes(values)
        for name in ("M1", "M2", "M4", "M5", "M5C", "M6", "M7", "M8", "M11", "M12"):
            assert sizes[name]["nf"] % 2 == 0, (corner, name)
        assert sizes["M1"] == sizes["M2"]
        assert sizes["M4"]["nf"] == 2 * sizes["M5"]["nf"]
        for name, size in sizes.items():
            if "nf" in size:
                model = lut.model_name("sky130", loaded.group(name).models[name])
                sky130.check_size(sky130.Device(name, model, size["W"], size["L"], size["nf"], {}), "sizes")


def test_sizes_of_one_point():
    loaded = spec.load(SPEC, "sky130", ROOT)
    values = {variable.name: variable.low for variable in loaded.variables()}
    values["pair.fingers"] = 8
    values["pair.length"] = 2.02
    sizes = loaded.sizes(values)
    assert sizes["M1"] == {"W": 88.0, "L": 2.02, "nf": 16}
    assert sizes["M10"]["nf"] == 1 and sizes["M11"]["nf"] == 2
    assert sizes["C1"] == {"W": 5.0, "L": 5.0}
    assert sizes["RD"] == {"L": 10.0}

    with pytest.raises(SpecError, match="outside its bounds"):
        loaded.sizes({**values, "pair.fingers": 17})
    with pytest.raises(SpecError, match="not a whole number"):
        loaded.sizes({**values, "pair.fingers": 7.5})
    with pytest.raises(SpecError, match="pair.length = 2 um lies within 10 nm of the 2 um bin edge"):
        loaded.sizes({**values, "pair.length": 2.0})
    with pytest.raises(SpecError, match="pair.length = 1.991 um lies within 10 nm of the 2 um bin edge"):
        loaded.sizes({**values, "pair.length": 1.991})
    assert loaded.sizes({**values, "pair.length": 1.99})["M1"]["L"] == 1.99
    del values["rd.length"]
    with pytest.raises(SpecError, match="lack rd.length"):
        loaded.sizes(values)


def test_m15_takes_the_pair_length():
    loaded = spec.load(SPEC, "sky130", ROOT)
    names = [variable.name for variable in loaded.variables()]
    assert "shift_source.fingers" in names and "shift_source.length" not in names
    values = {variable.name: variable.low for variable in loaded.variables()}
    for length in (0.52, 2.02):
        sizes = loaded.sizes({**values, "pair.length": length})
        assert sizes["M15"] == {"W": 5.5, "L": length, "nf": 1}
        assert sizes["M1"]["L"] == length


@pytest.mark.parametrize("target, match", [
    ("nogroup", "takes the length of nogroup, which is no transistor group"),
    ("rd", "takes the length of rd, which is no transistor group"),
    ("bias", "takes the length of bias, whose devices have a length each"),
    ("shift_source", "takes the length of shift_source, which takes its own from pair"),
])
def test_length_of_another_group_is_refused_where_it_cannot_be_taken(target, match):
    data = spec.parse(SPEC)
    data["sky130"]["shift_sink"]["length"] = target
    refused(data, match)


def start_sizes():
    from lofvf.spec import sizes as sizes_file

    loaded = spec.load(SPEC, "sky130", ROOT)
    _, chosen = sizes_file.read(ROOT / "runs" / "start_offedge_sky130.toml", loaded.kinds(), any_writer=True)
    return loaded, chosen


def test_values_give_back_the_sizes():
    loaded, chosen = start_sizes()
    values = loaded.values(chosen)
    assert set(values) == {variable.name for variable in loaded.variables()}
    assert loaded.sizes(values) == chosen
    assert values["shift_sink.length"] == 5.19 and values["rd.length"] == 49.9


@pytest.mark.parametrize("device, change, match", [
    ("M16", None, "the sizes lack M16"),
    ("M1", {"W": 41.0}, "M1 is 41 um wide, not 8 fingers of 5.5 um"),
    ("M2", {"L": 1.5}, "M2 gives pair.length = 1.5, another device of its group 2.02"),
    ("M15", {"L": 1.0}, "M15 gives pair.length = 1, another device of its group 2.02"),
    ("M1", {"W": 15.0, "nf": 3}, "M1 has 3 fingers, no whole number of its 2 per unit"),
    ("C1", {"W": 14.0}, "C1 is 14 by 13.8 um, not square"),
    ("RD", {"L": 61.0}, "outside its bounds"),
    ("M99", {"W": 5.0, "L": 1.0, "nf": 1}, "the sizes hold M99, which no group names"),
])
def test_values_refuse_sizes_that_no_value_gives(device, change, match):
    loaded, chosen = start_sizes()
    if change is None:
        del chosen[device]
    else:
        chosen[device] = {**chosen.get(device, {}), **change}
    with pytest.raises(SpecError, match=match):
        loaded.values(chosen)


def test_every_length_step_of_the_resistor_splits_into_segments():
    for step in range(10, 701):
        piece, count = sky130.segments(step / 10)
        assert count is not None, step / 10


# the strictest model of a group decides, whatever the order of its devices

@pytest.mark.parametrize("name", ["bias_length_short", "bias_length_short_reversed"])
def test_group_of_two_models_takes_the_longer_minimum(name):
    message = refused(case(name), "under the 0.35 um of pfet_01v8_lvt")
    assert "(M13)" in message


# missing and garbled input

def test_garbled_spec_is_refused():
    with pytest.raises(SpecError, match="cannot be read"):
        spec.load(CASES / "garbled.toml", "sky130", ROOT)


def test_empty_spec_is_refused():
    with pytest.raises(SpecError, match="objective"):
        spec.load(CASES / "empty.toml", "sky130", ROOT)


def test_absent_spec_is_refused():
    with pytest.raises(SpecError, match="is not there"):
        spec.load(CASES / "absent.toml", "sky130", ROOT)


def test_unknown_kit_is_refused():
    refused(spec.parse(SPEC), "unknown kit 'nokit'", kit="nokit")


def test_group_without_kit_table_is_refused():
    refused(case("startup_margin", without=[("sky130", "cz")]), r"group cz on sky130 has no \[sky130.cz\] table")


def test_device_in_no_group_is_refused():
    refused(case("startup_margin", without=[("group", "sink_cascode"), ("sky130", "sink_cascode")]),
            "M5C of the schematic netlist is in no group")


def test_missing_bound_is_refused():
    refused(case("startup_margin", without=[("sky130", "pair", "length")]), r"needs length = \[least, most\]")


def test_missing_table_names_make_lut(tmp_path):
    message = refused(spec.parse(SPEC), "run make lut", root=tmp_path)
    assert "build/lut/sky130/pfet_01v8_lvt.npz" in message


def test_garbled_table_is_refused(tmp_path):
    folder = tmp_path / "build" / "lut" / "sky130"
    folder.mkdir(parents=True)
    for table in (ROOT / "build" / "lut" / "sky130").glob("*.npz"):
        (folder / table.name).symlink_to(table)
    (folder / "pfet_01v8_lvt.npz").unlink()
    (folder / "pfet_01v8_lvt.npz").write_text("not a table\n")
    refused(spec.parse(SPEC), "cannot read the finger width", root=tmp_path)


def test_missing_netlist_names_make_netlist(tmp_path):
    refused(spec.parse(SPEC), "run make netlist KIT=sky130", netlist=tmp_path / "absent.spice")


def test_missing_configuration_is_refused(tmp_path):
    refused(spec.parse(SPEC), "is not there", configuration=tmp_path / "absent.toml")


# ihp-sg13g2 has bounds but no design yet

def test_sg13g2_bounds_fit_the_kit():
    data = spec.parse(SPEC)
    groups = spec.resolve("case.toml", data, "sg13g2")
    cross_checks.check_ranges("case.toml", groups, "sg13g2", ROOT)
    assert {model for group in groups for model in group.models.values()} == {
        "sg13_lv_pmos", "sg13_lv_nmos", "rhigh", "rppd", "cap_cmim"}


def test_sg13g2_units_stand_unchecked_without_a_layout():
    groups = spec.resolve("case.toml", spec.parse(SPEC), "sg13g2")
    unchecked = cross_checks.check_layout("case.toml", groups, "sg13g2")
    assert unchecked == ["finger counts not checked against a layout: the ihp-sg13g2 layout is not drawn yet"]
    by_name = {group.name: group for group in groups}
    assert by_name["pair"].units == {"M1": 2, "M2": 2}
    assert by_name["shunt"].units == {"M3": 1}


def test_sky130_layout_leaves_nothing_unchecked():
    assert spec.load(SPEC, "sky130", ROOT).unchecked == ()


# a group that one kit alone takes

def test_groups_of_one_kit():
    data = spec.parse(SPEC)
    sky130 = {device for group in spec.resolve("case.toml", data, "sky130") for device in group.devices}
    sg13g2 = {device for group in spec.resolve("case.toml", data, "sg13g2") for device in group.devices}
    assert sg13g2 - sky130 == {"M17", "M17C", "R4", "R8"}
    assert sky130 - sg13g2 == {"M4"}


def test_kits_of_a_group_must_be_known():
    with pytest.raises(SpecError, match=r"group r4 has kits = \['nokit'\]"):
        spec.check_structure("case.toml", case("kits_unknown"))


def test_a_group_left_off_a_kit_takes_no_table_there():
    with pytest.raises(SpecError, match=r"\[sky130.r4\] sizes group r4, which its kits leave off sky130"):
        spec.resolve("case.toml", case("kits_left_off"), "sky130")


# the command

@pytest.mark.parametrize("arguments, match", [
    (["tests/cases/spec/garbled.toml"], "lofvf size: tests/cases/spec/garbled.toml cannot be read"),
    (["specs/fvf_follower.toml", "--vdd", "1.8", "--vdd-low", "1.5"], "lofvf size: --vdd 1.8 and --vdd-low 1.5 are not the nominal"),
    (["specs/fvf_follower.toml", "--vdd", "1.6", "--vdd-low", "1.8"], "lofvf size: --vdd 1.6 and --vdd-low 1.8 are not the nominal"),
    (["specs/fvf_follower.toml", "--vdd", "1.8"], "lofvf size: --vdd and --vdd-low go together"),
    (["specs/fvf_follower.toml", "--kit", "nokit"], "lofvf size: unknown kit 'nokit'"),
])
def test_size_refuses_in_one_line(arguments, match):
    result = lofvf("size", *arguments, timeout=120)
    assert result.returncode == 2
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(match), lines


# the sizer's grid keeps clear of the bin edges

@pytest.mark.parametrize("raw, expected", [(2.0, 2.01), (2.004, 2.01), (1.996, 2.01), (1.99, 1.99), (2.01, 2.01),
                                           (0.3, 0.52), (9.0, 2.5)])
def test_snapped_value_keeps_off_the_edges(raw, expected):
    variable = spec.Variable("pair.length", 0.52, 2.5, 0.01, (0.5, 1.0, 2.0))
    assert variable.snapped(raw) == expected


def test_snapped_value_at_an_edge_bound_moves_inwards():
    variable = spec.Variable("pair.length", 1.99, 2.0, 0.01, (2.0,))
    assert variable.snapped(2.0) == 1.99


def test_snapped_value_with_no_room_is_refused():
    variable = spec.Variable("pair.length", 2.0, 2.0, 0.01, (2.0,))
    with pytest.raises(SpecError, match="no value on its step clear of the bin edges"):
        variable.snapped(2.0)


def test_every_length_variable_of_sky130_carries_its_models_edges():
    loaded = spec.load(SPEC, "sky130", ROOT)
    lengths = {variable.name: variable for variable in loaded.variables() if variable.name.endswith(".length")}
    # the pair's length is M15's too, so both models' edges hold for it
    assert 2.0 in lengths["pair.length"].edges and 0.35 in lengths["pair.length"].edges
    assert 0.5 in lengths["common_gate.length"].edges
    assert lengths["rd.length"].edges == ()
