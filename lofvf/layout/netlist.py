import math
import re
from dataclasses import dataclass, field

from lofvf.layout.errors import LayoutError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


@dataclass
class Card:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)
    line: int = 0


def number(text):
    match = NUMBER.match(text.strip().strip("'\"{}").lower())
    if not match:
        return None
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    return value if math.isfinite(value) else None


def joined_lines(text):
    lines = []
    for index, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((index, stripped))
    return lines


def read_subckt(path, cell):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise LayoutError(f"cannot read netlist {path}: {error.strerror}") from None

    ports = None
    cards = []
    for index, line in joined_lines(text):
        words = line.split()
        head = words[0].lower()
        if ports is None:
            if head == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if head == ".ends":
            return ports, cards
        if head.startswith("."):
            continue
        cards.append(card(words, index, path))

    if ports is None:
        raise LayoutError(f"{path} holds no .subckt {cell}")
    raise LayoutError(f"{path}: .subckt {cell} has no .ends")


def card(words, index, path):
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.strip().lower()] = value.strip()
    if not words[0][0].lower() == "x" or len(positional) < 2:
        raise LayoutError(f"{path} line {index}: card {words[0]} is not a kit device instance")
    return Card(name=words[0][1:], nets=positional[:-1], model=positional[-1], params=params, line=index)


def size(card, key, path, required=True, default=None):
    text = card.params.get(key)
    if text is None:
        if required:
            raise LayoutError(f"{path} line {card.line}: {card.name} has no {key.upper()}")
        return default
    value = number(text)
    if value is None or value <= 0:
        raise LayoutError(f"{path} line {card.line}: {card.name} has {key.upper()}={text}, not a positive number")
    return value


def microns(value):
    # kit netlists give sizes in um, a value this small was written in metres
    return value * 1e6 if value < 1e-3 else value
