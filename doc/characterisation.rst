================
Characterisation
================

ATOLL's timing and power views are made by the project's own characteriser from the netlists that
``signoff extract`` writes, so the tables describe the cells with their wiring capacitance. You
build them with ``make characterise`` (part of ``make``). It extracts the cells with logic,
simulates them in ngspice (``python -m atoll.timing.characterise``), writes the Liberty files into
``build/lib`` (``python -m atoll.timing.liberty``) and the Verilog models into ``build/verilog``
(``python -m atoll.timing.verilog``). ``make views`` copies them over the committed views, and signoff's
``rebuilt`` check fails when a committed view differs from the one just built.

Corners
=======

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 12 12 26

   * - Liberty file
     - Process
     - VDD
     - Temperature
     - RC
     - Use
   * - ``lib/atoll_tt_3p30V_25C.lib``
     - tt
     - 3.3 V
     - 25 C
     - typical
     - typical timing, the Verilog delays
   * - ``lib/atoll_ss_3p00V_125C.lib``
     - ss
     - 3.0 V
     - 125 C
     - worst
     - slow timing
   * - ``lib/atoll_ff_3p60V_m40C.lib``
     - ff
     - 3.6 V
     - -40 C
     - best
     - fast timing only

The ff corner runs the thick-oxide devices at 3.6 V, 0.3 V above their 3.3 V gate rating. It is the
+10 % supply excursion that the kit's IO library also signs off, and it is a timing corner only. The
library makes no lifetime claim at 3.6 V. The sf and fs corners of the specification have no Liberty
file. signoff's logic check and the benches run there.

How the tables are made
=======================

Each cell is simulated on ``build/extracted/<cell>.spice`` with the kit's high-voltage MOS corner
library (``cornerMOShv.lib`` at the corner's process) and the kit's compiled device models. The
extracted cells hold only thick-oxide transistors and plain resistors and capacitors, so the other
corner libraries that signoff loads (resistor, capacitor, bipolar and diode) add nothing to them,
and loading them took about a quarter of a second of every ngspice run. A cell that used a device
of another library would stop ngspice with an unknown subcircuit, and a test checks that it does.
The input is driven by an ideal straight ramp, and the output that an arc times is loaded by a
capacitor. The mutex's other grant carries no load.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Delay threshold
     - 50 % of VDD on input and output
   * - Slew thresholds
     - 20 % and 80 % of VDD, ``slew_derate_from_library`` 1, so a ramp lasts slew / 0.6
   * - Input slew index
     - 0.05, 0.2, 0.5, 1.2 and 2.5 ns
   * - Load index
     - 1, 5, 15, 40 and 100 fF
   * - Units
     - ns, pF, V, pW for leakage, pJ for internal energy

A timing arc is reached through a short path of input vectors. The first vector sets the DC
operating point, the later ones change inputs with 50 ps edges 5 ns apart, and the last change is
the measured edge with the table's slew. For example, the rise of ``atoll_c2_1``'s Q from A starts
at A = B = 0, raises B and then raises A. Each arc at each corner is one ngspice process with one
thread, in its own folder under ``build/characterise/<corner>/<cell>/<arc>``. The process sweeps
all 25 points of the arc, so that the models are loaded once. The runs go in parallel over the
cores and report as they finish. Every crossing must be found and every output must settle within
10 % of its rail, else the run stops with the arc and point named. No entry is ever written as zero
for a measurement that failed.

The solver options are ``klu method=gear reltol=1e-3 chgtol=2e-16 trtol=0.5 abstol=1e-12``, and the
largest time step of a point is a fiftieth of its measured window. The error control sets the step
through every edge, and the largest step only lengthens the steps where nothing moves. These
replaced ``chgtol=1e-16 trtol=0.15`` and a largest step of a two-hundredth of the window, with the
supply's energy read by a meter (see the next table) and the pulse-width runs below at a looser
``chgtol=1e-15 trtol=0.5`` and a largest step of 50 ps, since they only tell whether Q cleared.
``python -m atoll.timing.compare OLD NEW`` lists the largest difference of each kind of entry
between two characterisations. Against the tables of the earlier options at commit f6e4ff0, over
all cells at tt, ss and ff:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Entries
     - Largest difference
   * - delay, 2,250
     - 3.3 ps, on 1,038 ps (0.3 %); no entry by more than 1 % and 0.5 ps
   * - output slew, 2,250
     - 0.58 %; 7.9 ps on 1,365 ps
   * - output energy, 2,100
     - 2.1 fJ, on 353 fJ; 42 entries by more than 1 %, of which 21 by more than 0.1 fJ, all on a
       rise into 100 fF or 15 fF, where the load's own 1,089 fJ (at 100 fF) is subtracted from the
       drawn energy, so 0.8 fJ is 0.07 % of what was drawn
   * - input energy, 600
     - 1.4 fJ, on 270 fJ; 12 entries by more than 1 %, one of them by more than 0.1 fJ
   * - input charge, 2,850, and capacitance, 96
     - 0.56 % and 0.19 %
   * - leakage, 111
     - none
   * - pulse width, 30
     - 1 ps, the search's resolution

The sum of the runs' own times over the nine characterised cells went from 871.8 s to 657.4 s,
both with ``--jobs 8`` on this machine's eight cores. That comparison was made at ``trtol=0.25``.

With the mutex the stage took 1,206 s of CPU in one clean-clone CI run, over its 1,200 s budget, so
``trtol`` went from 0.25 to 0.5, which took 19 % off one arc of ``atoll_c3_1`` (13.6 s to 11.1 s of
ngspice alone). Against the tables of commit 02ad527, over all eleven cells at tt, ss and ff:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Entries
     - Largest difference
   * - delay, 3,300
     - 4.5 ps, on 1,168 ps (0.4 %); 2 entries by more than 1 % and 0.5 ps, both short delays of
       the inverter's fall at 2.5 ns input slew (0.52 ps on 10.2 ps and 0.71 ps on 18.5 ps)
   * - output slew, 3,300
     - 1.01 %; 10.6 ps on 2,313 ps
   * - output energy, 3,150
     - 1.0 fJ, on 750 fJ; 13 entries by more than 1 %, none by more than 0.1 fJ
   * - input energy, 840
     - 1.1 fJ, on 270 fJ; 7 entries by more than 1 %, none by more than 0.1 fJ
   * - input charge, 4,140, and capacitance, 138
     - 1.3 % and 0.25 %
   * - leakage, 168, and pulse width, 30
     - none

What each table holds
=====================

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Entry
     - Measurement
   * - ``cell_rise``, ``cell_fall``
     - From the input's 50 % crossing to the output's 50 % crossing.
   * - ``rise_transition``, ``fall_transition``
     - The output's 20 % to 80 % time.
   * - ``rise_power``, ``fall_power`` of an output
     - Energy per transition drawn from VDD from the start of the input edge until the end of
       the run, less the standing leakage. A current-controlled source copies VDD's current
       into a 1 pF capacitor, so that the solver integrates the charge under its own error
       control, where a sum of the sampled current depends on where the time steps fall. A
       test compares the meter with a trapezoid sum on the inverter at 1 and 100 fF, within
       0.5 % of the charge. On a rise the load's own C VDD² is subtracted, so the
       sum of a rise and a fall is the cell's internal energy. A fall can give a small negative
       figure, because the input edge couples charge back into VDD.
   * - ``rise_power``, ``fall_power`` of an input
     - Energy drawn from VDD, less leakage, by one edge of the input that leaves the output
       still, at each table slew. The output is loaded by 100 fF in these runs, so that a
       floating tri-state output keeps its level, and a run in which the output moves by more
       than 10 % of VDD stops the characteriser.
   * - ``capacitance`` of an input
     - The charge that the moving input's source delivered over the edge at 0.05 ns and 1 fF,
       over VDD. ``rise_capacitance`` and ``fall_capacitance`` are the largest of the arcs that
       move the input up or down, and ``capacitance`` is their mean. The figure includes the
       Miller charge of a switching output. B of ``atoll_ac2_1`` never makes Q fall, so its fall
       capacitance is taken from its falling edges that leave Q still, at 0.05 ns and 100 fF.
   * - ``leakage_power``
     - Power from VDD at the DC operating point of every input state and, for the C-elements,
       every stored value that the state allows. ``cell_leakage_power`` is the mean of the states.
       Each state is a copy of the cell in one operating point, started by a ``.nodeset`` on X
       and XN at the stored value, and for ``atoll_c3_1`` also on AN, BN and CN. The run stops
       when a copy's X ends more than 10 % of VDD from its stored rail: without the start on
       the inverted inputs, gmin stepping left every stored 1 of ``atoll_c3_1``'s holding states
       at 0, and signoff's arcs check found two of those leakage entries at ss 1.9 to 2.3 times
       its own.
       A figure within 1e-3 pW of zero is written as 0 (see Leakage below).
   * - ``fall_constraint`` of a ``min_pulse_width`` group
     - The shortest low pulse on RESET_B, at half swing with straight edges of the table's slew,
       that clears Q from a stored 1 (see Reset below).

Conventions
===========

The views follow the kit's own library wherever the kit has a convention, because OpenSTA,
OpenROAD and Yosys were tuned on it. The table lists what each Liberty file states.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - Convention
   * - ``max_capacitance``
     - On every output with arcs, the load at which the output slew at the slowest table slew
       reaches ``max_transition`` (2.5 ns) in the worst of its arcs, or the last table load of
       0.1 pF where that is smaller, so that no allowed load lies beyond the tables. The table row
       is read linearly in load, as OpenSTA reads it. Disable arcs and constraints take no part.
       The tie cells' outputs have no arcs and no limit, as the kit's tie cells have none.
   * - ``cell_footprint``
     - The cell's name without ``atoll_`` and the drive: ``inv``, ``buf``, ``tinv``, ``c2``,
       ``c2r``, ``tiehi``, ``tielo``, ``tap`` and ``fill``.
   * - Tap and fill cells
     - ``dont_touch`` and ``dont_use``, and ``is_filler_cell`` on the fill cells, as the kit
       marks ``sg13g2_fill_1``. The kit has no tap cell. ``atoll_tap_1`` is no filler, so that a
       tool that removes or swaps fillers keeps its well and substrate ties.
   * - C-element outputs
     - A ``statetable`` over the inputs and the internal node IQ, ``state_function : "IQ"`` on Q
       and ``internal_node : "IQ"`` on the internal pin, as the kit's statetable cells have.
   * - ``when`` and ``sdf_cond``
     - Every ``when`` of a timing group has its ``sdf_cond`` in the kit's form, for example
       ``"A == 1'b1 && B == 1'b0"``, so that an SDF written by OpenSTA gives each conditional
       IOPATH its COND.
   * - Three-state output
     - ``three_state : "!EN"``. The enable arc is ``positive_unate`` (EN rises) and the disable
       arc ``negative_unate`` (EN falls), the mirror of the kit's ``sg13g2_einvn_2``, whose enable
       is active low.
   * - Reset
     - RESET_B to Q of ``atoll_c2r_1`` is a ``clear`` arc, ``positive_unate``, beside the
       combinational rise arc when A and B are high. RESET_B has a ``min_pulse_width`` group.
   * - Input power
     - Every input of ``atoll_tinv_1`` and of the C-elements has ``internal_power``
       for the edges that leave the output still. The inverter and buffer have none, because
       every edge of their input moves Y.

OpenSTA disables ``clear`` and ``preset`` arcs unless ``sta_preset_clear_arcs_enabled`` is 1.
Set it before you read the Liberty in every OpenSTA or OpenROAD script::

    set sta_preset_clear_arcs_enabled 1
    read_liberty lib/atoll_tt_3p30V_25C.lib

Without it, OpenSTA reports RESET_B to Q as disabled and writes it into an SDF as 0.000 ns. Every
script of the project sets it, and a test fails on one that reads Liberty without it.

Cells
=====

An arc from A to Q of ``atoll_c2_1`` and ``atoll_c2r_1`` has a ``when`` condition that holds B at
the level that lets Q move: ``B`` for the rise and ``!B`` for the fall (with ``RESET_B`` high for
``atoll_c2r_1``), and the same from B.

The asymmetric ``atoll_ac2_1`` has an A to Q rise when ``B``, and A to Q falls when ``B`` and when
``!B``, because Q falls from A whatever B is and each side state has its own delay. Its B to Q
arc is a rise alone, when ``A``, because B never makes Q fall. Its Verilog model gives the B path
one delay.

Each arc of the 3-input ``atoll_c3_1`` holds the other two inputs at the level that lets Q move:
A to Q rises when ``B & C`` and falls when ``!B & !C``, and the same from B and from C.

The mutex ``atoll_mutex_1`` has two outputs, with a ``statetable`` of two internal nodes, I1 and I2,
that G1 and G2 follow. R1 to G1 rises and falls when ``!R2``, and falls when ``R2`` too, where R1's
fall hands the grant over. The handover itself is the arc from R1 to G2, a rise when ``R2``, negative
unate, and the same holds with 1 and 2 exchanged. The receiving grant waits until the releasing
grant has fallen below half the supply, so the handover grows with the releasing grant's load, which
the arc's tables, timed with that grant unloaded, do not hold. The cell guide gives the handover at
several releasing loads. Requests that rise together from idle have no
arc and no row of the table that decides them: that is the mutex bench's case. The characteriser
starts each mutex state from a ``.nodeset`` on N1 and N2 and checks that N2 ends at the grant's
level. signoff's logic check runs on a sequence of vectors that raises one request at a time.

``atoll_tinv_1`` has an A to Y arc with the condition ``EN``, and three-state enable and disable
arcs from EN to Y. Its Y capacitance is measured with the driver off: EN = 0, and a 50 ps ramp
forced onto Y, each way. For an enable arc, Y is first held at the rail it must leave through
100 kOhm, which is released 1 ns before the edge.

A disable arc describes the cell and not the net. An ideal source holds Y at half the supply, and
the characteriser records the current that the cell drives into Y while EN falls. The disable delay
runs from EN's 50 % crossing to the last time that this current falls through 10 % of its value
before the EN edge. The disable transition is the current's 90 % to 10 % fall time. Because the
source holds Y, the load does not change these figures, and each row of the disable tables is
constant. In one case the current crosses 10 % three times: at tt with a 0.2 ns slew, with Y
leaving 1, it falls through 10 % at 162.5 ps, rises back over it when EN's ramp ends at 166.7 ps
and falls through again at 172.2 ps. The table holds the last fall. EN's fall capacitance comes
from the disable arcs, with Y held at half the supply.

The first release pulled Y through 100 kOhm and measured that resistor's RC, 0.45 to 14.2 ns at
every corner, above ``max_transition``. OpenSTA put it on the test block's bus nets as 2.82 and
3.00 ns slews, and on every gate that a tri-state inverter drives even with EN held at 1.

.. list-table:: Disable arcs of ``atoll_tinv_1`` at 0.5 ns input slew, in ns
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Delay, Y leaves 0
     - Delay, Y leaves 1
     - Transition, Y leaves 0
     - Transition, Y leaves 1
   * - tt
     - 0.103 (0.269)
     - 0.233 (0.519)
     - 0.432 (2.42)
     - 0.178 (2.41)
   * - ss
     - 0.087 (0.244)
     - 0.296 (0.573)
     - 0.416 (2.43)
     - 0.205 (2.43)
   * - ff
     - 0.125 (0.326)
     - 0.197 (0.486)
     - 0.451 (2.41)
     - 0.162 (2.41)

The figures in parentheses are the first release's (commit 0033a77) at 15 fF. Over the three
corners the disable delays now span 0.017 to 0.78 ns and the transitions 0.039 to 2.45 ns.

The tie cells have an output function of 1 or 0, no arcs and their leakage. The tap and fill cells
have only their area, supply pins and the marks above.

Reset
=====

RESET_B to Q of ``atoll_c2r_1`` has one ``clear`` arc for each state that holds a 1, with the
conditions ``A & B``, ``A & !B`` and ``!A & B``. The rise of Q on RESET_B's rising edge, with A and
B high, is a combinational arc of its own.

The ``min_pulse_width`` group's ``fall_constraint`` is indexed by RESET_B's own transition, as the
kit indexes the reset width of ``sg13g2_dfrbp_1``, because the width grows with the slew. Each
entry is the shortest low pulse that clears Q from a stored 1 with A and B unequal. With A and B
high the stack sets Q again as soon as RESET_B returns, so only the unequal states can hold a
cleared Q. A pulse clears when Q and the storage node X stay within 10 % of VSS through the second
half of a 2 ns wait after RESET_B is back high. The characteriser halves the range 0 to 4.096 ns
twelve times, which resolves the width to 1 ps. Each ngspice run takes one halving step of all
five slews, and the table holds the longer of the two unequal states, which is A low and B high
at every slew and corner.

.. list-table:: Shortest clearing RESET_B pulse, in ns
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - 0.05 ns
     - 0.2 ns
     - 0.5 ns
     - 1.2 ns
     - 2.5 ns
   * - tt
     - 0.263
     - 0.345
     - 0.519
     - 0.851
     - 1.379
   * - ss
     - 0.411
     - 0.470
     - 0.646
     - 0.978
     - 1.482
   * - ff
     - 0.186
     - 0.281
     - 0.453
     - 0.795
     - 1.357

signoff's arcs check simulates the 0.05 ns entry at each corner and requires the cell to clear
there and to be disturbed 30 % short of it. A second simulation of the project, with a pulse
source written apart from the characteriser, clears at the stated 0.345 ns at tt and 0.2 ns slew in
both states and does not clear at 0.340 ns with A low and B high.

Note that the Verilog model clears on a RESET_B pulse of any length, and that OpenSTA 3.1.0
writes RESET_B's WIDTH into an SDF as 0.000 ns, because it computes a width check only on a pin
that has other timing checks. Take the reset pulse width from the Liberty.

Input power
===========

Each input group names the side state and the level that Q holds, so that it covers only the edges
that leave Q still.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Cell
     - Pin
     - ``when`` of its groups
   * - ``atoll_c2_1``
     - A
     - ``B & Q``, ``!B & !Q`` (and ``A & Q``, ``!A & !Q`` on B)
   * - ``atoll_c2r_1``
     - A
     - ``B & RESET_B & Q``, ``!B & RESET_B & !Q`` (and the same on B with A)
   * - ``atoll_c2r_1``
     - RESET_B
     - ``A & !B & !Q``, ``!A & B & !Q``, with Q cleared
   * - ``atoll_ac2_1``
     - A
     - ``!B & !Q``
   * - ``atoll_ac2_1``
     - B
     - ``!A & !Q``, ``A & Q``
   * - ``atoll_c3_1``
     - A
     - ``B & C & Q``, ``!B & !C & !Q`` (and the same on B and C with the other two)
   * - ``atoll_mutex_1``
     - R1
     - ``R2 & G2``, while R2 holds the grant and R1 waits (and the same on R2)
   * - ``atoll_tinv_1``
     - A
     - ``!EN``, with Y floating at the level it last drove
   * - ``atoll_tinv_1``
     - EN
     - ``A``, ``!A``, with Y at the level that A drives

OpenSTA charges an input group on every edge of the input while its ``when`` holds, and the output
groups already hold the whole energy of the edges that move Q, so an input group without Q would
count those edges twice. The EN groups name A alone, because OpenSTA takes the duty of Y as
independent of A and would weigh ``A & !Y`` by the square of A's duty. RESET_B edges with A and B
low draw about 2 fJ a cycle and have no group. An edge of one input of ``atoll_c3_1`` while the
other two differ also leaves Q still, and it has no group either, so OpenSTA does not count it; the
characteriser runs only the edges with the other two equal. The 24 more edges, at 1.2 s a run at
three corners, would add about 90 s to a stage that is near its CPU budget.

Each output has one ``internal_power`` group per related pin, which holds both the rise and the
fall energy, because OpenSTA averages the two tables of a group and counts a missing one as zero.
The group keeps only the ``when`` literals that the rise and fall states share, so the groups of
``atoll_c2_1`` have no ``when`` and those of A and B on ``atoll_c2r_1`` have ``RESET_B``. The
clears of ``atoll_c2r_1`` with A and B unequal have no rise in their state and keep a group with
``fall_power`` alone, which OpenSTA counts at half. The same holds for the A group of
``atoll_ac2_1`` when ``!B``, which holds a fall alone, and its B group, which holds a rise alone,
and for the mutex's handover groups: G1 from R1 when ``R2`` holds a fall alone, and G2 from R1 when
``R2`` a rise alone, and the same with 1 and 2 exchanged.

Some input tables hold a small negative energy on a rising edge, which returns gate charge to VDD.
The sum of a rise and a fall is positive at every slew.

.. list-table:: Input energy of ``atoll_c2_1`` and ``atoll_c2r_1`` at tt and 0.05 ns, in pJ per edge
   :header-rows: 1
   :widths: 20 16 32 16 16

   * - Cell
     - Pin
     - Side state
     - Rise
     - Fall
   * - ``atoll_c2_1``
     - A
     - B high, Q high
     - 0.0367
     - 0.0806
   * - ``atoll_c2_1``
     - A
     - B low, Q low
     - 0.0390
     - 0.0842
   * - ``atoll_c2_1``
     - B
     - A high, Q high
     - 0.0452
     - 0.0669
   * - ``atoll_c2_1``
     - B
     - A low, Q low
     - 0.0288
     - 0.0883
   * - ``atoll_c2r_1``
     - RESET_B
     - A high, B low, Q low
     - 0.0217
     - 0.1419
   * - ``atoll_c2r_1``
     - RESET_B
     - A low, B high, Q low
     - 0.0077
     - 0.1411
   * - ``atoll_tinv_1``
     - EN
     - A low
     - 0.0001
     - 0.0627

Over one cycle of A and B on the extracted ``atoll_c2_1`` at tt (A rises, B rises, A falls, B
falls, 50 ps edges, 1 fF on Q), ngspice finds 578.2 fJ, of which the two edges of A that leave Q
still draw 121.6 fJ (21 %). OpenSTA's ``report_power`` over the same cycle gives 566.1 fJ, 2.1 %
less (``tests/test_cycle_power.py`` run with ``-s``, on the views of the options above). With the first release's views it gave 229.6 fJ.

Leakage
=======

ngspice resolves a cell's leakage to about 1e-3 pW. The tie cells have no path from VDD to VSS,
and print -1.8e-5 to 2.8e-5 pW, whose sign changes between corners and with the simulator's
tolerances. The least real leakage is the inverter's 0.014 pW at ff, steady to three digits under
every tolerance tried. A leakage within 1e-3 pW of zero is therefore written as 0, so the tie
cells state 0 at every corner, and the writer stops on a negative leakage beyond it. No negative
leakage is written.

Verilog
=======

``verilog/atoll.v`` has one module per cell with logic. The C-elements are user-defined
primitives, and the tri-state inverter is a ``notif1``. Each module's ``specify`` block takes its
path delays from the typical Liberty at the second slew and second load of each table (0.2 ns and
5 fF), the worst ``when`` variant of each edge. The three-state path from EN to Y has the six-value
form, with the disable delays for the transitions to z. The tap and fill cells have empty modules,
as the kit ships for its own, so that a routed netlist with its fillers compiles.

The test block's netlist is simulated in Icarus Verilog against these models with
``python flow/simulate_ring.py`` (run by ``make block`` and by the tests). While RESET_B is low, every ring stage
must leave x, with the four tokens that the reset sets. After RESET_B rises, the ring must pass its
tokens around at least three times and keep the same token count.

Figures
=======

The table gives one point of each main arc, at 0.2 ns input slew and 15 fF load, for each corner.
The energy is the mean of the rise and the fall entries. The Liberty files were written by ``make
characterise JOBS=8`` at commit 7230658, which rebuilt them byte for byte, and the table is made
from them by ``python -m atoll.timing.datasheet``. The disable, pulse-width, input-energy and
``max_capacitance`` figures above are from the same files.

.. include:: characterisation_table.rst

Checks
======

signoff's ``liberty`` check reads each file in OpenSTA and Yosys and compares it with the other
views, and its ``arcs`` check simulates the delays, transitions, capacitances, energies, leakage
and the RESET_B pulse width again in ngspice and compares them within its limits. Its ``logic``
check runs every cell through its input vectors in ngspice at all five corners and compares the
outputs with the Verilog model and the Liberty function. signoff does not simulate disable arcs,
whole paths, ``max_capacitance``, SDF or the power that OpenSTA sums, so the project tests them. The figures below were printed by
``.venv/bin/python -m pytest -s`` on each test file, and by ``python -m atoll.timing.path`` and
``python -m atoll.timing.disable``.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Test
     - What it checks, with the figures it printed at commit 0bed7b6
   * - ``tests/test_disable.py``
     - ``python -m atoll.timing.disable`` simulates both disable edges again at tt, 0.5 ns and
       15 fF, with its own deck that measures the holding source's current with ngspice's
       ``meas``, and compares both delays and both transitions within 2 % or 2 ps. The largest
       difference is 0.32 ps.
   * - ``tests/test_disable_timing.py``
     - OpenSTA times the disable from EN falling and none from EN rising. On the routed test
       block at tt, with OpenRCX parasitics, ``report_check_types -max_slew`` finds no violation.
       The largest bus slew is 0.40 ns.
   * - ``tests/test_path.py``
     - ``python -m atoll.timing.path`` times a chain of ``atoll_inv_1``, ``atoll_buf_1``,
       ``atoll_tinv_1`` with EN at 1, ``atoll_c2_1`` and ``atoll_c2r_1`` in OpenSTA from the
       typical Liberty, with a 0.5 ns input slew and a 15 fF load, and simulates the same chain of
       extracted netlists in ngspice at tt. The side inputs are set by case analysis. OpenSTA gives
       1.651 ns for the input's rise and 1.460 ns for its fall, against 1.581 and 1.430 ns, which
       is 4.4 % and 2.1 % over and within the 5 % aim. Most of the rest is the tri-state
       inverter's own Y capacitance, which OpenSTA adds to its load although the tables already
       hold it.
   * - ``tests/test_sdf.py``
     - OpenSTA's SDF of one ``atoll_c2r_1`` at a table point gives each RESET_B to Q entry its
       table value, and every conditional IOPATH of the routed block's SDF carries its COND.
   * - ``tests/test_cycle_power.py``
     - OpenSTA's ``report_power`` over the cycle above is within 5 % of ngspice and within 0.1 %
       of the sum of the tables as OpenSTA weighs them.
   * - ``tests/test_liberty.py``
     - Footprints, marks, ``state_function``, no negative leakage, and ``max_capacitance`` at most
       0.1 pF with the slew there at most 2.5 ns. The only limit below 0.1 pF is
       ``atoll_tinv_1``'s at ss, 0.088 pF, which a hand interpolation of its table row gives.
   * - ``tests/test_input_power.py``
     - Every input has rise and fall power in each side state, and the energy of A of
       ``atoll_c2_1`` and of EN of ``atoll_tinv_1`` agrees with a hand estimate from the extracted
       capacitances (80.5 fJ against 73.1 fJ, and 62.6 fJ against 72.7 fJ).
   * - ``tests/test_block.py``
     - The routed block's netlist with its taps and fillers compiles in Icarus Verilog with
       ``verilog/atoll.v``.
