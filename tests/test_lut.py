import re
from pathlib import Path

import numpy as np
import pytest

from lofvf.kit import ngspice
from lofvf.tables import lut
from command import lofvf


# one L, three VBS planes and a 0.1 V grid keep each table to a few seconds
TINY = {
    ("sky130", "pfet_01v8_lvt"): 0.55,
    ("sky130", "nfet_01v8"): 0.55,
    ("ihp-sg13g2", "sg13_lv_pmos"): 0.3,
    ("ihp-sg13g2", "sg13_lv_nmos"): 0.3,
}
TINY_VBS = (-0.2, 0.2)
TINY_STEP = 0.1

# a bias on the grid with VGS, VDS and VBS all different, so a swapped axis shows
POINT = {"sky130": (0.8, 1.1, -0.2), "sg13g2": (0.6, 0.9, -0.2)}

OP_VALUE = re.compile(r"^\s*(\S+\[(\w+)\])\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)")


def refused(result, cwd):
    lines = result.stderr.splitlines()
    assert result.returncode == 2, result.stdout + result.stderr
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("lofvf lut: ")
    assert not list(Path(cwd).rglob("*.npz*"))
    return lines[0]


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    built = {}

    def get(kit, dev):
        if (kit, dev) not in built:
            out_dir = tmp_path_factory.mktemp(dev)
            built[kit, dev] = lut.Table(
                lut.build(
                    kit, dev, [TINY[kit, dev]], TINY_VBS, 0.2, jobs=2, out_dir=out_dir,
                    vgs_step=TINY_STEP, vds_step=TINY_STEP,
                )
            )
        return built[kit, dev]

    return get


def operating_point(folder, kit, dev, length, vgs, vds, vbs):
    short = lut.kit_short(kit)
    polarity = lut.DEVICES[short][dev].polarity
    model, section = ngspice.library(short)
    ngspice.prepare(folder, short)

    # the source sits off ground here, and the PMOS hangs from the supply
    if polarity == "nmos":
        source = 0.2
        gate, drain, bulk = source + vgs, source + vds, source + vbs
    else:
        source = lut.SUPPLY[short]
        gate, drain, bulk = source - vgs, source - vds, source - vbs
    if short == "sky130":
        dut = f"xdut nd ng ns nb sky130_fd_pr__{dev} w={lut.FINGER_WIDTH} l={length} nf=1"
        prefix = f"@m.xdut.msky130_fd_pr__{dev}"
        names = ["id", "gm", "gmbs", "gds", "vdsat", "vth", "cgg"]
    else:
        dut = f"xdut nd ng ns nb {dev} w={lut.FINGER_WIDTH}u l={length}u ng=1"
        prefix = f"@n.xdut.n{dev}"
        names = ["ids", "gm", "gmb", "gds", "vdss", "vth", "cgg", "cgsol", "cgdol"]
    deck = [
        "* operating point for the table check",
        f'.lib "{model}" {section}',
        ".temp 27",
        f"vs ns 0 dc {source!r}",
        f"vg ng 0 dc {gate!r}",
        f"vd nd 0 dc {drain!r}",
        f"vb nb 0 dc {bulk!r}",
        dut,
        ".control",
        "op",
        *(f"print {prefix}[{name}]" for name in names),
        ".endc",
        ".end",
    ]
    (Path(folder) / "op.sp").write_text("\n".join(deck) + "\n")
    ngspice.run(folder, "op.sp", short)

    values = {}
    for line in (Path(folder) / "ngspice.log").read_text().splitlines():
        match = OP_VALUE.match(line)
        if match:
            values[match[2]] = float(match[3])
    assert set(names) <= set(values), values
    return values


@pytest.mark.parametrize("kit, dev", list(TINY))
def test_table_matches_operating_point(tables, tmp_path, kit, dev):
    table = tables(kit, dev)
    short = lut.kit_short(kit)
    length = TINY[kit, dev]
    vgs, vds, vbs = POINT[short]
    for name, value in (("vgs", vgs), ("vds", vds), ("vbs", vbs)):
        assert np.min(np.abs(table.axes[name] - value)) < 1e-9

    op = operating_point(tmp_path, kit, dev, length, vgs, vds, vbs)
    if short == "sky130":
        expected = {
            "id": abs(op["id"]), "gm": op["gm"], "gmb": op["gmbs"], "gds": op["gds"],
            "vdsat": abs(op["vdsat"]), "vt": abs(op["vth"]), "cgg": op["cgg"],
        }
    else:
        expected = {
            "id": abs(op["ids"]), "gm": op["gm"], "gmb": op["gmb"], "gds": op["gds"],
            "vdsat": abs(op["vdss"]), "vt": abs(op["vth"]), "cgg": op["cgg"] + op["cgsol"] + op["cgdol"],
        }

    errors = {}
    for quantity, value in expected.items():
        stored = table.at(quantity, length, vbs, vgs, vds)
        errors[quantity] = abs(stored - value) / abs(value)
    assert max(errors.values()) < 0.01, errors


@pytest.mark.parametrize("kit, dev", list(TINY))
def test_table_layout_and_metadata(tables, kit, dev):
    table = tables(kit, dev)
    short = lut.kit_short(kit)
    shape = tuple(len(table.axes[name]) for name in ("L", "vbs", "vgs", "vds"))
    assert shape == (1, 3, round(lut.SUPPLY[short] / TINY_STEP) + 1, round(lut.SUPPLY[short] / TINY_STEP) + 1)
    for quantity in lut.QUANTITIES:
        assert table.data[quantity].shape == shape
    assert table.meta["kit"] == kit
    assert table.meta["device"] == dev
    assert table.meta["model_file"].startswith("$PDK_ROOT/")
    assert table.meta["section"] == ngspice.LIBRARIES[short][1]
    assert table.meta["finger_width_um"] == 5.5
    assert table.meta["temperature_c"] == 27.0
    assert "reverse body bias" in table.meta["sign"]
    assert table.meta["unavailable"] == []

    # reverse body bias raises the threshold on both types
    vt = [table.at("vt", TINY[kit, dev], vbs, 0.6, 0.6) for vbs in (-0.2, 0.0, 0.2)]
    assert vt[0] > vt[1] > vt[2]


@pytest.mark.parametrize("kit, dev", list(TINY))
def test_at_gm_id_between_neighbours(tables, kit, dev):
    table = tables(kit, dev)
    length = TINY[kit, dev]
    vds = 0.6
    vgs, ratio = table.gm_id_curve(length, vds)
    peak = int(np.nanargmax(ratio))
    index = peak + 3
    target = 0.5 * (ratio[index] + ratio[index + 1])

    point = table.at_gm_id("vgs", target, length, vds)
    assert vgs[index] < point < vgs[index + 1]

    current = table.at_gm_id("id", target, length, vds)
    low, high = sorted(table.at("id", length, 0.0, vgs[position], vds) for position in (index, index + 1))
    assert low < current < high
    assert table.at_gm_id("vgs", ratio[index], length, vds) == pytest.approx(vgs[index])

    with pytest.raises(lut.LutError, match="outside"):
        table.at_gm_id("vgs", ratio[peak] + 5.0, length, vds)
    with pytest.raises(lut.LutError, match="VDS = 0"):
        table.at_gm_id("vgs", target, length, 0.0)


def test_failed_run_leaves_no_table(tmp_path):
    stale = tmp_path / "pfet_01v8_lvt.npz"
    stale.write_bytes(b"an older table")
    with pytest.raises(lut.LutError, match=r"ngspice\.log"):
        lut.build(
            "sky130", "pfet_01v8_lvt", [0.55], out_dir=tmp_path,
            vgs_step=TINY_STEP, vds_step=TINY_STEP, model=tmp_path / "missing.lib.spice",
        )
    assert not list(tmp_path.glob("*.npz*"))
    assert not list(tmp_path.glob(".*.partial"))


def test_length_the_model_rejects(tmp_path):
    # the first length sweeps, then the model finds no bin for 30 um after the reset
    result = lofvf("lut", "--kit", "sky130", "--dev", "pfet_01v8_lvt", "--L", "0.55,30", cwd=tmp_path)
    line = refused(result, tmp_path)
    assert "ngspice.log" in line


@pytest.mark.parametrize("args, words", [
    (["--kit", "sky130", "--dev", "pfet_01v8_x", "--L", "0.55"], ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]),
    (["--kit", "ihp-sg13g2", "--dev", "pfet_01v8_lvt", "--L", "0.55"], ["sg13_lv_nmos", "sg13_lv_pmos"]),
    (["--kit", "nokit", "--dev", "pfet_01v8_lvt", "--L", "0.55"], ["sky130", "ihp-sg13g2"]),
])
def test_unknown_device_or_kit(tmp_path, args, words):
    line = refused(lofvf("lut", *args, cwd=tmp_path), tmp_path)
    for word in words:
        assert word in line


@pytest.mark.parametrize("kit, dev, minimum", [
    ("sky130", "pfet_01v8_lvt", "0.35"),
    ("sky130", "nfet_01v8", "0.15"),
    ("sky130", "nfet_01v8_lvt", "0.15"),
    ("ihp-sg13g2", "sg13_lv_pmos", "0.13"),
    ("ihp-sg13g2", "sg13_lv_nmos", "0.13"),
])
def test_length_under_minimum(tmp_path, kit, dev, minimum):
    short_length = f"{float(minimum) - 0.01:g}"
    line = refused(lofvf("lut", "--kit", kit, "--dev", dev, "--L", f"{short_length},1.1", cwd=tmp_path), tmp_path)
    assert f"{minimum} um" in line


@pytest.mark.parametrize("lengths, edge", [("0.5", "0.5"), ("0.55,1.995", "2"), ("0.35", "0.35")])
def test_length_on_a_bin_edge(tmp_path, lengths, edge):
    # a table on an edge holds whichever bin rounding picked; 0.35 um is also the least length of pfet_01v8_lvt
    line = refused(lofvf("lut", "--kit", "sky130", "--dev", "pfet_01v8_lvt", "--L", lengths, cwd=tmp_path), tmp_path)
    assert f"{edge} um bin edge" in line


@pytest.mark.parametrize("vbs", ["--vbs=0.3", "--vbs=a:b", "--vbs=0.3:-0.3", "--vbs=:0.3", "--vbs=-0.3:0.3:0.1"])
def test_garbled_vbs(tmp_path, vbs):
    refused(lofvf("lut", "--kit", "sky130", "--dev", "pfet_01v8_lvt", "--L", "0.55", vbs, cwd=tmp_path), tmp_path)


@pytest.mark.parametrize("lengths", ["0.55,,1.1", "x", "0.55,0.55", ""])
def test_garbled_lengths(tmp_path, lengths):
    refused(lofvf("lut", "--kit", "sky130", "--dev", "pfet_01v8_lvt", "--L", lengths, cwd=tmp_path), tmp_path)


@pytest.mark.parametrize("args", [
    ["--vbs-step", "0"],
    ["--vbs-step", "0.07", "--vbs=-0.3:0.3"],
    ["--jobs", "0"],
    ["--jobs", "two"],
])
def test_garbled_step_and_jobs(tmp_path, args):
    refused(lofvf("lut", "--kit", "sky130", "--dev", "pfet_01v8_lvt", "--L", "0.55", *args, cwd=tmp_path), tmp_path)


def test_vbs_given_apart_from_its_flag(tmp_path):
    result = lofvf("lut", "--kit", "sky130", "--dev", "pfet_01v8_lvt", "--L", "0.2", "--vbs", "-0.3:0.3", cwd=tmp_path)
    assert "0.35 um" in refused(result, tmp_path)


def test_path():
    assert lut.path("sg13g2", "sg13_lv_pmos") == Path("build/lut/sg13g2/sg13_lv_pmos.npz")
