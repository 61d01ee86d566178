StrongARM schematic against the sizing estimates
* The including deck supplies the model library, the block netlist, the parameters
* vdd, vcm and t4 to t0, the differential input source Vd and the control block.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 1.25n 30p 30p 1.22n 2.5n)
Ep inp 0 vol='vcm + v(d) / 2'
En inn 0 vol='vcm - v(d) / 2'

* static trim code, TRIMH and TRIMQ clear
V4 trim4 0 {t4}
V3 trim3 0 {t3}
V2 trim2 0 {t2}
V1 trim1 0 {t1}
V0 trim0 0 {t0}
Vh trimh 0 0
Vq trimq 0 0

X1 clk inp inn q qb trim4 trim3 trim2 trim1 trim0 trimh trimq vdd vss strongarm
Cq q 0 5f
Cqb qb 0 5f
