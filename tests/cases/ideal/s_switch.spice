* an ideal switch in place of the tail transistor

.subckt axeron_like VDD VSS CLK INP OUTP
X1 VDD INP OUTP VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
C0 INP OUTP 0.00595f
S1 OUTP VSS CLK VSS sw_ideal
.ends
.model sw_ideal sw vt=0.9 ron=1 roff=1e12
