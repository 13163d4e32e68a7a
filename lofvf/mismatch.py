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
# the bench moves each threshold by SHIFT volts and each resistance by the share STEP, either way,
# and takes the offset's slope between the two
SHIFT = 0.001
STEP = 0.01

SKY130_GLOBAL = "continuous/models_global.spice"
SKY130_FETS = "continuous/models_fet.spice"
SKY130_RESISTORS = "continuous/models_resistors.spice"
SKY130_RESISTOR_CELLS = "rescap/sky130_fd_pr__model__res.model.spice"
SWITCH = "mc_mm_switch"

DEVICE = re.compile(r"^x(\S+)\s.*?\b(sky130_fd_pr__\w+)\b", re.IGNORECASE)
KINDS = (("fet", re.compile(r"__[np]fet_")), ("res", re.compile(r"__res_")), ("cap", re.compile(r"__cap_")))
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")
TOKEN = re.compile(r"\s*(?:(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(?![\w.])|([a-z_]\w*)|([-+*/(),]))")
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max}
SAMPLED_FIGURES = ("gain", "rout_ohm", "offset_mv", "pass")
SAMPLE = re.compile(r"^sample (\d+) vgs (\S+) delvto (\S+)$")


class MismatchError(RuntimeError):
    pass


# the kit's mismatch terms, read from its model files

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
            code.append(f"({values(name)!r})")
    scope = dict(FUNCTIONS, agauss=lambda nominal, spread, sigmas: nominal + spread * draw / sigmas)
    try:
        return float(eval(" ".join(code), {"__builtins__": {}}, scope))
    except (SyntaxError, TypeError, ZeroDivisionError, ValueError) as error:
        raise MismatchError(f"cannot evaluate {expression!r}: {error}") from None


@dataclass(frozen=True)
class Term:
    """One mismatch term of a kit device: what it moves, and the kit's expression for it."""

    model: str
    element: str
    constant: str
    coefficient: float
    expression: str
    parameters: dict
    matching: dict
    relative: bool = False
    inner: tuple = ()

    @property
    def threshold(self):
        return not self.relative

    def sigma(self, sizes):
        """Standard deviation in V of a threshold, or as a fraction of a resistance."""
        outer = {"mult": 1.0, **{name.lower(): float(value) for name, value in sizes.items()}}
        fixed = dict(outer)
        for name, expression in self.inner:
            fixed[name] = evaluate(expression, lambda inner: self._outer(outer, inner), 0.0)
        fixed.update({SWITCH: 1.0, "mismatch_factor": 1.0})
        # names that the mismatch term does not multiply (corner shifts, process draws) take two
        # different fillers, and the term must come out the same with both
        terms = []
        for filler in (0.5, 1.5):
            drawn = self._value(fixed, 1.0, filler)
            nominal = self._value(fixed, 0.0, filler)
            terms.append((drawn - nominal) / nominal if self.relative else drawn - nominal)
        if not math.isclose(terms[0], terms[1], rel_tol=1e-9, abs_tol=1e-15):
            raise MismatchError(f"{self.model}: the mismatch of {self.element} depends on more than the device's size")
        return abs(terms[0])

    def _outer(self, outer, name):
        if name not in outer:
            raise MismatchError(f"{self.model}: the size {name} of its inner cell is not given")
        return outer[name]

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


def parts(body):
    """Parameters, model cards and elements (name, kind, model card, assignments) of a kit subcircuit."""
    parameters = {}
    models = {}
    elements = []
    for card in body:
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".param":
            parameters.update(assignments(card))
        elif keyword == ".model":
            models[words[1].lower()] = assignments(card)
        elif keyword[0] in "mr" and len(words) > 3:
            reference = words[5 if keyword[0] == "m" else 3].lower()
            elements.append((keyword, keyword[0], reference, assignments(card)))
    return parameters, models, elements


def moved_by_mismatch(parameters, models, elements):
    moving = dependent(parameters, {SWITCH})
    moved = []
    for name, _, _, entries in elements:
        moved += [(name, key, value) for key, value in entries.items() if names_in(value) & moving]
    for card, entries in models.items():
        moved += [(card, key, value) for key, value in entries.items() if names_in(value) & moving]
    return moved


def constant_of(model, parameters, expression, matching):
    found = sorted(name for name in reached(parameters, expression) if name.startswith("sw_mm_"))
    if len(found) != 1 or found[0] not in matching:
        raise MismatchError(f"{model}: the kit gives no single matching constant for its mismatch, only {found}")
    return found[0]


def read_transistor(model, fets_text, matching):
    parameters, models, elements = parts(subcircuit(fets_text, model))
    transistors_inside = [element for element in elements if element[1] == "m"]
    if len(transistors_inside) != 1:
        raise MismatchError(f"{model} holds {len(transistors_inside)} transistors, not one")
    name, _, _, entries = transistors_inside[0]
    moved = moved_by_mismatch(parameters, models, elements)
    if [(element, key) for element, key, _ in moved] != [(name, "delvto")]:
        listed = ", ".join(f"{element}.{key}" for element, key, _ in moved) or "nothing"
        raise MismatchError(f"{model}: the kit's mismatch moves {listed}, and only a delvto is estimated")
    constant = constant_of(model, parameters, entries["delvto"], matching)
    if constant != f"sw_mm_vth0_{model}":
        raise MismatchError(f"{model}: its delvto moves with {constant}, not with its own threshold constant")
    return [Term(model, "delvto", constant, matching[constant], entries["delvto"], parameters, matching)]


def read_resistor(model, wrappers_text, resistors_text, matching):
    """Mismatch terms of a resistor cell, each the sheet resistance of one element of the kit's inner cell."""
    wrapper = subcircuit(wrappers_text, model)
    calls = [card for card in wrapper if card.split()[0].lower().startswith("x")]
    if len(calls) != 1:
        raise MismatchError(f"{model} calls {len(calls)} cells, not one")
    words = calls[0].split()
    bare = [word for word in words if "=" not in word]
    instance, inner_model = words[0].lower(), bare[-1].lower()
    inner = tuple(assignments(calls[0]).items())
    parameters, models, elements = parts(subcircuit(resistors_text, inner_model))
    moved = moved_by_mismatch(parameters, models, elements)
    if not moved or any(key != "rsh" or card not in models for card, key, _ in moved):
        listed = ", ".join(f"{card}.{key}" for card, key, _ in moved) or "nothing"
        raise MismatchError(
            f"{inner_model}: the kit's mismatch moves {listed}, and only sheet resistances are estimated"
        )
    terms = []
    for card, _, expression in moved:
        users = [name for name, kind, reference, _ in elements if kind == "r" and reference == card]
        if len(users) != 1:
            raise MismatchError(f"{inner_model}: {len(users)} resistors use the model {card}, not one")
        constant = constant_of(inner_model, parameters, expression, matching)
        terms.append(Term(model, f"{instance}.{users[0]}", constant, matching[constant], expression, parameters,
                          matching, relative=True, inner=inner))
    return terms


def read_kit(short, transistor_models, resistor_models):
    """Mismatch terms of each model, from the kit's continuous models."""
    if short != "sky130":
        raise MismatchError(f"no mismatch is read for {short} yet")
    combined = ngspice.pdk_root() / ngspice.SKY130_COMBINED
    texts = {}
    for relative in (SKY130_GLOBAL, SKY130_FETS, SKY130_RESISTORS, SKY130_RESISTOR_CELLS):
        path = combined / relative
        if not path.is_file():
            raise MismatchError(f"{path} is not there")
        texts[relative] = path.read_text(errors="replace")
    matching = matching_constants(texts[SKY130_GLOBAL])
    if not matching:
        raise MismatchError(f"{combined / SKY130_GLOBAL} gives no matching constant")
    terms = {model: read_transistor(model, texts[SKY130_FETS], matching) for model in transistor_models}
    for model in resistor_models:
        terms[model] = read_resistor(model, texts[SKY130_RESISTOR_CELLS], texts[SKY130_RESISTORS], matching)
    return terms


# sensitivity bench: the mc bench's nominal figures, then the offset per shift of each mismatch term

def kit_devices(netlist, cell=evaluator.CELL):
    """Device name, model and kind of every kit device of the cell; capacitors are left out."""
    found = []
    for line in ngspice.cell_lines(netlist, cell):
        words = line.split()
        if match := DEVICE.match(line):
            model = match[2].lower()
            kinds = [kind for kind, pattern in KINDS if pattern.search(model)]
            if not kinds:
                raise MismatchError(f"{netlist}: no mismatch is known for {model} of X{match[1]}")
            given = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            if given.get("m", "1") != "1" or given.get("mult", "1") != "1":
                raise MismatchError(f"{netlist}: X{match[1]} has a multiplier, which the estimate does not take")
            if kinds[0] != "cap":
                found.append((match[1].lower(), model, kinds[0]))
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


def bench_control(control, devices, terms, instance=evaluator.INSTANCE):
    lines = list(control) + operating("nominal")
    for device, model, kind in devices:
        if kind == "fet":
            lines += [f"let current_{device} = abs(@m.{instance}.x{device}.m{model}[id])", f"print current_{device}"]
    for device, model, kind in devices:
        for term in terms[model]:
            if term.threshold:
                path = f"@m.{instance}.x{device}.m{model}[delvto]"
                lines += moved(path, f"{{}} + {SHIFT!r}", f"{{}} - {SHIFT!r}")
                step = 2 * SHIFT
            else:
                path = f"@r.{instance}.x{device}.{term.element}[resistance]"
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
        self.terms = read_kit(short, sorted({model for _, model, kind in self.devices if kind == "fet"}),
                              sorted({model for _, model, kind in self.devices if kind == "res"}))
        benches = {entry.get("name"): entry for entry in loaded.get("bench", [])}
        if "mc" not in benches or not benches["mc"].get("deck"):
            raise MismatchError("the configuration has no mc bench deck")
        circuit, control = evaluator.split("mc", self.root / benches["mc"]["deck"])
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{BENCH}.sp"
        lines = [f"* offset per mismatch term of each device, generated by lofvf.mismatch from {benches['mc']['deck']}"]
        lines += circuit + [".control"] + bench_control(control, self.devices, self.terms) + [".endc", ".end"]
        deck.write_text("\n".join(lines) + "\n")
        own = dict(loaded, bench=[{"name": BENCH, "deck": str(deck)}])
        self.evaluator = Evaluator(short, own, netlist, folder, jobs=jobs, root=self.root)

    def sizes_of(self, values, device, kind):
        keys = ("w", "l") if kind == "fet" else ("l",)
        return {key: float(values[f"{key}_{device}"]) for key in keys}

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
    # sample k is drawn from seed k by setseed before its reset; an .option seed line would seed
    # every reset again with the same number, and every sample would be the same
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
    log = (folder / "ngspice.log").read_text(errors="replace")
    if evaluator.COMPATIBILITY not in log:
        raise MismatchError(f"ngspice did not print '{evaluator.COMPATIBILITY}', so set ngbehavior=hsa is not in force")
    values = {}
    for line in log.splitlines():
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

def signoff_samples(folder, corner):
    """Figures of each mc sample of a signoff sim run at one corner, by seed."""
    runs = Path(folder) / "spec" / "mc"
    found = {}
    for log in sorted(runs.glob(f"{corner}_sample_*/run.log")):
        deck = (log.parent / "run.sp").read_text(errors="replace") if (log.parent / "run.sp").is_file() else ""
        seed = re.search(r"^\.option seed=(\d+)", deck, re.MULTILINE)
        if not seed or "MC_MM_SWITCH=1" not in deck:
            raise MismatchError(f"{log.parent} has no deck with a seed and mismatch on")
        text = log.read_text(errors="replace")
        figures = {}
        for name in SAMPLED_FIGURES:
            match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if not match:
                raise MismatchError(f"{log} gives no {name}")
            figures[name] = float(match[1])
        found[int(seed[1])] = figures
    if not found:
        raise MismatchError(f"{runs} holds no sample at {corner}")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise MismatchError(f"the samples in {runs} are not seeds 1 to {len(found)}")
    return found


def write_sampled(path, command, configuration, corner, netlist, samples):
    def column(name):
        return [samples[seed][name] for seed in sorted(samples)]

    offsets = column("offset_mv")
    lines = [
        f"# generated by {command}",
        "# from the run logs of",
        f"#   signoff sim {configuration} mc --corner {corner} --samples {len(samples)} --schematic",
        f"# netlist {netlist}, sha256 over its lines without the ** sch_path line:",
        f"# netlist sha256 {netlist_hash(netlist)}",
        "# sample standard deviations",
        f"samples = {len(samples)}",
        f"offset_mean_mv = {statistics.fmean(offsets):.4f}",
        f"offset_sigma_mv = {statistics.stdev(offsets):.4f}",
        f"gain_mean = {statistics.fmean(column('gain')):.5f}",
        f"gain_sigma = {statistics.stdev(column('gain')):.6f}",
        f"rout_mean_ohm = {statistics.fmean(column('rout_ohm')):.2f}",
        f"rout_sigma_ohm = {statistics.stdev(column('rout_ohm')):.3f}",
        f"passes = {int(sum(column('pass')))}",
        f"# offset_mv of each sample, seeds 1 to {len(samples)} in order",
    ]
    lines += [" ".join(f"{value:.4f}" for value in offsets[index:index + 10]) for index in range(0, len(offsets), 10)]
    Path(path).write_text("\n".join(lines) + "\n")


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

def short_name(model):
    return model.removeprefix("sky130_fd_pr__")


def shown(item):
    """Sensitivity and sigma of a contribution in the units of the record: mV/mV and mV, or mV/% and %."""
    if item.relative:
        return f"{10 * item.sensitivity:+.4f} mV/%", f"{100 * item.sigma:.3f} %"
    return f"{item.sensitivity:+.3f} mV/mV", f"{1000 * item.sigma:.3f} mV"


def record(path, command, estimator, estimates, lone, recorded, seconds):
    first = next(iter(estimates.values()))
    values = estimator.evaluator.candidate({})
    lines = [
        "# Mismatch estimate",
        "",
        f"Generated by `{command}` on the schematic netlist. For each yield corner the bench runs the mc bench's "
        "nominal operating point and AC points, then moves each mismatch term of each device either way, "
        f"a transistor's threshold (its instance delvto) by {1000 * SHIFT:g} mV and a resistor's sheet resistance "
        f"by {100 * STEP:g} %, and takes the slope of the offset, out - in at mid-input. The offset sigma is the root "
        "sum of squares of each slope times the term's sigma. The predicted yield takes the offset as normal about "
        "the systematic offset at that corner; gain and rout are taken at their nominal values, and a corner whose "
        "nominal gain or rout fails has no yield. The probability is that of at least the row's share of passes "
        "among its samples, each passing with the predicted yield.",
        "",
        "## Mismatch of the kit",
        "",
        "Read from the kit's continuous models under `$PDK_ROOT/sky130A/libs.tech/combined`: the expressions in "
        f"`{SKY130_FETS}`, `{SKY130_RESISTORS}` and `{SKY130_RESISTOR_CELLS}`, and the matching constants in "
        f"`{SKY130_GLOBAL}`. In these transistor models the kit's mismatch moves delvto and nothing else (the deltox "
        "line is commented out, and no model card parameter carries MC_MM_SWITCH); the area is the total W times L, "
        "whatever the fingers. In the high-resistance poly it moves the sheet resistance of the body and of the "
        "head, each with its own draw. The MIM capacitor carries no current at the operating point, so it is left out.",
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
    lines += [
        "",
        "The kit's nfet_01v8 multiplies its threshold draw by a factor that depends on W and L, so its sigma "
        "times sqrt(area) is above its matching constant.",
        "",
        "## Against the kit's own statistical models",
        "",
        f"One device of each transistor model, diode-connected at the drain current it has in the cell at "
        f"{lone['corner']}, over seeds 1 to {lone['samples']} with MC_MM_SWITCH=1. The slope and what is left "
        "unexplained come from a least-squares line of VGS against the sample's delvto; a residual at the 1 uV "
        "resolution of the printed figures means that the threshold is all that the kit's mismatch moves.",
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
    for device, sampled in lone["results"].items():
        if abs(abs(sampled.slope) - 1) > 0.05:
            lines += [
                "",
                f"VGS of {device.upper()} moves {abs(sampled.slope):.2f} mV per mV of delvto, so a source in series with "
                "its gate, which moves VGS, would put its offset per threshold shift "
                f"{100 * (1 / abs(sampled.slope) - 1):.0f} % high. "
                "The bench moves delvto itself, as the kit's mismatch does.",
            ]
    lines += [
        "",
        f"## Contributions at {first.corner}",
        "",
        "| device | model | term | offset per shift | sigma | offset sigma (mV) | share of variance |",
        "|---|---|---|---|---|---|---|",
    ]
    variance = first.sigma ** 2
    for item in sorted(first.contributions, key=lambda item: -item.offset):
        sensitivity, sigma = shown(item)
        lines.append(
            f"| {item.device.upper()} | {short_name(item.model)} | {item.element} | {sensitivity} | {sigma} "
            f"| {item.offset:.3f} | {100 * item.offset ** 2 / variance:.2f} % |"
        )
    lines += [
        "",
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
    if recorded:
        corner, source, figures = recorded
        estimate = estimates[corner]
        ratio = estimate.sigma / figures["offset_sigma_mv"]
        lines += [
            "",
            "## Against the mc bench",
            "",
            f"`signoff sim signoff/fvf_sky130.toml mc --corner {corner} --samples {int(figures['samples'])} --schematic` "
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
    lines += ["", f"The estimate took {seconds:.1f} s for {len(estimates)} corners, with {ngspice.version()}.", ""]
    Path(path).write_text("\n".join(lines))


def lone_devices(estimator, estimate, samples, options, folder):
    """The largest contributor of each transistor model, sampled alone."""
    values = estimator.evaluator.candidate({})
    currents = estimator.currents(estimate.corner)
    fingers = {size.device: int(float(size.default)) for size in estimator.evaluator.sizes if size.key == "nf"}
    chosen = {}
    for item in sorted(estimate.contributions, key=lambda item: -item.offset):
        if not item.relative:
            chosen.setdefault(item.model, item.device)
    results = {}
    for model, device in chosen.items():
        sizes = estimator.sizes_of(values, device, "fet")
        results[device] = sampled_threshold(
            estimator.evaluator.short, estimator.corners[estimate.corner], options, model, sizes["w"], sizes["l"],
            fingers[device], currents[device], samples, Path(folder) / "lone" / device)
    return {"corner": estimate.corner, "samples": samples, "results": results}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lofvf.mismatch")
    parser.add_argument("configuration")
    parser.add_argument("--kit", default=kits.DEFAULT)
    parser.add_argument("--netlist")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--folder", default="build/mismatch")
    parser.add_argument("--record")
    parser.add_argument("--sampled", help="a recorded mc bench run to set beside the estimate in the record")
    parser.add_argument("--keep-sampled", metavar="FOLDER",
                        help="write the mc samples of this signoff sim run to the --sampled file first")
    parser.add_argument("--lone-samples", type=int, default=300)
    args = parser.parse_args(argv)
    command = "python -m lofvf.mismatch " + " ".join(argv if argv is not None else sys.argv[1:])

    try:
        short = kits.short(args.kit)
        netlist = args.netlist or f"build/netlist/{short}/fvf_follower.spice"
        recorded = None
        if args.keep_sampled:
            if not args.sampled or not args.corner or len(args.corner) != 1:
                raise MismatchError("--keep-sampled needs the --sampled file to write and one --corner")
            samples = signoff_samples(args.keep_sampled, args.corner[0])
            write_sampled(args.sampled, command, args.configuration, args.corner[0], netlist, samples)
        if args.sampled:
            digest, figures = read_sampled(args.sampled)
            if digest != netlist_hash(netlist):
                raise MismatchError(f"{args.sampled} was recorded on another netlist than {netlist}")
        started = time.perf_counter()
        with Estimator(short, args.configuration, netlist, args.folder, args.jobs) as estimator:
            estimates = estimator.estimate(corners=args.corner)
            seconds = time.perf_counter() - started
            if args.record:
                first = next(iter(estimates.values()))
                options = config.spice_options(config.load(args.configuration))
                lone = lone_devices(estimator, first, args.lone_samples, options, args.folder)
                if args.sampled:
                    recorded = (first.corner, args.sampled, figures)
                record(args.record, command, estimator, estimates, lone, recorded, seconds)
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
    return 0


def netlist_hash(path):
    lines = [line for line in Path(path).read_text().splitlines(keepends=True) if not line.startswith("** sch_path:")]
    return hashlib.sha256("".join(lines).encode()).hexdigest()


if __name__ == "__main__":
    sys.exit(main())
