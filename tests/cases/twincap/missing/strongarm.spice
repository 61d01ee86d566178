* strongarm without OUTN
.subckt strongarm CLK INP INN Q QB VDD VSS
C0 intp VSS 3f
C1 intq VSS 3f
C2 intp intq 0.2f
C3 outp VSS 2f
C5 CLK VSS 4f
.ends strongarm
