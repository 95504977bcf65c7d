"""The LEF view of every reference cell: committed = regenerated, true to the
layout (a damaged copy is caught, naming pin and layer), and every signal pin
reachable by OpenROAD's pin access on the platform's tracks."""
import re
from decimal import Decimal

import pytest

from practicecell import build, cells, kit, lef, pin_access
from practicecell.lab import ROOT

NAMES = cells.names()
WORK = ROOT / "build" / "test" / "lef"


@pytest.fixture(scope="module")
def gds():
    """name -> a fresh GDS, built in our own folder (build/<name> is rebuilt by other test files)."""
    built = {}

    def get(name):
        if name not in built:
            gen = cells.generator(name)
            built[name] = build.write_gds(gen.CELL, gen.layout(), WORK / name)
        return built[name]
    return get


def _signals(name):
    return [p for p in cells.generator(name).PINS if lef.use(p) == "SIGNAL"]


def _pin_block(text, pin):
    m = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.S | re.M)
    assert m, f"no PIN {pin} block"
    return m


def _edit_first_rect(text, pin, edit):
    """The LEF with the first RECT of `pin` replaced by edit(x1, y1, x2, y2)."""
    block = _pin_block(text, pin)
    rect = re.search(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block.group(0))
    new_rect = "RECT " + " ".join(str(v) for v in edit(*map(Decimal, rect.groups()))) + " ;"
    new_block = block.group(0).replace(rect.group(0), new_rect, 1)
    return text[:block.start()] + new_block + text[block.end():]


@pytest.mark.parametrize("name", NAMES)
def test_committed_lef_equals_regenerated(name, gds):
    path = lef.lef_path(name)
    assert path.exists(), f"{path} missing: run .venv/bin/python -m practicecell.lef"
    assert path.read_text() == lef.generate(name, gds(name)), \
        f"{path} is stale: run .venv/bin/python -m practicecell.lef {name}"


@pytest.mark.parametrize("name", NAMES)
def test_committed_lef_agrees_with_layout(name, gds):
    assert [str(p) for p in lef.check(lef.lef_path(name), gds(name))] == []


def test_checker_accepts_the_kits_own_lef():
    # an independent, known-good LEF: the kit inverter against the kit GDS
    pins = {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}
    assert lef.check(kit.stdcell("lef"), kit.stdcell("gds"), pins, "sg13g2_inv_1") == []


def test_pin_moved_off_its_metal1_is_caught(gds):
    name = "c2"
    text = lef.lef_path(name).read_text()
    bad = _edit_first_rect(text, "A", lambda x1, y1, x2, y2: (x1 + 1, y1, x2 + 1, y2))
    problems = lef.check(bad, gds(name))
    off = [p for p in problems if p.name == "port-off-net"]
    assert len(off) == 1, problems
    assert "pin A" in off[0].message and "Metal1" in off[0].message


@pytest.mark.parametrize("name", NAMES)
def test_every_signal_pin_moved_out_of_the_cell_is_caught(name, gds):
    text = lef.lef_path(name).read_text()
    w = Decimal(re.search(r"SIZE (\S+) BY", text).group(1))
    for pin in _signals(name):
        bad = _edit_first_rect(text, pin, lambda x1, y1, x2, y2: (x1 + w, y1, x2 + w, y2))
        names = {(p.name, p.message.split(":")[0]) for p in lef.check(bad, gds(name))}
        assert ("port-off-net", f"pin {pin}") in names


@pytest.mark.parametrize("damage, problem", [
    (lambda t: re.sub(r"SIZE (\S+) BY", lambda m: f"SIZE {Decimal(m.group(1)) * 2} BY", t), "size"),
    (lambda t: t.replace("USE POWER", "USE SIGNAL"), "use"),
    (lambda t: t.replace("    SHAPE ABUTMENT ;\n", "", 1), "abutment"),
    (lambda t: t.replace("DIRECTION INPUT", "DIRECTION OUTPUT", 1), "direction"),
    (lambda t: t.replace("      LAYER Metal1 ;", "      LAYER Metal2 ;", 1), "port-layer"),
    (lambda t: re.sub(r"  OBS\n.*?\n  END\n", "", t, flags=re.S), "metal1-undescribed"),
])
@pytest.mark.parametrize("name", NAMES)
def test_other_damage_is_caught(name, damage, problem, gds):
    text = lef.lef_path(name).read_text()
    bad = damage(text)
    assert bad != text
    assert problem in {p.name for p in lef.check(bad, gds(name))}


@pytest.mark.parametrize("grow, reason", [((0, 0, 1, 0), "sites"), ((-1, 0, 0, 0), "origin")])
def test_writer_refuses_a_boundary_off_the_site_grid(grow, reason, gds):
    view = lef.read(gds("c2"))
    b = view.boundary
    view.boundary = type(b)(b.left + grow[0], b.bottom + grow[1], b.right + grow[2], b.top + grow[3])
    with pytest.raises(lef.LefError, match=reason):
        lef.macro(view, cells.generator("c2").PINS)


@pytest.mark.parametrize("name", NAMES)
def test_openroad_reaches_every_signal_pin(name):
    a = pin_access.pin_access(lef.lef_path(name), WORK / name / "pin_access")
    assert [str(p) for p in a.problems] == []
    assert a.instances > 0 and a.pins >= a.instances * len(_signals(name))


def test_openroad_flags_a_pin_too_small_to_reach():
    # the same run on a copy whose pin A is a square of half the Metal1 width
    text = lef.lef_path("c2").read_text()
    h = Decimal(str(kit.rules().M1_a)) / 2
    bad = WORK / "c2" / "tiny_pin" / "pc_c2.lef"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(_edit_first_rect(text, "A", lambda x1, y1, x2, y2: (x1, y1, x1 + h, y1 + h)))
    a = pin_access.pin_access(bad, bad.parent, cells.generator("c2").PINS)
    assert [p.name for p in a.problems] == ["pin-access"]
    assert a.problems[0].message.startswith("pin A:")
