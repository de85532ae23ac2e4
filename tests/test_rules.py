"""Latch-up and wide-metal rule scripts."""

import concurrent.futures
import os
import pathlib
import random
import re
import subprocess
import sys
from collections import namedtuple

import klayout.db as db
import pytest

RULES = pathlib.Path(__file__).resolve().parent.parent / "rules"
COUNT_LINE = re.compile(r"^(\S+) = (\d+)$")

ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

WIDE_KEYS = ("m1_e", "m2_e", "m3_e", "m4_e", "m5_e", "m1_f", "m2_f", "m3_f", "m4_f", "m5_f", "tm2_br")
STEP = 0.01

Case = namedtuple("Case", "script write cell expected")
Family = namedtuple("Family", "layer space width run narrow")
Outcome = namedtuple("Outcome", "returncode stdout stderr counts")

CASES = {}


def case(name, script, write, expected, cell=None):
    CASES[name] = Case(script, write, cell, expected)


def writer(shapes, cell="TOP"):
    return lambda path: write_gds(path, {cell: shapes})


def wired(shapes):
    # Add a lone narrow Metal1 square far from the pairs, because the wide-metal check requires Metal1
    if any(layer == METAL[1] for layer, _ in shapes):
        return shapes
    return shapes + [(METAL[1], (-60.0, -60.0, -59.84, -59.84))]


def write_gds(path, cells, children=()):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for parent, child, (x, y) in children:
        transformation = db.DCplxTrans(db.DVector(x, y))
        layout.cell(parent).insert(db.DCellInstArray(layout.cell(child).cell_index(), transformation))
    layout.write(str(path))


# Wide-metal geometry

def line_pair(layer, wide, narrow, gap, run, order="wide left", origin=(0.0, 0.0)):
    # Draw across u and along v with the wide line first, then turn to the order asked
    length = 2 * run + 2
    lines = [
        (0.0, 0.0, wide, length),
        (wide + gap, (length - run) / 2, wide + gap + narrow, (length + run) / 2),
    ]
    turn = {
        "wide left": lambda u, v: (u, v),
        "wide right": lambda u, v: (-u, v),
        "wide below": lambda u, v: (v, u),
        "wide above": lambda u, v: (v, -u),
    }[order]
    shapes = []
    for u1, v1, u2, v2 in lines:
        x1, y1 = turn(u1, v1)
        x2, y2 = turn(u2, v2)
        shapes.append((layer, (x1 + origin[0], y1 + origin[1], x2 + origin[0], y2 + origin[1])))
    return shapes


def family_pair(family, gap=None, width=None, run=None, **placement):
    return line_pair(
        family.layer,
        2 * family.width if width is None else width,
        family.narrow,
        family.space - STEP if gap is None else gap,
        2 * family.run if run is None else run,
        **placement,
    )


FAMILIES = {
    "m1_e": Family(METAL[1], 0.22, 0.30, 1.0, 0.16),
    "m2_e": Family(METAL[2], 0.24, 0.39, 1.0, 0.20),
    "m2_f": Family(METAL[2], 0.60, 10.0, 10.0, 0.20),
    "tm2_br": Family(TOPMETAL2, 5.0, 5.0, 50.0, 2.0),
}

for key, family in FAMILIES.items():
    case(f"{key} gap at limit", "wide_metal", writer(wired(family_pair(family, gap=family.space))), {})
    case(f"{key} gap below limit", "wide_metal", writer(wired(family_pair(family))), {key: 1})
    case(f"{key} width below threshold", "wide_metal", writer(wired(family_pair(family, width=family.width - STEP))), {})
    case(f"{key} width above threshold", "wide_metal", writer(wired(family_pair(family, width=family.width + STEP))), {key: 1})
    case(f"{key} run below threshold", "wide_metal", writer(wired(family_pair(family, run=family.run - STEP))), {})
    case(f"{key} run above threshold", "wide_metal", writer(wired(family_pair(family, run=family.run + STEP))), {key: 1})
    pitch = 8 * family.run + 20
    orders = []
    for index, order in enumerate(("wide left", "wide right", "wide below", "wide above")):
        orders += family_pair(family, order=order, origin=(index * pitch, 0.0))
    case(f"{key} wide line on each side", "wide_metal", writer(wired(orders)), {key: 4})

# Run set by a short wide line beside a long narrow one
for short_run, expected in ((0.99, {}), (1.01, {"m2_e": 1})):
    short_wide = [(METAL[2], (0.0, 0.0, 0.2, 5.0)), (METAL[2], (0.43, 2.0, 1.21, 2.0 + short_run))]
    case(f"m2_e short wide line run {short_run}", "wide_metal", writer(wired(short_wide)), expected)

# Two wide lines give one pair
case("m1_e two wide lines", "wide_metal", writer(line_pair(METAL[1], 0.6, 0.6, 0.21, 2.0)), {"m1_e": 1})

# Metal n carries n pairs per rule, so a swapped layer shows up in the counts
all_layers = []
slot = 0
for number, layer in METAL.items():
    small = Family(layer, 0.22 if number == 1 else 0.24, 0.30 if number == 1 else 0.39, 1.0, 0.2)
    large = Family(layer, 0.60, 10.0, 10.0, 0.2)
    for _ in range(number):
        all_layers += family_pair(small, origin=(slot * 150.0, 0.0))
        all_layers += family_pair(large, origin=(slot * 150.0, 100.0))
        slot += 1
for row, layer in enumerate((TOPMETAL2, TOPMETAL1, TOPMETAL1)):
    all_layers += family_pair(FAMILIES["tm2_br"]._replace(layer=layer), origin=(row * 150.0, 300.0))
expected_layers = {f"m{number}_{rule}": number for number in METAL for rule in "ef"}
case("all metal layers", "wide_metal", writer(all_layers), {**expected_layers, "tm2_br": 1})

# Wide line in a child cell and narrow line in the top cell
case(
    "wide line in a child cell",
    "wide_metal",
    lambda path: write_gds(
        path,
        {"TOP": [(METAL[1], (10.81, 1.0, 10.97, 3.0))], "WIDE": [(METAL[1], (0.0, 0.0, 0.6, 4.0))]},
        [("TOP", "WIDE", (10.0, 0.0))],
    ),
    {"m1_e": 1},
)


# Latch-up geometry

def ptap(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nplus(x1, y1, x2, y2, implant=True):
    shapes = [(ACTIV, (x1, y1, x2, y2))]
    if implant:
        shapes.append((NSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)))
    return shapes


case("lu_b N+ ends 19.9 um from tie", "latchup", writer(ptap(0, 0) + nplus(2, 0, 20.9, 1)), {"lu_b": 0})
case("lu_b N+ ends 20.1 um from tie", "latchup", writer(ptap(0, 0) + nplus(2, 0, 21.1, 1)), {"lu_b": 1})
case("lu_b far corner 19.94 um away", "latchup", writer(ptap(0, 0) + nplus(14.1, 14.1, 15.1, 15.1)), {"lu_b": 0})
case("lu_b far corner 20.08 um away", "latchup", writer(ptap(0, 0) + nplus(14.2, 14.2, 15.2, 15.2)), {"lu_b": 1})
case(
    "lu_b two far N+ areas",
    "latchup",
    writer(ptap(0, 0) + nplus(40, 0, 42, 1) + nplus(0, 40, 1, 42, implant=False)),
    {"lu_b": 2},
)
case(
    "lu_b PMOS and ntap in NWell",
    "latchup",
    writer(
        ptap(0, 0) + nplus(2, 0, 3, 1)
        + [(NWELL, (30, -5, 60, 10)), (ACTIV, (35, 0, 40, 1)), (PSD, (34.8, -0.2, 40.2, 1.2))]
        + nplus(50, 0, 52, 1)
    ),
    {"lu_b": 0},
)
case(
    "lu_b P+ in NWell is no tie",
    "latchup",
    writer([(NWELL, (-5, -5, 6, 6))] + ptap(0, 0) + nplus(10, 0, 12, 1)),
    {"lu_b": 1},
)
case("lu_b pSD without Activ is no tie", "latchup", writer([(PSD, (0, 0, 1, 1))] + nplus(2, 0, 3, 1)), {"lu_b": 1})


# Inputs that cannot be checked

def garbled(path):
    path.write_bytes(random.Random(7).randbytes(4096))


def truncated(path):
    write_gds(path, {"TOP": ptap(0, 0)})
    path.write_bytes(path.read_bytes()[:60])


def two_tops(path):
    write_gds(path, {"RIPPLE_A": family_pair(FAMILIES["m1_e"]), "RIPPLE_B": ptap(0, 0) + nplus(40, 0, 42, 1)})


for script in ("latchup", "wide_metal"):
    case(f"{script} missing GDS", script, None, None)
    case(f"{script} garbled GDS", script, garbled, None)
    case(f"{script} truncated GDS", script, truncated, None)
    case(f"{script} no top cell", script, lambda path: write_gds(path, {}), None)
    case(f"{script} two top cells", script, two_tops, None)
    case(f"{script} no such cell", script, writer(ptap(0, 0)), None, cell="MISSING")
case("wide_metal named cell", "wide_metal", two_tops, {"m1_e": 1}, cell="RIPPLE_A")
case("latchup named cell", "latchup", two_tops, {"lu_b": 1}, cell="RIPPLE_B")


# Cells without the layers a check requires

MISSING_LAYERS = {}
GATPOLY = (5, 0)
upper_metals = []
for number in (2, 3, 4, 5):
    upper_metals += family_pair(Family(METAL[number], 0.24, 0.39, 1.0, 0.2), origin=(number * 20.0, 0.0))
upper_metals += family_pair(FAMILIES["tm2_br"], origin=(0.0, 50.0))
for name, script, write, cell, message in (
    ("latchup unrelated layer only", "latchup", writer([(GATPOLY, (0, 0, 1, 1))]), None,
     "cell TOP has no shapes on the required layers Activ (1/0), pSD (14/0)"),
    ("wide_metal unrelated layer only", "wide_metal", writer([(GATPOLY, (0, 0, 1, 1))]), None,
     "cell TOP has no shapes on the required layer Metal1 (8/0)"),
    ("latchup N+ without pSD", "latchup", writer(nplus(2, 0, 3, 1)), None,
     "cell TOP has no shapes on the required layer pSD (14/0)"),
    ("wide_metal upper metals without Metal1", "wide_metal", writer(upper_metals), None,
     "cell TOP has no shapes on the required layer Metal1 (8/0)"),
    ("latchup layers only in another cell", "latchup", two_tops, "RIPPLE_A",
     "cell RIPPLE_A has no shapes on the required layers Activ (1/0), pSD (14/0)"),
):
    case(name, script, write, None, cell=cell)
    MISSING_LAYERS[name] = f"{script}: error: {message}"


# Runs

def run(command):
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    counts = {}
    for line in result.stdout.splitlines():
        match = COUNT_LINE.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    return Outcome(result.returncode, result.stdout, result.stderr, counts)


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    # Start all cases at once because each run spends most of its time loading klayout
    folder = tmp_path_factory.mktemp("rules")
    commands = {}
    for index, (name, entry) in enumerate(CASES.items()):
        path = folder / f"case{index:02d}.gds"
        if entry.write:
            entry.write(path)
        commands[name] = [sys.executable, str(RULES / f"{entry.script}.py"), str(path)]
        if entry.cell:
            commands[name].append(entry.cell)
    workers = os.cpu_count() or 1
    print(f"running {len(commands)} rule cases on {workers} workers", flush=True)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {name: pool.submit(run, command) for name, command in commands.items()}
        return {name: future.result() for name, future in futures.items()}


def expected_counts(entry):
    if entry.script == "latchup":
        return {"lu_b.violations": entry.expected["lu_b"]}
    counts = {f"{key}.violations": entry.expected.get(key, 0) for key in WIDE_KEYS}
    counts["wide_metal.violations"] = sum(entry.expected.values())
    return counts


CHECKED = [name for name, entry in CASES.items() if entry.expected is not None]
REFUSED = [name for name, entry in CASES.items() if entry.expected is None]


@pytest.mark.parametrize("name", CHECKED)
def test_counts(outcomes, name):
    entry = CASES[name]
    outcome = outcomes[name]
    report = outcome.stdout + outcome.stderr
    expected = expected_counts(entry)
    assert outcome.counts == expected, report
    assert outcome.returncode == (1 if sum(entry.expected.values()) else 0), report
    assert f"{entry.script}: reading" in outcome.stdout


@pytest.mark.parametrize("name", REFUSED)
def test_unreadable_input(outcomes, name):
    outcome = outcomes[name]
    report = outcome.stdout + outcome.stderr
    assert outcome.returncode == 2, report
    assert "error:" in outcome.stderr, report
    assert "= " not in outcome.stdout, report


@pytest.mark.parametrize("name", sorted(MISSING_LAYERS))
def test_missing_required_layer_is_named(outcomes, name):
    outcome = outcomes[name]
    assert outcome.returncode == 2, outcome.stdout + outcome.stderr
    assert outcome.stderr.strip() == MISSING_LAYERS[name]


def test_violations_are_listed(outcomes):
    outcome = outcomes["m1_e gap below limit"]
    assert re.search(r"M1\.e space 0\.210 um over 2\.000 um at \(0\.600, 2\.000\)-\(0\.810, 4\.000\) um", outcome.stdout)
    outcome = outcomes["lu_b N+ ends 20.1 um from tie"]
    assert re.search(r"LU\.b N\+ beyond reach at \(21\.000, 0\.000\)-\(21\.100, 1\.000\) um", outcome.stdout)
