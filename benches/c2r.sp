Reset bench of the resettable C-element

* Supply and edges
* slew is the slowest input slew of the Liberty tables (20 % to 80 %), ramp the whole straight edge
.param slew=2.5n ramp={slew/0.6} half={ramp/2}
.param cload=20f window=5n stay=10n hold=10n start=0.3
.param fall=2n rise=16n
vsupply vdd 0 {vdd}
.csparam supply={vdd}
.csparam cleared_at={fall+half+window}
.csparam clear_stop={fall+half+window+0.1n}

* Solver aid
* A broken keeper leaves nodes that only leakage reaches, and at -40 C their operating point may not
* converge. A 1e15 ohm shunt on every node gives them a path and moves a driven node by femtoamperes.
.option rshunt=1e15

* Circuits
* The hold cells, the cells that are released and the cells whose clear is timed are simulated
* apart, each only as long as it needs, and reset loads the next circuit.
.param phase=0
.if (phase == 0)

* Hold: RESET_B high, inputs disagree, X starts 30 % of the supply from its stored rail
xhold_ab_high vdd 0 vdd q7 vdd 0 atoll_c2r_1
xhold_ab_low vdd 0 vdd q8 vdd 0 atoll_c2r_1
xhold_ba_high 0 vdd vdd q9 vdd 0 atoll_c2r_1
xhold_ba_low 0 vdd vdd q10 vdd 0 atoll_c2r_1
.include hold_trip.inc

.else
vreset r 0 pwl(0 {vdd} {fall} {vdd} {fall+ramp} 0 {rise} 0 {rise+ramp} {vdd})
.endif

.if (phase == 1)

* Clear and release: RESET_B falls and rises in every input state
* Cleared from 0 in every state, and from 1 with A and B high; the other clears from 1 are timed below.
x1 0 0 r q1 vdd 0 atoll_c2r_1
x2 vdd vdd r q2 vdd 0 atoll_c2r_1
x3 vdd 0 r q3 vdd 0 atoll_c2r_1
x5 0 vdd r q5 vdd 0 atoll_c2r_1
.ic v(x3.X)=0 v(x5.X)=0

* Solver aid
* Every X here is driven by its stack or set by .ic, so the operating point can start from the
* inverted inputs and XN that the cells will hold, which saves most of its Newton iterations.
* The hold circuit has no such guesses, because there a cut keeper leaves X floating.
.nodeset v(x1.an)={vdd} v(x1.bn)={vdd} v(x1.xn)={vdd} v(x2.an)=0 v(x2.bn)=0 v(x2.xn)=0
.nodeset v(x3.an)=0 v(x3.bn)={vdd} v(x3.xn)={vdd} v(x5.an)={vdd} v(x5.bn)=0 v(x5.xn)={vdd}
cq1 q1 0 {cload}
cq2 q2 0 {cload}
cq3 q3 0 {cload}
cq5 q5 0 {cload}

* Released: Q rises within 5 ns with A and B high, and stays within 10 % of VSS for 10 ns otherwise
.meas tran q2_released find v(q2) at={rise+half+window}
.meas tran q1_peak max v(q1) from={rise+half} to={rise+half+stay}
.meas tran q3_peak max v(q3) from={rise+half} to={rise+half+stay}
.meas tran q5_peak max v(q5) from={rise+half} to={rise+half+stay}
.meas tran released param='(q2_released > 0.9*vdd) * (q1_peak < 0.1*vdd) * (q3_peak < 0.1*vdd) * (q5_peak < 0.1*vdd)'

.elseif (phase == 2)

* Clear from 1: the cells that held a 1 in every input state
x2 vdd vdd r q2 vdd 0 atoll_c2r_1
x4 vdd 0 r q4 vdd 0 atoll_c2r_1
x6 0 vdd r q6 vdd 0 atoll_c2r_1
.ic v(x4.X)={vdd} v(x6.X)={vdd}
.nodeset v(x2.an)=0 v(x2.bn)=0 v(x2.xn)=0 v(x4.an)=0 v(x4.bn)={vdd} v(x4.xn)=0
.nodeset v(x6.an)={vdd} v(x6.bn)=0 v(x6.xn)=0
cq2 q2 0 {cload}
cq4 q4 0 {cload}
cq6 q6 0 {cload}

* Reset delay: RESET_B falling to Q at half the supply, the slowest of the three
.meas tran reset_ab trig v(r) val={vdd/2} fall=1 targ v(q2) val={vdd/2} fall=1
.meas tran reset_a trig v(r) val={vdd/2} fall=1 targ v(q4) val={vdd/2} fall=1
.meas tran reset_b trig v(r) val={vdd/2} fall=1 targ v(q6) val={vdd/2} fall=1
.meas tran reset_ns param='max(reset_ab, max(reset_a, reset_b)) * 1e9'

.endif

.control
* Clear and release, after the hold and trip of the included control section
* Only levels are read here, so the solver may take steps of up to 0.5 ns. Each circuit's analysis
* time is printed before the next is loaded.
rusage time
alterparam phase=1
reset
tran 50p 30n 0 0.5n
meas tran q1_cleared find v(q1) at=$&cleared_at
meas tran q2_cleared find v(q2) at=$&cleared_at
meas tran q3_cleared find v(q3) at=$&cleared_at
meas tran q5_cleared find v(q5) at=$&cleared_at
let cleared_low = (q1_cleared lt 0.1*supply) * (q2_cleared lt 0.1*supply) * (q3_cleared lt 0.1*supply) * (q5_cleared lt 0.1*supply)
set release = $curplot
setplot const
let cleared_low = {$release}.cleared_low

* Timed clear, at steps of at most 50 ps
rusage time
alterparam phase=2
reset
tran 50p $&clear_stop
meas tran q4_cleared find v(q4) at=$&cleared_at
meas tran q6_cleared find v(q6) at=$&cleared_at

* Cleared: Q within 10 % of VSS 5 ns after RESET_B falls through half the supply
let cleared = cleared_low * (q4_cleared lt 0.1*supply) * (q6_cleared lt 0.1*supply)
print cleared
rusage time
quit
.endc

.end
