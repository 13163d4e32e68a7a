import dataclasses
from pathlib import Path

import pytest

from lofvf.kit import config
from lofvf.sizing import hand, hand_sg13g2, probe
from lofvf.sizing.hand import HandError
from lofvf.spec import sizing_spec as spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "fvf_follower.toml"
CONFIGURATION = ROOT / "signoff" / "fvf_sg13g2.toml"
NETLIST = ROOT / "build" / "netlist" / "sg13g2" / "fvf_follower.spice"


@pytest.fixture(scope="module")
def loaded():
    return spec.load(SPEC, "ihp-sg13g2", ROOT, configuration=CONFIGURATION)


@pytest.fixture(scope="module")
def configuration():
    return config.load(CONFIGURATION, ROOT)


@pytest.fixture(scope="module")
def started(loaded, configuration, tmp_path_factory):
    return hand.start(loaded, hand.tables(loaded, ROOT), configuration, folder=tmp_path_factory.mktemp("hand"),
                      netlist=NETLIST)


def test_start_lies_inside_every_bound_and_on_every_step(loaded, started):
    values, _ = started
    variables = loaded.variables()
    assert set(values) == {variable.name for variable in variables}
    for variable in variables:
        value = values[variable.name]
        assert variable.low - 1e-9 <= value <= variable.high + 1e-9, variable.name
        steps = (value - variable.low) / variable.step
        assert abs(steps - round(steps)) < 1e-6, variable.name
    loaded.sizes(values)


def test_copies_and_resistors_keep_their_ratios(loaded, started):
    values, worked = started
    sizes = loaded.sizes(values)
    devices = worked.devices

    # M1 and M2 at one density, so I1 = I2; M17 and M17C half of M2 and M2C, M8 half of M6
    assert devices["M1"].current == pytest.approx(devices["M2"].current, rel=1e-9)
    assert sizes["M1"] == sizes["M2"]
    assert 2 * sizes["M17"]["nf"] == sizes["M2"]["nf"]
    assert sizes["M17"]["L"] == sizes["M2"]["L"]
    assert 2 * sizes["M17C"]["nf"] in (sizes["M2C"]["nf"], sizes["M2C"]["nf"] - 1)
    assert 2 * sizes["M8"]["nf"] == sizes["M6"]["nf"]
    assert devices["M8"].current == pytest.approx(devices["M6"].current / 2, rel=1e-9)
    assert sizes["R8"]["L"] == pytest.approx(2 * sizes["R4"]["L"], abs=1e-9)


def test_working_is_printed_for_every_row(started):
    text = started[1].table()
    for row in ("gain", "rout", "bw", "peaking", "sr_rise", "sr_fall", "iq", "offset"):
        assert any(line.startswith(row) for line in text.splitlines()), row
    for device in ("M17", "M17C", "M8", "M6"):
        assert any(line.startswith(device + " ") for line in text.splitlines()), device


def test_spec_without_a_device_is_refused(loaded, configuration):
    broken = dataclasses.replace(loaded, groups=[group for group in loaded.groups if group.name != "r8"])
    with pytest.raises(HandError, match="ihp-sg13g2 follower.*R8"):
        hand.start(broken, {}, configuration)


def test_kit_constants_are_read_from_the_mismatch_file(loaded):
    models = {model for group in loaded.groups if group.kind == "transistor" for model in group.models.values()}
    constants = hand.pelgrom_coefficients(loaded, models, None)
    assert constants == {"sg13_lv_nmos": pytest.approx(0.0039), "sg13_lv_pmos": pytest.approx(0.0022)}


def test_probe_measures_each_resistor_at_its_width(loaded, configuration, tmp_path):
    widths = probe.resistor_widths(NETLIST, ["RD", "R4", "R8", "RZ"])
    kit = probe.probe(loaded, hand.tables(loaded, ROOT), configuration, tmp_path, "tt_low", ("ff_hot",), widths)
    per_um = {device: kit.resistance[(device, "tt_low")][0] for device in widths}
    # rppd at half the width has twice the ohms per um, and rhigh several times rppd's
    assert per_um["R4"] == per_um["R8"]
    assert per_um["RD"] == pytest.approx(2 * per_um["R4"], rel=0.05)
    assert per_um["RZ"] > 4 * per_um["RD"]
    assert kit.ohms("RD", 100.0, "ff_hot") < kit.ohms("RD", 100.0)


def test_start_holds_i1_to_i2_in_simulation(loaded, configuration, started, tmp_path):
    from lofvf.simulate import evaluator
    from lofvf.sizing import refine

    parameters = refine.parameters(loaded.sizes(started[0]))
    with evaluator.Evaluator("sg13g2", configuration, NETLIST, tmp_path, jobs=1, root=ROOT) as runner:
        result = runner.evaluate(parameters, ["tt_low"], ["dc"])
    assert not result.failed, result.failures
    figures = result.figures["tt_low"]["dc"]
    iq = next(item for item in started[1].predicted if item.row == "iq")
    # a 1 % error between I1 and I2 moves the output by about 2 mV
    assert abs(figures["offset_mv"]) < 5
    assert figures["iq_ua"] == pytest.approx(iq.value, rel=0.25)
