Design review findings
======================

This page lists what the reviews of the plan found, and tells you what covers
each finding. Read it before you build a part, to find the rules that part
must follow, and when you read ``signoff/pending``.

The design
----------

The library holds ACRL cells for SG13G2 at a subthreshold supply, and a
32-bit equality macro tiled from them. ``acrl_xnor2_1``, ``acrl_eq4_1`` and
``acrl_nor8_1`` are built now, in the PMOS pre-drive style that the path
study chose.
Every other part is marked *not built* below. Its finding waits on the
pending list under the key the table names, and the part lands only with the
rule its row gives.

Corner names follow *ACRL equality macro for SG13G2*, section Corners. The
findings come from *Design review of the ACRL plan*, first round (rows 1 to
10), from an earlier *Cases from a second review of the plan* (rows 11 to
15), from its second round, on budgets and the change to the fast gate
style (rows B1 to B5 and C1 to C4), and from its third round, on local
mismatch, pin names and the CI budget (rows D0 to D5).

What covers the built cells today
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Test or run
     - What it checks
   * - ``benches/levels.sp`` with ``benches/levels_post.tcl``
     - Rows ``low_level`` and ``high_level`` in ``signoff/acrl.toml`` and
       ``signoff/skew.toml``
   * - ``benches/levels_deck.tcl``, ``benches/levels_compare.tcl``
     - The levels deck written from each cell's function file, and the
       wide cells' reduced states against all 256 states at sf cold and fs
       hot, in CI
   * - ``benches/mismatch.sp`` with ``benches/mismatch_post.tcl``
     - Rows ``low_level_mismatch`` and ``high_level_mismatch`` in
       ``signoff/skew.toml``, 30 samples at tt, 85 °C, 0.36 V and 0.44 V
   * - *Mismatch study*, ``benches/margin``
     - Each level-setting state's margin in sigma on the study's own
       seeds, checked once against the threshold shift method
   * - ``tests/faults/xnor2_swapped_predrive.patch``
     - A ``[[fault]]`` in ``signoff/skew.toml`` that must fail ``low_level``
   * - ``tests/faults/nor8_cut_control_node.patch``
     - A ``[[fault]]`` in ``signoff/acrl.toml`` that must fail
       ``high_level``
   * - *Sizing tables of the ACRL load and pull-up*
     - Load and pull-up currents by stack count and length
   * - ``benches/xnor2_delay.tcl``
     - Worst of eight arcs against ``sg13g2_xnor2_1`` at tt and ss, on the
       schematic and on both cells' extracted netlists, printed in CI
   * - *Path study*
     - The comparator's cells sized against the kit comparator, levels at
       all 20 points, currents in every state
   * - ``tcl/char/char.tcl`` with ``tests/char.test``,
       ``tests/char_checks.test`` and ``tests/char_models.test``
     - Liberty at tt and ss and Verilog models, checked by ``signoff``
       ``logic``, ``liberty`` and ``arcs``, and on ``acrl_eq4_1`` by the
       second simulations that stand in for them

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 36 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A long-channel NMOS load is stronger at cold, so the low level fails
       at sf_cold
     - serious
     - The load is minimum-length NMOS, set by width and the number in
       series, and length is used only on a PMOS. *Sizing tables of the ACRL
       load and pull-up* give the currents by length. The path study tried
       one, two and three 0.30/0.13 µm in series and chose one. In the
       sign-off run of ``signoff/skew.toml`` on 2026-12-22 the built
       ``acrl_xnor2_1`` reads 0.02% of VDD as its low level at sf_cold and
       6.30% at its worst point, fs, 0.44 V, 85 °C.
     - Levels bench, ``low_level`` and ``high_level`` in both
       configurations. *Path study tables*, worst levels of every candidate.
   * - 2
     - A load weak enough for sf_cold leaves ``x`` high at ss and slows the
       rising output
     - serious
     - A sizing point must meet the levels at every corner and the delay
       ratio at tt and ss. The PMOS pre-drive on the inverted inputs, with a
       load of one 0.30/0.13 µm NMOS, does both. The path study accepts the
       gated comparator with ``Z`` fed to the reduction at 0.457 (tt) and
       0.482 (ss) of the kit comparator's worst edge, on schematics.
       ``acrl_xnor2_1`` in the same style is 0.90 (tt) and 0.98 (ss) of
       ``sg13g2_xnor2_1`` on both cells' extracted netlists. After
       extraction the wiring on ``x`` needed a stronger load, so
       ``acrl_eq4_1`` has 0.40 and ``acrl_nor8_1`` 0.50. Their comparator is
       0.602 (tt) and 0.704 (ss) of the kit comparator, both extracted.
     - *Path study*, ``make path`` and ``make path-extracted`` in CI,
       ``benches/xnor2_delay.tcl`` in CI, ``eq32:spec:delay_ratio``
   * - 3
     - Gating by pulling ``x`` to VDD adds a long wake-up that a delay timed
       from the operands misses
     - serious
     - Gate in series with headers on ``PC_N`` and a clamp, and let ``x``
       rest at VSS. Time delay from the later of EN and operand. The path
       study gates its cells this way and times every ``EN`` edge. The gated
       cells are not built.
     - *Path study*, ``cells:acrl_eq4g_1``, ``cells:acrl_nor8g_1``,
       ``cells:acrl_pctl_1``, ``eq32:spec:delay_ratio``
   * - 4
     - The delay ratio is asked for at the lowest supply but was compared
       only at the nominal and slow supplies
     - serious
     - A delay-ratio row at tt at the vmin limit, and both designs reported
       at the measured vmin. The path study runs tt at 0.30 V, where the
       accepted point reads 0.473 on schematics. The macro's row is not
       built.
     - *Path study*, ``eq32:spec:delay_ratio_low_supply``, ``eq32:spec:vmin``
   * - 5
     - Macro Liberty needs more decks than its CI stage allows
     - serious
     - Not built. The first macro landing times one real deck and sets the
       stage budget from it.
     - ``cells:acrl_eq32``, ``eq32:*`` rows, ``review:macro_timing_model``
   * - 6
     - Removing the ``PC_N`` clamp of ``acrl_eq4g_1`` barely moves idle
       current, so no row catches it
     - serious
     - Not built. The levels bench sets PC low with every bit matching and
       judges ``Z``, labelled in the top cell.
     - ``faults:missing_clamp``, ``cells:acrl_eq4g_1``
   * - 7
     - Static and idle currents read from a transient show settling and
       solver noise
     - serious
     - Take every static and idle current from ``.op`` in each state and
       report the worst state. The path study does so for every candidate at
       five corners, and ``tests/path_check.test`` rebuilds one state's
       current from separate runs of each cell. ``compare`` is not built.
     - *Path study tables*, ``eq32:spec:idle_current_ratio``
   * - 8
     - The cut-control-node fault of ``acrl_nor8_1`` was named against a row
       that does not cover the cell
     - minor
     - The fault cuts the four pull-up gates from ``x`` in schematic and
       layout and ties them to VDD. In ``signoff run signoff/acrl.toml`` of
       2026-12-23 it reads 7.60% of VDD as the high level at tt, 0.44 V,
       85 °C, and fails ``high_level``.
     - ``tests/faults/nor8_cut_control_node.patch``, its ``[[fault]]`` in
       ``signoff/acrl.toml``
   * - 9
     - The vmin search had no defined ends
     - minor
     - Not built. Search down from the top of the supply range in 10 mV
       steps, report the lowest point of the unbroken passing band, and give
       no figure when the floor passes or nothing passes.
     - ``eq32:spec:vmin``, ``eq32:spec:vmin_slow``
   * - 10
     - With a long-channel load the swapped-input fault barely moves the low
       level, so it cannot fail
     - serious
     - Fixed by the minimum-length load of row 1. The fault was made again
       for the PMOS pre-drive, and it lifts the low level to 99.55% of VDD
       at sf_cold, where the clean cell reads 0.02%.
     - ``tests/faults/xnor2_swapped_predrive.patch``, failing ``low_level``
       in ``signoff/skew.toml``
   * - 11
     - EN rising on a mismatch lets the pull-up, at full strength while
       ``x`` rests at VSS, lift the ACRL node
     - serious
     - Not built. Gated cells open the pre-drive header first, then feed the
       pull-up and release the clamp once ``x`` has settled. A transient
       check holds MATCH below 10% of VDD as EN rises on each mismatch vector.
     - Wake probe. ``review:en_rise_pulse``
   * - 12
     - The delay vectors time almost no MATCH edge and leave out the wake-up
       from EN
     - serious
     - Not built. With EN high, ``compare`` steps from equal to each
       single-bit mismatch and back. It also raises EN on settled equal
       operands, and takes each design's worst edge.
     - ``review:delay_vectors``
   * - 13
     - A flip-flop that cannot hold a value at sf_cold passes levels rows
       that solve one state for each input pair
     - serious
     - Not built. The levels bench clocks in each value, holds it at both
       clock levels with D opposite, and judges every node against its
       expected value at every corner.
     - ``review:dff_hold_levels``, ``cells:acrl_dff_1``
   * - 14
     - The flow buffers every port of the kit reference by default, which
       flatters the delay and idle ratios
     - serious
     - Not built. Set ``DONT_BUFFER_PORTS=1`` for ``kit_eq32``, since the
       variables the review names do not exist in this flow version. A test
       checks that the kit netlist holds no port buffer.
     - ``review:kit_port_buffers``
   * - 15
     - MATCH is a bare ratioed node, and ``compare`` states no load on it
     - serious
     - Not built. ``compare`` puts one stated load, a routed wire and a kit
       flip-flop input, on MATCH of both designs. The macro drives MATCH from a
       stage sized for that load.
     - Load probe. ``review:eq_load``

Second round: budgets and the fast gate style
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 36 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - A characterised macro needs far more decks than CI allows
     - serious
     - Not built. The macro and ``kit_eq32`` go into ``signoff/eq32.toml``
       of kind analog, whose limits are locked. The macro's Liberty is an
       OpenROAD timing model compared with one ngspice run.
     - Every ``eq32:`` row, ``review:macro_timing_model``,
       ``cells:acrl_eq32``
   * - B2
     - A levels bench with one instance for each state of an eight-input cell
       is too large for CI
     - serious
     - ``benches/levels_deck.tcl`` writes the levels bench from the cells'
       function files. The wide cells take every equal state and each
       single mismatch with the others held (the slice), or all low, all
       high and each input alone (the reduction), and the deck gives the
       reason. CI runs all 256 states of each at sf cold and fs hot and finds
       the same worst level of every node.
     - ``make levels-compare`` in CI, ``tests/levels_deck.test``,
       ``tests/levels_compare.test``
   * - B3
     - Table indices of a few µs leave every ACRL-to-ACRL arc off the table
     - serious
     - The characteriser takes its top slew and load from a timed run of
       every cell into one kit flip-flop D input and 10 fF at ss, and sizes
       each corner's windows from its own timed run. *Characterisation*
       gives the indices.
     - ``signoff`` ``liberty`` and ``arcs``; ``tests/char.test``
   * - B4
     - A slice input has eight side states, and the slowest is not known
     - serious
     - The characteriser runs all eight once for each edge at two table
       points, and each table entry takes the slowest of the states found
       there. At tt the slowest state by slew flips between a fast and a
       slow input ramp, which a search at one point missed.
     - ``tests/char_checks.test``, at every when arc of ``acrl_eq4_1``
       and, for ``A0``, at an ss point
   * - B5
     - Energy less leakage alone is ruled by the standing current of a
       mismatch
     - serious
     - Each state's own standing current, read at the ends of the same
       run, is subtracted, split at the input's 50% point. Pin ``A`` of
       ``acrl_xnor2_1`` is checked against a hand integral at tt and ss.
     - ``tests/char_checks.test``; ``signoff`` ``arcs``
   * - C1
     - The fast style's gain was measured without ``NEQ_N`` inverters,
       headers or ``EN`` through ``PC_N``
     - serious
     - The path study runs the planned cells, gated and ungated, and times
       every ``EN`` edge. Feeding ``Z`` to the reduction's pre-drive is a
       candidate. The comparator of the built plain cells runs against the
       kit comparator with both extracted, at tt, ss and tt 0.30 V, on data
       edges only, as the plain cells have no ``EN``. The gated cells'
       extracted run waits for them.
     - *Path study*, ``make path`` and ``make path-extracted`` in CI,
       ``tests/path_check.test``, ``eq32:spec:delay_ratio``
   * - C2
     - A load flip-flop at mid-rail in ``.op`` inflates the idle ratio
     - serious
     - Not built for ``compare``. The path study's op deck drives the
       comparator's inputs from ideal rails and loads ``MATCH`` with nothing,
       so no flip-flop is solved there. Its delay deck runs drivers and the
       load flip-flop from a supply that is not measured.
     - ``review:compare_storage_nodes``
   * - C3
     - A mismatch draws a standing current, so energy depends on how long
       ``EN`` stays high
     - moderate
     - The path study gives the current in each state at every corner. The
       energy window of ``compare`` is not built.
     - *Path study tables*, ``review:compare_energy_window``
   * - C4
     - The changed limits were not the locked ones
     - serious
     - The three limits files are copied from the lock, and ``signoff lock``
       passes in both configurations.
     - ``lock`` in ``signoff run``
   * - D0
     - Today's cells under mismatch: the slice over 10% in 24 of 30 samples
       at 0.36 V, ``acrl_xnor2_1`` in 4, ``acrl_nor8_1`` in none
     - serious
     - The locked rows ``low_level_mismatch`` and ``high_level_mismatch``
       run on the ``mismatch`` bench. The review's figures were run again on
       the levels deck before any change and came out the same. The
       ratioed devices were sized for mismatch (*Mismatch study*).
     - ``signoff run signoff/skew.toml``, both rows
   * - D1
     - One copy of each state in eight copies makes a mismatch run too slow
       for the CI budget
     - serious
     - The ``mismatch`` deck copies a cell's states only where it has fewer
       than eight level-setting states a sample, so ``acrl_xnor2_1`` takes
       four copies and the wide cells one. The full-state levels comparison
       and the budget table belong to the CI budget issue.
     - ``tests/levels_deck.test``, stage times in CI
   * - D2
     - Sizing to ``signoff``'s 30 fixed samples makes the CI row a copy of
       its own acceptance test, and a design that just passes fails about
       one macro in six
     - serious
     - The study draws its own seeds (1001 to 1004) and estimates each
       level-setting state's margin in sigma from two log current ratios
       that are close to normal, checked at one point against the most
       probable failure point of a threshold shift search.
     - *Mismatch study*, ``make margin-study``, ``tests/margin.test``
   * - D3
     - Sizing the pull-up, load and pre-drive first loads ``x`` and slows
       the rising output
     - serious
     - The study tried wider pull-downs first, then stacked loads, and
       judged every point on the delay ratio at tt and ss. Wider pull-downs
       alone did not reach the margin, as ``x`` tips over in its own
       ratio, so the accepted point adds a stacked load.
     - *Mismatch study tables*, ``make path-extracted`` in CI
   * - D4
     - ngspice reads ``eq`` and ``ne`` as operators, so ``v(eq)`` and
       ``v(ne)`` fail
     - serious
     - The slice's output is ``NEQ`` in every view, bench, the block and
       the documents, and ``signoff`` ``logic`` and ``arcs`` now run on
       ``acrl_eq4_1``. The path study's comparator output is ``MATCH``. The
       macro and its benches are not built.
     - ``signoff run signoff/acrl.toml``; ``review:macro_match``
   * - D5
     - The load flip-flop of ``compare`` finds the same mid-rail state in
       every ``.op`` at ff hot
     - serious
     - Not built. ``compare`` must set the stored state before every
       ``.op`` and keep the rail check as a guard.
     - ``review:compare_stored_state``

Probes
------

Two decks in ``benches/probes`` show rows 11 and 15 on the schematic. They
are probes, not product cells or benches, and no configuration runs them.
Their core copies the first-style ``acrl_xnor2_1``, with its NMOS
pre-drive, 0.15/4 µm pull-up and four-high load, not the cell as it is now.

To run one, copy ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit``
into a scratch folder beside the deck and run

.. code-block:: sh

   PDK=ihp-sg13g2 ngspice -b gated_xnor2_wake.sp

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Deck
     - Corner
     - Result
   * - ``gated_xnor2_wake.sp`` (wake probe)
     - sf_cold
     - With the plan's gating, the output on a mismatch peaks at 15.7% of
       VDD for a 30 ns ``PC_N`` fall, the worst of falls from 1 ns to 1 µs.
       A kit inverter on the output stays above 99% of VDD.
   * - ``gated_xnor2_wake.sp``
     - sf_cold
     - With the pull-up header and clamp released 0.5 µs after the pre-drive
       header, the peak is 3.3% of VDD against a settled low level of 2.9%.
       A match then wakes that much later. ``x`` reaches 90% of its settled
       level 0.9 µs after EN rises, so this stagger releases the pull-up
       before ``x`` has fully settled.
   * - ``xnor2_eq_load.sp`` (load probe)
     - ss
     - Into 20 fF, the rising output takes 14.1 times as long as a kit
       ``sg13g2_inv_1`` into the same load, 61 µs against 4.3 µs, on the arc
       where B falls with A low.
   * - ``xnor2_eq_load.sp``
     - ss
     - Unloaded, that arc still takes 27 µs, 14.9 times the kit inverter.
       After the edge ``A_N`` and ``B_N`` are both high, so both pre-drive
       branches stay joined to ``x`` and their middle nodes drain through the
       load with it before the pull-up turns on.
