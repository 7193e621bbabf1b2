# Routed block

`wufas_block` is a registered datapath, as a user's block would be. It holds
two 4-bit ripple adders side by side, one of `wufas__fa28_1` slices and one of
double-height `wufas__fa13_1` slices, and two `wufas__ha_1` half adders. The
kit's `sky130_fd_sc_hd__dfxtp_1` registers every input and output on one clock
(`clk`), 14 for each full adder, 8 for the half adders and 36 in all.
`wufas__fa26_1` is not in the block yet: the router finds no access point on
its SUM pin, which its own met1 covers on every track (`signoff/pending`). A `wufas__inv_1` sits between each input register
and its adder, and a `wufas__inv_2` between the adder and each output
register. The full adder is self-dual, so the inverted operands give the
inverted sum and carry, and the output inverters turn them back
(S = A + B + CI for the fa28 adder, S13 = A13 + B13 + CI13 for the fa13 one).
The half adders have no inverters ({HCO[k], HS[k]} = HA[k] + HB[k]).
The carry of bit k reaches bit k+1 through the router, never by abutment.
OpenROAD-flow-scripts places and routes the block on the sky130hd platform
with our LEF, GDS and tt Liberty added, and signoff's `routed` check holds the
final GDS to DRC and LVS.

    make -f flow/block/Makefile block NUM_CORES=2

This runs the flow from a clean `build/block/` and then four checks, each of
which stops the build when it fails:

| target | what it checks |
|---|---|
| `kept` | every instance of `wufas_block.v`, ours and the registers, is in the synthesised and the final netlist with the same name, master and nets (`python3 -m wufas.kept`); only the clock pins may move to the tree that CTS builds |
| `check` | padding and R0 rows on `6_final.odb` (`python3 -m wufas.placement`) |
| `timing-tt_025C_1v80`, `timing-ss_100C_1v60` | OpenSTA on the routed block at that corner, and each path's least period beside a sum of its Liberty arcs (`timing.tcl`, `python3 -m wufas.blocktiming`) |

`make -C flow/block flow` reruns only the ORFS stages that are out of date,
and each check can be run alone by its target. The timing reports land in
`build/block/timing/`, one for each corner, and the table of least periods
is in the test structures document (*Routed block*).

## Clock and constraints

`constraint.sdc` sets one clock of 16 ns on `clk`. The slowest path at ss,
the fa13 ripple into SUM3, needs about 14.4 ns, so the clock is set above the
slowest ss path and the resizer has nothing to repair. The flow itself times
at tt, where that path needs about 7.5 ns (figures of the run named in the
test structures document, *Routed block*). The data ports get input and output
delays of a fifth of the period, a `sky130_fd_sc_hd__buf_2` as their driver
and 5 fF as their load. The registers are not marked dont_touch. The `kept`
check shows that the resizer left them alone.

## Cells and hooks

| cell | count | where it comes from |
|---|---|---|
| `sky130_fd_sc_hd__dfxtp_1` | 36 | netlist |
| `wufas__fa28_1` | 4 | netlist |
| `wufas__fa13_1` | 4, each over an R0 row and the MX row above it | netlist |
| `wufas__inv_1` | 18 | netlist |
| `wufas__inv_2` | 10 | netlist |
| `wufas__ha_1` | 2 | netlist |
| `sky130_fd_sc_hd__clkbuf_4`, `clkbuf_1`, `clkinv_2` | 5, 1, 1 | CTS, the clock tree |
| `sky130_fd_sc_hd__bufinv_16` | 1 | CTS, a dummy load |
| `wufas__tap` | 1301 taps, spacers and fillers | `tapcell -distance 14`, `tapcell.tcl`, `filler_placement` |
| `wufas__end` | 40, two in each of 20 rows | `tapcell -endcap_master` |

The counts of the last four rows come from the run named in the test
structures document and move with the placement.

The registers and clock buffers share the rows with our slices. Every
`sky130_fd_sc_hd` cell draws hvtp (78/44) over its p band, and every
single-height slice of ours draws an hvtp strip along its VPWR edge, so kit
cells and ours may meet in either order across a VPWR edge (the design
review, finding H-1). The gaps are filled with our tap slice, one site each,
as they were before the strip was drawn.

| hook | script | reason |
|---|---|---|
| `TAPCELL_TCL` | `tapcell.tcl` | taps and end caps from our slices, and a spacer tap beside every end cap |
| `PRE_FLOORPLAN_TCL`, `POST_PDN_TCL` | `dont_touch.tcl` | the resizer must not swap or size our instances |
| `PRE_PDN_TCL` | `pdn_connect.tcl` | `global_connect` skips dont_touch instances, so the mark is lifted while the rails are tied |
| `PRE_*_TCL` of every placing stage | `padding.tcl` | padding is not stored in the odb, so each OpenROAD process sets it again |

## Padding

A slice with a signal wire on its side (CIN and COUT of the adders, CARRY of
the end slice) would short to a neighbour with a wire on the same track. Any
master with a signal pin shape on a routing layer that touches x = 0 or its
own width gets one site of padding on each side. Well pins do not count. The
rule is read from LEF, so a new adder is covered without a list of names.

The detailed placer holds padding between movable cells only. It will put a
padded adder right against a fixed end cap, as it did with `bit13_0` in the
first run of the block with fa13. So `tapcell.tcl` places a fixed
`wufas__tap` on the inner side of every end cap, and an adder can then touch
only that tap, which has no signal wire.

On the kit's LEF only `sky130_fd_sc_hd__probec_p_8` has such pins. It is on
the platform's dont_use list.

## Double-height cells on R0 rows

A double-height slice has VGND on its bottom and top edges and VPWR in the
middle. That matches the rails only when its origin is on an R0 row, so the MX
row above brings VGND back at the top. The slices declare `SYMMETRY Y` only,
because OpenROAD put 4 of 12 double-height instances with `SYMMETRY X Y` onto
MX rows and `check_placement` reported nothing (design review R4-3). The
instance itself must be R0 as well. MY would keep the rails right, but the
slice has been shown DRC-clean beside kit cells only as drawn.

## Placement check

`python -m wufas.placement` applies both rules to a placed block. A master is
double-height when its LEF height is more than the height of the block's row
site. The check fails when two edge-pin cells in one row are less than one
site apart, or when a double-height instance is not R0 or its rows do not run
R0 then MX from its origin. It reads an odb, or a DEF with `--lef` (tech LEF
first). It exits 0 when both rules hold, 1 on a violation and 2 when it
cannot read the block or judge it (for example an unplaced instance). An
example with an abutment:

    $ python -m wufas.placement --lef tests/cases/placement/tech.lef \
        --lef tests/cases/placement/cells.lef tests/cases/placement/abut.def
    tests/cases/placement/abut.def: 6 instances of edge-pin masters (slice, stub), site 460 dbu
    abut: bit_0 (slice) and bit_1 (slice) at y = 0, gap 0 dbu, less than one site
    tests/cases/placement/abut.def: 0 instances of double-height masters (none), row 2720 dbu
    FAIL: 1 abutting pair of edge-pin cells

And one with double-height cells on the wrong rows, where `stack` is a
made-up slice 5.44 um tall:

    $ python -m wufas.placement --lef tests/cases/placement/tech.lef \
        --lef tests/cases/placement/cells.lef --lef tests/cases/placement/tall.lef \
        tests/cases/placement/stack_mx.def
    tests/cases/placement/stack_mx.def: 4 instances of edge-pin masters (stack), site 460 dbu
    tests/cases/placement/stack_mx.def: 4 instances of double-height masters (stack), row 2720 dbu
    row: bit_1 (stack) at (4140, 2720): orientation MX, origin on ROW_1 (MX), row 2 on ROW_2 (R0)
    row: bit_3 (stack) at (6440, 2720): origin on ROW_1 (MX), row 2 on ROW_2 (R0)
    row: bit_2 (stack) at (920, 5440): orientation MX
    FAIL: 3 double-height instances off R0 rows
