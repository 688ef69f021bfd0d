import re
from pathlib import Path

import pytest

from test_liberty import (CORNERS, ENTRY, LIBRARY, ROOT, SITE, TABLES, VIEWS, Function,
                          LibertyError, arcs, attribute, cell_of, lookup, name_of, number, pins,
                          read_lef, read_liberty, rows, static_cells, text_of, truth_table)

DATASHEETS = VIEWS / "doc" / "static"
CASES = ROOT / "tests" / "cases" / "datasheet"
SCALE = 1000                    # ns, pF, pJ and nW to ps, fF, fJ and pW
SUPPLIES = {"primary_power": "power", "primary_ground": "ground", "nwell": "n-well",
            "pwell": "p-well"}
ARC_FIGURES = {
    "delay rise (ps)": ("timing", "cell_rise"),
    "delay fall (ps)": ("timing", "cell_fall"),
    "transition rise (ps)": ("timing", "rise_transition"),
    "transition fall (ps)": ("timing", "fall_transition"),
    "energy rise (fJ)": ("internal_power", "rise_power"),
    "energy fall (fJ)": ("internal_power", "fall_power"),
}
LIBERTY_SOURCE = re.compile(rf"build/{LIBRARY}/lib/({LIBRARY}__(\w+?)_\w+\.lib)")


class DatasheetError(Exception):
    pass


# READING

def split_row(line, border, caption):
    line = line.ljust(len(border))
    if len(line) > len(border):
        raise DatasheetError(f'{caption}: "{line.strip()}" runs past the table')
    spans = [match.span() for match in re.finditer("=+", border)]
    for (_, end), (start, _) in zip(spans, spans[1:]):
        if line[end:start].strip():
            raise DatasheetError(f'{caption}: "{line.strip()}" has text between columns')
    return [line[start:end].strip() for start, end in spans]


def parse_table(block, caption):
    if len(block) < 4 or not re.fullmatch(r"=+( +=+)*", block[0]):
        raise DatasheetError(f"{caption}: not a simple table")
    border = block[0]
    if block[2] != border or block[-1] != border:
        raise DatasheetError(f"{caption}: borders do not match")
    header = split_row(block[1], border, caption)
    rows = []
    for line in block[3:-1]:
        row = split_row(line, border, caption)
        if not row[0]:
            raise DatasheetError(f"{caption}: a row has no first column")
        rows.append(dict(zip(header, row)))
    return {"caption": caption, "header": header, "rows": rows}


def read_datasheet(path):
    lines = Path(path).read_text().splitlines()
    titles = [line for line, under in zip(lines, lines[1:])
              if line and re.fullmatch("=+", under) and len(under) == len(line)]
    if len(titles) != 1:
        raise DatasheetError(f"{path}: {len(titles)} titles, not one")
    tables = []
    index = 0
    while index < len(lines):
        match = re.fullmatch(r"\.\. table:: (.+)", lines[index])
        index += 1
        if match is None:
            continue
        while index < len(lines) and not lines[index].strip():
            index += 1
        block = []
        while index < len(lines) and lines[index].startswith("   "):
            block.append(lines[index][3:])
            index += 1
        tables.append(parse_table(block, match[1]))
    return {"cell": titles[0], "tables": tables}


def table(sheet, prefix):
    found = [entry for entry in sheet["tables"] if entry["caption"].startswith(prefix)]
    if len(found) != 1:
        raise DatasheetError(f'{sheet["cell"]}: {len(found)} tables "{prefix}", not one')
    return found[0]


# The committed Liberty files that a caption names, by corner
def sources(entry):
    caption = entry["caption"]
    if "make char" not in caption:
        raise DatasheetError(f"{caption}: names no make char")
    found = {corner: VIEWS / "lib" / name for name, corner in LIBERTY_SOURCE.findall(caption)}
    if not found:
        raise DatasheetError(f"{caption}: names no Liberty file")
    return found


def value(text, caption):
    if not re.fullmatch(r"-?[0-9]+(\.[0-9]+)?", text):
        raise DatasheetError(f'{caption}: "{text}" is not a figure')
    return float(text)


# Half a unit in the last printed digit
def agrees(text, reference, caption, scale=SCALE):
    decimals = len(text.split(".")[1]) if "." in text else 0
    return abs(value(text, caption) - reference * scale) <= 0.5 * 10 ** -decimals * (1 + 1e-9)


# CHECKS

def liberty_cell(path, name):
    return cell_of(read_liberty(path), name)


def entry_at(group, key):
    row, column = ENTRY
    slews, loads, values = lookup(group, key)
    return values[row][column], slews[row], loads[column]


def internal_power(pin, related):
    found = [group for group in pin.get_groups("internal_power")
             if text_of(attribute(group, "related_pin")) == related]
    if len(found) != 1:
        raise LibertyError(f"{len(found)} internal_power groups of {related}")
    return found[0]


def leakage_states(cell, inputs):
    states = []
    for group in cell.get_groups("leakage_power"):
        terms = dict((term.lstrip("!"), 0 if term.startswith("!") else 1)
                     for term in text_of(attribute(group, "when")).replace(" ", "").split("&"))
        if sorted(terms) != sorted(inputs):
            raise LibertyError(f"when {text_of(attribute(group, 'when'))} does not name every input")
        states.append((terms, number(group, "value")))
    if not states:
        raise LibertyError("no leakage_power group")
    return states


def words(text, caption):
    vector = {}
    for word in text.split():
        match = re.fullmatch(r"(\w+)=([01])", word)
        if match is None:
            raise DatasheetError(f'{caption}: "{text}" is not a vector')
        vector[match[1]] = int(match[2])
    return vector


def check_pins(sheet, name, errors):
    entry = table(sheet, "Pins")
    libraries = sources(entry)
    for corner, path in libraries.items():
        cell = liberty_cell(path, name)
        expected = {pin: "input" for pin in pins(cell, "input")}
        expected |= {pin: "output" for pin in pins(cell, "output")}
        expected |= {name_of(pin): SUPPLIES[text_of(attribute(pin, "pg_type"))]
                     for pin in cell.get_groups("pg_pin")}
        listed = {row["pin"]: row["direction"] for row in entry["rows"]}
        if listed != expected:
            errors.append(f"pins {listed}, Liberty at {corner} {expected}")
        inputs = sorted(pins(cell, "input"))
        column = f"capacitance {corner} (fF)"
        for row in entry["rows"]:
            pin = row["pin"]
            if expected.get(pin) == "input":
                reference = number(pins(cell, "input")[pin], "capacitance")
                if not agrees(row[column], reference, entry["caption"]):
                    errors.append(f"{pin} {column}: {row[column]}, Liberty {reference} pF")
            elif row[column]:
                errors.append(f"{pin} has a capacitance at {corner}")
            if expected.get(pin) == "output":
                liberty = Function(text_of(attribute(pins(cell, "output")[pin], "function")))
                if truth_table(Function(row["function"]), inputs) != truth_table(liberty, inputs):
                    errors.append(f'{pin} = {row["function"]}, Liberty {liberty.text} at {corner}')


def check_size(sheet, name, errors):
    entry = table(sheet, "Size")
    caption = entry["caption"]
    if f"make sc8t, build/{LIBRARY}/lef/{name}.lef" not in caption:
        raise DatasheetError(f"{caption}: does not name the LEF")
    row, = entry["rows"]
    width, height, _ = read_lef(name)
    if not (agrees(row["width (um)"], width, caption, 1) and agrees(row["height (um)"], height, caption, 1)):
        errors.append(f'size {row["width (um)"]} by {row["height (um)"]} um, LEF {width} by {height} um')
    if value(row["unithd sites"], caption) != round(width / SITE[0]):
        errors.append(f'{row["unithd sites"]} sites, LEF {width / SITE[0]}')
    for corner, path in sources(entry).items():
        area = number(liberty_cell(path, name), "area")
        if not agrees(row["area (um2)"], area, caption, 1):
            errors.append(f'area {row["area (um2)"]} um2, Liberty {area} um2 at {corner}')


def check_point(sheet, name, errors):
    entry = table(sheet, "Stated point")
    libraries = sources(entry)
    rows = {row["corner"]: row for row in entry["rows"]}
    if sorted(rows) != sorted(libraries):
        errors.append(f"stated point at {sorted(rows)}, sources {sorted(libraries)}")
    for corner, row in rows.items():
        library = read_liberty(libraries[corner])
        cell = cell_of(library, name)
        for column, key in (("supply (V)", "nom_voltage"), ("temperature (C)", "nom_temperature")):
            if not agrees(row[column], number(library, key), entry["caption"], 1):
                errors.append(f"{corner} {column}: {row[column]}, Liberty {number(library, key)}")
        for (related, output), timing in arcs(cell).items():
            power = internal_power(pins(cell, "output")[output], related)
            for group, key in [(timing, key) for key in TABLES] \
                    + [(power, key) for key in ("rise_power", "fall_power")]:
                _, slew, load = entry_at(group, key)
                if not (agrees(row["input slew (ps)"], slew, entry["caption"])
                        and agrees(row["load (fF)"], load, entry["caption"])):
                    errors.append(f'{corner} point {row["input slew (ps)"]} ps {row["load (fF)"]} fF, '
                                  f"{key} of {related} to {output} at {slew} ns {load} pF")


def check_arcs(sheet, name, corner, path, errors):
    entry = table(sheet, f"Arcs at {corner} ")
    if sources(entry) != {corner: path}:
        raise DatasheetError(f'{entry["caption"]}: does not name the {corner} Liberty alone')
    cell = liberty_cell(path, name)
    liberty_arcs = arcs(cell)
    listed = {}
    for row in entry["rows"]:
        match = re.fullmatch(r"(\w+) to (\w+)", row["arc"])
        if match is None:
            raise DatasheetError(f'{entry["caption"]}: "{row["arc"]}" is not an arc')
        listed[(match[1], match[2])] = row
    if sorted(listed) != sorted(liberty_arcs):
        errors.append(f"arcs {sorted(listed)}, Liberty {sorted(liberty_arcs)} at {corner}")
    for (related, output), row in listed.items():
        timing = liberty_arcs.get((related, output))
        if timing is None:
            continue
        sense = text_of(attribute(timing, "timing_sense")).replace("_", " ")
        if row["sense"] != sense:
            errors.append(f'{related} to {output}: {row["sense"]}, Liberty {sense} at {corner}')
        groups = {"timing": timing,
                  "internal_power": internal_power(pins(cell, "output")[output], related)}
        for column, (kind, key) in ARC_FIGURES.items():
            reference, _, _ = entry_at(groups[kind], key)
            if not agrees(row[column], reference, entry["caption"]):
                errors.append(f"{related} to {output} {column}: {row[column]}, "
                              f"Liberty {reference} at {corner}")


def check_capacitance(sheet, name, errors):
    entry = table(sheet, "Input capacitance")
    libraries = sources(entry)
    listed = {(row["pin"], row["corner"]): row for row in entry["rows"]}
    expected = set()
    for corner, path in libraries.items():
        for pin_name, pin in pins(liberty_cell(path, name), "input").items():
            expected.add((pin_name, corner))
            row = listed.get((pin_name, corner))
            if row is None:
                continue
            for column, key in (("rise (fF)", "rise_capacitance"), ("fall (fF)", "fall_capacitance")):
                if not agrees(row[column], number(pin, key), entry["caption"]):
                    errors.append(f"{pin_name} {column} at {corner}: {row[column]}, "
                                  f"Liberty {number(pin, key)} pF")
    if set(listed) != expected:
        errors.append(f"input capacitance of {sorted(listed)}, Liberty {sorted(expected)}")


def input_energies(cell):
    found = {}
    row, _ = ENTRY
    for pin_name, pin in pins(cell, "input").items():
        for group in pin.get_groups("internal_power"):
            terms = text_of(attribute(group, "when")).replace(" ", "").split("&")
            vector = " ".join(sorted(f"{term.lstrip('!')}={0 if term.startswith('!') else 1}"
                                     for term in terms))
            entries = {}
            for key in ("rise_power", "fall_power"):
                table, = group.get_groups(key)
                entries[key] = rows(table, "values")[0][row]
            found[(pin_name, vector)] = entries
    return found


def check_input_energy(sheet, name, errors):
    libraries = sources(table(sheet, "Stated point"))
    expected = {corner: input_energies(liberty_cell(path, name)) for corner, path in libraries.items()}
    entries = [entry for entry in sheet["tables"] if entry["caption"].startswith("Input energy")]
    if not any(expected.values()):
        if entries:
            errors.append("an input energy table, and the Liberty has no input energy")
        return
    entry = table(sheet, "Input energy")
    if sources(entry) != libraries:
        errors.append(f'{entry["caption"]}: does not name the Liberty of every corner')
    listed = {}
    for row in entry["rows"]:
        vector = " ".join(sorted(row["side vector"].split()))
        listed[(row["pin"], vector, row["corner"])] = row
    wanted = {(pin, vector, corner) for corner, found in expected.items() for pin, vector in found}
    if set(listed) != wanted:
        errors.append(f"input energies of {sorted(listed)}, Liberty {sorted(wanted)}")
    for (pin, vector, corner), row in listed.items():
        reference = expected.get(corner, {}).get((pin, vector))
        if reference is None:
            continue
        for column, key in (("rise (fJ)", "rise_power"), ("fall (fJ)", "fall_power")):
            if not agrees(row[column], reference[key], entry["caption"]):
                errors.append(f"{pin} with {vector} {column} at {corner}: {row[column]}, "
                              f"Liberty {reference[key]} pJ")


def check_leakage(sheet, name, errors):
    entry = table(sheet, "Leakage")
    libraries = sources(entry)
    rows = {row["corner"]: row for row in entry["rows"]}
    if sorted(rows) != sorted(libraries):
        errors.append(f"leakage at {sorted(rows)}, sources {sorted(libraries)}")
    for corner, row in rows.items():
        cell = liberty_cell(libraries[corner], name)
        states = leakage_states(cell, list(pins(cell, "input")))
        for kind, pick in (("worst", max), ("least", min)):
            vector, reference = pick(states, key=lambda state: state[1])
            listed = words(row[f"{kind} vector"], entry["caption"])
            if listed != vector:
                errors.append(f"{kind} vector at {corner}: {listed}, Liberty {vector}")
            if not agrees(row[f"{kind} (pW)"], reference, entry["caption"]):
                errors.append(f'{kind} leakage at {corner}: {row[f"{kind} (pW)"]}, Liberty {reference} nW')


def mismatches(sheet, name):
    if sheet["cell"] != name:
        raise DatasheetError(f'the datasheet of {name} is titled {sheet["cell"]}')
    errors = []
    check_pins(sheet, name, errors)
    check_size(sheet, name, errors)
    check_point(sheet, name, errors)
    corners = sources(table(sheet, "Stated point"))
    for corner, path in corners.items():
        check_arcs(sheet, name, corner, path, errors)
    check_capacitance(sheet, name, errors)
    check_input_energy(sheet, name, errors)
    check_leakage(sheet, name, errors)
    return errors


def datasheet_path(name):
    return DATASHEETS / f"{name}.rst"


# COMMITTED DATASHEETS

def test_every_static_cell_has_a_datasheet():
    assert static_cells()
    assert sorted(path.stem for path in DATASHEETS.glob("*.rst")) == static_cells()


@pytest.mark.parametrize("name", static_cells())
def test_datasheet_matches_liberty(name):
    assert mismatches(read_datasheet(datasheet_path(name)), name) == []


@pytest.mark.parametrize("name", static_cells())
def test_datasheet_covers_both_corners(name):
    sheet = read_datasheet(datasheet_path(name))
    corners = sources(table(sheet, "Stated point"))
    assert sorted(path.name for path in corners.values()) == sorted(
        f"{LIBRARY}__{corner}.lib" for corner in CORNERS)


# FAILURES

def first_sheet():
    name = static_cells()[0]
    return name, read_datasheet(datasheet_path(name))


# The check must tell a figure from its neighbours: one figure a little
# off, and the stated point moved to the next load, must each be caught.
def test_wrong_figure_is_caught():
    name, sheet = first_sheet()
    row = table(sheet, "Arcs at tt ")["rows"][0]
    row["delay rise (ps)"] = f'{float(row["delay rise (ps)"]) * 1.01:.2f}'
    assert any("delay rise" in error for error in mismatches(sheet, name))


def test_wrong_input_energy_is_caught():
    name = f"{LIBRARY}__nand2_1"
    sheet = read_datasheet(datasheet_path(name))
    row = table(sheet, "Input energy")["rows"][0]
    row["rise (fJ)"], row["fall (fJ)"] = row["fall (fJ)"], row["rise (fJ)"]
    errors = mismatches(sheet, name)
    assert any("rise (fJ)" in error for error in errors)
    assert any("fall (fJ)" in error for error in errors)


def test_missing_input_energy_is_caught():
    name = f"{LIBRARY}__nand2_1"
    sheet = read_datasheet(datasheet_path(name))
    table(sheet, "Input energy")["rows"].pop()
    assert any(error.startswith("input energies of") for error in mismatches(sheet, name))
    sheet["tables"] = [entry for entry in sheet["tables"] if not entry["caption"].startswith("Input energy")]
    with pytest.raises(DatasheetError, match="Input energy"):
        mismatches(sheet, name)


def test_wrong_point_is_caught():
    name, sheet = first_sheet()
    row = table(sheet, "Stated point")["rows"][0]
    row["load (fF)"] = f'{float(row["load (fF)"]) * 4:.3f}'
    assert any("point" in error for error in mismatches(sheet, name))


def test_missing_table_fails():
    name, sheet = first_sheet()
    sheet["tables"] = [entry for entry in sheet["tables"] if not entry["caption"].startswith("Leakage")]
    with pytest.raises(DatasheetError, match="Leakage"):
        mismatches(sheet, name)


def test_missing_cell_fails():
    path = CASES / f"{LIBRARY}__nocell_1.rst"
    with pytest.raises(LibertyError, match="nocell_1"):
        mismatches(read_datasheet(path), f"{LIBRARY}__nocell_1")


def test_garbled_datasheet_fails():
    with pytest.raises(DatasheetError, match="between columns"):
        read_datasheet(CASES / "garbled.rst")


def test_garbled_figure_fails():
    with pytest.raises(DatasheetError, match="not a figure"):
        agrees("47.2x4", 0.04724, "case")


def test_missing_datasheet_fails():
    with pytest.raises(FileNotFoundError):
        read_datasheet(CASES / "absent.rst")
