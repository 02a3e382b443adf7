===============================
Comparison with the kit's cells
===============================

This page sets ATOLL's cells beside the nearest cells of the kit's own standard-cell library,
``sg13g2_stdcell``. Both sides are measured the same way, on the netlists that ``signoff extract``
writes (devices and wiring capacitors from Magic), with the same benches, each at its own
library's typical corner: ATOLL at tt, 3.3 V and 25 C, the kit's cells at tt, 1.2 V and 25 C. You
make the table with ``python -m atoll.studies.comparison``, which extracts the ten cells, runs the benches
in parallel (one ngspice thread each, in ``build/comparison``) and writes
``doc/comparison_table.rst``.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - ATOLL cell
     - Kit cell
     - Delay measured
   * - ``atoll_inv_1``
     - ``sg13g2_inv_1``
     - fanout-of-4 delay
   * - ``atoll_buf_1``
     - ``sg13g2_buf_1``
     - fanout-of-4 delay
   * - ``atoll_tinv_1``
     - ``sg13g2_einvn_2``, the kit's smallest tri-state inverter (two fingers on A)
     - loaded delay from A, enabled
   * - ``atoll_tiehi_1``
     - ``sg13g2_tiehi``
     - none
   * - ``atoll_c2_1``
     - ``sg13g2_dlhq_1``, a static latch, whose storage loop the C-element shares
     - loaded delay, C-element A to Q (B = 1 for the rise, B = 0 for the fall), latch D to Q while
       transparent

Figures
=======

The figures are from ``python -m atoll.studies.comparison --jobs 8`` at commit 4f7f2f6.

.. include:: comparison_table.rst

How each figure is measured:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Measurement
   * - Area, height, width
     - The cell's ``SIZE`` in its LEF (``lef/atoll.lef`` and the kit's ``sg13g2_stdcell.lef``).
   * - Fanout-of-4 delay
     - ``benches/fo4.py``: a chain of copies of the cell, each loading the last with four more;
       50 % to 50 % at the measured stage, rise, fall and their mean.
   * - Loaded delay
     - The data input is driven through that library's own ``inv_1`` and the output carries 4 times
       that library's ``inv_1`` input capacitance (19.8 fF for ATOLL, 12.4 fF for the kit), so each
       library is loaded as it loads itself. The other inputs are ideal sources. The edge is sharper
       than in a fanout-of-4 chain, so these delays are 10 to 20 % shorter than a chain would give,
       for both libraries alike.
   * - Input capacitance
     - The charge into the data input over its edge, over VDD, the mean of rise and fall.
   * - Energy per transition
     - Energy from the cell's own VDD over an edge, less the standing current, with C VDD² of the
       load taken off on the output rise. The mean of the rise and the fall, at the loaded bench's
       load.
   * - Leakage
     - Power from VDD at the DC operating point, the mean over the input states. For the
       C-element and the latch the stored states are included (set by a ``.nodeset`` on the
       storage nodes and checked after the operating point).

The thick-oxide devices set most of the difference. At 3.3 V and with 0.5 um and 0.6 um gates,
ATOLL's cells are about 3 to 5 times slower than the kit's 1.2 V cells and draw 7.5 to 14 times the
energy per transition, of which the supply alone explains a factor of 7.6. Their leakage is 170 to
440 times lower. The cells are 1.3 to 2 times larger, mostly because the row
is 5.04 um high against the kit's 3.78 um. The tri-state inverter is as wide as the kit's
``sg13g2_einvn_2``, which has two fingers on A. ``atoll_tiehi_1`` leaks less than 0.001 pW in the
simulation, which is at the solver's noise.

Cell widths
===========

A cell's width is the sum of its gate pitches and its two ends, rounded up to whole 0.48 um sites.
Each end holds half the longer gate (0.30 um), Cnt.f from gate to contact (0.11 um), the contact
(Cnt.a, 0.16 um), the diffusion's enclosure of the contact inside DigiBnd (Cnt.c, 0.05 um) and half
of Act.b to the cell edge (0.105 um), which is 0.725 um. A contacted gate pitch is 0.98 um (N), and a
diffusion break costs 1.45 um. The widths below are from ``python -m atoll.layout.build --jobs 8`` at
commit 4f7f2f6. They are the same as at commit ca30094, before the generator's wiring work.

.. list-table::
   :header-rows: 1
   :widths: 18 8 14 14 46

   * - Cell
     - Sites
     - Needed (um)
     - One site less (um)
     - What keeps it from one site less
   * - ``atoll_inv_1``, ``atoll_tiehi_1``, ``atoll_tielo_1``
     - 4
     - 1.45
     - 1.44
     - One gate column between two contacted ends. The ends need 0.01 um more than three sites.
       Cnt.f on both sides is what would have to give.
   * - ``atoll_buf_1``
     - 6
     - 2.43
     - 2.40
     - Two gate columns at the contacted pitch of 0.98 um (the N gate length plus Cnt.f on each
       side and Cnt.a), 0.03 um more than five sites.
   * - ``atoll_tinv_1``
     - 9
     - 3.89
     - 3.84
     - Four gate columns at 0.78, 0.78 and 0.88 um, with uncontacted joins in the series stacks
       (Gat.b1), 0.05 um more than eight sites.
   * - ``atoll_c2_1``
     - 22
     - 10.10
     - 10.08
     - Nine gate columns with two diffusion breaks of 1.45 um each (two contacted ends and Act.b),
       0.02 um more than 21 sites.
   * - ``atoll_c2r_1``
     - 25
     - 11.86
     - 11.52
     - Eleven gate columns with two diffusion breaks, 0.34 um more than 24 sites.
   * - ``atoll_tap_1``
     - 2
     -
     -
     - The tie contacts and the 0.27 um of ThickGateOx, NWell and tie implant past each side.
   * - ``atoll_fill_1``, ``atoll_fill_2``, ``atoll_fill_4``
     - 1, 2, 4
     -
     -
     - Filler widths.

Wiring
======

The specification bounds the inverter's wiring: on a fanout-of-4 chain, the extracted
``atoll_inv_1`` may be at most 10 % slower than the same netlist without its wiring capacitors
(the row ``inv_fo4_wiring``). The fanout-of-4 bench ``benches/fo4.py`` prints ``wiring`` at every
corner in signoff's ``spec`` check.

Four changes to the generator cut the figure, and no cell changed width:

- The placer lines up the P and N contacts of each signal net in one column, so that the
  inverter's output is one straight Metal1 run instead of a wire that crosses the gate column
  below the gate contact.
- The router charges for every place where an input's metal runs beside its own output's metal
  within 0.6 um, because such a capacitance counts twice in the input's delay.
- The gate poly between the two diffusions is a 0.30 um strip from each end cap to the gate
  contact.
- The N diffusions may end against the gap, 0.80 um below the P diffusions, the least that
  pSD.i1 and pSD.j1 allow, so that the gate crosses less field: for the inverter's 0.74 um NMOS
  the gate crossed 1.48 um before. The generator draws each cell both ways and keeps the one with
  less wiring by an estimate from the kit's substrate capacitances (the template guide, section
  Where the N diffusions lie). The inverter, buffer and tie cells keep their N diffusions against
  the gap; the tri-state inverter and the two C-elements keep them at the bottom, and their
  layouts are the same as before.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - ``atoll_inv_1`` wiring figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Before, layout of commit ca30094
     - 0.214
     -
     -
     -
     -
   * - First three changes, commit 6a92120
     - 0.150
     - 0.157
     - 0.142
     - 0.152
     - 0.152
   * - All four, commit 4f7f2f6
     - 0.120
     - 0.125
     - 0.113
     - 0.121
     - 0.122
   * - All four, the input's capacitors alone
     - 0.092
     - 0.096
     - 0.087
     - 0.093
     - 0.093

The figure before was measured with ``benches/fo4.py`` on the netlist extracted from the layout of
commit ca30094, at tt only. The figures of commits 6a92120 and 4f7f2f6 are from
``signoff run signoff/atoll.toml -j 8``. The last row is the same bench on that netlist with every
capacitor on Y removed, the coupling between A and Y included::

    grep -v '^Cw.* Y ' build/extracted/atoll_inv_1.spice > build/fo4/input_only/atoll_inv_1.spice
    python benches/fo4.py --netlist build/fo4/input_only/atoll_inv_1.spice --corner tt

On the same bench the kit's ``sg13g2_inv_1`` gives 0.194 at 1.2 V (49.0 ps without its wiring,
58.5 ps with it), not the 14 % that the plan quoted.

The row is still missed, and it stays open in ``signoff/pending``. Magic's extraction of the
inverter at commit 4f7f2f6 gives the input 0.48 fF of wiring (0.58 fF at commit 6a92120): 0.19
fF to VDD and the NWell, 0.16 fF to VSS and the well under the NMOS, 0.08 fF to the substrate
and 0.05 fF to Y. The input's capacitors alone use 87 to 96 % of the allowance, and the
capacitors on Y add 0.027 to 0.030 more, so the output's wire from drain to drain would have to
cost almost nothing.

Most of the input's wiring is gate poly that the rules fix. Both gates need their end caps
(Gat.c, 0.18 um at each end), and the poly must cross the 0.80 um between the diffusions, which
is now the least that the implant edge allows. By the kit's extraction coefficients (87.4 aF
for each um² of poly over the field and 44.5 aF for each um of its edge) that poly carries about
0.22 fF. The rest is the gate contact's pad, the pin's Metal1, whose run of two tracks is what
the block's router lands its via on, and the fringe between the gates and the supply and output
metal of the contacts beside them, which Cnt.f places 0.11 um from the gate. A layout change can
still shave the pin, but not the poly. The row therefore needs wider devices, which the template
allows only for the NMOS and which would unbalance the inverter and grow its input capacitance,
or a looser bound (the kit's own inverter gives 0.194 on this bench). Neither is the generator's
to choose.
