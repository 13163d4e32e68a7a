from dataclasses import dataclass


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    short: str
    pdk: str


KITS = {
    "sky130": Kit(name="sky130", short="sky130", pdk="sky130A"),
    "ihp-sg13g2": Kit(name="ihp-sg13g2", short="sg13g2", pdk="ihp-sg13g2"),
}

DEFAULT = "sky130"


def get(kit):
    try:
        return KITS[kit]
    except KeyError:
        known = " and ".join(KITS)
        raise KitError(f"unknown kit '{kit}', the kits are {known}") from None


def short(kit):
    return get(kit).short


def name(short_name):
    return next(kit.name for kit in KITS.values() if kit.short == short_name)


def pdk_folder(kit):
    return get(kit).pdk
