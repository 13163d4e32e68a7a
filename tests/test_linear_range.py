import numpy as np
import pytest

from lofvf.kit import ngspice
from lofvf.tables import equations, lut

# N-channel FVF of Figure 1 of "Flipped Voltage Follower Design Technique for Maximised
# Linear Operation": M1 takes VG on its gate and drives the output from its source, IX feeds
# its drain VD, and M2 shunts the output to the rail with its gate on VD. Both are one finger
# of the table's width, at 2.1 um on sky130 (clear of its model bin edges) and 0.5 um on ihp-sg13g2.
DEVICES = {
    "sky130": ("nfet_01v8", 2.1),
    "ihp-sg13g2": ("sg13_lv_nmos", 0.5),
}

# IX sets gm/ID = 8 /V at VBS = 0, the bias of the .op agreement proof
GM_ID = 8.0
VDS = 0.5
VG_STEP = 0.001
BOUND = 0.20

# what each kit's model calls VDS, VDSsat and ID
OP = {
    "sky130": ("vds", "vdsat", "id"),
    "sg13g2": ("vds", "vdss", "ids"),
}

_results = {}


def fit(table, length):
    """VTN is the table's VT, the model's own, and betaN is fit_beta over the table's current
    within 50 mV of the bias, both at VBS = 0 and VDS."""
    current = table.at_gm_id("id", GM_ID, length, VDS, 0.0)
    vgs = table.axes["vgs"]
    drain = table.at("id", length, 0.0, vgs, VDS)
    upper = int(np.flatnonzero(drain >= current)[0])
    fraction = np.log(current / drain[upper - 1]) / np.log(drain[upper] / drain[upper - 1])
    vgs_bias = vgs[upper - 1] + fraction * (vgs[upper] - vgs[upper - 1])
    vtn = table.at("vt", length, 0.0, vgs_bias, VDS)
    near = np.abs(vgs - vgs_bias) <= 0.05 + 1e-9
    beta = equations.fit_beta(drain[near], vgs[near], vtn)
    return current, vtn, beta


def probe(short, name, unit):
    return f"@m.{unit}.m{name}" if short == "sky130" else f"@n.{unit}.n{name}"


def fvf_deck(short, dev, width, length, current):
    model, section = ngspice.library(short)
    name = lut.model_name(short, dev)
    supply = lut.SUPPLY[short]
    if short == "sky130":
        size = f"w={width:g} l={length:g} nf=1"
    else:
        size = f"w={width:g}u l={length:g}u ng=1"
    vds, vdsat, drain = OP[short]
    saved = [f"{probe(short, name, unit)}[{value}]" for unit in ("xm1", "xm2") for value in (vds, vdsat)]
    saved.append(f"{probe(short, name, 'xm1')}[{drain}]")

    lines = [
        f"* plain N-channel FVF of {name}",
        f'.lib "{model}" {section}',
        f"vdd vdd 0 dc {supply!r}",
        "vg g 0 dc 0",
        f"ix vdd d dc {current!r}",
        # the clamp takes IX while M1 cannot yet carry it, and is off along the range
        "dclamp d vdd clamp",
        ".model clamp d",
        # M1's bulk is on its source, which both kits' models allow in simulation, so both
        # devices sit at VBS = 0 and one VTN serves equations 3 and 4
        f"xm1 d g s s {name} {size}",
        f"xm2 s d 0 0 {name} {size}",
        ".control",
        "set filetype=binary",
        "save v(g) v(s) v(d) " + " ".join(saved),
        f"dc vg 0 {supply + VG_STEP / 10:.6g} {VG_STEP!r}",
        "write fvf.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved


def span(kit, factory):
    if kit in _results:
        return _results[kit]
    short = lut.kit_short(kit)
    dev, length = DEVICES[kit]
    folder = factory.mktemp(f"fvf_{short}")
    table = lut.Table(lut.build(kit, dev, [length], (0.0, 0.0), 0.05, 1, folder / "lut"))
    width = table.meta["finger_width_um"]
    current, vtn, beta = fit(table, length)

    run = folder / "fvf"
    ngspice.prepare(run, short)
    deck, saved = fvf_deck(short, dev, width, length, current)
    (run / "fvf.sp").write_text(deck)
    ngspice.run(run, "fvf.sp", short)
    plot = ngspice.read_raw(run / "fvf.raw")[0]

    def vector(name):
        found = [values for key, values in plot.items() if key in (name, f"v({name})", f"i({name})")]
        assert len(found) == 1, f"no {name} in {run / 'fvf.raw'}"
        return found[0]

    vg = vector("v(g)")
    vds1, vdsat1, vds2, vdsat2, drain1 = (np.abs(vector(name)) for name in saved)
    saturated = (vds1 >= vdsat1) & (vds2 >= vdsat2)
    assert saturated.any(), f"M1 and M2 of the {kit} FVF never saturate together, see {run}"

    # the longest run of sweep points with both devices saturated
    edges = np.flatnonzero(np.diff(np.concatenate(([0], saturated.astype(int), [0]))))
    starts, stops = edges[::2], edges[1::2]
    longest = int(np.argmax(stops - starts))
    first, last = starts[longest], stops[longest] - 1
    inside = slice(first, last + 1)

    result = {
        "kit": kit,
        "dev": dev,
        "length": length,
        "width": width,
        "current": current,
        "vtn": vtn,
        "beta": beta,
        "overdrive": equations.vdsat(beta, current),
        "vg_min": equations.fvf_vg_min(0.0, current, beta, vtn),
        "vg_max": equations.fvf_vg_max(0.0, current, beta, vtn),
        "predicted": equations.fvf_linear_range(vtn, current, beta),
        "low": float(vg[first]),
        "high": float(vg[last]),
        "drain_spread": float(np.max(np.abs(drain1[inside] / current - 1))),
    }
    result["simulated"] = result["high"] - result["low"]
    result["error"] = result["predicted"] / result["simulated"] - 1
    result["text"] = (
        f"{kit} {dev} W = {width:g} um L = {length:g} um, IX = {current * 1e6:.2f} uA\n"
        f"fit: VTN = {vtn:.4f} V, betaN = {beta * 1e6:.1f} uA/V2, overdrive {result['overdrive'] * 1e3:.1f} mV\n"
        f"{'':<10} {'VG low':>8} {'VG high':>8} {'dVG':>8}\n"
        f"{'equation':<10} {result['vg_min']:8.3f} {result['vg_max']:8.3f} {result['predicted']:8.3f}\n"
        f"{'ngspice':<10} {result['low']:8.3f} {result['high']:8.3f} {result['simulated']:8.3f}\n"
        f"error {100 * result['error']:+.1f}% against {100 * BOUND:.0f}%"
    )
    print("\n" + result["text"])
    _results[kit] = result
    return result


@pytest.fixture(scope="module")
def factory(tmp_path_factory):
    return tmp_path_factory


@pytest.mark.parametrize("kit", list(DEVICES))
def test_linear_range(kit, factory):
    result = span(kit, factory)
    assert result["drain_spread"] < 1e-3, f"M1 of the {kit} FVF does not carry IX across the range\n{result['text']}"
    assert abs(result["error"]) <= BOUND, f"dVG of the {kit} FVF\n{result['text']}"
