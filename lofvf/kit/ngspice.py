import glob
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np


class NgspiceError(RuntimeError):
    pass


# model library and section of the typical corner, relative to PDK_ROOT
LIBRARIES = {
    "sky130": ("sky130A/libs.tech/combined/sky130.lib.spice", "tt"),
    "sg13g2": ("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib", "mos_tt"),
}

OSDI_FOLDER = "ihp-sg13g2/libs.tech/ngspice/osdi"

# ngspice often exits 0 after a failed reset or sweep, so the log is read as well
FAILURE = re.compile(r"error|abort|iteration limit|singular|timestep too small|not parsed", re.IGNORECASE)
# a singular matrix that gmin stepping then gets past is only a warning, and the sign-off keeps that run's figures;
# a run that does not recover still fails on its missing figures or its own error line
RECOVERED = re.compile(r"^\W*warning: singular matrix", re.IGNORECASE)

# a kit device of a netlist, and the sizes that each kind of kit device takes
DEVICE = re.compile(r"^x(\S+)\s.*?\b(sky130_fd_pr__\w+|sg13_[lh]v_[np]mos|rppd|rhigh|rsil|cap_cmim)\b",
                    re.IGNORECASE)
KINDS = (
    (re.compile(r"__[np]fet_"), "fet", ("W", "L", "nf")),
    (re.compile(r"__res_"), "res", ("L",)),
    (re.compile(r"__cap_mim_"), "cap", ("W", "L")),
    (re.compile(r"^sg13_[lh]v_[np]mos$"), "fet", ("w", "l", "ng")),
    (re.compile(r"^(rppd|rhigh|rsil)$"), "res", ("w", "l")),
    (re.compile(r"^cap_cmim$"), "cap", ("w", "l")),
)


# sky130 corner files as the sign-off's decks include them, relative to PDK_ROOT
SKY130_COMBINED = "sky130A/libs.tech/combined"
SKY130_MODELS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")
SKY130_PARAMETER_CORNER = {"typical": "nom", "high": "high", "low": "low"}

# ihp-sg13g2 corner libraries as the sign-off's decks take them, relative to PDK_ROOT; a corner without
# res or cap reads typical here and typ in the kit's section names
SG13G2_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
SG13G2_PARASITIC_CORNER = {"typical": "typ", "typ": "typ", "bcs": "bcs", "wcs": "wcs"}
# the diode library has tt, ss and ff only, and no mismatch section; the cross corners take its tt
SG13G2_DIODE_CORNER = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the kit models cannot be found")
    return Path(root)


def library(short):
    relative, section = LIBRARIES[short]
    path = pdk_root() / relative
    if not path.is_file():
        raise NgspiceError(f"the model library $PDK_ROOT/{relative} is not there")
    return path, section


def library_name(short):
    relative, section = LIBRARIES[short]
    return f"$PDK_ROOT/{relative}", section


def spiceinit(short):
    # the sign-off's own decks start with these settings, so own runs take them too
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if short == "sky130":
        lines.append("set ngbehavior=hsa")
    else:
        modules = sorted(glob.glob(str(pdk_root() / OSDI_FOLDER / "*.osdi")))
        if not modules:
            raise NgspiceError(f"no OSDI modules in $PDK_ROOT/{OSDI_FOLDER}")
        lines += [f"osdi {module}" for module in modules]
    return "\n".join(lines) + "\n"


def marked_lines(netlist, cell):
    """Every line of a netlist, each with whether it lies inside one subcircuit, between its .subckt and .ends cards."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            yield line, False
        elif keyword == ".ends":
            inside = False
            yield line, False
        else:
            yield line, inside


def cell_lines(netlist, cell):
    """The lines of one subcircuit of a netlist, blank lines left out."""
    return (line for line, inside in marked_lines(netlist, cell) if inside and line.strip())


def kit_of(model):
    """The kit of a device model that DEVICE matches."""
    return "sky130" if model.lower().startswith("sky130_fd_pr__") else "sg13g2"


def device_path(instance, name, model):
    """The path of a transistor's parameters below an instance; ihp-sg13g2's PSP transistors are OSDI devices,
    whose letter is n."""
    letter = "m" if kit_of(model) == "sky130" else "n"
    return f"@{letter}.{instance}.x{name.lower()}.{letter}{model.lower()}"


def device_kind(model):
    """The kind of a kit device, with the sizes that it takes from the netlist, or None, None."""
    for pattern, name, keys in KINDS:
        if pattern.search(model):
            return name, keys
    return None, None


def corner_header(short, corner, mismatch=False):
    """Model and corner lines of a deck at one corner, with the kit's mismatch off or on."""
    if short == "sg13g2":
        return sg13g2_header(corner, mismatch)
    if short != "sky130":
        raise NgspiceError(f"no corner header is written for {short}")
    for name, value in (("res", corner.res), ("cap", corner.cap)):
        if value not in SKY130_PARAMETER_CORNER:
            raise NgspiceError(f"corner {corner.name} has {name} = {value!r}, not typical, high or low")
    combined = pdk_root() / SKY130_COMBINED
    process = corner.process
    files = [
        combined / "continuous" / f"parameters_fet_{process}.spice",
        combined / "continuous" / f"parameters_res_{SKY130_PARAMETER_CORNER[corner.res]}.spice",
        combined / "continuous" / f"parameters_cap_{SKY130_PARAMETER_CORNER[corner.cap]}.spice",
        *(combined / "continuous" / f"models_{kind}.spice" for kind in SKY130_MODELS),
        combined / "corners" / f"{process}.spice",
        combined / "corners" / process / "specialized_cells.spice",
        combined / "rescap" / f"res_{corner.res}__cap_{corner.cap}.spice",
        combined / "rescap" / f"res_{corner.res}__cap_{corner.cap}__lin.spice",
    ]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise NgspiceError(f"corner {corner.name} needs {missing[0]}, which is not there")
    lines = [
        f"* {corner.name}: {process}, {corner.vdd:g} V, {corner.temp:g} C, res {corner.res}, cap {corner.cap}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {path}" for path in files]
    return "\n".join(lines + corner_settings(corner)) + "\n"


def corner_settings(corner):
    lines = [f".temp {corner.temp:g}", f".param vdd={corner.vdd!r}"]
    return lines + [f".param {name}={value!r}" for name, value in corner.params.items()]


def sections(path):
    """Names of the .lib sections of a model library."""
    found = set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            found.add(words[1].lower())
    return found


def sg13g2_header(corner, mismatch):
    for name, value in (("res", corner.res), ("cap", corner.cap), ("hbt", corner.hbt)):
        if value not in SG13G2_PARASITIC_CORNER:
            raise NgspiceError(f"corner {corner.name} has {name} = {value!r}, not typ, bcs or wcs")
    if corner.process not in SG13G2_DIODE_CORNER:
        raise NgspiceError(f"corner {corner.name} has process {corner.process!r}, not tt, ss, ff, sf or fs")
    folder = pdk_root() / SG13G2_MODELS
    variant = "_mismatch" if mismatch else ""
    libraries = [
        ("cornerMOSlv.lib", f"mos_{corner.process}{variant}"),
        ("cornerMOShv.lib", f"mos_{corner.process}{variant}"),
        ("cornerRES.lib", f"res_{SG13G2_PARASITIC_CORNER[corner.res]}{variant}"),
        ("cornerCAP.lib", f"cap_{SG13G2_PARASITIC_CORNER[corner.cap]}{variant}"),
        ("cornerHBT.lib", f"hbt_{SG13G2_PARASITIC_CORNER[corner.hbt]}{variant}"),
        ("cornerDIO.lib", f"dio_{SG13G2_DIODE_CORNER[corner.process]}"),
    ]
    lines = [f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, res {corner.res}, "
             f"cap {corner.cap}"]
    for name, section in libraries:
        path = folder / name
        if not path.is_file():
            raise NgspiceError(f"corner {corner.name} needs {path}, which is not there")
        if section not in sections(path):
            raise NgspiceError(f"corner {corner.name} needs the section {section} of {path}, which it lacks")
        lines.append(f".lib {path} {section}")
    bondpad = folder / "sg13g2_bondpad.lib"
    if not bondpad.is_file():
        raise NgspiceError(f"corner {corner.name} needs {bondpad}, which is not there")
    lines.append(f".include {bondpad}")
    return "\n".join(lines + corner_settings(corner)) + "\n"


def prepare(folder, short):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(short))
    return folder


def environment(short):
    values = dict(os.environ, OMP_NUM_THREADS="1")
    if short == "sg13g2":
        values.setdefault("PDK", "ihp-sg13g2")
    return values


def start(folder, deck, short, log="ngspice.log"):
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    with open(folder / log, "w") as handle:
        return subprocess.Popen(
            ["ngspice", "-b", deck],
            cwd=folder,
            env=environment(short),
            stdin=subprocess.DEVNULL,
            stdout=handle,
            stderr=subprocess.STDOUT,
        )


def troubled(line):
    return bool(FAILURE.search(line)) and not RECOVERED.search(line)


def failure(log, status):
    # the first line that reports trouble, or the exit status when there is none
    text = Path(log).read_text(errors="replace")
    for line in text.splitlines():
        if troubled(line):
            return " ".join(line.split())
    if status != 0:
        return f"ngspice exited with status {status}"
    return None


def run(folder, deck, short, log="ngspice.log"):
    process = start(folder, deck, short, log)
    status = process.wait()
    problem = failure(Path(folder) / log, status)
    if problem:
        raise NgspiceError(f"{problem}, see {Path(folder) / log}")


def read_raw(path):
    data = Path(path).read_bytes()
    plots = []
    position = 0
    marker = b"Binary:\n"
    while position < len(data):
        end = data.find(marker, position)
        if end < 0:
            raise NgspiceError(f"{path} is not a binary raw file")
        names = []
        count = points = None
        listing = False
        for line in data[position:end].decode(errors="replace").splitlines():
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                listing = True
            elif listing and line.startswith("\t"):
                names.append(line.split("\t")[2])
        if count is None or points is None or len(names) != count:
            raise NgspiceError(f"{path} has an unreadable header")
        start_of_values = end + len(marker)
        size = 8 * count * points
        if start_of_values + size > len(data):
            raise NgspiceError(f"{path} stops short of its {points} points")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=start_of_values)
        values = values.reshape(points, count)
        plots.append({name: values[:, index].copy() for index, name in enumerate(names)})
        position = start_of_values + size
    return plots


def version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        return "unknown"
    match = re.search(r"ngspice-\S+", result.stdout)
    return match[0] if match else "unknown"
