* Block under test with its supply, static trim pins and output loads. The bench
* drives clk.
* t4..t0 are the TRIM pins, th and tq TRIMH and TRIMQ (0 or 1).
.param t4=0 t3=0 t2=0 t1=0 t0=0 th=0 tq=0

Vdd vdd 0 {vdd}
Vss vss 0 0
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
