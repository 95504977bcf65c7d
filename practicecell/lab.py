"""A lab: its cell, pins, reference, benches and grading bands, read from labs/<lab>/.

A lab grades one cell, or several: then lab.toml holds the shared keys at
the top and one [variants.<name>] table per cell (its cell, reference,
schematic, model...), and a submission is graded as the cell its Tcl loads."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import bench

ROOT = Path(__file__).resolve().parents[1]


class LabError(ValueError):
    pass


@dataclass(frozen=True)
class Lab:
    name: str
    title: str
    cell: str
    reference: Path
    schematic: Path
    model: Path
    inputs: list[str]
    outputs: list[str]
    power: list[str]
    start: list[str]
    energy_cycle: list[str]
    stimulus: bench.Stimulus
    bands: dict
    kit_netlist: str = ""
    variant: str = ""                       # "" for a one-cell lab
    also_accepts: tuple[Path, ...] = ()     # schematics LVS accepts besides `schematic`
    kit_cell: str = ""                      # kit cell measured beside ours on the skew bench
    delay_sequence: tuple[str, ...] = ()    # the skew bench's input vectors

    @property
    def pins(self) -> set[str]:
        return set(self.inputs + self.outputs + self.power)

    def energy_grade(self, ratio: float) -> str | None:
        """The letter of the first energy band the ratio fits, or None."""
        return self.band("energy", ratio)

    def band(self, table: str, ratio: float) -> str | None:
        """The letter of the first band of bands.toml [table] the ratio fits, or None."""
        for letter, limit in sorted(self.bands[table].items(), key=lambda kv: kv[1]):
            if ratio <= limit:
                return letter
        return None


def names() -> list[str]:
    return sorted(p.parent.name for p in (ROOT / "labs").glob("*/lab.toml"))


def _read(name: str) -> tuple[dict, dict]:
    folder = ROOT / "labs" / name
    if not (folder / "lab.toml").exists():
        raise LabError(f"no lab {name!r}; labs: {', '.join(names())}")
    return (tomllib.loads((folder / "lab.toml").read_text()),
            tomllib.loads((folder / "bands.toml").read_text()))


def variants(name: str) -> list[str]:
    """The variant names of a lab of several cells; [] for a one-cell lab."""
    return list(_read(name)[0].get("variants", {}))


def load(name: str, variant: str | None = None) -> Lab:
    d, bands = _read(name)
    table = d.pop("variants", {})
    if table:
        if variant not in table:
            raise LabError(f"lab {name!r} has several cells; choose a variant: {', '.join(table)}")
        d = {**d, **table[variant]}
    elif variant:
        raise LabError(f"lab {name!r} has one cell and no variant {variant!r}")
    stim = bench.Stimulus(d["inputs"], d["outputs"], load=d["load_fF"] * 1e-15,
                          slew=d["slew_ps"] * 1e-12, period=d["period_ns"] * 1e-9)
    return Lab(name=name, title=d["title"], cell=d["cell"], reference=ROOT / d["reference"],
               schematic=ROOT / d["schematic"], model=ROOT / d["model"], inputs=d["inputs"],
               outputs=d["outputs"], power=d["power"], start=d["start"],
               energy_cycle=d["energy_cycle"], stimulus=stim, bands=bands,
               kit_netlist=d.get("kit", {}).get("netlist", ""), variant=variant or "",
               also_accepts=tuple(ROOT / p for p in d.get("also_accepts", [])),
               kit_cell=d.get("kit_cell", ""), delay_sequence=tuple(d.get("delay_sequence", [])))


def load_all(name: str) -> list[Lab]:
    """Every cell of a lab: [load(name)] for a one-cell lab, one Lab per variant otherwise."""
    return [load(name, v) for v in variants(name)] or [load(name)]
