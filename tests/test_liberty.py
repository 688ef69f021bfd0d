import functools
import itertools
import math
import os
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import LibertyParserError, parse_multi_liberty
from liberty.types import EscapedString

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "whisk_sc8t"
VIEWS = ROOT / "libs" / LIBRARY
CASES = ROOT / "tests" / "cases" / "liberty"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
TYPICAL = "tt_025C_1v80"
SITE = (0.46, 2.72)             # unithd, um
ENTRY = (1, 1)                  # slew and load index of the Verilog path delays
DELAY_TOLERANCE = 5e-5          # ns, the models print four decimals
TABLE_SIZE = 5
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

UNITS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
)
FIGURES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_voltage",
    "nom_temperature",
)


class LibertyError(Exception):
    pass


# CELL TABLE

# Errors inside the script are caught, because tclsh reading from a pipe
# reports them and still exits with 0.
TABLE_SCRIPT = r"""
if {[catch {
    source cells/cells.tcl
    dict for {name cell} $cells {
        foreach key {function class peer} {
            puts [join [list $name $key [dict get $cell $key]] \t]
        }
        foreach key {inputs outputs domains} {
            puts [join [list $name $key [join [dict get $cell $key] " "]] \t]
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
"""


@functools.cache
def cell_table():
    result = subprocess.run(["tclsh"], input=TABLE_SCRIPT, cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode:
        raise LibertyError(f"cells/cells.tcl: {result.stderr.strip()}")
    table = {}
    for line in result.stdout.splitlines():
        name, key, value = line.split("\t")
        table.setdefault(name, {})[key] = value
    for entry in table.values():
        for key in ("inputs", "outputs", "domains"):
            entry[key] = entry[key].split()
    return table


def short_name(name):
    return name.removeprefix(f"{LIBRARY}__")


def table_entry(name):
    entry = cell_table().get(short_name(name))
    if entry is None:
        raise LibertyError(f"{name} is not in cells/cells.tcl")
    return entry


# The Liberty files here are the static domain's; the domino cells have a
# LEF too, and a domino Liberty of their own
def expected_cells():
    names = sorted(path.stem for path in (VIEWS / "lef").glob(f"{LIBRARY}__*.lef"))
    return [name for name in names if "static" in table_entry(name)["domains"]]


CELLS = expected_cells()


def static_cells():
    return [name for name in CELLS if "static" in table_entry(name)["domains"]]


# LIBERTY READING

def our_liberty(corner):
    return VIEWS / "lib" / f"{LIBRARY}__{corner}.lib"


def kit_liberty(corner, kit="sky130A"):
    return (PDK_ROOT / kit / "libs.ref" / "sky130_fd_sc_hd" / "lib"
            / f"sky130_fd_sc_hd__{corner}.lib")


def parse(text, source):
    groups = parse_multi_liberty(text)
    if len(groups) != 1 or groups[0].group_name != "library":
        raise LibertyError(f"{source}: {len(groups)} top groups, expected one library")
    return groups[0]


@functools.cache
def read_liberty(path):
    return parse(Path(path).read_text(), path)


def cut_cell(text, name, source):
    start = re.compile(r'^[ \t]*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name),
                       re.MULTILINE).search(text)
    if start is None:
        raise LibertyError(f"{source}: no cell {name}")

    # Braces are counted as plain text. This holds for the kit because its
    # strings and comments contain none.
    depth = 0
    for brace in re.compile(r"[{}]").finditer(text, start.end() - 1):
        depth += 1 if brace.group() == "{" else -1
        if depth == 0:
            return text[start.start():brace.end()]
    raise LibertyError(f"{source}: cell {name} is not closed")


# Only the header and the peer cells of the kit's Liberty are cut out by
# text and parsed, because a whole 13 MB file parses slowly.
def read_kit(path, peers):
    text = Path(path).read_text()
    first = re.compile(r"^[ \t]*cell\s*\(", re.MULTILINE).search(text)
    if first is None:
        raise LibertyError(f"{path}: no cell")
    pieces = [text[:first.start()]]
    pieces += [cut_cell(text, peer, path) for peer in peers]
    pieces.append("\n}\n")
    return parse("\n".join(pieces), path)


@functools.cache
def kit_library(corner):
    peers = sorted({table_entry(name)["peer"] for name in CELLS})
    return read_kit(kit_liberty(corner), tuple(peers))


# GROUP ACCESS

def text_of(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def name_of(group):
    return text_of(group.args[0])


def attribute(group, key):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise LibertyError(f"{group.group_name} {name_of(group)}: {len(values)} {key} attributes")
    return values[0]


def number(group, key):
    return float(attribute(group, key))


def quantity(value):
    if isinstance(value, list):
        figure, unit = value
        return float(figure), text_of(unit)
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([A-Za-z]+)\s*", text_of(value))
    if match is None:
        raise LibertyError(f"{value} is not a number with a unit")
    return float(match[1]), match[2]


def cell_of(library, name):
    found = [cell for cell in library.get_groups("cell") if name_of(cell) == name]
    if len(found) != 1:
        raise LibertyError(f"{len(found)} cells named {name}")
    return found[0]


def pins(cell, direction):
    return {name_of(pin): pin for pin in cell.get_groups("pin")
            if text_of(attribute(pin, "direction")) == direction}


def rows(group, key):
    return [[float(item) for item in text_of(row).split(",")] for row in attribute(group, key)]


def lookup(timing, key):
    groups = timing.get_groups(key)
    if len(groups) != 1:
        raise LibertyError(f"{len(groups)} {key} tables")
    table = groups[0]
    slews, = rows(table, "index_1")
    loads, = rows(table, "index_2")
    return slews, loads, rows(table, "values")


def arcs(cell):
    found = {}
    for output, pin in pins(cell, "output").items():
        for timing in pin.get_groups("timing"):
            found[(text_of(attribute(timing, "related_pin")), output)] = timing
    return found


def check_cell_list(library, expected):
    names = sorted(name_of(cell) for cell in library.get_groups("cell"))
    if names != sorted(expected):
        raise LibertyError(f"cells {names}, expected {sorted(expected)}")


# BOOLEAN FUNCTIONS

# Binding level of each binary operator. The cell table is evaluated by
# Tcl's expr, where & binds tighter than ^, and Liberty has it the other
# way round, so the two are read with their own levels.
LIBERTY_LEVELS = {"|": 1, "+": 1, "&": 2, "*": 2, "^": 3}
TABLE_LEVELS = {"|": 1, "^": 2, "&": 3}
CANONICAL = {"|": "|", "+": "|", "&": "&", "*": "&", "^": "^"}
PIN = re.compile(r"[A-Za-z_]\w*")


class Function:
    def __init__(self, text, levels=LIBERTY_LEVELS):
        self.text = text
        self.levels = levels
        self.tokens = re.findall(r"[A-Za-z_]\w*|\S", text)
        self.position = 0
        self.tree = self.binary(1)
        if self.peek() is not None:
            raise LibertyError(f'"{text}": unexpected "{self.peek()}"')

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise LibertyError(f'"{self.text}" ends early')
        self.position += 1
        return token

    def starts_operand(self, token):
        return token is not None and (token in ("(", "!", "0", "1") or PIN.fullmatch(token))

    def binary(self, level):
        if level > max(self.levels.values()):
            return self.unary()
        left = self.binary(level + 1)
        while True:
            token = self.peek()
            if self.levels.get(token) == level:
                self.position += 1
            elif level == self.levels["&"] and self.starts_operand(token):
                token = "&"     # operands side by side are an AND in Liberty
            else:
                return left
            left = (CANONICAL[token], left, self.binary(level + 1))

    def unary(self):
        token = self.take()
        if token == "!":
            return ("!", self.unary())
        if token == "(":
            node = self.binary(1)
            if self.take() != ")":
                raise LibertyError(f'"{self.text}": unbalanced brackets')
        elif token in ("0", "1"):
            node = ("constant", token == "1")
        elif PIN.fullmatch(token):
            node = ("pin", token)
        else:
            raise LibertyError(f'"{self.text}": unexpected "{token}"')
        while self.peek() == "'":
            self.position += 1
            node = ("!", node)
        return node

    def __call__(self, values):
        return self.evaluate(self.tree, values)

    def evaluate(self, node, values):
        kind = node[0]
        if kind == "pin":
            if node[1] not in values:
                raise LibertyError(f'"{self.text}" names {node[1]}, which has no value')
            return values[node[1]]
        if kind == "constant":
            return node[1]
        if kind == "!":
            return not self.evaluate(node[1], values)
        left = self.evaluate(node[1], values)
        right = self.evaluate(node[2], values)
        return {"|": left or right, "&": left and right, "^": left != right}[kind]


def truth_table(function, inputs, held=None):
    return [function({**(held or {}), **dict(zip(inputs, vector))})
            for vector in itertools.product((False, True), repeat=len(inputs))]


def unateness(function, inputs, pin):
    others = [other for other in inputs if other != pin]
    changes = set()
    for vector in itertools.product((False, True), repeat=len(others)):
        values = dict(zip(others, vector))
        low = function({**values, pin: False})
        high = function({**values, pin: True})
        if low != high:
            changes.add("rise" if high else "fall")
    if changes == {"rise", "fall"}:
        return "non_unate"
    if changes == {"rise"}:
        return "positive_unate"
    if changes == {"fall"}:
        return "negative_unate"
    raise LibertyError(f'"{function.text}" does not depend on {pin}')


def table_functions(entry):
    functions = {}
    for part in entry["function"].split(","):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.+?)\s*", part)
        if match is None:
            raise LibertyError(f'cannot read function "{entry["function"]}"')
        functions[match[1]] = Function(match[2], TABLE_LEVELS)
    return functions


def liberty_functions(cell):
    return {name_of(pin): Function(text_of(pin["function"]))
            for pin in cell.get_groups("pin") if "function" in pin}


def compare_functions(source, ours, reference, inputs, held=None):
    if sorted(ours) != sorted(reference):
        raise LibertyError(f"{source}: outputs {sorted(ours)}, expected {sorted(reference)}")
    for output, function in ours.items():
        if truth_table(function, inputs, held) != truth_table(reference[output], inputs, held):
            raise LibertyError(f'{source}: {output} = "{function.text}" differs from '
                               f'"{reference[output].text}"')


def check_table_function(cell):
    entry = table_entry(name_of(cell))
    compare_functions(name_of(cell), liberty_functions(cell), table_functions(entry),
                      entry["inputs"])


# A domino gate's peer is the static gate of its logic, so the two are
# compared with CLK held high, which is the evaluate phase.
def check_peer_function(cell, peer):
    entry = table_entry(name_of(cell))
    held = {"CLK": True} if entry["class"] == "domino" else {}
    inputs = [pin for pin in entry["inputs"] if pin not in held]
    compare_functions(name_of(cell), liberty_functions(cell), liberty_functions(peer),
                      inputs, held)


# LEF AND VERILOG

def read_lef(name):
    text = (VIEWS / "lef" / f"{name}.lef").read_text()
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    site = re.search(r"^\s*SITE\s+(\w+)\s*;", text, re.MULTILINE)
    if size is None or site is None:
        raise LibertyError(f"{name}.lef: no SIZE or SITE line")
    return float(size[1]), float(size[2]), site[1]


ARROWS = {"-": "negative_unate", "+": "positive_unate", "": "non_unate"}
PATH_DELAY = re.compile(
    r"\(\s*(\w+)\s*([-+]?)=>\s*(\w+)\s*\)\s*=\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*;")
ENTRY_NOTE = re.compile(r"input slew (\S+) ns and load (\S+) pF")


def model_path(name):
    return VIEWS / "verilog" / "static" / f"{name}.v"


def read_model(path):
    text = Path(path).read_text()
    paths = [(related, ARROWS[sign], output, float(rise), float(fall))
             for related, sign, output, rise, fall in PATH_DELAY.findall(text)]
    note = ENTRY_NOTE.search(text)
    if not paths or note is None:
        raise LibertyError(f"{path}: no path delays or no note of their entry")
    return {"paths": paths, "slew": float(note[1]), "load": float(note[2])}


def delay_mismatches(model, cell, entry=ENTRY, swapped=False):
    row, column = entry
    liberty_arcs = arcs(cell)
    modelled = {(related, output) for related, _, output, _, _ in model["paths"]}
    errors = []
    if modelled != set(liberty_arcs):
        errors.append(f"paths {sorted(modelled)}, Liberty arcs {sorted(liberty_arcs)}")

    for related, sense, output, rise, fall in model["paths"]:
        timing = liberty_arcs.get((related, output))
        if timing is None:
            continue
        if sense != text_of(attribute(timing, "timing_sense")):
            errors.append(f"{related} to {output}: arrow {sense}, Liberty "
                          f"{text_of(attribute(timing, 'timing_sense'))}")
        expected = [lookup(timing, key)[2][row][column] for key in ("cell_rise", "cell_fall")]
        if swapped:
            expected.reverse()
        for edge, value, reference in zip(("rise", "fall"), (rise, fall), expected):
            if abs(value - reference) > DELAY_TOLERANCE:
                errors.append(f"{related} to {output} {edge}: {value} ns, Liberty {reference} ns")
    return errors


# LIBRARY CONTENTS

@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_lists_library_cells(corner):
    assert CELLS
    check_cell_list(read_liberty(our_liberty(corner)), CELLS)


@pytest.mark.parametrize("corner", CORNERS)
def test_units_match_kit(corner):
    ours = read_liberty(our_liberty(corner))
    kit = kit_library(corner)
    for key in UNITS:
        figure, unit = quantity(attribute(ours, key))
        kit_figure, kit_unit = quantity(attribute(kit, key))
        assert unit == kit_unit and math.isclose(figure, kit_figure), key


@pytest.mark.parametrize("corner", CORNERS)
def test_thresholds_match_kit(corner):
    ours = read_liberty(our_liberty(corner))
    kit = kit_library(corner)
    for key in FIGURES:
        assert math.isclose(number(ours, key), number(kit, key)), key


# FUNCTIONS

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_function_matches_table(corner, name):
    check_table_function(cell_of(read_liberty(our_liberty(corner)), name))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_function_matches_peer(corner, name):
    cell = cell_of(read_liberty(our_liberty(corner)), name)
    peer = cell_of(kit_library(corner), table_entry(name)["peer"])
    check_peer_function(cell, peer)


def test_liberty_operators():
    inputs = ["A", "B", "C"]
    reference = Function("(!A) | (B & C)")
    for text in ("A' + B*C", "!A | B C", "(!A) + (B & C)"):
        assert truth_table(Function(text), inputs) == truth_table(reference, inputs), text
    assert truth_table(Function("!(A ^ B)"), inputs) != truth_table(Function("A ^ B"), inputs)


def test_precedence_differs_from_table():
    inputs = ["A", "B", "C"]
    liberty = Function("A & B ^ C")
    table = Function("A & B ^ C", TABLE_LEVELS)
    assert truth_table(liberty, inputs) == truth_table(Function("A & (B ^ C)"), inputs)
    assert truth_table(table, inputs) == truth_table(Function("(A & B) ^ C"), inputs)


@pytest.mark.parametrize("text", ["(A & B", "A & ", "A # B", "A B)"])
def test_garbled_function_fails(text):
    with pytest.raises(LibertyError):
        Function(text)


# AREA

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_area_is_whole_sites(corner, name):
    width, height, site = read_lef(name)
    assert site == "unithd"
    assert math.isclose(height, SITE[1], abs_tol=1e-6)
    sites = width / SITE[0]
    assert abs(sites - round(sites)) < 1e-6, f"{width} um is not a whole number of sites"

    area = number(cell_of(read_liberty(our_liberty(corner)), name), "area")
    assert abs(area - round(sites) * SITE[0] * SITE[1]) <= 1e-4


# PINS AND TIMING

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_inputs_have_capacitance(corner, name):
    cell = cell_of(read_liberty(our_liberty(corner)), name)
    inputs = pins(cell, "input")
    assert sorted(inputs) == sorted(table_entry(name)["inputs"])
    for pin_name, pin in inputs.items():
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert number(pin, key) > 0, f"{pin_name} {key}"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_one_arc_per_input(corner, name):
    cell = cell_of(read_liberty(our_liberty(corner)), name)
    entry = table_entry(name)
    functions = table_functions(entry)
    outputs = pins(cell, "output")
    assert sorted(outputs) == sorted(entry["outputs"])

    for output, pin in outputs.items():
        timings = pin.get_groups("timing")
        related = sorted(text_of(attribute(timing, "related_pin")) for timing in timings)
        assert related == sorted(entry["inputs"]), output
        for timing in timings:
            input_pin = text_of(attribute(timing, "related_pin"))
            expected = unateness(functions[output], entry["inputs"], input_pin)
            assert text_of(attribute(timing, "timing_sense")) == expected, f"{input_pin} to {output}"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_timing_tables_are_5x5(corner, name):
    cell = cell_of(read_liberty(our_liberty(corner)), name)
    for (related, output), timing in arcs(cell).items():
        for key in TABLES:
            slews, loads, values = lookup(timing, key)
            label = f"{related} to {output} {key}"
            assert len(slews) == TABLE_SIZE and len(loads) == TABLE_SIZE, label
            assert all(a < b for a, b in itertools.pairwise(slews)), label
            assert all(a < b for a, b in itertools.pairwise(loads)), label
            assert len(values) == TABLE_SIZE, label
            assert all(len(row) == TABLE_SIZE for row in values), label


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_max_capacitance_is_last_load(corner, name):
    cell = cell_of(read_liberty(our_liberty(corner)), name)
    for output, pin in pins(cell, "output").items():
        limit = number(pin, "max_capacitance")
        for timing in pin.get_groups("timing"):
            for key in TABLES:
                _, loads, _ = lookup(timing, key)
                assert math.isclose(limit, loads[-1]), f"{output} {key}"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_max_transition_is_last_slew(corner, name):
    cell = cell_of(read_liberty(our_liberty(corner)), name)
    inputs = pins(cell, "input")
    for (related, output), timing in arcs(cell).items():
        limit = number(inputs[related], "max_transition")
        for key in TABLES:
            slews, _, _ = lookup(timing, key)
            assert math.isclose(limit, slews[-1]), f"{related} to {output} {key}"


# INPUT ENERGY

# Every assignment of the other inputs under which the pin moves no output
def still_vectors(entry, pin):
    functions = table_functions(entry)
    others = [other for other in entry["inputs"] if other != pin]
    found = []
    for vector in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, vector))
        if all(function({**values, pin: False}) == function({**values, pin: True})
               for function in functions.values()):
            found.append(values)
    return found


def when_vector(text, pins):
    vector = {}
    for term in text.replace(" ", "").split("&"):
        match = re.fullmatch(r"(!?)([A-Za-z_]\w*)", term)
        if match is None or match[2] not in pins or match[2] in vector:
            raise LibertyError(f'when "{text}": cannot read "{term}"')
        vector[match[2]] = 0 if match[1] else 1
    if sorted(vector) != sorted(pins):
        raise LibertyError(f'when "{text}" does not name each of {pins}')
    return vector


def input_power_mismatches(cell):
    entry = table_entry(name_of(cell))
    grids = {tuple(lookup(timing, "cell_rise")[0]) for timing in arcs(cell).values()}
    if len(grids) != 1:
        raise LibertyError(f"{name_of(cell)}: the arcs lie on {len(grids)} slew grids")
    slews = list(grids.pop())
    errors = []
    for pin_name, pin in pins(cell, "input").items():
        others = [other for other in entry["inputs"] if other != pin_name]
        found = []
        for group in pin.get_groups("internal_power"):
            if "when" not in group:
                errors.append(f"{pin_name}: internal_power without when")
                continue
            found.append(when_vector(text_of(group["when"]), others))
            for key in ("rise_power", "fall_power"):
                tables = group.get_groups(key)
                if len(tables) != 1:
                    errors.append(f"{pin_name} when {text_of(group['when'])}: {len(tables)} {key} tables")
                    continue
                index, = rows(tables[0], "index_1")
                values, = rows(tables[0], "values")
                if len(values) != len(slews) or not all(
                        math.isclose(a, b, rel_tol=1e-6) for a, b in zip(index, slews)):
                    errors.append(f"{pin_name} when {text_of(group['when'])}: {key} at {index}, "
                                  f"arcs at {slews}")
        expected = still_vectors(entry, pin_name)
        key = lambda vector: sorted(vector.items())
        if sorted(found, key=key) != sorted(expected, key=key):
            errors.append(f"{pin_name}: internal_power when {found}, still vectors {expected}")
    return errors


# Each input pin has one internal_power group for every side vector under
# which it moves no output, and a pin whose every edge moves an output has none
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", static_cells())
def test_input_pins_have_internal_power(corner, name):
    assert input_power_mismatches(cell_of(read_liberty(our_liberty(corner)), name)) == []


def test_still_vectors():
    assert still_vectors(table_entry("inv_1"), "A") == []
    assert still_vectors(table_entry("nand2_1"), "A") == [{"B": 0}]
    assert still_vectors(table_entry("aoi21_1"), "B1") == [{"A1": 1, "A2": 1}]
    assert len(still_vectors(table_entry("aoi21_1"), "A1")) == 3


# Our typical Liberty with one pattern replaced inside one cell's group
def altered(pattern, replacement, name):
    path = our_liberty(TYPICAL)
    text = path.read_text()
    group = cut_cell(text, name, path)
    changed, count = re.subn(pattern, replacement, group, count=1)
    assert count == 1, pattern
    return cell_of(parse(text.replace(group, changed), "altered"), name)


INPUT_POWER = r'internal_power \(\) \{\s*fall_power \("power_5"\) \{[^}]*\}\s*rise_power \("power_5"\) \{[^}]*\}\s*'


def test_missing_input_power_fails():
    cell = altered(INPUT_POWER + r'when : "!A";\s*\}', "", f"{LIBRARY}__nand2_1")
    assert any(error.startswith("B: internal_power when []") for error in input_power_mismatches(cell))


def test_input_power_of_a_moving_vector_fails():
    cell = altered(r'when : "!A";', 'when : "A";', f"{LIBRARY}__nand2_1")
    assert any(error.startswith("B: internal_power when [{'A': 1}]")
               for error in input_power_mismatches(cell))


def test_input_power_without_when_fails():
    cell = altered(r'when : "!A";', "", f"{LIBRARY}__nand2_1")
    assert "B: internal_power without when" in input_power_mismatches(cell)


def test_input_power_on_inv_fails():
    cell = altered(r'(cell \("whisk_sc8t__inv_1"\) \{(?:.|\n)*?direction : "input";\n)',
                   r'\1            internal_power () { fall_power ("power_5") { index_1 ("0.01"); '
                   r'values ("0.1"); } rise_power ("power_5") { index_1 ("0.01"); values ("0.1"); } }\n',
                   f"{LIBRARY}__inv_1")
    assert "A: internal_power without when" in input_power_mismatches(cell)


def test_garbled_input_power_fails():
    with pytest.raises(LibertyParserError):
        altered(r'(rise_power \("power_5"\) \{[^}]*)\}', r'\1', f"{LIBRARY}__nand2_1")
    cell = altered(r'(fall_power \("power_5"\) \{\s*index_1 \("[^"]*"\);\s*values \(")[^"]*', r'\g<1>0.1, 0.2',
                   f"{LIBRARY}__nand2_1")
    assert any("fall_power at" in error for error in input_power_mismatches(cell))
    with pytest.raises(ValueError):
        cell = altered(r'(rise_power \("power_5"\) \{\s*index_1 \("[^"]*"\);\s*values \(")-', r'\1x',
                       f"{LIBRARY}__nand2_1")
        input_power_mismatches(cell)


# VERILOG MODELS

@pytest.mark.parametrize("name", static_cells())
def test_verilog_delays_match_typical(name):
    cell = cell_of(read_liberty(our_liberty(TYPICAL)), name)
    assert delay_mismatches(read_model(model_path(name)), cell) == []


@pytest.mark.parametrize("name", static_cells())
def test_verilog_names_its_entry(name):
    model = read_model(model_path(name))
    cell = cell_of(read_liberty(our_liberty(TYPICAL)), name)
    row, column = ENTRY
    for timing in arcs(cell).values():
        slews, loads, _ = lookup(timing, "cell_rise")
        assert math.isclose(model["slew"], slews[row])
        assert math.isclose(model["load"], loads[column])


# The delay check must tell the chosen entry from its neighbours, or a
# model written from the wrong entry would pass.
def test_wrong_entry_is_caught():
    library = read_liberty(our_liberty(TYPICAL))
    models = [(read_model(model_path(name)), cell_of(library, name)) for name in static_cells()]
    assert models
    assert any(delay_mismatches(model, cell, entry=(0, 0)) for model, cell in models)
    assert any(delay_mismatches(model, cell, swapped=True) for model, cell in models)


# FAILURES

def test_garbled_liberty_fails():
    with pytest.raises(LibertyParserError):
        read_liberty(CASES / "garbled.lib")


def test_missing_cell_fails():
    library = read_liberty(CASES / "one_cell.lib")
    with pytest.raises(LibertyError, match="whisk_sc8t__nand2_1"):
        check_cell_list(library, CELLS)


def test_wrong_function_fails():
    cell = cell_of(read_liberty(CASES / "and_function.lib"), "whisk_sc8t__nand2_1")
    with pytest.raises(LibertyError, match="differs"):
        check_table_function(cell)


def test_missing_files_fail():
    with pytest.raises(FileNotFoundError):
        read_liberty(CASES / "absent.lib")
    with pytest.raises(FileNotFoundError):
        read_model(CASES / "absent.v")
    with pytest.raises(FileNotFoundError):
        read_kit(kit_liberty(TYPICAL, kit="nokit"), ("sky130_fd_sc_hd__inv_1",))


def test_missing_peer_fails():
    with pytest.raises(LibertyError, match="no cell"):
        read_kit(kit_liberty(TYPICAL), ("sky130_fd_sc_hd__nocell_1",))
