* an instance of a subcircuit this file does not define (an ideal comparator elsewhere)

.subckt axeron_like VDD VSS CLK INP OUTP
X1 VDD INP OUTP VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
C0 INP OUTP 0.00595f
Xcmp INP VSS CLK OUTP ideal_comparator gain=1e6
.ends
