import bisect
import math
import subprocess

import pytest
from liberty.parser import LibertyParserError

from test_liberty import (ENTRY, ROOT, arcs, attribute, cell_of, kit_liberty, lookup, name_of,
                          our_liberty, read_kit, read_liberty, rows, text_of)

CASES = ROOT / "tests" / "cases" / "compare"
OURS = (CASES / "ours.lib", "whisk_sc8t__inv_1")
PEER = "sky130_fd_sc_hd__inv_1"
TYPICAL = "tt_025C_1v80"

# SI scale of each table in the case files and the kit: ns and pJ
SCALES = {
    "cell_rise": 1e-9,
    "cell_fall": 1e-9,
    "rise_transition": 1e-9,
    "fall_transition": 1e-9,
    "rise_power": 1e-12,
    "fall_power": 1e-12,
}
INDEX_SCALES = (1e-9, 1e-12)
RELATIVE = 1e-9


def pick(other, cell, how, ours=OURS):
    result = subprocess.run(
        ["tclsh", "studies/compare.tcl", "pick", str(ours[0]), ours[1], str(other), cell, how],
        cwd=ROOT, capture_output=True, text=True)
    return result


def picked(other, cell, how, ours=OURS):
    result = pick(other, cell, how, ours)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.split("\n")
    label, slew, load = lines[0].split()
    assert label == "point"
    figures = {}
    for line in lines[1:]:
        if not line.strip():
            continue
        pin, output, figure, ours, theirs = line.split()
        figures[(pin, output, figure)] = (float(ours), float(theirs))
    return (float(slew), float(load)), figures


# Every table of the cell in SI units, read by liberty-parser. An input
# pin's energy is keyed by its when as pick prints it.
def tables(cell):
    found = {}
    for (related, output), timing in arcs(cell).items():
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            found[(related, output, key)] = scaled(lookup(timing, key), key)
    for pin in cell.get_groups("pin"):
        for power in pin.get_groups("internal_power"):
            if text_of(attribute(pin, "direction")) == "input":
                when = text_of(power["when"]) if "when" in power else ""
                for key in ("rise_power", "fall_power"):
                    found[(name_of(pin), f"when:{when}", key)] = series(power, key)
                continue
            related = text_of(power["related_pin"])
            for key in ("rise_power", "fall_power"):
                found[(related, name_of(pin), key)] = scaled(lookup(power, key), key)
    return found


def series(power, key):
    groups = power.get_groups(key)
    assert len(groups) == 1, key
    slews, = rows(groups[0], "index_1")
    values, = rows(groups[0], "values")
    assert len(slews) == len(values), key
    return [slew * INDEX_SCALES[0] for slew in slews], [value * SCALES[key] for value in values]


def linear(table, slew):
    slews, values = table
    low = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    fraction = (slew - slews[low]) / (slews[low + 1] - slews[low])
    return values[low] + fraction * (values[low + 1] - values[low])


def scaled(table, key):
    slews, loads, values = table
    return ([slew * INDEX_SCALES[0] for slew in slews], [load * INDEX_SCALES[1] for load in loads],
            [[value * SCALES[key] for value in row] for row in values])


def index_of(values, wanted):
    found = [number for number, value in enumerate(values)
             if math.isclose(value, wanted, rel_tol=1e-6)]
    assert len(found) == 1, f"{wanted} in {values}"
    return found[0]


def bilinear(table, slew, load):
    slews, loads, values = table
    row = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    column = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
    down = (slew - slews[row]) / (slews[row + 1] - slews[row])
    across = (load - loads[column]) / (loads[column + 1] - loads[column])
    upper = values[row][column] + across * (values[row][column + 1] - values[row][column])
    lower = values[row + 1][column] + across * (values[row + 1][column + 1] - values[row + 1][column])
    return upper + down * (lower - upper)


def ours_tables():
    return tables(cell_of(read_liberty(OURS[0]), OURS[1]))


# SAME TABLE POINT

# The stated point is the second slew and load of ours.lib. It is the fourth
# slew and third load of late.lib and the first slew and last load of
# early.lib, so it stands later in one file and earlier in the other.
@pytest.mark.parametrize("case, place", [("late", (3, 2)), ("early", (0, 4))])
def test_same_point_on_both_sides(case, place):
    path = CASES / f"{case}.lib"
    point, figures = picked(path, PEER, "point")
    ours = ours_tables()
    theirs = tables(cell_of(read_liberty(path), PEER))
    assert sorted(figures) == sorted(ours)

    row, column = ENTRY
    for key, (mine, other) in figures.items():
        slews, loads, values = ours[key]
        assert math.isclose(point[0], slews[row], rel_tol=RELATIVE)
        assert math.isclose(point[1], loads[column], rel_tol=RELATIVE)
        assert math.isclose(mine, values[row][column], rel_tol=RELATIVE), key

        slews, loads, values = theirs[key]
        found = (index_of(slews, point[0]), index_of(loads, point[1]))
        assert found == place, key
        assert math.isclose(other, values[found[0]][found[1]], rel_tol=RELATIVE), key


# The case tables hold a different value at every entry, so a pick at the
# same index, or with the indices swapped, would read another number
def test_wrong_index_would_differ():
    _, figures = picked(CASES / "late.lib", PEER, "point")
    theirs = tables(cell_of(read_liberty(CASES / "late.lib"), PEER))
    row, column = ENTRY
    for key, (_, other) in figures.items():
        values = theirs[key][2]
        assert not math.isclose(other, values[row][column], rel_tol=RELATIVE)
        assert not math.isclose(other, values[2][3], rel_tol=RELATIVE)


# KIT INTERPOLATION

def test_interpolation_between_points():
    point, figures = picked(CASES / "coarse.lib", PEER, "interpolate")
    theirs = tables(cell_of(read_liberty(CASES / "coarse.lib"), PEER))
    for key, (_, other) in figures.items():
        assert math.isclose(other, bilinear(theirs[key], *point), rel_tol=RELATIVE), key


def test_interpolation_in_the_kit():
    point, figures = picked(kit_liberty(TYPICAL), PEER, "interpolate")
    kit = tables(cell_of(read_kit(kit_liberty(TYPICAL), (PEER,)), PEER))
    assert sorted(figures) == sorted(kit)
    for key, (_, other) in figures.items():
        assert math.isclose(other, bilinear(kit[key], *point), rel_tol=1e-6), key


# Our input energies lie by when on our grid, and the kit's one group a
# pin without when is interpolated linearly in slew beside each of them
@pytest.mark.parametrize("name, peer", [("nand2_1", "nand2_1"), ("aoi21_1", "a21oi_1")])
def test_input_energy_in_the_kit(name, peer):
    ours = (our_liberty(TYPICAL), f"whisk_sc8t__{name}")
    other = f"sky130_fd_sc_hd__{peer}"
    point, figures = picked(kit_liberty(TYPICAL), other, "interpolate", ours)
    mine = tables(cell_of(read_liberty(ours[0]), ours[1]))
    kit = tables(cell_of(read_kit(kit_liberty(TYPICAL), (other,)), other))
    energies = {key: value for key, value in figures.items() if key[1].startswith("when:")}
    assert sorted(energies) == sorted(key for key in mine if key[1].startswith("when:"))
    assert energies
    for (pin, when, figure), (value, other_value) in energies.items():
        slews, values = mine[(pin, when, figure)]
        assert math.isclose(value, values[index_of(slews, point[0])], rel_tol=RELATIVE)
        assert math.isclose(other_value, linear(kit[(pin, "when:", figure)], point[0]), rel_tol=1e-6)
        assert when != "when:"


def test_point_past_the_index_fails():
    result = pick(CASES / "past.lib", PEER, "interpolate")
    assert result.returncode == 1
    assert "lies outside the index" in result.stderr


def test_point_off_the_grid_fails():
    result = pick(CASES / "coarse.lib", PEER, "point")
    assert result.returncode == 1
    assert "is not a point of the index" in result.stderr


# FAILURES

@pytest.mark.parametrize("ours, other", [
    ("whisk_sc8t__nocell_1", PEER),
    (OURS[1], "sky130_fd_sc_hd__nocell_1"),
])
def test_missing_cell_fails(ours, other):
    result = subprocess.run(
        ["tclsh", "studies/compare.tcl", "pick", str(OURS[0]), ours, str(CASES / "late.lib"), other,
         "point"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "0 cells named" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("garbled", 'garbled.lib: unexpected'),
    ("unclosed", "is not closed"),
])
def test_garbled_liberty_fails(case, message):
    path = CASES / f"{case}.lib"
    with pytest.raises(LibertyParserError):
        read_liberty(path)
    result = pick(path, PEER, "point")
    assert result.returncode == 1
    assert message in result.stderr
