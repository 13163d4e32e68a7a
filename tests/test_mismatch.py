import hashlib
import math
import re
from pathlib import Path

import command
import pytest

from lofvf.checks import mismatch
from lofvf.checks import samples as mc_samples
from lofvf.checks.mismatch import Contribution, Estimate, Estimator, MismatchError, Row
from lofvf.kit import config, models
from lofvf.simulate.evaluator import CandidateError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch"
CONFIGURATION = ROOT / "signoff" / "fvf_sky130.toml"
LOADED = config.load(CONFIGURATION, root=ROOT)
NETLIST = ROOT / "build" / "netlist" / "sky130" / "fvf_follower.spice"
RECORD = CASES / "signoff_mc_tt_low.txt"
CORNER = "tt_low"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
SHORT_NFET = "sky130_fd_pr__nfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po_0p35"
YIELD = Row("yield", 0.90, 40)


def netlist_hash(path):
    lines = [line for line in Path(path).read_text().splitlines(keepends=True) if not line.startswith("** sch_path:")]
    return hashlib.sha256("".join(lines).encode()).hexdigest()


def estimate(sigma, systematic=0.0, gain=0.96, rout=160.0):
    contribution = Contribution("m1", PFET, "delvto", sigma, 1e-3)
    return Estimate("tt_low", systematic, 25.0, gain, 0.9, rout, 500.0, (contribution,), (YIELD,))


# the kit's mismatch, read from its model files

@pytest.fixture(scope="module")
def kit():
    return models.read_kit("sky130", [PFET, NFET, SHORT_NFET], [RESISTOR])


@pytest.mark.parametrize("model, constant", [(PFET, 10.89e-3), (NFET, 5.456e-3), (SHORT_NFET, 3.356e-3)])
def test_threshold_constant_of_each_model(kit, model, constant):
    (term,) = kit[model]
    assert term.element == "delvto"
    assert term.coefficient == pytest.approx(constant)


@pytest.mark.parametrize("model", [PFET, NFET])
def test_threshold_sigma_scales_with_the_whole_area(kit, model):
    (term,) = kit[model]
    assert term.sigma({"w": 80, "l": 2}) == pytest.approx(term.coefficient / math.sqrt(160), rel=1e-12)
    assert term.sigma({"w": 5, "l": 2}) == pytest.approx(4 * term.sigma({"w": 80, "l": 2}), rel=1e-12)


def test_short_nfet_threshold_carries_its_size_factor(kit):
    (term,) = kit[SHORT_NFET]
    factor = (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 10 + 0.965) * (0.001 * 56 / 5 + 0.999)
    assert term.sigma({"w": 10, "l": 0.5}) == pytest.approx(3.356e-3 / math.sqrt(5) * factor, rel=1e-12)


def test_resistor_body_and_head(kit):
    terms = {term.element: term for term in kit[RESISTOR]}
    assert sorted(terms) == ["x0.rbody", "x0.rhead"]
    assert terms["x0.rbody"].sigma({"l": 33}) == pytest.approx(2.06e-2 / math.sqrt(0.35 * 33), rel=1e-12)
    assert terms["x0.rhead"].sigma({"l": 33}) == pytest.approx(6.3e-2 / math.sqrt(0.35), rel=1e-12)


def stand_in(name):
    return (CASES / name).read_text(), models.matching_constants((CASES / "global.spice").read_text())


@pytest.mark.parametrize(
    "case, model, says",
    [
        pytest.param("deltox_on.spice", PFET, "moves .*deltox", id="oxide_moved_too"),
        pytest.param("no_constant.spice", NFET, "no single matching constant", id="constant_missing"),
        pytest.param("unterminated.spice", PFET, "no complete subcircuit", id="no_ends"),
    ],
)
def test_kit_model_that_cannot_be_read_is_refused(case, model, says):
    text, matching = stand_in(case)
    with pytest.raises(MismatchError, match=says):
        models.read_transistor(model, text, matching)


def test_garbled_expression_is_refused():
    text, matching = stand_in("garbled_expression.spice")
    (term,) = models.read_transistor(SHORT_NFET, text, matching)
    with pytest.raises(MismatchError, match="cannot evaluate"):
        term.sigma({"w": 10, "l": 0.5})


def test_missing_kit_files_are_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MismatchError, match="is not there"):
        models.read_kit("sky130", [PFET], [])


def test_other_kit_is_refused():
    with pytest.raises(MismatchError, match="sg13g2"):
        models.read_kit("sg13g2", [], [])


@pytest.mark.parametrize(
    "case, says",
    [("with_bipolar.spice", "no mismatch is known"), ("multiplied.spice", "multiplier")],
)
def test_netlist_device_that_cannot_be_estimated_is_refused(case, says):
    with pytest.raises(MismatchError, match=says):
        mismatch.kit_devices(CASES / case)


# yield from the offset sigma

@pytest.mark.parametrize(
    "sigma, fraction, probability",
    [(15.0, 0.904, 0.67), (16.3, 0.875, 0.43), (19.5, 0.800, 0.08)],
)
def test_figures_of_the_design_review(sigma, fraction, probability):
    predicted = estimate(sigma)
    assert predicted.fraction == pytest.approx(fraction, abs=5e-4)
    assert predicted.probability(YIELD) == pytest.approx(probability, abs=5e-3)


def test_just_past_the_yield_threshold():
    # a sigma of 15.1989 mV about a zero mean puts 90.0 % within 25 mV
    inside, past = estimate(15.19), estimate(15.21)
    assert inside.fraction > 0.90 > past.fraction
    assert inside.meets(YIELD) and not past.meets(YIELD)


def test_row_needs_36_of_40():
    assert mismatch.needed(0.90, 40) == 36
    assert mismatch.pass_probability(1.0, 40, 0.90) == 1.0
    assert mismatch.pass_probability(0.0, 40, 0.90) == 0.0
    exactly = sum(math.comb(40, count) * 0.9 ** count * 0.1 ** (40 - count) for count in range(36, 41))
    assert mismatch.pass_probability(0.9, 40, 0.90) == pytest.approx(exactly, rel=1e-12)


def test_systematic_offset_is_the_mean():
    centred, shifted = estimate(5.4), estimate(5.4, systematic=-21.2)
    assert centred.fraction > 0.9999
    assert shifted.fraction == pytest.approx(mismatch.normal((25 + 21.2) / 5.4) - mismatch.normal((-25 + 21.2) / 5.4))
    assert shifted.fraction < 0.80


@pytest.mark.parametrize("gain, rout", [(0.89, 160.0), (0.96, 510.0)])
def test_nominal_gain_or_rout_past_its_limit_yields_nothing(gain, rout):
    assert estimate(1.0, gain=gain, rout=rout).fraction == 0.0


def test_yield_of_no_spread_is_refused():
    with pytest.raises(MismatchError):
        estimate(0.0).fraction


@pytest.mark.parametrize("order", ["largest_first", "largest_last"])
def test_largest_contributor_in_either_order(order):
    pair = Contribution("m1", PFET, "delvto", 3.3, 0.86e-3)
    sink = Contribution("m12", NFET, "delvto", 2.9, 0.61e-3)
    items = (pair, sink) if order == "largest_first" else (sink, pair)
    assert mismatch.largest(items) is pair
    assert Estimate("tt_low", 0.0, 25.0, 0.96, 0.9, 160.0, 500.0, items, ()).largest is pair


def test_largest_of_nothing_fails():
    with pytest.raises(MismatchError):
        mismatch.largest(())


# yield rows of the configuration

def test_yield_rows_of_the_project():
    rows = mismatch.yield_rows(LOADED)
    assert list(rows) == ["tt_low", "ss_hot", "ff_hot", "sf", "fs", "fs_hot"]
    assert rows["fs_hot"] == (Row("yield_fs_hot", 0.90, 40),)
    assert all(row.samples == 40 and row.minimum == 0.90 for corners in rows.values() for row in corners)


def without_rows(**changes):
    loaded = dict(LOADED)
    rows = []
    for entry in LOADED["spec"]:
        if entry.get("figure") == mismatch.YIELD_FIGURE:
            entry = dict(entry, **changes)
        rows.append(entry)
    loaded["spec"] = rows
    return loaded


@pytest.mark.parametrize(
    "changes, says",
    [
        pytest.param({"figure": "mc.gain"}, "no mc.pass row", id="no_row"),
        pytest.param({"statistic": "median"}, "median", id="other_statistic"),
        pytest.param({"samples": "forty"}, "no min or samples", id="garbled_samples"),
        pytest.param({"corners": ["tt_nowhere"]}, "tt_nowhere", id="unknown_corner"),
    ],
)
def test_yield_row_that_cannot_be_used_is_refused(changes, says):
    with pytest.raises(MismatchError, match=says):
        mismatch.yield_rows(without_rows(**changes))


def test_corner_without_a_pass_threshold_is_refused():
    corner = config.corner(LOADED, CORNER)
    params = {name: value for name, value in corner.params.items() if name != "pass_offset"}
    with pytest.raises(MismatchError, match="pass_offset"):
        mismatch.limits(config.Corner(corner.name, corner.process, corner.vdd, corner.temp, params=params))


def test_recorded_run_without_its_sigma_is_refused():
    with pytest.raises(MismatchError, match="offset_sigma_mv"):
        mc_samples.read_sampled(CASES / "sigma_missing.txt")


# against the mc bench of the sign-off

@pytest.fixture(scope="module")
def estimator(tmp_path_factory):
    if not NETLIST.is_file():
        raise AssertionError(f"{NETLIST} is not there; run make netlist KIT=sky130")
    folder = tmp_path_factory.mktemp("mismatch")
    with Estimator("sky130", CONFIGURATION, NETLIST, folder, jobs=2, root=ROOT) as instance:
        yield instance


_estimated = {}


def estimated(estimator):
    if "schematic" not in _estimated:
        _estimated["schematic"] = estimator.estimate(corners=[CORNER])[CORNER]
    return _estimated["schematic"]


def test_recorded_netlist_is_the_one_estimated():
    digest, _ = mc_samples.read_sampled(RECORD)
    assert netlist_hash(NETLIST) == digest, f"{NETLIST} is not the netlist of {RECORD.name}; record it again"
    assert mc_samples.netlist_hash(NETLIST) == digest


def test_estimate_agrees_with_300_samples_of_the_mc_bench(estimator):
    digest, figures = mc_samples.read_sampled(RECORD)
    assert netlist_hash(NETLIST) == digest, f"{NETLIST} is not the netlist of {RECORD.name}; record it again"
    assert figures["samples"] == 300
    predicted = estimated(estimator)
    assert predicted.sigma == pytest.approx(figures["offset_sigma_mv"], rel=0.20)


def test_systematic_offset_is_the_dc_bench_offset(estimator):
    # a second simulation: the dc bench of signoff sim on the same netlist
    printed = command.signoff_sim(CONFIGURATION, "dc", "mismatch_systematic", "--corner", CORNER, "--schematic")
    offset = float(re.search(rf"^dc {CORNER}: offset_mv=(\S+),", printed, re.MULTILINE)[1])
    assert estimated(estimator).systematic == pytest.approx(offset, abs=0.01)


def test_pair_leads_and_every_term_is_there(estimator):
    predicted = estimated(estimator)
    assert predicted.largest.device in ("m1", "m2")
    devices = {item.device for item in predicted.contributions}
    assert {"m1", "m2", "m4", "m5", "m6", "m7", "m8", "m12", "m15", "m16", "rd", "rz"} <= devices
    pair = {item.device: item.sensitivity for item in predicted.contributions if item.device in ("m1", "m2", "m15")}
    # M2 and M15 share the replica current and the gate, so together they move the output against M1 by
    # nearly the same amount, and M2 alone by less
    assert pair["m1"] * pair["m2"] < 0 and pair["m2"] * pair["m15"] > 0
    assert abs(pair["m1"] + pair["m2"] + pair["m15"]) < 0.05 * abs(pair["m1"])
    assert abs(pair["m2"]) < abs(pair["m1"])
    assert predicted.threshold_sigma <= predicted.sigma < 1.01 * predicted.threshold_sigma


@pytest.mark.parametrize(
    "sizes, says",
    [
        pytest.param({"w_m1": 0.1}, "do not load", id="unparsable_width"),
        pytest.param({"w_m1": "wide"}, "not a number", id="garbled_width"),
    ],
)
def test_candidate_that_cannot_be_simulated_fails(estimator, sizes, says):
    with pytest.raises(CandidateError, match=says):
        estimator.estimate(sizes, [CORNER])


def test_estimate_after_a_failed_candidate_is_the_schematic_again(estimator):
    with pytest.raises(CandidateError):
        estimator.estimate({"w_m1": 0.1}, [CORNER])
    again = estimator.estimate(corners=[CORNER])[CORNER]
    assert again.sigma == pytest.approx(estimated(estimator).sigma, rel=1e-9)
    assert again.systematic == pytest.approx(estimated(estimator).systematic, rel=1e-9)


def test_unknown_corner_is_refused(estimator):
    with pytest.raises(MismatchError, match="tt_nowhere"):
        estimator.estimate(corners=["tt_nowhere"])


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(MismatchError, match="is not there"):
        Estimator("sky130", CONFIGURATION, tmp_path / "absent.spice", tmp_path, root=ROOT)


# a lone device through the kit's own statistical models

@pytest.mark.parametrize(
    "model, width, length, fingers, current",
    [
        pytest.param(PFET, 80.0, 2.0, 16, 10e-6, id="pair_pfet"),
        pytest.param(NFET, 20.0, 4.0, 4, 5e-6, id="sink_nfet"),
        pytest.param(SHORT_NFET, 10.0, 0.5, 2, 20e-6, id="output_nfet"),
    ],
)
def test_lone_device_spreads_as_read(kit, tmp_path, model, width, length, fingers, current):
    corner = config.corner(LOADED, CORNER)
    sampled = mc_samples.sampled_threshold("sky130", corner, config.spice_options(LOADED), model, width, length,
                                            fingers, current, 200, tmp_path)
    (term,) = kit[model]
    # 200 samples give the sigma to about 5 %
    assert sampled.threshold == pytest.approx(term.sigma({"w": width, "l": length}), rel=0.15)
    assert sampled.residual < 0.01 * sampled.gate


def test_lone_device_without_the_hsa_mode_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(mc_samples.ngspice, "spiceinit", lambda short: "set num_threads=1\n")
    corner = config.corner(LOADED, CORNER)
    with pytest.raises(MismatchError, match="ngbehavior=hsa"):
        mc_samples.sampled_threshold("sky130", corner, config.spice_options(LOADED), PFET, 80.0, 2.0, 16, 10e-6, 3,
                                      tmp_path)


def signoff_run(folder, seeds, figures="gain = 0.96\nrout_ohm = 160\noffset_mv = 6.5\npass = 1\n"):
    for seed in seeds:
        sample = folder / "spec" / "mc" / f"tt_low_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / "run.sp").write_text(f".param MC_MM_SWITCH=1\n.option seed={seed} klu\n")
        (sample / "run.log").write_text(figures)
    return folder


def test_signoff_samples_are_read_by_seed(tmp_path):
    samples = mc_samples.signoff_samples(signoff_run(tmp_path, [1, 2, 3]), "tt_low")
    assert sorted(samples) == [1, 2, 3]
    assert samples[2] == {"gain": 0.96, "rout_ohm": 160.0, "offset_mv": 6.5, "pass": 1.0}


@pytest.mark.parametrize(
    "seeds, figures, says",
    [
        pytest.param([1, 3], "gain = 0.96\nrout_ohm = 160\noffset_mv = 6.5\npass = 1\n", "seeds 1 to 2", id="seed_gap"),
        pytest.param([1], "gain = 0.96\nrout_ohm = 160\npass = 1\n", "no offset_mv", id="no_offset"),
        pytest.param([], "", "no sample", id="empty"),
    ],
)
def test_signoff_run_that_cannot_be_read_is_refused(tmp_path, seeds, figures, says):
    with pytest.raises(MismatchError, match=says):
        mc_samples.signoff_samples(signoff_run(tmp_path, seeds, figures), "tt_low")
