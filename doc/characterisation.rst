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

Each cell is simulated on ``build/extracted/<cell>.spice`` with the kit's models loaded as signoff
loads them (the MOS, resistor, capacitor, bipolar and diode corner libraries of the corner, and the
kit's compiled device models). The input is driven by an ideal straight ramp, and each output is
loaded by a capacitor.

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
     - 1, 5, 15, 40 and 100 fF, also the outputs' ``max_capacitance``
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
   * - ``rise_power``, ``fall_power``
     - Energy per transition drawn from VDD from the start of the input edge until the end of
       the run, less the standing leakage. On a rise the load's own C VDD² is subtracted, so the
       sum of a rise and a fall is the cell's internal energy. A fall can give a small negative
       figure, because the input edge couples charge back into VDD.
   * - ``capacitance`` of an input
     - The charge that the moving input's source delivered over the edge at 0.05 ns and 1 fF,
       over VDD. ``rise_capacitance`` and ``fall_capacitance`` are the largest of the arcs that
       move the input up or down, and ``capacitance`` is their mean. The figure includes the
       Miller charge of a switching output.
   * - ``leakage_power``
     - Power from VDD at the DC operating point of every input state and, for the C-elements,
       every stored value that the state allows. ``cell_leakage_power`` is the mean of the states.

Cells
=====

``atoll_c2_1`` and ``atoll_c2r_1`` are described with ``statetable`` groups and an internal node
IQ, which OpenSTA and Yosys read with no warning. An arc from A to Q has a ``when`` condition that
holds B at the level that lets Q move: ``B`` for the rise and ``!B`` for the fall (with
``RESET_B`` high for ``atoll_c2r_1``), and the same from B. ``atoll_c2r_1`` also has RESET_B to Q
arcs. The clear (RESET_B falling, Q falling) has one arc for each stored-high state, with the
conditions ``A & B``, ``A & !B`` and ``!A & B``. The rise of Q on RESET_B's rising edge has the
condition ``A & B``.

``atoll_tinv_1`` has an A to Y arc with the condition ``EN``, and three-state enable and disable
arcs from EN to Y. Pin Y states ``three_state : "!EN"``. Its capacitance is measured with the
driver off: EN = 0, and a 50 ps ramp forced onto Y, each way. For an enable arc, Y is first held at
the rail it must leave through 100 kOhm, which is released 1 ns before the edge. For a disable arc,
a 100 kOhm resistor pulls Y towards the other rail throughout. The disable delay runs from EN's
50 % crossing to Y moving 10 % of VDD from where the driver held it, and the disable transition is
Y's 20 % to 80 % time on its way from there to the pull's rail. Both therefore hold the pull's own
RC time, about 0.1 RC and 1.4 RC. OpenSTA needs the transition tables (without them it gives
warning 1210). signoff does not simulate disable arcs, so ``python -m atoll.timing.disable`` compares the
two disable delays at 0.5 ns and 15 fF with a second simulation of its own, and its test runs in
``make check``.

The tie cells have an output function of 1 or 0, no arcs and their leakage. The tap and fill cells
have only their area and supply pins, with ``dont_use`` and ``dont_touch`` set.

Verilog
=======

``verilog/atoll.v`` has one module per cell with logic. The C-elements are user-defined
primitives, and the tri-state inverter is a ``notif1``. Each module's ``specify`` block takes its
path delays from the typical Liberty at the second slew and second load of each table (0.2 ns and
5 fF), the worst ``when`` variant of each edge. The three-state path from EN to Y has the six-value
form, with the disable delays for the transitions to z.

The test block's netlist is simulated in Icarus Verilog against these models with
``python flow/simulate_ring.py`` (run by ``make block`` and by the tests). While RESET_B is low, every ring stage
must leave x, with the four tokens that the reset sets. After RESET_B rises, the ring must pass its
tokens around at least three times and keep the same token count.

Figures
=======

The table gives one point of each main arc, at 0.2 ns input slew and 15 fF load, for each corner.
The energy is the mean of the rise and the fall entries. The figures are from the committed
Liberty files, written by ``make views JOBS=8`` at commit 4f7f2f6, and the table is made from them
by ``python -m atoll.timing.datasheet``.

.. include:: characterisation_table.rst

Checks
======

signoff's ``liberty`` check reads each file in OpenSTA and Yosys and compares it with the other
views, and its ``arcs`` check simulates the delays, transitions, capacitances, energies and
leakage again in ngspice and compares them within its limits. Its ``logic`` check runs every cell
through its input vectors in ngspice at all five corners and compares the outputs with the
Verilog model and the Liberty function. The project's own tests check the characteriser's
measurements, the Y capacitance against a small-signal analysis, and the disable delays against a
second simulation.
