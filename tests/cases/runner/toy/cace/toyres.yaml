# ------------------------------------------------------------------------------
# toyres.yaml    runner test datasheet of a 10 kohm resistor
# ------------------------------------------------------------------------------

name: toyres
description: 10 kohm resistor between a and b
PDK: sky130A
cace_format: 5.2

paths:
  root:      ..
  schematic: .
  templates: cace
  runs:      runs

default_conditions:
  vdd:
    display: Supply
    unit: V
    typical: 1
  temperature:
    display: Temperature
    unit: °C
    typical: 27

parameters:
  current:
    display: Current through the resistor
    spec:
      current:
        display: Current
        unit: µA
        minimum:
          value: 40
        maximum:
          value: 250
    tool:
      ngspice:
        template: current.sch
        format: ascii
        suffix: .data
        variables: [current, voltage]
    conditions:
      vdd:
        enumerate: [0.5, 2]
      temperature:
        enumerate: [0, 100]
