* trimarray_q, hand-written in the form Magic writes with resistance
.subckt trimarray_q INTQ PLQ0 VSS
Cw0 INTQ__label0xn1 VSS 3999a
Cw1 PLQ0__label1xn0 VSS 1f
.ends trimarray_q
