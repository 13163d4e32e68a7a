import math
import re
from dataclasses import dataclass

from lofvf.kit import bins, ngspice

SKY130_GLOBAL = "continuous/models_global.spice"
SKY130_FETS = "continuous/models_fet.spice"
SKY130_RESISTORS = "continuous/models_resistors.spice"
SKY130_RESISTOR_CELLS = "rescap/sky130_fd_pr__model__res.model.spice"
SWITCH = "mc_mm_switch"

# ihp-sg13g2 corner libraries and the mismatch sections whose included files are read
SG13G2_TRANSISTORS = ("cornerMOSlv.lib", "mos_tt_mismatch")
SG13G2_RESISTORS = ("cornerRES.lib", "res_typ_mismatch")
# the kit's resistors are r3_cmc devices, whose mismatch is worked out inside the model from these lines
R3_CMC_SOURCE = "ihp-sg13g2/libs.tech/verilog-a/r3_cmc/r3_cmc.va"
R3_CMC_MISMATCH = (
    "weff_um=weff_um+nsig_w*sig_w+nsmm_w*smm_w/sqrt(mMod*len);",
    "leff_um=leff_um+nsig_l*sig_l+nsmm_l*smm_l/sqrt(mMod*wid);",
    "delr_rsh=exp(0.01*(nsig_rsh*sig_rsh+nsmm_rsh*smm_rsh/sqrt(mMod*len*wid)));",
    "`MPIsw(sw_mmgeo,0,",
)
# model card entries that would move the effective size away from the drawn one
R3_CMC_UNTAKEN = ("nwxw", "wexw", "fdxwinf", "xl", "xlw", "sw_mmgeo", "scale", "shrink")
TRANSISTOR_DRAWS = ("delvto", "factuo", "w", "l")
RESISTOR_DRAWS = ("nsmm_rsh", "nsmm_w", "nsmm_l")
DRAWS = ("agauss", "gauss")
LENGTHS = ("w", "l")

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")
QUOTED_ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^{}]*\}|[^\s{}=']+)")
TOKEN = re.compile(
    r"\s*(?:(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(?![\w.])|([a-z_]\w*)|([-+*/(),?:]|[!=<>]=|[<>]))"
)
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


def quoted_assignments(card):
    return {name.lower(): value.strip("{}'").lower() for name, value in QUOTED_ASSIGNMENT.findall(card)}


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
    return {name for _, name, _ in tokens(expression) if name and name not in FUNCTIONS and name not in DRAWS}


def drawn(expression):
    return any(name in DRAWS for _, name, _ in tokens(expression))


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


def python_code(pieces):
    """Python text of an expression's pieces, with each c ? a : b written as a if c else b."""

    def group(position):
        arguments, current = [], []
        while position < len(pieces) and pieces[position] != ")":
            piece = pieces[position]
            if piece == "(":
                inner, position = group(position + 1)
                if position == len(pieces):
                    raise SyntaxError("a parenthesis is not closed")
                current.append(f"({inner})")
            elif piece == ",":
                arguments.append(current)
                current = []
            else:
                current.append(piece)
            position += 1
        arguments.append(current)
        return ", ".join(choice(argument) for argument in arguments), position

    def choice(items):
        if "?" not in items:
            if ":" in items:
                raise SyntaxError("a : without its ?")
            return " ".join(items)
        mark = items.index("?")
        depth = 0
        for index in range(mark + 1, len(items)):
            if items[index] == "?":
                depth += 1
            elif items[index] == ":" and depth:
                depth -= 1
            elif items[index] == ":":
                condition = choice(items[:mark])
                return f"({choice(items[mark + 1:index])}) if ({condition}) else ({choice(items[index + 1:])})"
        raise SyntaxError("a ? without its :")

    text, end = group(0)
    if end != len(pieces):
        raise SyntaxError("a parenthesis closes that was not opened")
    return text


def evaluate(expression, values, draw):
    """Value of a kit expression, with every AGAUSS or GAUSS draw at draw standard deviations."""
    code = []
    for number, name, operator in tokens(expression):
        if number:
            code.append(number)
        elif operator:
            code.append(operator)
        elif name in FUNCTIONS or name in DRAWS:
            code.append(name)
        else:
            code.append(f"({values(name)!r})")
    scope = dict(FUNCTIONS, agauss=lambda nominal, spread, sigmas: nominal + spread * draw / sigmas,
                 gauss=lambda nominal, spread, sigmas: nominal + nominal * spread * draw / sigmas)
    try:
        return float(eval(python_code(code), {"__builtins__": {}}, scope))
    except (SyntaxError, TypeError, ZeroDivisionError, ValueError) as error:
        raise MismatchError(f"cannot evaluate {expression!r}: {error}") from None


@dataclass(frozen=True)
class Term:
    """One mismatch term of a kit device: what it moves, and the kit's expression for it. moves names the instance
    parameter below the device that the bench moves, and scale turns sizes in um into the kit's lengths."""

    model: str
    element: str
    constant: str
    coefficient: float
    expression: str
    parameters: dict
    matching: dict
    relative: bool = False
    inner: tuple = ()
    moves: str = ""
    scale: float = 1.0
    sizes: tuple = ()

    @property
    def threshold(self):
        return not self.relative

    def sigma(self, sizes):
        """Standard deviation in V of a threshold, or as a fraction of what the term moves."""
        given = {name.lower(): float(value) for name, value in sizes.items()}
        missing = [name for name in self.sizes if name not in given]
        if missing:
            raise MismatchError(f"{self.model}: the size {', '.join(missing)} of its {self.element} term is not given")
        scaled = {name: value * self.scale if name in LENGTHS else value for name, value in given.items()}
        outer = {"mult": 1.0, **scaled}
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
    return [Term(model, "delvto", constant, matching[constant], entries["delvto"], parameters, matching,
                 moves=f"{name}[delvto]")]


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
                          matching, relative=True, inner=inner, moves=f"{instance}.{users[0]}[resistance]"))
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
    """Sigma of VT times sqrt(W L) in V um of each transistor model, by kit model: sky130's sw_mm_vth0 constant, or
    the constant of ihp-sg13g2's delvto draw."""
    if short == "sg13g2":
        text, matching = sg13g2_transistor_texts()
        return {model: read_drawn_transistor(model, text, matching)[0].coefficient for model in drawing_cells(text)}
    matching = checked_matching(kit_texts(short, [SKY130_GLOBAL])[SKY130_GLOBAL])
    prefix = "sw_mm_vth0_"
    return {name.removeprefix(prefix): value for name, value in matching.items() if name.startswith(prefix)}


def read_kit(short, transistor_models, resistor_models):
    """Mismatch terms of each model, from the kit's continuous models, or from ihp-sg13g2's mismatch sections."""
    if short == "sg13g2":
        return read_sg13g2(transistor_models, resistor_models)
    texts = kit_texts(short, (SKY130_GLOBAL, SKY130_FETS, SKY130_RESISTORS, SKY130_RESISTOR_CELLS))
    matching = checked_matching(texts[SKY130_GLOBAL])
    terms = {model: read_transistor(model, texts[SKY130_FETS], matching) for model in transistor_models}
    for model in resistor_models:
        terms[model] = read_resistor(model, texts[SKY130_RESISTOR_CELLS], texts[SKY130_RESISTORS], matching)
    return terms


# ihp-sg13g2: draws written into the instance lines of the kit's subcircuits

def section_files(text, section, path):
    """The files that one .lib section of a corner library includes, in order."""
    found = None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == section:
            found = []
        elif keyword == ".endl" and found is not None:
            return found
        elif keyword == ".include" and found is not None and len(words) == 2:
            found.append(words[1].strip("'\""))
    raise MismatchError(f"{path} has no complete section {section}")


def sg13g2_texts(library, section):
    """Text of each file that a mismatch section includes, by name; every mismatch section of the library must
    include the same files, so that the draws are those of every process corner."""
    folder = ngspice.pdk_root() / ngspice.SG13G2_MODELS
    path = folder / library
    if not path.is_file():
        raise MismatchError(f"{path} is not there")
    text = path.read_text(errors="replace")
    names = section_files(text, section, path)
    for other in sorted(ngspice.sections(path)):
        if other.endswith("_mismatch") and section_files(text, other, path) != names:
            raise MismatchError(f"{path}: its sections {section} and {other} include different files")
    texts = {}
    for name in names:
        if not (folder / name).is_file():
            raise MismatchError(f"{folder / name}, which {section} includes, is not there")
        texts[name] = (folder / name).read_text(errors="replace")
    if not texts:
        raise MismatchError(f"{path}: its section {section} includes no file")
    return texts


def mismatch_constants(text):
    """The kit's mismatch constants (names ending in _mm) that are plain numbers."""
    values = {}
    for card in cards(text):
        if card.lower().startswith(".param"):
            for name, value in assignments(card).items():
                if name.endswith("_mm"):
                    try:
                        values[name] = float(value)
                    except ValueError:
                        pass
    return values


def sg13g2_transistor_texts():
    text = "\n".join(sg13g2_texts(*SG13G2_TRANSISTORS).values())
    matching = mismatch_constants(text)
    if not matching:
        raise MismatchError(f"the files of {SG13G2_TRANSISTORS[1]} give no mismatch constant")
    return text, matching


def subcircuit_defaults(text, model):
    """The parameters of a subcircuit card, as numbers where they are numbers."""
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == model:
            defaults = {}
            for name, value in quoted_assignments(card).items():
                number = bins.spice_number(value)
                defaults[name] = value if number is None else repr(number)
            return defaults
    raise MismatchError(f"the kit's models hold no subcircuit {model}")


def osdi_instances(body):
    return [card for card in body if card.split()[0].lower().startswith("n")]


def drawing_cells(text):
    """Subcircuits whose transistor draws mismatch."""
    found = []
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            body = subcircuit(text, words[1].lower())
            if any(drawn(value) for line in osdi_instances(body) for value in quoted_assignments(line).values()):
                found.append(words[1].lower())
    return found


def single_constant(model, expression, matching):
    found = sorted(name for name in names_in(expression) if name.endswith("_mm"))
    if len(found) != 1 or found[0] not in matching:
        raise MismatchError(f"{model}: the kit gives no single mismatch constant for {expression!r}, only {found}")
    return found[0]


def read_drawn_transistor(model, text, matching):
    """Mismatch terms of an ihp-sg13g2 transistor: threshold, mobility factor, width and length, each drawn on
    its instance line, in every branch of the subcircuit alike."""
    body = subcircuit(text, model)
    instances = osdi_instances(body)
    if not instances:
        raise MismatchError(f"{model} holds no transistor")
    draws = None
    for card in instances:
        found = {key: value for key, value in quoted_assignments(card).items() if drawn(value)}
        if draws is not None and found != draws:
            raise MismatchError(f"{model}: the branches of the subcircuit draw different mismatch")
        draws = found
    outside = [card for card in body
               if card not in instances and any(name in DRAWS for name in re.findall(r"\w+", card.lower()))]
    if outside:
        raise MismatchError(f"{model}: a draw outside its transistor line is not estimated: {outside[0]}")
    unknown = sorted(set(draws) - set(TRANSISTOR_DRAWS))
    if unknown or "delvto" not in draws:
        listed = ", ".join(sorted(draws)) or "nothing"
        raise MismatchError(f"{model}: the kit's mismatch draws {listed}, and only {', '.join(TRANSISTOR_DRAWS)} "
                            "are estimated, with delvto among them")
    name = instances[0].split()[0].lower()
    defaults = subcircuit_defaults(text, model)
    terms = []
    for key in TRANSISTOR_DRAWS:
        if key in draws:
            constant = single_constant(model, draws[key], matching)
            terms.append(Term(model, key, constant, matching[constant], draws[key], defaults, matching,
                              relative=key != "delvto", moves=f"{name}[{key}]", scale=1e-6, sizes=LENGTHS))
    return terms


def read_drawn_resistor(model, text, source):
    """Mismatch terms of an ihp-sg13g2 resistor, each a share of the body resistance: the sheet resistance, the
    width and the length that r3_cmc moves by its drawn numbers of standard deviations."""
    body = subcircuit(text, model)
    instances = osdi_instances(body)
    if len(instances) != 1:
        raise MismatchError(f"{model} holds {len(instances)} resistors, not one")
    words = instances[0].split()
    name = words[0].lower()
    leading = next(index for index, word in enumerate(words + ["="]) if "=" in word)
    card_name = words[leading - 1].lower()
    entries = quoted_assignments(instances[0])
    parameters = {}
    card = None
    for line in body:
        keyword = line.split()[0].lower()
        if keyword == ".param":
            parameters.update(quoted_assignments(line))
        elif keyword == ".model" and line.split()[1].lower() == card_name:
            if line.split()[2].lower() != "r3_cmc":
                raise MismatchError(f"{model}: its model {card_name} is not an r3_cmc resistor")
            card = quoted_assignments(line)
    if card is None:
        raise MismatchError(f"{model}: the model {card_name} of its resistor is not in the subcircuit")
    if entries.get("sw_mman") != "1":
        raise MismatchError(f"{model}: its resistor has sw_mman = {entries.get('sw_mman')}, so it draws no mismatch")
    draws = sorted(key for key, value in entries.items() if drawn(value))
    elsewhere = [key for key, value in {**parameters, **card}.items() if drawn(value)]
    if draws != sorted(RESISTOR_DRAWS) or elsewhere:
        listed = ", ".join(draws + elsewhere) or "nothing"
        raise MismatchError(f"{model}: the kit's mismatch draws {listed}, and only {', '.join(RESISTOR_DRAWS)} "
                            "are estimated")
    untaken = [key for key in R3_CMC_UNTAKEN if key in card]
    if untaken:
        raise MismatchError(f"{model}: its model card sets {', '.join(untaken)}, which the estimate does not take")
    constants = {key: bins.spice_number(card.get(f"smm_{key}", "")) for key in ("rsh", "w", "l")}
    missing = [f"smm_{key}" for key, value in constants.items() if value is None]
    if missing:
        raise MismatchError(f"{model}: its model card gives no {', '.join(missing)}")
    lines = "".join(source.split())
    absent = [line for line in R3_CMC_MISMATCH if line not in lines]
    if absent:
        raise MismatchError(f"the kit's r3_cmc source does not work out mismatch as read here: it lacks {absent[0]}")
    clashing = [key for key in ("smm_rsh", "smm_w", "smm_l", "xw") if key in parameters]
    if clashing:
        raise MismatchError(f"{model}: its parameters take the model card's names {', '.join(clashing)}")
    parameters.update({key: card.get(key, "0") for key in ("smm_rsh", "smm_w", "smm_l", "xw")})

    # r3_cmc takes the instance's own W and L in um as the drawn size, and adds xw to the width
    length, width, multiplier = (f"({entries.get(key, default)})"
                                 for key, default in (("l", "l"), ("w", "w"), ("m", "1")))
    expressions = {
        "rsh": f"exp(0.01*({entries['nsmm_rsh']})*smm_rsh/sqrt({multiplier}*{length}*1e6*{width}*1e6))",
        "w": f"{width}*1e6+xw+({entries['nsmm_w']})*smm_w/sqrt({multiplier}*{length}*1e6)",
        "l": f"{length}*1e6+({entries['nsmm_l']})*smm_l/sqrt({multiplier}*{width}*1e6)",
    }
    # every term moves the body resistance, which the bench moves through the length
    return [Term(model, key, f"smm_{key}", constants[key], expression, parameters, {}, relative=True,
                 moves=f"{name}[l]", scale=1e-6, sizes=LENGTHS)
            for key, expression in expressions.items()]


def read_sg13g2(transistor_models, resistor_models):
    terms = {}
    if transistor_models:
        text, matching = sg13g2_transistor_texts()
        terms.update({model: read_drawn_transistor(model, text, matching) for model in transistor_models})
    if resistor_models:
        text = "\n".join(sg13g2_texts(*SG13G2_RESISTORS).values())
        path = ngspice.pdk_root() / R3_CMC_SOURCE
        if not path.is_file():
            raise MismatchError(f"{path} is not there")
        source = path.read_text(errors="replace")
        terms.update({model: read_drawn_resistor(model, text, source) for model in resistor_models})
    return terms
