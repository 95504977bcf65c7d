"""A lab: its cell, pins, reference, benches and grading bands, read from labs/<lab>/."""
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

    @property
    def pins(self) -> set[str]:
        return set(self.inputs + self.outputs + self.power)

    def energy_grade(self, ratio: float) -> str | None:
        """The letter of the first energy band the ratio fits, or None."""
        for letter, limit in sorted(self.bands["energy"].items(), key=lambda kv: kv[1]):
            if ratio <= limit:
                return letter
        return None


def names() -> list[str]:
    return sorted(p.parent.name for p in (ROOT / "labs").glob("*/lab.toml"))


def load(name: str) -> Lab:
    folder = ROOT / "labs" / name
    if not (folder / "lab.toml").exists():
        raise LabError(f"no lab {name!r}; labs: {', '.join(names())}")
    d = tomllib.loads((folder / "lab.toml").read_text())
    bands = tomllib.loads((folder / "bands.toml").read_text())
    stim = bench.Stimulus(d["inputs"], d["outputs"], load=d["load_fF"] * 1e-15,
                          slew=d["slew_ps"] * 1e-12, period=d["period_ns"] * 1e-9)
    return Lab(name=name, title=d["title"], cell=d["cell"], reference=ROOT / d["reference"],
               schematic=ROOT / d["schematic"], model=ROOT / d["model"], inputs=d["inputs"],
               outputs=d["outputs"], power=d["power"], start=d["start"],
               energy_cycle=d["energy_cycle"], stimulus=stim, bands=bands,
               kit_netlist=d.get("kit", {}).get("netlist", ""))
