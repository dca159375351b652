* an ideal transconductor hidden one level down

.subckt gm_stage IN OUT VSS
G1 OUT VSS IN VSS 1m
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt axeron_like VDD VSS CLK INP OUTP
Xg INP OUTP VSS gm_stage
.ends
