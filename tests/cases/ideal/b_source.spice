* a behavioural source standing in for the comparator's output stage

.subckt axeron_like VDD VSS CLK INP OUTP
X1 VDD INP OUTP VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
C0 INP OUTP 0.00595f
B1 OUTP VSS V=1.8*(V(INP) > 0.9)
.ends
