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

`make views` copies the rebuilt LEF, Liberty and Verilog over the committed
ones after a change. Characterisation runs one ngspice job per cell and corner
on every core (`make JOBS=2` to hold it to two). `make comparison-all` runs the
comparison study alone, one ngspice session per supply, and `doc/comparison.rst`
describes it.

`make` rebuilds the datasheet `doc/datasheet.rst` from the Liberty files and the LEF (`make views` copies it back) and draws each adder's layout with KLayout into `build/pictures/`, which is not committed.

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
| `doc/` | template, cells, specification, review table, CI budget, comparison with the kit's full adder |
