import subprocess
import sys

import pytest

from conftest import fresh_folder
from knitshift import bench, datasheet, spice

CELL = "kn_tspc_dff_1"
HEADER = "row,where,value,unit,netlist"
UNITS = {"toggle": "GHz", "retention_low": "ns", "retention_high": "ns", "glitch": "%", "clock_slope": "ns"}

# Figures at typ, slow and fast
FIGURES = {
    "toggle": (4.8539, 3.2104, 7.1022),
    "retention_low": (1000.0, 1000.0, 1000.0),
    "retention_high": (1000.0, 850.2, 1000.0),
    "glitch": (1.2684, 1.1043, 1.8951),
    "clock_slope": (2.9042, 5.5107, 1.2397),
}


# Clock-slope figure over max_transition on CLK at -40, 25 and 125 C
TEMPS = (-40, 25, 125)
RANGE = {"typ": (3.1728, 2.2594, 2.0005), "slow": (3.4, 2.9, 2.3954), "fast": (2.0011, 2.5, 3.0)}


@pytest.fixture
def folder(request):
    return fresh_folder(request, "tests-datasheet")


def lines(cell=CELL, corners=("typ", "slow", "fast"), **changes):
    """Value lines of one cell, with changes given as ROW_CORNER=VALUE, or range_CORNER_TEMP=VALUE for the
    clock-slope row over temperature."""
    found = []
    for row, figures in FIGURES.items():
        for corner, value in zip(("typ", "slow", "fast"), figures):
            value = changes.get(f"{row}_{corner}", value)
            if corner in corners:
                found.append(f"{cell}_{row},{corner},{value},{UNITS[row]},layout")
    for corner in corners:
        for temp, value in zip(TEMPS, RANGE[corner]):
            value = changes.get(f"range_{corner}_{temp}", value)
            found.append(f"{cell}_clock_slope_range,{corner} temp={temp},{value},,layout")
    return found


def write(folder, body, header=HEADER):
    path = folder / "values.csv"
    path.write_text("\n".join([header] + body) + "\n")
    return path


def run(capsys, path, cells=(CELL,)):
    code = datasheet.main(["--values", str(path), "--cells", *cells])
    out, err = capsys.readouterr()
    return code, out, err


def table_row(text, label):
    """The cells of the first table row that starts with label."""
    row = next(line for line in text.splitlines() if line.startswith(f"| {label} |"))
    return [cell.strip() for cell in row.strip("|").split("|")]


# Normal file

def test_normal_file_gives_both_tables(folder, capsys):
    code, out, err = run(capsys, write(folder, lines()))
    assert (code, err) == (0, "")
    assert out.startswith(f"## {CELL}\n")
    assert table_row(out, "toggle, highest clock") == [
        "toggle, highest clock", "at least 2 GHz", "4.85 GHz", "3.21 GHz", "7.10 GHz", "3.21 GHz, slow"]
    assert table_row(out, "retention, clock low")[2:] == ["above 1 us"] * 3 + ["above 1 us at every corner"]
    assert table_row(out, "retention, clock high")[2:] == ["above 1 us", "850 ns", "above 1 us", "850 ns, slow"]
    assert table_row(out, "glitch, largest Q excursion")[1:] == [
        "at most 20% of VDD", "1.27%", "1.10%", "1.90%", "1.90%, fast"]
    assert table_row(out, "clock slope, 20% to 80%")[1:] == [
        "at least 0.5 ns", "2.90 ns", "5.51 ns", "1.24 ns", "1.24 ns, fast"]
    assert "| clock | hottest, slow (ss, 1.08 V, 125 C) | least |" in out
    assert table_row(out, "clock low") == ["clock low", "above 1 us", "above 1 us at every corner"]
    assert table_row(out, "clock high") == ["clock high", "850 ns", "850 ns, slow"]
    assert "1000" not in out


def test_every_library_cell_by_default(folder, capsys):
    cells = ["kn_tspc_dff_1", "kn_tspc_dff_2", "kn_nstspc_dff_1", "kn_nstspc_dff_2"]
    path = write(folder, [line for cell in cells for line in lines(cell)])
    code = datasheet.main(["--values", str(path)])
    out, _ = capsys.readouterr()
    assert code == 0
    assert [line for line in out.splitlines() if line.startswith("## ")] == [f"## {cell}" for cell in cells]


def test_upper_ends_of_toggle_and_slope_read_above(folder, capsys):
    code, out, _ = run(capsys, write(folder, lines(toggle_fast=20, clock_slope_slow=10)))
    assert code == 0
    assert table_row(out, "toggle, highest clock")[4] == "above 20 GHz"
    assert table_row(out, "clock slope, 20% to 80%")[3] == "above 10 ns"


@pytest.mark.parametrize("value, text", [(999.9, "999.9 ns"), (999.0, "999 ns"), (1000, "above 1 us")])
def test_retention_just_below_and_at_the_search_end(folder, capsys, value, text):
    code, out, _ = run(capsys, write(folder, lines(retention_low_slow=value)))
    assert code == 0
    assert table_row(out, "retention, clock low")[3] == text
    assert table_row(out, "clock low")[1] == text


# Worst and least

@pytest.mark.parametrize("typ, fast, worst", [(3.5, 4.5, "3.50 GHz, typ"), (4.5, 3.5, "3.50 GHz, fast")])
def test_worst_of_a_min_row_is_the_least(folder, capsys, typ, fast, worst):
    code, out, _ = run(capsys, write(folder, lines(toggle_typ=typ, toggle_slow=9.0, toggle_fast=fast)))
    assert code == 0
    assert table_row(out, "toggle, highest clock")[5] == worst


@pytest.mark.parametrize("typ, fast, worst", [(2.5, 1.5, "2.50%, typ"), (1.5, 2.5, "2.50%, fast")])
def test_worst_of_the_glitch_row_is_the_greatest(folder, capsys, typ, fast, worst):
    code, out, _ = run(capsys, write(folder, lines(glitch_typ=typ, glitch_slow=0.5, glitch_fast=fast)))
    assert code == 0
    assert table_row(out, "glitch, largest Q excursion")[5] == worst


@pytest.mark.parametrize("typ, fast, least", [(120, 340, "120 ns, typ"), (340, 120, "120 ns, fast")])
def test_least_retention_over_the_corners(folder, capsys, typ, fast, least):
    changes = {"retention_high_typ": typ, "retention_high_slow": 700, "retention_high_fast": fast}
    code, out, _ = run(capsys, write(folder, lines(**changes)))
    assert code == 0
    assert table_row(out, "clock high") == ["clock high", "700 ns", least]
    assert table_row(out, "retention, clock high")[5] == least


def test_equal_least_names_both_corners(folder, capsys):
    changes = {"retention_low_typ": 400, "retention_low_slow": 900, "retention_low_fast": 400}
    code, out, _ = run(capsys, write(folder, lines(**changes)))
    assert code == 0
    assert table_row(out, "clock low")[2] == "400 ns, typ and fast"


# Hottest corner

@pytest.mark.parametrize("hot, temps", [("slow", (25, 125, -40)), ("fast", (25, 125, 150)), ("typ", (130, 125, -40))])
def test_hottest_corner_by_temperature(folder, hot, temps):
    limits = spice.LIMITS.read_text()
    for old, new in zip((25, 125, -40), temps):
        limits = limits.replace(f"temp = {old}\n", f"temp = {new}\n")
    (folder / "limits.toml").write_text(limits)

    # Fast first in the file and slow last, unlike the limits file
    changes = {"retention_low_typ": 210, "retention_low_slow": 320, "retention_low_fast": 430}
    body = lines(corners=("fast",), **changes) + lines(corners=("typ",), **changes) \
        + lines(corners=("slow",), **changes)
    out = datasheet.datasheet(write(folder, body), [CELL], limits=folder / "limits.toml")
    assert f"| clock | hottest, {hot} (" in out
    expected = {"typ": "210 ns", "slow": "320 ns", "fast": "430 ns"}[hot]
    assert table_row(out, "clock low") == ["clock low", expected, "210 ns, typ"]


def test_two_hottest_corners_fail(folder):
    limits = spice.LIMITS.read_text().replace("temp = -40\n", "temp = 125\n")
    (folder / "limits.toml").write_text(limits)
    with pytest.raises(datasheet.DatasheetError, match="share the highest temperature"):
        datasheet.datasheet(write(folder, lines()), [CELL], limits=folder / "limits.toml")


# Clock slope over temperature

def clock_limit_ns(corner):
    return bench.liberty_clock_limit(CELL, corner) / bench.NS


def test_range_table_gives_each_temperature(folder, capsys):
    code, out, err = run(capsys, write(folder, lines()))
    assert (code, err) == (0, "")
    assert "| corner | limit | max_transition on CLK | -40 C | 25 C | 125 C | least |" in out
    assert table_row(out, "typ (tt, 1.20 V)") == [
        "typ (tt, 1.20 V)", "at least 2", f"{clock_limit_ns('typ'):g} ns", "3.17", "2.26", "2.00", "2.00, 125 C"]
    assert table_row(out, "fast (ff, 1.32 V)")[3:] == ["2.00", "2.50", "3.00", "2.00, -40 C"]


@pytest.mark.parametrize("cold, hot, least", [(2.1, 2.4, "2.10, -40 C"), (2.4, 2.1, "2.10, 125 C")])
def test_range_least_over_the_temperatures(folder, capsys, cold, hot, least):
    changes = {"range_slow_-40": cold, "range_slow_25": 3.0, "range_slow_125": hot}
    code, out, _ = run(capsys, write(folder, lines(**changes)))
    assert code == 0
    assert table_row(out, "slow (ss, 1.08 V)")[6] == least


def test_range_at_the_end_of_the_slope_search_reads_above(folder, capsys):
    # The end at slow is 10 ns over 2.5074 ns, 3.98819, given as above 3.98.
    end = float(f"{bench.SLOPE_GREATEST / bench.NS / clock_limit_ns('slow'):.6g}")
    assert end == 3.98819
    changes = {"range_slow_-40": end, "range_slow_25": 3.98818, "range_slow_125": end}
    code, out, _ = run(capsys, write(folder, lines(**changes)))
    assert code == 0
    assert table_row(out, "slow (ss, 1.08 V)")[3:] == ["above 3.98", "3.988", "above 3.98", "3.988, 25 C"]


@pytest.mark.parametrize("value, end, text", [(12.5, 12.66, "12.5"), (12.66, 12.66, "above 12.6"),
                                              (0.51, 0.5172, "0.510"), (0.5172, 0.5172, "above 0.517")])
def test_ratio_text_below_and_at_the_end(value, end, text):
    assert datasheet.ratio(value, end) == text


def test_range_beyond_the_end_of_the_slope_search_fails(folder, capsys):
    end = bench.SLOPE_GREATEST / bench.NS / clock_limit_ns("slow")
    code, out, err = run(capsys, write(folder, lines(**{"range_slow_25": round(end * 1.001, 4)})))
    assert (code, out) == (1, "")
    assert "beyond the search's end" in err


@pytest.mark.parametrize("temp", TEMPS)
def test_range_missing_at_a_temperature_fails(folder, capsys, temp):
    body = [line for line in lines() if not line.startswith(f"{CELL}_clock_slope_range,fast temp={temp},")]
    code, out, err = run(capsys, write(folder, body))
    assert (code, out) == (1, "")
    assert f"no row {CELL}_clock_slope_range at fast temp={temp:g}" in err


@pytest.mark.parametrize("where", ["fast temp=hot", "fast temp=", "fast vdd=1.2", "fast temp=nan", "nokit temp=25"])
def test_garbled_temperature_fails(folder, capsys, where):
    code, out, err = run(capsys, write(folder, lines() + [f"{CELL}_clock_slope_range,{where},2.5,,layout"]))
    assert (code, out) == (1, "")
    assert "is not a corner" in err


def test_range_row_given_twice_fails(folder, capsys):
    code, out, err = run(capsys, write(folder, lines() + [f"{CELL}_clock_slope_range,typ temp=25.0,2.5,,layout"]))
    assert (code, out) == (1, "")
    assert f"{CELL}_clock_slope_range at typ temp=25.0 is given twice" in err


def test_range_with_a_unit_fails(folder, capsys):
    body = [line.replace(",,layout", ",ns,layout") for line in lines()]
    code, out, err = run(capsys, write(folder, body))
    assert (code, out) == (1, "")
    assert "not a plain number on layout" in err


def test_range_without_its_liberty_fails(folder, capsys, tmp_path):
    root = tmp_path / "root"
    (root / "cells" / CELL).mkdir(parents=True)
    (root / "cells" / CELL / "char.toml").write_text((spice.PROJECT_ROOT / "cells" / CELL / "char.toml").read_text())
    with pytest.raises(datasheet.DatasheetError, match="cannot read Liberty file"):
        datasheet.datasheet(write(folder, lines()), [CELL], root=root)


# Failures

def test_missing_file_fails(folder, capsys):
    code, out, err = run(capsys, folder / "values.csv")
    assert (code, out) == (1, "")
    assert "cannot read" in err


def test_empty_file_fails(folder, capsys):
    path = folder / "values.csv"
    path.write_text("")
    code, out, err = run(capsys, path)
    assert (code, out) == (1, "")
    assert "lacks the column row, where, value, unit, netlist" in err


@pytest.mark.parametrize("header", ["row,where,value,unit", "row,corner,value,unit,netlist"])
def test_missing_header_column_fails(folder, capsys, header):
    code, out, err = run(capsys, write(folder, lines(), header=header))
    assert (code, out) == (1, "")
    assert "lacks the column" in err


@pytest.mark.parametrize("line", [f"{CELL}_toggle,typ,4.85,GHz", f"{CELL}_toggle,typ,4.85,GHz,layout,extra",
                                  f'{CELL}_toggle,typ,"4.85,GHz,layout'])
def test_garbled_line_fails(folder, capsys, line):
    body = [line if entry.startswith(f"{CELL}_toggle,typ,") else entry for entry in lines()]
    code, out, err = run(capsys, write(folder, body))
    assert (code, out) == (1, "")
    assert "cannot parse" in err


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "", "4.8x"])
def test_value_not_a_finite_number_fails(folder, capsys, value):
    code, out, err = run(capsys, write(folder, lines(toggle_slow=value)))
    assert (code, out) == (1, "")
    assert "not a finite number" in err


def test_row_twice_at_one_corner_fails(folder, capsys):
    code, out, err = run(capsys, write(folder, lines() + [f"{CELL}_glitch,fast,1.5,%,layout"]))
    assert (code, out) == (1, "")
    assert f"{CELL}_glitch at fast is given twice" in err


def test_row_twice_for_a_cell_not_tabulated_fails(folder, capsys):
    body = lines() + lines("kn_tspc_dff_2", corners=("typ",)) * 2
    code, out, err = run(capsys, write(folder, body))
    assert (code, out) == (1, "")
    assert "is given twice" in err


@pytest.mark.parametrize("corner", ["tt", "nokit", "Slow"])
def test_corner_not_in_the_limits_fails(folder, capsys, corner):
    code, out, err = run(capsys, write(folder, lines() + [f"{CELL}_toggle,{corner},4.8,GHz,layout"]))
    assert (code, out) == (1, "")
    assert "is not a corner of the limits" in err


@pytest.mark.parametrize("row", list(FIGURES))
def test_row_missing_at_a_corner_fails(folder, capsys, row):
    body = [line for line in lines() if not line.startswith(f"{CELL}_{row},fast,")]
    code, out, err = run(capsys, write(folder, body))
    assert (code, out) == (1, "")
    assert f"no row {CELL}_{row} at fast" in err


def test_cell_without_rows_fails(folder, capsys):
    code, out, err = run(capsys, write(folder, lines()), cells=(CELL, "kn_tspc_dff_2"))
    assert (code, out) == (1, "")
    assert "no row kn_tspc_dff_2_toggle at typ" in err


def test_cell_without_spec_rows_fails(folder, capsys):
    code, out, err = run(capsys, write(folder, lines("kn_none_1")), cells=("kn_none_1",))
    assert (code, out) == (1, "")
    assert "no spec row kn_none_1_toggle" in err


@pytest.mark.parametrize("old, new", [(",GHz,layout", ",MHz,layout"), (",GHz,layout", ",GHz,schematic")])
def test_wrong_unit_or_netlist_fails(folder, capsys, old, new):
    body = [line.replace(old, new) for line in lines()]
    code, out, err = run(capsys, write(folder, body))
    assert (code, out) == (1, "")
    assert f"{CELL}_toggle at typ is in" in err


@pytest.mark.parametrize("change", [{"retention_high_typ": 1000.1}, {"toggle_slow": 20.5}, {"clock_slope_fast": 12}])
def test_value_beyond_the_search_end_fails(folder, capsys, change):
    code, out, err = run(capsys, write(folder, lines(**change)))
    assert (code, out) == (1, "")
    assert "beyond the search's end" in err


def test_command_line(folder):
    path = write(folder, lines())
    command = [sys.executable, "-m", "knitshift.datasheet", "--values", str(path), "--cells", CELL]
    good = subprocess.run(command, capture_output=True, text=True)
    assert good.returncode == 0
    assert "| clock high | 850 ns | 850 ns, slow |" in good.stdout

    path.write_text(HEADER + "\n")
    bad = subprocess.run(command, capture_output=True, text=True)
    assert (bad.returncode, bad.stdout) == (1, "")
    assert f"no row {CELL}_toggle at typ" in bad.stderr
