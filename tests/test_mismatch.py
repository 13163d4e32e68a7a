import hashlib
import math
import re
from pathlib import Path

import command
import pytest

from lofvf.checks import mismatch
from lofvf.checks import samples as mc_samples
from lofvf.checks.mismatch import Contribution, Estimate, Estimator, MismatchError, Row
from lofvf.kit import config, models, ngspice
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
    with pytest.raises(MismatchError, match="nokit"):
        models.read_kit("nokit", [PFET], [])
    with pytest.raises(MismatchError, match="nokit"):
        models.threshold_constants("nokit")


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


# ihp-sg13g2: the draws on the kit's instance lines

SG13G2 = CASES / "sg13g2"
STUDY_CONFIGURATION = ROOT / "runs" / "topology_sg13g2.toml"
STUDY = ROOT / "runs" / "topology_sg13g2.spice"
SG13G2_SCHEMATIC = ROOT / "build" / "netlist" / "sg13g2" / "fvf_follower.spice"
PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"


@pytest.fixture(scope="module")
def sg13g2_kit():
    return models.read_kit("sg13g2", [PMOS, NMOS], ["rppd", "rhigh"])


def test_sg13g2_threshold_constants():
    assert models.threshold_constants("sg13g2") == {NMOS: pytest.approx(3.9e-3), PMOS: pytest.approx(2.2e-3)}


@pytest.mark.parametrize("model, threshold, mobility", [(PMOS, 2.2e-3, 3.3e-3), (NMOS, 3.9e-3, 5e-3)])
def test_sg13g2_transistor_terms(sg13g2_kit, model, threshold, mobility):
    terms = {term.element: term for term in sg13g2_kit[model]}
    assert list(terms) == ["delvto", "factuo", "w", "l"]
    assert terms["delvto"].threshold and all(terms[key].relative for key in ("factuo", "w", "l"))
    sizes = {"w": 60, "l": 1, "nf": 12}
    assert terms["delvto"].sigma(sizes) == pytest.approx(threshold / math.sqrt(60), rel=1e-12)
    assert terms["factuo"].sigma(sizes) == pytest.approx(mobility / math.sqrt(60), rel=1e-12)
    assert terms["w"].sigma(sizes) == pytest.approx(4e-9 / 60e-6, rel=1e-9)
    assert terms["l"].sigma({"w": 8, "l": 0.13}) == pytest.approx(2e-9 / 0.13e-6, rel=1e-9)
    # the fingers do not enter, and W and L draw the same sigma at any area
    assert terms["delvto"].sigma({"w": 60, "l": 1, "nf": 1}) == terms["delvto"].sigma(sizes)
    assert terms["l"].sigma({"w": 5, "l": 1}) == pytest.approx(terms["l"].sigma(sizes), rel=1e-12)


@pytest.mark.parametrize("model, sheet, offset", [("rppd", 1.5, 0.006), ("rhigh", 5.0, -0.04)])
def test_sg13g2_resistor_terms(sg13g2_kit, model, sheet, offset):
    terms = {term.element: term for term in sg13g2_kit[model]}
    assert list(terms) == ["rsh", "w", "l"] and all(term.moves == "nr1[l]" for term in terms.values())
    width, length = 0.5 + (0.006 if model == "rppd" else -0.04), 140.0
    # the kit's draw has a mean of one sigma, so the sheet resistance goes from one sigma to two
    spread = 0.01 * sheet / math.sqrt(width * length)
    assert terms["rsh"].sigma({"w": 0.5, "l": 140}) == pytest.approx(math.exp(spread) - 1, rel=1e-9)
    shift = 0.01 / math.sqrt(length)
    assert terms["w"].sigma({"w": 0.5, "l": 140}) == pytest.approx(shift / (width + offset + shift), rel=1e-9)
    shift = 0.01 / math.sqrt(width)
    assert terms["l"].sigma({"w": 0.5, "l": 140}) == pytest.approx(shift / (length + shift), rel=1e-9)


def test_sg13g2_term_without_its_size_is_refused(sg13g2_kit):
    with pytest.raises(MismatchError, match="size w"):
        sg13g2_kit["rppd"][0].sigma({"l": 140})


@pytest.mark.parametrize(
    "model, says",
    [
        pytest.param("oxide_drawn", "draws delvto, toxo", id="oxide_drawn_too"),
        pytest.param("branches_differ", "branches", id="branches_differ"),
        pytest.param("constant_missing", "no single mismatch constant", id="constant_missing"),
        pytest.param("undrawn", "draws nothing", id="nothing_drawn"),
        pytest.param("absent", "no complete subcircuit", id="no_subcircuit"),
    ],
)
def test_sg13g2_transistor_that_cannot_be_read_is_refused(model, says):
    text = (SG13G2 / "transistors.lib").read_text()
    with pytest.raises(MismatchError, match=says):
        models.read_drawn_transistor(model, text, models.mismatch_constants(text))


def test_sg13g2_stand_in_transistor_reads_as_the_kit():
    text = (SG13G2 / "transistors.lib").read_text()
    terms = models.read_drawn_transistor(NMOS, text, models.mismatch_constants(text))
    assert [term.element for term in terms] == ["delvto", "factuo", "w", "l"]
    assert terms[0].sigma({"w": 5, "l": 0.3}) == pytest.approx(3.9e-3 / math.sqrt(1.5), rel=1e-12)


def test_sg13g2_garbled_draw_is_refused():
    text = (SG13G2 / "transistors.lib").read_text()
    (term,) = models.read_drawn_transistor("garbled", text, models.mismatch_constants(text))
    with pytest.raises(MismatchError, match="cannot evaluate"):
        term.sigma({"w": 5, "l": 0.3})


@pytest.mark.parametrize(
    "model, says",
    [
        pytest.param("switched_off", "sw_mman = 0", id="mismatch_off"),
        pytest.param("card_drawn", "draws nsmm_l, nsmm_rsh, nsmm_w, rsh", id="card_drawn_too"),
        pytest.param("length_offset", "sets xl, which", id="length_offset"),
    ],
)
def test_sg13g2_resistor_that_cannot_be_read_is_refused(model, says):
    source = (ngspice.pdk_root() / models.R3_CMC_SOURCE).read_text()
    with pytest.raises(MismatchError, match=says):
        models.read_drawn_resistor(model, (SG13G2 / "resistors.lib").read_text(), source)


def test_sg13g2_resistor_needs_the_kit_source_to_hold_its_mismatch():
    text = (SG13G2 / "resistors.lib").read_text()
    source = (ngspice.pdk_root() / models.R3_CMC_SOURCE).read_text()
    assert len(models.read_drawn_resistor("rppd", text, source)) == 3
    changed = source.replace("nsmm_rsh*smm_rsh/sqrt(mMod*len*wid)", "nsmm_rsh*smm_rsh/sqrt(mMod*len)")
    with pytest.raises(MismatchError, match="r3_cmc source"):
        models.read_drawn_resistor("rppd", text, changed)


def stand_in_kit(tmp_path, monkeypatch, library):
    folder = tmp_path / ngspice.SG13G2_MODELS
    folder.mkdir(parents=True)
    (folder / "cornerMOSlv.lib").write_text(library)
    kit_like = (SG13G2 / "transistors.lib").read_text().split("* the oxide drawn as well")[0]
    for name in ("transistors_mismatch.lib", "transistors_mod_mismatch.lib"):
        (folder / name).write_text(kit_like)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


def test_sg13g2_sections_that_include_different_files_are_refused(tmp_path, monkeypatch):
    stand_in_kit(tmp_path, monkeypatch, (SG13G2 / "corners.lib").read_text())
    with pytest.raises(MismatchError, match="mos_tt_mismatch and mos_ff_mismatch include different files"):
        models.threshold_constants("sg13g2")


def test_sg13g2_stand_in_sections_give_the_constants(tmp_path, monkeypatch):
    typical = (SG13G2 / "corners.lib").read_text().split(".LIB mos_ff_mismatch")[0]
    stand_in_kit(tmp_path, monkeypatch, typical)
    assert models.threshold_constants("sg13g2") == {NMOS: pytest.approx(3.9e-3)}


def test_sg13g2_unterminated_section_is_refused():
    with pytest.raises(MismatchError, match="no complete section mos_ss_mismatch"):
        models.section_files((SG13G2 / "corners.lib").read_text(), "mos_ss_mismatch", SG13G2 / "corners.lib")


def test_sg13g2_missing_included_file_is_refused(tmp_path, monkeypatch):
    typical = (SG13G2 / "corners.lib").read_text().split(".LIB mos_ff_mismatch")[0]
    folder = stand_in_kit(tmp_path, monkeypatch, typical)
    (folder / "transistors_mod_mismatch.lib").unlink()
    with pytest.raises(MismatchError, match="transistors_mod_mismatch.lib, which mos_tt_mismatch includes"):
        models.read_kit("sg13g2", [NMOS], [])


def test_sg13g2_missing_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MismatchError, match="is not there"):
        models.read_kit("sg13g2", [NMOS], [])
    with pytest.raises(MismatchError, match="is not there"):
        models.read_kit("sg13g2", [], ["rppd"])


@pytest.mark.parametrize(
    "expression, value",
    [
        ("(mm_ok != 1 ? 0 : 1)", 1.0),
        ("(mm_ok == 1 ? 2 : 3) + 1", 3.0),
        ("mm_ok > 1 ? 5 : mm_ok < 1 ? 6 : 7", 7.0),
        ("max(mm_ok >= 1 ? 4 : 0, 2)", 4.0),
        ("agauss(1, 0.5, (mm_ok != 1 ? 0 : 1))", 1.5),
        ("gauss(2, 0.5, 1)", 3.0),
    ],
)
def test_conditions_and_draws_are_evaluated(expression, value):
    assert models.evaluate(expression, {"mm_ok": 1.0}.__getitem__, 1.0) == value


@pytest.mark.parametrize("expression", ["(1 ? 2)", "1 : 2", "(1 + 2", "1 + 2)", "max(1, 2))"])
def test_unbalanced_expression_is_refused(expression):
    with pytest.raises(MismatchError, match="cannot evaluate"):
        models.evaluate(expression, {}.__getitem__, 0.0)


def test_sg13g2_netlist_devices():
    devices = mismatch.kit_devices(STUDY)
    assert len(devices) == 26 and ("c1", "cap_cmim", "cap") not in devices
    assert ("m1", PMOS, "fet") in devices and ("m3", NMOS, "fet") in devices
    assert ("rd", "rppd", "res") in devices and ("rz", "rhigh", "res") in devices
    assert mismatch.kit_devices(SG13G2 / "body_property.spice") == devices
    if not SG13G2_SCHEMATIC.is_file():
        raise AssertionError(f"{SG13G2_SCHEMATIC} is not there; run make netlist KIT=ihp-sg13g2")
    assert mismatch.kit_devices(SG13G2_SCHEMATIC) == devices


@pytest.mark.parametrize("case, says", [("bent.spice", "XR4 has bends"), ("multiplied.spice", "XM6 has a multiplier")])
def test_sg13g2_netlist_device_that_cannot_be_estimated_is_refused(case, says):
    with pytest.raises(MismatchError, match=says):
        mismatch.kit_devices(SG13G2 / case)


@pytest.mark.parametrize(
    "moves, path",
    [
        ("nsg13_lv_pmos[delvto]", "@n.x1.xm1.nsg13_lv_pmos[delvto]"),
        ("nr1[l]", "@n.x1.xm1.nr1[l]"),
        ("x0.rbody[resistance]", "@r.x1.xm1.x0.rbody[resistance]"),
        (f"m{PFET}[delvto]", f"@m.x1.xm1.m{PFET}[delvto]"),
    ],
)
def test_parameter_paths(moves, path):
    assert mismatch.parameter_path("x1", "m1", moves) == path


@pytest.mark.parametrize("moves", ["", "delvto", "[delvto]"])
def test_parameter_path_without_element_is_refused(moves):
    with pytest.raises(MismatchError, match="names no element"):
        mismatch.parameter_path("x1", "m1", moves)


def resistor_deck(model, moves):
    lines = ["* an ihp-sg13g2 resistor moved by the bench's length step and by the kit's draws"]
    corner = config.corner(config.load(STUDY_CONFIGURATION, root=ROOT), "tt_low")
    lines += ngspice.corner_header("sg13g2", corner).splitlines()
    measured = ["op", "let current = i(vr)", "print current"]
    lines += ["vr a 0 1", f"xr a 0 0 {model} w=0.5e-6 l=14e-6 m=1 b=0", ".control", *measured]
    for name, value in moves:
        lines += [f"alter @n.xr.nr1[{name}] = {value}", *measured]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@pytest.mark.parametrize("model", ["rppd", "rhigh"])
def test_sg13g2_resistor_moves_as_read(sg13g2_kit, tmp_path, model):
    # the resistor at its nominal, its length 1 % longer, then mismatch on with each draw stepped from one
    # standard deviation to two
    moves = [("l", 14e-6 * 1.01), ("l", 14e-6), ("sw_mman", 1), ("nsmm_rsh", 1), ("nsmm_w", 1), ("nsmm_l", 1)]
    for name in ("nsmm_rsh", "nsmm_w", "nsmm_l"):
        moves += [(name, 2), (name, 1)]
    folder = ngspice.prepare(tmp_path / model, "sg13g2")
    (folder / "deck.sp").write_text(resistor_deck(model, moves))
    ngspice.run(folder, "deck.sp", "sg13g2")
    currents = [float(value) for value in re.findall(r"^current = (\S+)$", (folder / "ngspice.log").read_text(), re.M)]
    assert len(currents) == len(moves) + 1
    resistances = [-1 / current for current in currents]
    body = resistances[1] / resistances[0] - 1
    assert 0.0097 < body <= 0.01
    share = body / 0.01
    terms = {term.element: term.sigma({"w": 0.5, "l": 14}) for term in sg13g2_kit[model]}
    drawn = resistances[6]
    moved = {"rsh": resistances[7], "w": resistances[9], "l": resistances[11]}
    for element, resistance in moved.items():
        assert abs(resistance / drawn - 1) == pytest.approx(share * terms[element], rel=0.01), element


# ihp-sg13g2 against the mc bench of the sign-off

@pytest.fixture(scope="module")
def sg13g2_estimator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch_sg13g2")
    with Estimator("sg13g2", STUDY_CONFIGURATION, STUDY, folder, jobs=2, root=ROOT) as instance:
        yield instance


_sg13g2_estimated = {}


def sg13g2_estimated(estimator, corner):
    if corner not in _sg13g2_estimated:
        _sg13g2_estimated[corner] = estimator.estimate(corners=[corner])[corner]
    return _sg13g2_estimated[corner]


@pytest.mark.parametrize(
    "corner, samples, tolerance",
    [
        pytest.param("ff_hot", 40, 0.25, id="ff_hot_40"),
        pytest.param("ff_hot", 300, 0.12, id="ff_hot_300"),
        pytest.param("tt_low", 40, 0.25, id="tt_low_40"),
        pytest.param("tt_low", 300, 0.12, id="tt_low_300"),
    ],
)
def test_sg13g2_estimate_agrees_with_the_mc_bench(sg13g2_estimator, corner, samples, tolerance):
    # the tolerance is a little over two standard errors of the sampled sigma with 40 samples, three with 300
    record = CASES / f"signoff_mc_{corner}_{samples}_sg13g2.txt"
    digest, figures = mc_samples.read_sampled(record)
    assert mc_samples.netlist_hash(STUDY) == digest, f"{STUDY} is not the netlist of {record.name}; record it again"
    assert figures["samples"] == samples and mc_samples.sampled_corner(record) == corner
    predicted = sg13g2_estimated(sg13g2_estimator, corner)
    assert predicted.sigma == pytest.approx(figures["offset_sigma_mv"], rel=tolerance)


def test_sg13g2_systematic_offset_is_the_dc_bench_offset(sg13g2_estimator):
    name = "mismatch_systematic_sg13g2"
    printed = command.signoff_sim(STUDY_CONFIGURATION, "dc", name, "--corner", "ff_hot", "--schematic",
                                  "--out", str(ROOT / "build" / "tests" / name / "sim"))
    offset = float(re.search(r"^dc ff_hot: offset_mv=(\S+),", printed, re.MULTILINE)[1])
    assert sg13g2_estimated(sg13g2_estimator, "ff_hot").systematic == pytest.approx(offset, abs=0.01)


def test_sg13g2_every_term_is_there(sg13g2_estimator):
    predicted = sg13g2_estimated(sg13g2_estimator, "ff_hot")
    found = {(item.device, item.element) for item in predicted.contributions}
    for device, model, kind in sg13g2_estimator.devices:
        elements = ("delvto", "factuo", "w", "l") if kind == "fet" else ("rsh", "w", "l")
        assert {(device, element) for element in elements} <= found
    assert len(predicted.contributions) == 22 * 4 + 4 * 3
    assert predicted.largest.device == "m8" and predicted.largest.element == "delvto"
    # three terms of a resistor move its body resistance alike, so they share a slope
    slopes = {item.element: item.sensitivity for item in predicted.contributions if item.device == "r4"}
    assert slopes["rsh"] == slopes["w"] == slopes["l"] != 0
    assert predicted.threshold_sigma < predicted.sigma < 1.05 * predicted.threshold_sigma


def test_sg13g2_estimate_at_every_yield_corner(sg13g2_estimator):
    estimates = sg13g2_estimator.estimate()
    assert list(estimates) == ["tt_low", "ss_hot", "ff_hot", "sf", "fs"]


def test_sg13g2_schematic_netlist_gives_the_study_estimate(sg13g2_estimator, tmp_path):
    if not SG13G2_SCHEMATIC.is_file():
        raise AssertionError(f"{SG13G2_SCHEMATIC} is not there; run make netlist KIT=ihp-sg13g2")
    with Estimator("sg13g2", ROOT / "signoff" / "fvf_sg13g2.toml", SG13G2_SCHEMATIC, tmp_path, root=ROOT) as schematic:
        estimate = schematic.estimate(corners=["ff_hot"])["ff_hot"]
    study = sg13g2_estimated(sg13g2_estimator, "ff_hot")
    assert estimate.sigma == pytest.approx(study.sigma, rel=1e-9)
    assert estimate.systematic == pytest.approx(study.systematic, rel=1e-9)


def test_sg13g2_candidate_that_cannot_be_simulated_fails(sg13g2_estimator):
    with pytest.raises(CandidateError, match="not a number"):
        sg13g2_estimator.estimate({"w_m1": "wide"}, ["ff_hot"])
    again = sg13g2_estimator.estimate(corners=["ff_hot"])["ff_hot"]
    assert again.sigma == pytest.approx(sg13g2_estimated(sg13g2_estimator, "ff_hot").sigma, rel=1e-9)


# the command line

def test_kept_samples_are_written_and_nothing_else(tmp_path):
    kept = tmp_path / "kept.txt"
    status = mismatch.main([str(CONFIGURATION), "--netlist", str(NETLIST), "--corner", CORNER, "--sampled", str(kept),
                            "--keep-sampled", str(signoff_run(tmp_path / "run", [1, 2, 3]))])
    assert status == 0
    digest, figures = mc_samples.read_sampled(kept)
    assert digest == netlist_hash(NETLIST) and figures["samples"] == 3
    assert mc_samples.sampled_corner(kept) == CORNER


def test_keeping_samples_into_two_files_is_refused(tmp_path):
    folder = signoff_run(tmp_path / "run", [1, 2])
    status = mismatch.main([str(CONFIGURATION), "--netlist", str(NETLIST), "--corner", CORNER,
                            "--sampled", str(tmp_path / "a.txt"), "--sampled", str(tmp_path / "b.txt"),
                            "--keep-sampled", str(folder)])
    assert status == 2 and not (tmp_path / "a.txt").exists()


def failing_at(monkeypatch, failing):
    estimate = Estimator.estimate

    def patched(self, sizes=None, corners=None):
        if set(corners) & set(failing):
            raise CandidateError(f"{corners[0]}: the bench failed")
        return estimate(self, sizes, corners)

    monkeypatch.setattr(Estimator, "estimate", patched)


def test_corner_that_fails_is_recorded_and_fails_the_command(monkeypatch, tmp_path, capsys):
    failing_at(monkeypatch, ["tt_low"])
    path = tmp_path / "record.md"
    status = mismatch.main([str(STUDY_CONFIGURATION), "--kit", "ihp-sg13g2", "--netlist", str(STUDY),
                            "--corner", "tt_low", "--corner", "ff_hot", "--folder", str(tmp_path / "run"),
                            "--record", str(path), "--lone-samples", "20", "--sampled", str(CASES / "signoff_mc_tt_low_40_sg13g2.txt"),
                            "--sampled", str(CASES / "signoff_mc_ff_hot_40_sg13g2.txt")])
    assert status == 2 and "tt_low cannot be estimated: the bench failed" in capsys.readouterr().err
    text = path.read_text()
    assert "| tt_low | the bench failed |" in text and "| ff_hot | -2.74 |" in text
    assert "## Against the mc bench, 40 samples at ff_hot" in text
    assert "## Against the mc bench, 40 samples at tt_low" not in text


def test_every_corner_failing_writes_no_record(monkeypatch, tmp_path):
    failing_at(monkeypatch, ["tt_low", "ff_hot"])
    path = tmp_path / "record.md"
    status = mismatch.main([str(STUDY_CONFIGURATION), "--kit", "ihp-sg13g2", "--netlist", str(STUDY),
                            "--corner", "tt_low", "--corner", "ff_hot", "--folder", str(tmp_path / "run"),
                            "--record", str(path)])
    assert status == 2 and not path.exists()


def test_recorded_run_at_a_corner_not_estimated_is_refused(tmp_path):
    status = mismatch.main([str(STUDY_CONFIGURATION), "--kit", "ihp-sg13g2", "--netlist", str(STUDY), "--corner",
                            "ff_hot", "--folder", str(tmp_path / "run"), "--record", str(tmp_path / "record.md"),
                            "--lone-samples", "20", "--sampled", str(CASES / "signoff_mc_tt_low_40_sg13g2.txt")])
    assert status == 2 and not (tmp_path / "record.md").exists()
