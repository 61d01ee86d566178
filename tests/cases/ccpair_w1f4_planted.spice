* ccpair_w1f4 with 0.5 mV in series with GA, so the trip point moves by +0.5 mV
.subckt ccpair_w1f4 DA DB GA GB S VSS
Vplant GA gate_a 0.5m
Xpair DA DB gate_a GB S VSS ccpair_w1f4_schematic
.ends ccpair_w1f4
