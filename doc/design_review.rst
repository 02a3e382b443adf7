=============
Design review
=============

This table is the project's record of the findings of *Design review of the
ATOLL plan* and of what covers each of them. Each finding has one row, with the
failing case, its severity, the fix that *ATOLL architecture* now contains and
the test or run that covers it. The row template, the layout generator, the
simple cells (inverter, buffer, tie cells, tap and fill), the tri-state
inverter ``atoll_tinv_1``, the gated-keeper C-element ``atoll_c2_1``, the
weak-keeper C-element ``atoll_c2w_1`` and the resettable C-element ``atoll_c2r_1`` are built, and CI takes them through
signoff's drc, abutment, lvs, pex, lef and original checks. The
``keeper_gated``, ``keeper_weak`` and ``c2r`` benches and the ``cut_keeper_enable`` and
``reset_ignored`` faults are built with the C-elements, and the OpenROAD test block with its
resettable ring passes signoff's ``routed`` check, and the first release has Liberty and Verilog
views. Where a finding waits for a part that is not
built yet, the last column names that part. Parts of the plan that are not
built yet are rows of ``signoff/pending``, which CI prints at the end of its
run.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 9 25 18

   * - \#
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Keeper benches printed only flags
     - A sound keeper prints written = 1 and held = 1 in all 100 samples.
       signoff refuses a sampled row whose samples all give the same value, so
       all keeper rows would stop with an error and the planted fault could
       not be caught.
     - high
     - Each bench prints ``write_ns`` and ``hold_trip`` (finding 14) beside
       its flags. Each flag is taken from a value at a fixed time, and a miss
       then prints 0 instead of voiding the run.
     - Covered for ``atoll_c2_1``: ``keeper_gated`` prints ``written``,
       ``held``, ``write_ns`` and ``hold_trip``, and the planted fault gives
       ``held`` = 0 at every corner without voiding a run. ``keeper_weak``
       prints the same four figures for ``atoll_c2w_1``.
   * - 2
     - One keeper deck for both variants
     - While ``atoll_c2w_1`` is not drawn, a shared deck fails the gated rows
       as well, and ``cut_keeper_enable`` fails even without its patch.
     - high
     - Separate benches, ``keeper_gated`` and ``keeper_weak``.
     - Covered: ``keeper_gated`` and ``keeper_weak`` are benches of their
       own, and the gated rows passed while ``atoll_c2w_1`` was not drawn.
   * - 3
     - ``cut_keeper_enable`` aimed at the write
     - With its gating devices tied off, the gated keeper opposes nothing and
       all writes still succeed. Only the hold test sees X left 30 % of the
       supply off its rail.
     - high
     - The fault names ``spec:gated_held`` alone, and its build regenerates
       only ``atoll_c2_1``.
     - Covered: ``[[fault]] cut_keeper_enable`` ties the gate of each
       gating device to its own source, rebuilds only ``atoll_c2_1`` and must
       fail ``spec:gated_held``. signoff's faults check catches it.
   * - 4
     - Mutex figure names
     - A figure printed as ``mutex_both_granted`` is read as
       ``mutex.mutex_both_granted``, which matches none of the locked rows.
       Nothing measured ``loser_peak``.
     - high
     - The bench prints ``both_granted``, ``loser_peak``, ``resolved`` and
       ``resolve_ns``.
     - Covered: ``benches/mutex.sp`` prints exactly ``both_granted``,
       ``loser_peak``, ``resolved`` and ``resolve_ns``, and signoff judges
       them against ``mutex_exclusive``, ``mutex_clean``, ``mutex_resolves``
       and their sampled rows. ``loser_peak`` is the highest level of the
       grant that ends low, over VDD, in each of the four cases.
   * - 5
     - Fights never run at the skewed corners
     - A sampled row without corners runs at tt only, and the weak keeper and
       the mutex filter were not judged at sf, fs, ss or ff. At sf the
       NMOS-to-PMOS current ratio falls to about 0.7 of its tt value.
     - medium
     - Each figure has a row without samples, which runs at all five corners,
       beside its sampled row at tt.
     - Covered for both keepers: ``gated_written``, ``gated_held``,
       ``weak_written`` and ``weak_held`` run at tt, ss, ff, sf and fs. At sf
       the weak keeper's fight (X stored high, the NMOS stack pulling it low
       against the keeper's pull-up) writes in 0.680 ns. Covered for the
       mutex: ``mutex_exclusive``, ``mutex_clean`` and ``mutex_resolves``
       run at all five corners. At sf the losing grant rises to 0.0042 of
       VDD and the slowest grant comes 0.714 ns after the first request.
   * - 6
     - 100 samples say little
     - A keeper with a true miss rate of 1 % passes ``weak_written_yield``
       (min 0.99) with probability 0.74. A design 3 sigma from failure and one
       50 sigma away both print 1.00.
     - medium
     - 3-sigma margin rows on ``write_ns`` and ``hold_trip`` for both
       keepers. The fraction rows remain for the mismatch report.
     - Covered for both keepers: ``gated_write_margin``,
       ``gated_hold_margin``, ``weak_write_margin`` and ``weak_hold_margin``
       over 100 samples, and ``doc/mismatch.rst``, written by
       ``python -m atoll.studies.mismatch`` from signoff's report, which lists
       both keepers' fractions, margins and every sample that missed.
   * - 7
     - Latch controller power-up
     - With Rin and Aout low, both (Ain, Rout) = (0, 0) and (0, 1) are stable.
       A ring can start with a false token, and signoff's logic check cannot
       resolve the state of the cell.
     - high (second release)
     - ``atoll_lctrl_1`` has an active-low RESET_B that clears both state
       nodes, and its statetable includes it.
     - The latch controller ``atoll_lctrl_1``, in the second release.
   * - 8
     - CI budget on 2 cores
     - The earlier budget of 25 min on 8 cores held 19 min of parallel work.
       On 2 cores this becomes 6 + 4 x 19 = 82 min, over the 60-minute limit.
       signoff also splits the extra DRC deck only on more than 2 cores.
     - high
     - Serial stages take 6 min and parallel stages 12 min on 8 cores (54 min
       on 2). Faults rebuild only their cell, CI prints the time of each stage,
       and a run on 2 cores is timed once a release.
     - The CI of this landing prints the time of each stage. The budget itself
       is judged once the parallel stages exist, and a run on 2 cores is timed
       once a release.
   * - 9
     - ff above the gate rating
     - At ff, 3.6 V lies across each conducting gate, 0.3 V above the 3.3 V
       rating of the process specification. signoff does not check device
       voltages.
     - medium
     - ff stays, because the kit's IO library signs off the same +10 %
       excursion. It is stated as a timing corner with no lifetime claim.
     - Covered: ``lib/atoll_ff_3p60V_m40C.lib`` is written and signed off
       as a timing corner, and ``doc/characterisation.rst`` states that ff
       at 3.6 V lies above the 3.3 V gate rating with no lifetime claim.
   * - 10
     - Study cells in a ``cells`` configuration
     - As kind ``cells``, ``signoff/study.toml`` would hold the two study
       structures to Liberty, Verilog, abutment and a routed block that the
       plan does not make, and CI would fail on each landing.
     - high
     - ``signoff/study.toml`` is of kind ``analog``, the structures carry
       their ties, and their figures are stretch rows.
     - The logical-effort study, with ``signoff run signoff/study.toml`` in
       CI.
   * - 11
     - Tri-state disable arc
     - A disable group with delay tables only draws OpenSTA warning 1210,
       which fails the liberty check. signoff's arcs check does not simulate
       disable arcs.
     - high
     - Disable arcs carry transition tables, and the project compares the
       disable delay at one point with a second simulation.
     - Covered: the disable arcs of ``atoll_tinv_1`` carry transition
       tables, measured on the cell's own current into Y (see
       ``doc/characterisation.rst``), and OpenSTA reads the Liberty with no
       warning in signoff's liberty check. ``python -m atoll.timing.disable``
       (run by ``tests/test_disable.py``) compares both disable delays and
       both transitions at 0.5 ns and 15 fF with a second simulation of its
       own, and a copy with any entry doubled or halved, or with the delays
       or transitions exchanged, fails it. ``tests/test_disable_timing.py``
       checks that OpenSTA times the disable from EN falling only.
   * - 12
     - Tap spacing
     - ``tapcell -distance`` is a checkerboard distance. One tap every 40 um
       leaves the start of odd rows 39 to 80 um from a tie, against 20 um for
       LU.a and LU.b. A row end without an end cell also exposes a ThickGateOx
       edge.
     - high
     - ``tapcell -distance 18`` with ``atoll_tap_1`` as tap and end cell. The
       tap's ThickGateOx, NWell and tie implant reach 0.27 um past its sides.
     - Covered: the test block (``doc/block.rst``) runs ``tapcell`` with
       ``atoll_tap_1`` as tap and end cell at ``-distance 18``, and its GDS
       passes signoff's ``routed`` check (the kit's DRC and LVS). The script
       refuses a tap distance above LU.a and LU.b, read from the kit's rule
       file, before placement.

Second review
=============

A second review of the plan was filed as an issue. Its cases were found by
reading the plan, and nothing was simulated. The cases below hold for the plan
as written. The second review gave no severities, so the severities shown are
the project's.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 9 25 18

   * - \#
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - C-elements have no reset
     - In a Muller pipeline each stage is C(previous, !next), and an empty
       stage sees 0 and 1 and holds. With Rin and Aout low, two stages that
       power up as 0 and 1 keep a false request for as long as those inputs
       stay low. The known state that the plan gives once the inputs are low
       does not help, because a pipeline stage does not see both inputs low.
       The ring of the test block is stable both all 0 and all 1, and it may
       not run at all, with no pin to start it.
     - high
     - The resettable C-element ``atoll_c2r_1`` (pins A, B, RESET_B, Q),
       cleared by an active-low RESET_B. With inverters on its inputs and
       output the same cell starts at 1, which places the first token of a
       ring. The ring rule is in the README and ``doc/cells.rst``.
     - Covered for the cell: ``atoll_c2r_1`` passes the drawn checks, the
       ``c2r`` bench meets ``c2r_cleared``, ``c2r_released`` and ``c2r_held``
       at every corner and its margin rows over 100 samples, and the planted
       fault ``reset_ignored`` fails ``spec:c2r_cleared``. The ring of the
       test block resets every stage (finding 13).
   * - C2
     - Hold of the other sequential cells is not tested
     - Hold rows exist only for ``atoll_c2_1`` and ``atoll_c2w_1``. If the
       schematic of ``atoll_c3_1`` left out the keeper pull-up gated by CN,
       then after A = B = C = 1 (X = 1) and A and B lowered, X would float and
       leak away while C stays high. LVS passes, because the layout matches
       the schematic.
     - medium (second release)
     - Not built yet. Hold benches and rows for ``atoll_ac2_1``,
       ``atoll_c3_1`` and both state nodes of ``atoll_lctrl_1``, each testing
       every holding input state with both stored values and reporting the
       worst. The rule goes into the description of those cells, and the case
       is a row of ``signoff/pending``. The specification now holds these
       rows (``ac2_held``, ``c3_held``, ``lctrl_held`` and their
       ``hold_margin`` rows), and each is a pending row until its cell and
       bench are built.
     - Covered for ``atoll_ac2_1``: the ``ac2`` bench holds its one holding
       state, A high and B low, with both stored values, and ``ac2_held``
       and ``ac2_hold_margin`` judge it at every corner and over 100
       samples. Covered for ``atoll_c3_1``: the ``c3`` bench holds all six
       holding states with both stored values, state 001 stored high among
       them, where only the keeper pull-up gated by CN holds X, and
       ``c3_held`` and ``c3_hold_margin`` judge it at every corner and over
       100 samples. ``atoll_lctrl_1`` follows with its hold bench.

The first round's reviewers also found that swapping the inputs of the
asymmetric C-element fails signoff's logic check. The planted fault
``swap_asymmetric_inputs`` now covers that case. Its patch exchanges A and B
in ``cells/atoll_ac2_1.spice``, its build regenerates and extracts only that
cell, and signoff's faults check requires the logic check to fail on it.

Second round: reset and hold rows
=================================

The second round of *Design review of the ATOLL plan* reviewed the resettable
C-element and the hold rows that the plan gained after the second review
above. Its findings are numbered on from the first round.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 9 25 18

   * - \#
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - One resettable stage does not start a ring
     - In a six-stage ring with stage 0 an ``atoll_c2r_1`` and stages 1 to 5
       ``atoll_c2_1``, the power-up states 00000 and 10101 of the free stages
       settle into dead states, and the other 30 split between two states
       with different token counts. The wrapped reset-to-1 stage deadlocks
       from 11111 and 01010.
     - medium
     - Every ring stage is an ``atoll_c2r_1``, token stages wrapped in
       inverters to reset to 1. ``atoll_c2_1`` sits outside the ring and joins
       two empty stages that both read 0 during reset.
     - Covered: the test block's 32-stage ring has an ``atoll_c2r_1`` in
       every stage, eight of them wrapped to start at 1, and its
       ``atoll_c2_1`` joins stages 3 and 19, which both read 0 during
       reset (``doc/block.rst``). ``flow/check_block.py`` fails the netlist
       when a ring stage is not resettable (a planted patch that swaps one
       stage for ``atoll_c2_1`` fails it), and checks that the released ring
       runs in a logic evaluation. A simulation of the ring from the
       Verilog views comes with the characterisation work.
   * - 14
     - Hold-margin rows were flags in disguise
     - A restored level is 0.99995 for every start distance up to the trip
       and about 0 beyond it, so a 3-sigma row on it passes exactly when no
       sample flips, and a stored-low worst case prints one value in every
       sample.
     - medium
     - Every hold-margin row judges ``hold_trip``, the largest start distance
       from which the node is still restored, found by a DC sweep and checked
       once against a bisection of transients, at 3 sigma with min 0.30 of
       VDD.
     - Covered for ``atoll_c2_1``: ``keeper_gated`` finds ``hold_trip`` as
       the rising zero crossing of the current that the cell drives into a
       forced X, in both holding states, and ``gated_hold_margin`` judges it
       at 3 sigma. ``python -m atoll.studies.crosscheck`` (run by pytest) compares it
       at tt with a bisection of 10 ns transients on the ``.ic`` start
       distance, within 0.01 of VDD. The ``c2r`` bench finds ``hold_trip``
       of ``atoll_c2r_1`` in the same way, judged by ``c2r_hold_margin``, and
       ``keeper_weak`` that of ``atoll_c2w_1``, judged by
       ``weak_hold_margin``. The other hold rows follow with their cells.
   * - 15
     - Delay margins could not catch seconds
     - With min 0 and max 2.5 ns, a ``write_ns`` printed in seconds
       (6.5e-10) passes, because signoff checks unit prefixes only against a
       one-sided limit.
     - medium
     - ``gated_write_margin``, ``weak_write_margin`` and
       ``c2r_reset_margin`` have min 0.05 ns.
     - Covered for ``gated_write_margin`` and ``c2r_reset_margin``, whose
       locked min of 0.05 ns ``keeper_gated`` and ``c2r`` meet with
       ``write_ns`` and ``reset_ns`` in nanoseconds.
       ``python -m atoll.studies.crosscheck`` compares ``write_ns`` with a plain
       transient of its own. ``weak_write_margin`` is met in the same way
       by ``keeper_weak``, whose mean less 3 sigma is 0.655 ns.
   * - 16
     - Reset release checked only where nothing moves
     - Releasing RESET_B with A = B = 0 leaves X low even without a keeper.
       With A = B = 1, Q must rise on the RESET_B edge, and with A and B
       unequal the keeper takes over from the stack.
     - low
     - Rows ``c2r_released`` and ``lctrl_released`` release RESET_B in every
       input state, and the Liberty of ``atoll_c2r_1`` has RESET_B to Q arcs.
     - Covered for ``atoll_c2r_1``: ``c2r_released`` releases RESET_B in
       all four input states, and Q rises with A and B high and stays low
       otherwise. Its Liberty has a RESET_B to Q clear arc from each
       stored-high state and a rise arc when A and B are high, which
       signoff's arcs check simulates again. ``lctrl_released`` comes with
       ``atoll_lctrl_1``.

Third round: timing views and the second release
================================================

The third round of *Design review of the ATOLL plan* followed the first release's routing and
reviewed the view conventions, the build-each-cell-whole rule of the second release and the CI
budget. Its findings are numbered on from the second round.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 9 25 18

   * - \#
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The second release does not fit CI on 2 cores
     - Each 100-sample bench cost about 900 CPU-s (runs of 8.6 to 8.9 s), and pytest ran one test
       at a time. Five more such benches and the new arcs would take the run to 85 to 90 minutes
       on 2 cores, and a cell landing one at a time never shows it.
     - high
     - CI prints each stage's CPU time beside its wall time and a budget per stage in CPU-seconds,
       a sampled bench run costs at most 2.5 CPU-s, and pytest runs on every core.
     - Covered for the first release: ``.ci/run`` times each stage with ``.ci/timed`` and prints
       ``.ci/budget.py``'s table of stage times beside the budget, the estimate for two cores and
       the analysis time of every sampled bench run. ``keeper_gated`` and ``c2r`` load their cells
       in circuits of their own, and pytest runs in ``JOBS`` processes. The README gives the
       figures of a clean run.
   * - 18
     - A pulse-width attribute is not simulated
     - signoff's arcs check only notes a ``min_pulse_width_low`` attribute, so a padded width
       passes.
     - medium
     - RESET_B's pulse width is a ``min_pulse_width`` timing group.
     - Covered: RESET_B of ``atoll_c2r_1`` has a ``min_pulse_width`` group
       whose ``fall_constraint`` is measured at every table slew and corner.
       signoff's arcs report shows its pulse item at tt, ss and ff and
       passes it, and ``tests/test_reset.py`` checks the 0.2 ns entry at tt
       with a second simulation that clears at the stated width in both
       holding states and fails 5 ps short of it in the worse one.
   * - 19
     - OpenSTA switches ``clear`` arcs off
     - By default OpenSTA disables clear arcs, so its SDF gives RESET_B to Q as 0.000 ns, and a
       test of COND alone passes.
     - medium
     - Every OpenSTA script sets ``sta_preset_clear_arcs_enabled 1``, and the SDF test compares
       RESET_B to Q with the table value.
     - Covered: ``tests/test_sdf.py`` finds every script of the project that reads Liberty and
       fails on one without the setting. On one ``atoll_c2r_1`` at a table point, OpenSTA's SDF
       gives each RESET_B to Q entry exactly its table value, and the same script with OpenSTA's
       default writes 0.000, which the test shows the check catching. In the routed block's SDF
       every conditional IOPATH carries its COND and no RESET_B to Q entry is 0. OpenSTA writes
       RESET_B's WIDTH as 0.000 in every case, which stays a listed miss of that test. The guide
       to timing self-timed blocks tells users to set it before they read the Liberty, and
       ``flow/time_ring.tcl``, which times the test block's ring, sets it.
   * - 20
     - ``max_capacitance`` lies outside the tables
     - The slew rule gives loads of 0.09 to 0.49 pF against a last table load of 0.1 pF, which
       nothing compares with ngspice.
     - medium
     - ``max_capacitance`` is the smaller of the rule's load and the last characterised load.
     - Covered: the Liberty writer takes the smaller of the two, and ``tests/test_liberty.py``
       checks for every output at every corner that ``max_capacitance`` is at most the last
       table load and that the slew there is at most ``max_transition``. The one limit below
       0.1 pF, 0.088 pF for ``atoll_tinv_1`` at ss, is compared with a hand interpolation of
       its table row.
   * - 21
     - The inverter's wiring row has no way to close
     - ``inv_fo4_wiring`` stays pending with no action named.
     - low
     - The NMOS at 1.0 um was measured and gave 0.103 to 0.114, so the row stays pending with the
       four rounds' records and no cell is widened for it.
     - Covered: ``inv_fo4_wiring`` is measured and printed at every run and stays in
       ``signoff/pending`` with its reason.
   * - 22
     - Handover grants both
     - 0.1 pF on the releasing grant, 1 fF on the receiving: both above half the supply for up to
       0.77 ns.
     - high
     - Grant stages interlocked, each a NOR with the other grant.
     - Covered: ``mutex_handover_exclusive``, every corner.

The third round found the disable current crossing 10 % of its enabled value once at every slew it
tried. The project's characterisation found one case where it does not. On the extracted
``atoll_tinv_1`` at tt with a 0.2 ns input slew, the current of the disable with Y leaving 1 crosses
three times: it falls through 10 % at 162.5 ps, rises back over it when EN's ramp ends at 166.7 ps,
and falls through again at 172.2 ps. The characteriser takes the last fall, and
``tests/test_characterise.py`` keeps the case as a listed miss. Every other corner, edge and slew
crosses once.

The third round also found antenna ratios of gates of about 1.3 um² far from the kit's limits.
The library's abstracts now carry the gate and diffusion areas, and the test block runs
OpenROAD's ``check_antennas`` and the kit's KLayout antenna deck on every build (see the test
block guide). With ``make block JOBS=6`` at commit c27f142 the ratio closest to its limit was a
cumulative Metal2 ratio of 6.19 against 200, and the kit's deck reported no marker.
