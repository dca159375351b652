* a MOSFET on a hand-written model, not the kit's

.subckt axeron_like VDD VSS CLK INP OUTP
C0 INP OUTP 0.00595f
M1 OUTP INP VSS VSS nmos_l1 w=1 l=0.15
.ends
