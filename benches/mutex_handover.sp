Mutex handover bench

* Supply and request edges
* In each cell the first request rises at 2 ns and the other at 4 ns, so the first holds the grant
* and the other waits. The first request falls at 6 ns, which hands the grant over, and the waiting
* request falls at 12 ns. An edge is a straight ramp of 0.2 ns from 20 % to 80 %, and each time is
* the edge's half-supply point.
.param slew=0.2n ramp={slew/0.6} half={ramp/2} first=2n second=4n release=6n last=12n window=14n
.param releasing=100f receiving=1f even=15f
vsupply vdd 0 {vdd}

* Time step
* As on the mutex bench, the largest step is 50 ps.
.param maxstep=50p

vfirst held 0 pwl(0 0 {first-half} 0 {first+half} {vdd} {release-half} {vdd} {release+half} 0)
vsecond waits 0 pwl(0 0 {second-half} 0 {second+half} {vdd} {last-half} {vdd} {last+half} 0)

* Cells
* Cells a and c hand the grant over from R1 to R2, and b and d from R2 to R1. In a and b the
* releasing grant carries the Liberty's max_capacitance and the receiving grant its smallest load,
* and in c and d both carry 15 fF. Each cell's releasing grant is net r and its receiving grant net w.
xa held waits ra wa vdd 0 atoll_mutex_1
xb waits held wb rb vdd 0 atoll_mutex_1
xc held waits rc wc vdd 0 atoll_mutex_1
xd waits held wd rd vdd 0 atoll_mutex_1
cra ra 0 {releasing}
cwa wa 0 {receiving}
crb rb 0 {releasing}
cwb wb 0 {receiving}
crc rc 0 {even}
cwc wc 0 {even}
crd rd 0 {even}
cwd wd 0 {even}

.csparam release={release} window={window} supply={vdd} maxstep={maxstep}

.control
let half_supply = supply / 2
tran 1p $&window 0 $&maxstep
let both_granted = 0
let overlap_ns = 0
let receiver_peak = 0
let handover_ns = 0

foreach cell a b c d
  * Both grants above half the supply at once
  let both = vecmax(min(v(r{$cell}), v(w{$cell})))
  if both > half_supply
    let both_granted = 1
  end

  * The receiving grant's highest level, over VDD, while the releasing grant is above half the supply
  let holding = v(r{$cell}) gt half_supply
  let peak = vecmax(v(w{$cell}) * holding) / supply
  if peak > receiver_peak
    let receiver_peak = peak
  end

  * The releasing grant's fall and the receiving grant's rise through half the supply
  * A grant that never crosses keeps the end of the run as its time.
  let gone_$cell = window
  let taken_$cell = window
  meas tran gone_$cell when v(r{$cell})=$&half_supply fall=1 td=$&release
  meas tran taken_$cell when v(w{$cell})=$&half_supply rise=1 td=$&release
  let overlap = (gone_$cell - taken_$cell) * 1e9
  if overlap > overlap_ns
    let overlap_ns = overlap
  end
  let delay = (taken_$cell - release) * 1e9
  if delay > handover_ns
    let handover_ns = delay
  end
end
print both_granted overlap_ns receiver_peak handover_ns
rusage time
quit
.endc

.end
