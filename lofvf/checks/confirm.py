import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from lofvf.kit import config, ngspice
from lofvf.simulate import evaluator

BENCH = "mc"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
NEEDED = ("pass", "gain", "rout_ohm", "offset_mv")


class ConfirmError(RuntimeError):
    pass


@dataclass
class Confirmed:
    corner: str
    samples: list = field(default_factory=list)

    @property
    def passes(self):
        return sum(1 for sample in self.samples if sample["pass"] == 1)

    @property
    def fraction(self):
        if not self.samples:
            raise ConfirmError(f"no sample was run at {self.corner}")
        return self.passes / len(self.samples)

    @property
    def offset_sigma(self):
        return statistics.stdev(sample["offset_mv"] for sample in self.samples)


def sample_deck(short, corner, options, netlist, bench, seed):
    """The mc bench with the kit's mismatch on, seeded as the sign-off seeds its sample of that number."""
    circuit, control = evaluator.split(BENCH, bench)

    # each sample is a fresh load, because a reset re-seeds from the deck's own seed option
    lines = [f"* mc sample {seed} at {corner.name}, assembled by lofvf.checks.confirm"]
    lines += ngspice.corner_header(short, corner, mismatch=True).splitlines()
    lines.append(f".option seed={seed}")
    if options:
        lines.append(options)
    lines.append(f".include {Path(netlist).resolve()}")
    lines += [line for line in circuit if line.strip().lower() != ".end"]
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_sample(short, deck, folder):
    folder = ngspice.prepare(folder, short)
    (folder / "mc.sp").write_text(deck)
    try:
        ngspice.run(folder, "mc.sp", short)
    except ngspice.NgspiceError as error:
        raise ConfirmError(str(error)) from None
    printed = {}
    for name, value in FIGURE.findall((folder / "ngspice.log").read_text(errors="replace")):
        try:
            printed[name] = float(value)
        except ValueError:
            raise ConfirmError(f"{name} = {value} cannot be read, see {folder / 'ngspice.log'}") from None
    missing = [name for name in NEEDED if name not in printed]
    if missing:
        raise ConfirmError(f"the mc bench printed no {', '.join(missing)}, see {folder / 'ngspice.log'}")
    if printed["pass"] not in (0.0, 1.0):
        raise ConfirmError(f"pass = {printed['pass']:g} is neither 0 nor 1, see {folder / 'ngspice.log'}")
    return printed


def yield_corners(configuration):
    """Each corner that a yield row names, with the most samples asked there."""
    counts = {}
    for row in configuration.get("spec", []):
        if row.get("figure") == f"{BENCH}.pass" and "samples" in row:
            for name in row.get("corners", []):
                counts[name] = max(counts.get(name, 0), int(row["samples"]))
    if not counts:
        raise ConfirmError("the configuration has no yield row on mc.pass")
    return counts


def confirm(short, configuration, netlist, folder, root=".", jobs=1, corners=None, samples=None):
    """Mismatch samples 1 to N of the mc bench at every yield corner, with the kit's statistical models; samples
    takes the first of them alone."""
    root = Path(root)
    loaded = configuration if isinstance(configuration, dict) else config.load(configuration, root=root)
    bench = next((entry for entry in loaded.get("bench", []) if entry.get("name") == BENCH), None)
    if bench is None:
        raise ConfirmError(f"the configuration has no bench named {BENCH}")
    if not Path(netlist).is_file():
        raise ConfirmError(f"the netlist {netlist} is not there")
    options = config.spice_options(loaded)
    counts = yield_corners(loaded)
    if corners is not None:
        unknown = sorted(set(corners) - set(counts))
        if unknown:
            raise ConfirmError(f"no yield row names {', '.join(unknown)}")
        counts = {name: counts[name] for name in corners}
    if samples is not None:
        if samples < 1:
            raise ConfirmError(f"{samples} samples give no yield")
        counts = {name: min(count, samples) for name, count in counts.items()}

    tasks = []
    for name, count in counts.items():
        corner = config.corner(loaded, name)
        for seed in range(1, count + 1):
            deck = sample_deck(short, corner, options, netlist, root / bench["deck"], seed)
            tasks.append((name, seed, deck))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda task: run_sample(short, task[2], Path(folder) / f"{task[0]}_{task[1]}"), tasks))

    found = {name: Confirmed(name) for name in counts}
    for (name, seed, _), printed in zip(tasks, results):
        found[name].samples.append({"seed": seed, **printed})
    return found
