# axeron_dbcomp: dynamic-bias comparator core

Cell name `axeron_dbcomp` everywhere: Hdl21 module, SPICE subcircuit, Magic cell, netgen cell.
Pins: VDD VSS CLK INP INN OUTP OUTN. OUTP = 1 means INP > INN.

| file | what |
|---|---|
| `generator.py` | Hdl21 generator; `CompParams` holds every size with a description |
| `bench.py` | transient bench deck (ngspice), its figures, a numpy recomputation and a waveform plot |
| `layout.py`, `signoff.py` | Magic Tcl writer; layout, full DRC, LVS (netgen), extraction |
| `spec.yaml` | the brief's table as data |
| `flow.py` | the main job, step by step (`make help`) |

## Circuit (paper's Fig. 2)
- Pre-amp: M1/M2 input pair on node CS; M3a (gate CLK) connects CS to VCAP in
  comparison; M3b (gate CLKB) empties Ctail in reset; Ctail is a cap_mim_m3_1 from VCAP
  to VSS (top plate on VCAP, bottom on VSS); M4/M5 PMOS precharge Di-/Di+ to VDD while
  CLK is low. MCP/MCN, nfet MOS capacitors on Di+/Di- (source, drain, bulk at VSS), set Cp.
- Latch: StrongARM, NMOS input pair M6/M7 driven by Di+/Di-, cross-coupled M9..M12,
  reset PMOS M13..M16 on the outputs and the internal nodes, tail M8 with a long channel,
  output inverters. A clock inverter makes CLKB for M3b.

## Design decisions and history
- 2026-12-16, first sizing (issue 2, the spine).
  - Latch tail M8 is 0.42/1.0: design-facts.md measured that a hard latch tail samples
    the pre-amp's first, reversed transient on Di and decides wrongly at 1 mV; a weak,
    long-L tail lets the pre-amp build gain first. The bench's decision sign at +-1 mV is
    right at every sign-off corner.
  - Ctail 5x5 um MIM (about 52 fF + parasitics) with Cp about 22 fF per side (MOS cap
    2/1 um, about 17 fF, plus device parasitics): Di falls 0.4 to 0.55 V per comparison.
    A 6x6 um Ctail with larger latch devices cost 152 fJ at ff 125 C (over the 150 fJ
    row); 5x5 um and a smaller latch (M6/M7 0.84, M9..M12 0.55 um) gave 129 fJ there,
    leaving room for the trim bank (about 2 fJ per fF on Di).
  - Cp is kept near 20 fF for the noise row to come (design-facts.md: 16 fF gave
    0.91 mV rms); the noise bench is a later issue.
  - Output and clock inverters at L = 0.25 um (PMOS 0.55, NMOS 0.42 um): at ff 125 C
    the 0.84/0.15 output PMOS leaked 107 nA each while off (DC operating point, CLK
    low), about 8 fJ per reset half-period for the pair. With L 0.25 the ff 125 C energy
    fell from 129 to 106 fJ; delay rose by about 0.1 ns (0.66 ns at tt, 0.87 ns at ss 125 C).
- First layout (channel router, 266 um2): extraction added ~9.7 fF on each latch node,
  10 fF on clkb and 20 fF on CLK; the extracted energy was 226 fJ at tt and the delay
  2.06 ns at ss 125 C. Devices alone (extracted netlist with its C removed) gave the
  schematic's figures, so the gap is wiring: the latch is laid out again as a compact
  cluster.
- Bench: the clock edges start on round times; a start at T/2 - tr/2 aborted ngspice
  with "Timestep too small" at the third edge (floating-point breakpoints).

## Measurement reference points (bench.py)
- CLK-Q delay: CLK rising through VDD/2 to |OUTP - OUTN| rising through VDD/2; the
  worst cycle is reported.
- Energy per comparison: VDD x charge from the comparator's VDD source over whole
  cycles 2..N, divided by N-1. The clock and input sources are bench sources; the clock
  pin's energy (VDD x charge into CLK) is reported apart, as `e_clk_fj`.
- Each run's delay and energy are recomputed from the waveforms in numpy and must agree
  within 5 % (flow.py), which catches a wrong edge, window or factor.
