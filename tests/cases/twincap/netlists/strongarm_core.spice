* strongarm_core, hand-written in the form Magic writes with resistance
.subckt strongarm_core CLK INP INN INTP INTQ OUTP OUTN VDD VSS
Cw0 CLK__label0xn1 VSS 3.2f
Cw1 CLK__label0xn2 OUTN__label6xn0 2f
Cw2 OUTN__label6xn1 VSS 0.6f
Cw3 INTP__label3xn0 VSS 2.5f
Cw4 INTP__label3xn1 INTQ__label4xn1 0.5f
Cw5 INTQ__label4xn0 VSS 2.5f
Cw6 OUTP__label5xn0 VSS 2.4f
.ends strongarm_core
