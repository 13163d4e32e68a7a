import copy
import dataclasses
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lofvf.kit import config, models
from lofvf.sizing import hand
from lofvf.sizing.hand import HandError
from lofvf.spec import sizing_spec as spec
from lofvf.tables import equations, lut

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "fvf_follower.toml"
CONFIGURATION = ROOT / "signoff" / "fvf_sky130.toml"
CASES = ROOT / "tests" / "cases" / "hand"


@pytest.fixture(scope="module")
def loaded():
    return spec.load(SPEC, "sky130", ROOT)


@pytest.fixture(scope="module")
def configuration():
    return config.load(CONFIGURATION, ROOT)


@pytest.fixture(scope="module")
def started(loaded, configuration, tmp_path_factory):
    return hand.start(loaded, hand.tables(loaded, ROOT), configuration, folder=tmp_path_factory.mktemp("hand"))


def hand_sized():
    path = ROOT / "design" / "sky130" / "make_schematic.py"
    module_spec = importlib.util.spec_from_file_location("make_schematic", path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return {name: (width, length, count) for name, _, _, width, length, count in module.DEVICES}


def predicted(started, row):
    return next(item for item in started[1].predicted if item.row == row)


def test_start_lies_inside_every_bound_and_on_every_step(loaded, started):
    values, _ = started
    variables = loaded.variables()
    assert set(values) == {variable.name for variable in variables}
    for variable in variables:
        value = values[variable.name]
        assert variable.low - 1e-9 <= value <= variable.high + 1e-9, variable.name
        steps = (value - variable.low) / variable.step
        assert abs(steps - round(steps)) < 1e-6, variable.name
        if variable.step == 1:
            assert isinstance(value, int), variable.name
    loaded.sizes(values)


def test_start_differs_from_the_hand_sized_table(loaded, started):
    sizes = loaded.sizes(started[0])
    table = hand_sized()
    transistors = [name for name, kind in loaded.kinds().items() if kind == "transistor"]
    differing = [
        name for name in transistors
        if not (math.isclose(sizes[name]["W"], table[name][0]) and math.isclose(sizes[name]["L"], table[name][1])
                and sizes[name]["nf"] == table[name][2])
    ]
    assert len(differing) >= len(transistors) - 2, f"only {differing} differ"


def test_branch_currents_follow_the_slew_and_iq_rows(loaded, configuration, started):
    rows = {row["name"]: row for row in configuration["spec"]}
    corner = config.corner(configuration, "tt_low")
    ibias, cload = corner.params["ibias"], corner.params["cload"]
    # the class-A floor at the row's slew over what extraction takes, or the margin's, whichever is more
    slew = max(rows["sr_rise"]["min"] * (1 + loaded.margins["sr_rise"]), rows["sr_rise"]["min"] / 0.78) * 1e6
    i15 = started[1].devices["M15"].current

    # M5 and M12 carry half of ibias each, M4 as much as M7, M10 one sink unit, and M9 whole copies of M10
    floor = ibias + ibias + i15 + cload * slew
    # the iq row with its margin, less 7 % of room for the hot corners, leaves 53.5 uA for M9, under the floor
    budget = rows["iq"]["max"] * (1 - loaded.margins["iq"]) * 1e-6 / 1.07 - ibias - ibias / 2 - ibias / 4
    pull_up = math.floor(budget / (ibias / 2)) * ibias / 2
    worked = ibias + ibias / 2 + ibias / 4 + pull_up
    assert floor == pytest.approx(53.6e-6, abs=0.3e-6)
    assert budget == pytest.approx(53.5e-6, abs=0.1e-6)
    assert pull_up == pytest.approx(50e-6, rel=1e-9)
    assert started[1].devices["M9"].current == pytest.approx(pull_up, rel=1e-9)
    assert predicted(started, "iq").value == pytest.approx(worked * 1e6, rel=1e-6)
    assert predicted(started, "iq").value <= rows["iq"]["max"] * (1 - loaded.margins["iq"])


def with_slew(configuration, slew):
    changed = copy.deepcopy(configuration)
    for row in changed["spec"]:
        if row["name"] == "sr_rise":
            row["min"] = slew
    return changed


def test_slew_past_the_class_a_budget_is_capped_and_met_by_the_class_ab_peak(loaded, configuration, tmp_path):
    # 9 V/us asks for a class-A I9 of about 80 uA, past what the iq row leaves; the capped I9's peak still slews
    _, capped = hand.start(loaded, hand.tables(loaded, ROOT), with_slew(configuration, 9), folder=tmp_path)
    assert capped.devices["M9"].current == pytest.approx(50e-6, rel=1e-9)
    assert any("capped at 10 copies" in line for line in capped.working)


def test_slew_past_the_class_ab_peak_is_refused_with_its_equation(loaded, configuration, tmp_path):
    with pytest.raises(HandError, match=r"slew row asks for 36.00 V/us.*peaks at .* uA.*\(I9,peak - I1 - I2 - I15\) / CL"):
        hand.start(loaded, hand.tables(loaded, ROOT), with_slew(configuration, 30), folder=tmp_path)


# the hand figures of the rising edge and the level shift against simulation of the start itself

@pytest.fixture(scope="module")
def simulated(loaded, configuration, started, tmp_path_factory):
    from lofvf.checks import saturation
    from lofvf.simulate import evaluator
    from lofvf.sizing import refine as sizing

    folder = tmp_path_factory.mktemp("simulated")
    netlist = ROOT / "build" / "netlist" / "sky130" / "fvf_follower.spice"
    parameters = sizing.parameters(loaded.sizes(started[0]))
    with evaluator.Evaluator("sky130", configuration, netlist, folder / "evaluator", jobs=2, root=ROOT) as runner:
        result = runner.evaluate(parameters, ["tt_low", "fs_hot", "ff_hot"], ["slew"])
    assert not result.failed, result.failures
    path = sizing.substituted(runner.netlist, {**runner.defaults, **parameters}, folder / "fvf_follower.spice")
    roles = saturation.read_roles(ROOT / "design" / "sky130" / "roles.toml")
    checked = {name: {item.device: item for item in saturation.measure(
        "sky130", config.corner(configuration, name), path, roles, folder / name, config.spice_options(configuration))}
        for name in ("tt_low", "ff_hot", "fs_hot")}
    return result.figures, checked


@pytest.mark.parametrize("corner", ["tt_low", "fs_hot"])
def test_rising_edge_lands_within_a_quarter_of_the_transient(started, simulated, corner):
    figures, _ = simulated
    hand_rise = predicted(started, "sr_rise").value if corner == "tt_low" else started[1].hot["sr_rise"]
    assert hand_rise == pytest.approx(figures[corner]["slew"]["sr_rise"], rel=0.25)


def test_class_a_floor_lies_under_the_transient(started, simulated, configuration):
    figures, _ = simulated
    cload = config.corner(configuration, "tt_low").params["cload"]
    devices = started[1].devices
    floor = (devices["M9"].current - devices["M1"].current - devices["M2"].current - devices["M15"].current) / cload
    for corner in ("tt_low", "fs_hot"):
        assert floor / 1e6 < figures[corner]["slew"]["sr_rise"]


def test_level_shift_current_lands_within_a_quarter_of_the_operating_point(started, simulated):
    _, checked = simulated
    assert started[1].hot["i15"] == pytest.approx(checked["tt_low"]["M15"].drain_current, rel=0.25)


@pytest.mark.parametrize("corner", ["ff_hot", "fs_hot"])
def test_level_shift_keeps_m2_saturated_at_the_hot_corners(started, simulated, corner):
    _, checked = simulated
    m2 = checked[corner]["M2"]
    assert started[1].hot["level_shift"] >= started[1].hot["level_shift_needed"] - 0.02
    assert m2.vds > m2.vdsat, f"M2 at {corner}: VSD {m2.vds:.3f} V, VDSsat {m2.vdsat:.3f} V"


def test_gmb1_agrees_with_equation_1(started):
    m1 = started[1].devices["M1"]
    assert m1.vbs == 0
    table = lut.Table(ROOT / lut.path("sky130", m1.model))

    # gamma and 2phiF from the gate voltage that carries M1's finger current over the VBS axis
    per_finger = m1.id / m1.fingers
    vbs = table.axes["vbs"][table.axes["vbs"] <= 0.2]
    vgs = table.axes["vgs"]
    gate = []
    for value in vbs:
        currents = np.array([table.at("id", m1.length, value, point, m1.vds) for point in vgs])
        gate.append(float(np.interp(per_finger, currents, vgs)))
    _, gamma, phi2 = equations.fit_body(vbs, gate)

    # beta is taken so that sqrt(2 beta ID) is the start's gm1
    beta = m1.gm ** 2 / (2 * m1.id)
    assert m1.gmb == pytest.approx(equations.gmb(gamma, beta, m1.id, 0.0, phi2), rel=0.05)


def test_a_larger_pelgrom_coefficient_widens_the_pair_to_its_budget(loaded, configuration, started, tmp_path):
    model = started[1].devices["M1"].model
    coefficient = 1.5 * models.threshold_constants("sky130")[lut.model_name("sky130", model)]
    _, larger = hand.start(loaded, hand.tables(loaded, ROOT), configuration, pelgrom={model: coefficient}, folder=tmp_path)
    before, after = started[1].devices["M1"], larger.devices["M1"]
    assert after.fingers > before.fingers

    # two devices at gm1/gmb1 each, against the pair's share of what the systematic share leaves
    sigma = math.sqrt(2) * coefficient * after.gm / after.gmb / math.sqrt(after.fingers * lut.FINGER_WIDTH * after.length)
    share = hand.OFFSET_SIGMA * math.sqrt((1 - hand.SYSTEMATIC_SHARE) * hand.PAIR_SHARE)
    assert sigma <= 1.05 * share


def test_working_is_printed_for_every_row(started):
    text = started[1].table()
    for row in ("gain", "rout", "bw", "peaking", "sr_rise", "sr_fall", "iq", "offset"):
        assert any(line.startswith(row) for line in text.splitlines()), row
    for device in ("M1", "M4", "M14"):
        assert any(line.startswith(device + " ") for line in text.splitlines()), device


def test_missing_table_names_make_lut(loaded, tmp_path):
    with pytest.raises(HandError, match="make lut"):
        hand.tables(loaded, tmp_path)


def test_a_table_left_out_names_make_lut(loaded, configuration):
    tables = hand.tables(loaded, ROOT)
    del tables["nfet_01v8"]
    with pytest.raises(HandError, match="make lut"):
        hand.start(loaded, tables, configuration)


def test_garbled_configuration_is_refused(loaded):
    with pytest.raises(HandError, match="cannot be read"):
        hand.start(loaded, {}, CASES / "garbled.toml")


def test_configuration_without_a_worked_corner_is_refused(loaded, configuration):
    broken = copy.deepcopy(configuration)
    broken["corner"] = [corner for corner in broken["corner"] if corner["name"] != "ff_hot"]
    with pytest.raises(HandError, match="no corner ff_hot"):
        hand.start(loaded, {}, broken)


def test_configuration_with_a_garbled_load_is_refused(loaded, configuration):
    broken = copy.deepcopy(configuration)
    for corner in broken["corner"]:
        corner["params"] = dict(corner["params"], cload="5 pF")
    with pytest.raises(HandError, match="cload"):
        hand.start(loaded, {}, broken)


def test_configuration_without_the_slew_row_is_refused(loaded, configuration):
    broken = copy.deepcopy(configuration)
    broken["spec"] = [row for row in broken["spec"] if row.get("name") != "sr_rise"]
    with pytest.raises(HandError, match="sr_rise"):
        hand.start(loaded, {}, broken)


def test_spec_that_is_not_loaded_is_refused(configuration):
    with pytest.raises(HandError, match="not a loaded sizing spec"):
        hand.start(spec.parse(SPEC), {}, configuration)


def test_spec_without_a_device_is_refused(loaded, configuration):
    broken = dataclasses.replace(loaded, groups=[group for group in loaded.groups if group.name != "rz"])
    with pytest.raises(HandError, match="RZ"):
        hand.start(broken, {}, configuration)


def test_garbled_spec_file_is_refused_in_one_line(capsys):
    status = hand.main([str(CONFIGURATION), "--spec", str(ROOT / "tests" / "cases" / "spec" / "garbled.toml"),
                        "--folder", str(ROOT / "build" / "hand-test")])
    error = capsys.readouterr().err.strip()
    assert status == 2
    assert error.startswith("hand: ") and "\n" not in error
