Design review
=============

The plan in *Wufas architecture* was reviewed before design work by reading it
against the requirements and working each finding as a concrete case. This
table keeps the findings with the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. DR-1 to DR-8 come from
*Design review of the plan*, and DR-9 to DR-12 from its section *Review of
the changed plan*, a review of change 8. R2-1 to R2-6 come from a second review. Its circuit
cases were run at schematic level at tt, 25 C and 1.8 V with the kit's combined
models, in the decks under ``benches/review/``, and the others were worked from
the rules and the plan's own figures. R3-1 to R3-9 come from a third review, of the plan
as the second one changed it (see *Changes to the plan* below), whose circuit
cases were run the same way. L-1 comes from a schematic study of the capacitor
leaf, run ahead of the X bench with 30 mismatch samples at tt 1.8 V for the
threshold's sigma. R4-1 to R4-6 come from a fourth review, of change 7, and L-2 from the
level bench as run on commit ac36e27, when it still held fa14 and fa16. H-1 to H-5
come from *Review of the hvtp strip, the registered block and the driver edges*,
a review of the ninth change. S-1 comes from a re-simulation of the slow-input
grid points of every table. A row whose part is not built yet carries the rule
that the part is built to, and names its key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 36 7 31 20

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR-1
     - MOS capacitors of W = L = 1 um, an nfet and a pfet in parallel with
       their gates on X, move X only from 0.77 V (one input high) to 0.92 V
       (two high) at tt 1.8 V, where ideal capacitors give 0.6 and 1.2 V. The
       window is about 150 mV at tt, 140 mV at ss and 47 mV at 0.8 V, against a
       32 mV mismatch sigma of the inverter threshold and corner shifts of up
       to 120 mV. An nfet alone never lifts X to the threshold. signoff's logic
       check failed at tt on such a cell (11 of 29 steps differ).
     - high
     - The leaf and the majority inverter are chosen by the X bench before any
       majority adder is drawn. It prints X for zero to three high inputs and
       the threshold at five process corners and three supplies over 30
       mismatch samples, and the margin is a specification row. Where no leaf
       meets it, the cells stay pending with the measured numbers. A MIM
       variant (546 mV window) may follow as a separately named study cell.
     - The X bench (``benches/xbench.sp``) in every CI run: the
       specification's majority_margin row at tt and ss over 30 mismatch
       samples, on the drawn and extracted leaf. *Capacitive majority* keeps
       the candidates. Pending: fa13 and fa15 (wufas-cell rows).
   * - DR-2
     - X has no DC path. ngspice's optran fallback sets X to its power-up level
       only in the first analysis of a session, and a second transient in the
       same session starts X at 0 V without a message (inputs 110 gave COUT_N =
       1.80 V where 0.29 V is due). signoff's arcs decks run many analyses in
       one session, so 6 of 12 delay items failed on a majority cell with ideal
       capacitors.
     - high
     - Our decks set X by ``.ic`` to the power-up level of the starting input
       state, measured once for each corner and state in a fresh session.
       signoff's logic and arcs checks get the 000 level through the cell's
       ``start`` setting, a parameter of each corner. signoff's arcs decks
       start every trial at 000 and ramp the side inputs in before the
       measured edge, so X follows by charge as it does in the cell, within
       about 6 mV of the characteriser's power-up levels, and no 'tool:' row
       is needed. What remains on fa13 is the cell's own miss: SUM's fall
       depends on how long its starting state was held (*Cells*, SUM delay
       against hold time).
     - ``tests/test_characterize.py`` runs one transient twice in a session
       on a floating-node test cell and holds X within 1 mV. signoff's arcs
       check on fa13, with the hold-time rows in ``signoff/pending``;
       ``benches/fa13_hold.sp`` and ``benches/fa13_hold_ss.sp``. Pending:
       wufas-cell:wufas__fa15_1.
   * - DR-3
     - A PMOS pass device with its gate on VGND passes a low only down to about
       0.7 V. SUM of the published 15T was 0.76 V 2 ns after the edge and 0.40
       V after 1 us (tt 1.8 V), outside signoff's 10% logic bound at tt and ss.
       SUM_N of the 13T sat at 0.69 V at 1.2 V, which its output inverter reads
       as a high.
     - high
     - The published 15T and 13T are built exactly, the 15T as a block with a
       stated swing and the 13T as a row cell at tt and ss only. The 16- and
       14-device versions add an NMOS with its gate on VPWR beside the pass
       device. R2-2 shows that this does not make them full swing, and both
       are retired (change 8).
     - The level bench (``python3 -m wufas.study.levels``, *Majority adder
       levels*) at schematic level at 16 points; L-2 gives what it found.
       Pending: wufas-cell rows of fa13 and fa15, the fa15 swing rows
   * - DR-4
     - The 10T as we read it stacks two threshold drops. SUM's low is 0.73 V
       and its high 1.07 V at tt 1.8 V, and its function fails at 1.2 V and 0.8
       V. In a 2-bit ripple at ss, bit 1's SUM reached 1.59 V where a 0 is due.
       Its outputs never cross 20% and 80% of the supply, so it cannot be
       characterised as a row cell.
     - high
     - fa10 is a block with stated levels at tt and ss, checked at schematic
       level at every corner before layout. It has no Liberty and no place in
       the routed block, and 1.2 V and 0.8 V are listed misses.
     - pending: wufas-cell:wufas__fa10_1, wufas:spec:swing_fa10_sum_low and the
       other fa10 swing rows, wufas-miss:wufas__fa10_1/tt_025C_1v20,
       wufas-miss:wufas__fa10_1/tt_025C_0v80
   * - DR-5
     - Where the carry passes through a device with no restoring gate (the
       10T), rings and chains are RC ladders. A 31-slice ring ran 8 to 98 times
       slower than 2N single-stage arcs, and a 16-bit chain 10.6 times.
     - medium
     - The ring tolerance applies only to adders whose COUT is driven by a
       gate. The 10T's chain and ring are compared with a second simulation of
       the same structure, and its ring row stays listed.
     - pending: wufas:spec:ring_carry, wufas-miss:ring_carry/wufas__fa10_1
   * - DR-6
     - Holding the ss ring to the typical Liberty file fails at every corner
       but tt, because the kit's own fa_1 carry is 2.0 times slower at ss and
       0.61 times as long at ff.
     - medium
     - Each corner's ring is compared with the Liberty file of the same corner.
     - pending: wufas:spec:ring_carry
   * - DR-7
     - With a 7 x 7 grid and separate runs for SUM and COUT, a full adder
       needed 1,764 transients a corner at 0.2 to 0.28 s each. Two corners took
       32 to 45 min on 2 cores, the studies over 10 min, and the whole run 78
       to 93 min against 60. Loading the kit's models costs about 7 s for every
       ngspice process.
     - high
     - A 5 x 5 grid, one transient for every output that moves, runs that stop
       once the outputs settle, one ngspice process for each cell and corner,
       and more corners only when they fit. Every step is timed on 2 cores.
       R2-6 shows that the studies still lack budget lines.
     - *CI budget*, and the step times that every CI run prints
   * - DR-8
     - Power taken at the cell's VPWR alone misses the energy that comes in
       through the inputs. Over the 56 transitions, 66% of the 10T's energy
       came from its drivers, so its power and PDP would look three times too
       good.
     - medium
     - Each adder shares one measured supply with its three drivers, and the
       loads have a supply of their own. Each row states its pfet flavour,
       because fa_1 uses pfet_01v8_hvt.
     - pending: wufas-study:comparison, with a hand check of the 10T's energy
       for the step from 100 to 101, which the CIN driver delivers
   * - DR-9
     - A ring of majority slices started from per-state X levels always has
       one slice whose charge contradicts its input. In a 5-slice schematic
       ring (leaves W = L = 1 um, the five-device inverter) that slice's X sat
       at 0.565 V with CIN at 1.8 V for 60 ns and the ring never toggled.
       From ngspice's own start, or from a supply ramp with X at 0 V, the same
       ring ran at 3.9 to 4.1 ns.
     - high
     - Not built yet. Ring benches start from a supply ramp inside the
       transient with every node at 0 V, X included (``uic``), and measure
       the period only after the ramp has settled. Chains keep the per-state
       levels, which agree along a chain.
     - The ring bench of fa13, pending: wufas-macro:wufas__ring_fa13
   * - DR-10
     - A ``.ic`` is read once per session. Three transients all started X at
       0.7 V, the third after ``alterparam xic=0.3``, and only a run after
       ``reset`` started at 0.3 V. A characteriser that loops over about 600
       arcs would keep the first state's level for the other seven states
       without a message. signoff writes ``start`` as a ``.ic``, so an arcs
       trial that began in another input state would start X wrongly.
     - high
     - The characteriser sorts its runs by starting input state. Before each
       leakage operating point, and before the first transient of each new
       starting state, its deck sets ``xic`` to that state's level with
       ``alterparam`` and then runs ``reset``, so the ``.ic`` is read again.
       signoff's arcs trials all begin at 000, where its ``.ic`` is right, and
       walk to their starting state by ramping the side inputs in.
     - ``tests/test_characterize.py``,
       test_floating_node_starts_at_each_states_own_level: on the
       floating-node test cell, three consecutive transients from inputs 010,
       110 and 100 read X 25 ps in, before the edge, within 1 mV of 0.6, 1.2
       and 0.6 V, and the deck holds one ``reset`` for each of the three
       states. ``benches/fa13_hold.sp`` repeats signoff's walk and gives its
       figures within 0.4 ps.
   * - DR-11
     - One leaf halved costs 60 mV of margin at tt and 44 to 57 mV at ss
       (schematic), against 63.5 and 31.8 mV of mean less three sigma. A
       leaf-ratio limit taken from the margin fails exactly when the margin
       does, so the fault is caught at ss only, by 12 to 25 mV, and lost once
       the inverter is resized for the wiring on X.
     - high
     - Not built yet. The leaf-ratio row's limit comes from how closely the
       drawn leaves match over mismatch samples, so a 50% error fails it at
       any margin. The halved-leaf fault on fa13 is aimed at that row.
     - The margins study, pending: wufas-study:margins,
       wufas-fault:fa13_half_cap
   * - DR-12
     - With the logic well band at y = 1.305 to 4.135 across the whole width,
       a leaf well 0.635 um from each VGND edge and 1.27 um from the band has
       no place (it would have to end below 0.035 or start above 5.405).
       OpenROAD stand-ins wider than 12.42 um, with one site of padding, were
       placed only at the core's edges (12.88 and 13.34 um) or not at all
       (14.26 um, DPL-0036), against taps 13.8 um apart between rows.
     - high
     - Not built yet. The logic well band is cut over one or two leaf
       columns, each piece of logic well has its own n-tap, leaf wells stay
       within y = 0.635 to 4.805, and a double-height slice is at most 27
       sites (12.42 um) wide.
     - The stacked DRC trial of the double-height frame
       (``python3 -m wufas.study.stacked``, run by ``tests/test_double.py``)
       and signoff's routed check of the block with four fa13
   * - R2-1
     - A leaf with its own n-well cannot sit in stacked, flipped rows. The
       flipped row above brings its n-well down to 5.44 - 2.91 = 2.53 um, so by
       nwell.2a (1.27 um) the leaf's well must end at 1.26 um or lower. With
       the same adder mirrored below across VGND, the two wells must start at
       0.635 um or higher. That leaves 0.625 um, less than nwell.1 (0.84 um),
       and a pfet of the least width needs 0.42 + 2 x 0.18 = 0.78 um of well
       (difftap.8). Even with no mirrored neighbour below, the flipped row
       above leaves 0 to 1.26 um, short of the 1.36 um that the W = 1 um leaf
       needs. A throwaway layout of bare n-well shapes run through the kit's
       KLayout deck gave nwell.1 or nwell.2a errors for each of three stacked
       placements and none for the lone row.
     - high
     - The double-height frame and its stacked trial are built (*Slice template*),
       and the X bench does not yet give height beside width. The X bench chooses a leaf with a well of its own only in
       a slice that stays clean with itself mirrored above and below and under
       a flipped kit row, shown by a stacked DRC trial before the choice. In a
       2.72 um slice none can, so such leaves need a double-height slice (5.44
       um, VGND on both outer edges, each such well at least 0.635 um inside
       them), and the X bench gives height beside width.
     - pending: wufas-review:R2-1
   * - R2-2
     - fa14 and fa16 keep their pass gate on at inputs 000 and 111, where the
       correction networks must win against it. With inverters of 0.42/0.84 um,
       pass devices of 0.42 um and chains of 0.84 um pfets and 0.42 um nfets,
       fa14 gives SUM = 1.80 V at 000 where a 0 is due, and COUT = 1.47 V at
       111, drawing 45 and 65 uA. With chains four times as wide, SUM is right
       but COUT sits at 0.35 V and 0.91 V, drawing 117 and 121 uA. fa16, with
       our reconstruction of the 15T's correction network, gives SUM = 1.53 V
       at 000 and 0.20 V at 111, and the published 15T with the same network
       gives the same 1.53 V at 000. The published 13T draws 28 and 46 uA in
       these states. A scratch sweep with the COUT inverter up to eight times
       and the chains up to sixteen times as wide brought fa14 within 10% of
       the rails only at about 200 uA.
     - high
     - Not built yet. Each majority adder states SUM and COUT levels and the
       supply current at 000 and 111 at every corner it claims. fa14 and fa16
       are row cells only where both outputs settle within 10% of the rails in
       those states and the supply current there is no larger than in the other
       six. A gate tied to a rail cannot turn off, so this needs a pass gate
       controlled by a signal that is off at 000 and 111, which the 14- and
       16-device circuits do not have, so they are retired (change 8). The
       rows of SUM, COUT and supply current at 000 and 111 still apply to fa13
       and fa15.
     - ``benches/review/pass_gate_fight.sp``. fa13: the levels_fa13 bench and
       its rows at tt and ss (*Specification*, section *13T levels and static
       current*). Pending for fa15: wufas-review:R2-2
   * - R2-3
     - The plan's margin is the distance from the threshold to the nearer of
       X(1) and X(2), which has no sign. For the input-well leaf, X(1) = 0.53 V
       and X(2) = 0.87 V, and the threshold is 0.98 V at fs. The distance is
       0.11 V, above 3 x 32 mV = 0.096 V, so the row passes although both
       levels lie below the threshold and two high inputs read as a minority.
       The logic check runs at tt and ss only, so nothing else catches this at
       fs.
     - high
     - Already handled in *Specification*, section *Majority decision margin*,
       which takes min(Vth - X1, X2 - Vth) with X1 the highest level with one
       input high and X2 the lowest with two. The example then gives -0.11 V
       and fails. The binding rows run at tt and ss, and the X bench prints the
       skewed corners, where a negative margin must be listed as a miss.
     - The majority_margin row, whose figure is signed (``wufas/study/xbench.py``
       and its unit tests)
   * - R2-4
     - fa14's COUT pin drives SUM_N through the pass gate, and fa16's SUM pin
       hangs on COUT_N, which drives the COUT inverter. With A rising at B = 1,
       CIN = 0 (ideal 9 fF capacitors), fa14's SUM fall with 5 fF on SUM took
       266 ps with 5 fF on COUT, 412 ps with 20 fF and 667 ps with 50 fF.
       fa16's COUT rise with 5 fF on COUT took 313, 435 and 605 ps for the same
       loads on SUM. Each Liberty table is indexed by its own output's load
       only, so a timing run reads the 5 fF figure whatever the other output
       carries.
     - high
     - Not built yet. Where one output's transient passes through the other
       output's node, each table is taken with the other output at its load
       limit, or the outputs are isolated (the pass device driven from an
       internal copy of COUT). The cell's description says which. fa13 is
       characterised with the other output at its limit.
     - ``benches/review/cross_load.sp``; the measured error of fa13's tables
       in *Cells*, section *SUM against the load on COUT*. Pending:
       wufas-review:R2-4
   * - R2-5
     - X holds charge on gate oxide only, so its charge on silicon after
       manufacture and its drift under leakage are not set by the design. For
       the input-well leaf (W = L = 1 um, inverter 0.42/0.42 um), X is 0.509 V
       with one input high and 0.846 V with two, and X's capacitance at inputs
       110 is 11.7 fF, so 1 fC moves X by 85 mV. Even with the threshold in the
       middle of this 337 mV window, about 2 fC taken from X makes COUT wrong
       at 110 from power-up, and 1 pA drawn from X does the same after about 2
       ms. With the deck's own threshold of 0.830 V, 1 pA flipped COUT_N after
       229 us. The kit's models carry no gate current, so leakage has to be
       injected.
     - high
     - Not built yet. In the margins study, specification rows give the charge
       on X that the cell tolerates and its hold time at the worst corner, each
       with a limit. fa14 and fa16 were to get a reset or DC-restoring path on
       X and are retired (change 8). fa13 and fa15 keep a gate-only X, so
       their hold time is a computed figure with the source of its current
       stated, and they are described with that caveat rather than as fully
       static cells.
     - ``benches/review/x_charge.sp``, pending: wufas-study:margins,
       wufas-review:R2-5
   * - R2-6
     - The budget's studies line (8 min) covers only the X bench and the
       comparison, and the total is 56 of 60 min. The margins study runs all 56
       transitions for four adders at five corners. At the plan's own figure
       for the 0.8 V comparison session (3.5 to 7 min for eight adders, 0.44 to
       0.88 min each), twenty adder-corner runs at one supply take 8.8 to 17.5
       core-minutes, or 4.4 to 8.8 min on 2 cores, against 4 min to spare. The
       search for the lowest supply needs more than one supply point, and the
       31-slice rings and 16-bit chains have no line at all.
     - medium
     - Not built yet. The budget gets lines for the margins study, the chains
       and the rings, each with its run count, and cost is cut elsewhere (a
       faster characteriser, shared simulation sessions) until the full total
       is under 60 min.
     - pending: wufas-review:R2-6
   * - R3-1
     - The stacked DRC run of change 2 has no neighbour beside the slice. A
       leaf well 0.635 um inside both VGND edges and 0.30 um from the left edge
       is clean stacked with itself and between kit rows sharing its VGND rail,
       but with a kit inv_1 beside it the kit deck reports nwell.2a twice,
       because the kit's n-well reaches 0.19 um past its cell edge. OpenROAD
       places kit cells against such a slice.
     - medium
     - The frame and the stacked trial are built, and the X bench does not yet
       report the clearances. Every leaf well keeps at least 1.08 um (1.27 - 0.19) from
       each side edge and 1.27 um from the slice's own VPWR well. The DRC run
       has kit cells and a fill cell on both sides in both rows, and the X
       bench counts these clearances in the leaf width it reports.
     - The stacked DRC trial (``tests/test_double.py``); the X bench's report
       of the clearances, pending: wufas-review:R2-1
   * - R3-2
     - Read literally, "under a flipped kit row" puts the kit's VPWR rail on
       the slice's VGND edge. Two nets then overlap in met1, which DRC does not
       flag, and the deck reports nwell.2a six times. No placer makes this
       arrangement.
     - low
     - Each neighbour in the DRC run is named by the rail it shares: a kit row
       above in R0 and one below in MX, both meeting VGND.
     - The stacked DRC trial (``tests/test_double.py``)
   * - R3-3
     - The supply-current half of change 3 depends on the majority inverter's
       size. With a large inverter (18.9/37.8 um) X sits within 0.1 V of its
       threshold in the six mixed states, so IDD there (287 to 577 uA) exceeds
       IDD at 000 (236 uA) although the pass gate carries 175 uA at 000 and 187
       uA at 111. With the 0.42/0.84 um inverter the rule does catch the fight
       (53 to 135 uA against 4.75 to 11.7 uA).
     - medium
     - Not built yet. The fight is bounded directly: a schematic bench puts a 0
       V probe in series with the pass gate and holds its current at 000 and
       111 to leakage level, and on the extracted netlist IDD at 000 and 111
       has an absolute limit at each corner. The static current of the mixed
       states (5 to 770 uA here) is stated with the cell.
     - ``benches/review/review3_fa14_supply_current.sp``. fa13: the rows
       fa13_idd_000 and fa13_idd_111 at tt and ss (*Specification*). Pending
       for fa15: wufas-review:R3-3
   * - R3-4
     - fa13 fights the same way and change 3 exempts it: with a pull-up of 4 um
       and a pull-down of 2 um it draws 57 uA at 000 and 70 uA at 111 against
       5.6 to 11.8 uA in the other six, while its levels stay within 10% of the
       rails.
     - medium
     - The absolute limits of R3-3 apply to fa13: its supply current at 000
       and 111 has a limit at each corner on the extracted netlist. The pass
       device carries the fight current by design, so fa13 is a row cell with
       a stated static current.
     - ``benches/review/review3_fa13_supply_current.sp``; the rows
       fa13_idd_000 and fa13_idd_111 at tt and ss hold fa13 as a row cell with
       a stated static current (*Specification*, section *13T levels and
       static current*)
   * - R3-5
     - SUM's delay depends on COUT's load in fa13 and fa14. With B rising from
       100 and 2 fF on SUM, SUM falls in 209, 222, 258 and 322 ps with 0.5, 5,
       20 and 50 fF on COUT. signoff's arcs check loads the other outputs as it
       loads the measured pin, so a table taken with COUT at its limit is 46 to
       54% high at every load point but the last. OpenSTA reads one table for
       both setup and hold, so hold would be optimistic too.
     - high
     - Not built yet. The SUM timing groups of fa13 carry
       related_output_pin COUT and a third index on its load (three points), or
       the pass gate is fed from an internal copy of COUT. This replaces the
       'other output at its limit' wording of change 4.
     - ``benches/review/review3_sum_delay_cout_load.sp``; on the extracted
       cell, ``python3 -m wufas.study.cross_load`` (*Cells*, section *SUM
       against the load on COUT*). Pending: wufas-review:R2-4
   * - R3-6
     - A hold-time row cannot be measured on a gate-only X. The models carry no
       gate current and X touches no junction, so any drift is integration
       error: at ff, -40 C and 1.95 V, X moved 6.7 mV/ms with a 1 us step, 42
       mV/ms with 100 ns and 0.0006 mV/ms at reltol 1e-5. With an injected
       current the row only returns C_X times the margin over the chosen
       current.
     - medium
     - Not built yet. Hold is measured only where X has a path the models
       contain (a reset device, say), at reltol 1e-5 or tighter, with a gate-
       only self-check. For a gate-only X the row states the computed figure
       and the source of its current.
     - ``benches/review/review3_x_hold.sp``, pending: wufas-review:R2-5
   * - R3-7
     - The worst hold corner is not among the specification's corners. X with
       one off 0.42/0.15 um nfet attached loses 29 to 34 mV/ms at tt, ss and ff
       -40 C but 278 mV/ms at ff 100 C 1.95 V, so a 60 mV margin lasts 0.19 ms
       there instead of 1.8 ms.
     - medium
     - Not built yet. The hold row also runs at a fast, hot corner (ff, 1.95 V,
       the highest temperature claimed). fa13's decision already fails at ff
       1.95 V 100 C, so it has no hold there.
     - ``benches/review/review3_x_hold.sp``, pending: wufas-review:R2-5
   * - R3-8
     - A reset of X sets the right charge only with known inputs. Reset to the
       000 level with inputs at 000 and a step to 110 gives X = 0.906 V and
       COUT = 1.80 V, but the same reset with inputs at 111 gives X = 0.466 V
       and COUT = 0 V at 110.
     - medium
     - Not built yet. A reset on X comes with the input vector held while it is
       asserted (000, to match the power-up level) and a refresh interval. Such
       a cell is dynamic and is described so, without combinational arcs.
     - ``benches/review/review3_reset_state.sp``, pending: wufas-review:R2-5
   * - R3-9
     - No set of the three new budget lines fits in the 4 minutes the plan
       leaves. From schematic runs (models 7 to 8.4 s to load, 22.7 s for the
       56 transitions of one adder, 160 s for a 31-slice ring of 100 ns), the
       margins study comes to about 29 min on 2 cores, chains about 3 and rings
       8 or more, about 96 min in all. At tt and ss only, with rings at tt, it
       is still about 70 min.
     - high
     - Not built yet. Each line is measured when its part is built, and then
       the count of runs is cut, other lines are cut, or the CI core count is
       stated with measured times, until the total is under 60 min. Mismatch
       samples in one ngspice session (1.3 s each) are the cheapest part to
       keep.
     - ``benches/review/review3_ring_run_time.sp``, *CI budget*, pending:
       wufas-review:R2-6
   * - L-1
     - A schematic study of the capacitor leaf, run ahead of the X bench, found
       no leaf that fits a 2.72 um row and meets the margin. The nfet and pfet
       pair (W = L = 1 um) gave 74 and 26 mV at tt_025C_1v80 and ss_100C_1v60
       against 3 sigma of 130 mV with a 0.42/0.42 um inverter, and a 2 um pair
       gave 16 and 49 mV or 48 and 13 mV against 17 and 14 mV with ten
       inverters tried. Only leaves with an n-well of their own pass: three
       pfets sharing one well that is X (112 and 45 mV against 19 mV, about
       39.8 um2 for three leaves in a 5.44 um slice, estimated) and a pfet in a
       well tied to its input (111 and 83 mV against 15 mV, about 44.9 um2).
       The threshold sigma of a 0.42/0.84 um inverter was 36.6 mV, above the
       plan's 32 mV.
     - high
     - Not built yet. By R2-1 and R3-1 such leaves need a double-height slice,
       so the majority adders cannot be 2.72 um row cells as the plan had
       them. The X-well leaf also puts the n-well junction on X, which
       gives X a leakage path to VGND that the plan's power-up method does
       not expect, so the input-well leaf is the safer choice. Both are for
       the X bench to confirm on drawn leaves.
     - ``benches/study/leaf_powerup.sp`` (power-up levels of both leaves),
       and fa13 drawn as a double-height slice with input-well leaves, signed
       off in drc, lvs and logic
   * - R4-1
     - The inverter of change 7 was centred for a bare X. Each fF from X to
       ground lowers both X levels by 25 to 28 mV at 1.8 V: the margin falls
       from 108 mV (0 fF) to 55 mV (2 fF) and 1 mV (5 fF) at tt 1.8 V, and at
       fs 1.2 V it is 0 mV at 1 fF and -10 mV at 2 fF. The drawn X is estimated
       at 1.2 to 1.6 fF of wiring.
     - medium
     - The inverter's size is frozen only after the margin has been measured
       on the extracted adder with its X routing, and X is kept over the
       leaf wells, away from COUT_N. On fa13 (2.92 fF on X) the margin bench
       gives a mean less 3 sigma of 56.3 mV at tt and 32.9 mV at ss with the
       inverter as drawn, so it was not resized (*Capacitive majority*,
       section *Margin on fa13's own X*). fa15 is not drawn yet. Rows that
       fall short at 1.2 V stay pending.
     - ``benches/review/review4_x_wire_cap.sp``, ``benches/margin_fa13.sp``
       and the fa13_margin row, pending: wufas-review:R4-1 for fa15
   * - R4-2
     - Change 2 sets the leaf wells 0.635 um from the VGND edges only. A kit
       cell or filler abutting the side brings its n-well 0.19 um across the
       shared edge in both rows; with a leaf well 0.635 um from the side and
       sky130_fd_sc_hd__fill_1 abutting in both rows, the kit deck reports
       nwell.2a three times, and at 1.46 um it is clean.
     - high
     - Built for fa13 and held by the stacked trial. Leaf wells keep at least 1.46 um from the left and right
       edges where they overlap the neighbours' well bands (y = 1.305 to 2.91
       and 2.53 to 4.135), or the slice carries the VPWR well at both edges.
       The DRC run has kit cells on both sides in both rows.
     - The stacked DRC trial (``tests/test_double.py``), which also runs two
       copies with the leaves 5 nm nearer a side or a VGND edge and requires
       nwell.2a in both
   * - R4-3
     - OpenROAD placed 4 of 12 double-height instances (SITE unithd, SYMMETRY X
       Y) flipped on MX rows, so their VGND rails sat on VPWR, and
       check_placement reported nothing. With SYMMETRY Y all 12 landed on R0
       rows.
     - high
     - Built. Double-height slices declare SYMMETRY Y only, and the block
       flow checks on the final database that every double-height instance
       is R0 on an R0 row, beside the padding check.
     - ``python -m wufas.placement`` on the routed block's ``6_final.odb``
       (four fa13 on R0 rows), and ``tests/test_placement.py`` with a planted
       MX placement
   * - R4-4
     - The request fixes L = 0.15 um, and the plan exempts only the capacitor
       leaf, but change 7's inverter uses L = 0.3 and 0.6 um. Built from L =
       0.15 um devices in series (two 2.0/0.15 nfets, four 0.42/0.15 pfets),
       the threshold moves from 0.653 to 0.705 V and the margin to 54 mV at tt
       1.8 V, 63 mV at ss 1.6 V 100 C and 22 mV at fs 1.8 V.
     - medium
     - The majority inverter keeps to L = 0.15 um: one 2.0/0.15 um nfet and
       four 0.42/0.15 um pfets in series centre the threshold with little gate
       area on X. The X bench measures that version. A stack of two 4.0/0.15
       um nfets and six pfets put about 10 fF of gate on X and lost margin.
     - ``benches/review/review4_inverter_length.sp``, ``benches/xbench.sp``
   * - R4-5
     - The 5.44 um template is not written down: pdngen's followpin runs across
       the slice's middle at y = 2.48 to 2.96, CIN and COUT must stay at 1.53
       um to chain with single-height end slices, and the joining of the two
       VGND rails is not stated.
     - low
     - Built. *Slice template* gets a double-height table with a full-
       width VPWR rail in the middle band and no other met1 there, CIN and COUT
       at y = 1.53, and both VGND rails as one pin joined inside the slice.
     - *Slice template*, double-height table, and signoff's lef check of fa13
   * - R4-6
     - At tt, ss and ff 0.8 V, COUT_N had not crossed half the supply 100 ns
       after the edge in the two-high states.
     - low
     - Not built yet. The comparison's period at 0.8 V and the least-supply
       search of the margins study allow for this settling, measured first.
     - pending: wufas-study:comparison, wufas-study:margins
   * - L-2
     - The level bench, at schematic level over all 56 transitions at 16 corner
       and supply points, found: fa13 within 10% of the rails at 14 points,
       wrong at fs 1.2 V and fs 0.8 V where the majority threshold lies above
       the window; fa14 full swing at only 5 points, drawing 87 to 188 uA at
       000; fa15, with its correction networks read from the paper's prose, SUM
       on the wrong side of half the supply at 000 at every point; fa16 SUM
       wrong at 000 and 111 at every point. At 1.2 V and 0.8 V outputs needed
       10 us and 100 us to settle.
     - high
     - Not built yet as layouts. fa15 cannot be a block with a stated swing
       while its SUM is wrong, so its correction networks need another reading
       of the paper or it stays a listed miss. fa14 and fa16 would have needed
       a pass gate that turns off at 000 and 111 (R2-2), and are retired
       (change 8). The comparison and the margins study allow for the slow
       settling.
     - ``benches/levels.sp``, *Majority adder levels*, pending: wufas-
       review:L-2
   * - H-1
     - Every ``sky130_fd_sc_hd`` cell, the fillers and the tap included, draws
       hvtp (78/44) over its whole p band (y = 1.25 to 2.72), and our slices
       drew none. Where a kit cell and one of ours meet on one site line in
       one row, and in the other order on the same line in the row that shares
       its VPWR rail, the two kit hvtp shapes touch at a single corner.
       signoff's abutment array showed it (hvtp.1 and hvtp.2, kit fill_1 and
       nand2_1 beside fa28 and the end slice), and the routed block showed it
       between a kit filler and our tap. Strips of hvtp 0.25 um wide at both
       side edges of our slices only moved the fault to a 0.04 um neck between
       rows.
     - high
     - Every single-height slice draws hvtp at y = 2.53 to 2.91 over its full
       width, and the tap and end slices over their whole p band (y = 1.25 to
       2.91). In every order of kit cells and ours on both sides of a VPWR
       edge the band y = 2.53 to 2.91 is then covered, so the shapes merge.
       The pfets end at y = 2.35, hvtp.4 below the strip, and
       ``python -m wufas.build`` refuses any diffusion nearer to hvtp.
     - signoff's abutment check (no hvtp row left in ``signoff/pending``),
       signoff's routed check on the block with the kit's flip-flops,
       ``tests/test_hvtp.py``
   * - H-2
     - The gate rows cannot follow the pfets down. fa28's lowest poly
       contact is 0.190 um from the nfets (licon.14) and its highest
       0.235 um from the pfets (licon.9), and the nfets' poly already ends at
       poly.2 from a flipped copy. Moving the rows with the pfets puts row 1
       0.06 um from the nfets.
     - high
     - The gate rows stay and the pfets pay: 0.63 to 0.50 um in fa28 and
       0.97 to 0.84 um in the inverters. With the p contact now at y = 2.14,
       the li stubs of the two fa28 nodes beside the CN gate pads that rise to
       met1 line 4 take li.5 across x, so they keep li.3 from the risers and
       fa28 stays 20 sites wide. Every changed cell is characterised again and
       its delay change is stated in *Cells* and *Comparison with
       sky130_fd_sc_hd__fa_1*.
     - signoff's drc, lvs, logic and arcs on every rebuilt cell; the
       comparison at 1.8 V before and after
   * - H-3
     - The hand sum "clock to Q, four carry arcs and SUM" has one stage too
       many for a 4-bit ripple. OpenSTA on 14 dfxtp_1 around four slices gave
       1.605 ns (fa28, tt) against 1.908 ns by that sum, 17 to 22% apart at
       every adder and corner.
     - high
     - The hand sum takes the arcs of the path that OpenSTA names, each read
       at that path's own slews and loads, and the CIN to COUT path apart.
       The clock is set above the slowest ss path, so the resizer changes
       nothing, and the core is sized for the flip-flops.
     - ``python -m wufas.blocktiming`` in the block step and its unit tests;
       the figures in *Test structures*
   * - H-4
     - Three more corners: signoff's arcs and logic run every cell at every
       corner, so five corners of today's cells come to about 61 minutes on
       2 cores even with characterisation twice as fast, before any new cell.
     - high
     - CI signs off tt_025C_1v80 and ss_100C_1v60. The other corners run in a
       second configuration behind a make target, each with its pending row,
       until a measured run shows one fits. Growth keeps 10 minutes under the
       55-minute line.
     - *CI budget*; pending rows ``wufas-corner:*`` until the corners step
   * - H-5
     - An inverter's edge carries only part of fa13's carry tail.
       (t98 - t50)/(t80 - t20) is 1.68 for inv_1 rising and 2.26 for fa13's
       carry, so about 6% of the 15% chain error would remain, and signoff's
       ``[models] waveform`` applies one shape to every pin.
     - medium
     - Per-pin Liberty waveforms, inv_1's edge for A and B and each adder's
       settled chain carry edge for CIN, with ``[models] waveform`` unset.
       This belongs to the corners step, which characterises every cell again.
     - pending: ``wufas:spec:chain_fa13_rise`` until ``chain_fa13_rise`` is
       measured again after the change
   * - S-1
     - A 50 ps step across 40 ps output edges left slow-input slews up to
       twice their true value in most adder tables.
     - high
     - Points whose edge spans under 20 steps run again finer.
     - ``table_points_*`` rows; the step rule's unit tests

Changes to the plan
-------------------

The second review changed the plan in six places, and the leaf study (L-1)
in a seventh. Each holds for the part
named, which is not built yet, so each stands in ``signoff/pending`` until
that part exists.

#. The majority decision margin is signed, min(Vth - X1, X2 - Vth), with X1 the
   highest level of X with one input high and X2 the lowest with two. A
   threshold outside the window gives a negative margin, which fails (R2-3).
#. A capacitor leaf with an n-well of its own is used only in a double-height
   slice (5.44 um, VGND on both outer edges, each such well at least 0.635 um
   inside them), after a DRC run of the leaf stacked with itself mirrored
   above and below and under a flipped kit row. The X bench reports each
   leaf's height beside its width (R2-1).
#. Every majority adder states its SUM and COUT levels and its supply current
   at inputs 000 and 111 at each corner it claims. fa14 and fa16 are row cells
   only where both outputs settle within 10% of the rails in those states and
   the supply current there is no larger than in the other six, which needs a
   pass gate driven by a signal that is off at 000 and 111 (R2-2).
#. Where one output's transient passes through the other output's node, each
   Liberty table is taken with the other output at its load limit, or the
   outputs are isolated, and the cell's description says which (R2-4).
#. The margins study carries specification rows, each with a limit, for the
   charge on X that a cell tolerates and for its hold time at the worst corner.
   fa14 and fa16 get a reset or DC-restoring path on X, or else they are not
   described as static cells with combinational arcs (R2-5).
#. The CI budget carries lines for the margins study, the chains and the
   rings, each with its run count (R2-6).
#. The capacitor leaf is a pfet, W = L = 1 um, in an n-well of its own tied to
   its input. The majority inverter keeps to L = 0.15 um, with one 2.0/0.15 um
   nfet and four 0.42/0.15 um pfets in series (R4-4). Because the leaf's well
   must be isolated, the majority adders are double-height slices
   (5.44 um, VGND on both outer edges, on the ``unithd`` site) rather than
   2.72 um row cells, with CIN and COUT on the same height at both edges so
   that they still chain (L-1).

The third review found the following changes sound in the cases it tried.
Change 1 at fs and 1.8 V: the inverter switches at 0.985 V with X1 = 0.786 V
and X2 = 0.939 V, so the signed margin is -0.046 V and COUT is indeed wrong at
110, where the unsigned distance gave +0.046 V (``review3_margin_sign_fs.sp``).
Change 2, stacked vertically: the 0.635 um setback is clean with the slice
mirrored above and below and between kit rows sharing its VGND rail, and
OpenROAD placed such a 5.44 um cell on a ``unithd`` row with VGND on both
edges. Change 3, the levels: with the small inverter, COUT reached 0.37 to
0.83 V at 000 and 111 and the 10% rule catches it. Its findings against
changes 2 to 6 are R3-1 to R3-9, whose fixes now stand with those changes.
The rules added by R3-1 to R3-9 have not been reviewed again.

The fourth review found these parts of change 7 sound. With mismatch of both
leaf and inverter over 30 seeds, the margin was 106.5 mV mean, 4.8 mV sigma and
97 mV least at tt 1.8 V, and 86.4, 5.7 and 71 mV at ss 1.6 V 100 C. A power-up
ramp from all nodes at 0 V gives the same X0 as ngspice's operating-point
fallback. At ss 1.6 V 100 C a 100 ps pulse on CIN lifts X to 0.765 V and X
returns within 20 uV, and a 2 us edge reaches the same X as a fast one
(``review4_glitch.sp``). With SYMMETRY Y every double-height instance landed
on an R0 row, and pins at y = 1.53 stay clear of the followpins, so a 16-bit
chain can still abut with no routing. The rules added by R4-1 to R4-6 have not
been reviewed again.

After the leaf study and the level bench the plan changed in an eighth place
(change 8). The majority adders became double-height slices, fa14 and fa16
were retired, and the margins study gained a leaf-ratio row. The parts of
changes 3 and 5 that named fa14 and fa16 lapse with them. One fresh reviewer,
given the request and the changed plan, worked cases against it in schematic
decks and with OpenROAD stand-ins. Its findings are DR-9 to DR-12, and their
fixes now stand in the plan. DR-10 was rerun with a two-capacitor deck and
held. The same review found three things sound. OpenROAD put 11.04 um
double-height stand-ins with SYMMETRY Y on R0 rows. With the majority
inverter's X input cut, the floating gate sat at 0.71 V and held COUT, so the
logic check catches that fault. Wiring on X moved the levels by 20 to 33 mV
per fF, close to the plan's 25 to 28 mV.
