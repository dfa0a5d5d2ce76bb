"""Error histograms for a corner's report folder."""

import csv
import math
import os
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

POWER_COLUMNS = ["cell", "pin", "related_pin", "table", "when", "slew_ns", "load_pf", "ours_fj", "kit_fj",
                 "error_pct"]
REFERENCE_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
VALIDATION_COLUMNS = ["cell", "pin", "related_pin", "timing_type", "when", "table", "point", "slew", "load",
                      "other_load", "table_value", "direct", "bound", "ratio", "ok"]

LOAD_COLUMNS = ("load", "load_pf")

# the sign-off command's median bound on delays and slews of plain netlists
TIMING_LIMIT_PCT = 25.0
VALIDATION_LIMIT = 1.0

FIGURE_SIZE = (9.0, 5.0)
DPI = 110

PICTURES = ("power_vs_kit.png", "timing_vs_kit.png", "validation.png")


class ReportError(Exception):
    pass


@dataclass
class Summary:
    path: Path
    count: int
    median: float
    greatest: float
    unit: str
    digits: int

    def __str__(self):
        return (f"{self.path.name}: {self.count} entries, median {self.median:.{self.digits}f}{self.unit}, "
                f"greatest {self.greatest:.{self.digits}f}{self.unit}")


@dataclass
class Histogram:
    series: dict          # label -> array of values
    title: str
    axis_label: str
    top: float            # lower edge of the overflow bin
    width: float
    tick: float
    limit: float
    limit_label: str
    unit: str
    digits: int

    @property
    def values(self):
        return np.concatenate(list(self.series.values()))


# reading

def number(path, line, column, text):
    # A load may be nan or empty, because an input pin's power table has no load axis.
    if column in LOAD_COLUMNS and text.strip().lower() in ("", "nan"):
        return math.nan
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}:{line}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}:{line}: {column} is {text!r}, not a finite number")
    return value


def read_rows(path, columns, numeric, missing_hint=""):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing{missing_hint}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames
        if not header:
            raise ReportError(f"{path} is empty")
        if header != columns:
            missing = [column for column in columns if column not in header]
            unexpected = [column for column in header if column not in columns]
            raise ReportError(f"{path}: columns {header} are not {columns} "
                              f"(missing {missing}, unexpected {unexpected})")
        rows = []
        for row in reader:
            line = reader.line_num
            if None in row or any(row[column] is None for column in columns):
                raise ReportError(f"{path}:{line}: expected {len(columns)} fields")
            for column in numeric:
                row[column] = number(path, line, column, row[column])
            row["line"] = line
            rows.append(row)
    if not rows:
        raise ReportError(f"{path} has no data rows")
    return rows


def not_negative(path, row, column):
    if row[column] < 0:
        raise ReportError(f"{path}:{row['line']}: {column} {row[column]:g} is negative")


def short_name(cell):
    return cell.split("__")[-1]


def power_histogram(report_folder, corner, limit_pct):
    path = Path(report_folder) / "power_vs_kit_entries.csv"
    rows = read_rows(path, POWER_COLUMNS, ["slew_ns", "load_pf", "ours_fj", "kit_fj", "error_pct"])
    by_cell = {}
    for row in rows:
        not_negative(path, row, "error_pct")
        by_cell.setdefault(row["cell"], []).append(row["error_pct"])
    series = {f"{short_name(cell)} ({len(values)})": np.array(values) for cell, values in sorted(by_cell.items())}
    return Histogram(series, f"{corner}: power against the kit, {len(rows)} entries",
                     "|ours − kit| / max(|kit|, 0.5 fJ)  (%)", top=100.0, width=5.0, tick=20.0,
                     limit=limit_pct, limit_label=f"median bound {limit_pct:g} %", unit=" %", digits=1)


def timing_histogram(signoff_folder, corner):
    path = Path(signoff_folder) / "models" / f"reference.{corner}.csv"
    rows = read_rows(path, REFERENCE_COLUMNS, ["own_ps", "kit_ps"],
                     missing_hint=" (`signoff run` must run first to write it)")
    families = {"delay": [], "slew": []}
    for row in rows:
        if row["table"] in ("cell_rise", "cell_fall"):
            family = "delay"
        elif row["table"] in ("rise_transition", "fall_transition"):
            family = "slew"
        else:
            raise ReportError(f"{path}:{row['line']}: unknown table {row['table']!r}")
        if row["kit_ps"] == 0:
            raise ReportError(f"{path}:{row['line']}: kit value is zero, so the relative error is undefined")
        families[family].append(abs(row["own_ps"] - row["kit_ps"]) / abs(row["kit_ps"]) * 100.0)
    series = {f"{family} ({len(values)})": np.array(values) for family, values in families.items() if values}
    return Histogram(series, f"{corner}: delay and slew against the kit, {len(rows)} entries",
                     "|own − kit| / |kit|, relative to the kit value  (%)", top=100.0, width=5.0, tick=20.0,
                     limit=TIMING_LIMIT_PCT, limit_label=f"median bound {TIMING_LIMIT_PCT:g} %", unit=" %", digits=1)


def validation_histogram(report_folder, corner):
    path = Path(report_folder) / "validation.csv"
    rows = read_rows(path, VALIDATION_COLUMNS, ["slew", "load", "table_value", "direct", "bound", "ratio"])
    families = {"energy": [], "delay": [], "slew": []}
    for row in rows:
        table = row["table"]
        if table.endswith("_power"):
            family = "energy"
        elif table.startswith("cell_"):
            family = "delay"
        elif table.endswith("_transition"):
            family = "slew"
        else:
            raise ReportError(f"{path}:{row['line']}: unknown table {table!r}")
        if row["point"] not in ("published", "off_grid", "sum"):
            raise ReportError(f"{path}:{row['line']}: point {row['point']!r} is not published, off_grid or sum")
        not_negative(path, row, "ratio")
        families[family].append(row["ratio"])
    series = {f"{family} ({len(values)})": np.array(values) for family, values in families.items() if values}
    return Histogram(series, f"{corner}: tables against direct ngspice runs, {len(rows)} entries",
                     "|table − direct| / bound  (share of the bound)", top=1.5, width=0.05, tick=0.25,
                     limit=VALIDATION_LIMIT, limit_label=f"bound {VALIDATION_LIMIT:g}", unit="", digits=3)


# drawing

def draw(histogram, path):
    top, width, unit, digits = histogram.top, histogram.width, histogram.unit, histogram.digits
    edges = np.append(np.linspace(0.0, top, round(top / width) + 1), top + width)
    labels = list(histogram.series)
    # Values at or past the top are moved into the middle of the overflow bin so the tail stays visible.
    clipped = [np.minimum(values, top + width / 2) for values in histogram.series.values()]
    values = histogram.values
    median = float(np.median(values))
    greatest = float(values.max())

    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    axis.axvspan(top, top + width, color="0.92", zorder=0)
    axis.hist(clipped, bins=edges, stacked=True, label=labels, edgecolor="white", linewidth=0.5, zorder=2)
    axis.set_yscale("log")
    axis.axvline(min(median, top + width / 2), color="black", linestyle="--", linewidth=1.5, zorder=3,
                 label=f"median {median:.{digits}f}{unit}")
    axis.axvline(histogram.limit, color="tab:red", linewidth=1.5, zorder=3, label=histogram.limit_label)

    # axes
    ticks = np.linspace(0.0, top - histogram.tick, round(top / histogram.tick))
    axis.set_xticks(list(ticks) + [top + width / 2], [f"{tick:g}" for tick in ticks] + [f"≥{top:g}"])
    axis.set_xlim(0.0, top + width)
    axis.set_xlabel(f"{histogram.axis_label}\n"
                    f"shaded last bin holds {top:g}{unit} or more, greatest {greatest:.{digits}f}{unit}")
    axis.set_ylabel("entries (log scale)")
    axis.set_title(histogram.title)
    axis.grid(axis="y", alpha=0.3, zorder=1)
    figure.legend(loc="outside right upper")

    # Written under a temporary name first to avoid leaving a half-written picture behind.
    partial = path.with_name(path.name + ".partial")
    try:
        figure.savefig(partial, format="png")
        os.replace(partial, path)
    finally:
        plt.close(figure)
        partial.unlink(missing_ok=True)

    return Summary(path, len(values), median, greatest, unit, digits)


def histograms(report_folder, signoff_folder, corner, power_limit_pct):
    """Write the three error histograms of a corner and return their paths and summaries."""
    report_folder = Path(report_folder)

    # Old pictures are removed first, so a failed run cannot leave them looking current.
    for name in PICTURES:
        (report_folder / name).unlink(missing_ok=True)

    # all inputs before any picture
    pictures = [
        power_histogram(report_folder, corner, power_limit_pct),
        timing_histogram(signoff_folder, corner),
        validation_histogram(report_folder, corner),
    ]

    summaries = [draw(histogram, report_folder / name) for histogram, name in zip(pictures, PICTURES)]
    return [summary.path for summary in summaries], summaries
