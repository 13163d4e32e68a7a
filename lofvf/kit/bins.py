import argparse
import functools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from lofvf.kit import kits, ngspice

# a size this close to a bin edge can fall in either bin by rounding, and the figures jump between them
MARGIN = 0.01

# model files that hold each kit's MOS subcircuits and their model cards, relative to PDK_ROOT
FILES = {
    "sky130": ("sky130A/libs.tech/combined/continuous/models_fet.spice",),
    "sg13g2": ("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
               "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"),
}

PREFIX = {"sky130": "sky130_fd_pr__", "sg13g2": ""}
MOS = {"sky130": re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE),
       "sg13g2": re.compile(r"^sg13_(lv|hv)_[np]mos$", re.IGNORECASE)}

CARD_KEYS = ("lmin", "lmax", "wmin", "wmax")


class BinError(ValueError):
    pass


@dataclass(frozen=True)
class Bins:
    """Every length and width edge of a model's bins in um; both empty for a model without bins."""
    lengths: tuple
    widths: tuple

    def length_edge(self, value, margin=MARGIN):
        return nearest(value, self.lengths, margin)

    def width_edge(self, value, margin=MARGIN):
        return nearest(value, self.widths, margin)


def nearest(value, edges, margin=MARGIN):
    """The edge that a value lies within the margin of, or None; compared in nm so that 0.51 clears 0.5."""
    for edge in edges:
        if abs(round(value * 1000) - round(edge * 1000)) < round(margin * 1000):
            return edge
    return None


def joined(text):
    """Lines with their continuations joined as ngspice joins them: a '+' after any indent continues the last
    line that is not a comment, and a comment line between them is dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.lstrip()
        if stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(line)
    return lines


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(word):
    """A SPICE number with its scale suffix, such as 0.15u, or None for anything else."""
    match = SPICE_NUMBER.match(word)
    if not match:
        return None
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def parse(text, subcircuit):
    """Bins of the MOS model behind a subcircuit, from the text of the kit's model files."""
    lines = joined(text)
    body = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == subcircuit.lower():
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[:1] and inner.split()[0].lower() == ".ends":
                    break
                body.append(inner)
            break
    if body is None:
        raise BinError(f"the kit's model files hold no subcircuit {subcircuit}")
    inner_models = set()
    for line in body:
        words = line.split()
        if words and words[0][0].lower() in "mn" and len(words) > 5:
            inner_models.add(words[5].lower())
    if not inner_models:
        raise BinError(f"subcircuit {subcircuit} holds no MOS device")

    lengths = set()
    widths = set()
    cards = 0
    for line in lines:
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".model":
            continue
        name = words[1].lower()
        if name not in inner_models and name.rsplit(".", 1)[0] not in inner_models:
            continue
        cards += 1
        found = {}
        for key in CARD_KEYS:
            match = re.search(rf"\b{key}\s*=\s*(\S+)", line, re.IGNORECASE)
            if match:
                value = spice_number(match[1])
                if value is None:
                    raise BinError(f"model card {words[1]} of {subcircuit} has {key} = {match[1]}, not a number")
                found[key] = value * 1e6
        if not found:
            continue
        if len(found) != len(CARD_KEYS):
            missing = ", ".join(key for key in CARD_KEYS if key not in found)
            raise BinError(f"model card {words[1]} of {subcircuit} is binned but gives no {missing}")
        lengths.update((round(found["lmin"], 6), round(found["lmax"], 6)))
        widths.update((round(found["wmin"], 6), round(found["wmax"], 6)))
    if cards == 0:
        raise BinError(f"the kit's model files hold no model card of {', '.join(sorted(inner_models))} ({subcircuit})")
    return Bins(tuple(sorted(lengths)), tuple(sorted(widths)))


@functools.lru_cache(maxsize=None)
def kit_text(short):
    texts = []
    try:
        root = ngspice.pdk_root()
    except ngspice.NgspiceError as error:
        raise BinError(str(error)) from None
    for relative in FILES[short]:
        path = root / relative
        if not path.is_file():
            raise BinError(f"the model file $PDK_ROOT/{relative} is not there")
        texts.append(path.read_text(errors="replace"))
    return "\n".join(texts)


@functools.lru_cache(maxsize=None)
def read(short, model):
    """Bins of a kit model by its short name, such as pfet_01v8_lvt on sky130."""
    if short not in FILES:
        raise BinError(f"no model files are known for {short}")
    return parse(kit_text(short), PREFIX[short] + model)


def clear(value, bins_edges, step, low, high, margin=MARGIN):
    """A value on its step moved off every edge to the nearest clear value within [low, high], or None."""
    if nearest(value, bins_edges, margin) is None:
        return value
    for count in range(1, 1 + int(round(2 * margin / step)) + 2):
        for candidate in (value + count * step, value - count * step):
            candidate = round(candidate, 6)
            if low - 1e-9 <= candidate <= high + 1e-9 and nearest(candidate, bins_edges, margin) is None:
                return candidate
    return None


# the check of a netlist

SIZE = re.compile(r"^(w|l|nf|ng)=(\S+)$", re.IGNORECASE)
# sky130's netlists give sizes in um under the kit's scale option; ihp-sg13g2's give them in metres
UNIT_UM = {"sky130": 1.0, "sg13g2": 1e6}


@dataclass(frozen=True)
class Placed:
    instance: str
    model: str
    length: float
    finger_width: float
    length_edge: float | None
    width_edge: float | None

    @property
    def clear(self):
        return self.length_edge is None and self.width_edge is None


def value_of(word, instance, scale=1.0):
    value = spice_number(word)
    if value is None:
        raise BinError(f"{instance} has the size {word}, not a number")
    if SPICE_NUMBER.match(word)[2]:
        value *= 1e6
    else:
        value *= scale
    if not math.isfinite(value) or value <= 0:
        raise BinError(f"{instance} has the size {word}, not a positive size")
    return value


def devices(netlist, short):
    """Length and finger width of every MOS instance of the netlist, with the edge each one sits on."""
    path = Path(netlist)
    if not path.is_file():
        raise BinError(f"the netlist {netlist} is not there")
    found = []
    for line in joined(path.read_text(errors="replace")):
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        models = [word for word in words[1:] if "=" not in word and MOS[short].match(word)]
        if not models:
            continue
        model = models[-1]
        sizes = {}
        for word in words:
            if match := SIZE.match(word):
                sizes[match[1].lower()] = match[2]
        for key in ("w", "l"):
            if key not in sizes:
                raise BinError(f"{words[0]} of {path.name} gives no {key.upper()}")
        length = value_of(sizes["l"], words[0], UNIT_UM[short])
        width = value_of(sizes["w"], words[0], UNIT_UM[short])
        count = sizes.get("nf", sizes.get("ng", "1"))
        fingers = spice_number(count)
        if fingers is None or fingers < 1 or fingers != int(fingers):
            raise BinError(f"{words[0]} of {path.name} has {count} fingers, not a whole number")
        bins = read(short, model[len(PREFIX[short]):])
        finger = width / fingers
        found.append(Placed(words[0], model, length, finger, bins.length_edge(length), bins.width_edge(finger)))
    if not found:
        raise BinError(f"the netlist {netlist} holds no MOS device of {kits.name(short)}")
    return found


def report(placed):
    lines = []
    for item in placed:
        where = []
        if item.length_edge is not None:
            where.append(f"L = {item.length:g} um on the {item.length_edge:g} um edge")
        if item.width_edge is not None:
            where.append(f"W/nf = {item.finger_width:g} um on the {item.width_edge:g} um edge")
        state = "on an edge: " + ", ".join(where) if where else "clear"
        lines.append(f"{item.instance} {item.model} L = {item.length:g} um, W/nf = {item.finger_width:g} um: {state}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lofvf.kit.bins",
                                     description="refuse a netlist with a MOS length or finger width on a model bin edge")
    parser.add_argument("netlist")
    parser.add_argument("--kit", default=kits.DEFAULT)
    args = parser.parse_args(argv)
    try:
        short = kits.short(args.kit)
        placed = devices(args.netlist, short)
    except (kits.KitError, BinError, ngspice.NgspiceError) as error:
        print(f"lofvf.kit.bins: {error}", file=sys.stderr)
        return 2
    for line in report(placed):
        print(line)
    edges = [item for item in placed if not item.clear]
    if edges:
        print(f"{len(edges)} of {len(placed)} MOS devices sit within {MARGIN * 1000:.0f} nm of a model bin edge", file=sys.stderr)
        return 1
    print(f"every one of {len(placed)} MOS devices is at least {MARGIN * 1000:.0f} nm from every model bin edge")
    return 0


if __name__ == "__main__":
    sys.exit(main())
