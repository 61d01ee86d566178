* strongarm_core with OUTN ahead of CLK
.subckt strongarm_core CLK INP INN INTP INTQ OUTP OUTN VDD VSS
Cw0 OUTN__label6xn1 VSS 0.6f
Cw1 OUTN__label6xn0 CLK__label0xn2 2f
Cw2 OUTP__label5xn0 VSS 2.4f
Cw3 INTQ__label4xn0 VSS 2.5f
Cw4 INTQ__label4xn1 INTP__label3xn1 0.5f
Cw5 INTP__label3xn0 VSS 2.5f
Cw6 CLK__label0xn1 VSS 3.2f
.ends strongarm_core
