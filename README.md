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

Both set up what they need on a fresh machine, idempotently (`scripts/setup.sh`): apt
packages for a missing ngspice or netgen, and a venv of its own (`.venv`) with hdl21 and
sky130-hdl21 (`requirements.txt`). The kit must be under `$PDK_ROOT` (`$PDK`, default
sky130A); otherwise the run stops with an error that starts with `nokit:` and names the
kit. Magic (8.3) has no Debian 13 package: it must be on PATH, as on the chip machine.

`make run` goes netlist, simulations, layout, DRC, LVS, extraction, post-layout
simulations, table; it prints a line as each step starts and ends and writes
`build/comparator/summary.json`. Each step has its own target: `make help`.
`CORNERS=short|signoff|all` picks a corner set of `axeron/corners.yaml`; `AXERON_JOBS=N`
caps the parallel ngspice runs (default: one per core). The table is also written to
`build/comparator/report.txt`, each run's waveforms to
`build/comparator/sim/<view>/<corner>/wave.png`.

## Layout of the repository

| path | what |
|---|---|
| `axeron/corners.yaml` | the one corner table: tt/ss/ff x -40/27/125 C at 1.8 V, named sets, Monte Carlo count and seed |
| `axeron/kit.py` | finds the kit; `nokit:` errors |
| `axeron/spice.py` | batch ngspice: one folder and one thread per run, named scalars parsed from the log |
| `axeron/spec.py` | loads a block's spec, checks a summary against it, prints the table and the `not yet met` list |
| `axeron/comparator/` | the comparator: generator, bench, layout writer, sign-off, spec, flow, README with design decisions |
| `tests/` | pytest; `tests/cases/` inputs the project writes, `tests/fixtures/` files taken from elsewhere |

## Tool notes
- ngspice loads `libs.tech/combined/sky130.lib.spice` (about 2 s a load); each run has a
  `.spiceinit` with one thread and `ngbehavior=hsa`.
- Pass or fail is read from artifacts (ngspice logs, netgen reports, Magic's DRC
  count), never from exit codes.
- Build products (GDS, .ext, extracted netlists, waveforms, logs) stay in `build/` and
  are never committed.
