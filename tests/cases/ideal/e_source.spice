* an ideal gain stage

.subckt axeron_like VDD VSS CLK INP OUTP
X1 VDD INP OUTP VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
C0 INP OUTP 0.00595f
* the next element is a VCVS
E1 OUTP VSS INP VSS 1000
.ends
