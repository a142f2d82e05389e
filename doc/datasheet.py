#!/usr/bin/env python3
"""Write doc/datasheet.md and its curves from one sign-off run of signoff/haush.toml."""

import argparse
import csv
import datetime
import fnmatch
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "configured": "extracted", "layout": "extracted"}
ASSEMBLED = "ASSEMBLED"


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    unit: str
    about: str
    corners: list
    quantity: str = ""
    low: float = None
    high: float = None
    stretch: bool = False
    samples: int = 0
    own: bool = False


@dataclass
class Value:
    row: str
    where: str
    corner: str
    value: float
    unit: str
    netlist: str


@dataclass
class Cell:
    """One row's figure at one corner, as the table shows it."""

    text: str
    low: float = None
    high: float = None
    netlists: set = field(default_factory=set)


# Short titles for the table; a row that is not listed shows its own description
TITLES = {
    "hold_error": "Hold error, 0.5 V step",
    "strike_next_error": "Next-sample error after 0.5 pC on a sampling node",
    "strike_struck_error": "Struck-sample error",
    "offset_trimmed": "Offset after calibration",
    "offset_untrimmed": "Offset at mid-code, before trim",
    "function_typical": "Whole-circuit error over a full-scale staircase, typical corner",
    "function": "Whole-circuit error over a full-scale staircase",
    "wakeup": "Wake-up from power-down release",
    "noise": "Input-referred noise at 85 C, estimated",
    "power": "Supply power at 5 MS/s",
    "standby": "Power-down current",
    "stability_dm": "Differential phase margin",
    "stability_cm": "Common-mode phase margin",
    "startup": "Bias start-up",
    "model_agreement": "Model hold error against the transistors'",
    "model_sfdr": "SFDR at 1 MHz with strikes",
    "model_critical_charge": "Strike charge for 1 LSB next-sample error",
    "model_early_ratio": "Model residual early in the hold against the transistors', ratio",
    "model_hold_error": "Model's own hold error",
    "model_blocks_hold_error": "Model's own hold error, short bench",
    "logic_bench": "Controller bench failures",
    "logic_reset": "Unknown outputs after reset",
    "logic_wakeup": "Wake-up with the calibration's decision noise, controller bench",
    "flow_violations": "Routing, DRC and antenna violations of the controller",
    "flow_setup": "Worst setup slack of the controller",
    "flow_hold": "Worst hold slack of the controller",
    "strike_loops": "Next-sample error after 0.5 pC on a loop net",
    "strike_holes": "Next-sample error after 0.5 pC of holes on a loop net",
    "switch_stress": "Supply less the worst terminal voltage of the input, flip and top-plate switches",
    "ota_gain": "OTA gain at output swing ends",
    "ota_gain_mismatch": "OTA gain at output swing ends, mismatch",
    "offset_clk_skew": "Offset after calibration, clk 30 ns early or late",
    "output_common_mode": "Output common mode at the end of hold",
}

# Figures that come from no transistor netlist
SOURCES_BY_BENCH = {"model": "model", "model_blocks": "model", "logic": "RTL", "flow": "routed logic"}


# Reading the run

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def config_parts(config_path, root=ROOT):
    """[(table, own)] of the files that an included configuration is made of, the included ones first."""
    config = read_toml(config_path)
    includes = config.get("include", [])
    return [(read_toml(root / name), False) for name in ([includes] if isinstance(includes, str) else includes)] + [(config, True)]


def read_rows(config_path, root=ROOT):
    """Rows of the configuration in order: those of its included files first, then its own."""
    parts = config_parts(config_path, root)
    corners = [corner["name"] for part, _ in parts for corner in part.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{config_path}: no [[corner]] in the configuration or its includes")
    rows = []
    for part, own in parts:
        for spec in part.get("spec", []):
            try:
                name, figure = spec["name"], spec["figure"]
            except KeyError as missing:
                raise DatasheetError(f"{config_path}: a [[spec]] row has no {missing}") from None
            if figure.count(".") != 1:
                raise DatasheetError(f"{config_path}: row {name} has the figure {figure!r}, not BENCH.NAME")
            unknown = [corner for corner in spec.get("corners", []) if corner not in corners]
            if unknown:
                raise DatasheetError(f"{config_path}: row {name} names unknown corners {unknown}")
            rows.append(Row(name=name, bench=figure.split(".")[0], quantity=figure.split(".")[1], unit=spec.get("unit", ""),
                            about=spec.get("about", name),
                            corners=spec.get("corners", corners), low=spec.get("min"), high=spec.get("max"),
                            stretch=spec.get("stretch", False), samples=spec.get("samples", 0), own=own))
    return rows, corners


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_values(path, corners):
    try:
        stream = open(path, newline="")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    with stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the header must be {','.join(VALUE_COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields in place of {len(VALUE_COLUMNS)}")
        row, where, text, unit, netlist = line
        value = finite_number(text, f"{path}:{number}")
        corner = where.split()[0] if where.split() else ""
        if corner not in corners:
            raise DatasheetError(f"{path}:{number}: {where!r} names no corner of the configuration")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number}: unknown netlist {netlist!r}")
        if not row:
            raise DatasheetError(f"{path}:{number}: no row name")
        values.append(Value(row, where, corner, value, unit, netlist))
    return values


def read_pending(path):
    """{key: reason} of the pending list."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    pending = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: a key with no reason")
        pending[parts[0]] = parts[1].strip()
    return pending


def pending_reason(pending, config_name, row):
    """The reason under which a row stands pending, or None."""
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) >= 2 and fnmatch.fnmatchcase(config_name, parts[0]) and parts[1] == "spec" and (
                len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2].split("/")[0])):
            return reason
    return None


@dataclass
class Report:
    name: str
    verdict: str
    date: str
    statuses: dict
    assembled_from: list


def read_report(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict or checks")
    date = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    statuses = {}
    if report["verdict"] != ASSEMBLED:
        if "spec" not in report["checks"]:
            raise DatasheetError(f"{path}: no spec check")
        for item in report["checks"]["spec"].get("items", []):
            name = item["name"].split("/")[0]
            status = "open" if "pending" in item else item["status"]
            if name not in statuses or status != "pass":
                statuses[name] = status
    return Report(report.get("name", ""), report["verdict"], date, statuses, report.get("assembled_from", []))


# Figures of one row at one corner

def fmt(value):
    if value == 0:
        return "0"
    size = abs(value)
    if size >= 100 or value == round(value):
        return f"{value:.0f}"
    if size >= 1e-3:
        return f"{value:.{max(0, 2 - math.floor(math.log10(size)))}f}"
    return f"{value:.2e}"


def margin(row, value):
    """Distance inside the nearer bound; negative outside it."""
    return min(row.high - value if row.high is not None else math.inf, value - row.low if row.low is not None else math.inf)


def summarize(row, values):
    """The figure of one row at one corner: the range over mismatch samples, else the value nearest its bound."""
    if not values:
        return Cell("none")
    numbers = [value.value for value in values]
    netlists = {value.netlist for value in values}
    low, high = min(numbers), max(numbers)
    bounded = row.low is not None or row.high is not None
    if row.samples or not bounded and low != high:
        return Cell(f"{fmt(low)} to {fmt(high)}" if low != high else fmt(low), low, high, netlists)
    worst = min(numbers, key=lambda number: margin(row, number)) if bounded else low
    return Cell(fmt(worst), worst, worst, netlists)


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        text = f"within ±{row.high:g}{unit}" if row.low == -row.high else f"{row.low:g} to {row.high:g}{unit}"
    elif row.high is not None:
        text = f"at most {row.high:g}{unit}"
    elif row.low is not None:
        text = f"at least {row.low:g}{unit}"
    else:
        return "printed"
    return text + ", stretch" * row.stretch


def source_of(row, netlists):
    if row.bench in SOURCES_BY_BENCH:
        return SOURCES_BY_BENCH[row.bench]
    return ", ".join(sorted({NETLISTS[netlist] for netlist in netlists})) or "n/a"


def short_title(about):
    """A row's description up to its first clause break, capitalised."""
    title = about.split(";")[0].strip()
    if len(title) > 70:
        title = title.split(", ")[0]
    return title[:1].upper() + title[1:]


def status_text(row, report, reason):
    if reason is not None:
        return "pending"
    if row.stretch:
        return "printed"
    if report.verdict == ASSEMBLED:
        return "not judged"
    return {"pass": "met", "fail": "missed", "error": "could not run", "open": "pending"}.get(report.statuses.get(row.name), "not judged")


def row_table(rows, corners, values, report, pending, config_name, ran=None, bounds=None):
    """Markdown lines of the results table and the reasons of its pending rows; ran lists the benches that ran, where known."""
    known = {row.name for row in rows}
    strangers = sorted({value.row for value in values} - known)
    if strangers:
        raise DatasheetError(f"values.csv holds rows that the configuration lacks: {', '.join(strangers)}")
    units = {row.name: row.unit for row in rows}
    for value in values:
        if value.unit != units[value.row]:
            raise DatasheetError(f"values.csv gives {value.row} in {value.unit!r}, the configuration in {units[value.row]!r}")
    lines = ["| row | limit | " + " | ".join(corners) + " | from | status |", "|---" * (len(corners) + 4) + "|"]
    reasons = []
    for row in rows:
        netlists = set()
        cells = []
        for corner in corners:
            if corner not in row.corners:
                cells.append("n/a")
                continue
            cell = summarize(row, [value for value in values if value.row == row.name and value.corner == corner])
            netlists |= cell.netlists
            if ran is not None and (row.bench, corner) not in ran:
                cell.text = "not run"
            elif cell.text == "none" and bounds:
                cell.text = bounds.get((row.bench, corner, row.quantity), "none")
            cells.append(cell.text)
        reason = pending_reason(pending, config_name, row.name)
        status = status_text(row, report, reason)
        if reason is not None:
            reasons += [reason] * (reason not in reasons)
            status += f" ({reasons.index(reason) + 1})"
        title = TITLES.get(row.name) or short_title(row.about)
        notes = ", ".join([row.unit] * bool(row.unit) + ["own"] * row.own)
        title += f" ({notes})" if notes else ""
        lines.append(f"| {title} | {limit_text(row)} | " + " | ".join(cells) + f" | {source_of(row, netlists)} | {status} |")
    return lines, reasons


# Curves

CURVES = {
    "settling": ("model", ["tt", "ss_cold", "ff_hot"], "hold_step.csv"),
    "strikes": ("model", ["tt", "ss_cold", "ff_hot"], "strike_errors.csv"),
    "spectrum": ("model", ["tt"], "spectrum.csv"),
    "wakeup": ("top", ["tt"], "wakeup.txt"),
}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:red", "ff_hot": "tab:green"}
LSB_MV = 1.95


def curve_sources(run, curve):
    """({corner: path} of a curve's data, why the other corners are missing or "")."""
    bench, corners, name = CURVES[curve]
    found = {corner: run / "spec" / bench / corner / name for corner in corners}
    absent = [corner for corner, path in found.items() if not path.is_file()]
    if not (run / "spec" / bench).is_dir():
        return {}, f"the run holds no {bench} bench"
    if absent:
        return ({corner: path for corner, path in found.items() if corner not in absent},
                f"the {bench} bench wrote no {name} at {', '.join(absent)}")
    return found, ""


def read_table(path, columns, comma=True, words=()):
    """Named columns of a data file, as floats or, for words, as text; comma-separated or, as ngspice's wrdata writes, blank-separated."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip() and not line.startswith("#")]
    split = (lambda line: [part.strip() for part in line.split(",")]) if comma else str.split
    if len(lines) < 3:
        raise DatasheetError(f"{path}: fewer than two data lines")
    header = split(lines[0][1])
    missing = [column for column in [*columns, *words] if column not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    table = {column: [] for column in [*columns, *words]}
    for number, line in lines[1:]:
        parts = split(line)
        if len(parts) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(parts)} fields in place of {len(header)}")
        for column in words:
            table[column].append(parts[header.index(column)])
        for column in columns:
            table[column].append(finite_number(parts[header.index(column)], f"{path}:{number}"))
    return table


# Held samples are read 5 ns before the end of each hold, as the top bench reads them
PERIOD = 200e-9
HELD_AT = 195e-9


def trim_code(table):
    """Trim code from the logic levels of t4..t0, taking half the highest logic level as threshold."""
    levels = [level for name in ("cal", "ready", "pd", "t4", "t3", "t2", "t1", "t0") for level in table[name]]
    threshold = max(levels) / 2
    if threshold < 0.5:
        raise DatasheetError("the wake-up trace has no logic level above 1 V")
    return [sum((table[f"t{bit}"][index] > threshold) << bit for bit in range(5)) for index in range(len(table["t0"]))], threshold


class Plotter:
    """Small PNGs with a footer that names the run."""

    def __init__(self, folder, footer):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
        self.pyplot = pyplot
        self.folder = Path(folder)
        self.footer = footer
        pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "lines.linewidth": 1.0})

    def figure(self, rows=1, height=2.8, ratios=None):
        figure, axes = self.pyplot.subplots(rows, 1, figsize=(6.4, height), sharex=True, squeeze=False,
                                            gridspec_kw={"height_ratios": ratios} if ratios else None)
        return figure, [axis for (axis,) in axes]

    def save(self, figure, name, source):
        figure.text(0.01, 0.01, f"{source}\n{self.footer}", fontsize=6, color="0.35")
        figure.tight_layout(rect=(0, 0.06, 1, 1))
        path = self.folder / name
        figure.savefig(path, dpi=100, metadata={"Software": "doc/datasheet.py", "Description": f"{source}; {self.footer}"})
        self.pyplot.close(figure)
        return path


def plot_settling(plotter, paths, source):
    figure, (output, distance) = plotter.figure(2, height=3.6)
    for corner, path in paths.items():
        table = read_table(path, ["time_ns", "vout_v"])
        final = table["vout_v"][-1]
        colour = COLOURS.get(corner)
        output.plot(table["time_ns"], table["vout_v"], color=colour, label=corner)
        distance.semilogy(table["time_ns"], [max(abs(value - final) * 1e3, 1e-4) for value in table["vout_v"]], color=colour)
    output.set_ylabel("held output (V)")
    output.legend(loc="lower right")
    distance.axhline(0.5, color="0.5", linestyle="--", linewidth=0.8)
    distance.set_ylabel("from the value at\nthe end of hold (mV)")
    distance.set_ylim(1e-3, 1e3)
    distance.set_xlabel("time into the hold (ns)")
    return plotter.save(figure, "datasheet_settling.png", source)


def plot_strikes(plotter, paths, source):
    from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter
    figure, axes = plotter.figure(2, height=3.8)
    tables = {corner: read_table(path, ["charge_pc", "struck_error_mv", "next_error_mv"], words=["source"])
              for corner, path in paths.items()}
    for corner, table in tables.items():
        if set(table["source"]) - {"model", "transistors"} or "model" not in table["source"]:
            raise DatasheetError(f"{paths[corner]}: sources must be model and transistors, not {sorted(set(table['source']))}")

    # A zero error is drawn at the floor, a decade below the least error of the panel
    for axis, column in zip(axes, ("struck_error_mv", "next_error_mv")):
        errors = [abs(error) for table in tables.values() for error in table[column] if error != 0]
        floor = min(errors, default=1e-6) / 10
        for corner, table in tables.items():
            for kind, style in (("model", "-"), ("transistors", "o")):
                chosen = [index for index, name in enumerate(table["source"]) if name == kind]
                axis.loglog([table["charge_pc"][index] for index in chosen],
                            [max(abs(table[column][index]), floor) for index in chosen], style, color=COLOURS.get(corner),
                            markersize=3, label=f"{corner} {kind}" if column == "struck_error_mv" else None)
    for axis, label in zip(axes, ("struck sample (mV)", "next sample (mV)")):
        axis.axhline(LSB_MV, color="0.5", linestyle="--", linewidth=0.8, label="1 LSB" if axis is axes[0] else None)
        axis.set_ylabel(label)
        axis.grid(color="0.92", which="both")
        axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axis.yaxis.set_minor_formatter(NullFormatter())
    axes[0].yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    axes[1].xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes[0].legend(loc="lower left", bbox_to_anchor=(0, 1), ncol=4, frameon=False)
    axes[1].set_xlabel("charge on one sister's floating node (pC)")
    return plotter.save(figure, "datasheet_strikes.png", source)


def plot_spectrum(plotter, path, sfdr_db, source):
    table = read_table(path, ["frequency_mhz", "power_db"])
    figure, (axis,) = plotter.figure(height=2.6)
    axis.plot(table["frequency_mhz"], table["power_db"], color="tab:blue", linewidth=0.7)
    if sfdr_db is not None:
        axis.axhline(-sfdr_db, color="tab:red", linestyle="--", linewidth=0.8, label=f"SFDR {sfdr_db:.1f} dB")
        axis.legend(loc="upper right")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB of the carrier)")
    axis.grid(color="0.92")
    return plotter.save(figure, "datasheet_spectrum.png", source)


def plot_offsets(plotter, values, corners, source):
    figure, (axis,) = plotter.figure(height=2.6)
    positions = {corner: index for index, corner in enumerate(corners)}
    drawn = False
    for corner in corners:
        before = {value.where: value.value for value in values if value.row == "offset_untrimmed" and value.corner == corner}
        after = {value.where: value.value for value in values if value.row == "offset_trimmed" and value.corner == corner}
        samples = sorted(set(before) & set(after), key=lambda where: (len(where), where))
        for index, where in enumerate(samples):
            x = positions[corner] + (index - (len(samples) - 1) / 2) * 0.07
            axis.plot([x, x], [before[where], after[where]], color="0.75", linewidth=0.6)
            axis.plot(x, before[where], "o", color="tab:orange", markersize=3, label="at mid-code" if not drawn else None)
            axis.plot(x, after[where], "o", color="tab:blue", markersize=3, label="after calibration" if not drawn else None)
            drawn = True
    if not drawn:
        raise DatasheetError("values.csv holds no offset sample with both offset_untrimmed and offset_trimmed")
    for bound in (-4, 4):
        axis.axhline(bound, color="tab:red", linestyle="--", linewidth=0.8)
    axis.set_xticks(range(len(corners)), corners)
    axis.set_xlim(-0.5, len(corners) - 0.5)
    axis.set_ylabel("input-referred offset (mV)")
    axis.legend(loc="upper right")
    axis.grid(axis="y", color="0.9")
    return plotter.save(figure, "datasheet_offsets.png", source)


def plot_wakeup(plotter, path, release_us, wakeup_us, source):
    table = read_table(path, ["time", "vout", "vin", "cal", "ready", "pd", "t4", "t3", "t2", "t1", "t0"], comma=False)
    code, threshold = trim_code(table)
    time_us = [time * 1e6 for time in table["time"]]
    figure, (analog, logic, trim) = plotter.figure(3, height=4.2, ratios=(2.2, 1, 1))
    held = [index for index, time in enumerate(table["time"]) if min((time - HELD_AT) % PERIOD, (HELD_AT - time) % PERIOD) < 1e-10]
    if not held:
        raise DatasheetError(f"{path}: no point at the end of a hold")
    analog.plot(time_us, table["vout"], color="0.8", linewidth=0.5, label="output")
    analog.plot(time_us, table["vin"], color="tab:orange", linewidth=0.8, label="input")
    analog.plot([time_us[index] for index in held], [table["vout"][index] for index in held], ".", color="tab:blue",
                markersize=3, label="held output")
    analog.set_ylabel("differential (V)")
    if wakeup_us is not None:
        analog.axvline(release_us + wakeup_us, color="tab:green", linestyle="--", linewidth=0.8, label="first settled sample")
    analog.legend(loc="lower left", bbox_to_anchor=(0, 1), ncol=4, frameon=False)
    for offset, name in enumerate(("pd", "cal", "ready")):
        logic.plot(time_us, [1.5 * offset + (level > threshold) * 1.0 for level in table[name]], color="tab:blue")
    logic.set_yticks([0.5, 2.0, 3.5], ["pd", "cal", "ready"])
    logic.set_ylim(-0.3, 4.8)
    trim.step(time_us, code, where="post", color="tab:purple")
    trim.set_ylabel("trim code")
    trim.set_ylim(-1, 32)
    trim.set_yticks([0, 8, 16, 24, 31])
    trim.set_xlabel("time (us)")
    return plotter.save(figure, "datasheet_wakeup.png", source)


# The document

INTRODUCTION = """\
HAUSH is a radiation-hardened sample-and-hold front end for the 10-bit pipelined ADC of a SKY130
detector-readout chip. It is a fully differential flip-around sample-and-hold with dual-path hardening.
It samples a 2 V differential full scale at 5 MS/s from a 1.71 to 1.89 V supply between 0 and 85 C,
and drives the sampling network of the first 1.5-bit MDAC.

Every sampling path and every OTA input transistor is split into two sisters (A and B) that each carry
half the capacitance and share one tail. Charge from a particle strike on one floating node cuts that
sister's NMOS gate off while the other sister keeps the loop closed, and the next track phase restores
the struck node. The struck sample errs by some tens of millivolts, and the sample after it must be
within 1 mV. Every switch that touches a floating node is NMOS, so collected
electrons always push a gate towards cut-off. The common-mode loop is returned to its reference in
every track phase and clamped, so a strike on it is gone by the next hold.

The chip is powered only during beam spills, so HAUSH trims itself every time it leaves power-down.
Its controller holds the common-mode loop at its operating point while the bias settles, then runs a
five-bit binary search on a current trim DAC in the OTA's folding nodes, deciding with a preamp and
StrongARM latch that are powered only during calibration. Every flip-flop of the controller is kept in
three voted copies.
"""

PORTS = """\
| port | direction | function |
|---|---|---|
| vinp, vinn | input | differential input, common mode 0.9 V, 2 V differential full scale |
| outp, outn | output | held output, into the first MDAC |
| vcmi | input | OTA input common-mode reference, 0.8 V |
| vcmo | input | output common-mode reference, 0.85 V |
| ph1, ph1e, ph2 | input | track, early end of track (bottom-plate sampling), hold |
| clk | input | controller clock, rising in the middle of ph1 |
| pd_req | input | power-down request, asynchronous, ignoring pulses shorter than the controller's filter delay; must be high while the supply ramps; the controller starts only from its fall |
| trim_load, trim_in[4:0] | input | trim_load high on two clock edges loads trim_in in place of the search, and its fall starts a new search |
| ready | output | trim done, samples valid |
| cal | output | calibration running |
| vdd, vss | supply | 1.71 to 1.89 V |
"""

TIMING = """\
| quantity | value |
|---|---|
| sample rate | 5 MS/s (200 ns period) |
| ph1, track | 95 ns |
| ph1e | falls 3 ns before ph1 |
| ph2, hold | 95 ns |
| gap between ph1 and ph2 | 5 ns on each side |
| clk rising edge | middle of ph1, within 30 ns either way |
| wake-up, pd_req release to the first settled sample | under 4 us, a disputed check trial included |

The three phases must not overlap. The controller reads the latch that fired when ph2 fell, so clk
must rise during the following ph1. The benches drive every phase and clk through 100 ohm with 0.3 ns
edges, and vcmi and vcmo through 200 ohm with 10 pF of MIM capacitance.

While cal is high the next stage must keep its series switch open and park its sampling capacitors at
vcmo, because its kick would swamp the offset that the OTA integrates during calibration. The next stage
must also bootstrap its series switches, because a plain transmission gate barely conducts near 1.1 V
at the slow corner. The benches load each output with such a switch and 1 pF of MIM capacitance.
"""

OPERATION = """\
While pd_req is high the bias is off, every switch phase is stopped and the controller's clock is
gated, so the IP draws only leakage. When pd_req falls, the controller releases the bias at once and
ties the outputs to vcmo and the common-mode control node to its reference while the bias settles. It
then raises cal, shorts the OTA inputs to vcmi and runs the OTA open loop, so that its offset integrates
on the output load during each ph2. The latch decides at the end of ph2, and the controller keeps or
clears one trim bit at the next clk edge, from the top bit down. Two check trials then confirm that
the comparator flips between the final code and the one above it. Noise near a trim level can fail a
check, so a failed check is decided once more. If it fails again, the code steps across that level and
one trial of the level beyond must pass. Only a failure at a second level starts the search again. A
disputed level adds one or two clock periods. The controller then drops cal and raises ready. The wake-up rows
of the results give the time from the fall of pd_req to the first sample within 1 mV of its settled
value, on the noiseless transistors and in the controller bench with the calibration's decision noise.

A known code can be loaded from trim_in with trim_load in place of the search.
"""

SETTLING_TEXT = ("The held output of the transistors over the hold that follows a 0.5 V differential step, at the three "
                 "corners. The lower panel gives its distance from the value at the end of the hold, with the 0.5 mV "
                 "of the hold-error row dashed.")
STRIKES_TEXT = ("The struck sample's error and the next sample's error against the charge that reaches one sister's "
                "floating node 20 ns into hold: the model's sweep from 0.01 to 1 pC as lines, the transistor strikes as "
                "points, and 1 LSB (1.95 mV) dashed.")
SPECTRUM_TEXT = ("The model's output spectrum for 8192 samples of a sine near 1 MHz at -1 dBFS with kT/C and OTA noise "
                 "and one strike per thousand samples, showing the highest bin of each group of 16.")


def corner_words(config_path, root=ROOT):
    words = []
    for corner in [corner for part, _ in config_parts(config_path, root) for corner in part.get("corner", [])]:
        passives = f" with resistors {corner['res']} and capacitors {corner['cap']}" if "res" in corner and "cap" in corner else ""
        try:
            words.append(f"{corner['name']} ({corner['process']} devices at {corner['vdd']:g} V and {corner['temp']:g} C{passives})")
        except KeyError as missing:
            raise DatasheetError(f"{config_path}: a [[corner]] has no {missing}") from None
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def describe_run(run, report, commit):
    if report.verdict == ASSEMBLED:
        parts = ", ".join(report.assembled_from)
        return (f"benches run one by one with `signoff sim` ({parts}) and collected in {run} on {report.date}, "
                f"written at commit {commit}. This is not a sign-off run, and no row is judged")
    return f"the sign-off run in {run} on commit {commit}, verdict {report.verdict}, report of {report.date}"


def sweep_bounds(run, corners):
    """{(bench, corner, quantity): "above X" or "below X"} from figures that a bench prints as NAME_above_UNIT where
    a crossing lies outside its sweep."""
    bounds = {}
    pattern = re.compile(r"^(\w+?)_(above|below)_(\w+?)\s*=\s*(\S+)\s*$", re.M)
    for bench, corner in benches_run(run, corners):
        for log in ("command.log", "run.log"):
            path = run / "spec" / bench / corner / log
            text = path.read_text(errors="replace") if path.is_file() else ""
            for name, side, unit, number in pattern.findall(text):
                try:
                    bounds[(bench, corner, f"{name}_{unit}")] = f"{side} {fmt(float(number))}"
                except ValueError:
                    raise DatasheetError(f"{path}: {name}_{side}_{unit} = {number!r} is not a number") from None
    return bounds


def benches_run(run, corners):
    """{(bench, corner)} that have a run folder, named CORNER or CORNER_more."""
    return {(bench.name, corner) for bench in (run / "spec").iterdir() if bench.is_dir()
            for folder in bench.iterdir() if folder.is_dir()
            for corner in corners if folder.name == corner or folder.name.startswith(corner + "_")}


def extracted_cells(run):
    folder = run / "cells"
    return sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []


def netlist_words(cells):
    if not cells:
        return "every leaf was simulated from its schematic with estimated wire loads"
    return (f"{' and '.join(cells)} were simulated as extracted from their layouts (capacitance only) in every bench "
            "that holds them, and the other leaves from their schematics with estimated wire loads")


def compose(run, out, staging, config, pending_path, commit, root):
    """The lines of the datasheet and the curves that lack data; the curves are drawn into staging."""
    rows, corners = read_rows(config, root)
    values = read_values(run / "spec" / "values.csv", corners)
    report = read_report(run / "report.json")
    pending = read_pending(pending_path)
    config_name = read_toml(config).get("name", Path(config).stem)
    ran = benches_run(run, corners)
    table, reasons = row_table(rows, corners, values, report, pending, config_name, ran, sweep_bounds(run, corners))
    cells = extracted_cells(run)
    run_words = describe_run(run, report, commit)
    plotter = Plotter(staging, f"doc/datasheet.py from {run}, commit {commit}, {report.date}"
                      + ", benches collected from signoff sim, not a sign-off" * (report.verdict == ASSEMBLED))
    lines = [
        f"<!-- Generated by doc/datasheet.py from {run} (commit {commit}, report of {report.date}); edits here are lost. -->",
        "", "# HAUSH sample-and-hold front end", "",
        f"This datasheet is generated by doc/datasheet.py from {run_words}.", "",
        "## Description", "", INTRODUCTION,
        "## Ports", "", PORTS,
        "## Timing", "", TIMING,
        "## Operation", "", OPERATION,
        "## Results", "",
        f"Each figure is the worst at its corner over the conditions of its row, or the range over the fixed-seed "
        f"mismatch samples where the row has them. The column from says whether the figures come from the model, "
        f"the schematic or an extracted layout. Schematic figures come from transistor benches that hold at least one "
        f"leaf without a layout. In this run {netlist_words(cells)}. "
        f"Where a swept figure's crossing lies outside its sweep, the table gives the end of the sweep as a bound "
        f"(above or below). "
        f"Rows marked own are the project's own, beyond the specification. The noise row runs at 85 C at every corner. "
        f"The corners are {corner_words(config, root)}.", "",
        *table, ""]
    if reasons:
        lines += ["Open rows, each still run and printed:", ""]
        lines += [f"{number}. {reason}" for number, reason in enumerate(reasons, 1)] + [""]
    others = [f"- {key}: {reason}" for key, reason in pending.items() if ":" not in key]
    if others:
        lines += ["Other open items of the project:", "", *others, ""]

    lines += ["## Curves", "", "Every curve comes from the same run as the results table, and its footer names that run.", ""]
    missing = []

    def missing_curve(title, text, why):
        missing.append(f"{title}: {why}")
        return [f"### {title}", "", text, "", f"This curve is missing: {why}.", ""]

    model_netlist = ", ".join(sorted({NETLISTS[value.netlist] for value in values if value.row.startswith("model_")}))
    transistors = f"transistors ({model_netlist or 'netlist not recorded'})"
    for curve, title, text, source in (
            ("settling", "Held output settling", SETTLING_TEXT, f"{transistors}, model bench"),
            ("strikes", "Strike errors against charge", STRIKES_TEXT, f"model and {transistors}, model bench"),
            ("spectrum", "Spectrum with strikes", SPECTRUM_TEXT, "model at tt, model bench")):
        found, why = curve_sources(run, curve)
        if not found:
            lines += missing_curve(title, text, why)
            continue
        plot = {"settling": plot_settling, "strikes": plot_strikes}.get(curve)
        sfdr = [value.value for value in values if value.row == "model_sfdr" and value.corner == "tt"]
        path = plot(plotter, found, source) if plot else plot_spectrum(plotter, found["tt"], sfdr[0] if sfdr else None, source)
        lines += [f"### {title}", "", f"{text} {source[0].upper()}{source[1:]}.", ""]
        if why:
            missing.append(f"{title}: {why}")
            lines += [f"Part of this curve is missing: {why}.", ""]
        lines += [f"![{title}]({path.name})", ""]

    offset_netlists = {value.netlist for value in values if value.row in ("offset_trimmed", "offset_untrimmed")}
    title = "Offset before and after trim"
    text = ("Each mismatch sample's input-referred offset with the trim at mid-code and after the search, from the "
            "whole circuit with the controller acting; the dashed lines are the ±4 mV limit.")
    if offset_netlists:
        netlist = ", ".join(sorted({NETLISTS[netlist] for netlist in offset_netlists}))
        path = plot_offsets(plotter, values, corners, f"offset bench, transistors, {netlist}")
        lines += [f"### {title}", "", text + f" Transistors ({netlist}), offset bench.", "", f"![{title}]({path.name})", ""]
    else:
        lines += missing_curve(title, text, "values.csv of the run holds no offset row")

    title = "Wake-up and staircase"
    text = ("The whole circuit from the release of pd_req at 0.3 us with +0.3 V at the input, then a zero sample and "
            "a staircase from -1 V to +1 V. The lower panels show the controller's outputs and the trim code.")
    found, why = curve_sources(run, "wakeup")
    if not found:
        lines += missing_curve(title, text, why)
    else:
        top = [value for value in values if value.row == "wakeup" and value.corner == "tt"]
        netlist = ", ".join(sorted({NETLISTS[value.netlist] for value in top})) or "netlist not recorded"
        path = plot_wakeup(plotter, found["tt"], 0.3, top[0].value if top else None, f"top bench at tt, transistors, {netlist}")
        lines += [f"### {title}", "", text + f" Transistors ({netlist}) at tt, top bench.", "", f"![{title}]({path.name})", ""]

    lines += ["## Layout", "",
              "The OTA and the common-mode feedback are drawn in Magic. The other leaves are not drawn yet.", "",
              "![OTA layout](haush_ota_layout.png)", "", "![CMFB layout](haush_cmfb_layout.png)", ""]
    for picture in ("haush_ota_layout.png", "haush_cmfb_layout.png"):
        if not (out / picture).is_file():
            raise DatasheetError(f"{out / picture}: no such file")
    return lines, missing


def write(run, out, config, pending_path, commit, partial, root=ROOT):
    """Write the datasheet and its curves, or nothing at all when anything fails."""
    run, out = Path(run), Path(out)
    staging = Path(tempfile.mkdtemp(prefix=".datasheet.", dir=out))
    try:
        lines, missing = compose(run, out, staging, config, pending_path, commit, root)
        if missing and not partial:
            raise DatasheetError("curves without data: " + "; ".join(missing))
        for picture in staging.glob("*.png"):
            picture.replace(out / picture.name)
        (out / "datasheet.md").write_text("\n".join(lines).rstrip() + "\n")
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return missing


def assemble(out, folders):
    """Collect the output of several `signoff sim` runs into one run folder, for work on the datasheet."""
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    (out / "spec").mkdir(parents=True)
    lines = [VALUE_COLUMNS]
    names = []
    for folder in map(Path, folders):
        with open(folder / "spec" / "values.csv", newline="") as stream:
            found = list(csv.reader(stream))
        if not found or found[0] != VALUE_COLUMNS:
            raise DatasheetError(f"{folder}/spec/values.csv: the header must be {','.join(VALUE_COLUMNS)}")
        lines += found[1:]
        for bench in (folder / "spec").iterdir():
            if bench.is_dir():
                shutil.copytree(bench, out / "spec" / bench.name, dirs_exist_ok=True)
                names.append(bench.name)
        if (folder / "cells").is_dir():
            shutil.copytree(folder / "cells", out / "cells", dirs_exist_ok=True)
    with open(out / "spec" / "values.csv", "w", newline="") as stream:
        csv.writer(stream).writerows(lines)
    (out / "report.json").write_text(json.dumps({"name": "haush", "verdict": ASSEMBLED, "checks": {},
                                                 "assembled_from": sorted(set(names))}, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/haush", help="sign-off run folder")
    parser.add_argument("--commit", help="commit of the run (default: git rev-parse --short HEAD)")
    parser.add_argument("--config", default="signoff/haush.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--partial", action="store_true", help="write curves whose data is missing as missing, in place of failing")
    parser.add_argument("--assemble", nargs="+", metavar="SIM_FOLDER", help="collect these `signoff sim` folders into RUN first")
    args = parser.parse_args(argv)
    try:
        if args.assemble:
            assemble(args.run, args.assemble)
        commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                               capture_output=True, text=True).stdout.strip()
        missing = write(args.run, args.out, args.config, args.pending, commit, args.partial)
    except (DatasheetError, OSError, subprocess.CalledProcessError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for one in missing:
        print(f"datasheet: missing curve, {one}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
