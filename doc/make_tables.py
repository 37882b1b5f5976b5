#!/usr/bin/env python3
# ============================================================================
# make_tables.py    datasheet tables from a sign-off run
# ============================================================================
"""Usage: make_tables.py CONFIG RUN_FOLDER RUN_NAME OUTPUT.rst

CONFIG is the sign-off configuration (signoff/comtap.toml), RUN_FOLDER the
folder that `signoff run` left (build/signoff/comtap), and RUN_NAME the words
that name the run in the output's first lines."""

import csv
import math
import pathlib
import re
import statistics
import sys
import tomllib

# ============================================================================
# Where each bench's figures come from
# ============================================================================

EXTRACTED = "extracted"
SCHEMATIC = "schematic"

SOURCES = {
    "ac": EXTRACTED, "noise": EXTRACTED, "psrr": EXTRACTED, "offset": EXTRACTED,
    "power": EXTRACTED, "thd": EXTRACTED, "function": EXTRACTED,
    "gain_bench": EXTRACTED, "restore": EXTRACTED, "restore_peak": EXTRACTED,
    "powerup": EXTRACTED, "headroom": EXTRACTED, "output": EXTRACTED,
    "input": EXTRACTED, "core": EXTRACTED, "cmrr_layout": EXTRACTED, "shift": EXTRACTED,
    "cmrr": SCHEMATIC, "stab_amp": SCHEMATIC, "stab_offset": SCHEMATIC,
    "stab_ref": SCHEMATIC, "stab_bus": SCHEMATIC, "startup": SCHEMATIC,
    "pseudores": SCHEMATIC, "midref": SCHEMATIC, "tgate": SCHEMATIC,
    "model": "model", "logic": "RTL", "flow": "routed logic",
}

# Figures with no row, printed by their benches at every corner
EXTRA_FIGURES = [
    ("output", "swing_pos_v",        "Output swing above vmid",              "V"),
    ("output", "swing_neg_v",        "Output swing below vmid",              "V"),
    ("output", "slew_rise_v_per_us", "Slew rate into 5 pF, rising",          "V/us"),
    ("output", "slew_fall_v_per_us", "Slew rate into 5 pF, falling",         "V/us"),
    ("input",  "zin_diff_mohm_50hz", "Differential input impedance, 50 Hz",  "MOhm"),
    ("input",  "zin_cm_mohm_50hz",   "Common-mode input impedance, 50 Hz",   "MOhm"),
    ("input",  "cm_low_v",           "Input common-mode range, lower end",   "V"),
    ("input",  "cm_high_v",          "Input common-mode range, upper end",   "V"),
]

# The model bench's figures, transistors and model side by side per corner
MODEL_FIGURES = [
    ("gain_db",             "Midband gain, core",                "dB"),
    ("model_gain_db",       "Midband gain, model",               "dB"),
    ("fh_khz",              "Upper corner, core",                "kHz"),
    ("model_fh_khz",        "Upper corner, model",               "kHz"),
    ("fh_error_pct",        "Upper corner, model error",         "%"),
    ("fl_hz",               "High-pass corner, core",            "Hz"),
    ("model_fl_hz",         "High-pass corner, model",           "Hz"),
    ("model_fp2_khz",       "Second pole, model",                "kHz"),
    ("vn_uvrms",            "Noise 1 Hz to 1 kHz, core",         "uVrms"),
    ("noise_error_pct",     "Noise, model error",                "%"),
    ("model_vn_white_nv",   "White noise density, model",        "nV/rtHz"),
    ("model_vn_flicker_nv", "Flicker density at 1 Hz, model",    "nV/rtHz"),
    ("model_af",            "Flicker exponent, model",           ""),
    ("model_vn_pseudo_nv",  "Pseudo-resistor term at 1 Hz",      "nV/rtHz"),
    ("model_offset_uv",     "Output offset at DC, model",        "uV"),
]

LOGS = ("run.log", "post.log", "command.log")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class TableError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def load_config(path):
    """Rows of a configuration and of every file that it includes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"no configuration {path}")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    included = config.get("include")
    # Paths in a configuration count from the project's root, above signoff/.
    for name in ([included] if isinstance(included, str) else included or []):
        rows += load_config(path.resolve().parent.parent / name)[0]
    corners = []
    for name in ([included] if isinstance(included, str) else included or []):
        corners += load_config(path.resolve().parent.parent / name)[1]
    rows += config.get("spec", [])
    return rows, corners + [corner["name"] for corner in config.get("corner", [])]


def load_values(path):
    """Values of each row, keyed by where they were taken."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"no values {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a table of row values")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']} has no number at {line['where']}")
            if not math.isfinite(value):
                raise TableError(f"{path}: row {line['row']} is not finite at {line['where']}")
            values.setdefault(line["row"], {}).setdefault(line["where"], []).append(value)
    if not values:
        raise TableError(f"{path}: no rows")
    return values


def read_figures(folder):
    """Every 'name = number' line in the logs of one run folder."""
    figures = {}
    for name in LOGS:
        log = folder / name
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


# ============================================================================
# Summary of one figure
# ============================================================================

def summary(by_where, upper=True):
    """Least, typical and greatest of a figure over corners and samples.

    by_where holds a list of values for each place. The typical value is the
    one at tt, the worse of several there (the greater where upper is true),
    or the mean of the tt samples where the row has only samples."""
    values = [v for found in by_where.values() for v in found]
    if not values:
        raise TableError("no values")
    nominal = [v for where, found in by_where.items() if where.split()[0] == "tt" and "sample" not in where
               for v in found]
    samples = [v for where, found in by_where.items() if where.split()[0] == "tt" and "sample" in where
               for v in found]
    if nominal:
        typical = max(nominal) if upper else min(nominal)
    elif samples:
        typical = statistics.fmean(samples)
    else:
        typical = None
    return min(values), typical, max(values)


def number(value):
    if value is None:
        return "--"
    if value == 0:
        return "0"
    digits = 4 - int(math.floor(math.log10(abs(value)))) - 1
    return f"{round(value, max(digits, 0)):.{max(digits, 0)}f}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "--"


# ============================================================================
# Tables
# ============================================================================

def simple_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        out.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    out.append(rule)
    return out


def row_table(rows, values):
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if row["name"] not in values:
            raise TableError(f"row {row['name']} has no value in the run")
        upper = row.get("max") is not None and row.get("min") is None
        least, typical, greatest = summary(values[row["name"]], upper)
        about = row.get("about", row["name"]).split("; ")[0].split(", so ")[0]
        if row.get("stretch"):
            about += " (stretch)"
        lines.append([row["name"], about, number(least), number(typical), number(greatest),
                      row.get("unit", ""), limit_text(row), SOURCES.get(bench, "?"), bench])
    return simple_table(["Row", "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Bench"], lines)


def extra_table(folder, corners):
    lines = []
    for bench, figure, about, unit in EXTRA_FIGURES:
        by_corner = {}
        for corner in corners:
            run = folder / "spec" / bench / corner
            figures = read_figures(run)
            if figure not in figures:
                raise TableError(f"{bench} printed no {figure} at {corner} ({run})")
            by_corner[corner] = [figures[figure]]
        least, typical, greatest = summary(by_corner)
        lines.append([about, number(least), number(typical), number(greatest), unit,
                      SOURCES.get(bench, "?"), bench])
    return simple_table(["Parameter", "Min", "Typ", "Max", "Unit", "Source", "Bench"], lines)


def model_table(folder, corners):
    columns = {corner: read_figures(folder / "spec" / "model" / corner) for corner in corners}
    lines = []
    for figure, about, unit in MODEL_FIGURES:
        line = [about]
        for corner in corners:
            if figure not in columns[corner]:
                raise TableError(f"model printed no {figure} at {corner}")
            line.append(number(columns[corner][figure]))
        lines.append(line + [unit])
    return simple_table(["Figure", *corners, "Unit"], lines)


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    config, folder, run_name, output = argv[1], pathlib.Path(argv[2]), argv[3], pathlib.Path(argv[4])
    try:
        rows, corners = load_config(config)
        values = load_values(folder / "spec" / "values.csv")
        text = [
            ".. Generated by doc/make_tables.py from the values and logs of",
            f".. {run_name}. Do not edit by hand.",
            "",
            "The rows of the specification and of the project are listed below.",
            "",
            *row_table(rows, values),
            "",
            "The figures below have no limit and are given for the user.",
            "",
            *extra_table(folder, corners),
            "",
            "The model bench fits the model to the extracted core at each corner.",
            "",
            *model_table(folder, corners),
            "",
        ]
    except TableError as error:
        print(f"make_tables: {error}", file=sys.stderr)
        return 1
    output.write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
