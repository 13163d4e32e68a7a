import cmath
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STANDINS = Path(__file__).parent / "cases" / "standins"
FIGURE = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")

with open(ROOT / "signoff" / "fvf_sky130.limits.toml", "rb") as handle:
    LIMITS = tomllib.load(handle)
with open(ROOT / "signoff" / "fvf_sky130.toml", "rb") as handle:
    OWN_ROWS = tomllib.load(handle)["spec"]

TT = next(corner for corner in LIMITS["corner"] if corner["name"] == "tt")
SUPPLY = TT["vdd"]
MID = TT["params"]["vin_mid"]
CLOAD = TT["params"]["cload"]
IBIAS = TT["params"]["ibias"]
STEP = TT["params"]["vstep"]
ROUT_FREQ = TT["params"]["rout_freq"]
GAIN_FREQ = TT["params"]["gain_freq"]
ROWS = {row["figure"]: row for row in LIMITS["spec"] + OWN_ROWS if "statistic" not in row}

FIGURES = {
    "dc": ("offset_mv", "iq_ua", "input_range_pct"),
    "ac": ("gain", "peaking_db", "bw_mhz", "rout_ohm"),
    "mc": ("gain", "rout_ohm", "offset_mv", "pass"),
    "slew": ("sr_rise", "sr_fall", "settle_mv"),
    "startup": ("startup_mv", "startup_iq_ua"),
}

# the dc sweeps step the input by 5 mV from mid-input
SWEEP_STEP = 0.005
SWEEP_STEP_PCT = 100 * SWEEP_STEP / SUPPLY


def simulate(tmp_path, bench, standin, **values):
    run = tmp_path / bench
    run.mkdir()
    (run / ".spiceinit").write_text("set num_threads=1\n")
    source = standin if isinstance(standin, Path) else STANDINS / standin
    shutil.copyfile(source, run / "fvf_follower.spice")

    params = {"vdd": SUPPLY, **TT["params"], **values}
    lines = [f"* {bench} bench on a stand-in"]
    lines += [f".param {name} = {value!r}" for name, value in params.items()]
    lines.append(".include fvf_follower.spice")
    deck = run / f"{bench}.sp"
    deck.write_text("\n".join(lines) + "\n" + (BENCHES / f"{bench}.sp").read_text())

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=run,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return result, figures


def measured(tmp_path, bench, standin, **values):
    result, figures = simulate(tmp_path, bench, standin, **values)
    errors = [line for line in result.stderr.splitlines() if "error" in line.lower()]
    assert result.returncode == 0, result.stdout + result.stderr
    assert not errors, "\n".join(errors)
    missing = [name for name in FIGURES[bench] if name not in figures]
    assert not missing, f"{bench} printed no {', '.join(missing)}\n{result.stdout}"
    return figures


def within(value, row):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def compare(bench, figures, hand, tolerance):
    for name, expected in hand.items():
        low, high = tolerance[name](expected)
        assert low <= figures[name] <= high, f"{name} = {figures[name]}, by hand {expected}"
        row = ROWS.get(f"{bench}.{name}")
        if row is not None:
            assert within(figures[name], row) == within(expected, row), f"{name} on the wrong side of its row"


def absolute(margin):
    return lambda expected: (expected - margin, expected + margin)


def relative(share):
    return lambda expected: (expected - share * abs(expected), expected + share * abs(expected))


# hand figures of the stand-ins

def second_order_step(time, natural, damping):
    omega = 2 * math.pi * natural
    root = cmath.sqrt(damping * damping - 1)
    first = omega * (-damping + root)
    second = omega * (-damping - root)
    return (1 + (second * cmath.exp(first * time) - first * cmath.exp(second * time)) / (first - second)).real


def first_crossing(level, natural, damping):
    interval = 1e-3 / natural
    index = next(index for index in range(10**6) if second_order_step(index * interval, natural, damping) >= level)
    low, high = (index - 1) * interval, index * interval
    for _ in range(60):
        middle = (low + high) / 2
        if second_order_step(middle, natural, damping) < level:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def second_order_slew(natural, damping):
    rise = first_crossing(0.8, natural, damping) - first_crossing(0.2, natural, damping)
    return 0.6 * STEP / rise / 1e6


def ringing_deviation_mv(natural, damping, edge, start, stop):
    count = 20000
    worst = 0.0
    for index in range(count + 1):
        time = start + (stop - start) * index / count - edge
        worst = max(worst, abs(1 - second_order_step(time, natural, damping)))
    return 1000 * STEP * worst


def ringing_settle_mv(natural, high, low):
    # the input's edges are 1 ns ramps starting at 1 us and 5.001 us
    after_rise = ringing_deviation_mv(natural, high, 1.0005e-6, 4e-6, 5e-6)
    after_fall = ringing_deviation_mv(natural, low, 5.0015e-6, 8e-6, 9e-6)
    return max(after_rise, after_fall)


def load_impedance(freq):
    return 1 / (2j * math.pi * freq * CLOAD)


def follower_response(slope, pole, rout):
    def response(freq):
        load = load_impedance(freq)
        return slope / (1 + 1j * freq / pole) * load / (load + rout)
    return response


def resonant_response(natural, damping):
    def response(freq):
        ratio = freq / natural
        return 1 / (1 - ratio**2 + 2j * damping * ratio)
    return response


def band_response(first_freq, first_gain, second_freq, second_gain, damping, pole):
    def section(freq, centre, gain):
        ratio = freq / centre
        return 1 + 2 * damping * (gain - 1) * 1j * ratio / (1 - ratio**2 + 2j * damping * ratio)

    def response(freq):
        return section(freq, first_freq, first_gain) * section(freq, second_freq, second_gain) / (1 + 1j * freq / pole)
    return response


def log_scan(per_decade=2000):
    return [100 * 10 ** (index / per_decade) for index in range(7 * per_decade + 1)]


def response_figures(response, rout):
    gain = abs(response(GAIN_FREQ))
    top = max(abs(response(freq)) for freq in log_scan())

    corner = gain / math.sqrt(2)
    scan = log_scan()
    index = next(index for index, freq in enumerate(scan) if abs(response(freq)) < corner)
    low, high = math.log(scan[index - 1]), math.log(scan[index])
    for _ in range(60):
        middle = (low + high) / 2
        if abs(response(math.exp(middle))) >= corner:
            low = middle
        else:
            high = middle
    return {
        "gain": gain,
        "peaking_db": 20 * math.log10(top / gain),
        "bw_mhz": math.exp(low) / 1e6,
        "rout_ohm": rout,
    }


def damping_for_peaking(peaking_db):
    top = 10 ** (peaking_db / 20)
    return math.sqrt((1 - math.sqrt(1 - 1 / top**2)) / 2)


def rolloff_end(curvature):
    # the parabola's slope reaches 0.9 at 0.05 / curvature, and its deviation 25 mV at sqrt(0.025 / |curvature|)
    slope_end = 0.05 / curvature if curvature > 0 else math.inf
    return min(slope_end, math.sqrt(0.025 / abs(curvature)))


def rolloff(high, high_curvature, low, low_curvature):
    values = {
        "rolloff_high": high,
        "rolloff_high_curvature": high_curvature,
        "rolloff_low": low,
        "rolloff_low_curvature": low_curvature,
    }
    width = min(high + rolloff_end(high_curvature), SUPPLY) - max(low - rolloff_end(low_curvature), 0.0)
    return values, width


def follower(offset=0.0, slope=1.0, low=0.0, high=SUPPLY, pole=100e6, rout=1e-3, supply=0.0):
    return {
        "follower_offset": offset,
        "follower_slope": slope,
        "follower_low": low,
        "follower_high": high,
        "follower_pole": pole,
        "follower_rout": rout,
        "follower_supply": supply,
    }


# dc bench

def range_tolerance(expected):
    return expected - SWEEP_STEP_PCT, expected + SWEEP_STEP_PCT


# a follower that is straight between its kinks gives the range exactly, while a join of the two
# half-sweeps that repeats, drops or shifts a point moves an end by a whole step or splits the range
def exact_range_tolerance(expected):
    return expected - SWEEP_STEP_PCT / 10, expected + SWEEP_STEP_PCT / 10


def grid(steps):
    return MID + steps * SWEEP_STEP


SMOOTH_FLATTENING = rolloff(grid(20.26), 2.0, grid(-80.34), 2.0)
SMOOTH_STEEPENING = rolloff(grid(20.26), -2.0, grid(-80.34), -2.0)


@pytest.mark.parametrize(
    "values",
    [
        pytest.param(follower(offset=0.024), id="offset_24mv"),
        pytest.param(follower(offset=0.026), id="offset_26mv"),
        pytest.param(follower(offset=-0.024), id="offset_minus_24mv"),
        pytest.param(follower(offset=-0.026), id="offset_minus_26mv"),
        pytest.param(follower(supply=69e-6), id="iq_79ua"),
        pytest.param(follower(supply=71e-6), id="iq_81ua"),
    ],
)
def test_dc_offset_and_iq(tmp_path, values):
    figures = measured(tmp_path, "dc", "follower.spice", **values)
    hand = {
        "offset_mv": 1000 * values["follower_offset"],
        "iq_ua": 1e6 * (IBIAS + values["follower_supply"]),
    }
    compare("dc", figures, hand, {"offset_mv": absolute(0.01), "iq_ua": absolute(0.01)})


@pytest.mark.parametrize(
    "standin, values, width",
    [
        pytest.param("follower.spice", follower(low=0.6, high=0.6 + 0.49 * SUPPLY), 0.49 * SUPPLY, id="range_49pct"),
        pytest.param("follower.spice", follower(low=0.6, high=0.6 + 0.51 * SUPPLY), 0.51 * SUPPLY, id="range_51pct"),
        pytest.param("follower.spice", follower(low=MID - 0.1, high=SUPPLY - 0.1), SUPPLY - MID, id="range_mostly_above_mid"),
        pytest.param("follower.spice", follower(low=0.3, high=MID + 0.1), MID - 0.2, id="range_mostly_below_mid"),
        # slope 0.95 everywhere, so |out - in| reaches 25 mV at 0.602 V below and 0.398 V above mid-input
        pytest.param("follower.spice", follower(slope=0.95, offset=-0.0051), 1.0, id="range_error_bound"),
        pytest.param("follower.spice", follower(slope=0.89), 0.0, id="range_slope_089"),
        # slope 0.91 everywhere, so |out - in| reaches 25 mV at 0.025 / 0.09 V either side of mid-input
        pytest.param("follower.spice", follower(slope=0.91), 0.05 / 0.09, id="range_slope_091"),
        pytest.param("follower.spice", follower(offset=0.024), SUPPLY, id="range_offset_24mv"),
        pytest.param("follower.spice", follower(offset=0.026), 0.0, id="range_offset_26mv"),
        # the climb into the second window counts from where out comes within 25 mV of in, 0.025 / 19 V below it
        pytest.param(
            "windows.spice",
            {"window1_low": 0.9, "window1_high": 1.2, "window2_low": 1.3, "window2_high": 1.75},
            0.45 + 0.025 / 19,
            id="range_wider_window_above_mid",
        ),
        pytest.param(
            "windows.spice",
            {"window1_low": 0.6, "window1_high": 1.2, "window2_low": 1.3, "window2_high": 1.55},
            0.6,
            id="range_wider_window_below_mid",
        ),
    ],
)
def test_dc_input_range(tmp_path, standin, values, width):
    figures = measured(tmp_path, "dc", standin, **values)
    hand = {"input_range_pct": 100 * width / SUPPLY}
    if width == 0:
        compare("dc", figures, hand, {"input_range_pct": absolute(1e-9)})
    else:
        compare("dc", figures, hand, {"input_range_pct": range_tolerance})


# ends on and between grid points, each limited by a kink in the slope, by the 25 mV error or by a
# smooth bend, above mid-input (rising sweep) and below it (falling sweep)
@pytest.mark.parametrize(
    "standin, values, width",
    [
        pytest.param(
            "follower.spice",
            follower(low=grid(-120), high=grid(42.3)),
            162.3 * SWEEP_STEP,
            id="kink_above_between_grid_points",
        ),
        pytest.param(
            "follower.spice",
            follower(low=grid(-120.3), high=grid(40)),
            160.3 * SWEEP_STEP,
            id="kink_below_between_grid_points",
        ),
        pytest.param(
            "follower.spice",
            follower(low=grid(-120), high=grid(40.95)),
            160.95 * SWEEP_STEP,
            id="kink_above_just_short_of_grid_point",
        ),
        pytest.param(
            "follower.spice",
            follower(low=grid(-120.95), high=grid(40)),
            160.95 * SWEEP_STEP,
            id="kink_below_just_short_of_grid_point",
        ),
        # slope 0.95 and offset -5 mV, so |out - in| reaches 25 mV on grid points 80 steps above and 120 below
        pytest.param("follower.spice", follower(slope=0.95, offset=-0.005), 1.0, id="error_bound_on_grid_points"),
        pytest.param(
            "follower.spice",
            follower(slope=0.95, offset=-0.005, high=grid(42.3)),
            162.3 * SWEEP_STEP,
            id="kink_above_error_below",
        ),
        pytest.param(
            "follower.spice",
            follower(slope=0.95, offset=-0.005, low=grid(-60.26)),
            140.26 * SWEEP_STEP,
            id="error_above_kink_below",
        ),
        pytest.param("rolloff.spice", *SMOOTH_FLATTENING, id="smooth_slope_bound"),
        pytest.param("rolloff.spice", *SMOOTH_STEEPENING, id="smooth_error_bound"),
    ],
)
def test_dc_input_range_ends(tmp_path, standin, values, width):
    figures = measured(tmp_path, "dc", standin, **values)
    compare("dc", figures, {"input_range_pct": 100 * width / SUPPLY}, {"input_range_pct": range_tolerance})


@pytest.mark.parametrize(
    "values, width",
    [
        pytest.param(follower(low=grid(-60), high=MID), 60 * SWEEP_STEP, id="ends_at_mid"),
        pytest.param(follower(low=MID, high=grid(60)), 60 * SWEEP_STEP, id="starts_at_mid"),
        pytest.param(follower(low=grid(-2.46), high=grid(1.64)), 4.1 * SWEEP_STEP, id="narrow_across_mid"),
        pytest.param(follower(low=grid(-1), high=grid(1)), 2 * SWEEP_STEP, id="two_steps_across_mid"),
    ],
)
def test_dc_input_range_at_mid_input(tmp_path, values, width):
    figures = measured(tmp_path, "dc", "follower.spice", **values)
    compare("dc", figures, {"input_range_pct": 100 * width / SUPPLY}, {"input_range_pct": exact_range_tolerance})


# ac bench

AC_TOLERANCE = {
    "gain": relative(1e-4),
    "peaking_db": absolute(0.02),
    "bw_mhz": relative(0.005),
    "rout_ohm": lambda expected: (expected * 0.999 - 1e-9, expected * 1.001 + 1e-9),
}


def follower_ac(slope=1.0, pole=100e6, rout=1e-3):
    load = load_impedance(ROUT_FREQ)
    hand = response_figures(follower_response(slope, pole, rout), abs(rout * load / (rout + load)))
    return "follower.spice", follower(slope=slope, pole=pole, rout=rout), hand


def resonant_ac(peaking_db):
    # the peak sits on 10 MHz, a point of the bench's sweep
    damping = damping_for_peaking(peaking_db)
    natural = 10e6 / math.sqrt(1 - 2 * damping**2)
    values = {"resonance_freq": natural, "resonance_damping": damping}
    return "resonant.spice", values, response_figures(resonant_response(natural, damping), 0.0)


def bands_ac(first_freq, first_gain, second_freq, second_gain, pole, damping=0.2):
    values = {
        "band1_freq": first_freq,
        "band1_gain": first_gain,
        "band2_freq": second_freq,
        "band2_gain": second_gain,
        "band_damping": damping,
        "band_pole": pole,
    }
    response = band_response(first_freq, first_gain, second_freq, second_gain, damping, pole)
    return "bands.spice", values, response_figures(response, 0.0)


AC_CASES = {
    "gain_091": lambda: follower_ac(slope=0.91),
    "gain_089": lambda: follower_ac(slope=0.89),
    "rout_490ohm": lambda: follower_ac(rout=490),
    "rout_510ohm": lambda: follower_ac(rout=510),
    "peaking_2p9db": lambda: resonant_ac(2.9),
    "peaking_3p1db": lambda: resonant_ac(3.1),
    "bw_9mhz": lambda: follower_ac(pole=9e6),
    "bw_11mhz": lambda: follower_ac(pole=11e6),
    "higher_peak_first": lambda: bands_ac(1e5, 10 ** (4 / 20), 1e6, 10 ** (2 / 20), 20e6),
    "higher_peak_second": lambda: bands_ac(1e5, 10 ** (2 / 20), 1e6, 10 ** (4 / 20), 20e6),
    # the gain dips to half at 3 MHz and recovers until the pole at 30 MHz
    "dip_below_corner": lambda: bands_ac(3e6, 0.5, 1e6, 1.0, 30e6),
}


@pytest.mark.parametrize("case", AC_CASES)
def test_ac(tmp_path, case):
    standin, values, hand = AC_CASES[case]()
    figures = measured(tmp_path, "ac", standin, **values)
    compare("ac", figures, hand, AC_TOLERANCE)


# mc bench

@pytest.mark.parametrize(
    "values, passed",
    [
        pytest.param(follower(slope=0.91, rout=490, offset=0.024), 1, id="all_hold"),
        pytest.param(follower(slope=0.91, rout=490, offset=-0.024), 1, id="all_hold_negative_offset"),
        pytest.param(follower(slope=0.89, rout=490, offset=0.024), 0, id="gain_past"),
        pytest.param(follower(slope=0.91, rout=510, offset=0.024), 0, id="rout_past"),
        pytest.param(follower(slope=0.91, rout=490, offset=0.026), 0, id="offset_past"),
        pytest.param(follower(slope=0.91, rout=490, offset=-0.026), 0, id="negative_offset_past"),
    ],
)
def test_mc_pass(tmp_path, values, passed):
    figures = measured(tmp_path, "mc", "follower.spice", **values)
    load = load_impedance(ROUT_FREQ)
    rout = values["follower_rout"]
    hand = {
        "gain": abs(follower_response(values["follower_slope"], values["follower_pole"], rout)(GAIN_FREQ)),
        "rout_ohm": abs(rout * load / (rout + load)),
        "offset_mv": 1000 * values["follower_offset"],
    }
    compare("mc", figures, hand, {"gain": relative(1e-4), "rout_ohm": relative(1e-3), "offset_mv": absolute(0.01)})
    assert figures["pass"] == passed


# slew bench

@pytest.mark.parametrize(
    "rise, fall",
    [
        pytest.param(4.5, 5.5, id="rise_4p5_fall_5p5"),
        pytest.param(5.5, 4.5, id="rise_5p5_fall_4p5"),
    ],
)
def test_slew_rates(tmp_path, rise, fall):
    values = {"slew_rise": rise * 1e6 * CLOAD, "slew_fall": fall * 1e6 * CLOAD}
    figures = measured(tmp_path, "slew", "slewing.spice", **values)
    hand = {"sr_rise": rise, "sr_fall": fall, "settle_mv": 0.0}
    compare("slew", figures, hand, {"sr_rise": relative(0.005), "sr_fall": relative(0.005), "settle_mv": absolute(0.01)})


# dampings found by bisection on ringing_settle_mv for about 4.5, 5.5, 8 and 3 mV at 10 MHz
SETTLE_CASES = {
    "settle_4p5mv_after_rise": (0.0223, 0.7),
    "settle_5p5mv_after_rise": (0.0212, 0.7),
    "settle_4p5mv_after_fall": (0.7, 0.0223),
    "settle_5p5mv_after_fall": (0.7, 0.0212),
    "settle_worse_after_rise": (0.0192, 0.0244),
    "settle_worse_after_fall": (0.0244, 0.0192),
    # rings past the 20 % level after the rising edge, and the falling edge is slow
    "slow_fall_after_ringing_rise": (0.03, 20.0),
    "slow_rise_before_ringing_fall": (20.0, 0.03),
}


@pytest.mark.parametrize("case", SETTLE_CASES)
def test_slew_settling(tmp_path, case):
    high, low = SETTLE_CASES[case]
    figures = measured(tmp_path, "slew", "ringing.spice", ring_freq=10e6, damping_high=high, damping_low=low)
    hand = {
        "sr_rise": second_order_slew(10e6, high),
        "sr_fall": second_order_slew(10e6, low),
        "settle_mv": ringing_settle_mv(10e6, high, low),
    }
    compare("slew", figures, hand, {"sr_rise": relative(0.02), "sr_fall": relative(0.02), "settle_mv": relative(0.02)})


def test_slew_oscillation(tmp_path):
    # a negative damping makes the ringing after the first edge grow
    figures = measured(tmp_path, "slew", "ringing.spice", ring_freq=10e6, damping_high=-0.01, damping_low=-0.01)
    assert figures["settle_mv"] > 1000 * STEP


# startup bench

@pytest.mark.parametrize(
    "standin, values, error_mv",
    [
        pytest.param("follower.spice", follower(offset=0.024, supply=20e-6), 24, id="offset_24mv"),
        pytest.param("follower.spice", follower(offset=0.026, supply=20e-6), 26, id="offset_26mv"),
        pytest.param("follower.spice", follower(offset=-0.024), 24, id="offset_minus_24mv"),
        pytest.param("follower.spice", follower(offset=-0.026), 26, id="offset_minus_26mv"),
        pytest.param("dead_start.spice", {"start_kick": 1e-6}, 0, id="kicked_start"),
        pytest.param("dead_start.spice", {"start_kick": 0}, 1000 * MID, id="dead_start"),
    ],
)
def test_startup(tmp_path, standin, values, error_mv):
    figures = measured(tmp_path, "startup", standin, **values)
    hand = {
        "startup_mv": error_mv,
        "startup_iq_ua": 1e6 * (IBIAS + values.get("follower_supply", 0.0)),
    }
    compare("startup", figures, hand, {"startup_mv": absolute(0.05), "startup_iq_ua": absolute(0.01)})


# missing or garbled stand-ins

@pytest.mark.parametrize("bench", FIGURES)
@pytest.mark.parametrize("standin", ["missing_ibias.spice", "garbled.spice", "empty"])
def test_broken_standin(tmp_path, bench, standin):
    if standin == "empty":
        empty = tmp_path / "empty.spice"
        empty.write_text("")
        result, figures = simulate(tmp_path, bench, empty)
    else:
        result, figures = simulate(tmp_path, bench, standin)
    output = result.stdout + result.stderr
    assert result.returncode != 0 or "error" in output.lower(), output
    printed = [name for name in FIGURES[bench] if name in figures]
    assert not printed, f"{bench} printed {', '.join(printed)} on a broken stand-in"


# failed operating points, where ngspice's own fallback would hand the benches a transient state from zero

UNSOLVED = {"unsolved_above": 0.0, "unsolved_below": -1.0}

REFUSALS = {
    "dc": "the operating point at mid-input failed, so the dc bench prints no figures",
    "ac": "the ac operating point failed, so the ac bench prints no figures",
    "mc": "the operating point at mid-input failed, so the mc bench prints no figures",
    "slew": "the operating point at the low input level failed, so the slew bench prints no figures",
}


@pytest.mark.parametrize("bench", REFUSALS)
@pytest.mark.parametrize(
    "standin, values",
    [
        pytest.param("undriven.spice", {}, id="undriven_output"),
        pytest.param("floating_node.spice", {"hold_conductance": 0.0}, id="floating_node"),
        pytest.param("no_solution.spice", UNSOLVED, id="no_solution"),
    ],
)
def test_failed_operating_point(tmp_path, bench, standin, values):
    result, figures = simulate(tmp_path, bench, standin, **values)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert REFUSALS[bench] in result.stdout.splitlines(), output
    printed = [name for name in FIGURES[bench] if name in figures]
    assert not printed, f"{bench} printed {', '.join(printed)} after a failed operating point"


@pytest.mark.parametrize(
    "bench, values, line",
    [
        pytest.param(
            "slew",
            {"unsolved_above": MID, "unsolved_below": -1.0},
            "the operating point at the high input level failed",
            id="slew_high_level",
        ),
        pytest.param(
            "dc",
            {"unsolved_above": MID + 0.1, "unsolved_below": -1.0},
            "the rising dc sweep failed",
            id="dc_rising_sweep",
        ),
        pytest.param(
            "dc",
            {"unsolved_above": 10.0, "unsolved_below": MID - 0.1},
            "the falling dc sweep failed",
            id="dc_falling_sweep",
        ),
    ],
)
def test_failed_later_analysis(tmp_path, bench, values, line):
    result, figures = simulate(tmp_path, bench, "no_solution.spice", **values)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert any(text.startswith(line) for text in result.stdout.splitlines()), output
    printed = [name for name in FIGURES[bench] if name in figures]
    assert not printed, f"{bench} printed {', '.join(printed)} after a failed analysis"


# the same node with a DC path to vss solves, and the benches print the unity follower's figures
@pytest.mark.parametrize(
    "bench, hand",
    [
        pytest.param("dc", {"offset_mv": 0.0, "input_range_pct": 100.0}, id="dc"),
        pytest.param("mc", {"gain": 1.0, "offset_mv": 0.0, "pass": 1.0}, id="mc"),
        pytest.param("slew", {"settle_mv": 0.0}, id="slew"),
    ],
)
def test_floating_node_with_a_path(tmp_path, bench, hand):
    figures = measured(tmp_path, bench, "floating_node.spice", hold_conductance=1e-12)
    compare(bench, figures, hand, {name: absolute(0.01) for name in hand})
