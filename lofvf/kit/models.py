import math
import re
from dataclasses import dataclass

from lofvf.kit import ngspice

SKY130_GLOBAL = "continuous/models_global.spice"
SKY130_FETS = "continuous/models_fet.spice"
SKY130_RESISTORS = "continuous/models_resistors.spice"
SKY130_RESISTOR_CELLS = "rescap/sky130_fd_pr__model__res.model.spice"
SWITCH = "mc_mm_switch"

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")
TOKEN = re.compile(r"\s*(?:(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(?![\w.])|([a-z_]\w*)|([-+*/(),]))")
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max}


class MismatchError(RuntimeError):
    pass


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


def kit_texts(short, relatives):
    """The text of each of the kit's continuous model files, by its path under the combined models."""
    if short != "sky130":
        raise MismatchError(f"no mismatch is read for {short} yet")
    combined = ngspice.pdk_root() / ngspice.SKY130_COMBINED
    texts = {}
    for relative in relatives:
        path = combined / relative
        if not path.is_file():
            raise MismatchError(f"{path} is not there")
        texts[relative] = path.read_text(errors="replace")
    return texts


def checked_matching(text):
    matching = matching_constants(text)
    if not matching:
        raise MismatchError(f"{ngspice.pdk_root() / ngspice.SKY130_COMBINED / SKY130_GLOBAL} gives no matching constant")
    return matching


def threshold_constants(short):
    """Sigma of VT times sqrt(W L) in V um of each transistor model, the kit's sw_mm_vth0 constant, by kit model."""
    matching = checked_matching(kit_texts(short, [SKY130_GLOBAL])[SKY130_GLOBAL])
    prefix = "sw_mm_vth0_"
    return {name.removeprefix(prefix): value for name, value in matching.items() if name.startswith(prefix)}


def read_kit(short, transistor_models, resistor_models):
    """Mismatch terms of each model, from the kit's continuous models."""
    texts = kit_texts(short, (SKY130_GLOBAL, SKY130_FETS, SKY130_RESISTORS, SKY130_RESISTOR_CELLS))
    matching = checked_matching(texts[SKY130_GLOBAL])
    terms = {model: read_transistor(model, texts[SKY130_FETS], matching) for model in transistor_models}
    for model in resistor_models:
        terms[model] = read_resistor(model, texts[SKY130_RESISTOR_CELLS], texts[SKY130_RESISTORS], matching)
    return terms
