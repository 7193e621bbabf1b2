# Routed block

`wufas_block` is a 4-bit ripple adder of `wufas__fa28_1` slices with a
`wufas__inv_1` on every input and a `wufas__inv_2` on every output. The full
adder is self-dual, so the inverted operands give the inverted sum and carry,
and the output inverters turn them back (S = A + B + CI). The carry of bit k
reaches bit k+1 through the router, never by abutment. OpenROAD-flow-scripts
places and routes it on the sky130hd platform with our LEF, GDS and tt
Liberty added, and signoff's `routed` check holds the final GDS to DRC and LVS.

    make -f flow/block/Makefile block NUM_CORES=2

This runs the flow from a clean `build/block/`, then checks that the
synthesised and final netlists still hold every instance of the source and
runs the padding check on `6_final.odb`. `make -C flow/block flow` reruns only
the ORFS stages that are out of date, and `check` runs the padding check alone.

## Cells and hooks

| cell | count | where it comes from |
|---|---|---|
| `wufas__fa28_1` | 4 | netlist |
| `wufas__inv_1` | 9 | netlist |
| `wufas__inv_2` | 5 | netlist |
| `wufas__tap` | 13 taps, 627 fillers | `tapcell -distance 14`, `filler_placement` |
| `wufas__end` | 22, two in each of 11 rows | `tapcell -endcap_master` |

The block holds no kit cell. Every `sky130_fd_sc_hd` cell, fillers included,
draws hvtp (78/44) over its p band and our slices draw none. A kit filler in
one row and another in the next row then meet at a single corner wherever our
cells sit beside them, which KLayout reports as hvtp.1 and hvtp.2. We fill
with our tap slice instead.

| hook | script | reason |
|---|---|---|
| `PRE_FLOORPLAN_TCL`, `POST_PDN_TCL` | `dont_touch.tcl` | the resizer must not swap or size our instances |
| `PRE_PDN_TCL` | `pdn_connect.tcl` | `global_connect` skips dont_touch instances, so the mark is lifted while the rails are tied |
| `PRE_*_TCL` of every placing stage | `padding.tcl` | padding is not stored in the odb, so each OpenROAD process sets it again |

## Padding

A slice with a signal wire on its side (CIN and COUT of the adders, CARRY of
the end slice) would short to a neighbour with a wire on the same track. Any
master with a signal pin shape on a routing layer that touches x = 0 or its
own width gets one site of padding on each side. Well pins do not count. The
rule is read from LEF, so a new adder is covered without a list of names.

`python -m wufas.placement` applies the same rule to a placed block and fails
when two such cells in one row are less than one site apart. It reads an odb,
or a DEF with `--lef` (tech LEF first). It exits 1 on an abutment and 2 when
it cannot read the block, for example

    $ python -m wufas.placement --lef tests/cases/placement/tech.lef \
        --lef tests/cases/placement/cells.lef tests/cases/placement/abut.def
    tests/cases/placement/abut.def: 6 instances of edge-pin masters (slice, stub), site 460 dbu
    abut: bit_0 (slice) and bit_1 (slice) at y = 0, gap 0 dbu, less than one site
    FAIL: 1 abutting pair of edge-pin cells

On the kit's LEF only `sky130_fd_sc_hd__probec_p_8` has such pins; it is on
the platform's dont_use list.
