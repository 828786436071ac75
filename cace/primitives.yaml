name: sw_n_w200_fw20_l0p5
description: NMOS power switch, 200 um in 10 fingers of 20 um at L = 0.5 um, in its substrate ring
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  netlist: build/cace/netlist
  runs: build/cace/runs
  templates: cace/templates
  scripts: cace/scripts

pins:
  d:
    description: drain
    type: signal
    direction: inout
  g:
    description: gate
    type: signal
    direction: input
  s:
    description: source
    type: signal
    direction: inout
  b:
    description: body, the substrate ring
    type: ground
    direction: inout

default_conditions:
  corner:
    display: Corner
    description: a locked sign-off corner, its kit section, temperature and vdd
    typical: tt

parameters:
  ron:
    display: Switch on-resistance
    description: Ron at |Vgs| = 3.1 V and |Vds| = 50 mV, against the hand figure RonW / W of the unit device
    spec:
      ron_error_pct:
        display: Ron against RonW / W (percent)
        minimum:
          value: -20
        maximum:
          value: 20
      ron_ohm:
        display: On-resistance
        unit: Ω
        typical:
          value: any
    tool:
      ngspice:
        template: ron_n.sch
        format: ascii
        suffix: .data
        variables: [ron_ohm]
        script: ron_error.py
        script_variables: [ron_hand_ohm, ron_error_pct]
    conditions:
      corner:
        enumerate: [tt, ss_cold, ff_hot]
