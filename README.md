# SLATE

SLATE (Sky130 Loose-rule Asynchronous Threshold Elements) is an open library of
null-convention (NCL) threshold gates for SKY130. The cells sit on the 3.33 um row of
the kit's sky130_fd_sc_hs library, with its 0.48 um `unit` site and 0.37 um met1 pitch,
and lean toward yield: doubled diffusion contacts, poly and li1 spacings one grid step
above the minimum, and fully static gates.

Every cell is drawn by our own generator, `slategen` (Rust, in `gen/`), from a schematic
written by hand in `cells/`. It places the transistors and routes li1 and met1 by solving
constraint models with OR-Tools CP-SAT (z3 can be selected instead), and writes the cell
as a Magic `.mag` and as GDS. Magic writes the LEF from the `.mag`.

## Cells

| cell | function | sites |
|---|---|---|
| inv_1 | Y = !A | 3 |
| inv_2 | Y = !A, twice the drive of inv_1 | 4 |
| buf_2 | X = A, twice the drive of inv_1 | 5 |
| conb_1 | HI = 1 and LO = 0, each through a transistor | 4 |
| tap_1 | ties the N well to VPWR and the substrate to VGND | 1 |
| fill_1, fill_2 | well and implant continuity | 1, 2 |
| th12_1 | Z = A + B | 8 |
| th22_1 | Z rises when A and B are 1, falls when both are 0, holds otherwise | 10 |
| th23w2_1 | A weighs 2, threshold 2: Z rises when A is 1 or B and C are 1, falls when all are 0 | 18 |
| th33_1 | Z rises when A, B and C are 1, falls when all are 0, holds otherwise | 12 |

th23_1 is the twelfth cell of the first release and is not in the library yet.
`doc/template.rst` gives the lower bound of each width and `doc/sizing.rst` the sizing
that each logic cell ships.

## Set-up

On a fresh machine of the kind this project runs on:

    make          # builds the library with its Liberty and Verilog, and the routed ncl_add4 block
    make check    # runs the tests and the whole sign-off

`.ci/run` does the same from a clean clone and prints `signoff/pending` at the end.

## Sign-off

The sign-off is the command `signoff`, which this project needs on the machine. It is
configured in `signoff/slate.toml`, which includes the locked specification
`signoff/slate.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, a row
each with its reason, and no release is cut while that list holds a row.

## Layout of the repository

| path | contents |
|---|---|
| `cells/NAME.spice` | schematics, and `cells/NAME.place` for a cell whose placement search is slow (a recorded placement, `doc/generator.rst`) |
| `verilog/NAME.v` | Verilog models, written by `char/verilog.py` from the typical Liberty |
| `lib/` | Liberty at the tt and ss corners, written by `char/liberty.py` |
| `lef/` | LEF written by Magic, and the site |
| `tech/slate.toml` | every number of the template, explained in `doc/template.rst` |
| `gen/`, `solver/solve.py` | the generator and its solver process (`doc/generator.rst`) |
| `checks/` | the margin and contact-count checks |
| `block/` | the ncl_add4 adder: its netlist generator, netlist, testbench, flow configuration and platform writer (`doc/block.rst`) |
| `char/` | the characteriser (ngspice on the extracted netlists), the Liberty writer and the Verilog models (`doc/characterisation.rst`) |
| `benches/` | the sizing bench and its width search with drawn refinements (`doc/sizing.rst`), the inverter, rails and compare decks with their second sources (`doc/benches.rst`), the hold bench of the hysteresis cells (`doc/hold.rst`), and the Magic extraction of study cells and of tap_1 abutted to inv_1 |
| `study/` | the sizing study: the study cells' schematics, th23w2_1's 14-device form (`study/forms/`), the search plan and its result, and which sizing each cell ships |
| `reports/` | committed reports of the checks |
| `scripts/` | Magic scripts (LEF, GDS of a .mag, DRC) and the table that `make bench` prints |
| `tests/` | tests; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `signoff/` | sign-off configuration and the pending list |
| `doc/` | template, generator, sizing study, characterisation, benches, hold margin, block, design review and time budget |

## Tools and packages

The build uses tools that come with the machine: Magic, KLayout, ngspice, `signoff`,
OpenROAD with its flow scripts (`$FLOW_HOME`), Yosys and Icarus Verilog,
the SKY130 PDK under `$PDK_ROOT`, Rust (cargo) and Python 3.11. `.ci/run` installs the
rest:

| package | from | why |
|---|---|---|
| ortools 9.15.6755 | PyPI | CP-SAT solves the placement and routing models |
| numpy 2.4.6 | PyPI | the sizing bench reads its transfer curves (ortools needs it too) |
| z3-solver 4.15.4.0 | PyPI | the second solver, to cross-check a model |
| klayout 0.30.8 | PyPI | the margin and contact-count checks and the GDS tests, in the build's own virtual environment |
| serde, serde_json, toml | crates.io | the generator reads the template and writes models |
| sha2 | crates.io | digests of what a recorded placement was searched from |
| make, gcc | Debian | the build and the Rust linker |

Versions are pinned (`requirements.txt`, `gen/Cargo.lock`), so a rebuild solves the same
models and draws the same layout.
