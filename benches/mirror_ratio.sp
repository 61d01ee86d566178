Current ratio error of the current mirrors
* A reference current goes into IREF, and a VCVS holds IOUT at exactly the IREF
* voltage, so both devices see the same drain voltage and only the layout (wire
* resistance, the source path) can move the output current off the finger ratio.
* The output current is read through a 0 V source in series with IOUT.

.param iref_1to1=40u ratio_1to1=1
.param iref_1to2=20u ratio_1to2=2

Vdd vdd 0 {vdd}
Vss vss 0 0
Vstep step 0 0

* 4:4 mirror
Iref1 vdd ref1 {iref_1to1}
Ehold1 hold1 vss ref1 vss 1
Vout1 hold1 out1 0
X1to1 ref1 out1 vss cmirror_1to1

* 2:4 mirror
Iref2 vdd ref2 {iref_1to2}
Ehold2 hold2 vss ref2 vss 1
Vout2 hold2 out2 0
X1to2 ref2 out2 vss cmirror_1to2

* Vstep drives nothing, and its two-point sweep gives the measures an interval to find in
.dc Vstep 0 1 1
.meas dc iout_1to1 find i(Vout1) at=0
.meas dc iout_1to2 find i(Vout2) at=0
.meas dc ratio_error_1to1 param='100*abs(iout_1to1/(ratio_1to1*iref_1to1) - 1)'
.meas dc ratio_error_1to2 param='100*abs(iout_1to2/(ratio_1to2*iref_1to2) - 1)'
.end
