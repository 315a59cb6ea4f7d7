name: tsense
cace_format: 5.2
paths: {root: ../../.., schematic: schematic, layout: build/gds, netlist: build/tests/runner/netlist,
  templates: tests/cases/runner, runs: build/tests/runner/runs}
default_conditions:
  corner: {display: Corner, typical: tt}
  temperature: {display: Temperature, unit: °C, typical: 37}
  sample: {display: Sample, typical: 0}
parameters:
  count:
    tool:
      ngspice: {template: count.sch, format: ascii, suffix: .data, variables: [temperature, seed],
        spiceinit_path: cace/spiceinit}
    conditions:
      corner: {enumerate: [tt, ss, ff]}
      temperature: {enumerate: [25, 45]}
      sample: {enumerate: [0]}
  collated:
    tool:
      ngspice: {template: count.sch, format: ascii, suffix: .data, variables: [null, seed],
        spiceinit_path: cace/spiceinit, collate: sample}
    conditions:
      corner: {enumerate: [tt, ss]}
      temperature: {enumerate: [37]}
      sample: {enumerate: [0, 1, 2]}
  defaults:
    tool:
      ngspice: {template: count.sch, format: ascii, suffix: .data, variables: [temperature, seed],
        spiceinit_path: cace/spiceinit}
  silent:
    tool:
      ngspice: {template: silent.sch, format: ascii, suffix: .data, variables: [value], spiceinit_path: cace/spiceinit}
  broken:
    tool:
      ngspice: {template: broken.sch, format: ascii, suffix: .data, variables: [value], spiceinit_path: cace/spiceinit}
  words:
    tool:
      ngspice: {template: words.sch, format: ascii, suffix: .data, variables: [value, other],
        spiceinit_path: cace/spiceinit}
  missing:
    tool:
      ngspice: {template: nowhere.sch, format: ascii, suffix: .data, variables: [value], spiceinit_path: cace/spiceinit}
  drc:
    tool: klayout_drc
