import math
import os
from pathlib import Path

from lofvf.kit import config

WRITER = "lofvf size"

# sizes in um, per kind of device
KEYS = {
    "transistor": ("W", "L", "nf"),
    "resistor": ("L",),
    "capacitor": ("W", "L"),
}


class SizesError(ValueError):
    pass


def check(sizes, kinds, where):
    missing = [name for name in kinds if name not in sizes]
    if missing:
        raise SizesError(f"{where} has no sizes for {', '.join(missing)}")
    extra = [name for name in sizes if name not in kinds]
    if extra:
        raise SizesError(f"{where} sizes {', '.join(extra)}, which the schematic does not hold")

    checked = {}
    for name, device_kind in kinds.items():
        entry = sizes[name]
        if not isinstance(entry, dict):
            raise SizesError(f"{where}: {name} is not a table of sizes")
        keys = KEYS[device_kind]
        absent = [key for key in keys if key not in entry]
        if absent:
            raise SizesError(f"{where}: {name} has no {', '.join(absent)}")
        unknown = [key for key in entry if key not in keys]
        if unknown:
            raise SizesError(f"{where}: {name} has {', '.join(unknown)}, which a {device_kind} does not take")
        values = {}
        for key in keys:
            value = entry[key]
            if key == "nf":
                if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                    raise SizesError(f"{where}: {name} has nf = {value!r}, not a whole number from 1")
            elif not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
                raise SizesError(f"{where}: {name} has {key} = {value!r}, not a size above zero")
            values[key] = value if key == "nf" else float(value)
        checked[name] = values
    return checked


def write(path, sizes, kinds, run):
    """Write the sizes of every device, naming the run that chose them."""
    if not isinstance(run, str) or not run.strip() or "\n" in run:
        raise SizesError("the run needs a name on one line")
    checked = check(sizes, kinds, "the sizes to write")

    lines = [
        f"# written by {WRITER}, rerun it rather than editing this file",
        f'written_by = "{WRITER}"',
        f"run = {quoted(run)}",
    ]
    for name, values in checked.items():
        lines += ["", f"[{name}]"]
        lines += [f"{key} = {value}" if key == "nf" else f"{key} = {value!r}" for key, value in values.items()]

    path = Path(path)
    partial = path.with_name(f".{path.name}.{os.getpid()}.partial")
    try:
        partial.write_text("\n".join(lines) + "\n")
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path


def quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def read(path, kinds, any_writer=False):
    """The sizes that lofvf size wrote, refused when the file is garbled, foreign or incomplete; with any_writer,
    a file in the same form that names whatever wrote it, such as the start of a sizing."""
    path = Path(path)
    try:
        data = config.read_toml(path)
    except config.ConfigError as error:
        raise SizesError(str(error)) from None

    writer = data.pop("written_by", None)
    if any_writer:
        if not isinstance(writer, str) or not writer.strip():
            raise SizesError(f"{path} does not say what wrote it")
    elif writer != WRITER:
        raise SizesError(f"{path} does not say that {WRITER} wrote it")
    run = data.pop("run", None)
    if not isinstance(run, str) or not run.strip():
        raise SizesError(f"{path} names no run")
    return run, check(data, kinds, str(path))
