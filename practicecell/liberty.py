"""Liberty files for the reference cells: a canonical writer and a checker.

One file per cell and corner, cells/<name>/<CELL>_<corner>.lib, named and set
up like the kit's file of the same corner (sg13g2_stdcell_<corner>.lib): its
units, thresholds, defaults and operating conditions are copied from the
kit's header, and the table index ranges are the kit's delay template's, at
fewer points.  The writer prints no date and fixed number formats, so an
unchanged cell gives the same bytes.

State-holding outputs (C-elements) are modelled with a `statetable` group and
`state_function` on the output: OpenSTA 3.1 parses and checks the table (it
warns on an unknown input or a malformed row) and reports the timing arcs.
"""
from __future__ import annotations

import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, characterise, kit, simulate
from .characterise import Arc, Corner, Spec
from .lab import ROOT

# Our three corners: the kit's file suffix and the cornerMOSlv.lib section it stands for.
CORNERS = {"typ_1p20V_25C": "tt", "slow_1p08V_125C": "ss", "fast_1p32V_m40C": "ff"}
POINTS = 4          # table points per axis, spread over the kit's index (ends included)
DIGITS = 4          # significant digits of a measured value: the method's step error is ~0.2 %
TOLERANCE = 0.10    # the checker's limit on |Liberty - simulation| / simulation

# Header attributes of the kit we do not copy: dates, and wire-load models we do not carry.
_SKIP = {"comment", "date", "revision", "default_operating_conditions", "default_wire_load",
         "default_wire_load_selection"}


class LibertyError(RuntimeError):
    pass


# ---------------------------------------------------------------- reading

@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)          # simple: raw value text
    complex: list[tuple[str, list[str]]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, arg: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (arg is None or g.args[:1] == [arg])]

    def value(self, name: str) -> str:
        if name not in self.attrs:
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}) has no {name}")
        return self.attrs[name].strip('"')

    def numbers(self, name: str) -> list[float]:
        """A complex attribute such as index_1 ("1, 2") or values ("1, 2", "3, 4")."""
        for n, args in self.complex:
            if n == name:
                return [float(x) for a in args for x in a.strip('"').split(",")]
        raise LibertyError(f"{self.kind} ({', '.join(self.args)}) has no {name}")


_TOKEN = re.compile(r'/\*.*?\*/|\\\n|\s+|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def parse(text: str) -> Group:
    """The Liberty text as a tree of groups (the top group is `library`)."""
    toks = [t for t in _TOKEN.findall(text) if t.strip() and not t.startswith("/*") and t != "\\\n"]
    root, _ = _body(toks, 0, Group("file", []))
    if not root.groups:
        raise LibertyError("no Liberty group in the text")
    return root.groups[0]


def _body(toks: list[str], i: int, g: Group) -> tuple[Group, int]:
    while i < len(toks) and toks[i] != "}":
        name = toks[i]
        if toks[i + 1] == ":":
            j = toks.index(";", i)
            g.attrs[name] = " ".join(toks[i + 2:j])
            i = j + 1
        elif toks[i + 1] == "(":
            j = toks.index(")", i)
            args = [t for t in toks[i + 2:j] if t != ","]
            if j + 1 < len(toks) and toks[j + 1] == "{":
                sub, i = _body(toks, j + 2, Group(name, [a.strip('"') for a in args]))
                g.groups.append(sub)
                i += 1                      # the closing brace
            else:
                g.complex.append((name, args))
                i = j + 2 if j + 1 < len(toks) and toks[j + 1] == ";" else j + 1
        else:
            raise LibertyError(f"unexpected {name!r} after {' '.join(toks[max(0, i - 5):i])}")
    return g, i


def kit_header(corner: str) -> Group:
    """The kit library's header (everything before its first cell)."""
    text = kit.liberty(corner).read_text()
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    return parse(text[:m.start()] + "}\n")


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def units(lib: Group) -> dict[str, float]:
    """SI size of one Liberty unit of time, capacitance, voltage, leakage power
    and energy (internal power tables: capacitance unit x voltage unit squared)."""
    def one(text: str, unit: str) -> float:
        m = re.fullmatch(rf"([\d.]+)\s*([fpnumk]?){unit.lower()}", text.strip('"').lower())
        if not m:
            raise LibertyError(f"cannot read the unit {text!r}")
        return float(m.group(1)) * _SI[m.group(2)]
    cap = next(a for n, a in lib.complex if n == "capacitive_load_unit")
    u = {"time": one(lib.value("time_unit"), "s"), "voltage": one(lib.value("voltage_unit"), "V"),
         "leakage": one(lib.value("leakage_power_unit"), "W"), "cap": one(cap[0] + cap[1], "f")}
    u["energy"] = u["cap"] * u["voltage"] ** 2
    return u


def delay_template(lib: Group) -> Group:
    """The library's template over input transition x output load."""
    for t in lib.find("lu_table_template"):
        if (t.attrs.get("variable_1"), t.attrs.get("variable_2")) == \
                ("input_net_transition", "total_output_net_capacitance"):
            return t
    raise LibertyError("no delay table template (input_net_transition x total_output_net_capacitance)")


def corner_of(lib: Group, name: str, points: int | None = None) -> Corner:
    """Simulation conditions a library states: supply, temperature, thresholds and
    the delay template's index (`points` of it, ends included, or all)."""
    def same(a: str, b: str) -> float:
        x, y = float(lib.value(a)), float(lib.value(b))
        if x != y:
            raise LibertyError(f"{a} {x} differs from {b} {y}; one threshold per edge is assumed")
        return x / 100
    if float(lib.attrs.get("slew_derate_from_library", "1")) != 1:
        raise LibertyError("slew_derate_from_library is not 1: table slews would not be measured slews")
    sim = CORNERS[name]
    vdd, temp = float(lib.value("nom_voltage")), float(lib.value("nom_temperature"))
    if temp != simulate.CORNERS[sim][1]:
        raise LibertyError(f"{name} is at {temp} C, simulate.CORNERS[{sim!r}] at another temperature")
    delay_at = same("input_threshold_pct_rise", "input_threshold_pct_fall")
    if delay_at != same("output_threshold_pct_rise", "output_threshold_pct_fall"):
        raise LibertyError("input and output delay thresholds differ")
    t, u = delay_template(lib), units(lib)
    return Corner(name, sim, vdd, temp,
                  tuple(x * u["time"] for x in _pick(t.numbers("index_1"), points)),
                  tuple(x * u["cap"] for x in _pick(t.numbers("index_2"), points)),
                  delay_at, same("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
                  same("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"))


def _pick(values: list[float], n: int | None) -> list[float]:
    if n is None or n >= len(values):
        return values
    return [values[round(k * (len(values) - 1) / (n - 1))] for k in range(n)]


def corners() -> list[Corner]:
    return [corner_of(kit_header(c), c, POINTS) for c in CORNERS]


# ---------------------------------------------------------------- writing

def _g(x: float) -> str:
    return f"{x:.{DIGITS}g}"


def _num(x: float) -> str:
    """An index, area or condition, printed without exponent noise."""
    return f"{x:.6g}"


def _cond(pairs) -> str:
    return "&".join(p if v == "1" else "!" + p for p, v in pairs)


def render(sp: Spec, c: Corner, res: dict) -> str:
    """The Liberty text of one cell at one corner, from its characterisation."""
    pins = cells.generator(sp.name).PINS
    power = {p for p, d in pins.items() if d == "inout"}
    if power != {"VDD", "VSS"}:
        raise LibertyError(f"{sp.cell}: supply pins {sorted(power)}, expected VDD and VSS")
    kh = kit_header(c.name)
    u = units(kh)
    libname = f"{sp.cell}_{c.name}"
    tpl = f"{len(c.slews)}x{len(c.loads)}"
    idx = (", ".join(_num(s / u["time"]) for s in c.slews), ", ".join(_num(x / u["cap"]) for x in c.loads))
    out = [f"/* {sp.cell} at {c.name}: mos_{c.sim}, {_num(c.vdd)} V, {_num(c.temp)} C.",
           "   Characterised by practicecell.characterise with ngspice on the Magic R+C",
           f"   extraction; header as in the kit's sg13g2_stdcell_{c.name}.lib. */",
           f"library ({libname}) {{",
           f'  comment : "practicecell reference cell {sp.cell}";']
    out += [f"  {k} : {v};" for k, v in kh.attrs.items() if k not in _SKIP]
    out += [f"  {k} ({','.join(args)});" for k, args in kh.complex]
    oc = kh.find("operating_conditions")[0]
    out += [f"  operating_conditions ({libname}) {{"] + [f"    {k} : {v};" for k, v in oc.attrs.items()]
    out += ["  }", f"  default_operating_conditions : {libname};",
            f"  voltage_map (VDD, {_num(c.vdd)});", "  voltage_map (VSS, 0);"]
    for group, name, var1 in (("lu_table_template", "delay", "input_net_transition"),
                              ("power_lut_template", "power", "input_transition_time")):
        out += [f"  {group} ({name}_{tpl}) {{", f"    variable_1 : {var1};",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{idx[0]}");', f'    index_2 ("{idx[1]}");', "  }"]
    out += _cell(sp, c, res, u, pins, tpl, idx)
    out.append("}")
    return "\n".join(out) + "\n"


def _cell(sp: Spec, c: Corner, res: dict, u: dict, pins: dict, tpl: str, idx) -> list[str]:
    leak = {k: v / u["leakage"] for k, v in res["leakage"].items()}
    out = [f"  cell ({sp.cell}) {{", f"    area : {_num(res['area'])};",
           f'    cell_footprint : "{sp.cell}";', "    dont_use : true;",
           f"    cell_leakage_power : {_g(sum(leak.values()) / len(leak))};"]
    for vec, outs in sp.states:
        when = _cond(list(zip(sp.inputs, vec)) + list(zip(sp.outputs, outs)))
        out += ["    leakage_power () {", f"      value : {_g(leak[f'{vec} {outs}'])};",
                f'      when : "{when}";', "    }"]
    out += ["    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
            "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }"]
    funcs, table = _functions(sp)
    if table:
        rows = ", \\\n        ".join(table)
        out += [f'    statetable ("{" ".join(sp.inputs)}", "{" ".join(funcs.values())}") {{',
                f'      table : "{rows}";', "    }"]
    for pin, d in pins.items():
        if d not in ("input", "output"):
            continue
        out += [f"    pin ({pin}) {{", f"      direction : {d};",
                '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";']
        if d == "input":
            cap = {k: v / u["cap"] for k, v in res["caps"][pin].items()}
            out += [f"      max_transition : {_num(c.slews[-1] / u['time'])};",
                    f"      capacitance : {_g((cap['rise'] + cap['fall']) / 2)};",
                    f"      rise_capacitance : {_g(cap['rise'])};",
                    f"      fall_capacitance : {_g(cap['fall'])};"]
        else:
            out += [f'      {"state_function" if table else "function"} : "{funcs[pin]}";',
                    f"      max_capacitance : {_num(c.loads[-1] / u['cap'])};",
                    f"      min_capacitance : {_num(c.loads[0] / u['cap'])};"]
            out += _timing(sp, pin, res, u, tpl, idx)
        out.append("    }")
    out.append("  }")
    return out


def groups(sp: Spec, out: str) -> dict[tuple[str, tuple], list[Arc]]:
    """The arcs to `out` by (related pin, condition on the other inputs): one
    timing group each, holding at most one rising and one falling arc."""
    g: dict[tuple[str, tuple], list[Arc]] = {}
    for a in sp.arcs:
        if a.out == out:
            g.setdefault((a.pin, a.when), []).append(a)
    for (pin, when), arcs in g.items():
        if len({a.rise_out for a in arcs}) != len(arcs):
            raise LibertyError(f"{sp.cell}: both edges of {pin} switch {out} the same way "
                               f"under {_cond(when) or 'no condition'}; one table cannot hold both")
    order = {p: k for k, p in enumerate(sp.inputs)}
    return dict(sorted(g.items(), key=lambda kv: (order[kv[0][0]], kv[0][1])))


def _table(kind: str, tpl: str, vals: list[list[float]], scale: float, idx) -> list[str]:
    ind = "        "
    rows = ", \\\n".join(f'{ind}  "' + ", ".join(_g(v / scale) for v in r) + '"' for r in vals)
    return [f"{ind}{kind} ({tpl}) {{", f'{ind}  index_1 ("{idx[0]}");', f'{ind}  index_2 ("{idx[1]}");',
            f"{ind}  values ( \\", rows + " \\", f"{ind}  );", f"{ind}}}"]


def _timing(sp: Spec, out: str, res: dict, u: dict, tpl: str, idx) -> list[str]:
    timing, power = [], []
    for (pin, when), arcs in groups(sp, out).items():
        senses = {a.rise_in == a.rise_out for a in arcs}
        sense = "non_unate" if len(senses) > 1 else "positive_unate" if True in senses else "negative_unate"
        cond = [f'        when : "{_cond(when)}";'] if when else []
        sdf = " && ".join(f"{p} == 1'b{v}" for p, v in when)
        timing += ["      timing () {", f'        related_pin : "{pin}";']
        timing += [f'        sdf_cond : "{sdf}";'] if when else []
        timing += [f"        timing_sense : {sense};", "        timing_type : combinational;"] + cond
        power += ["      internal_power () {", f'        related_pin : "{pin}";'] + cond
        for a in sorted(arcs, key=lambda a: not a.rise_out):      # rise tables first, as the kit
            t, edge = res["tables"][a.key], "rise" if a.rise_out else "fall"
            timing += _table(f"cell_{edge}", f"delay_{tpl}", t["delay"], u["time"], idx)
            timing += _table(f"{edge}_transition", f"delay_{tpl}", t["transition"], u["time"], idx)
            power += _table(f"{edge}_power", f"power_{tpl}", t["energy"], u["energy"], idx)
        timing.append("      }")
        power.append("      }")
    return timing + power


def _functions(sp: Spec) -> tuple[dict[str, str], list[str]]:
    """Each output's Boolean function of the inputs and no table; or, when an
    output holds state, internal nodes I<out> and the statetable rows
    (inputs : present state : next state) the model was seen to follow."""
    nxt: dict[str, dict[str, str]] = {}
    for v, cur, new in sorted(sp.transitions):
        nxt.setdefault(v, {})[cur] = new
    if all(len(set(d.values())) == 1 for d in nxt.values()):
        if len(nxt) != 2 ** len(sp.inputs):
            raise LibertyError(f"{sp.cell}: not every input vector is reachable")
        terms = lambda vs: "|".join("(" + _cond(zip(sp.inputs, v)) + ")" for v in vs)
        funcs = {}
        for o, out in enumerate(sp.outputs):
            ones = [v for v in sorted(nxt) if next(iter(nxt[v].values()))[o] == "1"]
            zeros = [v for v in sorted(nxt) if v not in ones]
            funcs[out] = ("1" if ones else "0") if not (ones and zeros) else \
                terms(ones) if len(ones) <= len(zeros) else f"!({terms(zeros)})"
        return funcs, []
    lh = lambda bits: " ".join("H" if b == "1" else "L" for b in bits)
    any_, keep = " ".join("-" for _ in sp.outputs), " ".join("N" for _ in sp.outputs)
    rows = []
    for v, d in sorted(nxt.items()):
        if len(set(d.values())) == 1:
            rows.append(f"{lh(v)} : {any_} : {lh(next(iter(d.values())))}")
        elif all(cur == new for cur, new in d.items()):
            rows.append(f"{lh(v)} : {any_} : {keep}")
        else:
            rows += [f"{lh(v)} : {lh(cur)} : {lh(new)}" for cur, new in sorted(d.items())]
    return {o: f"I{o}" for o in sp.outputs}, rows


def path(name: str, corner: str) -> Path:
    return ROOT / "cells" / name / f"{cells.generator(name).CELL}_{corner}.lib"


def regenerate(name: str) -> dict[Path, str]:
    """The Liberty text of every corner of cell `name` (simulated, or read from the cache)."""
    cs = corners()
    sp = characterise.spec(name)
    res = characterise.run(name, cs, sp)
    return {path(name, c.name): render(sp, c, res[c.name]) for c in cs}


def write_all(names: list[str] | None = None) -> list[Path]:
    """Regenerate and write cells/<name>/<CELL>_<corner>.lib for every reference cell."""
    written = []
    for name in names or cells.names():
        for p, text in regenerate(name).items():
            p.write_text(text)
            written.append(p)
    return written


# ---------------------------------------------------------------- checking

@dataclass(frozen=True)
class Entry:
    """One timing-table entry: output pin, related pin, `when` text, table kind, indices."""
    out: str
    related: str
    when: str
    table: str          # cell_rise, cell_fall, rise_transition or fall_transition
    i: int              # input slew index
    j: int              # output load index


def entries(lib: Path) -> list[Entry]:
    """The four corner entries (first and last slew x first and last load) of every timing table."""
    found = []
    for pin in _cell_group(parse(lib.read_text())).find("pin"):
        for t in pin.find("timing"):
            for g in t.groups:
                n, m = len(g.numbers("index_1")), len(g.numbers("index_2"))
                for i, j in sorted({(0, 0), (0, m - 1), (n - 1, 0), (n - 1, m - 1)}):
                    found.append(Entry(pin.args[0], t.value("related_pin"),
                                       t.attrs.get("when", "").strip('"'), g.kind, i, j))
    return found


def _cell_group(lib: Group) -> Group:
    found = lib.find("cell")
    if len(found) != 1:
        raise LibertyError(f"library {lib.args[0]} holds {len(found)} cells, expected one")
    return found[0]


def check(lib: Path, name: str, chosen: list[Entry] | None = None,
          tolerance: float = TOLERANCE) -> list[str]:
    """Re-simulate timing entries of `lib` from scratch (a fresh build and
    extraction, no cache; each arc reached by its own shortest sequence, at the
    conditions the file states) and return one line per entry off by more than
    `tolerance`, and per arc the model and the file disagree on.  Empty: it holds."""
    top = parse(lib.read_text())
    sp = characterise.spec(name)
    corner = top.args[0][len(sp.cell) + 1:]
    if not top.args[0].startswith(sp.cell + "_") or corner not in CORNERS:
        raise LibertyError(f"{lib}: library {top.args[0]} is not {sp.cell}_<{'|'.join(CORNERS)}>")
    c, u, cell = corner_of(top, corner), units(top), _cell_group(top)
    problems = _arcs_agree(sp, cell)
    chosen = entries(lib) if chosen is None else chosen
    with tempfile.TemporaryDirectory(dir=characterise.CACHE.parent) as d:
        net, _ = characterise.prepare(name, Path(d))
        runs, where = {}, {}
        with ThreadPoolExecutor(max_workers=characterise.workers()) as pool:
            for e in chosen:
                arc, group = _arc_of(sp, e), _lookup(cell, e)
                s = group.numbers("index_1")[e.i] * u["time"]
                l = group.numbers("index_2")[e.j] * u["cap"]
                where[e] = (arc, group, s, l)
                if (arc.key, e.i, e.j) not in runs:
                    runs[(arc.key, e.i, e.j)] = pool.submit(
                        characterise.measure, net, sp, list(arc.before) + [arc.vector], c, s, l,
                        Path(d) / f"run{len(runs)}")
            for e in chosen:
                arc, group, s, l = where[e]
                have = group.numbers("values")[e.i * len(group.numbers("index_2")) + e.j] * u["time"]
                got = runs[(arc.key, e.i, e.j)].result()["arcs"][arc.key][
                    "delay" if e.table.startswith("cell_") else "transition"]
                if abs(have - got) > tolerance * abs(got):
                    t = u["time"]
                    problems.append(
                        f"{sp.cell} arc {e.related}->{e.out}{' when ' + e.when if e.when else ''} "
                        f"{e.table}[{e.i}][{e.j}] (slew {s / t:g}, load {l / u['cap']:g}): "
                        f"Liberty {have / t:.4g}, simulated {got / t:.4g} (time unit {t:g} s), "
                        f"off by {100 * (have - got) / got:+.1f} %")
    return problems


def _arcs_agree(sp: Spec, cell: Group) -> list[str]:
    """The file's delay tables against the model's arcs, both ways."""
    have = set()
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            for g in t.find("cell_rise") + t.find("cell_fall"):
                have.add((t.value("related_pin"), pin.args[0], t.attrs.get("when", "").strip('"'),
                          g.kind == "cell_rise"))
    want = {(a.pin, a.out, _cond(a.when), a.rise_out): a for a in sp.arcs}
    return ([f"{sp.cell}: arc {want[k].key} of the model has no table" for k in sorted(set(want) - have)]
            + [f"{sp.cell}: table {r}->{o} when {w!r} {'rise' if up else 'fall'} is no arc of the model"
               for r, o, w, up in sorted(have - set(want))])


def _arc_of(sp: Spec, e: Entry) -> Arc:
    rise = e.table in ("cell_rise", "rise_transition")
    for a in sp.arcs:
        if (a.pin, a.out, _cond(a.when), a.rise_out) == (e.related, e.out, e.when, rise):
            return a
    raise LibertyError(f"{sp.cell}: the model has no arc {e.related}->{e.out} when {e.when!r} for {e.table}")


def _lookup(cell: Group, e: Entry) -> Group:
    for pin in cell.find("pin", e.out):
        for t in pin.find("timing"):
            if t.value("related_pin") == e.related and t.attrs.get("when", "").strip('"') == e.when:
                for g in t.find(e.table):
                    return g
    raise LibertyError(f"{cell.args[0]}: no {e.table} for {e.related}->{e.out} when {e.when!r}")
