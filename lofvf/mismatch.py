import argparse
import hashlib
import math
import re
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from lofvf import config, evaluator, kits, ngspice
from lofvf.evaluator import CandidateError, Evaluator, EvaluatorError

BENCH = "mismatch"
YIELD_FIGURE = "mc.pass"
# each threshold is moved by this much either way, and the offset's slope taken between the two
SHIFT = 0.001

SKY130_GLOBAL = "continuous/models_global.spice"
SKY130_FETS = "continuous/models_fet.spice"
SKY130_MODELS = ("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8")
SWITCH = "mc_mm_switch"

TRANSISTOR = re.compile(r"^x(\S+)\s.*?\b(sky130_fd_pr__[np]fet_\w+)\b", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")
TOKEN = re.compile(r"\s*(?:(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(?![\w.])|([a-z_]\w*)|([-+*/(),]))")
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max}
SAMPLE = re.compile(r"^sample (\d+) vgs (\S+) delvto (\S+)$")


class MismatchError(RuntimeError):
    pass


# the kit's threshold mismatch, read from its statistical model files

def cards(text):
    """Cards of a spice file, continuation lines joined, comments dropped."""
    found = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise MismatchError(f"a continuation line opens the file: {stripped}")
            found[-1] += " " + stripped[1:]
        else:
            found.append(stripped)
    return found


def assignments(card):
    return {name.lower(): value.strip("{}").lower() for name, value in ASSIGNMENT.findall(card)}


def subcircuit(text, model):
    inside = None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == model:
            inside = []
        elif keyword == ".ends" and inside is not None:
            return inside
        elif inside is not None:
            inside.append(card)
    raise MismatchError(f"the kit's models hold no complete subcircuit {model}")


def names_in(expression):
    return {name for _, name, _ in tokens(expression) if name and name not in FUNCTIONS and name != "agauss"}


def tokens(expression):
    position = 0
    found = []
    while position < len(expression):
        match = TOKEN.match(expression, position)
        if not match or match.end() == position:
            if expression[position:].strip() == "":
                break
            raise MismatchError(f"cannot read the expression {expression!r} at {expression[position:position + 20]!r}")
        found.append(match.groups())
        position = match.end()
    return found


def evaluate(expression, values, draw):
    """Value of a kit expression, with every AGAUSS draw at draw standard deviations."""
    code = []
    for number, name, operator in tokens(expression):
        if number:
            code.append(number)
        elif operator:
            code.append(operator)
        elif name in FUNCTIONS or name == "agauss":
            code.append(name)
        else:
            code.append(repr(values(name)))
    scope = dict(FUNCTIONS, agauss=lambda nominal, spread, sigmas: nominal + spread * draw / sigmas)
    try:
        return float(eval(" ".join(code), {"__builtins__": {}}, scope))
    except (SyntaxError, TypeError, ZeroDivisionError, ValueError) as error:
        raise MismatchError(f"cannot evaluate {expression!r}: {error}") from None


@dataclass(frozen=True)
class Threshold:
    """The kit's threshold mismatch of one transistor model."""

    model: str
    coefficient: float
    parameters: dict
    expression: str
    matching: dict

    def sigma(self, width, length, mult=1.0):
        """Standard deviation of the threshold in V, from the kit's expression at this size."""
        fixed = {"w": width, "l": length, "mult": mult, SWITCH: 1.0, "mismatch_factor": 1.0}
        # names that the mismatch term does not multiply (corner shifts, process draws) take two
        # different fillers, and the term must come out the same with both
        terms = [self._value(fixed, 1.0, filler) - self._value(fixed, 0.0, filler) for filler in (0.5, 1.5)]
        if not math.isclose(terms[0], terms[1], rel_tol=1e-9, abs_tol=1e-15):
            raise MismatchError(f"{self.model}: the threshold mismatch depends on more than the device's size")
        return abs(terms[0])

    def _value(self, fixed, draw, filler):
        def values(name, seen=()):
            if name in fixed:
                return fixed[name]
            if name in self.matching:
                return self.matching[name]
            if name.startswith("sw_mm_"):
                raise MismatchError(f"{self.model}: the kit gives no matching constant {name}")
            if name in self.parameters and name not in seen:
                return evaluate(self.parameters[name], lambda inner: values(inner, seen + (name,)), draw)
            return filler

        return evaluate(self.expression, values, draw)


def matching_constants(text):
    """The kit's matching constants that are plain numbers."""
    values = {}
    for card in cards(text):
        if card.lower().startswith(".param"):
            for name, value in assignments(card).items():
                if name.startswith("sw_mm_"):
                    try:
                        values[name] = float(value)
                    except ValueError:
                        pass
    return values


def dependent(parameters, start):
    """Names among parameters whose value moves with the names in start."""
    moving = set(start)
    changed = True
    while changed:
        changed = False
        for name, expression in parameters.items():
            if name not in moving and names_in(expression) & moving:
                moving.add(name)
                changed = True
    return moving


def reached(parameters, expression):
    """Every name that an expression uses, directly or through parameters."""
    found = set()
    waiting = list(names_in(expression))
    while waiting:
        name = waiting.pop()
        if name in found:
            continue
        found.add(name)
        if name in parameters:
            waiting += names_in(parameters[name])
    return found


def read_threshold(model, fets_text, matching):
    body = subcircuit(fets_text, model)
    parameters = {}
    instance = {}
    models = {}
    for card in body:
        keyword = card.split()[0].lower()
        if keyword == ".param":
            parameters.update(assignments(card))
        elif keyword == ".model":
            models[card.split()[1].lower()] = assignments(card)
        elif keyword.startswith("m"):
            if instance:
                raise MismatchError(f"{model} holds more than one transistor")
            instance = assignments(card)
    if not instance:
        raise MismatchError(f"{model} holds no transistor")
    moving = dependent(parameters, {SWITCH})
    moved = sorted(name for name, expression in instance.items() if names_in(expression) & moving)
    moved += sorted(
        f"{card}.{name}" for card, entries in models.items()
        for name, expression in entries.items() if names_in(expression) & moving
    )
    if moved != ["delvto"]:
        raise MismatchError(
            f"{model}: the kit's mismatch moves {', '.join(moved) or 'nothing'}, and only a delvto is estimated"
        )
    constant = f"sw_mm_vth0_{model}"
    if constant not in reached(parameters, instance["delvto"]) or constant not in matching:
        raise MismatchError(f"the kit gives no threshold matching constant {constant} for the delvto of {model}")
    return Threshold(model, matching[constant], parameters, instance["delvto"], matching)


def kit_thresholds(short, models=SKY130_MODELS):
    """Threshold mismatch of each model, from the kit's continuous models."""
    if short != "sky130":
        raise MismatchError(f"no mismatch is read for {short} yet")
    combined = ngspice.pdk_root() / ngspice.SKY130_COMBINED
    texts = {}
    for relative in (SKY130_GLOBAL, SKY130_FETS):
        path = combined / relative
        if not path.is_file():
            raise MismatchError(f"{path} is not there")
        texts[relative] = path.read_text(errors="replace")
    matching = matching_constants(texts[SKY130_GLOBAL])
    if not matching:
        raise MismatchError(f"{combined / SKY130_GLOBAL} gives no matching constant")
    return {model: read_threshold(model, texts[SKY130_FETS], matching) for model in models}


# sensitivity bench: the mc bench's nominal figures, then the offset per threshold shift of each device

def transistors(netlist, cell=evaluator.CELL):
    found = []
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and (match := TRANSISTOR.match(line)):
            multiplier = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            if multiplier.get("m", "1") != "1" or multiplier.get("mult", "1") != "1":
                raise MismatchError(f"{netlist}: X{match[1]} has a multiplier, which the estimate does not take")
            found.append((match[1].lower(), match[2].lower()))
    if not found:
        raise MismatchError(f"{netlist} holds no transistor of {cell}")
    return found


def operating(label):
    return [
        "op",
        "if $sim_status = 0",
        "  let offset = v(out) - v(in)",
        f'  set {label} = "$&offset"',
        "else",
        f'  echo "the operating point with {label} thresholds failed, so the mismatch bench prints no figures"',
        "  quit 1",
        "end",
    ]


def bench_control(control, devices, instance=evaluator.INSTANCE):
    lines = list(control) + operating("nominal")
    paths = [(device, f"@m.{instance}.x{device}.m{model}") for device, model in devices]
    for device, path in paths:
        lines += [f"let current_{device} = abs({path}[id])", f"print current_{device}"]
    for device, path in paths:
        lines += [f"let delvto = {path}[delvto]", 'set delvto = "$&delvto"']
        lines.append(f"alter {path}[delvto] = $delvto + {SHIFT!r}")
        lines += operating("raised")
        lines.append(f"alter {path}[delvto] = $delvto - {SHIFT!r}")
        lines += operating("lowered")
        lines.append(f"alter {path}[delvto] = $delvto")
        lines += [f"let sensitivity_{device} = ($raised - $lowered) / {2 * SHIFT!r}", f"print sensitivity_{device}"]
    return lines


@dataclass(frozen=True)
class Contribution:
    device: str
    model: str
    sensitivity: float
    sigma_threshold: float

    @property
    def offset(self):
        """Standard deviation of the offset from this device alone, in mV."""
        return abs(self.sensitivity) * self.sigma_threshold


@dataclass(frozen=True)
class Row:
    name: str
    minimum: float
    samples: int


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
            row = Row(entry["name"], float(entry["min"]), int(entry["samples"]))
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
    """Offset sigma and predicted yield of one sizing at the yield corners, from threshold sensitivities."""

    def __init__(self, short, configuration, netlist, folder, jobs=1, root=None):
        self.root = Path(root) if root is not None else Path.cwd()
        loaded = configuration if isinstance(configuration, dict) else config.load(configuration, self.root)
        self.rows = yield_rows(loaded)
        self.corners = {corner.name: corner for corner in config.corners(loaded)}
        self.thresholds = kit_thresholds(short)
        if not Path(netlist).is_file():
            raise MismatchError(f"the netlist {netlist} is not there")
        self.devices = transistors(netlist)
        unknown = sorted({model for _, model in self.devices} - set(self.thresholds))
        if unknown:
            raise MismatchError(f"no threshold mismatch is read for {', '.join(unknown)}")
        benches = {entry.get("name"): entry for entry in loaded.get("bench", [])}
        if "mc" not in benches or not benches["mc"].get("deck"):
            raise MismatchError("the configuration has no mc bench deck")
        circuit, control = evaluator.split("mc", self.root / benches["mc"]["deck"])
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{BENCH}.sp"
        lines = [f"* offset per threshold shift of each device, generated by lofvf.mismatch from {benches['mc']['deck']}"]
        lines += circuit + [".control"] + bench_control(control, self.devices) + [".endc", ".end"]
        deck.write_text("\n".join(lines) + "\n")
        own = dict(loaded, bench=[{"name": BENCH, "deck": str(deck)}])
        self.evaluator = Evaluator(short, own, netlist, folder, jobs=jobs, root=self.root)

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
            missing = [f"sensitivity_{device}" for device, _ in self.devices if f"sensitivity_{device}" not in figures]
            missing += [key for key in ("gain", "rout_ohm", "offset_mv") if key not in figures]
            if missing:
                raise CandidateError(f"{name}: the mismatch bench printed no {', '.join(missing)}")
            contributions = tuple(
                Contribution(device, model, figures[f"sensitivity_{device}"],
                             1000 * self.thresholds[model].sigma(float(values[f"w_{device}"]),
                                                                 float(values[f"l_{device}"])))
                for device, model in self.devices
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
        return {device: figures[f"current_{device}"] for device, _ in self.devices}

    def close(self):
        self.evaluator.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# a lone device through the kit's own statistical models

def lone_deck(short, corner, options, model, width, length, fingers, current, samples):
    header = ngspice.corner_header(short, corner)
    switched = header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    if switched == header:
        raise MismatchError("the corner header does not switch mismatch off, so it cannot be switched on")
    pmos = "pfet" in model
    lines = [f"* {model} {width:g}/{length:g} um at {current:g} A, sampled by lofvf.mismatch"]
    lines += switched.splitlines()
    if options:
        lines.append(options)
    if pmos:
        lines += ["vs s 0 {vdd}", f"id g 0 {current!r}", f"xm g g s s {model} W={width!r} L={length!r} nf={fingers}"]
        sense = "v(s) - v(g)"
    else:
        lines += ["vs s 0 0", f"id 0 g {current!r}", f"xm g g s s {model} W={width!r} L={length!r} nf={fingers}"]
        sense = "v(g) - v(s)"
    lines += [
        ".control",
        "let sample = 1",
        f"repeat {samples}",
        "  setseed $&sample",
        "  reset",
        "  op",
        "  if $sim_status = 0",
        f"    let vgs = {sense}",
        f"    let delvto = @m.xm.m{model}[delvto]",
        "    echo sample $&sample vgs $&vgs delvto $&delvto",
        "  else",
        '    echo "the operating point of a sample failed"',
        "    quit 1",
        "  end",
        "  let sample = sample + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Sampled:
    """A lone device over seeds: spread of its delvto and of its VGS, and what delvto leaves unexplained."""

    samples: int
    threshold: float
    gate: float
    slope: float
    residual: float


def sampled_threshold(short, corner, options, model, width, length, fingers, current, samples, folder):
    """A diode-connected device at a fixed current over seeds 1 to samples, mismatch on."""
    folder = ngspice.prepare(folder, short)
    (folder / "lone.sp").write_text(lone_deck(short, corner, options, model, width, length, fingers, current, samples))
    try:
        ngspice.run(folder, "lone.sp", short)
    except ngspice.NgspiceError as error:
        raise MismatchError(f"the lone {model} did not run: {error}") from None
    values = {}
    for line in (folder / "ngspice.log").read_text(errors="replace").splitlines():
        match = SAMPLE.match(line.strip())
        if match:
            values[int(match[1])] = (float(match[2]), float(match[3]))
    if sorted(values) != list(range(1, samples + 1)):
        raise MismatchError(f"the lone {model} gave {len(values)} of {samples} samples")
    gates = [gate for gate, _ in values.values()]
    thresholds = [threshold for _, threshold in values.values()]
    if len(set(thresholds)) < samples // 2:
        raise MismatchError(f"the lone {model} gave the same delvto again and again, so no sample was drawn")
    # VGS against delvto by least squares; the residual is what the rest of the mismatch moves
    slope, intercept = statistics.linear_regression(thresholds, gates)
    residual = statistics.stdev(gate - slope * threshold - intercept for gate, threshold in zip(gates, thresholds))
    return Sampled(samples, statistics.stdev(thresholds), statistics.stdev(gates), slope, residual)


# recorded mc bench run of the sign-off

def read_sampled(path):
    text = Path(path).read_text()
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        figures[match[1]] = float(match[2])
    digest = re.search(r"^# netlist sha256 (\w+)", text, re.MULTILINE)
    if not digest or "offset_sigma_mv" not in figures or "samples" not in figures:
        raise MismatchError(f"{path} gives no netlist sha256, samples or offset_sigma_mv")
    return digest[1], figures


# run record

def record(path, command, estimator, estimates, thresholds_used, lone, sampled, seconds):
    first = next(iter(estimates.values()))
    lines = [
        "# Mismatch estimate",
        "",
        f"This record is written by `{command}` on the schematic netlist. For each yield corner it runs the mc bench's "
        "nominal operating point and AC points, then moves the threshold (the instance's delvto) of each transistor "
        f"by {1000 * SHIFT:g} mV either way and takes the slope of the offset, out - in at mid-input. The offset sigma is "
        "the root sum of squares of each slope times the device's threshold sigma. The predicted yield takes the "
        "offset as normal about the systematic offset at that corner; gain and rout are judged at their nominal "
        "values, since mismatch moves them little against their limits. The probability is that of at least the "
        "row's share of passes among its samples, drawn independently with the predicted yield.",
        "",
        "## Threshold mismatch of the kit",
        "",
        "Read from the kit's continuous models, `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice` "
        "(each model's delvto expression) and `models_global.spice` (its matching constant). For these three models "
        "the kit's mismatch moves the delvto of the transistor and nothing else: the deltox line is commented out, "
        "and no model card parameter carries MC_MM_SWITCH. The area is the total W times L, whatever the fingers. "
        "The lone device column is the standard deviation of VGS of a diode-connected device at the drain current "
        f"it has in the cell at {lone['corner']}, over {lone['samples']} seeds with MC_MM_SWITCH=1.",
        "",
        "| model | matching constant (mV um) | device | W x L (um) | sigma VT read (mV) | sigma VT x sqrt(WL) (mV um) | lone device, sampled (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for model, device, width, length, sigma in thresholds_used:
        sampled_sigma = lone["sigmas"].get(device)
        lines.append(
            f"| {model} | {1000 * estimator.thresholds[model].coefficient:.3f} | {device.upper()} | {width:g} x {length:g} "
            f"| {1000 * sigma:.3f} | {1000 * sigma * math.sqrt(width * length):.3f} "
            f"| {'' if sampled_sigma is None else f'{1000 * sampled_sigma:.3f}'} |"
        )
    lines += [
        "",
        "The kit also varies its poly resistors and the MIM capacitor. The capacitor carries no current at the "
        "operating point. A 1 % change of the body of RD moved the offset at tt_low by -0.015 mV and of RZ by "
        "less than 0.001 mV, against a body sigma of 0.6 % at 0.35 x 33 um, so the resistors are left out.",
        "",
        f"## Contributions at {first.corner}",
        "",
        "| device | model | offset per threshold shift (mV/mV) | sigma VT (mV) | offset sigma (mV) | share of variance |",
        "|---|---|---|---|---|---|",
    ]
    variance = first.sigma ** 2
    for item in sorted(first.contributions, key=lambda item: -item.offset):
        lines.append(
            f"| {item.device.upper()} | {item.model.removeprefix('sky130_fd_pr__')} | {item.sensitivity:+.3f} "
            f"| {item.sigma_threshold:.3f} | {item.offset:.3f} | {100 * item.offset ** 2 / variance:.1f} % |"
        )
    lines += [
        "",
        "## Estimate at each yield corner",
        "",
        "| corner | systematic offset (mV) | offset sigma (mV) | largest | gain | rout (ohm) | predicted yield | row | passes needed | probability |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for estimate in estimates.values():
        for row in estimate.rows:
            lines.append(
                f"| {estimate.corner} | {estimate.systematic:+.2f} | {estimate.sigma:.2f} | {estimate.largest.device.upper()} "
                f"| {estimate.gain:.4f} | {estimate.rout:.1f} | {100 * estimate.fraction:.4f} % | {row.name} "
                f"| {needed(row.minimum, row.samples)} of {row.samples} | {estimate.probability(row):.6f} |"
            )
    if sampled:
        corner, figures = sampled
        estimate = estimates[corner]
        ratio = estimate.sigma / figures["offset_sigma_mv"]
        lines += [
            "",
            "## Against the mc bench",
            "",
            f"`signoff sim signoff/fvf_sky130.toml mc --corner {corner} --samples {int(figures['samples'])} --schematic` "
            "on the same netlist (its figures are kept in tests/cases/mismatch/signoff_mc_tt_low.txt):",
            "",
            "| figure | estimate | mc bench |",
            "|---|---|---|",
            f"| offset sigma (mV) | {estimate.sigma:.3f} | {figures['offset_sigma_mv']:.3f} |",
            f"| offset mean (mV) | {estimate.systematic:.3f} | {figures['offset_mean_mv']:.3f} |",
            f"| gain | {estimate.gain:.5f} | {figures['gain_mean']:.5f}, sigma {figures['gain_sigma']:.6f} |",
            f"| rout (ohm) | {estimate.rout:.2f} | {figures['rout_mean_ohm']:.2f}, sigma {figures['rout_sigma_ohm']:.2f} |",
            f"| passing samples | {100 * estimate.fraction:.4f} % | {int(figures['passes'])} of {int(figures['samples'])} |",
            "",
            f"The estimate is {100 * (ratio - 1):+.1f} % off the sampled sigma. With {int(figures['samples'])} samples "
            f"the sampled sigma itself has a standard error of about {100 / math.sqrt(2 * (figures['samples'] - 1)):.1f} %.",
        ]
    lines += ["", f"The estimate took {seconds:.1f} s for {len(estimates)} corners, ngspice {ngspice.version()}.", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lofvf.mismatch")
    parser.add_argument("configuration")
    parser.add_argument("--kit", default=kits.DEFAULT)
    parser.add_argument("--netlist")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--folder", default="build/mismatch")
    parser.add_argument("--record")
    parser.add_argument("--sampled", help="a recorded mc bench run to set beside the estimate")
    parser.add_argument("--lone-samples", type=int, default=300)
    args = parser.parse_args(argv)

    try:
        short = kits.short(args.kit)
        netlist = args.netlist or f"build/netlist/{short}/fvf_follower.spice"
        started = time.perf_counter()
        with Estimator(short, args.configuration, netlist, args.folder, args.jobs) as estimator:
            estimates = estimator.estimate(corners=args.corner)
            seconds = time.perf_counter() - started
            if args.record:
                first = next(iter(estimates))
                values = estimator.evaluator.candidate({})
                used = []
                for device, model in estimator.devices:
                    width, length = float(values[f"w_{device}"]), float(values[f"l_{device}"])
                    used.append((model, device, width, length, estimator.thresholds[model].sigma(width, length)))
                currents = estimator.currents(first)
                loaded = config.load(args.configuration)
                lone = {"corner": first, "samples": args.lone_samples, "sigmas": {}}
                fingers = {size.device: int(float(size.default)) for size in estimator.evaluator.sizes if size.key == "nf"}
                # one device of each model, the largest contributor of its kind at the first corner
                chosen = {}
                for item in sorted(estimates[first].contributions, key=lambda item: -item.offset):
                    chosen.setdefault(item.model, item.device)
                for model, device in chosen.items():
                    width, length = float(values[f"w_{device}"]), float(values[f"l_{device}"])
                    lone["sigmas"][device] = sampled_threshold(
                        short, estimator.corners[first], config.spice_options(loaded), model, width, length,
                        fingers[device], currents[device], args.lone_samples, Path(args.folder) / "lone" / device)
                sampled = None
                if args.sampled:
                    digest, figures = read_sampled(args.sampled)
                    if digest != netlist_hash(netlist):
                        raise MismatchError(f"{args.sampled} was recorded on another netlist than {netlist}")
                    sampled = (first, figures)
                command = "python -m lofvf.mismatch " + " ".join(argv if argv is not None else sys.argv[1:])
                record(args.record, command, estimator, estimates, used, lone, sampled, seconds)
    except (kits.KitError, config.ConfigError, MismatchError, EvaluatorError, CandidateError,
            ngspice.NgspiceError, OSError) as error:
        print(f"mismatch: {' '.join(str(error).split())}", file=sys.stderr)
        return 2

    for estimate in estimates.values():
        top = estimate.largest
        print(f"{estimate.corner}: systematic {estimate.systematic:+.2f} mV, sigma {estimate.sigma:.2f} mV, "
              f"largest {top.device.upper()} {top.offset:.2f} mV, yield {100 * estimate.fraction:.3f} %, "
              + ", ".join(f"{row.name} {estimate.probability(row):.4f}" for row in estimate.rows))
    return 0


def netlist_hash(path):
    lines = [line for line in Path(path).read_text().splitlines(keepends=True) if not line.startswith("** sch_path:")]
    return hashlib.sha256("".join(lines).encode()).hexdigest()


if __name__ == "__main__":
    sys.exit(main())
