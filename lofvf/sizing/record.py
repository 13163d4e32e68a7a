from pathlib import Path

from lofvf.kit import kits
from lofvf.sizing.run import device_area
from lofvf.tables import lut


def worst_per_row(judged):
    found = {}
    for item in judged:
        if item.row not in found or item.margin < found[item.row].margin:
            found[item.row] = item
    return found


def record(path, run, command, own_parameters, best_parameters, cores, short, unchecked=()):
    lines = opening(run, command, cores) + unchecked_lines(unchecked) + study_lines(run) + start_section(run)
    lines += rows_section(run)
    lines += stretch_section(run) + area_section(run, own_parameters, best_parameters) + yield_section(run, short)
    Path(path).write_text("\n".join(lines) + "\n")


def unchecked_lines(unchecked):
    """The cross-checks of the spec that could not be made, so a reader of the record sees what was left out."""
    if not unchecked:
        return []
    return ["Not checked: " + "; ".join(unchecked) + ".", ""]


def opening(run, command, cores):
    return [
        f"# Sizing run {run.settings.run}",
        "",
        f"This record is written by `{command}`. "
        + ("The refinement used" if run.settings.optimizer == "scipy" else "The Optuna study used")
        + f" seed {run.settings.seed} and {run.count} of its {run.settings.evaluations} evaluations, with "
        f"{run.settings.jobs} simulations at once"
        + ("" if run.settings.optimizer == "scipy" else " per worker")
        + f" on a machine of {cores} cores. Once every binding"
        + (" and stretch" if run.settings.stretch == "rank" else "")
        + " item held, it lowered the objective, "
        + ("the quiescent current at its worst corner." if run.settings.objective == "iq" else
           "the summed W L of the transistors and C1."),
        "",
        "| stage | seconds |",
        "|---|---|",
        *(f"| {stage} | {seconds:.1f} |" for stage, seconds in run.seconds.items()),
        "",
    ]


def start_section(run):
    return [
        "## Start",
        "",
        ("The first point comes from `lofvf.sizing.hand`, not from the schematic's own sizes. Its hand figures are "
         "worked at tt_low, and the simulated ones span every corner of the configuration." if run.settings.start is None
         else f"The first point comes from the sizes of `{run.settings.start}` (`--start`), not from "
         "`lofvf.sizing.hand`, so it has no hand figures; its simulated figures span every corner of the configuration."),
        "",
        *(hand_rows(run) if run.settings.start is None else start_rows(run)),
        "",
    ]


def rows_section(run):
    lines = [
        "## Rows at their worst corner",
        "",
        "| row | sized: corner | sized: value | sized: margin | schematic's own sizes: corner | value | margin |",
        "|---|---|---|---|---|---|---|",
    ]
    sized = worst_per_row([item for item in run.best.judged if not item.stretch]) if run.best is not None else {}
    own = worst_per_row(run.hand)
    for name in list(dict.fromkeys([*sized, *own])):
        cells = []
        for item in (sized.get(name), own.get(name)):
            if item is None:
                cells += ["not judged", "", ""]
            else:
                value = "failed" if item.value is None else f"{item.value:.4g}"
                cells += [item.corner, value, f"{item.margin:+.3f}"]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines + ["", "The schematic's own sizes are judged on the rows alone, without the role and yield constraints.", ""]


def stretch_section(run):
    stretch = worst_per_row([item for item in run.best.judged if item.stretch]) if run.best is not None else {}
    lines = [
        "## Stretch items",
        "",
        ("Role margins at a corner that the lock does not give, and stretch yield rows, weigh only once every binding "
         "item is met, and they decide nothing about write-back." if run.settings.stretch == "rank" else
         "Role margins at a corner that the lock does not give, and stretch yield rows, were judged and are printed "
         "here, but with `--stretch print` they did not weigh in the refinement, and they decide nothing about "
         "write-back."),
        "",
        "| item | corner | value | margin |",
        "|---|---|---|---|",
    ]
    if not stretch:
        lines.append("| none | | | |")
    for name, item in stretch.items():
        value = "failed" if item.value is None else f"{item.value:.4g}"
        lines.append(f"| {name} | {item.corner} | {value} | {item.margin:+.3f} |")
    return lines + [""]


def area_section(run, own_parameters, best_parameters):
    return [
        "## Quiescent current and area",
        "",
        "| design | iq, worst corner (uA) | summed W L of transistors and C1 (um2) |",
        "|---|---|---|",
        f"| sized | {max((item.value for item in run.best.judged if item.row == 'iq'), default=float('nan')):.1f} "
        f"| {device_area(best_parameters):.0f} |",
        f"| schematic's own sizes | {max((item.value for item in run.hand if item.row == 'iq'), default=float('nan')):.1f} "
        f"| {device_area(own_parameters):.0f} |",
        "",
        input_range_line(run),
        "",
    ]


def yield_section(run, short):
    lines = [
        "## Yield: estimate and confirmation",
        "",
        "| corner | row | estimated share | confirmed passes | samples | offset sigma, estimated (mV) | "
        "offset sigma of the samples (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, confirmed in run.confirmed.items():
        estimate = run.estimated.get(name)
        shown = "not estimated" if estimate is None else f"{estimate.fraction:.3f}"
        sigma = "not estimated" if estimate is None else f"{estimate.sigma:.2f}"
        sampled = f"{confirmed.offset_sigma:.2f}" if len(confirmed.samples) > 1 else "too few samples"
        named = ", ".join(f"{row.name} (stretch)" if row.stretch else row.name for row in run.rows.get(name, ()))
        lines.append(f"| {name} | {named} | {shown} | {confirmed.passes} | {len(confirmed.samples)} | {sigma} | {sampled} |")
    lines += ["", "The estimate takes each device's threshold and resistance sensitivities times the kit's Pelgrom "
              f"sigma; the run record of python -m lofvf.checks.mismatch (runs/mismatch_{short}.md) holds it against "
              "300 samples of the mc bench at one corner."]
    if run.met:
        verdict = "Every binding row and role is met with its margin, and every binding yield row is confirmed."
        verdict += (" Every stretch item is met too." if run.stretch_met else
                    " Not every stretch item is met, and the stretch items stand on the pending list.")
    else:
        verdict = "The finalist does not meet every row with its margin, so nothing was written back."
    return lines + ["", verdict]


def input_range_line(run):
    """The stretch row of the input range, which the sizing does not judge, from the finalist's dc figures."""
    found = {corner: benches.get("dc", {}).get("input_range_pct") for corner, benches in run.best.figures.items()}
    found = {corner: value for corner, value in found.items() if value is not None}
    if not found:
        return "The finalist's input range was not kept, so it is not given here."
    corner = min(found, key=found.get)
    return (f"The input range of the finalist, a stretch row that the sizing does not judge, is "
            f"{found[corner]:.1f} % of the supply at its least ({corner}) and {max(found.values()):.1f} % at its most.")


def study_lines(run):
    """The Optuna study's workers, each with the seed of its sampler and the finished count it started from."""
    if run.settings.optimizer != "optuna":
        return []
    lines = [
        "## Study",
        "",
        f"An Optuna TPE study in {run.settings.study_path} replaced the SciPy refinement, with {run.settings.workers} "
        f"worker(s) and a cap of {run.settings.evaluations} finished trials. Each worker's sampler is seeded from the "
        "seed, its index and the finished count at its start. A resumed or parallel study is not bit-identical to an "
        "uninterrupted one: the trials that a worker sees finished at each ask depend on the others' timing.",
        "",
        "| worker | host | process | finished at its start | sampler seed | trials it ran | trials of dead workers enqueued again |",
        "|---|---|---|---|---|---|---|",
    ]
    for record in run.workers:
        lines.append(f"| {record['index']} | {record['host']} | {record['pid']} | {record['finished']} | "
                     f"{record['sampler_seed']} | {len(record['trials'])} | "
                     f"{', '.join(str(number) for number in record['recovered']) or 'none'} |")
    return lines + [""]


# a hand figure more than this share from the simulated one at the design corner says why
HAND_BOUND = 0.25


def hand_rows(run):
    lines = ["| row | hand | simulated at tt_low | hand against it | simulated, least | simulated, most | working |",
             "|---|---|---|---|---|---|---|"]
    predictions = getattr(run.predicted, "predicted", [])
    for item in predictions:
        values = [margin.value for margin in run.first.judged if margin.row == item.row and margin.value is not None]
        least, most = (f"{min(values):.4g}", f"{max(values):.4g}") if values else ("not simulated", "")
        design = [margin.value for margin in run.first.judged
                  if margin.row == item.row and margin.corner == "tt_low" and margin.value is not None]
        lines.append(f"| {item.row} ({item.unit}) | {item.value:.4g} | "
                     f"{f'{design[0]:.4g}' if design else 'not simulated'} | {against(item, design)} | {least} | {most} | "
                     f"{item.working} |")
    if len(lines) == 2:
        lines.append("| none | | | | | | the start gave no hand figures |")
    return lines


def against(item, design):
    """The hand figure's distance from the simulated one at the design corner, and why where it is past the bound."""
    if not design:
        return "not simulated at tt_low"
    if design[0] == 0:
        return f"outside: the simulated figure is 0; {item.caveat or 'no reason is given'}"
    share = (item.value - design[0]) / abs(design[0])
    if abs(share) <= HAND_BOUND:
        return f"{share:+.0%}, within {HAND_BOUND:.0%}"
    return f"{share:+.0%}, outside {HAND_BOUND:.0%}: {item.caveat or 'no reason is given'}"


def start_rows(run):
    """The figures of a start read from a sizes file, least and most over the corners, row by row."""
    lines = ["| row | simulated, least | corner | simulated, most | corner |", "|---|---|---|---|---|"]
    rows = {}
    for margin in run.first.judged:
        if margin.value is not None and not margin.row.startswith(("saturation", "held", "yield")):
            rows.setdefault(margin.row, []).append(margin)
    for row, items in rows.items():
        least = min(items, key=lambda item: item.value)
        most = max(items, key=lambda item: item.value)
        lines.append(f"| {row} | {least.value:.4g} | {least.corner} | {most.value:.4g} | {most.corner} |")
    if len(lines) == 2:
        lines.append("| none | | | | the start was not simulated |")
    return lines


# the hand start against its simulation

FIGURES = {
    "gain": ("ac", "gain"), "rout": ("ac", "rout_ohm"), "bw": ("ac", "bw_mhz"), "peaking": ("ac", "peaking_db"),
    "sr_rise": ("slew", "sr_rise"), "sr_fall": ("slew", "sr_fall"), "iq": ("dc", "iq_ua"), "offset": ("dc", "offset_mv"),
}


def comparison(predicted, figures, corners):
    header = "| row | hand | " + " | ".join(corners) + " | simulated over hand |"
    lines = [header, "|" + "---|" * (len(corners) + 3)]
    for item in predicted:
        bench, name = FIGURES[item.row]
        values = [figures.get(corner, {}).get(bench, {}).get(name) for corner in corners]
        cells = ["failed" if value is None else f"{value:.4g}" for value in values]
        if item.row == "offset":
            spread = "sigma against systematic, no ratio"
        elif any(value is None for value in values) or item.value == 0:
            spread = "n/a"
        else:
            ratios = [value / item.value for value in values]
            spread = f"{min(ratios):.2f} to {max(ratios):.2f}"
        lines.append(f"| {item.row} ({item.unit}) | {item.value:.4g} | " + " | ".join(cells) + f" | {spread} |")
    return "\n".join(lines)


def hand_head(command, spec, values, seconds, design):
    """The title, timing and values of a hand start's record, which both kits' records open with."""
    lines = [
        f"# Hand start on {kits.name(spec.kit)}",
        "",
        f"`{command}` computed the start in {seconds[0]:.1f} s, simulated it at every corner of the configuration in "
        f"{seconds[1]:.1f} s and ran the saturation check, {seconds[2]:.1f} s in all. The hand figures are worked at "
        f"{design}; the simulated ones are the schematic netlist's with the start's sizes.",
        "",
        "## Values",
        "",
        "| variable | value |",
        "|---|---|",
    ]
    return lines + [f"| {name} | {value:g} |" for name, value in values.items()]


def hand_record(path, command, spec, values, hand, table, checked, result, seconds, design):
    lines = hand_head(command, spec, values, seconds, design)
    lines += ["", "## Rules", "",
              "- Lengths past a table's longest keep that table's gm/ID, VGS and VDSsat, with ID and the conductances "
              "per finger scaled as the longest length over L; `make lut` was not extended.",
              "- The VGS shift and VDSsat ratio of each model at ff_hot, ss_cold and fs_hot come from one ngspice operating point "
              "per model and corner at the density of gm/ID = 12 /V, L = 1 um, against its table; the junction and "
              "overlap capacitance per um, cgg per um2 and the resistance of res_high_po_0p35 come from the same probe "
              "at tt_low.",
              "- Pelgrom coefficients are the kit's sw_mm_vth0 values, read from its models_global.spice.",
              "- A device whose wanted size the spec cannot reach takes the nearest count it allows, and says so in "
              f"its notes: M13 and M14 at one {lut.FINGER_WIDTH:g} um finger (2.5 um and 1 um wide in the hand-sized "
              "table), the cascodes and M6 at their most fingers, and every table-sized device on the tables' finger "
              "width.",
              "- The offset row's hand figure is the mismatch sigma; the simulated offset is the systematic part alone, "
              "so the two are not compared as a ratio.",
              ""]
    lines += ["## Predicted and simulated", "", table, ""]
    if result.failures:
        lines += ["Failed benches:", ""]
        lines += [f"- {corner} {bench}: {message}" for corner, benches in result.failures.items() for bench, message in benches.items()]
        lines.append("")
    lines += ["## Saturation", "", "| corner | device | role | VDS (V) | VDSsat (V) | margin (mV) |", "|---|---|---|---|---|---|"]
    for corner, margins in checked:
        for item in margins:
            if item.margin < 0.03:
                lines.append(f"| {corner} | {item.device} | {item.role} | {abs(item.vds):.3f} | {abs(item.vdsat):.3f} | {1000 * item.margin:+.0f} |")
    lines += ["", "Devices with 30 mV of margin or more at every corner are left out of the table above.", "",
              "## Working", "", "```", hand.table(), "```", ""]
    Path(path).write_text("\n".join(lines))
