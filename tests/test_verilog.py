import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, fresh_folder
from knitshift import template as cell_template
from knitshift import views
from knitshift.liberty_files import (LibertyError, attribute, interpolate, one_group, parse_liberty, read_liberty,
                                     table, timings)

DFF = CASES / "kn_example_dff_1.lib"
DFFN = CASES / "kn_example_dffn_1.lib"
COMBINATIONAL = CASES / "kn_example_comb.lib"


@pytest.fixture
def folder(request):
    return fresh_folder(request, "tests-verilog")


def generate(cell, liberty_path, out):
    return views.main(["verilog", "--cell", cell, "--liberty", str(liberty_path), "--out", str(out)])


def model_text(folder, cell, liberty_path):
    out = folder / f"{cell}.v"
    assert generate(cell, liberty_path, out) == 0
    return out.read_text()


def pin_of(library, cell, pin):
    return one_group(one_group(library, "cell", cell), "pin", pin)


def dff_table(kind="cell_rise"):
    timing = timings(pin_of(read_liberty(DFF), "kn_example_dff_1", "Q"), "rising_edge")[0]
    return table(timing, kind)


def library_with_table(values, index_1="0.02, 0.1", index_2="0.001, 0.011"):
    rows = ", \\\n".join(f'"{row}"' for row in values)
    return parse_liberty(
        "library (test) {\n"
        "  lu_table_template (delay) {\n"
        "    variable_1 : input_net_transition;\n"
        "    variable_2 : total_output_net_capacitance;\n"
        "  }\n"
        "  cell (kn_example_1) {\n"
        "    pin (Y) {\n"
        "      timing () {\n"
        "        cell_rise (delay) {\n"
        f'          index_1 ("{index_1}");\n'
        f'          index_2 ("{index_2}");\n'
        f"          values ( \\\n{rows} \\\n          );\n"
        "        }\n"
        "      }\n"
        "    }\n"
        "  }\n"
        "}\n", "test.lib")


def table_of(library):
    return table(pin_of(library, "kn_example_1", "Y").get_groups("timing")[0], "cell_rise")


# Reader

def test_table_round_trip():
    table = dff_table()
    assert table.variables == ["input_net_transition", "total_output_net_capacitance"]
    assert table.index_1 == [0.02, 0.1]
    assert table.index_2 == [0.001, 0.011]
    assert table.values == [[0.10, 0.20], [0.14, 0.30]]

    # Numbers as a writer prints them come back unchanged
    written = [[0.123456789, -0.0375], [1.5e-05, 2.25e+01]]
    table = table_of(library_with_table([", ".join(repr(value) for value in row) for row in written]))
    assert table.values == written


def test_one_dimensional_table():
    clock = pin_of(read_liberty(DFF), "kn_example_dff_1", "CLK")
    width = table(timings(clock, "min_pulse_width")[0], "rise_constraint")
    assert width.variables == ["constrained_pin_transition"]
    assert (width.index_1, width.index_2, width.values) == ([0.02, 0.1], [], [[0.06, 0.10]])
    assert interpolate(width, 0.05) == pytest.approx(0.075, abs=1e-12)


def test_library_structure():
    library = parse_liberty(
        "/* header */ library (lib) {\n"
        '  comment : "a /* in a string";\n'
        "  time_unit : \"1ns\" ;\n"
        "  nom_voltage : 1.2e0;\n"
        "  wire_load (\"0_1k\") {\n"
        "    fanout_length (1, 6.43);\n"
        "    fanout_length (5, 38.56);\n"
        "  }\n"
        '  cell (c) { pin (A[3:0]) { function : "long \\\n'
        'name"; } }\n'
        "}\n", "lib.lib")
    assert (library.group_name, library.args) == ("library", ["lib"])
    assert attribute(library, "comment") == "a /* in a string"
    assert attribute(library, "time_unit") == "1ns"
    assert attribute(library, "nom_voltage") == 1.2
    wire_load = library.get_groups("wire_load")[0]
    assert wire_load.get_attributes("fanout_length") == [[1, 6.43], [5, 38.56]]
    pin = library.get_groups("cell")[0].groups[0]
    assert (str(pin.args[0]), attribute(pin, "function")) == ("A[3:0]", "long name")
    assert pin.where == "lib.lib: cell c, pin A[3:0]"


@pytest.mark.xfail(strict=True, reason="project:liberty:digit_name")
def test_name_that_starts_with_a_digit():
    # The kit's Liberty names its wire loads 0_1k, 0_5k, 1k and so on, unquoted
    library = parse_liberty("library (lib) { wire_load_from_area (0, 635, 0_1k); }", "lib.lib")
    assert library.get_attributes("wire_load_from_area") == [[0, 635, "0_1k"]]


def test_kit_liberty():
    path = cell_template.kit_root() / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    cell = one_group(read_liberty(path), "cell", "sg13g2_dfrbpq_1")
    assert [str(pin.args[0]) for pin in cell.get_groups("pin")] == ["Q", "CLK", "D", "RESET_B"]
    rise = table(timings(one_group(cell, "pin", "Q"), "rising_edge")[0], "cell_rise")
    assert len(rise.values) == 7 and all(len(row) == 7 for row in rise.values)
    assert rise.values[0][:3] == [0.156308, 0.221619, 0.264884]
    assert attribute(cell.get_groups("ff")[0], "clocked_on") == "CLK"


# Interpolation

def test_interpolation_at_points():
    delay = dff_table()
    for i, x in enumerate(delay.index_1):
        for j, y in enumerate(delay.index_2):
            assert interpolate(delay, x, y) == pytest.approx(delay.values[i][j], abs=1e-12)


def test_interpolation_between_points():
    # At (0.05 ns, 0.005 pF) the weights are 0.375 along the slew and 0.4 along the load:
    # 0.625 x 0.6 x 0.10 + 0.625 x 0.4 x 0.20 + 0.375 x 0.6 x 0.14 + 0.375 x 0.4 x 0.30 = 0.164 ns
    assert interpolate(dff_table(), 0.05, 0.005) == pytest.approx(0.164, abs=1e-12)
    assert interpolate(dff_table("cell_fall"), 0.05, 0.005) == pytest.approx(0.133, abs=1e-12)


@pytest.mark.parametrize("x, y, expected", [
    (0.0, 0.0, 0.10),
    (1.0, 1.0, 0.30),
    (0.0, 1.0, 0.20),
    (1.0, 0.0, 0.14),
    (0.1 + 1e-9, 0.001 - 1e-9, 0.14),
    (0.02 - 1e-9, 0.011 + 1e-9, 0.20),
])
def test_clamping(x, y, expected):
    assert interpolate(dff_table(), x, y) == pytest.approx(expected, abs=1e-12)


def test_interpolation_on_three_points():
    delay = table_of(library_with_table(["0.1, 0.2, 0.4", "0.3, 0.4, 0.6"], index_2="0.001, 0.002, 0.004"))
    assert interpolate(delay, 0.02, 0.003) == pytest.approx(0.3, abs=1e-12)
    assert interpolate(delay, 0.1, 0.0015) == pytest.approx(0.35, abs=1e-12)


def test_specify_value_stays_in_range():
    # Six significant figures would round 0.1234567 up to 0.123457, past the table
    for value in ("0.1234567", "-0.1234567"):
        assert views._specify_value(table_of(library_with_table([f"{value}, {value}", f"{value}, {value}"]))) == value
    assert views._specify_value(table_of(library_with_table(["0.1, 0.2", "0.3, 0.4"]))) == "0.215"


# Models

def test_flip_flop_model(folder):
    text = model_text(folder, "kn_example_dff_1", DFF)
    lines = text.splitlines()
    assert lines[0] == "// Generated by `python -m knitshift.views verilog` from kn_example_dff_1.lib. Do not edit."
    assert lines[2] == "`timescale 1ns/1ps"
    assert "module kn_example_dff_1 (D, CLK, Q);\n  input D;\n  input CLK;\n  output Q;\n" in text
    assert "  always @(posedge delayed_CLK)\n    IQ <= delayed_D;\n" in text
    assert "  assign Q = IQ;\n" in text
    assert "VDD" not in text and "VSS" not in text and "initial" not in text

    # Hand figures of the 2 x 2 tables at 0.05 ns and 0.005 pF
    specify = text[text.index("  specify\n"):text.index("  endspecify\n")]
    assert specify.splitlines()[1:] == [
        "    (posedge CLK => (Q : D)) = (0.164, 0.133);",
        "    $setuphold (posedge CLK, posedge D, -0.015, 0.05, , , , delayed_CLK, delayed_D);",
        "    $setuphold (posedge CLK, negedge D, 0.035, -0.02, , , , delayed_CLK, delayed_D);",
        "    $width (posedge CLK, 0.075);",
        "    $width (negedge CLK, 0.0775);",
    ]

    assert model_text(folder, "kn_example_dff_1", DFF) == text


def test_falling_edge_model(folder):
    text = model_text(folder, "kn_example_dffn_1", DFFN)
    assert "module kn_example_dffn_1 (D, CLK_N, Q);" in text
    assert "  always @(negedge delayed_CLK_N)\n    IQ <= delayed_D;\n" in text

    # The delay tables start at 0.1 ns and 0.01 pF, so the model takes their first entries
    assert "    (negedge CLK_N => (Q : D)) = (0.15, 0.12);" in text
    assert "    $setuphold (negedge CLK_N, posedge D, -0.015, 0.05, , , , delayed_CLK_N, delayed_D);" in text
    assert "    $width (posedge CLK_N, 0.075);\n    $width (negedge CLK_N, 0.0775);" in text


def test_zero_delay(folder):
    liberty_path = folder / "kn_example_dff_1.lib"
    liberty_path.write_text(DFF.read_text().replace('"0.10, 0.20", \\\n            "0.14, 0.30"',
                                                    '"0.0, 0.0", \\\n            "0.0, 0.0"', 1))
    assert "    (posedge CLK => (Q : D)) = (0, 0.133);" in model_text(folder, "kn_example_dff_1", liberty_path)


def test_inverted_state_output(folder):
    liberty_path = folder / "kn_example_dff_1.lib"
    liberty_path.write_text(DFF.read_text().replace('function : "IQ";', 'function : "IQN";'))
    text = model_text(folder, "kn_example_dff_1", liberty_path)
    assert "  reg IQ;\n  wire IQN;\n" in text
    assert "  assign IQN = ~IQ;\n" in text and "  assign Q = IQN;\n" in text


def test_combinational_models(folder):
    xor = model_text(folder, "kn_example_xor2_1", COMBINATIONAL)
    assert "  assign X = (A ^ B);\n" in xor
    assert "reg" not in xor and "setuphold" not in xor
    specify = xor[xor.index("  specify\n"):xor.index("  endspecify\n")]
    assert specify.splitlines()[1:] == [
        "    if (~B) (A => X) = (0.0635, 0.0535);",
        "    ifnone (A => X) = (0.0735, 0.0635);",
        "    if (B) (A => X) = (0.0835, 0.0735);",
        "    (B => X) = (0.0735, 0.0635);",
    ]
    mux = model_text(folder, "kn_example_mux2clk_1", COMBINATIONAL)
    assert "module kn_example_mux2clk_1 (A0, A1, CLK, X);" in mux
    assert "  assign X = ((A0 & ~CLK) | (A1 & CLK));\n" in mux
    inverter = model_text(folder, "kn_example_clkinv_4", COMBINATIONAL)
    assert "  assign Y = ~A;\n" in inverter
    assert "    (A => Y) = (0.03175, 0.03175);\n" in inverter


@pytest.mark.parametrize("function, expected", [
    ("A+B^C*D", "(A | ((B ^ C) & D))"),
    ("!A^B", "(~A ^ B)"),
    ("!(A|B)&C", "(~(A | B) & C)"),
    ("A*B+C", "((A & B) | C)"),
    ("A^B^C", "((A ^ B) ^ C)"),
])
def test_function_precedence(function, expected):
    assert views.translate_function(function, {name: name for name in "ABCD"}, "test") == expected


@pytest.mark.parametrize("function, message", [
    ("A'", "operator \"'\" is not translated"),
    ("A B", "juxtaposition"),
    ("A (B)", "juxtaposition"),
    ("A @ B", "operator '@' is not translated"),
    ("1", "constant '1' is not translated"),
    ("(A+B", "a bracket is not closed"),
    ("A+B)", "a closing bracket has no opening one"),
    ("A+", "it ends early"),
    ("A+E", "E is not one of A, B"),
])
def test_refused_functions(function, message):
    with pytest.raises(views.ViewError, match=re.escape(message)):
        views.translate_function(function, {"A": "A", "B": "B"}, "test")


# Simulation

def simulate(folder, sources, bench, specify):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    bench_path = folder / "bench.v"
    bench_path.write_text(bench)
    program = folder / "bench.vvp"
    flags = ["-g2012"] + (["-gspecify"] if specify else [])
    compiled = subprocess.run(["iverilog", *flags, "-o", str(program), *map(str, sources), str(bench_path)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return [line for line in run.stdout.splitlines() if line.startswith("Q ") or line.startswith("X ")]


FLIP_FLOP_BENCH = """`timescale 1ns/1ps
module bench;
  reg D = 0, CLOCK = {idle};
  wire Q;
  {cell} flip_flop (.D(D), .{clock}(CLOCK), .Q(Q));
  initial begin
    #1 $display("Q start %b", Q);
    D = 1;
    #1 CLOCK = {active};
    #0.1 $display("Q rise 0.1 %b", Q);
    #0.1 $display("Q rise 0.2 %b", Q);
    #0.3 D = 0;
    #0.5 CLOCK = {idle};
    #0.2 $display("Q other edge %b", Q);
    #1 CLOCK = {active};
    #0.1 $display("Q fall 0.1 %b", Q);
    #0.1 $display("Q fall 0.2 %b", Q);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("specify", [False, True], ids=["function", "specify"])
@pytest.mark.parametrize("cell, liberty_path, clock, idle, active", [
    ("kn_example_dff_1", DFF, "CLK", 0, 1),
    ("kn_example_dffn_1", DFFN, "CLK_N", 1, 0),
])
def test_flip_flop_simulation(folder, cell, liberty_path, clock, idle, active, specify):
    model = folder / f"{cell}.v"
    assert generate(cell, liberty_path, model) == 0
    bench = FLIP_FLOP_BENCH.format(cell=cell, clock=clock, idle=idle, active=active)
    output = simulate(folder, [model], bench, specify)

    # Clock to Q is 0.164 ns rising and 0.133 ns falling on the rising-edge cell, and
    # 0.15 ns and 0.12 ns on the falling-edge one, so Q moves between 0.1 and 0.2 ns
    moved = "x" if specify else "1"
    held = "1" if specify else "0"
    assert output == ["Q start x", f"Q rise 0.1 {moved}", "Q rise 0.2 1", "Q other edge 1",
                      f"Q fall 0.1 {held}", "Q fall 0.2 0"]


def test_combinational_simulation(folder):
    models = []
    for cell in ("kn_example_xor2_1", "kn_example_mux2clk_1"):
        models.append(folder / f"{cell}.v")
        assert generate(cell, COMBINATIONAL, models[-1]) == 0
    bench = """`timescale 1ns/1ps
module bench;
  reg A = 0, B = 0, C = 0;
  wire XOR, MUX;
  integer code;
  kn_example_xor2_1 xor_cell (.A(A), .B(B), .X(XOR));
  kn_example_mux2clk_1 mux_cell (.A0(A), .A1(B), .CLK(C), .X(MUX));
  initial begin
    for (code = 0; code < 8; code = code + 1) begin
      {C, B, A} = code;
      #1 $display("X %0d %b %b", code, XOR, MUX);
    end
    $finish;
  end
endmodule
"""
    output = simulate(folder, models, bench, True)
    expected = []
    for code in range(8):
        a, b, c = code & 1, code >> 1 & 1, code >> 2 & 1
        expected.append(f"X {code} {a ^ b} {b if c else a}")
    assert output == expected


# Refused inputs

def remove_hold(text):
    start = text.index("      timing () {\n        related_pin : \"CLK\";\n        sdf_edges : both_edges;\n"
                       "        timing_type : hold_rising;")
    end = text.index("      timing () {", start + 1)
    return text[:start] + text[end:]


def duplicate_clock_arc(text):
    start = text.index("      timing () {\n        related_pin : \"CLK\";\n        sdf_edges : start_edge;")
    end = text.index("      internal_power () {", start)
    return text[:end] + text[start:end] + text[end:]


def replace_once(old, new):
    def spoil(text):
        assert old in text
        return text.replace(old, new, 1)
    return spoil


DFF_TEXT = DFF.read_text()

BAD_LIBERTY = {
    "missing cell": ("kn_example_nope_1", None, "no cell kn_example_nope_1 (cells: kn_example_dff_1)"),
    "missing delay table": (None, replace_once("cell_fall (TIMING_DELAY_2x2)", "fall_power (TIMING_DELAY_2x2)"),
                            "pin Q, rising_edge timing from CLK has no cell_fall table"),
    "missing constraint table": (None, replace_once("fall_constraint (CONSTRAINT_2x2)",
                                                    "fall_power (CONSTRAINT_2x2)"),
                                 "pin D, hold_rising timing from CLK has no fall_constraint table"),
    "unterminated group": (None, lambda text: text.rstrip().removesuffix("}"),
                           "liberty-parser cannot read it: the file ends early near line"),
    "value not a number": (None, replace_once('"0.14, 0.30"', '"0.14, 0.3O"'),
                           "pin Q, rising_edge timing from CLK, cell_rise: values has '0.3O', which is not a number"),
    "index not a number": (None, replace_once('index_2 ("0.001, 0.011");\n          values ( \\\n            "0.10',
                                              'index_2 ("0.001, 0..011");\n          values ( \\\n            "0.10'),
                           "index_2 has '0..011', which is not a number"),
    "unterminated comment": (None, lambda text: text + "/* end", "comment is not closed"),
    "unterminated string": (None, replace_once('function : "IQ";', 'function : "IQ;'),
                            "liberty-parser cannot read it: expected '(' | ':', found ';' near line"),
    "backslash inside a line": (None, replace_once('values ( \\\n            "0.10', 'values ( \\ "0.10'),
                                """cell_rise: values has '\\\\"0.10', which is not a number"""),
    "missing semicolon": (None, replace_once("area : 9.0720;", "area : 9.0720"), "expected ';' in area"),
    "attribute twice": (None, replace_once("area : 9.0720;", "area : 9.0720;\n    area : 9.1;"),
                        "cell kn_example_dff_1 has area twice"),
    "short row": (None, replace_once('"0.14, 0.30"', '"0.14"'), "values are 2 rows (2 x 1 numbers), not 2 rows of 2"),
    "missing row": (None, replace_once('"0.10, 0.20", \\\n            "0.14, 0.30"', '"0.10, 0.20"'),
                    "values are 1 rows"),
    "falling index": (None, replace_once('index_2 ("0.001, 0.011");\n          values ( \\\n            "0.10',
                                         'index_2 ("0.011, 0.001");\n          values ( \\\n            "0.10'),
                      "cell_rise: index_2 does not rise strictly"),
    "undefined template": (None, replace_once("cell_rise (TIMING_DELAY_2x2)", "cell_rise (TIMING_DELAY_9x9)"),
                           "cell_rise uses template TIMING_DELAY_9x9, which the library does not define"),
    "unknown operator": (None, replace_once('function : "IQ";', "function : \"IQ'\";"),
                         "cannot translate function \"IQ'\": operator \"'\" is not translated"),
    "unknown name in function": (None, replace_once('function : "IQ";', 'function : "IQX";'),
                                 "IQX is not one of D, CLK, IQ, IQN"),
    "setup without hold": (None, remove_hold, "pin D has setup but no hold against CLK"),
    "setup on the other edge": (None, replace_once("timing_type : setup_rising;", "timing_type : setup_falling;"),
                                "pin D, setup_falling timing from CLK, but the ff is clocked on CLK"),
    "arc given twice": (None, duplicate_clock_arc, "arc from CLK to Q is given twice"),
    "condition on a clock arc": (None, replace_once("timing_type : rising_edge;",
                                                    'timing_type : rising_edge;\n        when : "D";'),
                                 "a condition on a clock arc is not modelled"),
    "negative delay": (None, replace_once('"0.10, 0.20", \\\n            "0.14, 0.30"',
                                          '"-0.001, -0.001", \\\n            "-0.001, -0.001"'),
                       "cell_rise is -0.001 ns at the specify point, below zero"),
    "ff with clear": (None, replace_once('next_state : "D";', 'next_state : "D";\n      clear : "!D";'),
                      "has clear, but the model carries only next_state and clocked_on"),
    "clock edge mismatch": (None, replace_once('clocked_on : "CLK";', 'clocked_on : "!CLK";'),
                            "rising_edge timing from CLK, but the ff is clocked on !CLK"),
    "clock that is no pin": (None, replace_once('clocked_on : "CLK";', 'clocked_on : "CLK*D";'),
                             "clocked_on 'CLK*D' is not one input pin or its inverse"),
    "unknown check": (None, replace_once("timing_type : hold_rising;", "timing_type : recovery_rising;"),
                      "pin D, recovery_rising timing from CLK: the model has no recovery_rising check"),
    "inout pin": (None, replace_once('direction : "output";', 'direction : "inout";'),
                  "pin Q has direction inout, not input or output"),
    "latch group": (None, replace_once("    ff (IQ,IQN) {", '    latch (IL,ILN) {\n      data_in : "D";\n    }\n'
                                       "    ff (IQ,IQN) {"),
                    "cell kn_example_dff_1 has a latch group, which the model cannot carry"),
    "output without function": (None, replace_once('function : "IQ";', ""), "output pin Q has no function"),
    "table variable without specify point": (
        None, replace_once("input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                           "input_net_transition;\n    variable_2 : output_net_length;"),
        "table variable output_net_length has no specify point"),
}


# liberty-parser 0.0.29 reads these two files without an error, so the model is written.
# signoff/pending lists both.
ACCEPTED_BY_THE_PARSER = {"missing semicolon": "project:liberty:missing_semicolon",
                          "unterminated comment": "project:liberty:unterminated_comment"}


@pytest.mark.parametrize("cell, spoil, message", [
    pytest.param(*case, id=name, marks=[pytest.mark.xfail(strict=True, reason=ACCEPTED_BY_THE_PARSER[name])]
                 if name in ACCEPTED_BY_THE_PARSER else []) for name, case in BAD_LIBERTY.items()])
def test_bad_liberty(folder, capsys, cell, spoil, message):
    liberty_path = folder / "kn_example_dff_1.lib"
    liberty_path.write_text(spoil(DFF_TEXT) if spoil else DFF_TEXT)
    out = folder / "model.v"

    # A model of an earlier run must not survive a failed one
    out.write_text("stale\n")
    assert generate(cell or "kn_example_dff_1", liberty_path, out) == 1
    error = capsys.readouterr().err
    assert message in error
    assert "kn_example_dff_1.lib" in error
    assert not out.exists()
    assert list(folder.iterdir()) == [liberty_path]


def test_errors_name_the_file_and_the_group(folder):
    liberty_path = folder / "kn_example_dff_1.lib"
    liberty_path.write_text(DFF_TEXT.replace('"0.14, 0.30"', '"0.14, 0.3O"', 1))
    output = pin_of(read_liberty(liberty_path), "kn_example_dff_1", "Q")
    with pytest.raises(LibertyError) as error:
        table(timings(output, "rising_edge")[0], "cell_rise")
    assert str(error.value).startswith(f"{liberty_path}: cell kn_example_dff_1, pin Q, rising_edge timing from CLK, "
                                       f"cell_rise: ")


@pytest.mark.parametrize("text, message", [
    ("", "the file ends early near line 1"),
    ("/* only a comment */\n", "the file ends early"),
    (DFF_TEXT + DFF_TEXT, "holds 2 top-level groups, not one library"),
    (DFF_TEXT.replace("library (kn_example_typ)", "cell (kn_example_typ)", 1), "file starts with 'cell'"),
    (DFF_TEXT[:len(DFF_TEXT) // 2], "the file ends early near line"),
], ids=["empty", "comment only", "two libraries", "no library group", "cut in half"])
def test_garbled_file(folder, capsys, text, message):
    liberty_path = folder / "kn_example_dff_1.lib"
    liberty_path.write_text(text)
    assert generate("kn_example_dff_1", liberty_path, folder / "model.v") == 1
    error = capsys.readouterr().err
    assert f"{liberty_path}" in error and message in error
    assert not (folder / "model.v").exists()


def test_file_that_is_not_text(folder, capsys):
    liberty_path = folder / "kn_example_dff_1.lib"
    liberty_path.write_bytes(b"library (\xff\xfe) {}\n")
    assert generate("kn_example_dff_1", liberty_path, folder / "model.v") == 1
    assert f"Liberty file {liberty_path} is not a text file" in capsys.readouterr().err


def test_missing_liberty(folder, capsys):
    out = folder / "model.v"
    assert generate("kn_example_dff_1", folder / "nothing.lib", out) == 1
    assert "cannot read Liberty file" in capsys.readouterr().err
    assert not out.exists()


def test_output_outside_build(tmp_path, capsys):
    for out in [tmp_path / "kn_example_dff_1.v", views.BUILD / ".." / "verilog" / "kn_example_dff_1.v"]:
        assert generate("kn_example_dff_1", DFF, out) == 1
        assert "generators write under" in capsys.readouterr().err
        assert not out.exists()


def test_command_line(folder, tmp_path):
    command = [sys.executable, "-m", "knitshift.views", "verilog", "--cell", "kn_example_dff_1", "--liberty", str(DFF)]
    good = subprocess.run(command + ["--out", str(folder / "kn_example_dff_1.v")], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert (folder / "kn_example_dff_1.v").read_text().startswith("// Generated by")
    outside = subprocess.run(command + ["--out", str(tmp_path / "kn_example_dff_1.v")], capture_output=True, text=True)
    assert outside.returncode != 0
    assert "under" in outside.stderr and not (tmp_path / "kn_example_dff_1.v").exists()
