* Decision time study copy of benches/strongarm_dut.inc: the block with its supply,
* clock, static trim pins and 5 fF on Q and QB.
.param t4=0 t3=0 t2=0 t1=0 t0=0 th=0 tq=0

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 1.25n 30p 30p 1.22n 2.5n)
Vt4 trim4 0 {t4 * vdd}
Vt3 trim3 0 {t3 * vdd}
Vt2 trim2 0 {t2 * vdd}
Vt1 trim1 0 {t1 * vdd}
Vt0 trim0 0 {t0 * vdd}
Vth trimh 0 {th * vdd}
Vtq trimq 0 {tq * vdd}
Xdut clk inp inn q qb trim4 trim3 trim2 trim1 trim0 trimh trimq vdd vss strongarm
Cq q 0 5f
Cqb qb 0 5f
