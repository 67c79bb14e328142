# ------------------------------------------------------------------------------
# meerkat_iref.yaml    CACE datasheet of meerkat_iref, SG13G2
# ------------------------------------------------------------------------------
# CACE and meerkat-bias run read this file. The testbenches write their
# figures in SI units and each limit is given in the unit of its result. The
# corner names are the specification's, as sections of the corner library that
# make netlists writes from meerkat_bias.kits. CI compares CACE with the runner
# at tt and ss (make cace-compare). The comparison at every corner is the study
# run make cace-study, kept in study/sg13g2/iref/cace_compare.txt and in the
# block's datasheet (meerkat_iref, 1 uA trimmed reference, SG13G2), section 6.

name: meerkat_iref
description: 1 uA translinear current reference with a 5-bit resistor trim, SG13G2
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root:      ../../../..
  schematic: designs/sg13g2/iref
  templates: designs/sg13g2/iref/cace
  netlist:   build/sg13g2/iref/cace/netlist
  runs:      build/sg13g2/iref/cace/runs

pins:
  vdd:
    description: Supply
    type: power
    direction: inout
    Vmin: 1.2
    Vmax: 1.2
  vss:
    description: Ground and substrate
    type: ground
    direction: inout
  iout:
    description: Output, sources 1 uA
    type: signal
    direction: inout
  trim[4:0]:
    description: Trim code, vdd domain
    type: digital
    direction: input

default_conditions:
  vdd:
    display: Supply
    unit: V
    typical: 1.2
  vout:
    display: Output pin voltage
    unit: V
    typical: 0.4
  corner:
    display: Corner
    typical: tt
  temperature:
    display: Temperature
    unit: °C
    typical: 27

parameters:
  iout_trimmed:
    display: Output after one-point trim at 27 C
    description: the specification states the trimmed output at the typical corner only
    spec:
      iout_trimmed:
        display: Trimmed output
        unit: µA
        minimum:
          value: 0.98
        maximum:
          value: 1.02
    tool:
      ngspice:
        template: trim.sch
        format: ascii
        suffix: .data
        variables: [iout_trimmed, null, null, null, null, trim_code]
    conditions:
      corner:
        enumerate: [tt]

  iout_untrimmed:
    display: Output at the nominal code, before trim
    spec:
      iout_untrimmed:
        display: Untrimmed output
        unit: µA
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: trim.sch
        format: ascii
        suffix: .data
        variables: [null, iout_untrimmed, null, null, null, null]
    conditions:
      corner:
        enumerate: [tt, ss, ff, res_bcs, res_wcs]

  trim:
    display: Trim reach and step against the output at the nominal code
    spec:
      reach_low:
        display: Lowest output over all codes
        unit: '%'
        maximum:
          value: -20
      reach_high:
        display: Highest output over all codes
        unit: '%'
        minimum:
          value: 20
      step_max:
        display: Largest step between adjacent codes
        unit: '%'
        maximum:
          value: 2
    tool:
      ngspice:
        template: trim.sch
        format: ascii
        suffix: .data
        variables: [null, null, reach_low, reach_high, step_max, null]
    conditions:
      corner:
        enumerate: [tt, ss, ff, res_bcs, res_wcs]

  tc_box:
    display: Box TC after one-point trim at 27 C, 0 to 100 C
    spec:
      tc_box:
        display: Box TC
        unit: ppm/°C
        maximum:
          value: 400
    tool:
      ngspice:
        template: tc.sch
        format: ascii
        suffix: .data
        variables: [tc_box, trim_code, trim_clamped, null]
    conditions:
      corner:
        enumerate: [tt, ss, ff, res_bcs, res_wcs]

  idd:
    display: Total supply current at the worst trim code
    spec:
      idd_max:
        display: Supply current
        unit: µA
        maximum:
          value: 5
    tool:
      ngspice:
        template: supply.sch
        format: ascii
        suffix: .data
        variables: [idd_max, null]
    conditions:
      corner:
        enumerate: [tt, ss, ff, res_bcs, res_wcs]
      temperature:
        enumerate: [0, 100]

  line:
    display: Output change against supply, vdd +-10%, trimmed code
    spec:
      sensitivity:
        display: Line sensitivity
        unit: '%/V'
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: line.sch
        format: ascii
        suffix: .data
        variables: [sensitivity, null, null]
    conditions:
      corner:
        enumerate: [tt, ss, ff, res_bcs, res_wcs]

  startup:
    display: Start-up from a supply ramp, nominal trim code
    spec:
      t90_ramp:
        display: Start-up time after a supply ramp
        unit: µs
        maximum:
          value: 50
    tool:
      ngspice:
        template: startup.sch
        format: ascii
        suffix: .data
        variables: [t90_ramp, iout_on, t90_settled]
    conditions:
      corner:
        enumerate: [tt, ss, ff, res_bcs, res_wcs]
      temperature:
        enumerate: [0, 100]
      # The ramp time is given in µs, so that both tools pass 10 × 1e-6 to
      # ngspice, the number it reads from 10u in the signoff deck.
      tramp:
        display: Supply ramp time
        unit: µs
        enumerate: [1, 10]

  restart:
    display: Start-up from the zero-current state, supply at vdd, nominal trim code
    spec:
      t90_zero:
        display: Start-up time from zero current
        unit: µs
        maximum:
          value: 50
    tool:
      ngspice:
        template: restart.sch
        format: ascii
        suffix: .data
        variables: [t90_zero, iout_on, t90_settled]
    conditions:
      corner:
        enumerate: [tt, ss, ff, res_bcs, res_wcs]
      temperature:
        enumerate: [0, 100]
