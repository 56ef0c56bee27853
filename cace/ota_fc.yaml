# CACE datasheet of the fully differential folded-cascode OTA, measured on its xschem
# schematic at the typical point; the corners and the Monte Carlo yield come from signoff

name: ota_fc
description: Fully differential folded-cascode OTA with continuous-time CMFB, 2 pF on each output
PDK: sky130A
cace_format: 5.2

authorship:
  company: Rislay
  license: Apache 2.0

paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  netlist: build/cace/netlist
  runs: build/cace/runs
  documentation: build/cace/doc

pins:
  VDD:
    description: Positive supply
    type: power
    direction: inout
    Vmin: 1.6
    Vmax: 1.98
  VSS:
    description: Ground
    type: ground
    direction: inout
  INP:
    description: Non-inverting input
    type: signal
    direction: input
  INN:
    description: Inverting input
    type: signal
    direction: input
  OUTP:
    description: Positive output
    type: signal
    direction: output
  OUTN:
    description: Negative output
    type: signal
    direction: output
  SENSEP:
    description: CMFB sense input, tied to OUTP in every bench
    type: signal
    direction: input
  SENSEN:
    description: CMFB sense input, tied to OUTN in every bench
    type: signal
    direction: input
  VCM:
    description: Output common-mode reference, VDD/2
    type: signal
    direction: input
  IREF:
    description: Reference current, 0.5 uA into the pin
    type: signal
    direction: input

default_conditions:
  vdd:
    display: Supply
    unit: V
    typical: 1.8
  corner:
    display: Corner
    typical: tt
  temperature:
    display: Temperature
    unit: °C
    typical: 27

parameters:
  open_loop:
    display: Open-loop response
    description: Differential gain at 0.1 Hz and its first fall through 0 dB
    spec:
      gain_db:
        display: DC gain
        unit: dB
        minimum:
          value: 60
      gbw:
        display: Unity-gain frequency
        unit: MHz
        minimum:
          value: 1.0
    tool:
      ngspice:
        template: ota_fc_open_loop.sch
        format: ascii
        suffix: .data
        variables: [gain_db, gbw]

  loop_gain:
    display: Loop gains
    description: Phase margins of the differential and common-mode loops in unity-gain feedback
    spec:
      pm_dm:
        display: Differential phase margin
        unit: °
        minimum:
          value: 50
      pm_cm:
        display: Common-mode phase margin
        unit: °
        minimum:
          value: 50
    tool:
      ngspice:
        template: ota_fc_loop_gain.sch
        format: ascii
        suffix: .data
        variables: [pm_dm, pm_cm]

  noise:
    display: Input noise
    description: Input-referred noise from 200 Hz to 10 kHz in the 40 dB capacitive-feedback loop
    spec:
      vn:
        display: Input-referred noise
        unit: µV
        maximum:
          value: 7.0
    tool:
      ngspice:
        template: ota_fc_noise.sch
        format: ascii
        suffix: .data
        variables: [vn]

  supply_current:
    display: Supply current
    description: Current into VDD plus the reference current
    spec:
      idd:
        display: Supply current
        unit: µA
        maximum:
          value: 12
    tool:
      ngspice:
        template: ota_fc_supply.sch
        format: ascii
        suffix: .data
        variables: [idd]

  swing:
    display: Output swing
    description: Differential output range around balance with at least 60 dB of incremental gain and the output common mode within 50 mV of VCM, at the low supply of the Monte Carlo row
    spec:
      swing:
        display: Differential swing
        unit: V
        minimum:
          value: 1.0
    tool:
      ngspice:
        template: ota_fc_swing.sch
        format: ascii
        suffix: .data
        variables: [swing]
    conditions:
      vdd:
        typical: 1.6

  rejection:
    display: Rejection, one mismatch sample
    description: CMRR at 60 Hz and PSRR at 1 kHz of the mismatch sample drawn with seed 7 at tt
    spec:
      cmrr:
        display: CMRR
        unit: dB
        minimum:
          value: 80
      psrr:
        display: PSRR
        unit: dB
        minimum:
          value: 70
    tool:
      ngspice:
        template: ota_fc_rejection.sch
        format: ascii
        suffix: .data
        variables: [cmrr, psrr]
    conditions:
      corner:
        typical: tt_mm
      seed:
        display: Mismatch seed
        typical: 7

  distortion:
    display: Distortion
    description: THD at 1 Vpp differential output and 1 kHz in the 40 dB loop
    spec:
      thd:
        display: THD
        unit: '%'
        maximum:
          value: 1
    tool:
      ngspice:
        template: ota_fc_distortion.sch
        format: ascii
        suffix: .data
        variables: [thd]
