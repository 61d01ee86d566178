* ccpair_w0p5f8 with 0.5 mV in series with GA, so the trip point moves by +0.5 mV
.subckt ccpair_w0p5f8 DA DB GA GB S VSS
Vplant GA gate_a 0.5m
Xpair DA DB gate_a GB S VSS ccpair_w0p5f8_schematic
.ends ccpair_w0p5f8
