* Inputs of the trip searches: vid is INP - INN in the second clock period and
* vcond in the first.
.param vid=0 vcond=0
Vinp inp 0 pwl(0 {vcm + vcond / 2} 2.5n {vcm + vcond / 2} 2.53n {vcm + vid / 2})
Vinn inn 0 pwl(0 {vcm - vcond / 2} 2.5n {vcm - vcond / 2} 2.53n {vcm - vid / 2})
.include strongarm_dut.inc

* 400 MHz clock from the bench source
Vclk clk 0 pulse(0 {vdd} 1.25n 30p 30p 1.22n 2.5n)
