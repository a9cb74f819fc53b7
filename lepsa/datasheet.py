"""Generated tables of doc/datasheet.rst from one signoff run folder."""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

from lepsa.limits import CONFIG, CORNERS, ROOT, LimitsError, printed, rows
from lepsa.rst import list_table

OUTPUT = ROOT / "doc" / "runs"
CHANNELS = (("short", "8 dB"), ("long", "16 dB"))
CTLE_CODES = range(16)

# The logic's layout comes from the stock flow, which a run may still lack. The page then says so
# in its rows and below them, while every other bench must be there.
FLOW = "flow"

NETLISTS = {"schematic": "schematics", "extracted": "extracted layout", "configured": ""}

# units that read better left out of a limit or a margin
COUNTS = {"ratio", "share", "flag"}


class DatasheetError(Exception):
    """A run folder, configuration or log that the datasheet cannot be made from."""


def shown_unit(row):
    return f" {row.unit}" if row.unit and row.unit not in COUNTS else ""


def limit_text(row):
    unit = shown_unit(row)
    if row.minimum is not None and row.maximum is not None:
        text = f"{row.minimum:g} to {row.maximum:g}{unit}"
    elif row.minimum is not None:
        text = f"at least {row.minimum:g}{unit}"
    elif row.maximum is not None:
        text = f"at most {row.maximum:g}{unit}"
    else:
        raise DatasheetError(f"row {row.name} has no limit")
    return text + (", stretch" if row.stretch else "")


def source_of(row):
    return row.about.split(":", 1)[0] if ":" in row.about else "not stated"


def description_of(row):
    return escape(row.about.split(":", 1)[1].strip() if ":" in row.about else row.about)


def escape(text):
    """Text safe in a reStructuredText table cell."""
    return re.sub(r"([|*`_\\])", r"\\\1", text)


def values(path):
    """(row, corner) -> (value, unit, netlist) from a run's spec/values.csv."""
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != ["row", "where", "value", "unit", "netlist"]:
                raise DatasheetError(f"{path}: unexpected header {header}")
            for number, record in enumerate(reader, start=2):
                if len(record) != 5:
                    raise DatasheetError(f"{path}, line {number}: {len(record)} fields, not 5")
                row, where, value, unit, netlist = record
                if where not in CORNERS:
                    raise DatasheetError(f"{path}, line {number}: no corner in {where!r}")
                if netlist not in NETLISTS:
                    raise DatasheetError(f"{path}, line {number}: unknown netlist {netlist!r}")
                try:
                    value = float(value)
                except ValueError:
                    raise DatasheetError(f"{path}, line {number}: unreadable value {value!r} of {row}")
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}, line {number}: {row} is {value}")
                if (row, where) in found:
                    raise DatasheetError(f"{path}, line {number}: {row} at {where} given twice")
                found[(row, where)] = (value, unit, netlist)
    except OSError as problem:
        raise DatasheetError(str(problem))
    return found


class Run:
    """A signoff run folder: its values and its benches' logs."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        if not self.spec.is_dir():
            raise DatasheetError(f"{self.spec} is not there")
        self.values = values(self.spec / "values.csv")
        self.logs = {}

    def has_bench(self, bench):
        return (self.spec / bench).is_dir()

    def corners(self, bench):
        return [corner for corner in CORNERS if (self.spec / bench / corner).is_dir()]

    def log(self, bench, corner):
        if (bench, corner) not in self.logs:
            path = self.spec / bench / corner / "command.log"
            if not path.is_file():
                raise DatasheetError(f"{path} is not there")
            try:
                self.logs[(bench, corner)] = printed(path)
            except LimitsError as problem:
                raise DatasheetError(str(problem))
        return self.logs[(bench, corner)]

    def figure(self, bench, corner, name):
        figures = self.log(bench, corner)
        if name not in figures:
            raise DatasheetError(f"bench {bench} printed no {name} at {corner}")
        return figures[name]


def number(value):
    return f"{value:.4g}"


def signed(value):
    text = f"{value:+.3g}"
    return "0" if text in ("+0", "-0") else text


def row_cells(row, run):
    """Cells of one row: limit, the three corners, worst margin, source."""
    if row.bench == FLOW and not run.has_bench(FLOW):
        return [limit_text(row)] + ["no flow bench in this run"] * 3 + ["not measured", source_of(row)]
    cells, margins, netlists = [], [], set()
    for corner in CORNERS:
        if corner in row.corners:
            if (row.name, corner) not in run.values:
                raise DatasheetError(f"row {row.name} has no value at {corner} in spec/values.csv")
            value, unit, netlist = run.values[(row.name, corner)]
            if unit != row.unit:
                raise DatasheetError(f"row {row.name} at {corner} is in {unit!r}, its limit in {row.unit!r}")
            if run.has_bench(row.bench) and corner in run.corners(row.bench):
                logged = run.log(row.bench, corner).get(row.printed_name)
                if logged is not None and not math.isclose(logged, value, rel_tol=1e-4, abs_tol=1e-9):
                    raise DatasheetError(f"row {row.name} at {corner}: {value:g} in spec/values.csv, "
                                         f"{logged:g} in the bench's log")
            netlists.add(netlist)
            margins.append((row.margin(value), corner))
            cells.append(number(value))
        elif corner in run.corners(row.bench):
            logged = run.log(row.bench, corner).get(row.printed_name)
            cells.append("not measured" if logged is None else f"{number(logged)} (not held)")
        else:
            cells.append("not run")
    margin = min(value for value, _ in margins)
    worst = f"{signed(margin)}{shown_unit(row)}"
    if len(margins) > 1:
        at = [corner for value, corner in margins if value == margin]
        worst += " (every corner)" if len(at) == len(margins) else f" ({', '.join(at)})"
    if margin < 0:
        worst += ", missed" + (" (stretch, gates nothing)" if row.stretch else "")
    where = ", ".join(NETLISTS[netlist] for netlist in sorted(netlists) if NETLISTS[netlist])
    source = f"{source_of(row)} ({where})" if where else source_of(row)
    return [limit_text(row)] + cells + [worst, source]


def results(run, spec_rows, label):
    """Text of datasheet_results.rst."""
    header = ("row", "figure", "limit", "tt", "slow", "fast", "worst margin", "source")
    lines = [f".. Generated by lepsa/datasheet.py (make datasheet) from {label}; do not edit.", "",
             f"Generated by lepsa/datasheet.py from {label}, from its spec/values.csv and the benches' logs.", ""]
    for title, chosen in (("Rows of the specification", [row for row in spec_rows if row.specification]),
                          ("Rows of the project", [row for row in spec_rows if not row.specification])):
        if not chosen:
            continue
        lines += [f".. rubric:: {title}", ""]
        body = [[row.name, description_of(row)] + row_cells(row, run) for row in chosen]
        lines += list_table(header, body) + [""]
    lines += flow_lines(run, spec_rows)
    return "\n".join(lines) + "\n"


def flow_lines(run, spec_rows):
    names = ", ".join(row.name for row in spec_rows if row.bench == FLOW)
    lines = [".. rubric:: Logic layout", ""]
    if not run.has_bench(FLOW):
        return lines + [f"This run has no flow bench (no spec/{FLOW}/ in its folder), so the rows "
                        f"{names or 'of the flow'} have no figure here.", ""]
    body = []
    for corner in run.corners(FLOW):
        figures = run.log(FLOW, corner)
        if not figures:
            raise DatasheetError(f"bench {FLOW} printed no figure at {corner}")
        body += [[name, number(value)] for name, value in figures.items()]
    if not body:
        raise DatasheetError(f"spec/{FLOW}/ holds no corner")
    return lines + [f"Every figure that the flow bench printed in this run (rows {names}).", ""] + \
        list_table(("figure", "value"), body) + [""]


def energy(run, label):
    """Text of datasheet_energy.rst: each block's share at every corner that the lane ran."""
    corners = run.corners("lane")
    if "tt" not in corners:
        raise DatasheetError("the lane bench did not run at tt")
    blocks = [name[len("energy_"):-len("_pj_bit")] for name in run.log("lane", "tt")
              if re.fullmatch(r"energy_\w+_pj_bit", name) and name != "energy_pj_bit"]
    if not blocks:
        raise DatasheetError("the lane bench printed no block's energy at tt")
    body = []
    for block in blocks:
        body.append([block] + [number(run.figure("lane", corner, f"energy_{block}_pj_bit")) if corner in corners
                               else "not run" for corner in CORNERS])
    sums = {corner: sum(run.figure("lane", corner, f"energy_{block}_pj_bit") for block in blocks)
            for corner in corners}
    totals = {corner: run.figure("lane", corner, "energy_pj_bit") for corner in corners}
    for corner in corners:
        if not math.isclose(sums[corner], totals[corner], rel_tol=0.01):
            raise DatasheetError(f"the blocks add to {sums[corner]:.4g} pJ/bit at {corner}, "
                                 f"the lane printed {totals[corner]:.4g}")
    body.append(["whole lane"] + [number(totals[corner]) if corner in corners else "not run" for corner in CORNERS])
    body.append(["whole lane, mW at 16 Gb/s"] + [f"{totals[corner] * 16:.3g}" if corner in corners else "not run"
                                                 for corner in CORNERS])
    lines = [f".. Generated by lepsa/datasheet.py (make datasheet) from {label}; do not edit.", "",
             f"Energy per bit of each block (pJ/bit), printed by the lane bench in {label}.", ""]
    return "\n".join(lines + list_table(("block",) + CORNERS, body)) + "\n"


def ctle(run, label):
    """Text of datasheet_ctle.rst: peaking at 8 GHz over DC per boost code."""
    corners = run.corners("ctle")
    if not corners:
        raise DatasheetError("the ctle bench did not run")
    body = []
    for code in CTLE_CODES:
        body.append([str(code)] + [f"{run.figure('ctle', corner, f'peaking_code{code}_db'):.2f}" if corner in corners
                                   else "not run" for corner in CORNERS]
                    + [f"{run.figure('ctle', corners[0], f'dc_gain_code{code}_db'):.2f}"])
    lines = [f".. Generated by lepsa/datasheet.py (make datasheet) from {label}; do not edit.", "",
             f"Gain at 8 GHz over DC from pad to xp/xn per boost code (dB), and the DC gain at {corners[0]}, "
             f"printed by the ctle bench in {label}.", ""]
    return "\n".join(lines + list_table(("code",) + CORNERS + (f"DC gain, {corners[0]}",), body)) + "\n"


# label, source, bench, figures joined by commas, format of each
FIGURES = (
    ("eye at xp/xn, mV and UI", "transistors", "lane", ("eye_height_mv", "eye_width_ui"), ("{:.1f}", "{:.3f}")),
    ("bits counted, errors", "transistors", "lane", ("bits", "errors"), "{:.0f}"),
    ("edge bits checked, errors", "transistors", "lane", ("edge_bits", "edge_errors"), "{:.0f}"),
    ("edge samples early at the model's PI code (%)", "transistors", "lane", ("edge_early_pct",), "{:.1f}"),
    ("ck0's rising edge after the eye's centre (ps)", "transistors", "lane", ("sample_offset_ps",), "{:+.1f}"),
    ("eye at the PI code, mV and UI", "model", "model", ("eye_height_mv", "eye_width_ui"), ("{:.1f}", "{:.3f}")),
    ("eye at the best phase (mV)", "model", "model", ("eye_best_height_mv",), "{:.1f}"),
    ("eye height against the lane's (%)", "model against transistors", "lane", ("eye_error_pct",), "{:.1f}"),
    ("best-eye boost, 8 and 16 dB channel", "model", "model", ("best_eye_boost_short", "best_eye_boost_long"),
     "{:.0f}"),
    ("error estimate: errors in bits, statistical rate", "model", "model",
     ("estimate_errors", "estimate_bits", "estimate_statistical_ber"), ("{:.0f}", "{:.0f}", "rate")),
    ("slicer noise (mV rms), clock jitter (ps rms) of the estimate", "model", "model",
     ("estimate_noise_mv", "estimate_rj_ps"), ("{:.2f}", "{:.3f}")),
    ("jitter tolerated at 10 MHz, first failure (UIpp)", "model", "model", ("jtol_uipp", "jtol_fail_uipp"), "{:.1f}"),
    ("first failure: channel (dB), offset (ppm)", "model", "model", ("jtol_fail_channel_db", "jtol_fail_ppm"),
     ("{:.0f}", "{:+.0f}")),
    ("logic's bits at the tolerated jitter, reference CDR's bits", "model", "model",
     ("jtol_bits", "jtol_reference_bits"), "{:.0f}"),
)

# printed only when the jitter search found a failure below its top
OPTIONAL = {"jtol_fail_uipp", "jtol_fail_channel_db", "jtol_fail_ppm"}


def figure_cell(run, bench, names, form, corner):
    if corner not in run.corners(bench):
        return "not run"
    forms = form if isinstance(form, tuple) else (form,) * len(names)
    figures = run.log(bench, corner)
    parts = []
    for name, form in zip(names, forms):
        if name not in figures and name in OPTIONAL:
            parts.append("none")
        elif form == "rate":
            parts.append(rate(run.figure(bench, corner, name)))
        else:
            parts.append(form.format(run.figure(bench, corner, name)))
    return ", ".join(parts)


def rate(value):
    """An error rate, where anything under 1e-15 rests on Gaussian tails alone and is given as a bound."""
    return "under 1e-15" if value < 1e-15 else f"{value:.1e}"


def figures(run, label):
    """Text of datasheet_figures.rst: the lane's and the model's eye, sampling point and estimates."""
    for bench in ("lane", "model"):
        if "tt" not in run.corners(bench):
            raise DatasheetError(f"the {bench} bench did not run at tt")
    body = [[name, source] + [figure_cell(run, bench, names, form, corner) for corner in CORNERS]
            for name, source, bench, names, form in FIGURES]
    lines = [f".. Generated by lepsa/datasheet.py (make datasheet) from {label}; do not edit.", "",
             f"Figures printed by the lane and model benches in {label}, on the long channel unless a row "
             "names both.", ""]
    return "\n".join(lines + list_table(("figure", "source") + CORNERS, body)) + "\n"


def settling_results(run, corner):
    """{channel: result} of the model bench's settling runs at one corner, read from the harness's files."""
    folder = run.spec / "model" / corner / "logic_build"
    chosen = []
    for path in sorted(folder.glob("config_*.json")):
        try:
            config = json.loads(path.read_text())
            cases = config["cases"]
            settling = all(case["ppm"] == 0 and case["sj_uipp"] == 0 for case in cases)
        except (OSError, ValueError, KeyError, TypeError) as problem:
            raise DatasheetError(f"{path}: {problem!r}")
        if settling:
            chosen.append((path, cases))
    if len(chosen) != 1:
        raise DatasheetError(f"{folder} holds {len(chosen)} settling runs, not one")
    path, cases = chosen[0]
    result_path = path.with_name("result_" + path.name[len("config_"):])
    try:
        results = json.loads(result_path.read_text())
    except (OSError, ValueError) as problem:
        raise DatasheetError(f"{result_path}: {problem}")
    if not isinstance(results, list) or len(results) != len(cases):
        raise DatasheetError(f"{result_path} does not hold one result a case")
    return {case["channel"]: result for case, result in zip(cases, results)}


def first_change(trace, key):
    """Time of the first sample of trace[key] that differs from its first, or None."""
    try:
        times, codes = trace["time_us"], trace[key]
    except (KeyError, TypeError):
        raise DatasheetError(f"a settling run's trace has no {key}")
    if len(times) != len(codes) or not codes:
        raise DatasheetError(f"a settling run's trace of {key} is garbled")
    for time, code in zip(times, codes):
        if code != codes[0]:
            return time
    return None


def training(run, label):
    """Text of datasheet_training.rst: the settling runs of the model bench at every corner."""
    corners = run.corners("model")
    if not corners:
        raise DatasheetError("the model bench did not run")
    body = []
    for corner in corners:
        settled = settling_results(run, corner)
        for channel, loss in CHANNELS:
            if channel not in settled:
                raise DatasheetError(f"no settling run of the {channel} channel at {corner}")
            result = settled[channel]
            try:
                ready, settle = result["ready_us"], result["settle_us"]
                codes = (result["term_trim"], result["lpf_trim"], result["boost_code"], result["pi_code"])
                trace = result["trace"]
            except (KeyError, TypeError) as problem:
                raise DatasheetError(f"the settling run of the {channel} channel at {corner} has no {problem}")
            step, lock = first_change(trace, "boost"), first_change(trace, "pi")
            body.append([corner, loss, "none" if step is None else f"{step:.2f}",
                         "none" if lock is None else f"{lock:.2f}", f"{ready:.2f}",
                         "not settled" if settle is None else f"{settle:.2f}",
                         "{}, {}".format(*codes[:2]), "{}, {}".format(*codes[2:])])
        times = [settled[channel]["settle_us"] for channel, _ in CHANNELS]
        if None not in times and not math.isclose(max(times), run.figure("model", corner, "settle_us"), abs_tol=0.01):
            raise DatasheetError(f"the settling runs at {corner} do not give the model bench's settle_us")
    header = ("corner", "channel", "first boost step (us)", "PI code starts (us)", "ready (us)", "settled (us)",
              "term_trim, lpf_trim", "boost, PI code")
    lines = [f".. Generated by lepsa/datasheet.py (make datasheet) from {label}; do not edit.", "",
             f"Settling runs of the logic on the link model, read from the model bench's folders in {label}.", ""]
    return "\n".join(lines + list_table(header, body)) + "\n"


def pages(folder, label, config=CONFIG):
    """{file name: text} of every generated page."""
    run = Run(folder)
    try:
        spec_rows = rows(config)
    except LimitsError as problem:
        raise DatasheetError(str(problem))
    known = {row.name for row in spec_rows}
    strays = sorted({row for row, _ in run.values} - known)
    if strays:
        raise DatasheetError(f"spec/values.csv holds rows that {config} does not: {', '.join(strays)}")
    for row in spec_rows:
        if row.bench != FLOW and not run.has_bench(row.bench):
            raise DatasheetError(f"bench {row.bench} of row {row.name} did not run")
    return {"datasheet_results.rst": results(run, spec_rows, label),
            "datasheet_energy.rst": energy(run, label),
            "datasheet_ctle.rst": ctle(run, label),
            "datasheet_figures.rst": figures(run, label),
            "datasheet_training.rst": training(run, label)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff run folder, such as build/signoff/lepsa")
    parser.add_argument("--run", required=True, help="label of the run, as the pages cite it")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--output", default=str(OUTPUT), help="folder of the generated pages")
    arguments = parser.parse_args(argv)
    try:
        generated = pages(arguments.folder, arguments.run, arguments.config)
    except DatasheetError as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    for name, text in generated.items():
        (Path(arguments.output) / name).write_text(text)
        print(f"wrote {Path(arguments.output) / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
