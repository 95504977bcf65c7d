# practicecell

Graded transistor-level layout labs for an asynchronous-design course, on the
open IHP SG13G2 130 nm kit. Each lab has a reference cell, a student task and
a checker that grades a submission with no human: the kit's DRC and LVS,
Magic extraction with R and C, and ngspice at the kit's corners.

## Set up and run (fresh machine)

    make         # set up (venv, pip, apt), rebuild every reference cell, grade every lab's reference, print the table
    make test    # the whole check that CI runs

The machine must have the EDA tools on PATH (magic, klayout, ngspice, iverilog)
and the kit at `$PDK_ROOT/ihp-sg13g2`, with `$PYTHON_EXE` naming the Python
that has `klayout` for the kit's `run_drc.py`/`run_lvs.py`. `make` installs
bubblewrap (the grader's sandbox) from Debian and `klayout`, `pytest`,
`pytest-xdist` from PyPI into `.venv`. No package was substituted.

## Grading a submission

    .venv/bin/practicecell grade celement my_c2.py --json report.json
    .venv/bin/practicecell grade celement --reference

Exit 0 = pass, 1 = graded fail, 2 = could not be graded. The task and the
template are in `labs/celement/`.

## Layout of the repository

- `practicecell/`: the package. `kit.py` (kit paths, rule table, row measured
  from `sg13g2_inv_1`), `tcl.py` (Magic Tcl drawing), `build.py`, `drc.py`,
  `lvs.py`, `extract.py`, `simulate.py`, `bench.py`, `verilog.py`, `grade.py`,
  `sandbox.py`, `compare.py`.
- `cells/<cell>/`: reference generator, hand-written CDL, Verilog model.
- `labs/<lab>/`: `lab.toml` (cell, pins, bench), `bands.toml`, `task.md`, `template.py`.
- `reports/`: short committed reports, such as our cells against kit cells.
- `tests/`: pytest; `tests/cases/` are submissions written for the tests.

Nothing built is committed: GDS, `.mag`, extraction netlists and waveforms go to `build/`.
