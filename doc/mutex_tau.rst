Metastability
-------------

When R1 and R2 rise close together, both NAND2 gates of ``atoll_mutex_1`` start to pull their
outputs down, and the cross-coupled pair is left near its metastable point with N1 and N2 near the
middle of the supply. The filter holds both grants low until N1 and N2 differ by more than a PMOS
threshold, so neither grant rises while the pair is undecided. The pair then resolves with the time
constant tau of its regenerative loop, and the closer the requests are to the pair's balance point,
the longer it waits. Near that point the grant delay follows

   delay = delay(1 ps) - tau ln(distance / 1 ps)

where the distance is that of the separation from the balance point.

Measurement
~~~~~~~~~~~

You make the figures with ``python -m atoll.studies.mutex_tau``. The command simulates the
extracted netlist (devices and Magic's wiring capacitors) in ngspice at tt (3.3 V, 25 C). The
requests are those of the mutex bench, straight ramps of 0.2 ns from 20 % to 80 %, and each grant
carries 15 fF. The separation is R2's half-supply time less R1's, so a positive separation has R1
first. The delay is taken from the first request's half-supply crossing to the winning grant's.
Both requests stay high, and a trial fails when its grants have not reached their rails 4 ns after
the later request, or when both grants cross half the supply. The grant that wins a trial near the
balance point still takes more than 3 ns after the later request to come within a tenth of the
supply of its rail, because its current flows from the other node through the filter and interlock
PMOS in series.

Every trial is a transient of its own with one cell. A deck holds several trials, each with its
requests set anew, so that the models are loaded once a run. Cells that share one transient share
its time steps, and at the characteriser's solver tolerances that moved the balance point by up to
5 fs from one deck to the next. The study therefore also uses tighter tolerances than the
characteriser (reltol 1e-5, trtol 1, steps of at most 20 ps).

The figures below are from the command at commit ff36381. It made 11 runs of the delay deck with
55 trials and one run for the hand estimate, in 17.0 s of CPU on a shared machine. Only tt was run.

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
     - 0.5625
   * - -300 ps
     - R2
     - G2
     - 0.6136
   * - -100 ps
     - R2
     - G2
     - 0.7281
   * - -30 ps
     - R2
     - G2
     - 0.8242
   * - -10 ps
     - R2
     - G2
     - 0.9120
   * - -3 ps
     - R2
     - G2
     - 1.0074
   * - -1 ps
     - R2
     - G2
     - 1.0826
   * - 1 ps
     - R1
     - G1
     - 1.1951
   * - 3 ps
     - R1
     - G1
     - 1.0419
   * - 10 ps
     - R1
     - G1
     - 0.9241
   * - 30 ps
     - R1
     - G1
     - 0.8320
   * - 100 ps
     - R1
     - G1
     - 0.7374
   * - 300 ps
     - R1
     - G1
     - 0.6239
   * - 1 ns
     - R1
     - G1
     - 0.5705

Balance point
~~~~~~~~~~~~~

The drawn cell is nearly symmetric. Its wiring puts 1.79 fF from N1 to other nets and 1.73 fF from
N2, and R1 couples 0.18 fF onto N1 as R2 does onto N2. G2 wins from equal requests, so the balance
point lies on the side of R1 first, but every separation of the table, 1 ps included, goes to the
request that arrives first.

The balance point is found by bisection, from the table's last separation that G2 wins (-1 ps) and
first that G1 wins (1 ps). Each run tries the three separations that split the bracket into
quarters, so that it takes two bisection steps. After 10 runs the bracket is 0.0076 fs wide.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Solver
     - Balance point, R1 first by
     - tau
   * - reltol 1e-5, trtol 1, 20 ps steps (the command)
     - 0.542103 ps
     - 92.49 ps
   * - reltol 1e-4, trtol 0.25, 20 ps steps
     - 0.542080 ps
     - 92.40 ps
   * - reltol 1e-5, trtol 0.25, 10 ps steps
     - 0.542110 ps
     - 92.56 ps
   * - reltol 1e-6, trtol 0.25, 5 ps steps
     - 0.542118 ps
     - 92.60 ps

The last three rows are from runs of a copy of the study with its solver settings changed, made at
commit ff36381 with the same delay deck, bisection and fit. The command does not make them. The
bracket is narrower than the solver's own error. The command's balance point lies 0.015 fs below
that of the tightest run, so you should take it as 0.5421 ps, good to about 0.02 fs. The error moves
the balance point of the whole run, and the trials near it move with it, so the command's tau lies
within 0.2 % of the tightest run's.

Time constant
~~~~~~~~~~~~~

tau is fitted over 14 trials, 7 on each side of the balance point, at distances of 1 fs to 1 ps from
it, half a decade apart, and over the table's trial at 1 ps with R1 first, which lies 0.458 ps from
it. A single line through both sides gives tau = 92.49 ps and a delay of 1.1225 ns at 1 ps from the
balance point, with a residual of 0.42 ps rms and 1.01 ps at most.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Distance from the balance point
     - Below it, G2 wins (ns)
     - Above it, G1 wins (ns)
   * - 1 fs
     - 1.7617
     - 1.7614
   * - 3.16 fs
     - 1.6549
     - 1.6551
   * - 10 fs
     - 1.5481
     - 1.5486
   * - 31.6 fs
     - 1.4415
     - 1.4420
   * - 100 fs
     - 1.3348
     - 1.3355
   * - 316 fs
     - 1.2283
     - 1.2292
   * - 1 ps
     - 1.1222
     - 1.1235

These points are the ones where the wait of the metastable pair dominates the delay. Each delay
exceeds that of well-separated requests (0.56 to 0.57 ns at 1 ns) by 0.55 to 1.2 ns. Nearer than
1 fs, the bracket of the balance point grows past a few tenths of a percent of the distance. The
table's trials still lie within 3 ps of the line up to about 3 ps from the balance point, but from
there on the delay falls more slowly than the logarithm. At 10 ps with R1 first (9.5 ps from the
balance point) it lies 9 ps above the line, at 30 ps 22 ps above it and at 100 ps 40 ps above it.
The window ends at 1 ps to keep a margin of ten.

Hand estimate
~~~~~~~~~~~~~

The regenerative pair resolves with tau = C / (gm - gds). gm is the transconductance of one NAND2
from its cross-coupled input to its output, gds its output conductance, and C the capacitance of
one internal node as N1 and N2 move apart. The figures are taken from the extracted netlist at the
metastable point, with both requests high and N1 = N2. A copy of the cell with N1 tied to N2 finds
that level, 1.366 V. Two more copies hold N1 and N2 there and each takes a 1 V AC probe at 10 MHz on
one node. The real parts of the probe currents give gm and gds, and the imaginary parts give C.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - N1
     - N2
   * - Capacitance to nodes other than the pair
     - 10.79 fF
     - 10.72 fF
   * - Capacitance between N1 and N2
     - 4.27 fF
     - 4.27 fF
   * - gm, from the other node
     - 210.5 uS
     - 210.5 uS
   * - gds
     - 6.5 uS
     - 6.5 uS

As N1 and N2 move apart, the capacitance between them counts twice, so C is the mean of 10.79 and
10.72 fF plus 2 x 4.27 fF, which is 19.29 fF. Of this, 4.60 fF is the extracted wiring (the
capacitors of the netlist, summed the same way), and the rest is the devices. This gives tau = 19.29 fF / 204.0 uS = 94.55 ps. The fitted
tau, 92.49 ps, is 0.978 of the estimate. The command fails when the two differ by more than a factor
of 1.15.

The tests (``tests/test_mutex_tau.py``) run the study once at tt, hold the fitted tau to that band,
and simulate five cells in one transient as a second simulation. There, cells 50 fs either side of
the balance point fall to their own sides, and the delays at 1 ps and at 1 ns in both orders agree
with the table within 1 %.
