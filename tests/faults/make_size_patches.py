"""Writes the planted faults that change a device's size, from the committed sizes and schematic, so that they apply
again after every sizing: input_quarter_w, m14_quarter_w and m5c_double_l.

    .venv/bin/python tests/faults/make_size_patches.py
"""
import difflib
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SIZES = "design/sky130/sizes.toml"
SCHEMATIC = "design/sky130/fvf_follower.sch"


def number(value):
    return f"{value:g}"


def sizes_edit(text, device, changes):
    """The sizes file with some sizes of one device changed."""
    lines = text.splitlines(keepends=True)
    inside = False
    found = set()
    for index, line in enumerate(lines):
        if line.startswith("["):
            inside = line.strip() == f"[{device}]"
            continue
        key = line.split("=", 1)[0].strip()
        if inside and key in changes:
            value = changes[key]
            lines[index] = f"{key} = {value if key == 'nf' else float(value)}\n"
            found.add(key)
    if found != set(changes):
        raise SystemExit(f"{SIZES} gives no {', '.join(sorted(set(changes) - found))} of {device}")
    return "".join(lines)


def schematic_edit(text, device, changes):
    """The schematic with some attributes of one instance changed."""
    lines = text.splitlines(keepends=True)
    inside = False
    found = set()
    for index, line in enumerate(lines):
        if re.search(rf"\{{name={device}$", line.rstrip("\n")):
            inside = True
            continue
        if inside and line.startswith("}"):
            break
        key = line.split("=", 1)[0]
        if inside and key in changes:
            lines[index] = f"{key}={number(changes[key])}\n"
            found.add(key)
    if found != set(changes):
        raise SystemExit(f"{SCHEMATIC} gives no {', '.join(sorted(set(changes) - found))} of {device}")
    return "".join(lines)


def diff(path, before, after):
    return "".join(difflib.unified_diff(before.splitlines(keepends=True), after.splitlines(keepends=True),
                                        f"a/{path}", f"b/{path}", n=3))


def write(name, text, device, changes):
    sizes = (ROOT / SIZES).read_text()
    schematic = (ROOT / SCHEMATIC).read_text()
    body = (diff(SCHEMATIC, schematic, schematic_edit(schematic, device, changes))
            + diff(SIZES, sizes, sizes_edit(sizes, device, changes)))
    header = f"deliberate test bug: {name}\n\n{text.strip()}\n\n"
    (ROOT / "tests" / "faults" / f"{name}.patch").write_text(header + body)


def main():
    sizes = tomllib.loads((ROOT / SIZES).read_text())
    m1, m14, m5c = sizes["M1"], sizes["M14"], sizes["M5C"]
    finger = m1["W"] / m1["nf"]
    write("input_quarter_w", f"""
M1, the bulk-driven input device, is cut from W = {number(m1['W'])} um in {m1['nf']} fingers to W = {number(2 * finger)} um in 2
fingers, in design/sky130/sizes.toml and in the committed schematic that make schematic types
out from it. The finger width stays at {number(finger)} um. M1 must then carry the current of the M6 and M4
stack at {m1['nf'] // 2} times the current density of the replica M2, so its well is pulled below the
output and the offset moves far past its threshold, which the yield row is to catch. The build
remakes netlist and layout, so the extracted layout carries the narrow M1. Written by
tests/faults/make_size_patches.py from the committed sizes.
""", "M1", {"W": 2 * finger, "nf": 2})
    write("m14_quarter_w", f"""
M14, the diode that sets the cascode bias vbn, is narrowed to a quarter of its width, from
{number(m14['W'])} um to {number(m14['W'] / 4)} um, in the schematic and in design/sky130/sizes.toml. vbn rises by the extra
gate drive that the current of M13 needs in the narrower diode. Written by
tests/faults/make_size_patches.py from the committed sizes.
""", "M14", {"W": m14["W"] / 4})
    write("m5c_double_l", f"""
M5C, the cascode of the replica sink M5, is drawn at twice its length ({number(2 * m5c['L'])} um for {number(m5c['L'])} um)
in the schematic and in design/sky130/sizes.toml. Its gate-source voltage at the replica
current rises, so the drain of M5 sits lower. Written by tests/faults/make_size_patches.py
from the committed sizes.
""", "M5C", {"L": round(2 * m5c["L"], 6)})
    return 0


if __name__ == "__main__":
    sys.exit(main())
