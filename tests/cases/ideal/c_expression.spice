* a capacitor with an expression value

.subckt axeron_like VDD VSS CLK INP OUTP
X1 VDD INP OUTP VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
C0 INP OUTP 0.00595f
C1 OUTP VSS {cload * 2}
.ends
