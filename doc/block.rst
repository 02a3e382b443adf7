==========
Test block
==========

The test block shows that the first release places and routes in a real OpenROAD block. It uses
every first-release row cell, and signoff's ``routed`` check runs the kit's DRC and LVS on its GDS.
You build it with ``make block`` (part of ``make``) after the cells are built.

.. figure:: atoll_block.png
   :width: 100%

   The routed block, 12 rows of 230 sites, drawn in the kit's colours with
   ``python flow/picture.py --width 1200`` from the run named below. Metal4 straps run vertically
   and Metal5 straps horizontally over the Metal1 rails. The taps are the narrow columns that repeat
   across the rows.

The ring
========

The block is built around a Muller pipeline ring of 32 stages. Stage i is a C-element that reads
stage i - 1 on A and the inverse of stage i + 1 on B, so it copies its predecessor only once its
successor has copied it. Every stage is an ``atoll_c2r_1``, so every stage is cleared while RESET_B
is low and the ring starts in one known state.

The stages form four groups of eight. The first two stages of each group are token stages, which
must start at 1. Each token stage is an ``atoll_c2r_1`` with an ``atoll_inv_1`` on both inputs and on
its output. The C-element is self-dual, so the wrapped stage still computes C(A, B), and its cleared
Q gives 1 at the stage's output. The other six stages of a group start at 0. While RESET_B is low
the ring therefore holds the pattern 11000000 four times, which is four tokens with six empty stages
behind each. When RESET_B rises, every token can move on at once.

RESET_B reaches the ring through a buffer ``reset_root`` and six buffers ``reset_buf_0`` to
``reset_buf_5``, each driving at most six stages.

Outside the ring, the ``atoll_c2_1`` instance ``join_stages`` reads stages 3 and 19. Both are empty stages
that read 0 during reset, so ``join_stages`` is driven to 0 as well and starts known without a reset pin.
Beside it, the weak-keeper ``atoll_c2w_1`` instance ``join_weak`` joins stages 4 and 20, two more
empty stages, in the same way.
The asymmetric ``atoll_ac2_1`` instance ``merge_stages`` reads stages 5 and 21 on A and B. Both
read 0 during reset, and with A at 0 it is driven to 0.
The 3-input ``atoll_c3_1`` instance ``join_three`` joins stages 6, 22 and 31 on A, B and C, three
more empty stages that read 0 during reset, so it is driven to 0.

The mutex ``arbiter`` arbitrates two clients. Each client is an ``atoll_c2r_1`` (``client_1`` and
``client_2``) that reads an empty stage on A (stages 7 and 23) and the inverse of its own grant on B,
so it raises its request when its stage is 1 and its grant 0, and lowers it once its stage is 0 and
its grant 1. Each grant is acknowledged before its request falls, as a four-phase client of the
mutex must. The clients are reset with the ring, so both requests and both grants start at 0. The
ring simulation counts the rises of GRANT1 and GRANT2 after the reset, requires each to rise at least
three times, and fails if both are 1 at once. ``flow/check_block.py`` checks the mutex as two halves,
one for each grant, and fails if its round-robin run ever sets both grants.

Three tri-state buses of four ``atoll_tinv_1`` drivers each read ring stages. The enables come from
tie cells. On each bus one enable is an ``atoll_tiehi_1`` and three are ``atoll_tielo_1``, so exactly
one driver is on at any time. Each stage, the join and each bus leave the block through an
``atoll_buf_1``.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Function
   * - RESET_B
     - input
     - Active-low reset of every ring stage
   * - STAGE0 to STAGE31
     - output
     - Ring stage outputs, buffered
   * - JOIN
     - output
     - C(stage 3, stage 19), buffered
   * - JOIN_WEAK
     - output
     - C(stage 4, stage 20), buffered, from the weak-keeper C-element
   * - MERGE
     - output
     - The asymmetric C-element on stage 5 (A) and stage 21 (B), buffered
   * - JOIN3
     - output
     - C(stage 6, stage 22, stage 31), buffered, from the 3-input C-element
   * - GRANT1, GRANT2
     - output
     - The grants of the mutex ``arbiter`` to the clients of stages 7 and 23, buffered
   * - BUS0 to BUS2
     - output
     - Tri-state bus lines, buffered. BUS0 is the inverse of stage 0, BUS1 of stage 13 and BUS2
       of stage 26.
   * - VDD, VSS
     - inout
     - Supplies, on the Metal5 straps

``flow/atoll_block.v`` is written by ``python flow/write_block.py``. Before OpenROAD runs,
``flow/check_block.py`` reads the netlist and fails when a ring stage is not an ``atoll_c2r_1``, when
a reset reaches a stage through anything but buffers, when a net that a C-element or an output
reads is unknown during reset, when two nets differ only in case, or when the ring does not run. It
evaluates the released ring one gate at a time in a fixed order and requires every stage to change
24 times (``--passes 12``), which is each of the four tokens passing every stage three times. The
committed netlist passes in 3,003 events. This is a logic evaluation of one firing order and does
not check hazards or timing.

The script
==========

``flow/block.tcl`` is a plain OpenROAD script. Its settings are in ``flow/settings.tcl``, and the
script checks each of them before it reads the design. A value out of range, or a core that the
cells and taps fill beyond the placement density, stops the run before placement.

.. list-table::
   :header-rows: 1
   :widths: 22 24 54

   * - Step
     - Setting
     - What is done
   * - Floorplan
     - 250 sites by 12 rows
     - Core 120.00 um by 60.48 um on ``atoll_site``, with its corner at (5.76, 5.04) um, so that
       the rows lie on the Metal1 tracks (0.42 um) and the sites on the Metal2 tracks (0.48 um,
       offset 0.24 um). Tracks are made on Metal1 to Metal5 with these pitches.
   * - Taps
     - ``tap_distance`` 18 um
     - ``tapcell`` with ``atoll_tap_1`` as tap and end cell. The distance is a checkerboard distance,
       so a row holds a tap every 36 um and no diffusion is farther than about one distance from a
       tie. The script refuses a distance above LU.a and LU.b (20 um), which it reads from the kit's
       rule file.
   * - Power grid
     -
     - Metal1 follow-pins 0.44 um wide on the cell rails. Vertical Metal4 straps and horizontal
       Metal5 straps are 1.84 um wide, with VDD and VSS alternating every 15.36 um on Metal4 and
       every 10.08 um on Metal5. Via stacks join each strap to the rails and straps of its own
       net that it crosses. The Metal5 straps are the block's VDD and VSS pins.
   * - Placement
     - density 0.60
     - Global placement without timing-driven mode, pins on Metal2 and Metal3, global placement
       again with the pins, detailed placement and mirroring.
   * - Routing
     - at most 64 iterations, seed 1
     - Global and detailed routing on Metal2 to Metal5. The run fails unless detailed routing ends
       with zero violations.
   * - Antennas
     -
     - ``check_antennas`` with the gate and diffusion areas of the abstracts and the ratios of the
       kit's technology LEF. The run fails on any violation and names the violating nets.
   * - Fill
     -
     - ``atoll_fill_4``, ``atoll_fill_2`` and ``atoll_fill_1`` in every gap.

The script writes ``build/block/atoll_block.odb``, ``atoll_block.def`` and the routed netlist
``atoll_block_routed.v``. The netlist holds every tap and filler, and the script fails unless it has
as many instances of each as the placed block. ``tests/test_block.py`` compiles it with
``verilog/atoll.v`` in Icarus, where the tap and fill cells are empty modules. ``flow/merge.py`` then
writes ``build/block/atoll_block.gds`` from the DEF and the cells' GDS with KLayout's LEF/DEF
reader. Every layer comes from the kit's layer table. The merge fails when the DEF names a cell with
no GDS, when a LEF is missing, when a cell is empty or unresolved, and on any warning of the reader,
and it compares every placed cell with its own GDS shape for shape before it writes the file.

``flow/antenna.py`` then reads the verbose report of ``check_antennas``, prints the ratio that lies
closest to its limit, and runs the kit's own KLayout antenna deck (``antenna.drc``, rules Ant.a to
Ant.i) on the block's GDS on one thread. The block fails on any marker of the deck, and on a report
of either tool that is missing or cannot be read. ``tests/test_antenna_check.py`` shows that both
checks find a fault. ``check_antennas`` fails on a copy of the routed block whose abstract gives
``atoll_inv_1`` a thousandth of its gate area, and passes a copy with a thousand times the area,
because a larger gate lowers every ratio. The kit's deck marks an inverter whose input carries a
Metal2 plate of 210 times its gate area and not one of 190 times.

The script reads the typical Liberty with ``sta_preset_clear_arcs_enabled`` set to 1, but
placement and routing are not timing-driven, because the resizer in timing-driven placement deletes
buffers of a structural netlist. The tests time the routed block. ``tests/test_disable_timing.py``
extracts its parasitics with OpenRCX and checks that no bus net exceeds ``max_transition``, and
``tests/test_sdf.py`` writes its SDF and checks each conditional IOPATH and every RESET_B to Q
entry. ``tests/test_timing_guide.py`` times one cycle of its ring with the commands of the
Timing self-timed blocks guide.

Results
=======

The figures below are from ``make block JOBS=8`` and ``signoff run signoff/atoll.toml -j 8`` at
commit 4f7f2f6 on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - Netlist instances
     - 156 (56 ``atoll_inv_1``, 43 ``atoll_buf_1``, 32 ``atoll_c2r_1``, 12 ``atoll_tinv_1``, 9
       ``atoll_tielo_1``, 3 ``atoll_tiehi_1``, 1 ``atoll_c2_1``)
   * - Taps and end cells
     - 42 taps and 24 end cells, all ``atoll_tap_1``
   * - Fill
     - 363 (249 ``atoll_fill_4``, 58 ``atoll_fill_2``, 56 ``atoll_fill_1``)
   * - Instances in the block
     - 585
   * - Core area
     - 6,677 um² (110.40 um by 60.48 um), 12 rows
   * - Utilisation
     - 0.529 for the netlist's cells, 0.577 with taps and end cells
   * - Detailed-route iterations
     - 2, with 14 and 0 violations
   * - Final violations
     - 0
   * - Wire length
     - 2,629 um on Metal2 and Metal3, 662 vias
   * - OpenROAD run time
     - 6.6 s, of which detailed routing took 6.3 s
   * - signoff ``routed``
     - 26 s. Every row cell in the block as now drawn, KLayout DRC with no violation, LVS
       with 1,141 devices matched.

``make block JOBS=8`` at commit 9b63ea6, with ``join_weak`` added, placed 158 netlist instances
(44 ``atoll_buf_1`` and one ``atoll_c2w_1`` beside the cells above), 66 taps and end cells and 364
fillers, 588 instances in all, at a utilisation of 0.587 with taps. Detailed routing took 6.8 s in
2 iterations, with 8 and 0 violations, and left 2,646 um of wire and 646 vias. signoff's ``routed``
check passed every row cell in 21 s, ``atoll_c2w_1`` included. With ``merge_stages`` added at
commit 4ff2566 the block holds 160 netlist instances and 226 with taps and end cells, at a
utilisation of 0.597, just under the placement density of 0.60, and ``make block JOBS=6`` routed
it with no violation and no antenna violation. A cell added after this one needs a larger core.
The core is now 240 sites wide. ``make block JOBS=8`` at commit 9f74569, with ``join_three`` added,
placed 162 netlist instances and 228 with taps and end cells at a utilisation of 0.583, and routed
them with no violation. Neither ``check_antennas`` nor the kit's deck found an antenna violation;
the ratio closest to its limit was the cumulative Metal2 ratio of net ``reset_b_root`` at
``reset_buf_1/A``, 7.78 against 200. The ring simulation passed, with the outputs known 1.833 ns
after RESET_B fell. The first layout of ``atoll_c3_1`` left pin C under a Metal2 wire of another
net, and the detailed router stopped with no access point for ``join_three/C`` (DRT-0073); the cell
guide gives the change to its schematic that cleared it.
With the mutex and its clients the netlist holds 169 instances, and the core is 250 sites wide.
``make block JOBS=8`` at commit 43d5438 placed 235 instances with taps and end cells at a
utilisation of 0.592 and routed them with no violation. Neither antenna check found a violation;
the closest ratio was 3.69 against 200, the cumulative Metal2 ratio of net ``c7`` at
``client_1/A``. The ring simulation passed, and GRANT1 rose 12 times and GRANT2 11 times, never
together.

``make block JOBS=6`` at commit c27f142 found no antenna violation with either tool. Of the 1,010
ratios that a rule limits, the one closest to its limit is the cumulative Metal2 ratio of net
``c3`` at ``join_stages/A``, 6.19 against 200 (3.1 %). The kit's deck took 6.5 s on one thread and
reported no marker in its 31 categories.

signoff's ``routed`` check does not judge the block's timing, antennas or metal density.

A larger block
==============

The generator also writes larger rings. ``python flow/write_block.py --stages N`` builds a ring of N
stages in groups of eight, each group headed by its two token stages, so N must be a multiple of 8.
N must also be at least 16, so that the twelve bus drivers read twelve different stages. Every stage
still leaves the block through its own buffer and port, and the join and the buses read the same
relative stages as in the test block. RESET_B reaches the stages through a tree of ``atoll_buf_1``
in which no buffer drives more than six loads. The buffers next to the stages keep the names
``reset_buf_0`` onward, and each level between them and ``reset_root`` adds its number
(``reset_buf_1_0``). ``--module`` names the module. Without options the generator writes the
committed ``flow/atoll_block.v``.

``flow/block.tcl`` reads its inputs from the environment, and without them it routes the test block.
The files it writes are named after the module.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Variable
     - Default
     - Meaning
   * - ``ATOLL_NETLIST``
     - ``flow/atoll_block.v``
     - Structural netlist
   * - ``ATOLL_TOP``
     - ``atoll_block``
     - Module to link
   * - ``ATOLL_SETTINGS``
     - ``flow/settings.tcl``
     - Settings file
   * - ``ATOLL_OUT``
     - ``build/block``
     - Output folder
   * - ``ATOLL_JOBS``
     - 1
     - Threads of every step except placement, which runs on one

The larger block is a ring of 640 stages, module ``atoll_block_large``, on a core of 68 rows of
704 sites (``flow/settings_large.tcl``). Its cells fill the core as the test block's fill their
own. Apart from the core size its settings are the test block's, and it routes with the same
density, taps, seed and iteration limit. CI does not route it. It was routed once at commit 2d6d08b,
on the 8-core machine shared with other jobs, with these commands:

.. code-block:: sh

   mkdir -p build/large
   python flow/write_block.py --stages 640 --module atoll_block_large --out build/large/atoll_block_large.v
   python flow/check_block.py build/large/atoll_block_large.v --passes 12
   python flow/simulate_ring.py build/large/atoll_block_large.v --verilog verilog/atoll.v \
       --work build/large/ring --rounds 1 --events 150000
   ATOLL_NETLIST=build/large/atoll_block_large.v ATOLL_TOP=atoll_block_large \
       ATOLL_SETTINGS=flow/settings_large.tcl ATOLL_OUT=build/large ATOLL_JOBS=3 \
       openroad -exit -no_init -no_splash flow/block.tcl > build/large/openroad.log
   python flow/merge.py --def build/large/atoll_block_large.def \
       --lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef --lef lef/atoll.lef \
       --gds-dir build/gds --out build/large/atoll_block_large.gds
   python flow/antenna.py --report build/large/antenna.rpt --gds build/large/atoll_block_large.gds \
       --top atoll_block_large --work build/large/antenna

The ring check passes in 56,900 events. The simulation passes when every stage output has changed
160 times, which is one round of all 80 tokens, after 103,040 events and 386 ns. Its default of
three rounds within 100,000 events cannot be met by a ring of this size, so the rounds are lowered
to one and the event limit raised.

The test block's column is from ``make block JOBS=3`` at the same commit on the same machine.
Times are wall times, from the script's step timings for OpenROAD and from the deck's own log for
the kit's deck.

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Item
     - Test block
     - Larger block
   * - Ring stages
     - 32
     - 640
   * - Netlist instances
     - 156
     - 2,558 (1,120 ``atoll_inv_1``, 773 ``atoll_buf_1``, 640 ``atoll_c2r_1``, 12
       ``atoll_tinv_1``, 9 ``atoll_tielo_1``, 3 ``atoll_tiehi_1``, 1 ``atoll_c2_1``)
   * - With taps and end cells
     - 222 (42 taps, 24 end cells)
     - 3,326 (632 taps, 136 end cells)
   * - With fill
     - 585 (363 fillers)
     - 9,738 (6,412 fillers: 4,587 ``atoll_fill_4``, 867 ``atoll_fill_2``, 958 ``atoll_fill_1``)
   * - Core
     - 110.40 um by 60.48 um, 12 rows
     - 337.92 um by 342.72 um, 68 rows
   * - Utilisation, netlist and with taps
     - 0.529, 0.577
     - 0.528, 0.560
   * - Ports
     - 37
     - 645, on 1,552 pin slots
   * - Global route
     - 0.1 s
     - 0.4 s
   * - Detailed route
     - 8.3 s
     - 56.1 s (9 s pin access, 43 s routing with 106 s of CPU on 3 threads)
   * - Detailed-route iterations
     - 2, with 14 and 0 violations
     - 4, with 140, 7, 4 and 0 violations
   * - Final violations
     - 0
     - 0
   * - Wire length
     - 2,629 um, 662 vias
     - 68,768 um, 11,569 vias
   * - OpenROAD run
     - 8.7 s
     - 60.6 s, 143 s of CPU
   * - ``check_antennas`` violations
     - 0
     - 0
   * - Ratio closest to its limit
     - Net c3 at ``join_stages/A``, Metal2, cumulative area ratio 6.19 against 200 (3.1 %)
     - Net RESET_B at ``reset_root/A``, Metal3, cumulative area ratio 30.6 against 200 (15.3 %)
   * - Kit's antenna deck
     - No marker in 31 categories, 1 s
     - No marker in 31 categories, 26 s (``flow/antenna.py`` 30.8 s, 30.1 s of CPU, one thread)

The larger block's worst ratio was compared with a hand calculation from its DEF. RESET_B runs
121.44 um on 0.20 um wide Metal3 from its pin to ``reset_root``, which is 24.3 um² of metal over the
0.80 um² gate area of ``atoll_buf_1``'s input A, a ratio of 30.4. ``check_antennas`` reports 30.40
for Metal3 alone and 30.6 with Metal1 and Metal2 added. Neither check finds a violation, so the
block needs no antenna diode at this size.
