# Netlists for axeron.netcheck (ideal elements in a signed-off netlist)

Written for the tests (tests/test_netcheck.py), not taken from elsewhere.

| file | what | expected |
|---|---|---|
| `clean_schematic.spice` | the shape `generator.write_netlist` emits: X of kit devices on `+` lines, quoted parameter expressions, comments, a local subcircuit | no offender |
| `clean_extracted.spice` | the shape of a Magic extraction: wrapper subcircuits, X of kit devices, plain C and R values (`0`, `0.07274f`, `12.5`) | no offender |
| `b_source.spice` | a B source | line 6 |
| `e_source.spice` | an E source (a comment line above it) | line 7 |
| `s_switch.spice` | an S switch (and its .model card) | lines 6 and 8 |
| `behavioural_r.spice` | R=... with V(...) on a `+` continuation line | line 7 |
| `c_expression.spice` | a C with a braced expression value | line 6 |
| `unknown_subckt.spice` | an X of a subcircuit defined nowhere | line 6 |
| `nested_g.spice` | a G source inside a locally defined subcircuit the top cell instantiates | line 4 |
| `mos_level1.spice` | an M with a non-kit model | line 5 |
