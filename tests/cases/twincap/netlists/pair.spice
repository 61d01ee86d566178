* pair, a hand-written extraction in the form Magic writes with resistance
.subckt pair DA DB VSS
Cw0 DA__label0xn1 VSS 1.5f
Cw1 DA__label0xn2 DB__label1xn0 0.25e-15
Cw2 DB__label1xn1 VSS 1500a
Cw3 DB__label1xn2 VSS 2e-16
Cw4 DA__label0xn1 DA__label0xn2 9f
Rw0 DA__label0xn1 DA__label0xn2 10
.ends pair
