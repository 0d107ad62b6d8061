#!/usr/bin/env python3
"""Characteristics table, README results and datasheet plots from one signoff run.

Needs Python 3.11 (tomllib) and matplotlib with numpy, which the project does not install:
    python3 -m venv /tmp/venv && /tmp/venv/bin/pip install matplotlib
Run from the project root:
    /tmp/venv/bin/python scripts/datasheet.py RUN_FOLDER "LABEL"
RUN_FOLDER holds one folder per configuration in signoff/ (a copy of build/signoff), and
LABEL names the run in every table, for example ".ci/run on a clean clone of 6a4b84c".
"""
import csv
import json
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CHARACTERISTICS = "doc/characteristics.rst"
README = "README.md"
README_BEGIN = "<!-- results: written by scripts/datasheet.py -->"
README_END = "<!-- end of results -->"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Views of command benches, which have no deck to read
MODEL_ONLY = {"model.inl_lsb"}
MODEL_AGAINST_TRANSISTORS = {"model.code_1ns_error_lsb"}
BENCH_VIEWS = {"logic": "RTL in Icarus", "flow": "routed logic"}


class RunError(Exception):
    pass


# Configuration

def load_toml(path, seen=()):
    if path in seen:
        raise RunError(f"{path} includes itself")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    includes = data.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {}
    for included in includes:
        merge(merged, load_toml(included, seen + (path,)), included)
    merge(merged, data, path)
    return merged


def merge(into, data, origin):
    for key, value in data.items():
        if isinstance(value, list) and value and isinstance(value[0], dict):
            for entry in value:
                entry.setdefault("_origin", origin)
            into.setdefault(key, []).extend(value)
        elif isinstance(value, dict):
            into.setdefault(key, {}).update(value)
        else:
            into[key] = value


class Configuration:
    def __init__(self, path):
        self.path = path
        self.name = os.path.splitext(os.path.basename(path))[0]
        data = load_toml(path)
        self.name = data.get("name", self.name)
        self.corners = [corner["name"] for corner in data.get("corner", [])]
        self.corner_vdd = {corner["name"]: corner["vdd"] for corner in data.get("corner", [])}
        self.benches = {bench["name"]: bench for bench in data.get("bench", [])}
        self.specs = data.get("spec", [])
        self.netlists, self.drawn = self.cells(data)

    # Netlist path of every listed cell, and the cells simulated from their layout
    @staticmethod
    def cells(data):
        library = data.get("library", {})
        own = {cell["name"]: cell for cell in data.get("cell", [])}
        names = list(library.get("cells", [])) + [name for name in own if name not in library.get("cells", [])]
        netlists, drawn = {}, set()
        for name in names:
            entry = own.get(name, {})
            schematic = entry.get("schematic", library.get("schematic", ""))
            layout = entry.get("layout", library.get("layout", ""))
            if schematic:
                netlists[name] = os.path.normpath(schematic.format(cell=name))
            if layout:
                drawn.add(name)
        return netlists, drawn

    def locked(self, spec):
        return spec["_origin"].endswith(".limits.toml")


# Views

def deck_files(deck):
    """The deck and every project file that it reaches through .include lines."""
    files, queue = [], [os.path.normpath(deck)]
    while queue:
        path = queue.pop(0)
        if path in files:
            continue
        if not os.path.isfile(path):
            raise RunError(f"{deck} includes {path}, which does not exist")
        files.append(path)
        with open(path) as handle:
            for line in handle:
                match = re.match(r"\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", line, re.IGNORECASE)
                if not match:
                    continue
                included = os.path.normpath(os.path.join(os.path.dirname(path), match.group(1)))
                # A bare name found nowhere beside the deck is the kit's (sg13g2_stdcell.spice)
                if os.path.isfile(included) or os.sep in match.group(1):
                    queue.append(included)
    return files


def bench_view(config, bench_name, figure):
    if figure in MODEL_ONLY:
        return "model"
    if figure in MODEL_AGAINST_TRANSISTORS:
        # The transistor side is the bench's own cells where it lists them
        cells = config.benches.get(bench_name, {}).get("cell", sorted(config.drawn))
        cells = [cells] if isinstance(cells, str) else cells
        return "model against " + ("extracted" if config.drawn & set(cells) else "schematic")
    if bench_name in BENCH_VIEWS:
        return BENCH_VIEWS[bench_name]
    bench = config.benches.get(bench_name)
    if bench is None:
        raise RunError(f"{config.path} has no bench {bench_name} and no view is known for {figure}")
    if "deck" not in bench:
        raise RunError(f"no view is known for the command bench {bench_name} of {config.path}")

    # signoff swaps in the extracted netlist of a cell with a layout key wherever a deck
    # includes that cell's netlist or calls the cell, so either makes the figure extracted
    drawn_netlists = {config.netlists[cell] for cell in config.drawn if cell in config.netlists}
    drawn_names = {cell.lower() for cell in config.drawn}
    for path in deck_files(bench["deck"]):
        if path in drawn_netlists or drawn_names & called_subcircuits(path):
            return "extracted"
    return "schematic"


def called_subcircuits(path):
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    called = set()
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            called.add(words[-1].lower())
    return called


# Run results

def read_values(run, config):
    path = os.path.join(run, config.name, "spec", "values.csv")
    if not os.path.isfile(path):
        raise RunError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}: row {record.get('row')} at {record.get('where')} is not a number")
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return values


def read_report(run, config):
    path = os.path.join(run, config.name, "report.json")
    if not os.path.isfile(path):
        raise RunError(f"{path} is missing")
    with open(path) as handle:
        report = json.load(handle)
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise RunError(f"{path} has no spec check")
    items = {item["name"]: item for item in spec.get("items", [])}
    stretch = {}
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed|not measured)", note)
        if match:
            stretch[match.group(1)] = match.group(2)
    return items, stretch


def read_log(path, names):
    """Figures printed as 'name = number'; each wanted name must appear exactly once."""
    if not os.path.isfile(path):
        raise RunError(f"{path} is missing")
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
            if match and match.group(1).lower() in names:
                name = match.group(1).lower()
                if name in found:
                    raise RunError(f"{path} prints {name} twice")
                if not re.fullmatch(NUMBER, match.group(2)):
                    raise RunError(f"{path}: {name} is not a number ({match.group(2)})")
                found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)}")
    return found


def deck_parameters(path, names):
    found = {}
    with open(path) as handle:
        for line in handle:
            if re.match(r"\s*\.param\s", line, re.IGNORECASE):
                for name, value, scale in re.findall(r"(\w+)\s*=\s*(" + NUMBER + r")(n|p|u)?(?=\s|$)", line):
                    if name in names:
                        found[name] = float(value) * {"n": 1e-9, "p": 1e-12, "u": 1e-6, "": 1}[scale]
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path} sets no {', '.join(missing)}")
    return found


# Numbers and words

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.6f}".rstrip("0")
    return text


def limit_text(spec, unit=True):
    unit = " " + spec.get("unit", "") if unit else ""
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}{unit}"
    if "max" in spec:
        return f"at most {number(spec['max'])}{unit}"
    return f"at least {number(spec['min'])}{unit}"


class Row:
    def __init__(self, config, spec, values, items, stretch):
        self.config = config
        self.spec = spec
        self.name = spec["name"]
        self.bench, _, figure_name = spec["figure"].partition(".")
        self.view = bench_view(config, self.bench, spec["figure"])
        self.values = values.get(self.name, [])
        self.locked = config.locked(spec)
        self.samples = spec.get("samples")
        self.status = self.judged(items, stretch)

    # Status as signoff gave it; the script compares no figure with a limit
    def judged(self, items, stretch):
        if not self.values:
            if self.name in items and items[self.name].get("status") == "pass":
                raise RunError(f"{self.name} passed in the report but has no value in values.csv")
            if self.spec.get("stretch"):
                return "not run, stretch"
            return "not run, pending" if "pending" in items.get(self.name, {}) else "not run"
        if self.spec.get("stretch"):
            if self.name not in stretch:
                raise RunError(f"the report has no note on the stretch row {self.name}")
            return f"{stretch[self.name]}, stretch"
        if self.name not in items:
            raise RunError(f"the report has no item for the row {self.name}")
        item = items[self.name]
        if item["status"] == "pass":
            return "met"
        return "missed, pending" if "pending" in item else "missed"

    def corner_value(self, corner):
        for where, value, _ in self.values:
            if where == corner:
                return value
        return None

    def corners_text(self):
        if self.samples:
            return f"{len(self.values)} mismatch samples at tt" if self.values else f"{self.samples} mismatch samples"
        corners = self.spec.get("corners", self.config.corners)
        return "all four" if corners == self.config.corners and len(corners) == 4 else ", ".join(corners)

    def span(self):
        """Minimum, typical and maximum: one figure goes under typical alone."""
        if not self.values:
            return ("not run",) * 3
        numbers = [value for _, value, _ in self.values]
        if len(numbers) == 1:
            return "-", number(numbers[0]), "-"
        typical = self.corner_value("tt")
        if self.samples:
            typical = sum(numbers) / len(numbers)
        return number(min(numbers)), "-" if typical is None else number(typical), number(max(numbers))

    def readme_cells(self, corners):
        if not self.values:
            return ["not run"] + ["-"] * (len(corners) - 1)
        if self.samples:
            numbers = [value for _, value, _ in self.values]
            return [f"{number(min(numbers))} to {number(max(numbers))}"] + ["-"] * (len(corners) - 1)
        return ["-" if self.corner_value(corner) is None else number(self.corner_value(corner))
                for corner in corners]


# Tables

def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for record in [header] + rows:
        for index, cell in enumerate(record):
            lines.append(("   * - " if index == 0 else "     - ") + (cell if cell else " "))
    return lines + [""]


def characteristics(rows):
    header = ["Parameter", "Row", "Limit", "Min", "Typ", "Max", "Unit", "Corners", "Bench", "View", "Status"]
    table = []
    for row in rows:
        table.append([row.spec.get("about", row.name), f"``{row.name}``", limit_text(row.spec, unit=False),
                      *row.span(), row.spec.get("unit", ""), row.corners_text(), row.bench, row.view, row.status])
    return header, table


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "/") for cell in row) + " |" for row in rows]
    return lines


def readme_rows(rows, corners):
    return [[row.spec.get("about", row.name), limit_text(row.spec)] + row.readme_cells(corners)
            + [f"{row.bench} ({row.view})", row.status] for row in rows]


# Plots

def transfer_plot(frames, corners, path):
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    for corner in corners:
        data = frames[corner]
        points = sorted(data["intervals"].items())
        axes.plot([interval for interval, _ in points], [code for _, code in points], marker="o", markersize=4,
                  label=corner)
        axes.plot([0.0, data["slope_interval"]], [data["offset_code"], data["slope_code"]], linestyle="none",
                  marker="s", markersize=5, markerfacecolor="none", color=axes.lines[-1].get_color())
    axes.set_xlabel("interval (ns)")
    axes.set_ylabel("raw code")
    axes.set_ylim(0, 1024)
    axes.grid(True, linewidth=0.4)
    axes.legend(title="circles: measured frames\nsquares: offset and slope frames", fontsize=8, title_fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def error_plot(frames, corners, limit, stretch, path):
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    for corner in corners:
        points = sorted(frames[corner]["errors"].items())
        axes.plot([interval for interval, _ in points], [error for _, error in points], marker="o", markersize=4,
                  label=corner)
    for bound, style, name in ((limit, "-", "limit"), (stretch, ":", "stretch")):
        if bound is not None:
            axes.axhline(bound, color="grey", linestyle=style, linewidth=1)
            axes.axhline(-bound, color="grey", linestyle=style, linewidth=1)
            axes.text(0.02, bound, f" {name} ", transform=axes.get_yaxis_transform(), fontsize=7, va="bottom",
                      color="dimgrey")
    axes.set_xlabel("interval (ns)")
    axes.set_ylabel("error after correction (ps)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, ncol=4, loc="lower center")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def noise_plot(terms, total, limit, path):
    figure, axes = plt.subplots(figsize=(6.0, 2.8), dpi=100)
    labels = [label for label, _ in terms] + ["total (root sum of squares)"]
    values = [value for _, value in terms] + [total]
    bars = axes.barh(range(len(values)), values, color=["#4c72b0"] * len(terms) + ["#c44e52"])
    for bar, value in zip(bars, values):
        axes.text(bar.get_width() + 0.03, bar.get_y() + bar.get_height() / 2, f"{value:.2f}", va="center",
                  fontsize=8)
    if limit is not None:
        axes.axvline(limit, color="grey", linestyle="--", linewidth=1)
    axes.set_yticks(range(len(values)), labels, fontsize=8)
    axes.invert_yaxis()
    axes.set_xlabel("timing noise at 2 ns (ps rms)")
    axes.set_xlim(0, max(values + [limit or 0]) * 1.2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Bench logs

def measure_frames(run, config):
    deck = os.path.join(run, config.name, "spec", "measure", "tt", "run.sp")
    frames_used = range(2, 10)
    parameters = deck_parameters(deck, ["tslope"] + [f"d{frame}" for frame in range(4, 10)])
    names = [f"code_f{frame}" for frame in frames_used] + ["ia", "id", "ir", "viref", "power_uw"]
    results = {}
    for corner in config.corners:
        folder = os.path.join(run, config.name, "spec", "measure", corner)
        log = read_log(os.path.join(folder, "run.log"), names)
        truths = {frame: round(parameters[f"d{frame}"] * 1e12) for frame in range(4, 10)}
        post = read_log(os.path.join(folder, "post.log"),
                        [f"time_{truths[frame]}ps" for frame in range(4, 10)] + ["step_ps"])
        results[corner] = {
            "offset_code": log["code_f2"],
            "slope_code": log["code_f3"],
            "slope_interval": parameters["tslope"] * 1e9,
            "intervals": {parameters[f"d{frame}"] * 1e9: log[f"code_f{frame}"] for frame in range(4, 10)},
            "errors": {truths[frame] / 1000: post[f"time_{truths[frame]}ps"] - truths[frame]
                       for frame in range(4, 10)},
            "codes": {frame: log[f"code_f{frame}"] for frame in frames_used},
            "step_ps": post["step_ps"],
            "power": power_split(log, config.corner_vdd[corner], corner),
        }
    return results


def power_split(log, vdd, corner):
    # The measure deck's own sum: supplies at vdd, vref at 0.40 V, 10 uA into iref
    parts = {
        "vdda": -log["ia"] * vdd * 1e6,
        "vddd": -log["id"] * vdd * 1e6,
        "vref": -log["ir"] * 0.4 * 1e6,
        "iref": 10e-6 * log["viref"] * 1e6,
    }
    total = sum(parts.values())
    if abs(total - log["power_uw"]) > 0.01 * abs(log["power_uw"]):
        raise RunError(f"the supply currents at {corner} add up to {total:.1f} uW, the log says {log['power_uw']}")
    parts["total"] = log["power_uw"]
    return parts


NOISE_TERMS = [
    ("sources_ps", "bias chain and current sources"),
    ("ota_ps", "OTA, switches and DAC in transfer"),
    ("hold_ps", "auto-zero kT/C on C_H"),
    ("feedback_ps", "reset kT/C on C_F"),
    ("comparator_ps", "comparator"),
]


def noise_budget(run, config):
    path = os.path.join(run, config.name, "spec", "noise", "tt", "run.log")
    log = read_log(path, [name for name, _ in NOISE_TERMS] + ["timing_ps"])
    terms = [(label, log[name]) for name, label in NOISE_TERMS]
    total = math.sqrt(sum(value ** 2 for _, value in terms))
    if abs(total - log["timing_ps"]) > 0.001 * log["timing_ps"]:
        raise RunError(f"{path}: the terms add up to {total:.4f} ps, timing_ps is {log['timing_ps']}")
    return terms, log["timing_ps"]


def side_figures(run, config):
    """Figures that the benches print beside their rows: CMFB margin in reset and the common mode after reset."""
    rows = []
    margins = {corner: read_log(os.path.join(run, config.name, "spec", "loop", corner, "run.log"),
                                ["pm_cm_reset_deg"])["pm_cm_reset_deg"] for corner in config.corners}
    rows.append(("CMFB phase margin in reset", "deg", margins, "loop", bench_view(config, "loop", "loop.pm_cm_reset_deg")))
    zero = os.path.join(run, config.name, "spec", "zero")
    samples = sorted(name for name in os.listdir(zero) if name.startswith("tt_sample_"))
    if not samples:
        raise RunError(f"{zero} holds no mismatch sample")
    offsets = [read_log(os.path.join(zero, name, "run.log"), ["cm_offset_mv"])["cm_offset_mv"] for name in samples]
    rows.append((f"output common mode against vcm at the end of reset, {len(samples)} mismatch samples", "mV",
                 {"tt": (min(offsets), max(offsets))}, "zero", bench_view(config, "zero", "zero.cm_offset_mv")))
    return rows


# Output

def write_characteristics(path, label, rows, frames, power, noise, side, main):
    corners = main.corners
    lines = [f".. Generated by scripts/datasheet.py from the results of {label}. Edit the script, not this file.", ""]

    lines += [".. begin characteristics", ""]
    locked = [row for row in rows if row.locked]
    own = [row for row in rows if not row.locked]
    header, table = characteristics(locked)
    lines += list_table(f"Specification rows, {label}", header, table, [26, 10, 8, 6, 6, 6, 5, 8, 7, 7, 8])
    header, table = characteristics(own)
    lines += list_table(f"Project rows, {label}", header, table, [26, 10, 8, 6, 6, 6, 5, 8, 7, 7, 8])
    lines += [".. end characteristics", ""]

    lines += [".. begin side figures", ""]
    table = []
    for name, unit, values, bench, view in side:
        cells = []
        for corner in corners:
            value = values.get(corner)
            if value is None:
                cells.append("-")
            elif isinstance(value, tuple):
                cells.append(f"{number(value[0])} to {number(value[1])}")
            else:
                cells.append(number(value))
        table.append([name, unit] + cells + [bench, view])
    lines += list_table(f"Figures with no row of their own, {label}", ["Figure", "Unit"] + corners
                        + ["Bench", "View"], table, [30, 6] + [8] * len(corners) + [7, 9])
    lines += [".. end side figures", ""]

    view = bench_view(main, "measure", "measure.code_f2")
    lines += [".. begin frames", ""]
    table = []
    intervals = {2: "0.0 (offset frame)", 3: f"{frames[corners[0]]['slope_interval']:.1f} (slope frame)"}
    for frame, interval in zip(range(4, 10), sorted(frames[corners[0]]["intervals"])):
        intervals[frame] = f"{interval:.1f}"
    for frame in range(2, 10):
        table.append([str(frame), intervals[frame]] + [number(frames[corner]["codes"][frame]) for corner in corners])
    table.append(["", "step from the offset and slope frames (ps)"]
                 + [number(frames[corner]["step_ps"]) for corner in corners])
    lines += list_table(f"Raw codes, measure bench ({view}), {label}", ["Frame", "Interval (ns)"] + corners,
                        table, [6, 24] + [8] * len(corners))
    lines += [".. end frames", ""]

    lines += [".. begin power", ""]
    table = []
    for part, name in (("vdda", "vdda"), ("vddd", "vddd"), ("vref", "vref (0.40 V)"), ("iref", "iref (10 uA)"),
                       ("total", "total")):
        table.append([name] + [f"{power[corner][part]:.1f}" for corner in corners])
    lines += list_table(f"Power at 1 MS/s in uW, measure bench ({view}), {label}", ["Pin"] + corners, table,
                        [20] + [10] * len(corners))
    lines += [".. end power", ""]

    terms, total = noise
    lines += [".. begin noise", ""]
    table = [[name, number(round(value, 3))] for name, value in terms]
    table.append(["total (root sum of squares)", number(round(total, 3))])
    noise_view = bench_view(main, "noise", "noise.timing_ps")
    lines += list_table(f"Timing noise at 2 ns and tt in ps rms, noise bench ({noise_view}), {label}",
                        ["Term", "ps rms"], table, [40, 10])
    lines += [".. end noise", ""]

    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def write_readme(path, label, rows, side, corners):
    with open(path) as handle:
        text = handle.read()
    if README_BEGIN not in text or README_END not in text:
        raise RunError(f"{path} has no results markers ({README_BEGIN} and {README_END})")
    header = ["Row", "Limit"] + corners + ["Bench (view)", "Status"]
    lines = [README_BEGIN, "", f"Figures from {label}.", ""]
    lines += markdown_table(header, readme_rows([row for row in rows if row.locked], corners))
    lines += ["", "The project's own rows:", ""]
    lines += markdown_table(header, readme_rows([row for row in rows if not row.locked], corners))
    lines += ["", "Figures that the benches print beside their rows:", ""]
    table = []
    for name, unit, values, bench, view in side:
        cells = []
        for corner in corners:
            value = values.get(corner)
            cells.append("-" if value is None else
                         f"{number(value[0])} to {number(value[1])}" if isinstance(value, tuple) else number(value))
        table.append([f"{name} ({unit})"] + cells + [f"{bench} ({view})"])
    lines += markdown_table(["Figure"] + corners + ["Bench (view)"], table)
    lines += ["", README_END]
    start = text.index(README_BEGIN)
    end = text.index(README_END) + len(README_END)
    with open(path, "w") as handle:
        handle.write(text[:start] + "\n".join(lines) + text[end:])


def main(arguments):
    if len(arguments) != 2:
        raise RunError("usage: scripts/datasheet.py RUN_FOLDER LABEL")
    run, label = arguments
    if not os.path.isdir(run):
        raise RunError(f"{run} is not a folder")

    paths = sorted(os.path.join("signoff", name) for name in os.listdir("signoff")
                   if name.endswith(".toml") and not name.endswith(".limits.toml"))
    configs = [Configuration(path) for path in paths]
    rows = []
    for config in configs:
        values = read_values(run, config)
        items, stretch = read_report(run, config)
        known = {spec["name"] for spec in config.specs}
        stray = sorted(set(values) - known)
        if stray:
            raise RunError(f"{config.name}'s values.csv holds rows that its configuration lacks: {', '.join(stray)}")
        rows += [Row(config, spec, values, items, stretch) for spec in config.specs]

    # kagtac holds the frame benches; its corners order every table
    main_config = next(config for config in configs if "measure" in config.benches)
    frames = measure_frames(run, main_config)
    power = {corner: frames[corner]["power"] for corner in main_config.corners}
    noise = noise_budget(run, main_config)
    side = side_figures(run, main_config)

    error_row = {spec["name"]: spec for spec in main_config.specs}
    limit = error_row.get("error", {}).get("max")
    stretch = error_row.get("error_stretch", {}).get("max")
    noise_limit = error_row.get("noise", {}).get("max")

    write_characteristics(CHARACTERISTICS, label, rows, frames, power, noise, side, main_config)
    transfer_plot(frames, main_config.corners, "doc/transfer.png")
    error_plot(frames, main_config.corners, limit, stretch, "doc/error.png")
    noise_plot(*noise, noise_limit, "doc/noise.png")
    write_readme(README, label, rows, side, main_config.corners)
    for path in (CHARACTERISTICS, "doc/transfer.png", "doc/error.png", "doc/noise.png", README):
        print(f"wrote {path}, {os.path.getsize(path)} bytes")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RunError as error:
        sys.exit(f"datasheet: {error}")
