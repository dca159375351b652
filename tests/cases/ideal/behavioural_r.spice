* a resistor whose value follows a node voltage (value on a continuation line)

.subckt axeron_like VDD VSS CLK INP OUTP
X1 VDD INP OUTP VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
C0 INP OUTP 0.00595f
R1 OUTP VSS 1k
R2 OUTP
+ VSS R = '1k + 1meg * V(CLK)'
.ends
