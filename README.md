# Wufas

Wufas draws majority-based and conventional full adders for SKY130 as
pitch-matched full-custom row slices, tiles them into test structures and
writes the views a cell library needs. The layouts come from our own geometry
core in Python (gdstk for GDS, Magic for .mag). Every slice sits on the kit's
`unithd` site and abuts the `sky130_fd_sc_hd` cells.

## Commands

    make          # install the Python dependencies (gdstk, pytest), then
                  # build the library under build/: GDS, .mag and LEF, the
                  # extracted netlists, Liberty at tt and ss, Verilog models,
                  # and the comparison with sky130_fd_sc_hd__fa_1 at 1.8, 1.2
                  # and 0.8 V (build/comparison/)
    make test     # what CI runs: the build above, the unit tests, the routed
                  # block in flow/block/, then signoff run

Each step of `make test` is a target of its own, run in this order: `deps`,
`layouts`, `extract`, `characterise`, `verilog`, `datasheet`, `comparison`,
`unit`, `block` and `signoff` (which runs `signoff run signoff/wufas.toml` on what is built).
Each step assumes the ones before it. `make views` copies the rebuilt LEF,
Liberty, Verilog and datasheet over the committed ones after a change. Characterisation
runs one ngspice job per cell and corner on every core (`make JOBS=2` to hold
it to two) and prints a line each time a job finishes the runs from one input
state. `make comparison-all` runs the comparison study alone, one ngspice
session per supply, and `doc/comparison.rst` describes it.

## Outputs

Everything is written below `build/`. The Verilog models and the routed block
are made from the Liberty files of the same run, never from the committed
copies, and signoff's rebuilt check holds each committed copy to the file just
built.

| output | path | committed copy |
|---|---|---|
| GDS | `build/gds/CELL.gds` | none |
| Magic layout | `build/mag/CELL.mag` | none |
| LEF | `build/lef/wufas.lef` | `lef/wufas.lef` |
| extracted netlists | `build/extracted/CELL.spice` | none |
| Liberty, per corner | `build/lib/wufas__tt_025C_1v80.lib`, `build/lib/wufas__ss_100C_1v60.lib` | `lib/` |
| Verilog models | `build/verilog/CELL.v` | `cells/CELL.v` |
| datasheet | `build/doc/datasheet.rst` | `doc/datasheet.rst` |
| layout pictures of the adders | `build/pictures/CELL.png` | none |
| comparison tables | `build/comparison/1v80/table.rst` (and `1v20`, `0v80`) | the tables in `doc/comparison.rst` |
| routed block | `build/block/results/sky130hd/wufas_block/base/6_final.gds` and `.odb` | none |
| block timing | `build/block/timing/CORNER.rpt` | the table in `doc/structures.rst` |
| signoff report | `build/signoff/wufas/report.json` | none |

`pip install .` builds the package below `build/setuptools/` (set in
`setup.cfg`), so `build/lib/` holds only Liberty files.

## Tools

The project needs these on PATH, with `PDK_ROOT` pointing at a folder that
holds `sky130A`:

| tool | used for |
|---|---|
| `signoff` | sign-off of every cell: DRC, LVS, extraction, LEF, abutment, logic, Liberty, arcs, spec rows, faults |
| Magic | .mag views, and inside signoff |
| ngspice | characterisation, cross-checks, and inside signoff |
| Netgen, KLayout | inside signoff |
| OpenROAD-flow-scripts (`FLOW_HOME`), OpenROAD, Yosys | the routed block in `flow/block/` |
| Python 3.11 with gdstk and pytest | the generators and unit tests; `make` installs both from `pyproject.toml` |

`signoff run signoff/wufas.toml` prints a verdict as its last line. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending` with its reason, and CI passes on it. CI fails
on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Layout of the repository

| path | contents |
|---|---|
| `wufas/` | geometry core, rule table, device generators, writers, `cells/`, the tiler of test structures, the placement check |
| `cells/` | hand-written schematic and Verilog model of each cell |
| `lef/`, `lib/` | committed LEF and Liberty, rebuilt in CI and compared by signoff |
| `benches/` | ngspice decks: cross-checks, review cases, studies |
| `flow/block/` | ORFS configuration, netlist and hooks of the routed block |
| `signoff/` | signoff configuration, the specification's limits, the pending list |
| `tests/` | unit tests; `tests/cases/` holds inputs we wrote |
| `doc/` | template, cells, specification, review table, CI budget, comparison with the kit's full adder, the generated datasheet |
