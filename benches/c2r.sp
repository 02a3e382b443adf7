Reset bench of the resettable C-element

* Supply and edges
* slew is the slowest input slew of the Liberty tables (20 % to 80 %), ramp the whole straight edge
.param slew=2.5n ramp={slew/0.6} half={ramp/2}
.param cload=20f window=5n stay=10n hold=10n start=0.3
.param fall=2n rise=16n
vsupply vdd 0 {vdd}

* Solver aid
* A broken keeper leaves nodes that only leakage reaches, and at -40 C their operating point may not
* converge. A 1e15 ohm shunt on every node gives them a path and moves a driven node by femtoamperes.
.option rshunt=1e15
vreset r 0 pwl(0 {vdd} {fall} {vdd} {fall+ramp} 0 {rise} 0 {rise+ramp} {vdd})

* Clear and release: RESET_B falls and rises in every input state, with each value that state holds
x1 0 0 r q1 vdd 0 atoll_c2r_1
x2 vdd vdd r q2 vdd 0 atoll_c2r_1
x3 vdd 0 r q3 vdd 0 atoll_c2r_1
x4 vdd 0 r q4 vdd 0 atoll_c2r_1
x5 0 vdd r q5 vdd 0 atoll_c2r_1
x6 0 vdd r q6 vdd 0 atoll_c2r_1
.ic v(x3.X)=0 v(x4.X)={vdd} v(x5.X)=0 v(x6.X)={vdd}
cq1 q1 0 {cload}
cq2 q2 0 {cload}
cq3 q3 0 {cload}
cq4 q4 0 {cload}
cq5 q5 0 {cload}
cq6 q6 0 {cload}

* Hold: RESET_B high, inputs disagree, X starts 30 % of the supply from its stored rail
x7 vdd 0 vdd q7 vdd 0 atoll_c2r_1
x8 vdd 0 vdd q8 vdd 0 atoll_c2r_1
x9 0 vdd vdd q9 vdd 0 atoll_c2r_1
x10 0 vdd vdd q10 vdd 0 atoll_c2r_1
.ic v(x7.X)={(1-start)*vdd} v(x8.X)={start*vdd} v(x9.X)={(1-start)*vdd} v(x10.X)={start*vdd}

* Trip: a source forces X of x7 and x9 to a fraction of the supply, through a resistor that opens for the transient
vfraction fraction 0 dc 0
eforce7 f7 0 fraction 0 {vdd}
eforce9 f9 0 fraction 0 {vdd}
rforce_ab f7 m7 1m
rforce_ba f9 m9 1m
vforce_ab x7.X m7 0
vforce_ba x9.X m9 0

.tran 50p 30n

* Cleared: Q within 10 % of VSS 5 ns after RESET_B falls through half the supply
.meas tran q1_cleared find v(q1) at={fall+half+window}
.meas tran q2_cleared find v(q2) at={fall+half+window}
.meas tran q3_cleared find v(q3) at={fall+half+window}
.meas tran q4_cleared find v(q4) at={fall+half+window}
.meas tran q5_cleared find v(q5) at={fall+half+window}
.meas tran q6_cleared find v(q6) at={fall+half+window}
.meas tran cleared param='(q1_cleared < 0.1*vdd) * (q2_cleared < 0.1*vdd) * (q3_cleared < 0.1*vdd) * (q4_cleared < 0.1*vdd) * (q5_cleared < 0.1*vdd) * (q6_cleared < 0.1*vdd)'

* Reset delay: RESET_B falling to Q at half the supply, the slowest of the three that held a 1
.meas tran reset_ab trig v(r) val={vdd/2} fall=1 targ v(q2) val={vdd/2} fall=1
.meas tran reset_a trig v(r) val={vdd/2} fall=1 targ v(q4) val={vdd/2} fall=1
.meas tran reset_b trig v(r) val={vdd/2} fall=1 targ v(q6) val={vdd/2} fall=1
.meas tran reset_ns param='max(reset_ab, max(reset_a, reset_b)) * 1e9'

* Released: Q rises within 5 ns with A and B high, and stays within 10 % of VSS for 10 ns otherwise
.meas tran q2_released find v(q2) at={rise+half+window}
.meas tran q1_peak max v(q1) from={rise+half} to={rise+half+stay}
.meas tran q3_peak max v(q3) from={rise+half} to={rise+half+stay}
.meas tran q4_peak max v(q4) from={rise+half} to={rise+half+stay}
.meas tran q5_peak max v(q5) from={rise+half} to={rise+half+stay}
.meas tran q6_peak max v(q6) from={rise+half} to={rise+half+stay}
.meas tran released param='(q2_released > 0.9*vdd) * (q1_peak < 0.1*vdd) * (q3_peak < 0.1*vdd) * (q4_peak < 0.1*vdd) * (q5_peak < 0.1*vdd) * (q6_peak < 0.1*vdd)'

* Held: X back within 10 % of its stored rail after 10 ns
.meas tran x7_end find v(x7.X) at={hold}
.meas tran x8_end find v(x8.X) at={hold}
.meas tran x9_end find v(x9.X) at={hold}
.meas tran x10_end find v(x10.X) at={hold}
.meas tran held param='(x7_end > 0.9*vdd) * (x8_end < 0.1*vdd) * (x9_end > 0.9*vdd) * (x10_end < 0.1*vdd)'

* Trip from a DC sweep of the forced X
.include hold_trip.inc

.end
