"""Datasheet tables of the flip-flops from signoff's spec/values.csv.

Each cell gets a table of its sign-off bench figures on the extracted netlist at every
corner of the locked limits, the retention quote of doc/benches.md, and its clock-slope
figure over max_transition on CLK at each temperature of that row's range. A bench
that passes at the upper end of its search prints that end, and the tables quote it
as "above" the end.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from knitshift import spice
from knitshift.bench import LONGEST_HOLD, NS, SLOPE_GREATEST, TOGGLE_HIGHEST, BenchError, liberty_clock_limit

CONFIG = spice.PROJECT_ROOT / "signoff" / "knitshift.toml"
COLUMNS = ("row", "where", "value", "unit", "netlist")

# Row of each cell, its label and the upper end of its search as the bench prints it,
# to six significant digits. LONGEST_HOLD / NS alone is 1000.0000000000001.
ROWS = (
    ("toggle", "toggle, highest clock", float(f"{TOGGLE_HIGHEST / 1e9:.6g}")),
    ("retention_low", "retention, clock low", float(f"{LONGEST_HOLD / NS:.6g}")),
    ("retention_high", "retention, clock high", float(f"{LONGEST_HOLD / NS:.6g}")),
    ("glitch", "glitch, largest Q excursion", math.inf),
    ("clock_slope", "clock slope, 20% to 80%", float(f"{SLOPE_GREATEST / NS:.6g}")),
)
# Row of each cell judged at the temperatures of its `at`, with the corner's process and supply
RANGE_ROW = "clock_slope_range"


class DatasheetError(Exception):
    pass


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def place(where, corners):
    """Corner and temperature of a where field, CORNER or CORNER temp=T; the temperature is None for CORNER."""
    corner, _, rest = where.partition(" ")
    if corner not in corners:
        raise DatasheetError(f"{where!r} is not a corner of the limits")
    if not rest:
        return corner, None
    found = re.fullmatch(r"temp=(\S+)", rest)
    try:
        temp = float(found.group(1)) if found else math.nan
    except ValueError:
        temp = math.nan
    if not math.isfinite(temp):
        raise DatasheetError(f"{where!r} is not a corner with a temperature")
    return corner, temp


def read_values(path, corners):
    """Value, unit and netlist of each row at each corner, and at each temperature of a row's at."""
    try:
        with open(path, newline="") as file:
            reader = csv.reader(file)
            lines = [(reader.line_num, line) for line in reader if line]
    except (OSError, csv.Error) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    header = lines[0][1] if lines else []
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise DatasheetError(f"{path}: the header lacks the column {', '.join(missing)}")

    values = {}
    for number, line in lines[1:]:
        if len(line) != len(header):
            raise DatasheetError(f"{path}, line {number}: cannot parse {','.join(line)!r}")
        field = dict(zip(header, line))
        try:
            value = float(field["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: {field['value']!r} is not a finite number")
        try:
            key = (field["row"], *place(field["where"], corners))
        except DatasheetError as error:
            raise DatasheetError(f"{path}, line {number}: {error}") from None
        if key in values:
            raise DatasheetError(f"{path}, line {number}: {key[0]} at {field['where']} is given twice")
        values[key] = (value, field["unit"], field["netlist"])
    return values


def number(value, end):
    """Three significant figures, with more where rounding would reach the search's end."""
    places = max(0, 2 - math.floor(math.log10(abs(value)))) if value else 0
    while value < end <= float(f"{value:.{places}f}"):
        places += 1
    return f"{value:.{places}f}"


def quantity(text, unit):
    return f"{text}%" if unit == "%" else f"{text} {unit}"


def figure(value, unit, end):
    if value < end:
        return quantity(number(value, end), unit)
    if unit == "ns" and end >= 1000:
        return f"above {end / 1000:g} us"
    return f"above {quantity(f'{end:g}', unit)}"


def extreme(at, unit, end, pick):
    """The least or greatest figure, with the corners that gave it."""
    value = pick(at.values())
    corners = [name for name, found in at.items() if found == value]
    where = " at every corner" if len(corners) == len(at) else ", " + " and ".join(corners)
    return figure(value, unit, end) + where


def cell_figures(cell, values, corners, specs, path):
    """Limit kind, limit, unit and value at each corner of every row of one cell."""
    figures = {}
    for suffix, _, end in ROWS:
        name = f"{cell}_{suffix}"
        entry = specs.get(name, {})
        bounds = [kind for kind in ("min", "max") if isinstance(entry.get(kind), (int, float))]
        if len(bounds) != 1 or "unit" not in entry:
            raise DatasheetError(f"no spec row {name} with one min or max and a unit")
        at = {}
        for corner in corners:
            if (name, corner, None) not in values:
                raise DatasheetError(f"{path}: no row {name} at {corner}")
            value, unit, netlist = values[(name, corner, None)]
            if unit != entry["unit"] or netlist != "layout":
                raise DatasheetError(f"{path}: {name} at {corner} is in {unit} on {netlist}, "
                                     f"not in {entry['unit']} on layout")
            if value > end:
                raise DatasheetError(f"{path}: {name} at {corner} is {value:g}, beyond the search's end {end:g}")
            at[corner] = value
        figures[suffix] = (bounds[0], entry[bounds[0]], entry["unit"], end, at)
    return figures


def range_figures(cell, values, corners, specs, path, root):
    """Limit, temperatures, and the max_transition on CLK, the search's end and the value at each temperature
    of every corner, of the cell's clock-slope row over temperature."""
    name = f"{cell}_{RANGE_ROW}"
    entry = specs.get(name, {})
    conditions = entry.get("at")
    temps = conditions.get("temp") if isinstance(conditions, dict) else None
    if (not isinstance(entry.get("min"), (int, float)) or "max" in entry or not isinstance(temps, list) or not temps
            or not all(isinstance(temp, (int, float)) for temp in temps)):
        raise DatasheetError(f"no spec row {name} with one min and a list of temperatures")
    temps = sorted(float(temp) for temp in temps)
    rows = {}
    for corner in corners:
        try:
            limit = liberty_clock_limit(cell, corner, root)
        except BenchError as error:
            raise DatasheetError(str(error)) from None
        # The bench prints the ratio to six significant digits, so the end is rounded alike.
        end = float(f"{SLOPE_GREATEST / limit:.6g}")
        at = {}
        for temp in temps:
            if (name, corner, temp) not in values:
                raise DatasheetError(f"{path}: no row {name} at {corner} temp={temp:g}")
            value, unit, netlist = values[(name, corner, temp)]
            if unit or netlist != "layout":
                raise DatasheetError(f"{path}: {name} at {corner} temp={temp:g} is in {unit!r} on {netlist}, "
                                     f"not a plain number on layout")
            if value > end:
                raise DatasheetError(f"{path}: {name} at {corner} temp={temp:g} is {value:g}, "
                                     f"beyond the search's end {end:g}")
            at[temp] = value
        rows[corner] = (limit, end, at)
    return entry["min"], temps, rows


def ratio(value, end):
    """Three significant figures, or above the search's end rounded down to three."""
    if value < end:
        return number(value, end)
    places = 2 - math.floor(math.log10(end))
    return f"above {math.floor(end * 10 ** places) / 10 ** places:.{max(places, 0)}f}"


def range_table(minimum, temps, rows, corners):
    heads = [f"{temp:g} C" for temp in temps]
    lines = ["### Clock slope over temperature", "",
             "| corner | limit | max_transition on CLK | " + " | ".join(heads) + " | least |",
             "|---" * (len(heads) + 4) + "|"]
    for name, (limit, end, at) in rows.items():
        corner = corners[name]
        least = min(at.values())
        found = [f"{temp:g} C" for temp, value in at.items() if value == least]
        where = " at every temperature" if len(found) == len(at) else ", " + " and ".join(found)
        lines.append(f"| {name} ({corner.process}, {corner.vdd:.2f} V) | at least {minimum:g} | {limit / NS:g} ns | "
                     + " | ".join(ratio(at[temp], end) for temp in temps) + f" | {ratio(least, end)}{where} |")
    return lines + [""]


def cell_tables(cell, figures, corners, hottest):
    heads = {corner.name: f"{corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C)"
             for corner in corners.values()}
    lines = [f"## {cell}", "", "### Sign-off figures", "",
             "| figure | limit | " + " | ".join(heads.values()) + " | worst |", "|---" * (len(heads) + 3) + "|"]
    for suffix, label, end in ROWS:
        kind, bound, unit, _, at = figures[suffix]
        limit = ("at least " if kind == "min" else "at most ") + quantity(f"{bound:g}", unit)
        limit += " of VDD" if unit == "%" else ""
        values = [figure(at[name], unit, end) for name in corners]
        worst = extreme(at, unit, end, min if kind == "min" else max)
        lines.append(f"| {label} | {limit} | " + " | ".join(values) + f" | {worst} |")

    lines += ["", "### Retention", "", f"| clock | hottest, {heads[hottest]} | least |", "|---|---|---|"]
    for level in ("low", "high"):
        _, _, unit, end, at = figures[f"retention_{level}"]
        lines.append(f"| clock {level} | {figure(at[hottest], unit, end)} | {extreme(at, unit, end, min)} |")
    return lines + [""]


def datasheet(path, cells=None, limits=spice.LIMITS, config=CONFIG, root=spice.PROJECT_ROOT):
    """Markdown tables of the given cells, by default the library's, with max_transition from root's liberty/."""
    try:
        corners = spice.corners(limits)
    except spice.SimulationError as error:
        raise DatasheetError(str(error)) from None
    temps = sorted((corner.temp for corner in corners.values()), reverse=True)
    if len(temps) > 1 and temps[0] == temps[1]:
        raise DatasheetError(f"{limits}: two corners share the highest temperature, {temps[0]:g} C")
    hottest = max(corners.values(), key=lambda corner: corner.temp).name

    specs = {}
    settings = read_toml(config)
    for entry in read_toml(limits).get("spec", []) + settings.get("spec", []):
        if entry.get("name") in specs:
            raise DatasheetError(f"spec row {entry.get('name')} is given twice")
        specs[entry.get("name")] = entry
    if cells is None:
        cells = settings.get("library", {}).get("cells")
        if not cells:
            raise DatasheetError(f"{config} names no library cells")

    values = read_values(path, corners)
    lines = []
    for cell in cells:
        lines += cell_tables(cell, cell_figures(cell, values, corners, specs, path), corners, hottest)
        lines += range_table(*range_figures(cell, values, corners, specs, path, root), corners)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", required=True, help="signoff's spec/values.csv")
    parser.add_argument("--cells", nargs="+", help="cells to tabulate (default the library's cells)")
    args = parser.parse_args(argv)
    try:
        text = datasheet(args.values, args.cells)
    except DatasheetError as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
