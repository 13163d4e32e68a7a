import math
from pathlib import Path

import pytest

from lofvf.checks import held, saturation
from lofvf.kit import config
from lofvf.simulate import evaluator
from lofvf.sizing import refine as sizing
from lofvf.spec import margins
from lofvf.spec.margins import Row
from lofvf.spec.sizing_spec import Variable


class Spec:
    # a pair whose fingers raise the gain and the current, and a length that lowers the current
    margins = {"gain": 0.02, "yield": 0.05}

    def sizes(self, values):
        return {"M1": {"W": 5.0 * values["pair.fingers"], "L": values["pair.length"], "nf": values["pair.fingers"]}}


VARIABLES = [Variable("pair.fingers", 2, 16, 1), Variable("pair.length", 0.5, 2.0, 0.01)]
ROWS = [Row("gain", "ac", "gain", low=0.90), Row("iq", "dc", "iq_ua", high=80.0)]


class Evaluation:
    def __init__(self, figures, failures=None):
        self.figures, self.failures = figures, failures or {}

    @property
    def failed(self):
        return bool(self.failures)


class Evaluator:
    def __init__(self, broken=()):
        self.broken = set(broken)
        self.calls = []

    def evaluate(self, parameters, corners=None):
        self.calls.append(dict(parameters))
        fingers, length = parameters["nf_m1"], parameters["l_m1"]
        if fingers in self.broken:
            return Evaluation({}, {"tt": {"ac": "did not converge"}})
        gain = 1 - 0.6 / fingers
        iq = 20 + 4 * fingers / length
        return Evaluation({name: {"ac": {"gain": gain}, "dc": {"iq_ua": iq}} for name in ("tt", "ff_hot")})


def iq(figures, parameters=None):
    return max(corner["dc"]["iq_ua"] for corner in figures.values())


def problem(evaluator):
    return sizing.Problem(Spec(), evaluator, ROWS, iq, 80.0, corners=["tt", "ff_hot"])


def test_parameters_follow_the_evaluator_names():
    assert sizing.parameters({"M1": {"W": 80.0, "L": 2.0, "nf": 16}, "RD": {"L": 33.0}}) == {
        "w_m1": 80.0, "l_m1": 2.0, "nf_m1": 16, "l_rd": 33.0
    }


def test_space_rounds_to_steps_and_bounds():
    space = sizing.Space(VARIABLES)
    assert space.values([0.0, 1.0]) == {"pair.fingers": 2, "pair.length": 2.0}
    assert space.values([1.2, -0.3]) == {"pair.fingers": 16, "pair.length": 0.5}
    assert space.values(space.point({"pair.fingers": 9, "pair.length": 1.23})) == {"pair.fingers": 9, "pair.length": 1.23}


@pytest.mark.parametrize(
    "worst, objective, feasible",
    [(0.001, 79.0, True), (-0.001, 20.0, False), (None, 20.0, False)],
)
def test_a_shortfall_outweighs_every_objective(worst, objective, feasible):
    assert (sizing.cost(worst, objective, 80.0) <= 1.0) == feasible


def test_feasible_candidates_rank_by_objective():
    assert sizing.cost(0.1, 40.0, 80.0) < sizing.cost(0.1, 60.0, 80.0)
    assert sizing.cost(-0.01, 40.0, 80.0) < sizing.cost(-0.02, 40.0, 80.0)


def test_row_just_past_its_margin_is_short():
    outcome = problem(Evaluator())({"pair.fingers": 8, "pair.length": 2.0})
    # gain 0.925 against 0.90 plus 2 %, 0.918
    assert outcome.worst.margin > 0
    outcome = problem(Evaluator())({"pair.fingers": 7, "pair.length": 2.0})
    # gain 0.914 falls short of 0.918
    assert outcome.worst.row == "gain" and outcome.worst.margin < 0


def test_failed_candidate_is_worst_never_zero():
    outcome = problem(Evaluator(broken={8}))({"pair.fingers": 8, "pair.length": 2.0})
    assert outcome.failed and outcome.worst is None
    assert outcome.cost == sizing.cost(margins.FAILED, math.inf, 80.0)
    assert outcome.cost > problem(Evaluator())({"pair.fingers": 2, "pair.length": 0.5}).cost


def test_refinement_meets_the_rows_and_lowers_the_current():
    start = {"pair.fingers": 4, "pair.length": 1.0}
    best, count = sizing.refine(problem(Evaluator()), sizing.Space(VARIABLES), start, seed=7, evaluations=60)
    assert count <= 60
    assert best.worst.margin >= 0
    assert best.objective < problem(Evaluator())({"pair.fingers": 8, "pair.length": 1.0}).objective


def test_same_seed_same_result():
    start = {"pair.fingers": 4, "pair.length": 1.0}
    first = sizing.refine(problem(Evaluator()), sizing.Space(VARIABLES), start, seed=3, evaluations=30)
    second = sizing.refine(problem(Evaluator()), sizing.Space(VARIABLES), start, seed=3, evaluations=30)
    assert first[0].values == second[0].values and first[1] == second[1]


def test_count_of_evaluations_is_a_cap():
    evaluator = Evaluator()
    start = {"pair.fingers": 4, "pair.length": 1.0}
    _, count = sizing.refine(problem(evaluator), sizing.Space(VARIABLES), start, seed=1, evaluations=5)
    assert count == 5 and len(evaluator.calls) == 5


def test_failed_candidates_do_not_end_the_refinement():
    start = {"pair.fingers": 4, "pair.length": 1.0}
    best, _ = sizing.refine(problem(Evaluator(broken={4})), sizing.Space(VARIABLES), start, seed=7, evaluations=40)
    assert not best.failed and best.worst.margin >= 0


@pytest.mark.parametrize("evaluations", [0, -1])
def test_no_evaluation_fails(evaluations):
    with pytest.raises(sizing.SizingError):
        sizing.refine(problem(Evaluator()), sizing.Space(VARIABLES), {"pair.fingers": 4, "pair.length": 1.0}, 1, evaluations)


def test_empty_space_fails():
    with pytest.raises(sizing.SizingError):
        sizing.Space([])


def test_progress_names_stage_count_and_margin(capsys):
    start = {"pair.fingers": 8, "pair.length": 1.0}
    sizing.refine(problem(Evaluator()), sizing.Space(VARIABLES), start, 1, 2, report=sizing.progress("refinement"))
    lines = capsys.readouterr().err.splitlines()
    assert lines[0].startswith("lofvf size: refinement 1 of 2, best worst margin +")
    assert lines[-1].startswith("lofvf size: refinement 2 of 2")


# candidate netlists and saturation margins on the follower

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "sky130" / "fvf_follower.spice"


# the hand-sized first cut, whose margins these tests know
FIRST_CUT = ROOT / "tests" / "cases" / "fvf_follower_sky130_first_cut.spice"


# the first cut has no level shift, so its roles lack M15 and M16
FIRST_CUT_ROLES = Path(__file__).resolve().parent / "cases" / "saturation" / "roles_first_cut.toml"


def parametrised(tmp_path, netlist=FIRST_CUT):
    if not netlist.is_file():
        raise AssertionError(f"{netlist} is not there; run make netlist KIT=sky130")
    text, sizes = evaluator.parametrise(netlist)
    path = tmp_path / "parametrised.spice"
    path.write_text(text)
    return path, {size.name: size.default for size in sizes}


def test_substituted_netlist_has_the_defaults(tmp_path):
    path, defaults = parametrised(tmp_path)
    plain = sizing.substituted(path, defaults, tmp_path / "plain.spice")
    assert saturation.transistors(plain) == saturation.transistors(FIRST_CUT)
    assert "XM1 m1d g out in sky130_fd_pr__pfet_01v8_lvt L=2.0 W=80.0 nf=16 m=1" in plain.read_text()
    path, defaults = parametrised(tmp_path, NETLIST)
    plain = sizing.substituted(path, defaults, tmp_path / "plain.spice")
    assert saturation.transistors(plain) == saturation.transistors(NETLIST)


def test_substituted_netlist_in_metres_on_sg13g2(tmp_path):
    path, defaults = parametrised(tmp_path, ROOT / "runs" / "topology_sg13g2.spice")
    plain = sizing.substituted(path, defaults, tmp_path / "plain.spice")
    assert saturation.transistors(plain) == saturation.transistors(ROOT / "runs" / "topology_sg13g2.spice")
    assert "XM1 m1d g out in sg13_lv_pmos w=60.0e-6 l=1.0e-6 ng=12 m=1" in plain.read_text()


def test_substituted_netlist_refuses_unknown_or_missing_sizes(tmp_path):
    path, defaults = parametrised(tmp_path)
    with pytest.raises(sizing.SizingError):
        sizing.substituted(path, {**defaults, "w_m99": 1.0}, tmp_path / "plain.spice")
    del defaults["w_m1"]
    with pytest.raises(sizing.SizingError, match="w_m1"):
        sizing.substituted(path, defaults, tmp_path / "plain.spice")


def test_saturation_margins_of_a_candidate(tmp_path):
    path, defaults = parametrised(tmp_path)
    configuration = config.load(ROOT / "signoff" / "fvf_sky130.toml", root=ROOT)
    ff_hot = config.corner(configuration, "ff_hot")
    roles = saturation.read_roles(FIRST_CUT_ROLES)
    check = sizing.Saturation("sky130", path, defaults, roles, [ff_hot], config.spice_options(configuration), tmp_path / "run")
    judged = {item.row: item for item in check({})}
    # M2C: 156 mV against 146 mV plus 50 mV, so 40 mV short of 196 mV
    assert judged["saturation M2C"].margin == pytest.approx(-0.040 / 0.196, abs=0.01)
    # VDS of M2C is its VSG less the drop of RD, so a wider M2C loses margin and a shorter RD gains it
    wider = {item.row: item for item in check({"M2C": {"W": 160.0, "L": 1.0, "nf": 32}})}
    shorter = {item.row: item for item in check({"RD": {"L": 20.0}})}
    assert wider["saturation M2C"].margin < judged["saturation M2C"].margin
    assert shorter["saturation M2C"].margin > judged["saturation M2C"].margin


def test_known_outcomes_count_and_are_not_simulated_again():
    evaluator = Evaluator()
    start = {"pair.fingers": 4, "pair.length": 1.0}
    first = problem(evaluator)(start)
    _, count = sizing.refine(problem(evaluator), sizing.Space(VARIABLES), start, seed=1, evaluations=3, known=[first])
    assert count == 3 and len(evaluator.calls) == 3
    assert evaluator.calls.count({"w_m1": 20.0, "l_m1": 1.0, "nf_m1": 4}) == 1


# binding and stretch items

def test_a_stretch_shortfall_sits_between_binding_shortfall_and_objective():
    met = sizing.cost(0.1, 79.0, 80.0)
    stretch_short = sizing.cost(0.1, 20.0, 80.0, stretch=-0.001)
    binding_short = sizing.cost(-0.001, 20.0, 80.0, stretch=0.5)
    assert met < stretch_short < binding_short
    assert sizing.cost(0.1, 20.0, 80.0, stretch=margins.FAILED) < binding_short


@pytest.mark.parametrize("order", ["smaller_first", "smaller_last"])
def test_stretch_shortfalls_rank_by_size(order):
    small, large = sizing.cost(0.1, 40.0, 80.0, stretch=-0.1), sizing.cost(0.1, 40.0, 80.0, stretch=-0.2)
    pair = [small, large] if order == "smaller_first" else [large, small]
    assert min(pair) == small


def test_a_met_stretch_item_leaves_the_objective_to_decide():
    assert sizing.cost(0.1, 40.0, 80.0, stretch=0.3) == sizing.cost(0.1, 40.0, 80.0)


class StretchConstraint:
    """A stretch item that is met only with more than eight fingers."""

    def __call__(self, sizes):
        fingers = sizes["M1"]["nf"]
        return [margins.Margin("saturation M2", "fs_hot", fingers, (fingers - 8.5) / 8.5, stretch=True)]


def test_stretch_item_does_not_set_the_worst_margin():
    outcome = sizing.Problem(Spec(), Evaluator(), ROWS, iq, 80.0, corners=["tt", "ff_hot"],
                             constraints=StretchConstraint())({"pair.fingers": 8, "pair.length": 2.0})
    assert outcome.worst.row == "gain" and outcome.worst.margin > 0
    assert outcome.stretch.row == "saturation M2" and outcome.stretch.margin < 0
    assert 1.0 <= outcome.cost < 2.0


def test_refinement_meets_a_stretch_item_when_it_can():
    start = {"pair.fingers": 8, "pair.length": 2.0}
    chosen = sizing.Problem(Spec(), Evaluator(), ROWS, iq, 80.0, corners=["tt", "ff_hot"], constraints=StretchConstraint())
    best, _ = sizing.refine(chosen, sizing.Space(VARIABLES), start, seed=7, evaluations=40)
    assert best.worst.margin >= 0 and best.stretch.margin >= 0


@pytest.mark.parametrize("fingers", [8, 9])
def test_printed_stretch_items_leave_the_cost_to_the_objective(fingers):
    values = {"pair.fingers": fingers, "pair.length": 2.0}
    printed = sizing.Problem(Spec(), Evaluator(), ROWS, iq, 80.0, corners=["tt", "ff_hot"],
                             constraints=StretchConstraint(), rank_stretch=False)(values)
    ranked = sizing.Problem(Spec(), Evaluator(), ROWS, iq, 80.0, corners=["tt", "ff_hot"],
                            constraints=StretchConstraint())(values)
    assert printed.stretch.row == "saturation M2"
    assert printed.cost == sizing.cost(printed.worst.margin, printed.objective, 80.0)
    assert printed.cost < 1.0
    # eight fingers leave the stretch item short, nine meet it
    assert (ranked.cost == printed.cost) == (fingers == 9)


def test_printed_stretch_items_let_the_objective_act():
    # the stretch item wants more fingers, and the current wants fewer
    start = {"pair.fingers": 12, "pair.length": 2.0}
    printed = sizing.Problem(Spec(), Evaluator(), ROWS, iq, 80.0, corners=["tt", "ff_hot"],
                             constraints=StretchConstraint(), rank_stretch=False)
    ranked = sizing.Problem(Spec(), Evaluator(), ROWS, iq, 80.0, corners=["tt", "ff_hot"],
                            constraints=StretchConstraint())
    best_printed, _ = sizing.refine(printed, sizing.Space(VARIABLES), start, seed=7, evaluations=40)
    best_ranked, _ = sizing.refine(ranked, sizing.Space(VARIABLES), start, seed=7, evaluations=40)
    assert best_printed.worst.margin >= 0 and best_ranked.stretch.margin >= 0
    assert best_printed.objective < best_ranked.objective
    assert best_printed.stretch.margin < 0


def test_first_steps_move_one_variable_each_within_the_cube():
    space = sizing.Space(VARIABLES)
    centre = space.point({"pair.fingers": 16, "pair.length": 1.0})
    vertices = sizing.first_steps(space, centre, 7)
    assert len(vertices) == 2
    for index, vertex in enumerate(vertices):
        moved = [position for position in range(2) if vertex[position] != centre[position]]
        assert moved == [index]
        assert 0.0 <= vertex[index] <= 1.0
    # fingers sit at their most, so their step goes down whatever the sign
    assert vertices[0][0] < centre[0]
    # two steps of one finger over a span of 14 are more than a tenth of it
    assert abs(vertices[0][0] - centre[0]) == pytest.approx(2 / 14)
    assert all((a == b).all() for a, b in zip(vertices, sizing.first_steps(space, centre, 7)))


def test_role_margins_at_a_stretch_corner_are_stretch_items(tmp_path):
    path, defaults = parametrised(tmp_path)
    configuration = config.load(ROOT / "signoff" / "fvf_sky130.toml", root=ROOT)
    corners = [config.corner(configuration, "tt_low"), config.corner(configuration, "fs_hot")]
    roles = saturation.read_roles(FIRST_CUT_ROLES)
    limits = held.read_limits(FIRST_CUT_ROLES)
    check = sizing.Saturation("sky130", path, defaults, roles, corners, config.spice_options(configuration),
                              tmp_path / "run", limits, stretch=["fs_hot"])
    judged = check({})
    assert {item.corner for item in judged if item.stretch} == {"fs_hot"}
    assert {item.corner for item in judged if not item.stretch} == {"tt_low"}
    rows = {item.row for item in judged if item.corner == "tt_low"}
    assert {"inversion CZ", "window MR", "saturation M2C"} <= rows
    # the first cut's M2C is short at fs_hot, which is a stretch corner, so the binding worst lies elsewhere
    assert margins.worst_stretch(judged).row == "saturation M2C"
    assert margins.worst(judged).corner == "tt_low"


def test_stretch_standing_sums_the_shortfalls():
    items = [margins.Margin("gain", "tt", 0.95, 0.05),
             margins.Margin("saturation M2", "fs_hot", 0.1, -0.1, stretch=True),
             margins.Margin("saturation M2C", "fs_hot", 0.1, -0.3, stretch=True),
             margins.Margin("yield_fs_hot", "fs_hot", 0.95, 0.2, stretch=True)]
    assert sizing.stretch_standing(items) == pytest.approx(-0.4)
    # mending the smaller shortfall alone is a step forward, which the least margin would not show
    mended = [items[0], margins.Margin("saturation M2", "fs_hot", 0.1, 0.01, stretch=True), items[2], items[3]]
    assert sizing.stretch_standing(mended) > sizing.stretch_standing(items)
    assert sizing.stretch_standing([items[0], items[3]]) == pytest.approx(0.2)
    assert sizing.stretch_standing([items[0]]) is None


def test_neighbours_move_one_variable_a_step_inside_its_bounds():
    space = sizing.Space(VARIABLES)
    found = sizing.neighbours(space, {"pair.fingers": 16, "pair.length": 1.0})
    # fingers at their most can only go down; the length moves by 5 % of its 1.5 um range either way
    assert found == [{"pair.fingers": 15, "pair.length": 1.0},
                     {"pair.fingers": 16, "pair.length": 1.08}, {"pair.fingers": 16, "pair.length": 0.92}]


def test_polishing_spends_the_count_left_and_keeps_the_best():
    evaluator = Evaluator()
    start = {"pair.fingers": 12, "pair.length": 1.0}
    best, count = sizing.refine(problem(evaluator), sizing.Space(VARIABLES), start, seed=2, evaluations=80)
    assert count == len(evaluator.calls) <= 80
    assert best.worst.margin >= 0
    # no single step from the finalist that meets the rows has a lower current
    for values in sizing.neighbours(sizing.Space(VARIABLES), best.values):
        outcome = problem(Evaluator())(values)
        assert outcome.cost >= best.cost


class Counting:
    """A problem that records the order of its candidates, each a pair that the cost ranks by closeness to 9."""

    def __init__(self):
        self.seen = []

    def __call__(self, values):
        self.seen.append(dict(values))
        distance = abs(values["pair.fingers"] - 9) + abs(values["pair.length"] - 1.5)
        worst = margins.Margin("gain", "tt", 0.95, 1.0 - distance)
        return sizing.Outcome(values, worst, 40.0, sizing.cost(worst.margin, 40.0, 80.0) + distance)


def test_simplex_spends_three_quarters_and_polishing_the_rest():
    chosen = Counting()
    _, count = sizing.refine(chosen, sizing.Space(VARIABLES), {"pair.fingers": 3, "pair.length": 0.6}, 1, 20)
    assert count == 20 == len(chosen.seen)
    # every candidate after the fifteenth is one step of one variable from a candidate seen before it
    for index in range(15, 20):
        earlier = chosen.seen[:index]
        assert any(chosen.seen[index] in sizing.neighbours(sizing.Space(VARIABLES), values) for values in earlier)


# the run record says what the spec could not check

def test_record_names_the_unchecked_cross_checks():
    from lofvf.sizing import record
    assert record.unchecked_lines(()) == []
    assert record.unchecked_lines(["finger counts not checked against a layout: not drawn"]) == [
        "Not checked: finger counts not checked against a layout: not drawn.", ""]
