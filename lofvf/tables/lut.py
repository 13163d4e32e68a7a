import json
import math
import os
import shutil
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from lofvf.kit import bins, kits, ngspice


class LutError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    polarity: str
    min_length: float
    max_length: float
    min_width: float


# lengths and finger widths in um, sky130's from its model bins, ihp-sg13g2's from its PCell limits
DEVICES = {
    "sky130": {
        "nfet_01v8": Device("nmos", 0.15, 20.0, 0.42),
        "nfet_01v8_lvt": Device("nmos", 0.15, 20.0, 0.42),
        "pfet_01v8": Device("pmos", 0.15, 20.0, 0.42),
        "pfet_01v8_lvt": Device("pmos", 0.35, 20.0, 0.42),
    },
    "sg13g2": {
        "sg13_lv_nmos": Device("nmos", 0.13, 10.0, 0.15),
        "sg13_lv_pmos": Device("pmos", 0.13, 10.0, 0.15),
    },
}

SUPPLY = {"sky130": 1.8, "sg13g2": 1.2}

# sky130 is binned in W, so every table is taken at the follower's finger width, which sits inside
# the 5 to 7 um bin; 5 um itself is an edge, where rounding picks the bin
FINGER_WIDTH = 5.5
TEMPERATURE = 27.0
VGS_STEP = 0.01
VDS_STEP = 0.025
VBS_STEP = 0.05

QUANTITIES = ("id", "gm", "gmb", "gds", "vdsat", "vt", "cgg")
MAGNITUDES = ("id", "vdsat", "vt")
UNITS = {"id": "A", "gm": "S", "gmb": "S", "gds": "S", "vdsat": "V", "vt": "V", "cgg": "F"}

# PSP leaves the overlap capacitances out of its cgg, so they are added to match BSIM4's total
OP_NAMES = {
    "sky130": {
        "id": ("id",), "gm": ("gm",), "gmb": ("gmbs",), "gds": ("gds",),
        "vdsat": ("vdsat",), "vt": ("vth",), "cgg": ("cgg",),
    },
    "sg13g2": {
        "id": ("ids",), "gm": ("gm",), "gmb": ("gmb",), "gds": ("gds",),
        "vdsat": ("vdss",), "vt": ("vth",), "cgg": ("cgg", "cgsol", "cgdol"),
    },
}

SIGN = (
    "vgs, vds, id, vdsat and vt are magnitudes on both types. vbs is VB - VS on NMOS and VS - VB on PMOS, "
    "so a negative vbs is reverse body bias. gm, gmb, gds and cgg keep the model's sign."
)

CGG = "total gate capacitance, overlaps included"

# a grid value closer than this to an axis end counts as on the axis
TOLERANCE = 1e-9


def path(kit_short, dev):
    return Path("build") / "lut" / kit_short / f"{dev}.npz"


def model_name(short, dev):
    return f"sky130_fd_pr__{dev}" if short == "sky130" else dev


def instance(short, dev):
    if short == "sky130":
        return f"@m.xdut.m{model_name(short, dev)}"
    return f"@n.xdut.n{dev}"


def kit_short(kit):
    try:
        return kits.short(kit)
    except kits.KitError as error:
        raise LutError(str(error)) from None


def device(short, dev):
    known = DEVICES[short]
    if dev not in known:
        names = ", ".join(known)
        raise LutError(f"unknown device '{dev}' on {kits.name(short)}, the devices are {names}")
    return known[dev]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise LutError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LutError(f"{what} '{text}' is not a finite number")
    return value


def parse_lengths(text):
    if text is None or not text.strip():
        raise LutError("--L needs one or more lengths in um, such as --L 0.5,1,2")
    parts = text.split(",")
    if any(not part.strip() for part in parts):
        raise LutError(f"--L '{text}' has an empty entry, give lengths in um separated by commas")
    lengths = [number(part.strip(), "length") for part in parts]
    if len(set(lengths)) != len(lengths):
        raise LutError(f"--L '{text}' repeats a length")
    return sorted(lengths)


def parse_vbs(text):
    parts = text.split(":")
    if len(parts) != 2 or not all(part.strip() for part in parts):
        raise LutError(f"--vbs '{text}' is not a range a:b in V, such as --vbs=-0.3:0.3")
    low, high = (number(part.strip(), "VBS") for part in parts)
    if low > high:
        raise LutError(f"--vbs '{text}' runs downwards, give the lower end first")
    return low, high


def parse_step(text):
    step = number(text, "--vbs-step")
    if step <= 0:
        raise LutError(f"--vbs-step '{text}' must be above zero")
    return step


def parse_jobs(text):
    try:
        jobs = int(text)
    except ValueError:
        raise LutError(f"--jobs '{text}' is not a whole number") from None
    if jobs < 1:
        raise LutError(f"--jobs '{text}' must be at least 1")
    return jobs


def grid(low, high, step, what):
    count = (high - low) / step
    whole = round(count)
    if abs(count - whole) > 1e-6:
        raise LutError(f"the {what} range {low:g} to {high:g} V is not a whole number of {step:g} V steps")
    return np.round(low + step * np.arange(whole + 1), 9)


def check_request(short, dev, lengths, vbs_range, vbs_step, jobs):
    spec = device(short, dev)
    if not lengths:
        raise LutError("no lengths given")
    if len(set(lengths)) != len(lengths):
        raise LutError("a length is repeated")
    for length in lengths:
        if length < spec.min_length - TOLERANCE:
            raise LutError(
                f"L = {length:g} um is under the minimum of {dev} on {kits.name(short)}, which is {spec.min_length:g} um"
            )
    # a table on a bin edge holds whichever bin rounding picked, so sky130's are taken clear of the edges
    try:
        model_bins = bins.read(short, dev)
    except bins.BinError as error:
        raise LutError(f"the bins of {dev} cannot be read: {error}") from None
    for length in lengths:
        edge = model_bins.length_edge(length)
        if edge is not None:
            raise LutError(f"L = {length:g} um lies within {1000 * bins.MARGIN:.0f} nm of the {edge:g} um bin edge of {dev}")
    edge = model_bins.width_edge(FINGER_WIDTH)
    if edge is not None:
        raise LutError(f"the finger width {FINGER_WIDTH:g} um lies within {1000 * bins.MARGIN:.0f} nm of the {edge:g} um bin edge of {dev}")
    low, high = vbs_range
    if low > high:
        raise LutError(f"the VBS range {low:g}:{high:g} runs downwards")
    if vbs_step <= 0:
        raise LutError("the VBS step must be above zero")
    supply = SUPPLY[short]
    if low < -supply or high > supply:
        raise LutError(f"VBS must stay within -{supply:g} to {supply:g} V on {kits.name(short)}")
    if jobs < 1:
        raise LutError("jobs must be at least 1")
    return spec


def deck_lines(short, dev, spec, model, section, first_length):
    name = model_name(short, dev)
    if short == "sky130":
        dut = f"xdut d g 0 b {name} w={FINGER_WIDTH:g} l={{length}} nf=1"
    else:
        dut = f"xdut d g 0 b {name} w={FINGER_WIDTH:g}u l={{length*1u}} ng=1"

    # PMOS sources face the other way, so every swept value stays a magnitude
    if spec.polarity == "nmos":
        sources = ["vgs g 0 dc 0", "vds d 0 dc 0", "vbs b 0 dc 0"]
    else:
        sources = ["vgs 0 g dc 0", "vds 0 d dc 0", "vbs 0 b dc 0"]

    return [
        f"* lut sweep of {name}",
        f'.lib "{model}" {section}',
        f".param length={spice(first_length)}",
        f".temp {TEMPERATURE:g}",
        *sources,
        dut,
    ]


def worker_deck(short, dev, spec, model, section, lengths, vbs, tasks, vgs, vds):
    prefix = instance(short, dev)
    names = OP_NAMES[short]
    vectors = [f"{prefix}[{name}]" for quantity in QUANTITIES for name in names[quantity]]
    save = "save v(g) v(d) v(b) " + " ".join(vectors)
    sweep = f"dc vgs {sweep_range(vgs)} vds {sweep_range(vds)}"

    lines = deck_lines(short, dev, spec, model, section, lengths[tasks[0][0]])
    lines += [".control", "set filetype=binary", save]
    current = tasks[0][0]
    for length_index, vbs_index in tasks:
        if length_index != current:
            lines += [f"alterparam length={spice(lengths[length_index])}", "reset", save]
            current = length_index
        lines += [
            f"alter vbs dc={spice(vbs[vbs_index])}",
            sweep,
            f"write {raw_name(length_index, vbs_index)}",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spice(value):
    return repr(float(value))


# the stop sits a tenth of a step past the last point, so rounding cannot drop it
def sweep_range(axis):
    step = float(axis[1] - axis[0])
    return f"{spice(axis[0])} {float(axis[-1]) + step / 10:.6g} {step:.6g}"


def raw_name(length_index, vbs_index):
    return f"sweep_{length_index}_{vbs_index}.raw"


def split(tasks, jobs):
    count = min(jobs, len(tasks))
    bounds = np.linspace(0, len(tasks), count + 1).round().astype(int)
    return [tasks[bounds[index]:bounds[index + 1]] for index in range(count)]


def read_sweep(folder, short, dev, spec, task, lengths, vbs, vgs, vds, log):
    length_index, vbs_index = task
    where = f"L = {lengths[length_index]:g} um, VBS = {vbs[vbs_index]:g} V"
    raw = folder / raw_name(length_index, vbs_index)
    if not raw.is_file():
        raise LutError(f"ngspice wrote no sweep for {dev} at {where}, see {log}")
    try:
        plots = ngspice.read_raw(raw)
    except ngspice.NgspiceError as error:
        raise LutError(f"{error}, see {log}") from None
    if len(plots) != 1:
        raise LutError(f"the sweep of {dev} at {where} holds {len(plots)} plots, see {log}")
    plot = plots[0]

    shape = (len(vds), len(vgs))
    expected = shape[0] * shape[1]

    # a sweep that stopped early is short, and a stale plot has the wrong biases
    sign = 1.0 if spec.polarity == "nmos" else -1.0
    biases = {
        "v(g)": sign * vgs[None, :],
        "v(d)": sign * vds[:, None],
        "v(b)": sign * np.full((1, 1), vbs[vbs_index]),
    }
    for node, value in biases.items():
        vector = plot.get(node)
        if vector is None or vector.size != expected:
            raise LutError(f"the sweep of {dev} at {where} is incomplete, see {log}")
        if np.max(np.abs(vector.reshape(shape) - value)) > 1e-6:
            raise LutError(f"the sweep of {dev} at {where} does not sit on the grid, see {log}")

    prefix = instance(short, dev)
    values = {}
    for quantity in QUANTITIES:
        array = np.zeros(shape)
        for name in OP_NAMES[short][quantity]:
            vector = f"{prefix}[{name}]"
            matches = [data for key, data in plot.items() if key in (vector, f"v({vector})", f"i({vector})")]
            if len(matches) != 1 or matches[0].size != expected:
                raise LutError(f"ngspice gave no {name} for {dev} at {where}, see {log}")
            array += matches[0].reshape(shape)
        array = array.T
        if not np.all(np.isfinite(array)):
            raise LutError(f"ngspice gave a non-finite {quantity} for {dev} at {where}, see {log}")
        values[quantity] = np.abs(array) if quantity in MAGNITUDES else array
    return values


def build(kit, dev, lengths, vbs_range=(0.0, 0.0), vbs_step=VBS_STEP, jobs=1, out_dir=None,
          vgs_step=VGS_STEP, vds_step=VDS_STEP, model=None):
    short = kit_short(kit)
    lengths = sorted(float(length) for length in lengths)
    spec = check_request(short, dev, lengths, vbs_range, vbs_step, jobs)
    vbs = grid(vbs_range[0], vbs_range[1], vbs_step, "VBS")
    supply = SUPPLY[short]
    vgs = grid(0.0, supply, vgs_step, "VGS")
    vds = grid(0.0, supply, vds_step, "VDS")
    if len(vgs) < 3 or len(vds) < 3:
        raise LutError("the VGS and VDS grids need at least three points each")

    try:
        if model is None:
            model_path, section = ngspice.library(short)
            model_file, _ = ngspice.library_name(short)
        else:
            model_path, section = Path(model), ngspice.LIBRARIES[short][1]
            model_file = str(model)
        ngspice.spiceinit(short)
    except ngspice.NgspiceError as error:
        raise LutError(str(error)) from None

    out_dir = Path(out_dir) if out_dir is not None else path(short, dev).parent
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{dev}.npz"
    partial = out_dir / f".{dev}.npz.partial"
    for stale in (target, partial):
        stale.unlink(missing_ok=True)
    for stale in out_dir.glob(f"run_{dev}_*"):
        if stale.is_dir() and stale.name[len(f"run_{dev}_"):].isdigit():
            shutil.rmtree(stale)

    workers = sweep(out_dir, short, dev, spec, model_path, section, lengths, vbs, vgs, vds, jobs)
    arrays = read_sweeps(workers, short, dev, spec, lengths, vbs, vgs, vds)
    steps = {"vgs": vgs_step, "vds": vds_step, "vbs": vbs_step}
    try:
        with open(partial, "wb") as handle:
            np.savez(handle, meta=np.array(json.dumps(table_meta(short, dev, spec, model_file, section, steps))),
                     L=np.array(lengths), vbs=vbs, vgs=vgs, vds=vds, **arrays)
        os.replace(partial, target)
    finally:
        partial.unlink(missing_ok=True)

    # the sweeps are in the table now, and the decks and logs stay
    for folder, chunk, _ in workers:
        for task in chunk:
            (folder / raw_name(*task)).unlink(missing_ok=True)
    return target


def sweep(out_dir, short, dev, spec, model_path, section, lengths, vbs, vgs, vds, jobs):
    """The sweeps started over jobs workers, each with its folder, its tasks and its ngspice process, and waited for."""
    tasks = [(length_index, vbs_index) for length_index in range(len(lengths)) for vbs_index in range(len(vbs))]
    chunks = split(tasks, jobs)

    # one folder, one ngspice and one thread per worker
    workers = []
    try:
        for worker, chunk in enumerate(chunks):
            folder = out_dir / f"run_{dev}_{worker}"
            ngspice.prepare(folder, short)
            deck = worker_deck(short, dev, spec, model_path, section, lengths, vbs, chunk, vgs, vds)
            (folder / "lut.sp").write_text(deck)
            workers.append((folder, chunk, ngspice.start(folder, "lut.sp", short)))
    except ngspice.NgspiceError as error:
        for _, _, process in workers:
            process.wait()
        raise LutError(str(error)) from None

    statuses = [process.wait() for _, _, process in workers]
    return [(folder, chunk, status) for (folder, chunk, _), status in zip(workers, statuses)]


def read_sweeps(workers, short, dev, spec, lengths, vbs, vgs, vds):
    arrays = {quantity: np.empty((len(lengths), len(vbs), len(vgs), len(vds)), dtype=np.float32) for quantity in QUANTITIES}
    for folder, chunk, status in workers:
        log = folder / "ngspice.log"
        problem = ngspice.failure(log, status)
        if problem:
            raise LutError(f"ngspice failed on {dev} ({problem}), see {log}")
        for task in chunk:
            values = read_sweep(folder, short, dev, spec, task, lengths, vbs, vgs, vds, log)
            for quantity, array in values.items():
                arrays[quantity][task] = array
    return arrays


def table_meta(short, dev, spec, model_file, section, steps):
    return {
        "kit": kits.name(short),
        "short": short,
        "device": dev,
        "model": model_name(short, dev),
        "polarity": spec.polarity,
        "model_file": model_file,
        "section": section,
        "finger_width_um": FINGER_WIDTH,
        "fingers": 1,
        "temperature_c": TEMPERATURE,
        "sign": SIGN,
        "op_names": {quantity: " + ".join(names) for quantity, names in OP_NAMES[short].items()},
        "units": UNITS,
        "unavailable": [],
        "cgg": CGG,
        "steps_v": steps,
        "ngspice": ngspice.version(),
    }


def meta(table):
    """The description stored with a table, read without loading its arrays."""
    table = Path(table)
    if not table.is_file():
        raise LutError(f"no table at {table}, build it with lofvf lut")
    try:
        with np.load(table, allow_pickle=False) as data:
            return json.loads(str(data["meta"]))
    except (OSError, ValueError, KeyError, zipfile.BadZipFile) as error:
        raise LutError(f"the table {table} cannot be read ({' '.join(str(error).split())})") from None


def describe(table):
    with np.load(table, allow_pickle=False) as data:
        return " x ".join(f"{data[name].size} {name}" for name in ("L", "vbs", "vgs", "vds"))


class Table:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise LutError(f"no table at {path}, build it with lofvf lut")
        with np.load(path, allow_pickle=False) as data:
            self.meta = json.loads(str(data["meta"]))
            self.axes = {name: np.asarray(data[name], dtype=float) for name in ("L", "vbs", "vgs", "vds")}
            self.data = {name: np.asarray(data[name], dtype=float) for name in data.files if name not in self.axes and name != "meta"}
        self.path = path
        self._interpolators = {}

    def quantity(self, name):
        if name not in self.data:
            known = ", ".join(self.data)
            raise LutError(f"{self.meta['device']} has no quantity '{name}' in its table, it has {known}")
        return self.data[name]

    def _interpolator(self, name, method, skip_zero_vds):
        key = (name, method, skip_zero_vds)
        if key not in self._interpolators:
            values = self.quantity(name)
            axes = dict(self.axes)
            if skip_zero_vds:
                axes["vds"] = axes["vds"][1:]
                values = values[..., 1:]

            # an axis of one value cannot be interpolated, so it is held fixed
            kept = [index for index, axis in enumerate(axes.values()) if len(axis) > 1]
            index = tuple(slice(None) if position in kept else 0 for position in range(4))
            points = [list(axes.values())[position] for position in kept]
            try:
                function = RegularGridInterpolator(points, values[index], method=method)
            except ValueError as error:
                raise LutError(f"cannot interpolate {name} by {method}: {' '.join(str(error).split())}") from None
            self._interpolators[key] = (function, kept, axes)
        return self._interpolators[key]

    def _evaluate(self, name, L, vbs, vgs, vds, method, skip_zero_vds):
        function, kept, axes = self._interpolator(name, method, skip_zero_vds)
        coordinates = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (L, vbs, vgs, vds)))
        columns = []
        for position, (axis_name, axis) in enumerate(axes.items()):
            values = coordinates[position]
            low, high = axis[0], axis[-1]
            if np.any(values < low - TOLERANCE) or np.any(values > high + TOLERANCE):
                outside = values[(values < low - TOLERANCE) | (values > high + TOLERANCE)].flat[0]
                raise LutError(
                    f"{axis_name} = {outside:g} is outside the {self.meta['device']} table, which spans {low:g} to {high:g}"
                )
            if position in kept:
                columns.append(np.clip(values, low, high))
        result = function(np.stack([column.ravel() for column in columns], axis=-1)).reshape(coordinates[0].shape)
        return float(result) if result.ndim == 0 else result

    def at(self, quantity, L, vbs, vgs, vds, method="linear"):
        if quantity == "gm_id":
            return self._evaluate("gm", L, vbs, vgs, vds, method, False) / self._evaluate("id", L, vbs, vgs, vds, method, False)
        return self._evaluate(quantity, L, vbs, vgs, vds, method, False)

    def gm_id_curve(self, L, vds, vbs=0.0, method="linear"):
        vgs = self.axes["vgs"]
        if vds < self.axes["vds"][1] - TOLERANCE:
            raise LutError(
                f"VDS = {vds:g} V is under the table's first step of {self.axes['vds'][1]:g} V, and gm/id is not read at VDS = 0"
            )
        gm = self._evaluate("gm", L, vbs, vgs, vds, method, True)
        current = self._evaluate("id", L, vbs, vgs, vds, method, True)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(current > 0, gm / current, np.nan)
        return vgs, ratio

    def at_gm_id(self, quantity, gm_id, L, vds, vbs=0.0, method="linear"):
        vgs, ratio = self.gm_id_curve(L, vds, vbs, method)
        where = f"L = {L:g} um, VDS = {vds:g} V and VBS = {vbs:g} V"
        if np.all(np.isnan(ratio)):
            raise LutError(f"{self.meta['device']} carries no current at {where}")

        # gm/id falls with VGS above its peak in weak inversion, and only that branch is searched
        peak = int(np.nanargmax(ratio))
        branch = ratio[peak:]
        if np.any(np.isnan(branch)) or gm_id > branch[0] or gm_id < np.min(branch):
            raise LutError(
                f"gm/id = {gm_id:g} /V is outside the {np.nanmin(branch):.3g} to {branch[0]:.3g} /V "
                f"that {self.meta['device']} gives at {where}"
            )
        crossing = peak + int(np.argmax(branch <= gm_id))
        if crossing == peak:
            point = float(vgs[peak])
        else:
            upper, lower = ratio[crossing - 1], ratio[crossing]
            fraction = (upper - gm_id) / (upper - lower)
            point = float(vgs[crossing - 1] + fraction * (vgs[crossing] - vgs[crossing - 1]))

        if quantity == "vgs":
            return point
        if quantity == "gm_id":
            return float(gm_id)
        return self._evaluate(quantity, L, vbs, point, vds, method, True)
