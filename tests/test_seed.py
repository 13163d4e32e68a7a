import re
from pathlib import Path

from lofvf.kit import config, ngspice
from lofvf.simulate import evaluator, libngspice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "sky130" / "fvf_follower.spice"
OFFSET = re.compile(r"^offset_mv = (\S+)$", re.M)


def offset(folder, seed, control_prefix=()):
    configuration = config.load(ROOT / "signoff" / "fvf_sky130.toml", root=ROOT)
    corner = config.corner(configuration, "fs_hot")
    if not NETLIST.is_file():
        raise AssertionError(f"{NETLIST} is not there; run make netlist KIT=sky130")
    circuit, control = evaluator.split("mc", ROOT / "benches" / "mc.sp")
    header = ngspice.corner_header("sky130", corner).replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    lines = ["* mc bench with the kit's mismatch on", header.rstrip("\n"), f".option seed={seed}",
             config.spice_options(configuration), f".include {NETLIST}",
             *(line for line in circuit if line.strip().lower() != ".end"),
             ".control", *control_prefix, *control, ".endc", ".end"]
    folder = ngspice.prepare(folder, "sky130")
    (folder / "mc.sp").write_text("\n".join(lines) + "\n")
    ngspice.run(folder, "mc.sp", "sky130")
    found = OFFSET.findall((folder / "ngspice.log").read_text())
    assert len(found) == 1, f"the mc bench printed {len(found)} offsets, see {folder / 'ngspice.log'}"
    return float(found[0]), (folder / "ngspice.log").read_text()


def test_reset_keeps_the_loaded_sample(tmp_path):
    first, _ = offset(tmp_path / "seed1", 1)
    fifteenth, _ = offset(tmp_path / "seed15", 15)
    reseeded, log = offset(tmp_path / "reseeded", 1, ["setseed 15", "reset"])
    assert libngspice.RESET in log
    assert abs(first - fifteenth) > 1.0
    assert reseeded == first
