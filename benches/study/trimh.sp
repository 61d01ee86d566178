Trim study: trim testbench with TRIMH set by th (0 or 1), trip points at TRIM = 0, +1 and -1
.param vid=0 vcond=0 t4=0 t3=0 t2=0 t1=0 t0=0 th=0

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 1.25n 30p 30p 1.22n 2.5n)
Vinp inp 0 pwl(0 {vcm + vcond / 2} 2.5n {vcm + vcond / 2} 2.53n {vcm + vid / 2})
Vinn inn 0 pwl(0 {vcm - vcond / 2} 2.5n {vcm - vcond / 2} 2.53n {vcm - vid / 2})
Vt4 trim4 0 {t4 * vdd}
Vt3 trim3 0 {t3 * vdd}
Vt2 trim2 0 {t2 * vdd}
Vt1 trim1 0 {t1 * vdd}
Vt0 trim0 0 {t0 * vdd}
Vth trimh 0 {th * vdd}
Xdut clk inp inn q qb trim4 trim3 trim2 trim1 trim0 trimh vdd vss strongarm
Cq q 0 5f
Cqb qb 0 5f

.control
set codes = ( 0 1 -1 )
set repeats = ( )
set delays = 0
.endc
.include ../trip_search.inc
.end
