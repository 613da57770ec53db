import re
import shutil

import pytest

from conftest import CASES, fresh_folder
from knitshift import compare, liberty_files

OURS = CASES / "kn_compare_dff_1.lib"
OUR_CELL = "kn_compare_dff_1"
KIT = CASES / "kn_compare_kit_typ.lib"
EXAMPLE = CASES / "kn_example_dff_1.lib"

# Weights of the compared slew and load between the points of kn_compare_dff_1.lib
SLEW_WEIGHT = (0.0966 - 0.05) / 0.1  # 0.466
LOAD_WEIGHT = (0.0234 - 0.01) / 0.02  # 0.67

# Corner conditions of the kit's slow and fast files
CONDITIONS = {"slow": ("1.08", "125"), "fast": ("1.32", "-40")}


@pytest.fixture
def folder(request):
    return fresh_folder(request, "tests-compare")


def variant(folder, case, old, new, name=None):
    """A copy of a case with one piece of text replaced; the text must be there once."""
    text = case.read_text()
    assert text.count(old) == 1, f"{old!r} is in {case.name} {text.count(old)} times"
    path = folder / (name or case.name)
    path.write_text(text.replace(old, new))
    return path


def our_figures(path=OURS, cell=OUR_CELL):
    return compare.read_figures(path, cell, compare.OUR_CLOCK_STATES)


def kit_figures(path=KIT):
    return compare.read_figures(path, compare.KIT_CELL, compare.KIT_CLOCK_STATES)


def table_of(note):
    return re.search(r", (\w+) is read at its edge, because ", note).group(1)


def test_hand_figures_of_our_cell():
    figures = our_figures()
    values = figures.values

    # Bilinear: (1 - s)(1 - l) v00 + (1 - s) l v01 + s (1 - l) v10 + s l v11, s = 0.466, l = 0.67
    assert values["clock_to_q_rise"] == pytest.approx(185.64)  # 100 + 40 s + 100 l
    # 80 (0.534 x 0.33) + 160 (0.534 x 0.67) + 120 (0.466 x 0.33) + 240 (0.466 x 0.67)
    assert values["clock_to_q_fall"] == pytest.approx(164.7288)
    assert SLEW_WEIGHT == pytest.approx(0.466) and LOAD_WEIGHT == pytest.approx(0.67)

    # Both slews 0.0966 ns; the hold tables rise over index_2 and fall over index_1
    assert values["setup_rise"] == pytest.approx(-11.36)  # -30 + 20 s + 20 s
    assert values["setup_fall"] == pytest.approx(38.64)  # 20 + 20 s + 20 s
    assert values["hold_rise"] == pytest.approx(54.66)  # 50 - 20 s + 30 s
    assert values["hold_fall"] == pytest.approx(-24.66)  # -20 - 30 s + 20 s

    assert values["clock_capacitance"] == pytest.approx(2.1)
    assert values["clock_energy_0"] == pytest.approx(7.032)  # (3.0 + 1.0 s) + (3.1 + 1.0 s)
    assert values["clock_energy_1"] == pytest.approx(7.932)  # (5.0 + 1.0 s) + (2.0 + 1.0 s)

    assert values["leakage"] == 120.5
    assert (values["leakage_least"], figures.least_state) == (110, "!CLK&!D&!Q")
    assert (values["leakage_greatest"], figures.greatest_state) == (131, "CLK&D&Q")
    assert figures.notes == []


def test_hand_figures_of_the_kit_cell():
    figures = kit_figures()
    values = figures.values

    # Delay and power at grid points; constraints halfway, so the mean of four
    assert values["clock_to_q_rise"] == pytest.approx(259.6)
    assert values["clock_to_q_fall"] == pytest.approx(246.8)
    assert values["setup_rise"] == pytest.approx(152.5)  # (110 + 40 + 270 + 190) / 4
    assert values["setup_fall"] == pytest.approx(140.0)  # (110 - 10 + 290 + 170) / 4
    assert values["hold_rise"] == pytest.approx(-100.0)  # (-60 - 10 - 190 - 140) / 4
    assert values["hold_fall"] == pytest.approx(-60.0)  # (-30 + 70 - 190 - 90) / 4
    assert values["clock_capacitance"] == pytest.approx(2.77)

    # (!D * RESET_B * !Q) and (D * RESET_B * Q), not the other states or the default group
    assert values["clock_energy_0"] == pytest.approx(20.8)  # 10.4 + 10.4
    assert values["clock_energy_1"] == pytest.approx(31.5)  # 10.7 + 20.8

    assert values["leakage"] == 510.5
    assert (values["leakage_least"], figures.least_state) == (443.2, "CLK&!D&!RESET_B&!Q")
    assert (values["leakage_greatest"], figures.greatest_state) == (593.7, "!CLK&D&RESET_B&!Q")


def test_when_spacing_is_ignored(folder):
    path = variant(folder, KIT, '"(D * RESET_B * Q)"', '"(D*RESET_B*Q)"')
    assert kit_figures(path).values["clock_energy_1"] == pytest.approx(31.5)


@pytest.mark.parametrize("first, second", [(110, 131), (131, 110)])
def test_leakage_states_in_both_orders(folder, first, second):
    text = OURS.read_text()
    text = text.replace("value : 110;", "value : FIRST;").replace("value : 131;", "value : SECOND;")
    path = folder / OURS.name
    path.write_text(text.replace("FIRST", str(first)).replace("SECOND", str(second)))

    figures = our_figures(path)
    states = {first: "!CLK&!D&!Q", second: "CLK&D&Q"}
    assert (figures.values["leakage_least"], figures.least_state) == (110, states[110])
    assert (figures.values["leakage_greatest"], figures.greatest_state) == (131, states[131])


def test_missing_when_state(folder):
    path = variant(folder, OURS, 'when : "D&Q";', 'when : "D";')
    with pytest.raises(compare.CompareError) as error:
        our_figures(path)
    assert str(error.value) == f'{path}: cell {OUR_CELL}, pin CLK, internal_power when "D&Q": not found'


def test_missing_kit_when_state(folder):
    path = variant(folder, KIT, '"(!D * RESET_B * !Q)"', '"(!D * !RESET_B * !Q)"')
    with pytest.raises(compare.CompareError,
                       match=r'cell sg13g2_dfrbpq_1, pin CLK, internal_power when "\(!D \* RESET_B \* !Q\)": '
                             r"not found"):
        kit_figures(path)


def test_twice_the_same_when_state(folder):
    path = variant(folder, OURS, 'when : "D&Q";', 'when : "! D & ! Q";')
    with pytest.raises(compare.CompareError, match=r'pin CLK, internal_power when "!D&!Q": found 2 times$'):
        our_figures(path)


def test_missing_table(folder):
    text = OURS.read_text()
    start = text.index("        cell_fall (delay_2x2)")
    end = text.index("      }\n    }\n    pin (CLK)")
    path = folder / OURS.name
    path.write_text(text[:start] + text[end:])
    with pytest.raises(compare.CompareError) as error:
        our_figures(path)
    message = str(error.value)
    assert message.startswith(f"{path}: cell {OUR_CELL}, pin Q, rising_edge timing from CLK, cell_fall: ")
    assert message.endswith("has no cell_fall table")


def test_missing_power_table(folder):
    path = variant(folder, KIT, 'when : "(!D * RESET_B * !Q)";\n        rise_power',
                   'when : "(!D * RESET_B * !Q)";\n        other_power')
    with pytest.raises(compare.CompareError,
                       match=r'pin CLK, internal_power when "\(!D \* RESET_B \* !Q\)", rise_power: .*no rise_power'):
        kit_figures(path)


def test_missing_cell():
    with pytest.raises(compare.CompareError, match=rf"^{re.escape(str(OURS))}: no cell kn_absent_dff_1 "):
        our_figures(cell="kn_absent_dff_1")


def test_missing_timing_group(folder):
    path = variant(folder, OURS, "timing_type : hold_rising;", "timing_type : hold_falling;")
    with pytest.raises(compare.CompareError) as error:
        our_figures(path)
    assert str(error.value) == f"{path}: cell {OUR_CELL}, pin D, hold_rising timing from CLK: not found"


def test_missing_pin(folder):
    path = variant(folder, OURS, "pin (CLK) {", "pin (CK) {")
    with pytest.raises(compare.CompareError, match=rf"cell {OUR_CELL}, pin CLK: .*has no pin CLK"):
        our_figures(path)


def test_missing_and_garbled_leakage(folder):
    path = variant(folder, OURS, "cell_leakage_power : 120.5;", "", name="no_cell_leakage.lib")
    with pytest.raises(compare.CompareError, match="has no attribute cell_leakage_power"):
        our_figures(path)

    path = variant(folder, OURS, "value : 131;", 'value : "high";', name="garbled_state.lib")
    with pytest.raises(compare.CompareError, match=r"leakage_power when \"CLK&D&Q\": value is 'high', not a number"):
        our_figures(path)

    text = OURS.read_text()
    text = re.sub(r"    leakage_power \(\) \{\n.*?\n    \}\n", "", text, flags=re.S)
    path = folder / "no_states.lib"
    path.write_text(text)
    with pytest.raises(compare.CompareError, match=f"cell {OUR_CELL}: no leakage_power state"):
        our_figures(path)


def test_garbled_capacitance_and_unit(folder):
    path = variant(folder, OURS, "capacitance : 0.0021;", "capacitance : 0.0021pf;", name="capacitance.lib")
    with pytest.raises(compare.CompareError, match="pin CLK: capacitance is '0.0021pf', not a number"):
        our_figures(path)

    path = variant(folder, OURS, 'time_unit : "1ns";', 'time_unit : "1 fortnight";', name="unit.lib")
    with pytest.raises(compare.CompareError, match="unit '1 fortnight' is not a number and a prefix of s"):
        our_figures(path)


def test_units_are_converted(folder):
    # The same library in ps and fF: indexes and values scaled by 1000
    text = OURS.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')
    text = text.replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);")
    text = re.sub(r'"[-0-9., ]+"', lambda match: '"' + ", ".join(
        f"{float(item) * 1000:g}" for item in match.group(0).strip('"').split(",")) + '"', text)
    text = text.replace("capacitance : 0.0021;", "capacitance : 2.1;")
    path = folder / OURS.name
    path.write_text(text)

    # Table energy is then in fF x V^2, so the power values scale with the rest
    values = our_figures(path).values
    assert values["clock_to_q_fall"] == pytest.approx(164.7288)
    assert values["hold_rise"] == pytest.approx(54.66)
    assert values["clock_capacitance"] == pytest.approx(2.1)
    assert values["clock_energy_0"] == pytest.approx(7.032)


def test_unit_scales():
    text = ('library (units) { time_unit : "10ps"; voltage_unit : "1mV"; leakage_power_unit : "1nW"; '
            "capacitive_load_unit (1,ff); }")
    scale = compare.units(liberty_files.parse_liberty(text))

    # Table energy is in load units times voltage units squared
    assert scale == pytest.approx({"time": 1e-11, "capacitance": 1e-15, "energy": 1e-21, "leakage": 1e-9},
                                  rel=1e-12, abs=0)


@pytest.mark.parametrize("top, clamped", [("0.0234", False), ("0.02339", True)])
def test_load_just_past_the_top_of_a_table(folder, top, clamped):
    path = variant(folder, OURS, '''        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.01, 0.03");''', f'''        cell_rise (delay_2x2) {{
          index_1 ("0.05, 0.15");
          index_2 ("0.01, {top}");''')
    figures = our_figures(path)

    # At or past the top the load column is the second one: 200 + 40 s
    assert figures.values["clock_to_q_rise"] == pytest.approx(200 + 40 * SLEW_WEIGHT)
    if clamped:
        assert figures.notes == [f"{path}: cell {OUR_CELL}, pin Q, rising_edge timing from CLK, cell_rise is read "
                                 f"at its edge, because total_output_net_capacitance 0.0234 lies outside "
                                 f"0.01 to 0.02339."]
    else:
        assert figures.notes == []


@pytest.mark.parametrize("bottom, clamped", [("0.0966", False), ("0.09661", True)])
def test_slew_just_past_the_bottom_of_a_table(folder, bottom, clamped):
    path = variant(folder, OURS, '''        rise_power (passive_power_2) {
          index_1 ("0.05, 0.15");
          values ( \\
            "0.0050, 0.0060" \\''', f'''        rise_power (passive_power_2) {{
          index_1 ("{bottom}, 0.15");
          values ( \\
            "0.0050, 0.0060" \\''')
    figures = our_figures(path)

    # The rise power is then its first point, 5.0 fJ, and the fall power 2.0 + 1.0 s
    assert figures.values["clock_energy_1"] == pytest.approx(5.0 + 2.0 + SLEW_WEIGHT)
    assert len(figures.notes) == clamped
    if clamped:
        assert 'internal_power when "D&Q", rise_power is read at its edge' in figures.notes[0]
        assert "input_transition_time 0.0966 lies outside 0.09661 to 0.15" in figures.notes[0]


def test_clamped_figures_of_the_example_cell():
    figures = compare.read_figures(EXAMPLE, "kn_example_dff_1", compare.OUR_CLOCK_STATES)

    # Loads of 0.001 and 0.011 pF only, so the 0.011 column at s = (0.0966 - 0.02) / 0.08
    weight = (0.0966 - 0.02) / 0.08
    assert figures.values["clock_to_q_rise"] == pytest.approx(200 + 100 * weight)
    assert figures.values["clock_to_q_fall"] == pytest.approx(160 + 80 * weight)
    assert [table_of(note) for note in figures.notes] == ["cell_rise", "cell_fall"]


def corner_folders(folder, cells=(OUR_CELL,)):
    """Our case at the three corners and the kit case under the kit's three names."""
    ours, kit = folder / "ours", folder / "kit"
    ours.mkdir()
    kit.mkdir()
    for cell in cells:
        text = OURS.read_text().replace(OUR_CELL, cell)
        (ours / f"{cell}__typ.lib").write_text(text)
        for corner, (voltage, temperature) in CONDITIONS.items():
            (ours / f"{cell}__{corner}.lib").write_text(
                text.replace("nom_voltage : 1.2;", f"nom_voltage : {voltage};")
                .replace("nom_temperature : 25;", f"nom_temperature : {temperature};"))
    for corner, name in compare.CORNERS.items():
        text = KIT.read_text()
        if corner in CONDITIONS:
            voltage, temperature = CONDITIONS[corner]
            text = text.replace("nom_voltage : 1.2;", f"nom_voltage : {voltage};")
            text = text.replace("nom_temperature : 25;", f"nom_temperature : {temperature};")
        (kit / f"{name}.lib").write_text(text)
    return ours, kit


def test_command_output(folder, capsys):
    ours, kit = corner_folders(folder, cells=(OUR_CELL, "kn_compare_dff_2"))
    arguments = ["--liberty-dir", str(ours), "--cells", OUR_CELL, "kn_compare_dff_2", "--kit-dir", str(kit)]
    assert compare.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()

    assert lines[0] == (f"Made by `python -m knitshift.compare {' '.join(arguments)}` from "
                        f"{OUR_CELL}__typ.lib, kn_compare_dff_2__typ.lib, {OUR_CELL}__slow.lib, "
                        f"kn_compare_dff_2__slow.lib, {OUR_CELL}__fast.lib, kn_compare_dff_2__fast.lib in {ours} "
                        f"and sg13g2_stdcell_typ_1p20V_25C.lib, sg13g2_stdcell_slow_1p08V_125C.lib, "
                        f"sg13g2_stdcell_fast_1p32V_m40C.lib in {kit}.")
    assert "at an input slew of 0.0966 ns and a load of 0.0234 pF" in lines[2]
    for heading in ["### typ, 1.2 V, 25 C", "### slow, 1.08 V, 125 C", "### fast, 1.32 V, -40 C"]:
        assert heading in lines
    assert lines.count(f"| figure | unit | sg13g2_dfrbpq_1 | {OUR_CELL} | kn_compare_dff_2 |") == 3

    # Ours over the kit's: 185.64 / 259.6, -11.36 / 152.5, 7.932 / 31.5, 131 / 593.7
    assert "| CLK to Q, Q rising | ps | 259.6 | 185.6 (0.715) | 185.6 (0.715) |" in lines
    assert "| setup, D rising | ps | 152.5 | -11.36 (-0.0745) | -11.36 (-0.0745) |" in lines
    assert "| clock energy per cycle, D = 1 | fJ | 31.50 | 7.932 (0.252) | 7.932 (0.252) |" in lines
    assert "| leakage, greatest state | pW | 593.7 | 131.0 (0.221) | 131.0 (0.221) |" in lines
    assert "| least leakage state | | CLK&!D&!RESET_B&!Q | !CLK&!D&!Q | !CLK&!D&!Q |" in lines
    assert "| greatest leakage state | | !CLK&D&RESET_B&!Q | CLK&D&Q | CLK&D&Q |" in lines
    assert not any(line.startswith("Note that") for line in lines)


def test_command_notes_a_clamped_table(folder, capsys):
    ours, kit = corner_folders(folder)
    (ours / f"{OUR_CELL}__slow.lib").write_text(
        (ours / f"{OUR_CELL}__slow.lib").read_text().replace('index_2 ("0.01, 0.03");', 'index_2 ("0.01, 0.02");'))
    assert compare.main(["--liberty-dir", str(ours), "--cells", OUR_CELL, "--kit-dir", str(kit)]) == 0
    notes = [line for line in capsys.readouterr().out.splitlines() if line.startswith("Note that")]
    assert [table_of(note) for note in notes] == ["cell_rise", "cell_fall"]
    assert all(f"{OUR_CELL}__slow.lib" in note for note in notes)


def test_command_fails_on_a_missing_file(folder, capsys):
    ours, kit = corner_folders(folder)
    (ours / f"{OUR_CELL}__fast.lib").unlink()
    assert compare.main(["--liberty-dir", str(ours), "--cells", OUR_CELL, "--kit-dir", str(kit)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"cannot read Liberty file {ours / f'{OUR_CELL}__fast.lib'}" in captured.err


def test_command_fails_on_a_garbled_file(folder, capsys):
    ours, kit = corner_folders(folder)
    path = kit / "sg13g2_stdcell_slow_1p08V_125C.lib"
    path.write_text(path.read_text()[:1000])
    assert compare.main(["--liberty-dir", str(ours), "--cells", OUR_CELL, "--kit-dir", str(kit)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{path}: liberty-parser cannot read it: the file ends early near line" in captured.err


def test_command_fails_on_a_corner_mismatch(folder, capsys):
    ours, kit = corner_folders(folder)
    (ours / f"{OUR_CELL}__fast.lib").write_text(OURS.read_text())
    assert compare.main(["--liberty-dir", str(ours), "--cells", OUR_CELL, "--kit-dir", str(kit)]) == 1
    assert (f"{OUR_CELL}__fast.lib is at 1.2 V and 25 C, but {kit / 'sg13g2_stdcell_fast_1p32V_m40C.lib'} "
            f"at 1.32 V and -40 C") in capsys.readouterr().err


def test_command_names_the_kit_folder_by_pdk_root(folder, capsys, monkeypatch):
    ours, kit = corner_folders(folder)
    root = folder / "root"
    shutil.copytree(kit, root / compare.KIT_LIBERTY)
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert compare.main(["--liberty-dir", str(ours), "--cells", OUR_CELL]) == 0
    first = capsys.readouterr().out.splitlines()[0]
    assert first.endswith("sg13g2_stdcell_fast_1p32V_m40C.lib in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib.")


def test_command_fails_without_the_kit(folder, capsys, monkeypatch):
    ours, _ = corner_folders(folder)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert compare.main(["--liberty-dir", str(ours), "--cells", OUR_CELL]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_kit_figure_of_zero_gives_no_ratio(folder, capsys):
    ours, kit = corner_folders(folder)
    for path in kit.iterdir():
        path.write_text(path.read_text().replace("capacitance : 0.00277;", "capacitance : 0;"))
    assert compare.main(["--liberty-dir", str(ours), "--cells", OUR_CELL, "--kit-dir", str(kit)]) == 0
    assert "| CLK capacitance | fF | 0 | 2.100 (none, kit figure 0) |" in capsys.readouterr().out
