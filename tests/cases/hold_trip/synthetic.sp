Hold trip of synthetic cells

* Each cell keeps X with a current that crosses zero at trip of the supply, rising when gain is 1
* and falling when it is -1; leak adds a constant current. The stored-high cells' trips are set by
* trip_ab and trip_ba.
.param vdd=3.3 start=0.3 hold=10n trip_ab=0.5 trip_ba=0.5 gain=1 leak=0
vsupply vdd 0 {vdd}

.subckt atoll_c2_1 A B Q VDD VSS trip=0.5
ran an VSS 1k
rbn bn VSS 1k
rxn xn VSS 1k
rq Q VSS 1k
cx x VSS 10f
bkeep VSS x i={gain}*1e-4*tanh((v(x)-{trip}*v(VDD))/0.1)*v(x)*(v(VDD)-v(x))/v(VDD)+{leak}
.ends

xhold_ab_high vdd 0 q2 vdd 0 atoll_c2_1 trip={trip_ab}
xhold_ab_low vdd 0 q3 vdd 0 atoll_c2_1 trip={trip_ab}
xhold_ba_high 0 vdd q4 vdd 0 atoll_c2_1 trip={trip_ba}
xhold_ba_low 0 vdd q5 vdd 0 atoll_c2_1 trip={trip_ba}

* One sweep of 0 to 1 at 0.005, the trip as the benches took it before the bracketing sweep
.control
dc vfraction 0 1 0.005
let whole_ab = 0
let whole_ba = 0
meas dc whole_ab when i(vforce_ab)=0 rise=1 from=0.02 to=0.98
meas dc whole_ba when i(vforce_ba)=0 rise=1 from=0.02 to=0.98
.endc

.include hold_trip.inc

.control
quit
.endc
.end
