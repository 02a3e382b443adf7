=============
Design review
=============

This table is the project's record of the findings of *Design review of the
ATOLL plan* and of what covers each of them. Each finding has one row, with the
failing case, its severity, the fix that *ATOLL architecture* now contains and
the test or run that covers it. The part now landing contains the row template,
the layout generator and the simple cells (inverter, buffer, tie cells, tap and
fill), which CI takes through signoff's drc, abutment, lvs, pex, lef and
original checks. Because no other part is built yet, the last column of most
rows names the part whose landing will cover the finding. Parts of the plan
that are not built yet are rows of ``signoff/pending``, which CI prints at the
end of its run.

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
     - Each bench prints ``write_ns`` and ``hold_level`` beside its flags.
       Each flag is taken from a value at a fixed time, and a miss then prints
       0 instead of voiding the run.
     - The ``keeper_gated`` bench, with the gated-keeper C-element
       (``atoll_c2_1``), and the ``keeper_weak`` bench, with ``atoll_c2w_1``.
   * - 2
     - One keeper deck for both variants
     - While ``atoll_c2w_1`` is not drawn, a shared deck fails the gated rows
       as well, and ``cut_keeper_enable`` fails even without its patch.
     - high
     - Separate benches, ``keeper_gated`` and ``keeper_weak``.
     - The ``keeper_gated`` bench, with the gated-keeper C-element, which
       lands before ``atoll_c2w_1`` is drawn.
   * - 3
     - ``cut_keeper_enable`` aimed at the write
     - With its gating devices tied off, the gated keeper opposes nothing and
       all writes still succeed. Only the hold test sees X left 30 % of the
       supply off its rail.
     - high
     - The fault names ``spec:gated_held`` alone, and its build regenerates
       only ``atoll_c2_1``.
     - The ``cut_keeper_enable`` fault, with the gated-keeper C-element and
       its bench.
   * - 4
     - Mutex figure names
     - A figure printed as ``mutex_both_granted`` is read as
       ``mutex.mutex_both_granted``, which matches none of the locked rows.
       Nothing measured ``loser_peak``.
     - high
     - The bench prints ``both_granted``, ``loser_peak``, ``resolved`` and
       ``resolve_ns``.
     - The ``mutex`` bench, with ``atoll_mutex_1`` in the second release.
   * - 5
     - Fights never run at the skewed corners
     - A sampled row without corners runs at tt only, and the weak keeper and
       the mutex filter were not judged at sf, fs, ss or ff. At sf the
       NMOS-to-PMOS current ratio falls to about 0.7 of its tt value.
     - medium
     - Each figure has a row without samples, which runs at all five corners,
       beside its sampled row at tt.
     - The corner rows of the keeper and mutex benches, with the C-elements
       and the mutex.
   * - 6
     - 100 samples say little
     - A keeper with a true miss rate of 1 % passes ``weak_written_yield``
       (min 0.99) with probability 0.74. A design 3 sigma from failure and one
       50 sigma away both print 1.00.
     - medium
     - 3-sigma margin rows on ``write_ns`` and ``hold_level`` for both
       keepers. The fraction rows remain for the mismatch report.
     - The margin rows of ``keeper_gated`` and ``keeper_weak``, with the two
       C-elements, and the mismatch report.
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
     - The characterisation work, which writes the ff Liberty as a timing
       corner.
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
     - The tri-state inverter ``atoll_tinv_1``, with the characterisation
       work.
   * - 12
     - Tap spacing
     - ``tapcell -distance`` is a checkerboard distance. One tap every 40 um
       leaves the start of odd rows 39 to 80 um from a tie, against 20 um for
       LU.a and LU.b. A row end without an end cell also exposes a ThickGateOx
       edge.
     - high
     - ``tapcell -distance 18`` with ``atoll_tap_1`` as tap and end cell. The
       tap's ThickGateOx, NWell and tie implant reach 0.27 um past its sides.
     - ``atoll_tap_1`` lands now, through signoff's checks. The
       ``tapcell -distance 18`` run lands with the test block.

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
     - Not built yet. A resettable C-element ``atoll_c2r_1`` (pins A, B,
       RESET_B, Q), cleared by an active-low RESET_B, is to be added with the
       C-element work and used in the ring of the test block. With inverters
       on its inputs and output the same cell starts at 1, which places the
       first token of the ring. The case is a row of ``signoff/pending``.
     - The C-element work, with ``atoll_c2r_1``, and the test block, whose
       ring uses it.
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
       is a row of ``signoff/pending``. The project cannot edit the locked
       limits file, so the rows will be rows of the project's configuration
       (stretch rows or separate benches) unless the specification adds them.
     - The second-release work on ``atoll_ac2_1``, ``atoll_c3_1`` and
       ``atoll_lctrl_1``, with their hold benches.
