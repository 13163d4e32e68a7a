import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from lofvf.checks.samples import (lone_devices, netlist_hash, read_sampled, sampled_corner, signoff_samples,
                                  write_sampled)
from lofvf.kit import config, kits, models, ngspice
from lofvf.kit.models import MismatchError
from lofvf.simulate import evaluator
from lofvf.simulate.evaluator import CandidateError, Evaluator, EvaluatorError

BENCH = "mismatch"
YIELD_FIGURE = "mc.pass"
# the bench moves each threshold by SHIFT volts and each resistance by the share STEP, either way,
# and takes the offset's slope between the two
SHIFT = 0.001
STEP = 0.01
# a term under this share of the offset variance is counted in the record but not listed
MINOR = 0.001
# operating-point name of the drain current in each kit's transistor models
CURRENT = {"sky130": "id", "sg13g2": "ids"}


# sensitivity bench: the mc bench's nominal figures, then the offset per shift of each mismatch term

def kit_devices(netlist, cell=evaluator.CELL):
    """Device name, model and kind of every kit device of the cell; capacitors are left out."""
    found = []
    for line in ngspice.cell_lines(netlist, cell):
        words = line.split()
        if match := ngspice.DEVICE.match(line):
            model = match[2].lower()
            kind, _ = ngspice.device_kind(model)
            if kind is None:
                raise MismatchError(f"{netlist}: no mismatch is known for {model} of X{match[1]}")
            given = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            if given.get("m", "1") != "1" or given.get("mult", "1") != "1":
                raise MismatchError(f"{netlist}: X{match[1]} has a multiplier, which the estimate does not take")
            if given.get("b", "0") != "0":
                raise MismatchError(f"{netlist}: X{match[1]} has bends, which the estimate does not take")
            if kind != "cap":
                found.append((match[1].lower(), model, kind))
    if not any(kind == "fet" for _, _, kind in found):
        raise MismatchError(f"{netlist} holds no transistor of {cell}")
    return found


def figure(device, term):
    return f"sensitivity_{device}" if term.threshold else f"sensitivity_{device}_{term.element.replace('.', '_')}"


def operating(label):
    return [
        "op",
        "if $sim_status = 0",
        "  let offset = v(out) - v(in)",
        f'  set {label} = "$&offset"',
        "else",
        f'  echo "the operating point with {label} parameters failed, so the mismatch bench prints no figures"',
        "  quit 1",
        "end",
    ]


def moved(path, raised, lowered):
    lines = [f"let moved = {path}", 'set moved = "$&moved"', f"alter {path} = {raised.format('$moved')}"]
    lines += operating("raised")
    lines.append(f"alter {path} = {lowered.format('$moved')}")
    lines += operating("lowered")
    lines.append(f"alter {path} = $moved")
    return lines


def parameter_path(instance, device, moves):
    """The path of an instance parameter below a device, led by the letter of the element that holds it."""
    element = moves.split("[", 1)[0].rsplit(".", 1)[-1]
    if not element or "[" not in moves:
        raise MismatchError(f"the term moves {moves!r}, which names no element and parameter")
    return f"@{element[0]}.{instance}.x{device}.{moves}"


def bench_control(control, devices, terms, instance=evaluator.INSTANCE):
    lines = list(control) + operating("nominal")
    for device, model, kind in devices:
        if kind == "fet":
            current = CURRENT[ngspice.kit_of(model)]
            lines += [f"let current_{device} = abs({ngspice.device_path(instance, device, model)}[{current}])",
                      f"print current_{device}"]
    for device, model, kind in devices:
        for term in terms[model]:
            path = parameter_path(instance, device, term.moves)
            if term.threshold:
                lines += moved(path, f"{{}} + {SHIFT!r}", f"{{}} - {SHIFT!r}")
                step = 2 * SHIFT
            else:
                lines += moved(path, f"{{}} * {1 + STEP!r}", f"{{}} * {1 - STEP!r}")
                step = 2 * STEP
            name = figure(device, term)
            lines += [f"let {name} = ($raised - $lowered) / {step!r}", f"print {name}"]
    return lines


@dataclass(frozen=True)
class Contribution:
    device: str
    model: str
    element: str
    sensitivity: float
    sigma: float
    relative: bool = False

    @property
    def offset(self):
        """Standard deviation of the offset from this term alone, in mV."""
        return 1000 * abs(self.sensitivity * self.sigma)


@dataclass(frozen=True)
class Row:
    name: str
    minimum: float
    samples: int
    stretch: bool = False


@dataclass(frozen=True)
class Estimate:
    corner: str
    systematic: float
    limit: float
    gain: float
    gain_limit: float
    rout: float
    rout_limit: float
    contributions: tuple
    rows: tuple

    @property
    def sigma(self):
        return math.sqrt(sum(item.offset ** 2 for item in self.contributions))

    @property
    def threshold_sigma(self):
        return math.sqrt(sum(item.offset ** 2 for item in self.contributions if not item.relative))

    @property
    def largest(self):
        return largest(self.contributions)

    @property
    def fraction(self):
        """Predicted share of passing samples; gain and rout are judged at their nominal values."""
        if self.gain < self.gain_limit or self.rout > self.rout_limit:
            return 0.0
        return offset_yield(self.systematic, self.sigma, self.limit)

    def probability(self, row):
        return pass_probability(self.fraction, row.samples, row.minimum)

    def meets(self, row):
        return self.fraction >= row.minimum


def largest(contributions):
    if not contributions:
        raise MismatchError("no contribution to compare")
    return max(contributions, key=lambda item: item.offset)


def normal(value):
    return 0.5 * (1 + math.erf(value / math.sqrt(2)))


def offset_yield(mean, sigma, limit):
    """Share of samples with |offset| <= limit for a normal offset of this mean and sigma."""
    if not (sigma > 0 and math.isfinite(sigma)):
        raise MismatchError(f"an offset sigma of {sigma} gives no yield")
    return normal((limit - mean) / sigma) - normal((-limit - mean) / sigma)


def needed(minimum, samples):
    return math.ceil(round(minimum * samples, 9))


def pass_probability(fraction, samples, minimum):
    """Probability that samples draws with this pass fraction pass the row's minimum mean."""
    if not 0 <= fraction <= 1:
        raise MismatchError(f"a pass fraction of {fraction} is not a probability")
    least = needed(minimum, samples)
    return sum(math.comb(samples, count) * fraction ** count * (1 - fraction) ** (samples - count)
               for count in range(least, samples + 1))


def yield_rows(configuration):
    """The mismatch yield rows of each corner that one names."""
    names = [corner.name for corner in config.corners(configuration)]
    rows = {}
    for entry in configuration.get("spec", []):
        if entry.get("figure") != YIELD_FIGURE:
            continue
        if entry.get("statistic", "mean") != "mean":
            raise MismatchError(f"row {entry.get('name')} takes the {entry['statistic']} of its samples, not the mean")
        try:
            row = Row(entry["name"], float(entry["min"]), int(entry["samples"]), bool(entry.get("stretch", False)))
        except (KeyError, TypeError, ValueError):
            raise MismatchError(f"row {entry.get('name', '?')} gives no min or samples") from None
        for corner in entry.get("corners", names):
            if corner not in names:
                raise MismatchError(f"row {row.name} names the corner {corner}, which the configuration lacks")
            rows.setdefault(corner, []).append(row)
    if not rows:
        raise MismatchError(f"the configuration has no {YIELD_FIGURE} row")
    return {name: tuple(rows[name]) for name in names if name in rows}


def limits(corner):
    try:
        return (1000 * float(corner.params["pass_offset"]), float(corner.params["pass_gain"]),
                float(corner.params["pass_rout"]))
    except KeyError as error:
        raise MismatchError(f"corner {corner.name} gives no {error.args[0]}") from None


class Estimator:
    """Offset sigma and predicted yield of one sizing at the yield corners, from the offset's sensitivities."""

    def __init__(self, short, configuration, netlist, folder, jobs=1, root=None):
        self.root = Path(root) if root is not None else Path.cwd()
        loaded = configuration if isinstance(configuration, dict) else config.load(configuration, self.root)
        self.rows = yield_rows(loaded)
        self.corners = {corner.name: corner for corner in config.corners(loaded)}
        if not Path(netlist).is_file():
            raise MismatchError(f"the netlist {netlist} is not there")
        self.devices = kit_devices(netlist)
        self.terms = models.read_kit(short, sorted({model for _, model, kind in self.devices if kind == "fet"}),
                              sorted({model for _, model, kind in self.devices if kind == "res"}))
        benches = {entry.get("name"): entry for entry in loaded.get("bench", [])}
        if "mc" not in benches or not benches["mc"].get("deck"):
            raise MismatchError("the configuration has no mc bench deck")
        circuit, control = evaluator.split("mc", self.root / benches["mc"]["deck"])
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{BENCH}.sp"
        lines = [f"* offset per mismatch term of each device, generated by lofvf.checks.mismatch from {benches['mc']['deck']}"]
        lines += circuit + [".control"] + bench_control(control, self.devices, self.terms) + [".endc", ".end"]
        deck.write_text("\n".join(lines) + "\n")
        own = dict(loaded, bench=[{"name": BENCH, "deck": str(deck)}])
        self.evaluator = Evaluator(short, own, netlist, folder, jobs=jobs, root=self.root)

    def sizes_of(self, values, device, kind):
        model = next(model for name, model, _ in self.devices if name == device)
        _, keys = ngspice.device_kind(model)
        return {key.lower(): float(values[f"{key.lower()}_{device}"]) for key in keys if key.lower() in models.LENGTHS}

    def estimate(self, sizes=None, corners=None):
        """Estimate at each corner, by corner name; a failed simulation raises CandidateError."""
        names = list(self.rows) if corners is None else list(corners)
        unknown = [name for name in names if name not in self.corners]
        if unknown:
            raise MismatchError(f"no corner named {', '.join(unknown)}")
        values = self.evaluator.candidate(sizes or {})
        result = self.evaluator.evaluate(sizes or {}, names, [BENCH])
        if result.failed:
            corner, benches = next(iter(result.failures.items()))
            raise CandidateError(f"{corner}: {benches[BENCH]}")
        estimates = {}
        for name in names:
            figures = result.figures[name][BENCH]
            wanted = [figure(device, term) for device, model, _ in self.devices for term in self.terms[model]]
            missing = [key for key in wanted + ["gain", "rout_ohm", "offset_mv"] if key not in figures]
            if missing:
                raise CandidateError(f"{name}: the mismatch bench printed no {', '.join(missing)}")
            contributions = tuple(
                Contribution(device, model, term.element, figures[figure(device, term)],
                             term.sigma(self.sizes_of(values, device, kind)), term.relative)
                for device, model, kind in self.devices for term in self.terms[model]
            )
            limit, gain_limit, rout_limit = limits(self.corners[name])
            estimates[name] = Estimate(name, figures["offset_mv"], limit, figures["gain"], gain_limit,
                                       figures["rout_ohm"], rout_limit, contributions, self.rows.get(name, ()))
        return estimates

    def currents(self, corner, sizes=None):
        result = self.evaluator.evaluate(sizes or {}, [corner], [BENCH])
        if result.failed:
            raise CandidateError(result.failures[corner][BENCH])
        figures = result.figures[corner][BENCH]
        return {device: figures[f"current_{device}"] for device, _, kind in self.devices if kind == "fet"}

    def close(self):
        self.evaluator.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# run record

def short_name(model):
    return model.removeprefix("sky130_fd_pr__")


def shown(item):
    """Sensitivity and sigma of a contribution in the units of the record: mV/mV and mV, or mV/% and %."""
    if item.relative:
        return f"{10 * item.sensitivity:+.4f} mV/%", f"{100 * item.sigma:.3f} %"
    return f"{item.sensitivity:+.3f} mV/mV", f"{1000 * item.sigma:.3f} mV"


MOVES = {
    "sky130": f"a transistor's threshold (its instance delvto) by {1000 * SHIFT:g} mV and a resistor's sheet "
              f"resistance by {100 * STEP:g} %",
    "sg13g2": f"a transistor's threshold (its instance delvto) by {1000 * SHIFT:g} mV and its factuo, W and L by "
              f"{100 * STEP:g} %, and a resistor's length by {100 * STEP:g} %, which moves its body resistance as "
              "each of its three draws does",
}


def record(path, command, configuration, estimator, estimates, lone, recorded, seconds, failed=None):
    """The run record; recorded holds a corner, the file it was kept in and its figures for each mc bench run, and
    failed the message of each corner that could not be estimated."""
    values = estimator.evaluator.candidate({})
    short = estimator.evaluator.short
    lines = [
        "# Mismatch estimate",
        "",
        f"Generated by `{command}` on the schematic netlist. For each yield corner the bench runs the mc bench's "
        "nominal operating point and AC points, then moves each mismatch term of each device either way, "
        f"{MOVES[short]}, and takes the slope of the offset, out - in at mid-input. The offset sigma is the root "
        "sum of squares of each slope times the term's sigma. The predicted yield takes the offset as normal about "
        "the systematic offset at that corner; gain and rout are taken at their nominal values, and a corner whose "
        "nominal gain or rout fails has no yield. The probability is that of at least the row's share of passes "
        "among its samples, each passing with the predicted yield.",
        "",
    ]
    lines += kit_section(estimator, values) if short == "sky130" else drawn_kit_section(estimator, values)
    lines += lone_section(estimator, values, lone)
    lines += contributions_section(next(iter(estimates.values())))
    lines += estimates_section(estimates)
    for run in recorded:
        if run[0] in estimates:
            lines += recorded_section(configuration, estimates, run)
    if failed:
        lines += ["", "## Corners not estimated", "",
                  "The bench failed at these corners, each with the first line of trouble that ngspice printed.", "",
                  "| corner | message |", "|---|---|"]
        lines += [f"| {corner} | {message} |" for corner, message in failed.items()]
        kept = [source for corner, source, _ in recorded if corner in failed]
        if kept:
            lines += ["", f"So the sampled runs kept in {' and '.join(f'`{source}`' for source in kept)} have no "
                          "estimate beside them."]
    lines += ["", f"The estimate took {seconds:.1f} s for {len(estimates)} corners, with {ngspice.version()}.", ""]
    Path(path).write_text("\n".join(lines))


def kit_section(estimator, values):
    lines = [
        "## Mismatch of the kit",
        "",
        f"Read from the kit's continuous models under `$PDK_ROOT/{ngspice.SKY130_COMBINED}`: the expressions in "
        f"`{models.SKY130_FETS}`, `{models.SKY130_RESISTORS}` and `{models.SKY130_RESISTOR_CELLS}`, and the matching "
        f"constants in `{models.SKY130_GLOBAL}`. In these transistor models the kit's mismatch moves delvto and nothing "
        "else (the deltox line is commented out, and no model card parameter carries MC_MM_SWITCH); the area is the "
        "total W times L, whatever the fingers. In the high-resistance poly it moves the sheet resistance of the body "
        "and of the head, each with its own draw. The MIM capacitor carries no current at the operating point, so it "
        "is left out.",
        "",
        "| device | model | term | matching constant | size (um) | sigma | sigma x sqrt(area) |",
        "|---|---|---|---|---|---|---|",
    ]
    for device, model, kind in estimator.devices:
        sizes = estimator.sizes_of(values, device, kind)
        for term in estimator.terms[model]:
            sigma = term.sigma(sizes)
            if term.threshold:
                area = sizes["w"] * sizes["l"]
                lines.append(
                    f"| {device.upper()} | {short_name(model)} | delvto | {1000 * term.coefficient:.3f} mV um "
                    f"| {sizes['w']:g} x {sizes['l']:g} | {1000 * sigma:.3f} mV "
                    f"| {1000 * sigma * math.sqrt(area):.3f} mV um |"
                )
            else:
                lines.append(
                    f"| {device.upper()} | {short_name(model)} | {term.element} | {100 * term.coefficient:.2f} % "
                    f"| L {sizes['l']:g} | {100 * sigma:.3f} % | |"
                )
    return lines + [
        "",
        "The kit's nfet_01v8 multiplies its threshold draw by a factor that depends on W and L, so its sigma "
        "times sqrt(area) is above its matching constant.",
        "",
    ]


def drawn_kit_section(estimator, values):
    transistors = list(models.sg13g2_texts(*models.SG13G2_TRANSISTORS))
    resistors = list(models.sg13g2_texts(*models.SG13G2_RESISTORS))
    lines = [
        "## Mismatch of the kit",
        "",
        f"Read from the mismatch sections of the kit's corner libraries under `$PDK_ROOT/{ngspice.SG13G2_MODELS}`: "
        f"`{' '.join(models.SG13G2_TRANSISTORS)}` includes {' and '.join(f'`{name}`' for name in transistors)}, and "
        f"`{' '.join(models.SG13G2_RESISTORS)}` includes {' and '.join(f'`{name}`' for name in resistors)}. Every "
        "mismatch section of each library includes the same files, so the draws are the same at every process "
        "corner. A transistor draws four parameters on its instance line with AGAUSS: delvto and factuo (the "
        "mobility factor) with a sigma of their constant over sqrt(m W L), and W and L with a fixed sigma whatever "
        "the size. W is the total width, and the fingers do not enter. A resistor is an r3_cmc device with "
        "sw_mman=1 that draws its numbers of standard deviations nsmm_rsh, nsmm_w and nsmm_l, and the model works "
        "out the sigmas from its card (smm_rsh over sqrt(m W L) in % of the sheet resistance, smm_w over sqrt(m L) "
        "and smm_l over sqrt(m W) in um), on the W and L that the subcircuit passes to it "
        f"(`$PDK_ROOT/{models.R3_CMC_SOURCE}`). The MIM capacitor carries no current at the operating point, so it "
        "is left out.",
        "",
        "| model | term | kit constant | name |",
        "|---|---|---|---|",
    ]
    for model in sorted(estimator.terms):
        for term in estimator.terms[model]:
            lines.append(f"| {model} | {term.element} | {constant_shown(term)} | {term.constant} |")
    lines += [
        "",
        "| device | model | size (um) | threshold sigma (mV) | sigmas of the other terms |",
        "|---|---|---|---|---|",
    ]
    for device, model, kind in estimator.devices:
        sizes = estimator.sizes_of(values, device, kind)
        threshold = next((f"{1000 * term.sigma(sizes):.3f}" for term in estimator.terms[model] if term.threshold), "")
        others = ", ".join(f"{term.element} {100 * term.sigma(sizes):.3f} %"
                           for term in estimator.terms[model] if term.relative)
        lines.append(f"| {device.upper()} | {model} | {sizes['w']:g} x {sizes['l']:g} | {threshold} | {others} |")
    return lines + [
        "",
        "The resistors draw GAUSS(1, 1, 1), whose mean is one standard deviation, not zero, so every resistor "
        "in a mismatch run sits one sigma off its nominal value on average. That moves the mean offset of the "
        "samples by the sum of the resistor terms' offsets, each with its sign, and leaves the spread alone.",
        "",
    ]


def constant_shown(term):
    """The kit's constant of a term in its own unit."""
    if term.element == "delvto":
        return f"{1000 * term.coefficient:.3f} mV um"
    if term.element == "factuo":
        return f"{100 * term.coefficient:.3f} % um"
    if term.element == "rsh":
        return f"{term.coefficient:.2f} % um"
    if term.constant.startswith("smm_"):
        return f"{term.coefficient:g} um^1.5"
    return f"{1e9 * term.coefficient:g} nm"


def lone_section(estimator, values, lone):
    drawn = any(sampled.spreads for sampled in lone["results"].values())
    if drawn:
        fitted = ("The slope and what is left unexplained come from a least-squares fit of VGS on every drawn "
                  "parameter of the sample (delvto, factuo, W and L); a residual at the 1 uV resolution of the printed "
                  "figures means that these are all that the kit's mismatch moves.")
    else:
        fitted = ("The slope and what is left unexplained come from a least-squares line of VGS against the sample's "
                  "delvto; a residual at the 1 uV resolution of the printed figures means that the threshold is all "
                  "that the kit's mismatch moves.")
    switch = "the kit's mismatch sections" if drawn else "MC_MM_SWITCH=1"
    lines = [
        "## Against the kit's own statistical models",
        "",
        f"One device of each transistor model, diode-connected at the drain current it has in the cell at "
        f"{lone['corner']}, over seeds 1 to {lone['samples']} with {switch}. {fitted}",
        "",
        "| device | model | sigma read (mV) | sampled delvto sigma (mV) | sampled VGS sigma (mV) | dVGS/dVT "
        "| VGS left unexplained (uV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for device, sampled in lone["results"].items():
        model = next(model for name, model, _ in estimator.devices if name == device)
        sigma = estimator.terms[model][0].sigma(estimator.sizes_of(values, device, "fet"))
        lines.append(
            f"| {device.upper()} | {short_name(model)} | {1000 * sigma:.3f} | {1000 * sampled.threshold:.3f} "
            f"| {1000 * sampled.gate:.3f} | {sampled.slope:+.3f} | {1e6 * sampled.residual:.2f} |"
        )
    if drawn:
        lines += ["", "| device | term | sigma read | sampled sigma |", "|---|---|---|---|"]
        for device, sampled in lone["results"].items():
            model = next(model for name, model, _ in estimator.devices if name == device)
            sizes = estimator.sizes_of(values, device, "fet")
            for term, (element, spread) in zip(estimator.terms[model][1:], sampled.spreads):
                read = 100 * term.sigma(sizes)
                lines.append(f"| {device.upper()} | {element} | {read:.4f} % | {100 * spread:.4f} % |")
    for device, sampled in lone["results"].items():
        if abs(abs(sampled.slope) - 1) > 0.05:
            lines += [
                "",
                f"VGS of {device.upper()} moves {abs(sampled.slope):.2f} mV per mV of delvto, so a source in "
                "series with its gate, which moves VGS, would put its offset per threshold shift "
                f"{100 * (1 / abs(sampled.slope) - 1):.0f} % high. "
                "The bench moves delvto itself, as the kit's mismatch does.",
            ]
    return lines + [""]


def contributions_section(first):
    lines = [
        f"## Contributions at {first.corner}",
        "",
        "| device | model | term | offset per shift | sigma | offset sigma (mV) | share of variance |",
        "|---|---|---|---|---|---|---|",
    ]
    variance = first.sigma ** 2
    ordered = sorted(first.contributions, key=lambda item: -item.offset)
    shown_items = [item for item in ordered if item.offset ** 2 >= MINOR * variance]
    if len(ordered) - len(shown_items) <= 1:
        shown_items = ordered
    for item in shown_items:
        sensitivity, sigma = shown(item)
        lines.append(
            f"| {item.device.upper()} | {short_name(item.model)} | {item.element} | {sensitivity} | {sigma} "
            f"| {item.offset:.3f} | {100 * item.offset ** 2 / variance:.2f} % |"
        )
    rest = ordered[len(shown_items):]
    if rest:
        share = sum(item.offset ** 2 for item in rest) / variance
        lines += ["", f"The other {len(rest)} terms, each under {100 * MINOR:g} % of the variance, hold "
                      f"{100 * share:.2f} % of it together."]
    return lines + [""]


def estimates_section(estimates):
    lines = [
        "## Estimate at each yield corner",
        "",
        "| corner | systematic offset (mV) | offset sigma, thresholds only (mV) | offset sigma (mV) | largest | gain "
        "| rout (ohm) | predicted yield | row | passes needed | probability |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for estimate in estimates.values():
        for row in estimate.rows:
            lines.append(
                f"| {estimate.corner} | {estimate.systematic:+.2f} | {estimate.threshold_sigma:.3f} | {estimate.sigma:.3f} "
                f"| {estimate.largest.device.upper()} | {estimate.gain:.4f} | {estimate.rout:.1f} "
                f"| {100 * estimate.fraction:.3f} % | {row.name} | {needed(row.minimum, row.samples)} of {row.samples} "
                f"| {estimate.probability(row):.4f} |"
            )
    return lines


def recorded_section(configuration, estimates, recorded):
    corner, source, figures = recorded
    estimate = estimates[corner]
    ratio = estimate.sigma / figures["offset_sigma_mv"]
    return [
        "",
        f"## Against the mc bench, {int(figures['samples'])} samples at {corner}",
        "",
        f"`signoff sim {configuration} mc --corner {corner} --samples {int(figures['samples'])} --schematic` "
        f"on the same netlist, as kept in `{source}`:",
        "",
        "| figure | estimate | mc bench |",
        "|---|---|---|",
        f"| offset sigma (mV) | {estimate.sigma:.3f} | {figures['offset_sigma_mv']:.3f} |",
        f"| offset mean (mV) | {estimate.systematic:.3f} | {figures['offset_mean_mv']:.3f} |",
        f"| gain | {estimate.gain:.5f} | {figures['gain_mean']:.5f}, sigma {figures['gain_sigma']:.6f} |",
        f"| rout (ohm) | {estimate.rout:.2f} | {figures['rout_mean_ohm']:.2f}, sigma {figures['rout_sigma_ohm']:.2f} |",
        f"| passing samples | {100 * estimate.fraction:.3f} % | {int(figures['passes'])} of {int(figures['samples'])} |",
        "",
        f"The estimate is {100 * (ratio - 1):+.1f} % off the sampled sigma, whose own standard error with "
        f"{int(figures['samples'])} samples is about {100 / math.sqrt(2 * (figures['samples'] - 1)):.1f} %.",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lofvf.checks.mismatch")
    parser.add_argument("configuration")
    parser.add_argument("--kit", default=kits.DEFAULT)
    parser.add_argument("--netlist")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--folder", default="build/mismatch")
    parser.add_argument("--record")
    parser.add_argument("--sampled", action="append", default=[],
                        help="a recorded mc bench run to set beside the estimate at its corner, once for each run")
    parser.add_argument("--keep-sampled", metavar="FOLDER",
                        help="write the mc samples of this signoff sim run to the one --sampled file, and stop")
    parser.add_argument("--lone-samples", type=int, default=300)
    args = parser.parse_args(argv)
    command = "python -m lofvf.checks.mismatch " + " ".join(argv if argv is not None else sys.argv[1:])

    try:
        short = kits.short(args.kit)
        netlist = args.netlist or f"build/netlist/{short}/fvf_follower.spice"
        recorded = []
        if args.keep_sampled:
            if len(args.sampled) != 1 or not args.corner or len(args.corner) != 1:
                raise MismatchError("--keep-sampled needs one --sampled file to write and one --corner")
            samples = signoff_samples(args.keep_sampled, args.corner[0])
            write_sampled(args.sampled[0], command, args.configuration, args.corner[0], netlist, samples)
            print(f"{args.sampled[0]}: {len(samples)} samples at {args.corner[0]}")
            return 0
        for sampled in args.sampled:
            digest, figures = read_sampled(sampled)
            if digest != netlist_hash(netlist):
                raise MismatchError(f"{sampled} was recorded on another netlist than {netlist}")
            recorded.append((sampled_corner(sampled), sampled, figures))
        started = time.perf_counter()
        with Estimator(short, args.configuration, netlist, args.folder, args.jobs) as estimator:
            # a corner that fails is reported and recorded, and the others are estimated all the same
            estimates, failed = {}, {}
            for corner in args.corner or list(estimator.rows):
                try:
                    estimates.update(estimator.estimate(corners=[corner]))
                except CandidateError as error:
                    failed[corner] = " ".join(str(error).split()).removeprefix(f"{corner}: ")
            seconds = time.perf_counter() - started
            if args.record and estimates:
                first = next(iter(estimates.values()))
                options = config.spice_options(config.load(args.configuration))
                lone = lone_devices(estimator, first, args.lone_samples, options, args.folder)
                unestimated = [corner for corner, _, _ in recorded if corner not in estimates and corner not in failed]
                if unestimated:
                    raise MismatchError(f"a recorded run is at {unestimated[0]}, which is not estimated here")
                record(args.record, command, args.configuration, estimator, estimates, lone, recorded, seconds, failed)
    except (kits.KitError, config.ConfigError, MismatchError, EvaluatorError, CandidateError,
            ngspice.NgspiceError, OSError) as error:
        print(f"mismatch: {' '.join(str(error).split())}", file=sys.stderr)
        return 2

    for estimate in estimates.values():
        top = estimate.largest
        print(f"{estimate.corner}: systematic {estimate.systematic:+.2f} mV, sigma {estimate.sigma:.2f} mV "
              f"({estimate.threshold_sigma:.2f} from thresholds), largest {top.device.upper()} {top.offset:.2f} mV, "
              f"yield {100 * estimate.fraction:.3f} %, "
              + ", ".join(f"{row.name} {estimate.probability(row):.4f}" for row in estimate.rows))
    for corner, message in failed.items():
        print(f"mismatch: {corner} cannot be estimated: {message}", file=sys.stderr)
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
