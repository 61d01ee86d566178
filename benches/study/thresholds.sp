Thresholds of the cross-coupled pairs at the start of regeneration
* M3/M4 have gate and drain at VDD while the integrating node falls, so they start
* to conduct where VDD - V(source) equals their threshold at that source voltage.
* M5/M6 have the source at VDD and gate and drain on the outputs. corner.inc (corner
* and the widths wn and wp) is written by benches/study/decision_time.py.
.include corner.inc
XN vdd vdd s 0 sg13_lv_nmos w={wn} l=0.13u ng=2
XP out out vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=2
Vdd vdd 0 {vdd}
Vs s 0 0
Vout out 0 {vdd}
.control
save all @n.xn.nsg13_lv_nmos[vth] @n.xp.nsg13_lv_pmos[vth]

* nmos source swept up from VSS
dc vs 0 0.9 1m
let supply = v(vdd)[0]
let vth = @n.xn.nsg13_lv_nmos[vth]
let over = supply - v(s) - vth
meas dc source_lifted when over = 0
meas dc vtn_lifted find vth when over = 0
meas dc vtn_grounded find vth at = 0
set nmos = "$&supply $&source_lifted $&vtn_lifted $&vtn_grounded"
let middle = supply / 2
set supply = $&supply
set middle = $&middle

* pmos gate and drain swept down from VDD
dc vout 0.3 1.4 1m
let vthp = @n.xp.nsg13_lv_pmos[vth]
meas dc vtp_start find vthp at = $supply
meas dc vtp_half find vthp at = $middle
echo "thresholds $nmos $&vtp_start $&vtp_half"
.endc
.end
