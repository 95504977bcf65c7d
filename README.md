# practicecell

Graded transistor-level layout labs for an asynchronous-design course, on the
open IHP SG13G2 130 nm kit. Each lab has a reference cell, a student task and
a checker that grades a submission with no human: the kit's DRC and LVS,
Magic extraction with R and C, and ngspice at the kit's corners. The cells
abut the kit's `sg13g2_stdcell`, ship LEF, per-corner Liberty, Verilog with
specify and a datasheet, and are placed and routed by OpenROAD in a block.

## Set up and run (fresh machine)

    make         # set up (venv, pip, apt), rebuild every reference cell and its views, grade every lab's reference, print the table
    make test    # the whole check that CI runs (.ci/run calls it)

The machine must have the EDA tools on PATH (magic, klayout, ngspice,
iverilog, sta, openroad, yosys), the kit at `$PDK_ROOT/ihp-sg13g2`,
`$PYTHON_EXE` naming the Python that has `klayout` for the kit's
`run_drc.py`/`run_lvs.py`, and OpenROAD-flow-scripts at `$FLOW_HOME`. `make`
installs bubblewrap (the grader's sandbox) from Debian and `klayout`,
`matplotlib`, `pytest`, `pytest-xdist` from PyPI into `.venv`. No package was
substituted. `make block` runs the routed block and its sign-off alone.

## Grading a submission

    .venv/bin/practicecell grade celement my_c2.py --json report.json
    .venv/bin/practicecell grade celement --reference

Labs: `celement` (C-element with weak keeper), `balanced` (balanced NAND2 or
NOR2, graded on A/B skew against the kit cell), `asymmetric` (asymmetric
C-element), `resetc` (C-element with active-low reset). Exit 0 = pass,
1 = graded fail, 2 = could not be graded. Each lab's task and template are in
`labs/<lab>/`.

## Layout of the repository

- `practicecell/`: the package, one step per module. `kit.py` (kit paths,
  rule table, row measured from `sg13g2_inv_1`), `tcl.py` (Magic Tcl drawing),
  `build.py` and `psd.py` (Magic to GDS, the kit's pSD band), `drc.py`,
  `lvs.py`, `extract.py`, `simulate.py`, `bench.py`, `verilog.py` (the model
  is the specification), `grade.py`, `sandbox.py`, `skew.py`, `compare.py`;
  views: `lef.py`, `pin_access.py`, `characterise.py`, `liberty.py`,
  `specify.py`, `datasheet.py`; sign-off: `xor.py`, `abutment.py`, `block.py`.
- `cells/<cell>/`: generator, hand-written CDL, Verilog model with specify,
  LEF, Liberty per corner, datasheet.
- `labs/<lab>/`: `lab.toml` (cell, pins, bench), `bands.toml`, `task.md`, `template.py`.
- `block/`: the OpenROAD-flow-scripts design (config, SDC, small Tcl steps).
- `reports/`: short generated reports (ours against kit cells, XOR, block).
- `tests/`: pytest; `tests/cases/` are submissions written for the tests.

Nothing built is committed: GDS, `.mag`, extraction netlists, waveforms and
routed results go to `build/`.
