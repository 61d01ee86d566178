Trim study: trim testbench on the vdrop_netlist.py variant, off plates at VPL = VDD - vdrop
.param vid=0 vcond=0 t4=0 t3=0 t2=0 t1=0 t0=0 vdrop=0

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpl vpl 0 {vdd - vdrop}
Vclk clk 0 pulse(0 {vdd} 1.25n 30p 30p 1.22n 2.5n)
Vinp inp 0 pwl(0 {vcm + vcond / 2} 2.5n {vcm + vcond / 2} 2.53n {vcm + vid / 2})
Vinn inn 0 pwl(0 {vcm - vcond / 2} 2.5n {vcm - vcond / 2} 2.53n {vcm - vid / 2})
Vt4 trim4 0 {t4 * vdd}
Vt3 trim3 0 {t3 * vdd}
Vt2 trim2 0 {t2 * vdd}
Vt1 trim1 0 {t1 * vdd}
Vt0 trim0 0 {t0 * vdd}
Vth trimh 0 0
Xdut clk inp inn q qb trim4 trim3 trim2 trim1 trim0 trimh vpl vdd vss strongarm
Cq q 0 5f
Cqb qb 0 5f

.control
set codes = ( 0 15 -16 )
set repeats = ( 0 )
* wide window, because the first estimate misses by up to 50 mV once the plates bounce
set window = 128m
set steps = 13
.endc
.include trip_search_wide.inc
.end
