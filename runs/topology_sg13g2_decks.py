import re
from pathlib import Path

HERE = Path(__file__).parent
TRANSISTOR = re.compile(r"^X(\S+)\s.*\b(sg13_lv_[np]mos)\b")
CASCODES = {"M1C", "M2C", "M17C", "M5C", "M6"}

# capacitors and pseudo-resistors carry no drain current to saturate
EXCLUDED = {"CZ", "MR"}

FOLLOWER = [
    "vsup vdd 0 {vdd}",
    "vin in 0 {vin_mid}",
    "iref vdd ibias {ibias}",
    "x1 vdd 0 in out ibias fvf_follower",
    "cl out 0 {cload}",
]

# name, model, W, L and fingers (um), drain current, drain-source voltage (none for a diode), source-bulk voltage
SINGLES = [
    ("m3", "sg13_lv_nmos", 8, 0.13, 2, 20e-6, 0.81, 0),
    ("m4", "sg13_lv_nmos", 10, 0.3, 2, 10e-6, None, 0),
    ("m6w", "sg13_lv_nmos", 40, 0.3, 8, 10e-6, 0.15, 0.2),
    ("m1", "sg13_lv_pmos", 60, 1, 12, 10e-6, 0.15, 0),
    ("m2c", "sg13_lv_pmos", 160, 0.3, 32, 10e-6, None, 0.15),
    ("m5", "sg13_lv_nmos", 5, 0.3, 1, 5e-6, 0.15, 0),
    ("m5c", "sg13_lv_nmos", 80, 0.3, 16, 10e-6, 0.2, 0.15),
    ("m6", "sg13_lv_nmos", 10, 1, 2, 10e-6, 0.25, 0.05),
    ("m8", "sg13_lv_nmos", 5.25, 1, 1, 5e-6, None, 0.05),
    ("mfn", "sg13_lv_nmos", 10, 1, 2, 2e-6, 0.5, 0.3),
    ("mfp", "sg13_lv_pmos", 10, 1, 2, 2e-6, 0.3, 0),
]

RESISTORS = [("rd", "rppd", 0.5, 140), ("r4", "rppd", 1, 19), ("rz", "rhigh", 0.5, 13.4)]


def transistors(netlist):
    found = []
    for line in (HERE / netlist).read_text().splitlines():
        match = TRANSISTOR.match(line)
        if match and match[1] not in EXCLUDED:
            found.append((match[1], match[2]))
    return found


def failed(bench):
    return ["else", f'  echo "the operating point failed, so the {bench} bench prints no figures"', "  quit 1", "end"]


def operating_point(netlist, title):
    lines = [title, "* written by topology_sg13g2_decks.py", *FOLLOWER, "", ".control", "optran 1 1 1 0 1u 0", "op", "if $sim_status = 0",
             "  let offset_mv = (v(out) - v(in)) * 1000", "  let iq_ua = -i(vsup) * 1e6", "  print offset_mv iq_ua"]
    for name, model in transistors(netlist):
        path = f"@n.x1.x{name.lower()}.n{model}"
        key = name.lower()
        headroom = " - 50" if name in CASCODES else ""
        lines += [
            f"  let {key}_vds = abs({path}[vds])",
            f"  let {key}_vdsat = abs({path}[vdss])",
            f"  let {key}_margin_mv = ({key}_vds - {key}_vdsat) * 1000{headroom}",
            f"  let {key}_id_ua = abs({path}[ids]) * 1e6",
            f"  let {key}_gm_us = {path}[gm] * 1e6",
            f"  let {key}_gmb_us = {path}[gmb] * 1e6",
            f"  let {key}_gds_us = {path}[gds] * 1e6",
            f"  print {key}_vds {key}_vdsat {key}_margin_mv {key}_id_ua {key}_gm_us {key}_gmb_us {key}_gds_us",
        ]

    # gate capacitance of CZ, M9 (which loads vpa) and M3, and the conductance of MR, for the hand calculation
    if "XCZ" in (HERE / netlist).read_text():
        for key, model in (("cz", "sg13_lv_pmos"), ("m9", "sg13_lv_pmos"), ("m3", "sg13_lv_nmos")):
            path = f"@n.x1.x{key}.n{model}"
            lines += [f"  let {key}_cgg_ff = ({path}[cgg] + {path}[cgsol] + {path}[cgdol]) * 1e15", f"  print {key}_cgg_ff"]
        lines += ["  let mr_gds_us = @n.x1.xmr.nsg13_lv_pmos[gds] * 1e6", "  print mr_gds_us"]
    return "\n".join(lines + failed("op") + [".endc", ".end"]) + "\n"


def single(name, model, width, length, fingers, current, vds, vsb):
    size = f"w={width}u l={length}u ng={fingers} m=1"
    source, drain, gate, target = f"{name}s", f"{name}d", f"{name}g", f"{name}t"
    if model == "sg13_lv_nmos":
        lines = [f"v{name}s {source} 0 {vsb}", f"i{name} 0 {drain} {current}"]
        bulk, sense, sign = "0", f"v({drain}) - v({target})", "+"
        setpoint = f"v{name}t {target} {source} {vds}"
    else:
        lines = [f"v{name}s {source} 0 0.9", f"v{name}b {name}b 0 {0.9 + vsb}", f"i{name} {drain} 0 {current}"]
        bulk, sense, sign = f"{name}b", f"v({target}) - v({drain})", "-"
        setpoint = f"v{name}t {source} {target} {vds}"
    if vds is None:
        lines.append(f"x{name} {drain} {drain} {source} {bulk} {model} {size}")
        gate = drain
    else:
        lines += [setpoint,
                  f"b{name} {gate} 0 v = v({source}) {sign} max(0, min(1.2, 0.4 + 20 * ({sense})))",
                  f"x{name} {drain} {gate} {source} {bulk} {model} {size}"]
    path = f"@n.x{name}.n{model}"
    probes = [f"  let {name}_vgs = abs(v({gate}) - v({source}))", f"  let {name}_vds = abs({path}[vds])",
              f"  let {name}_vdsat = abs({path}[vdss])", f"  print {name}_vgs {name}_vds {name}_vdsat"]
    return lines, probes


def devices(title):
    lines = [
        title,
        "* written by topology_sg13g2_decks.py; each gate is servoed until the drain takes its current at the",
        "* drain-source voltage given, and the follower is there because every deck of the configuration must hold it",
        *FOLLOWER,
        "",
    ]
    probes = []
    for entry in SINGLES:
        circuit, printed = single(*entry)
        lines += circuit
        probes += printed
    for name, model, width, length in RESISTORS:
        lines += [f"i{name} 0 {name}a 1e-6", f"x{name} {name}a 0 0 {model} w={width}e-6 l={length}e-6 m=1 b=0"]
        probes += [f"  let {name}_kohm = v({name}a) * 1000", f"  print {name}_kohm"]
    return "\n".join(lines + ["", ".control", "op", "if $sim_status = 0", *probes] + failed("devices")
                     + [".endc", ".end"]) + "\n"


def main():
    (HERE / "topology_sg13g2_op.sp").write_text(operating_point(
        "topology_sg13g2.spice",
        "* fvf_follower at mid-input, drain-source and saturation voltage of every transistor"))
    (HERE / "topology_sg13g2_carried_op.sp").write_text(operating_point(
        "topology_sg13g2_carried.spice",
        "* fvf_follower in the sky130 arrangement at mid-input, drain-source and saturation voltage of every transistor"))
    (HERE / "topology_sg13g2_devices.sp").write_text(devices(
        "* single transistors and resistors of the hand calculation beside fvf_follower"))


if __name__ == "__main__":
    main()
