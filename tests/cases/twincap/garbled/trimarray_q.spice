* trimarray_q with a garbled value
.subckt trimarray_q INTQ PLQ0 VSS
Cw0 INTQ__label0xn1 VSS 3,999f
Cw1 PLQ0__label1xn0 VSS 1f
.ends trimarray_q
