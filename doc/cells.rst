=====
Cells
=====

This guide gives the circuit of each ATOLL cell with logic, the size of every device and the reason
for it. The schematic in ``cells/<cell>.spice`` is the source of each layout and the LVS reference.
Every device is a thick-oxide ``sg13_hv_nmos`` or ``sg13_hv_pmos`` at the rated 3.3 V lengths,
0.60 um for NMOS and 0.50 um for PMOS. The template limits a device to 1.0 um (N) and 1.5 um (P) of
width, and 0.50 um is the narrowest width that the library uses.

Widths are in sites of 0.48 um. The layouts are made by ``make`` and the pictures by
``python -m atoll.layout.picture <cell>``. In the pictures Activ is green, GatPoly red, Metal1 blue, Via1
white and Metal2 purple.

.. list-table::
   :header-rows: 1
   :widths: 20 20 40 20

   * - Cell
     - Pins
     - Function
     - Width (sites)
   * - ``atoll_inv_1``
     - A, Y
     - Y = !A
     - 4
   * - ``atoll_buf_1``
     - A, Y
     - Y = A
     - 6
   * - ``atoll_tinv_1``
     - A, EN, Y
     - Y = !A while EN is high, else high impedance
     - 9
   * - ``atoll_c2_1``
     - A, B, Q
     - Q = C(A, B), gated keeper
     - 22
   * - ``atoll_c2w_1``
     - A, B, Q
     - Q = C(A, B), weak keeper
     - 23
   * - ``atoll_ac2_1``
     - A, B, Q
     - Q rises when A and B are 1, falls when A is 0, and holds otherwise
     - 20
   * - ``atoll_c2r_1``
     - A, B, RESET_B, Q
     - Q = C(A, B), gated keeper; Q = 0 while RESET_B is low
     - 25
   * - ``atoll_tiehi_1``
     - HI
     - HI = 1
     - 4
   * - ``atoll_tielo_1``
     - LO
     - LO = 0
     - 4

C(A, B) rises when A and B are both 1, falls when both are 0, and holds its value otherwise.

Inverter and buffer
===================

``atoll_inv_1`` is a 0.74 um NMOS and a 1.50 um PMOS. The PMOS is the widest that the template
allows, and the NMOS is about half of it, which balances the rise and fall times of the
thick-oxide devices. ``atoll_buf_1`` is a 0.50/1.00 um inverter that drives a copy of
``atoll_inv_1``.

Tri-state inverter
==================

.. figure:: atoll_tinv_1.svg
   :width: 40%

   ``atoll_tinv_1`` as generated.

``atoll_tinv_1`` drives Y to the inverse of A while EN is high and leaves Y floating while EN is
low. The cell makes ENB itself, so you connect only EN. Each side of the output is a stack of two
devices. A drives the devices next to the rails and EN or ENB the devices next to Y, as in the
clocked inverter of the C2MOS lecture. When EN falls, the devices next to Y turn off first, and A
can then change without moving charge onto Y.

.. list-table::
   :header-rows: 1
   :widths: 14 26 14 46

   * - Device
     - Connection
     - W/L (um)
     - Reason
   * - XMNE, XMPE
     - EN to ENB
     - 0.50/0.60, 1.00/0.50
     - ENB drives one PMOS gate, so the smallest inverter of the library is enough
   * - XMN0, XMN1
     - A and EN, pull-down stack
     - 1.00/0.60
     - the widest N diffusion of the template, so the stack pulls down about as hard as a 0.50 um
       single device, two thirds of ``atoll_inv_1``
   * - XMP0, XMP1
     - A and ENB, pull-up stack
     - 1.50/0.50
     - the widest P diffusion of the template, so the stack pulls up about half as hard as
       ``atoll_inv_1``

The cell is weaker than ``atoll_inv_1`` because each side has two devices in series and the
template cannot make them wider. It is meant for a bus with a few loads. A stronger drive needs
a second drive strength with folded devices.

C-element with gated keeper
===========================

.. figure:: atoll_c2_1.svg
   :width: 90%

   ``atoll_c2_1`` as generated.

``atoll_c2_1`` is the static latch of the CMOS latch-design lecture with a clocked-inverter stack
whose two inputs both act as the clock. Inverters isolate the inputs (AN, BN) and the output.
The stack drives the storage node X, which rises when AN and BN are both low (A and B high) and
falls when both are high. An inverter makes XN from X, and the output inverter drives Q from XN,
so Q follows X and the output wire never loads the storage node.

The keeper is a tri-state inverter from XN back to X. Each of its sides passes through two
parallel devices, gated by AN and BN, next to X. When the stack pulls X up, AN and BN are both
low and the keeper's pull-down side is off, and when it pulls X down both are high and the
pull-up side is off. So the keeper never opposes a write. While the inputs disagree, one gating
device on each side conducts and the keeper holds X at its rail.

In both stacks the device gated by BN sits next to X. A stack's device next to its output should
be the one whose gate changes last, as the C2MOS lecture orders its clocked inverter, so that the
input that arrives first cannot share the charge of the inner node with X. Connect the input that
usually arrives last to B.

.. list-table::
   :header-rows: 1
   :widths: 14 26 14 46

   * - Device
     - Connection
     - W/L (um)
     - Reason
   * - XMNA, XMPA, XMNB, XMPB
     - A to AN, B to BN
     - 0.50/0.60, 1.00/0.50
     - each drives one stack device on each side and two 0.50 um keeper gates, about the load of
       one ``atoll_inv_1`` input
   * - XMPS1, XMPS2
     - AN and BN, pull-up stack onto X
     - 1.50/0.50
     - the widest P diffusion, because the stack alone writes X and sets the write delay
   * - XMNS1, XMNS2
     - AN and BN, pull-down stack onto X
     - 1.00/0.60
     - the widest N diffusion, for the same reason
   * - XMNX, XMPX
     - X to XN
     - 0.50/0.60, 1.00/0.50
     - the smallest inverter, so that X carries little gate load; XN drives the keeper and the
       output inverter
   * - XMPK, XMNK
     - XN, keeper devices at the rails
     - 0.50/0.50, 0.50/0.60
     - the gated keeper never fights the stack, so it only has to restore a disturbed X and
       outrun leakage, and the narrowest devices keep the load on X small
   * - XMPKA, XMPKB, XMNKA, XMNKB
     - AN and BN, keeper gating devices next to X
     - 0.50/0.50, 0.50/0.60
     - as above; rated lengths, because a longer keeper is needed only where a keeper must lose
       a fight
   * - XMNQ, XMPQ
     - XN to Q
     - 0.74/0.60, 1.50/0.50
     - the sizes of ``atoll_inv_1``, so that Q drives like the library's inverter

Keeper bench
------------

The bench ``benches/keeper_gated.sp`` runs on the extracted ``atoll_c2_1``. It writes X up and
down with B last and then with A last, with inputs at the slowest slew of the Liberty tables
(2.5 ns from 20 % to 80 %) and 20 fF on Q. ``written`` is 1 when X lies within 10 % of its new
rail 5 ns after the last input crosses half the supply, and ``write_ns`` is the slowest of the
four delays from that crossing to X at half the supply. In both holding states (A = 1 and B = 0,
A = 0 and B = 1) and with both stored values, X starts 30 % of the supply from its rail, and
``held`` is 1 when every such X is back within 10 % after 10 ns. For ``hold_trip``, a source forces
X in each holding state and sweeps it across the supply. The point where the current that the cell
drives into X turns from sinking to sourcing is the loop's metastable point, and the least
distance of that point from either rail is the trip. Every flag is read at a fixed time, so a
miss prints 0 and the run still gives its other figures.

The shared include also allows Newton 400 iterations, in place of ngspice's 100, before it steps
gmin or the sources. In the clean-clone CI run of commit 6d8f4c0, 79 of the 100 ``keeper_weak``
samples stepped and 11 of them failed gmin stepping first, at up to 2.54 s a run. With the option a
``signoff run signoff/atoll.toml --only spec`` on the same netlists stepped in none of them and gave
every one of the 32 spec items' figures as before.

The deck loads its cells in two circuits, one after the other, so that each cell is simulated
only as long as it needs. The first holds the four hold cells. Its sweep first steps the forced X
by 0.04 of the supply from 0.02 to 0.98 to bracket each crossing, and then by 0.005 across the
brackets, so each crossing falls between the same two points as in one sweep of the whole supply at
0.005. Its 10 ns hold then runs with steps of up to 1 ns, because nothing moves once X is restored.
The second circuit holds only the cell that writes, which runs the whole write sequence at steps of
at most 50 ps, so its delays are those of one simulation of the bench with every cell in it. A
crossing that rises and falls back within one 0.04 step is not seen by the first sweep. A sound
keeper has one crossing there, and ``held`` does not depend on the sweep.

The table gives the figures of ``signoff run signoff/atoll.toml -j 8`` at commit 6a92120. The limits
are those of the specification (``gated_written``, ``gated_held``, ``gated_write_margin`` and
``gated_hold_margin``).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Corner
     - ``written``
     - ``held``
     - ``write_ns`` (ns)
     - ``hold_trip`` (of VDD)
   * - tt, 3.3 V, 25 C
     - 1
     - 1
     - 0.711
     - 0.474
   * - ss, 3.0 V, 125 C
     - 1
     - 1
     - 0.887
     - 0.488
   * - ff, 3.6 V, -40 C
     - 1
     - 1
     - 0.609
     - 0.466
   * - sf, 3.0 V, 25 C
     - 1
     - 1
     - 0.707
     - 0.489
   * - fs, 3.0 V, 25 C
     - 1
     - 1
     - 0.816
     - 0.459

The same command at commit 1afdcbc, with the deck that loads its circuits apart, gave the same
figures at every corner. Over 100 mismatch samples at tt in that run every sample is written and
held. At 3 sigma ``write_ns`` lies between 0.684 and 0.739 ns (limits 0.05 and 2.5 ns) and
``hold_trip`` between 0.467 and 0.479 of VDD (limit at least 0.30). The samples draw other
mismatch than in the earlier deck, because each circuit holds other cells. ``doc/mismatch.rst``
gives the fractions and margins of the same run.
The test ``tests/test_crosscheck.py`` compares ``write_ns`` and ``hold_trip`` at tt with a plain
transient and with a bisection of 10 ns transients on the start distance of X.

Note that ``hold_trip`` is the crossing of a current, and a cell whose keeper is broken can still
show a crossing where the leakage of its off devices balances. Such a crossing mostly falls
instead of rising, and the bench takes only a rising one, but not always. With the planted fault
``cut_keeper_enable``, which ties the gate of each gating device to its own source, one holding
state at tt still gave a rising crossing at 0.225 of VDD on the schematic. ``held`` is therefore
the figure that shows a missing keeper, and with that fault the bench prints ``held`` = 0 at
every corner.

C-element with weak keeper
==========================

.. figure:: atoll_c2w_1.svg
   :width: 90%

   ``atoll_c2w_1`` as generated.

``atoll_c2w_1`` is ``atoll_c2_1`` with the keeper that the C2MOS lecture advises: a weak pull-up
that the stack overpowers instead of one that is switched off. The input inverters, the stack, the
XN inverter and the output inverter are those of ``atoll_c2_1``, device for device. The keeper's
pull-up is three rated-length PMOS in series from VDD to X, all gated by XN, with no gating device.
Its pull-down is gated by AN and BN next to X, as in ``atoll_c2_1``.

When X is stored high and both inputs fall, the NMOS stack pulls X low while the keeper's pull-up
is still on, and the stack must win that fight. When X is stored low and both inputs rise, AN and
BN are low, so the keeper's pull-down is off and the PMOS stack pulls X up unopposed. No PMOS ever
has to win a fight, so the weak side is the PMOS, which is already the weaker device. While the
inputs disagree, the pull-up holds a high X and the gated pull-down a low X.

The pull-up is a stack of rated-length devices rather than one long device because the generator
draws every gate of a side at the rated length, and a stack keeps the keeper inside the template's
P diffusion. Three 0.50/0.50 um devices in series conduct like one device 1.5 um long. With X at
0.7 of the supply and every gate fully on, the two-NMOS stack sinks 260.5 uA at tt and 207.2 uA at
sf (slow NMOS, fast PMOS, 3.0 V), and the keeper sources 25.5 uA and 23.2 uA, so the stack is 10.2
times stronger at tt and 8.9 times at sf (``python -m atoll.studies.keepers`` at commit 043119f,
which the keeper comparison guide describes). A weaker pull-up would only restore a disturbed X
more slowly. A stronger one would make the fight longer and lose margin at sf, where the stack is
slowest against the keeper.

.. list-table::
   :header-rows: 1
   :widths: 14 26 14 46

   * - Device
     - Connection
     - W/L (um)
     - Reason
   * - XMNA, XMPA, XMNB, XMPB, XMPS1, XMPS2, XMNS1, XMNS2, XMNX, XMPX, XMNQ, XMPQ
     - as ``atoll_c2_1``
     - as ``atoll_c2_1``
     - the same write path and output, so that the two keepers compare on one circuit
   * - XMPK1, XMPK2, XMPK3
     - XN, keeper pull-up in series from VDD to X
     - 0.50/0.50 each
     - the narrowest device, three in series, so that the NMOS stack overpowers the pull-up
       about 9 to 10 times at sf and tt; a weaker pull-up only restores a disturbed X more slowly
   * - XMNK
     - XN, keeper pull-down at VSS
     - 0.50/0.60
     - as ``atoll_c2_1``
   * - XMNKA, XMNKB
     - AN and BN, keeper pull-down gating next to X
     - 0.50/0.60
     - as ``atoll_c2_1``, so that the pull-down never opposes the PMOS stack

Keeper bench of the weak keeper
-------------------------------

The bench ``benches/keeper_weak.sp`` is ``benches/keeper_gated.sp`` run on the extracted
``atoll_c2w_1``, with the same figures, inputs and limits. Its two falls of X are the fight: X
stored high, the NMOS stack pulling it low against the keeper's pull-up, with the inputs at the
slowest slew of the Liberty tables. The table gives the figures of ``signoff run
signoff/atoll.toml -j 6`` at commit 9b63ea6. The limits are those of ``weak_written``,
``weak_held``, ``weak_write_margin`` and ``weak_hold_margin``.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Corner
     - ``written``
     - ``held``
     - ``write_ns`` (ns)
     - ``hold_trip`` (of VDD)
   * - tt, 3.3 V, 25 C
     - 1
     - 1
     - 0.686
     - 0.477
   * - ss, 3.0 V, 125 C
     - 1
     - 1
     - 0.854
     - 0.490
   * - ff, 3.6 V, -40 C
     - 1
     - 1
     - 0.590
     - 0.469
   * - sf, 3.0 V, 25 C
     - 1
     - 1
     - 0.680
     - 0.492
   * - fs, 3.0 V, 25 C
     - 1
     - 1
     - 0.785
     - 0.462

At every corner the slowest write is a fall of X with B last (``down_b``), the fight. At sf it
takes 0.680 ns, 0.026 ns less than the same write of ``atoll_c2_1``, whose keeper does not fight
but whose gating devices add their drains to X. In the same run every one of the 100 mismatch
samples at tt is written and held. At 3 sigma ``write_ns`` lies between 0.655 and 0.718 ns and
``hold_trip`` between 0.469 and 0.482 of VDD, so the stretch row ``weak_written_all`` is met.
``doc/mismatch.rst`` gives both keepers' fractions and margins, and ``doc/keepers.rst`` sets the
two cells side by side at tt and sf, with the fight's waveforms and a hand calculation of it.

Asymmetric C-element
====================

.. figure:: atoll_ac2_1.svg
   :width: 90%

   ``atoll_ac2_1`` as generated.

``atoll_ac2_1`` has B on its pull-up only. Q rises when A and B are both 1, falls when A is 0
whatever B is, and holds when A is 1 and B is 0. It merges two acknowledges where the rise must
wait for both sides and the fall only for A. Its two inputs are not interchangeable, so connect
the input that both edges wait for to A.

It is ``atoll_c2_1`` with BN left out of the pull-down. The PMOS stack gated by AN and BN pulls X
up, with BN's device next to X, and one NMOS gated by AN pulls X down. The keeper is gated to
match, so that the side of the keeper that would oppose the stack is off whenever the stack drives
X. Its pull-up passes through one device gated by AN, which is off whenever AN is high and the
NMOS pulls X low. Its pull-down passes through two parallel devices gated by AN and BN, which are
both off only when A and B are high and the PMOS stack pulls X up. In the one holding state, A
high and B low, AN is low and BN high, so both sides of the keeper conduct and hold X at its rail.

.. list-table::
   :header-rows: 1
   :widths: 14 26 14 46

   * - Device
     - Connection
     - W/L (um)
     - Reason
   * - XMNA, XMPA, XMNB, XMPB
     - A to AN, B to BN
     - 0.50/0.60, 1.00/0.50
     - as ``atoll_c2_1``
   * - XMPS1, XMPS2
     - AN and BN, pull-up stack onto X
     - 1.50/0.50
     - as ``atoll_c2_1``, the widest P diffusion, because the stack alone writes X high
   * - XMNS
     - AN, pull-down onto X
     - 0.50/0.60
     - one device pulls as hard as the two 1.00 um devices in series of ``atoll_c2_1``, so X
       rises and falls about as fast as there, and AN carries half the gate area
   * - XMNX, XMPX, XMNQ, XMPQ
     - X to XN, XN to Q
     - as ``atoll_c2_1``
     - as ``atoll_c2_1``
   * - XMPK, XMPKA
     - XN and AN, keeper pull-up
     - 0.50/0.50
     - gated by AN alone, next to X, so the pull-up is off whenever A pulls X low
   * - XMNK, XMNKA, XMNKB
     - XN, AN and BN, keeper pull-down
     - 0.50/0.60
     - as ``atoll_c2_1``, off only when A and B are high and the stack pulls X up

Hold bench
----------

The bench ``benches/ac2.sp`` runs on the extracted ``atoll_ac2_1`` with the shared hold and trip
include of ``keeper_gated`` (``benches/hold_trip.inc``). It prints ``held`` and ``hold_trip`` for
the one holding state, A high and B low, with both stored values. The include takes two pairs of
cells, each with one cell stored high and one low. Both pairs hold the same state, so under
mismatch the bench prints the worse of two cells for each stored value. The limits are those of
``ac2_held`` and ``ac2_hold_margin``.

The table gives the figures of ``signoff run signoff/atoll.toml -j 6`` on the cell, bench and
views of commit 4ff2566.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25

   * - Corner
     - ``held``
     - ``hold_trip`` (of VDD)
   * - tt, 3.3 V, 25 C
     - 1
     - 0.474
   * - ss, 3.0 V, 125 C
     - 1
     - 0.488
   * - ff, 3.6 V, -40 C
     - 1
     - 0.466
   * - sf, 3.0 V, 25 C
     - 1
     - 0.489
   * - fs, 3.0 V, 25 C
     - 1
     - 0.459

Over 100 mismatch samples at tt in the same run every sample held, and ``hold_trip`` lies between
0.466 and 0.480 of VDD at 3 sigma (limit at least 0.30).

The planted fault ``swap_asymmetric_inputs`` exchanges A and B in the schematic, and its build
draws and extracts only this cell, so LVS still passes. signoff's logic check fails on it: after
A = 0 and B = 1, then A = 1 and B = 1, A falls again while B stays 1, and the swapped cell keeps Q
at 3.3 V where the model says 0. signoff printed "3 of 13 steps differ" for it at tt.

3-input C-element
=================

.. figure:: atoll_c3_1.svg
   :width: 90%

   ``atoll_c3_1`` as generated.

``atoll_c3_1`` joins three branches of a pipeline in one stage. Q rises when A, B and C are all 1,
falls when all three are 0, and holds its value in the six input states between. It is
``atoll_c2_1`` with a third input: input inverters make AN, BN and CN, three-deep PMOS and NMOS
stacks drive X, an inverter makes XN, the keeper feeds XN back to X, and the output inverter drives
Q from XN. The cell is 27 sites wide (12.96 um, 65.32 um²).

In both stacks A's device sits at the rail and C's next to X. The device next to X should be the
one whose gate changes last, as in ``atoll_c2_1``, so connect the input that usually arrives last
to C. Each side of the keeper passes through three parallel devices, gated by AN, BN and CN, next
to X. When the stack pulls X up, AN, BN and CN are all low and the keeper's pull-down side is off,
and when it pulls X down all three are high and the pull-up side is off, so the keeper never
opposes a write. In each of the six holding states at least one input differs from the others, so
one gating device on each side conducts and the keeper holds X at its rail.

.. list-table::
   :header-rows: 1
   :widths: 14 26 14 46

   * - Device
     - Connection
     - W/L (um)
     - Reason
   * - XMNA, XMPA, XMNB, XMPB, XMNC, XMPC
     - A to AN, B to BN, C to CN
     - 0.50/0.60, 1.00/0.50
     - as ``atoll_c2_1``
   * - XMPS1, XMPS2, XMPS3
     - AN, BN and CN, pull-up stack onto X, CN's device next to X
     - 1.50/0.50
     - the widest P diffusion of the template, because the stack alone writes X high
   * - XMNS1, XMNS2, XMNS3
     - AN, BN and CN, pull-down stack onto X, CN's device next to X
     - 1.00/0.60
     - the widest N diffusion of the template, because the stack alone writes X low
   * - XMNX, XMPX, XMNQ, XMPQ
     - X to XN, XN to Q
     - as ``atoll_c2_1``
     - as ``atoll_c2_1``
   * - XMPK, XMPKA, XMPKB, XMPKC
     - XN, then AN, BN and CN in parallel next to X, keeper pull-up
     - 0.50/0.50
     - the narrowest width; off whenever all three inputs are low and the stack pulls X low
   * - XMNK, XMNKA, XMNKB, XMNKC
     - XN, then AN, BN and CN in parallel next to X, keeper pull-down
     - 0.50/0.60
     - the narrowest width; off whenever all three inputs are high and the stack pulls X up

The first layout, from a schematic that listed the input inverters first, left pin C under a
Metal2 wire of another net, and the test block's detailed router found no access point on it. The
generator's router keeps a pin's Metal1 across a Metal2 track but does not keep that track free of
other nets. The schematic now lists the output inverter first, from which the generator gives
every pin a free track; the router's gap is a row of ``signoff/pending``.

A third device in series costs drive, and the template cannot make the stack devices wider. The
table gives the current of a stack of one, two and three of these devices, all fully on, into X
held at half the supply, from ``python -m atoll.studies.stack --corners tt ss`` at commit 9f74569,
on the schematic's devices without wiring.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Stack
     - One device
     - Two, as ``atoll_c2_1``
     - Three, as ``atoll_c3_1``
   * - NMOS 1.00/0.60, tt
     - 396.6 uA
     - 244.9 uA
     - 177.1 uA
   * - NMOS 1.00/0.60, ss (3.0 V, 125 C)
     - 230.3 uA
     - 134.7 uA
     - 95.2 uA
   * - PMOS 1.50/0.50, tt
     - 250.9 uA
     - 132.5 uA
     - 90.3 uA
   * - PMOS 1.50/0.50, ss (3.0 V, 125 C)
     - 145.3 uA
     - 76.4 uA
     - 52.1 uA

At ss the three-deep stacks drive 0.71 (NMOS) and 0.68 (PMOS) of the two-deep ones. The PMOS
stack works near its linear region and passes about a third of one device; the NMOS stack passes
more than a third, because each of its devices is partly velocity saturated. A test
(``tests/test_stack.py``) compares the three-deep PMOS stack at tt with one PMOS of three times the
length, 90.3 uA against 84.6 uA. With 15 fF on Q and 0.2 ns input slews, the Liberty gives Q from C
in 1,278 ps rising and 1,096 ps falling at ss, against 995 and 906 ps from B of ``atoll_c2_1``,
and 830 and 709 ps at tt against 655 and 594 ps.

Hold bench
----------

The bench ``benches/c3.sp`` runs on the extracted ``atoll_c3_1``. It prints ``held`` and
``hold_trip`` over the six holding input states, each with X stored high in one cell and low in
another, and the worst of them. The trip sweep is the one that the 2-input benches share: the
control part of ``benches/hold_trip.inc`` now lives in ``benches/hold_sweep.inc`` and runs over a
list of states, two for the 2-input benches and six here. The deck loads two circuits in turn, as
``keeper_gated`` does: the sweep solves the six cells that it forces, and the hold transient the
twelve cells started 30 % of the supply from their rails. In some mismatch samples the operating
points of either circuit took gmin and then source stepping, at up to five times the usual time,
because the stack and keeper nodes are reached only through weakly conducting devices. The deck
therefore sets a ``.nodeset`` on the nodes that the inputs and X set (AN, BN, CN, XN and Q) and on
the stack and keeper nodes at the rail of their side, and allows Newton 400 iterations before
stepping. Its shunt on every node is 1e13 ohm, against the 1e15 ohm of the 2-input benches, which
halved the sweep's Newton iterations; it moves a driven node by at most 0.4 pA. None of these
changes a figure: with X held or forced the operating point is the only one, and the figures at all
five corners, and the 3-sigma range over 100 samples, were the same to the last printed digit with
and without them.

The table gives the figures of ``signoff sim signoff/atoll.toml c3`` on the extracted cell of
commit 9f74569; the 100 samples below are from the same command. The states with two inputs high (011, 101 and 110) have the lower trip at every
corner; with one input high the trip is 0.0002 to 0.0004 of VDD higher.

.. list-table::
   :header-rows: 1
   :widths: 24 12 22 42

   * - Corner
     - ``held``
     - ``hold_trip`` (of VDD)
     - Worst states
   * - tt, 3.3 V, 25 C
     - 1
     - 0.474
     - A B C = 011, 101 and 110 (0.47399)
   * - ss, 3.0 V, 125 C
     - 1
     - 0.488
     - 011, 101 and 110 (0.48755)
   * - ff, 3.6 V, -40 C
     - 1
     - 0.465
     - 011, 101 and 110 (0.46517)
   * - sf, 3.0 V, 25 C
     - 1
     - 0.489
     - 011, 101 and 110 (0.48877)
   * - fs, 3.0 V, 25 C
     - 1
     - 0.459
     - 011, 101 and 110 (0.45931)

Over 100 mismatch samples at tt every sample held, and ``hold_trip`` lies between 0.466 and 0.476
of VDD at 3 sigma (limit at least 0.30).

With the aids above a run of the bench took 1.26 s of ngspice analysis time alone on this
machine, and with eight runs at a time on its eight cores the 100 samples took 1.21 s on average
and at most 1.66 s (``signoff sim signoff/atoll.toml c3 --corner tt`` at commit af2d3ea). The
clean-clone CI run of commit b61971a, before the shunt and the stack and keeper starts, took
1.48 s on average and at most 2.71 s, over the plan's 2.5 s for a run.

The keeper's pull-up gated by CN is what holds X high in state 001: there AN and BN are high and
their gating devices are off. A schematic without it passes LVS against a layout drawn from it. As
a probe, not a planted fault, a copy of the project with XMPKC deleted from the schematic was drawn
and extracted, and ``signoff sim signoff/atoll.toml c3 --corner tt --samples 0`` there printed
``held`` = 0: X of state 001 stored high stayed at its start, 2.31 V, after 10 ns. Its trip moved
to 0.619 of VDD, so ``hold_trip`` was 0.381, which still meets ``c3_hold_margin``; only ``held``
shows the missing device.

Mutex
=====

.. figure:: atoll_mutex_1.svg
   :width: 60%

   ``atoll_mutex_1`` as generated.

``atoll_mutex_1`` grants one of two requests. G1 rises when R1 rises while G2 is low, and G2 when
R2 rises while G1 is low. A grant falls with its own request, and if the other request is still
high, the other grant then rises (the handover). The other grant rises above half the supply only
after the first has fallen below it, whatever the loads on the two grants. Use it with four-phase
clients: a client raises its request, waits for its grant, and lowers the request only after the
grant. While both requests are high, the grant stays with the request that won.

Two NAND2 gates are cross-coupled onto N1 and N2. N1 is the NAND of R1 and N2, and N2 the NAND of
R2 and N1, so the request that arrives first pulls its own node low and holds the other node high.
When both requests rise close together, both nodes start to fall and the pair can hang near the
middle of the supply before it decides. A filter drives each grant. G1's filter PMOS has its gate
on N1 and its source on N2, so it conducts only when N2 lies above N1 by more than a PMOS
threshold, and G1's filter NMOS, gated by N1, holds G1 low while N1 is high or undecided. Neither
grant therefore rises while N1 and N2 are close, however long the pair takes.

An interlock orders the handover. G1's pull-up passes through a PMOS gated by G2, next to G1, and
an NMOS gated by G2 pulls G1 low, so G1's output stage is a NOR of N1 and G2, and G2's a NOR of N2
and G1. When R1 falls while R2 waits, N1 rises and discharges G1, and one NAND delay later N2 falls
and turns on G2's filter. G2 then still waits until G1 has fallen, so the order of the two grants
does not rest on the NAND delay. A grant's pull-up current flows from VDD through a NAND2 PMOS, the
filter PMOS and the interlock PMOS in series. Each filter and interlock PMOS is therefore drawn as
two fingers of the template's widest P diffusion, and the NAND2 pull-ups are 1.50 um wide, so that
a grant still drives the Liberty's 0.1 pF within ``max_transition`` at ss. The cell is 26 sites wide
(12.48 um, 62.90 um²).

.. list-table::
   :header-rows: 1
   :widths: 16 30 14 40

   * - Device
     - Connection
     - W/L (um)
     - Reason
   * - XMP1R, XMP1X, XMP2R, XMP2X
     - NAND2 pull-ups, gated by R1 and N2 onto N1, and by R2 and N1 onto N2
     - 1.50/0.50
     - the widest P diffusion, because the winning side's node supplies the grant's pull-up current
   * - XMN1R, XMN2R
     - the request's NMOS, next to its node
     - 1.00/0.60
     - the widest N diffusion of the template; a request changes only once a handshake
   * - XMN1X, XMN2X
     - the cross-coupled NMOS, gated by the other node, at VSS
     - 1.00/0.60
     - with its source at VSS its whole transconductance drives the pair apart, which sets the
       time constant of the resolution
   * - XMPF1A, XMPF1B, XMPF2A, XMPF2B
     - filter PMOS, two fingers a side, gate on its own node, source on the other node
     - 1.50/0.50
     - two fingers of the widest P diffusion, so that the three PMOS in series still drive 0.1 pF
   * - XMPI1A, XMPI1B, XMPI2A, XMPI2B
     - interlock PMOS, two fingers a side, in series with the filter PMOS and next to the grant,
       gated by the other grant
     - 1.50/0.50
     - as the filter PMOS; next to the grant, because in a handover the other grant changes last
   * - XMNF1A, XMNF1B, XMNF2A, XMNF2B
     - filter NMOS, two fingers a side, gated by its own node, from the grant to VSS
     - 0.50/0.60
     - 1.00 um a side, which discharges the releasing grant that the other grant waits for, drawn
       as two fingers so that each can share a gate column with a P device gated by the same node
   * - XMNI1, XMNI2
     - interlock NMOS, gated by the other grant, from the grant to VSS
     - 0.50/0.60
     - holds the grant low while the other grant is high, and sets the level of the other grant
       at which the waiting grant rises well below half the supply

At 0.2 ns input slew and 15 fF the typical Liberty gives a grant 508 ps after R1 (527 ps after R2)
and its fall 413 ps after R1 falls. A handover takes 772 ps from the falling R1 to G2 (751 ps from
R2 to G1). At ss the same figures are 777, 807, 609, 1,145 and 1,117 ps. At 2.5 ns input slew and
0.1 pF the ss Liberty gives a grant's rise 2.14 to 2.16 ns (20 % to 80 %), within its 2.5 ns
``max_transition``.

The Liberty's handover arcs are timed with the releasing grant unloaded, because the characteriser
loads only the grant that an arc times. The receiving grant waits for the releasing one, so the
handover grows with the releasing grant's load, which no Liberty table of the receiving grant can
hold. With 1 fF on the receiving grant at tt, R1's fall raises G2 625 ps later with 1 fF on G1,
665 ps with 15 fF, 775 ps with 40 fF and 1,033 ps with 0.1 pF, where the Liberty gives 622 ps. At
ss the same loads give 941, 1,002, 1,169 and 1,407 ps, against 908 ps in the Liberty. When you time
a handover whose releasing grant drives more than a few femtofarads, add this difference to the
Liberty's figure. These figures are from ``signoff sim signoff/atoll.toml mutex_handover --corner
tt --at releasing=1f,15f,40f,100f`` (and ``--corner ss``) at commit 43d5438.

Mutex bench
-----------

The bench ``benches/mutex.sp`` runs on the extracted cell. Four cells get both requests as straight
ramps of 0.2 ns (20 % to 80 %), 1 ps apart with R1 first and with R2 first, and 2 ns apart in both
orders, with 15 fF on every grant. Both requests stay high for 20 ns. ``both_granted`` is 1 if both
grants of a cell are above half the supply at once, ``loser_peak`` is the highest level of the grant
that ends low, over VDD, and ``resolved`` is 1 if every cell grants within 20 ns of its first
request. ``resolve_ns`` is the longest time from a cell's first request to its grant, each at half
the supply. The worst of the four cells is printed. The time step is at most 50 ps: at 200 ps the
solver let the step grow through the metastable wait and granted 55 ps early, and at 50 ps every
grant lies within 1.7 ps of a run at 5 ps.

The limits are those of ``mutex_exclusive``, ``mutex_clean`` and ``mutex_resolves`` and their
sampled rows. The table gives the figures of ``signoff run signoff/atoll.toml`` at commit 43d5438.

.. list-table::
   :header-rows: 1
   :widths: 30 18 24 28

   * - Corner
     - ``both_granted``
     - ``loser_peak`` (of VDD)
     - ``resolve_ns``
   * - tt, 3.3 V, 25 C
     - 0
     - 0.0201
     - 0.977
   * - ss, 3.0 V, 125 C
     - 0
     - 0.0179
     - 1.494
   * - ff, 3.6 V, -40 C
     - 0
     - 0.0193
     - 0.696
   * - sf, 3.0 V, 25 C
     - 0
     - 0.0207
     - 1.034
   * - fs, 3.0 V, 25 C
     - 0
     - 0.0187
     - 1.104

Over 100 mismatch samples at tt no sample granted both requests, every sample resolved, the
losing grant rose to between 0.0187 and 0.0207 of VDD, and ``resolve_ns`` lay between 0.896 and
1.264 ns. A run of the bench took 0.49 s of ngspice analysis time on average and at most 0.61 s,
with eight runs at a time on the machine's eight cores. signoff's arcs check does not simulate the
mutex's R1 to G1 rise or its energies (it notes them), so ``tests/test_mutex_views.py`` drives R1
alone in a deck of its own and finds the grant 507.1 ps after R1 and 197.89 fJ of internal energy
at 0.2 ns and 15 fF, against 507.6 ps and 197.90 fJ in the typical Liberty.

The longest wait is that of the case with R1 first by 1 ps, where G2 wins. The cell is not exactly
symmetric, and the section below finds its balance point with R1 first by 3.67 ps. Requests closer
than that are granted to R2, so for requests that arrive within a few picoseconds of each other the
cell favours R2. That is a matter of fairness and not of correctness: exactly one grant rises.

Handover bench
--------------

The bench ``benches/mutex_handover.sp`` runs on the extracted cell and hands the grant over. In
each of its four cells the first request rises at 2 ns and the other at 4 ns, the first falls at
6 ns while the other still waits, and the other falls at 12 ns, each a straight ramp of 0.2 ns
(20 % to 80 %). Two cells hand the grant from R1 to R2 and two from R2 to R1. In one cell of each
direction the releasing grant carries 0.1 pF, the Liberty's ``max_capacitance``, and the receiving
grant 1 fF, the smallest table load, and in the other both grants carry 15 fF.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Meaning
   * - ``both_granted``
     - 1 if both grants of any cell are above half the supply at once
   * - ``overlap_ns``
     - the longest time from the receiving grant's rise through half the supply to the releasing
       grant's fall through it, 0 when the receiving grant rises later
   * - ``receiver_peak``
     - the receiving grant's highest level, over VDD, while the releasing grant is above half the
       supply
   * - ``handover_ns``
     - the longest time from the falling request to the receiving grant, each at half the supply

The limit is that of ``mutex_handover_exclusive``. The table gives the figures of ``signoff run
signoff/atoll.toml`` at commit 43d5438, with the time by which the receiving grant's rise follows
the releasing grant's fall, each through half the supply, in the two cells of each load case.

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 14 20 20

   * - Corner
     - ``both_granted``
     - ``receiver_peak`` (of VDD)
     - ``handover_ns``
     - Rise after fall, 0.1 pF against 1 fF
     - Rise after fall, 15 fF on both
   * - tt, 3.3 V, 25 C
     - 0
     - 0.0143
     - 1.033
     - 250 to 260 ps
     - 380 to 396 ps
   * - ss, 3.0 V, 125 C
     - 0
     - 0.0145
     - 1.407
     - 397 to 414 ps
     - 599 to 625 ps
   * - ff, 3.6 V, -40 C
     - 0
     - 0.0146
     - 0.757
     - 176 to 183 ps
     - 260 to 271 ps
   * - sf, 3.0 V, 25 C
     - 0
     - 0.0176
     - 1.118
     - 257 to 268 ps
     - 397 to 415 ps
   * - fs, 3.0 V, 25 C
     - 0
     - 0.0123
     - 1.100
     - 297 to 308 ps
     - 448 to 467 ps

``overlap_ns`` is 0 at every corner. Over 100 mismatch samples at tt (``signoff sim
signoff/atoll.toml mutex_handover --samples 100`` at commit 43d5438) no sample granted both, and the
receiving grant rose at least 245 ps after the releasing grant fell with 0.1 pF against 1 fF, and at
least 376 ps after it with 15 fF on both. With every load of the bench at 1 fF or 0.1 pF in all
eight combinations (``signoff sim signoff/atoll.toml mutex_handover --at releasing=1f,100f --at
receiving=1f,100f --at even=1f,100f`` at commit 43d5438), no cell granted both at any corner.

.. include:: mutex_tau.rst

Resettable C-element
====================

.. figure:: atoll_c2r_1.svg
   :width: 90%

   ``atoll_c2r_1`` as generated.

``atoll_c2r_1`` is ``atoll_c2_1`` with its two input inverters replaced by NAND2 gates of (A,
RESET_B) and (B, RESET_B). While RESET_B is high the NAND2 gates invert A and B, and the cell is a
C-element. When RESET_B falls, AN and BN both go high whatever A and B are. The stack then sees
both inputs low and pulls X down, and the keeper's pull-down side is on while its pull-up side is
off, so nothing fights the clear and Q falls. When RESET_B rises again, the cell takes the state
that its inputs give. With A and B high, Q rises on the RESET_B edge, and with A and B unequal
the keeper holds the 0 that the reset left.

In each NAND2 the device gated by A (or B) sits next to the output and the device gated by
RESET_B next to the rail, because RESET_B changes only at reset and A and B change in operation.

.. list-table::
   :header-rows: 1
   :widths: 14 26 14 46

   * - Device
     - Connection
     - W/L (um)
     - Reason
   * - XMNA1, XMNA2, XMNB1, XMNB2
     - A or B, and RESET_B, series pull-down of AN and BN
     - 1.00/0.60
     - two in series pull down about as hard as the 0.50 um NMOS of the input inverter that they
       replace
   * - XMPA1, XMPA2, XMPB1, XMPB2
     - A or B, and RESET_B, parallel pull-up of AN and BN
     - 1.00/0.50
     - each alone pulls up as hard as the 1.00 um PMOS of that input inverter
   * - all others
     - stack, XN inverter, keeper, output inverter
     - as in ``atoll_c2_1``
     - as in ``atoll_c2_1``

Starting a ring
---------------

A ring of C-elements starts in a known state only if every stage is reset. Build every stage of
a ring from ``atoll_c2r_1`` and drive all RESET_B pins from one reset. A stage that must start at
1 (one that holds a token) is an ``atoll_c2r_1`` with an ``atoll_inv_1`` on each input and on its
output. Because a C-element gives the same function when all its inputs and its output are
inverted, the wrapped stage is still C(A, B), and during reset its output inverter gives 1. An
``atoll_c2_1`` has no reset, so use it only to join stages whose outputs are equal while RESET_B
is low. Its inputs then agree during reset, and it starts in the state they give. A ring with a
stage of ``atoll_c2_1`` can power up into a state with no token or with a false one, as finding
13 of the design review shows. The ring of the test block is to follow this rule when the test
block is built.

Reset bench
-----------

The bench ``benches/c2r.sp`` runs on the extracted ``atoll_c2r_1`` with RESET_B ramps of the same
2.5 ns slew and 20 fF on Q. RESET_B falls in every input state with each value that state can
hold: A and B low (0), A and B high (1), and A and B unequal in both orders with 0 and with 1
(started by ``.ic`` on X). ``cleared`` is 1 when Q lies within 10 % of VSS 5 ns after RESET_B
falls through half the supply, and ``reset_ns`` is the slowest of the three delays from there to Q
at half the supply, in the states that held a 1. RESET_B then rises in every input state.
``released`` is 1 when Q lies within 10 % of VDD 5 ns later with A and B high, and stays within
10 % of VSS for 10 ns in the other states. ``held`` and ``hold_trip`` are found with RESET_B high,
as in the keeper bench.

The deck loads three circuits in turn: the hold cells, run as in the keeper bench, one cell in each
input state, which is cleared and released with steps of up to 0.5 ns because only levels are read
from it, and the three cells that held a 1, whose clear is timed at steps of at most 50 ps.

The table gives the figures of ``signoff run signoff/atoll.toml -j 8`` at commit 75bee5e. The limits
are those of the specification (``c2r_cleared``, ``c2r_released``, ``c2r_held``,
``c2r_reset_margin`` and ``c2r_hold_margin``).

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 18 18

   * - Corner
     - ``cleared``
     - ``released``
     - ``held``
     - ``reset_ns`` (ns)
     - ``hold_trip`` (of VDD)
   * - tt, 3.3 V, 25 C
     - 1
     - 1
     - 1
     - 1.317
     - 0.474
   * - ss, 3.0 V, 125 C
     - 1
     - 1
     - 1
     - 1.677
     - 0.488
   * - ff, 3.6 V, -40 C
     - 1
     - 1
     - 1
     - 1.144
     - 0.466
   * - sf, 3.0 V, 25 C
     - 1
     - 1
     - 1
     - 1.321
     - 0.489
   * - fs, 3.0 V, 25 C
     - 1
     - 1
     - 1
     - 1.440
     - 0.459

The same command at commit 1afdcbc gave the same figures at every corner. Over 100 mismatch
samples at tt in that run, ``reset_ns`` lies between 1.299 and 1.339 ns at 3 sigma (limits 0.05 and
2.5 ns) and ``hold_trip`` between 0.467 and 0.479 of VDD (limit at least 0.30).

The planted fault ``reset_ignored`` ties the RESET_B inputs of both NAND2 gates high, so each
NAND2 acts as an inverter, and the bench must then print ``cleared`` = 0.

Tie cells
=========

``atoll_tiehi_1`` gives 1 through a 1.00 um PMOS whose gate a diode-connected 0.50 um NMOS holds
low, and ``atoll_tielo_1`` gives 0 through a 0.50 um NMOS whose gate a diode-connected 1.00 um
PMOS holds high. A gate that needs a constant then connects to a tie cell's output, never straight
to a rail.
