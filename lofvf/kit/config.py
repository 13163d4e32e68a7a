import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"
    hbt: str = "typical"
    params: dict = field(default_factory=dict)


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ConfigError(f"{path} is not there") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path} cannot be read: {error}") from None
    except OSError as error:
        raise ConfigError(f"{path} cannot be read: {error.strerror}") from None


def load(path, root=None):
    """The configuration with its included files added, as the sign-off reads it."""
    root = Path(root) if root is not None else Path.cwd()
    path = Path(path)
    return _load(path if path.is_absolute() else root / path, root, ())


def _load(path, root, chain):
    if path in chain:
        raise ConfigError(f"{path} includes itself")
    data = read_toml(path)
    include = data.pop("include", None)
    names = [] if include is None else [include] if isinstance(include, str) else include

    # included files first, so the locked corners keep their order
    merged = {}
    for name in names:
        _add(merged, _load(root / os.path.expandvars(name), root, chain + (path,)), path)
    _add(merged, data, path)
    return merged


def included_corners(path, root=None):
    """Names of the corners that the configuration's included files give, which are the lock's own."""
    root = Path(root) if root is not None else Path.cwd()
    path = Path(path)
    data = read_toml(path if path.is_absolute() else root / path)
    include = data.get("include")
    names = [] if include is None else [include] if isinstance(include, str) else include
    found = []
    for name in names:
        included = _load(root / os.path.expandvars(name), root, (path,))
        found += [entry.get("name") for entry in included.get("corner", [])]
    return tuple(found)


def _add(merged, data, path):
    for key, value in data.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif key in merged:
            raise ConfigError(f"{key} is set twice in {path} and its includes")
        else:
            merged[key] = value


def corners(configuration):
    found = []
    for entry in configuration.get("corner", []):
        try:
            found.append(
                Corner(
                    name=entry["name"],
                    process=entry["process"],
                    vdd=float(entry["vdd"]),
                    temp=float(entry["temp"]),
                    res=entry.get("res", "typical"),
                    cap=entry.get("cap", "typical"),
                    hbt=entry.get("hbt", "typical"),
                    params=dict(entry.get("params", {})),
                )
            )
        except KeyError as error:
            raise ConfigError(f"a corner has no {error.args[0]}") from None
    if not found:
        raise ConfigError("the configuration names no corner")
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise ConfigError("two corners share a name")
    return found


def corner(configuration, name):
    for candidate in corners(configuration):
        if candidate.name == name:
            return candidate
    raise ConfigError(f"no corner named {name}")


def spice_options(configuration):
    """The .option line that every simulation of the configuration carries, or none."""
    options = configuration.get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise ConfigError("spice.options must be a string")
    return f".option {options}" if options.strip() else ""
