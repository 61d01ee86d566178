* Decision time study copy of benches/strongarm_bench.inc: vcond is INP - INN in the
* first clock period and vid in the second.
.param vid=0 vcond=0
Vinp inp 0 pwl(0 {vcm + vcond / 2} 2.5n {vcm + vcond / 2} 2.53n {vcm + vid / 2})
Vinn inn 0 pwl(0 {vcm - vcond / 2} 2.5n {vcm - vcond / 2} 2.53n {vcm - vid / 2})
.include decision_time_dut.inc
