# Axeron: a calibrated clocked comparator on SKY130

A dynamic-bias pre-amplifier comparator (Bindra et al., "A 30fJ/comparison Dynamic Bias
comparator") with a StrongARM-style latch, on SKY130 1.8 V devices (nfet_01v8,
pfet_01v8, cap_mim_m3_1), for event-driven front ends. The client's brief is
`../shared/brief.md`; its spec table lives as data in `axeron/comparator/spec.yaml`.

## The two commands

```
make run     # main job: the comparator through every sign-off step, then the spec table
make test    # the tests (pytest); .ci/run calls this
```

`.ci/run` (what CI runs: `make run CORNERS=short`, then `make test`) took 33.9 min on a
clean clone with an empty HOME on 2 cores (`taskset -c 0,1`, v7 at 72e015e): the main job
about 26 min with its set-up (offset 4.7, trim 6.7, noise 5.8, stretch 3.2, faults 1.4),
the tests 8.1 min; on 8 cores 20.6 min. That is over the 30 min we aim for (the limit is
60): v7's short noise form samples at 20 ps instead of 40 (at 40 ps the schematic read
half its noise), which doubled the noise step (v6: 25.6 min, noise 3.0).

Both set up what they need on a fresh machine, idempotently (`scripts/setup.sh`): apt
packages for a missing ngspice or netgen, and a venv of its own (`.venv`) with hdl21 and
sky130-hdl21 (`requirements.txt`). The kit must be under `$PDK_ROOT` (`$PDK`, default
sky130A); otherwise the run stops with an error that starts with `nokit:` and names the
kit. Magic (8.3) has no Debian 13 package: it must be on PATH, as on the chip machine.

`make run` goes netlist, simulations, layout, DRC, LVS, extraction with post-layout
simulations, hand analysis, Monte Carlo offset, trim range, noise, stretch rows, planted faults, check; it prints a line as each step starts and ends and
writes `build/comparator/summary.json` and `build/comparator/report.txt`. Each step has its
own target (`make help`) and fails its own target when its gate fails (`make drc` on a DRC
error, `make lvs` on a mismatch, `make sim`/`make pex` when the independent bench disagrees,
`make faults` when a planted fault is not caught).

- `CORNERS=` one named set of `axeron/corners.yaml` (`short`, `signoff`, `all`) or a
  comma-separated list of corners (`tt_27,ss_-40`); anything else is refused.
- `PARAMS="ctail_w=6 pair.w=4"` overrides generator parameters for a trial.
- `AXERON_JOBS=N` caps the parallel ngspice runs (default: one per core);
  `AXERON_DEBUG=1` shows tracebacks (otherwise an error is one line naming the cause and
  the fix).

### The benches (each on the schematic and the extracted netlist, every corner of the set)
| step | what | cost (one core) |
|---|---|---|
| `sim`, `pex` | transient: energy (comparator VDD + clock pin), CLK-Q delay, decisions; the independent bench (xbench.py) at tt and one extreme | ~10 s a corner |
| `hand` | hand analysis as code: Cp, Ctail, gain 2·Ctail/Cp vs the gain at the decision, the energy formula against the pre-amp's own supply (gate ±20 %), offset and noise budgets, whether each limit can hold | ~15 s a corner |
| `offset` | raw offset: fixed-seed Monte Carlo of the kit's local mismatch (`<corner>_mm`), one process per sample bisecting a DC input to 0.1 mV; a slow-ramp cross-check | ~20-30 s a sample; 40 samples (`short`: 4, at a 20 ps max step instead of 10: 1.4-1.8x faster, offsets within 0.16 mV) |
| `trim` | trim range: the bisected offset at code 0 and at the full code each way (TP, TN), the smaller side; the half-width input device's offset against it (the window); offset against code for one Monte Carlo sample (monotonic, step sizes, plot); a slow-ramp cross-check | ~20 s a bisection; `short`: 34 |
| `noise` | the brief's method: trnoise sources sized from `.noise`, ΔVin sweep, ML Gaussian CDF fit | 9 x 100 decisions: ~20 min; `short`: 5 x 16 at a 40 ps noise step |
| `stretch` | delay slope over 0.1-100 mV, kickback through 10 kΩ | ~45 s a corner |
| `faults` | the brief's planted faults through Magic, netgen and ngspice (Di short, open net, cut MIM spacing, mis-sized device, Ctail disconnected, and the energy fault the hand analysis picks: a clock net short) | ~1 min |

### What the table says, and what it does not yet
`make check` prints the spec table (schematic and extracted side by side), the gates and
ONE list, `not yet met`: every binding row missed or unmeasured at a required corner and
view, every gate not run, and every part of the brief that is not built yet (the ledger
`axeron/ledger.yaml` quotes the brief for each cell, bench, analysis, layout item, view and
planted fault, and names the summary key that proves it built, written from an artifact the
flow parsed). The closing line says what holds, e.g. `result: 4 binding rows or gates and
31 parts of the brief not yet met (release 0: listed, not fatal)`; it says `pass` only when
the list is empty. Stretch rows are printed under their own heading and gate nothing.
Under the table, each limited row's margin per view (limit minus the worst corner, where
it lies; negative is a miss), and among the printed figures E·σn² (fJ·mV², energy times
the squared noise: the comparator's figure of merit) wherever both were measured. A noise
sweep whose fit has fewer than two split points does not count as a measurement.

### Results cannot go stale or get lost
Each step writes into `build/comparator/<step>.new/` and replaces `<step>/` only when it
has finished: a failed or interrupted step (Ctrl-C) leaves the last complete results.
Each result records the hashes of its inputs (generator parameters and code, netlist,
layout, bench code, the spec's bench conditions); a later step and `make check` refuse a
result whose inputs changed, with one line naming the targets to rerun. A lock
(`build/comparator/.lock`) stops a second run in the same folder.

## Layout of the repository

| path | what |
|---|---|
| `axeron/corners.yaml` | the one corner table: tt/ss/ff x -40/27/125 C at 1.8 V, named sets, Monte Carlo count and seed |
| `axeron/kit.py` | finds the kit; `nokit:` errors |
| `axeron/spice.py` | batch ngspice: one folder and one thread per run, named scalars parsed from the log |
| `axeron/spec.py` | loads a block's spec, checks a summary against it and the ledger, prints the table and the `not yet met` list |
| `axeron/ledger.yaml`, `axeron/ledger.py` | every part of the brief, quoted, with the summary key that proves it built |
| `axeron/steps.py` | input hashes, atomic step folders, the build lock, one-line errors |
| `axeron/netcheck.py` | the gate that a signed-off netlist holds no ideal element |
| `axeron/comparator/` | the comparator: generator, bench, layout writer, sign-off, spec, flow, README with design decisions |
| `tests/` | pytest; `tests/cases/` inputs the project writes, `tests/fixtures/` files taken from elsewhere |

## Tool notes
- ngspice loads `libs.tech/combined/sky130.lib.spice` (about 2 s a load); each run has a
  `.spiceinit` with one thread and `ngbehavior=hsa`.
- Pass or fail is read from artifacts (ngspice logs, netgen reports, Magic's DRC
  count), never from exit codes.
- Build products (GDS, .ext, extracted netlists, waveforms, logs) stay in `build/` and
  are never committed.
