# Broken on purpose (too_many_extremes): must be refused by axeron.spec.load.
block: demo
cell: demo_cell
release: 0
conditions:
  vdd_v: 1.8
  vcm_v: 0.9
  clock_mhz: 25
  corner_set: signoff
  typical_corner: tt_27
  extreme_corners: {sections: [ss, ff], temperatures: [-40, 125]}
  monte_carlo: {samples: 40, seed: 1}
gates:
  drc: {errors_max: 0, deck: drc(full), reason: zero DRC errors}
  lvs: {match: true, unique: true, property_errors_max: 0, pins_equal: true, reason: layout matches schematic}
  wrong_decisions: {max: 0, vin_mv: 1.0, reason: right sign at 1 mV}
  ideal_elements: {max: 0, views: [schematic], reason: no ideal element}
  xcheck: {tol: 0.1, reason: independent simulation agrees}
  energy_formula: {tol: 0.2, reason: formula agrees}
  faults: {caught: true, reason: planted faults caught}
rows:
  - id: energy
    name: Energy per comparison
    kind: binding
    unit: fJ
    max: 150
    conditions: {vin_mv: 1.0}
    brief: {text: "Energy ≤ 150 fJ per comparison.", value: 150}
    figure: energy_fj
    views: [schematic]
    corners: {typical: tt_27, extremes: 5}
    reason: energy budget
  - id: area
    name: Area
    kind: binding
    unit: µm²
    max: 800
    conditions: {measure: bounding box}
    brief: {text: "Area ≤ 800 µm² including trim.", value: 800}
    figure: area_um2
    views: [layout]
    corners: none
    reason: density
