* trimarray_p, hand-written in the form Magic writes with resistance
.subckt trimarray_p INTP PLP0 VSS
Cw0 INTP__label0xn1 VSS 3.5f
Cw1 INTP__label0xn2 PLP0__label1xn0 0.501f
Cw2 PLP0__label1xn1 VSS 1f
.ends trimarray_p
