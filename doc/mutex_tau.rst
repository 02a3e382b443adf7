Metastability
-------------

When R1 and R2 rise close together, both NAND2 gates of ``atoll_mutex_1`` start to pull their
outputs down, and the cross-coupled pair is left near its metastable point with N1 and N2 near the
middle of the supply. The filter holds both grants low until N1 and N2 differ by more than a PMOS
threshold, so neither grant rises while the pair is undecided. The pair then resolves with the time
constant tau of its regenerative loop, and the closer the requests are to the pair's balance point,
the longer it waits. Near that point the grant delay follows

   delay = delay(1 ps) - tau ln(distance / 1 ps)

where the distance is that of the separation from the balance point, and delay(1 ps) is that of
the grant that wins on each side of it.

Measurement
~~~~~~~~~~~

You make the figures with ``python -m atoll.studies.mutex_tau``. The command simulates the
extracted netlist (devices and Magic's wiring capacitors) in ngspice at tt (3.3 V, 25 C). The
requests are those of the mutex bench, straight ramps of 0.2 ns from 20 % to 80 %, and each grant
carries 15 fF. The separation is R2's half-supply time less R1's, so a positive separation has R1
first. The delay is taken from the first request's half-supply crossing to the winning grant's.
Both requests stay high, and a trial fails when its grants have not reached their rails 3 ns after
the later request, or when both grants cross half the supply.

Every trial is a transient of its own with one cell. A deck holds several trials, each with its
requests set anew, so that the models are loaded once a run. Cells that share one transient share
its time steps, and at the characteriser's solver tolerances that moved the balance point by up to
5 fs from one deck to the next. The study therefore also uses tighter tolerances than the
characteriser (reltol 1e-5, trtol 1, steps of at most 20 ps).

The figures below are from the command at commit 1da0200. It made 12 runs of the delay deck with
58 trials and one run for the hand estimate, in 22.9 s of CPU on a shared machine. Only tt was run.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Separation
     - First request
     - Winner
     - Delay (ns)
   * - -1 ns
     - R2
     - G2
     - 0.5264
   * - -300 ps
     - R2
     - G2
     - 0.5838
   * - -100 ps
     - R2
     - G2
     - 0.6881
   * - -30 ps
     - R2
     - G2
     - 0.7657
   * - -10 ps
     - R2
     - G2
     - 0.8371
   * - -3 ps
     - R2
     - G2
     - 0.8988
   * - -1 ps
     - R2
     - G2
     - 0.9306
   * - 1 ps
     - R1
     - G2
     - 0.9824
   * - 3 ps
     - R1
     - G2
     - 1.1128
   * - 10 ps
     - R1
     - G1
     - 0.8850
   * - 30 ps
     - R1
     - G1
     - 0.7624
   * - 100 ps
     - R1
     - G1
     - 0.6666
   * - 300 ps
     - R1
     - G1
     - 0.5571
   * - 1 ns
     - R1
     - G1
     - 0.5071

Balance point
~~~~~~~~~~~~~

The drawn cell is not exactly symmetric. Its wiring puts 4.08 fF from N1 to other nets and 4.02 fF
from N2. R1 couples 0.21 fF onto N1 where R2 couples 0.07 fF onto N2, and G2 couples 1.53 fF onto N1
where G1 couples 0.53 fF onto N2. G2 wins from equal requests, and it still wins with R1 first by
1 ps and by 3 ps.

The balance point is found by bisection, from the table's last separation that G2 wins (3 ps) and
first that G1 wins (10 ps). Each run tries the three separations that split the bracket into
quarters, so that it takes two bisection steps. After 11 runs the bracket is 0.0067 fs wide.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Solver
     - Balance point, R1 first by
     - tau
   * - reltol 1e-5, trtol 1, 20 ps steps (the command)
     - 3.672402 ps
     - 94.84 ps
   * - reltol 1e-4, trtol 0.25, 20 ps steps
     - 3.672362 ps
     - 94.77 ps
   * - reltol 1e-5, trtol 0.25, 10 ps steps
     - 3.672415 ps
     - 94.92 ps
   * - reltol 1e-6, trtol 0.25, 5 ps steps
     - stopped in its first run: time step too small at a request edge
     -
   * - reltol 1e-6, trtol 1, 5 ps steps
     - 3.672422 ps
     - 94.96 ps

The last four rows are from runs of a copy of the study with its solver settings changed, made at
commit 1da0200 with the same delay deck, bisection and fit. The command does not make them. The run
at reltol 1e-6 and trtol 0.25 stopped in ngspice at a request edge and gave no figure. The bracket is
far narrower than the solver's own error. The command's balance point lies 0.020 fs below that of
the tightest run, so you should take it as 3.6724 ps, good to about 0.04 fs. The error moves the
balance point of the whole run, and the trials near it move with it, so the command's tau lies
within 0.2 % of the tightest run's.

Time constant
~~~~~~~~~~~~~

tau is fitted over 14 trials, 7 on each side of the balance point, at distances of 1 fs to 1 ps from
it, half a decade apart, and over the table's trial at 3 ps with R1 first, which lies 0.672 ps below
it. Once the pair has decided, the winning grant's own path sets the rest of the delay, and G2's
path is about 20 ps slower than G1's (G2 carries 5.46 fF of wiring, G1 4.18 fF). The fit therefore
takes one slope through both sides and a delay at 1 ps for each side. It gives tau = 94.84 ps, and
at 1 ps from the balance point 1.0753 ns below it (G2 wins) and 1.0554 ns above it (G1 wins), with
a residual of 0.23 ps rms and 0.58 ps at most.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Distance from the balance point
     - Below it, G2 wins (ns)
     - Above it, G1 wins (ns)
   * - 1 fs
     - 1.7310
     - 1.7102
   * - 3.16 fs
     - 1.6210
     - 1.6014
   * - 10 fs
     - 1.5121
     - 1.4922
   * - 31.6 fs
     - 1.4028
     - 1.3829
   * - 100 fs
     - 1.2935
     - 1.2737
   * - 316 fs
     - 1.1843
     - 1.1646
   * - 1 ps
     - 1.0753
     - 1.0558

These points are the ones where the wait of the metastable pair dominates the delay. Each delay
exceeds that of well-separated requests (0.51 to 0.53 ns at 1 ns) by 0.55 to 1.2 ns. Nearer than
1 fs, the bracket of the balance point grows past a few tenths of a percent of the distance. The
table's trials still lie within 2 ps of their side's line up to about 5 ps from the balance point,
but from there on the delay falls more slowly than the logarithm. At 10 ps with R1 first (6.3 ps
from the balance point) it lies 5 ps above the line, at 30 ps 17 ps above it and at 100 ps 44 ps
above it. The window ends at 1 ps to keep a margin of ten.

Hand estimate
~~~~~~~~~~~~~

The regenerative pair resolves with tau = C / (gm - gds). gm is the transconductance of one NAND2
from its cross-coupled input to its output, gds its output conductance, and C the capacitance of
one internal node as N1 and N2 move apart. The figures are taken from the extracted netlist at the
metastable point, with both requests high and N1 = N2. A copy of the cell with N1 tied to N2 finds
that level, 1.472 V. Two more copies hold N1 and N2 there and each takes a 1 V AC probe at 10 MHz on
one node. The real parts of the probe currents give gm and gds, and the imaginary parts give C.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - N1
     - N2
   * - Capacitance to nodes other than the pair
     - 14.04 fF
     - 13.72 fF
   * - Capacitance between N1 and N2
     - 4.80 fF
     - 4.80 fF
   * - gm, from the other node
     - 250.5 uS
     - 250.5 uS
   * - gds
     - 7.6 uS
     - 7.6 uS

As N1 and N2 move apart, the capacitance between them counts twice, so C is the mean of 14.04 and
13.72 fF plus 2 x 4.80 fF, which is 23.49 fF. Of this, 6.52 fF is the extracted wiring (the
capacitors of the netlist, summed the same way), and the rest is the devices. This gives
tau = C / (gm - gds) = 96.68 ps from the unrounded figures. The fitted tau, 94.84 ps, is 0.981 of the estimate. The
command fails when the two differ by more than a factor of 1.15.

The tests (``tests/test_mutex_tau.py``) run the study once at tt, hold the fitted tau to that band,
and simulate five cells in one transient as a second simulation. There, cells 50 fs either side of
the balance point fall to their own sides, and the delays at 1 ps and at 1 ns in both orders agree
with the table within 1 %.
