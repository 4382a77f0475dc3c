# Tone generator datasheet on SKY130 for CACE 2.13.0
# Written by python -m cinch_tone.characterise.cace_sheet from the specification's limits; do not edit.
name: tonegen
description: Harmonic-cancelling 2 MHz sine generator clocked at 20 MHz, with a differential current-steering output and a second-order filter
PDK: sky130A
cace_format: 5.2
authorship:
  designer: cinch-tone
  company: cinch-tone
paths:
  root: ../..
  schematic: build/sky130/xschem
  templates: cace/sky130/templates
  layout: build/sky130
  netlist: build/cace/sky130/netlist
pins:
  VDD:
    display: VDD
    description: Supply
    type: power
    direction: inout
  CLK:
    display: CLK
    description: 20 MHz clock
    type: signal
    direction: input
  EN:
    display: EN
    description: Enable, active high
    type: signal
    direction: input
  VSS:
    display: VSS
    description: Ground
    type: ground
    direction: inout
  OUTP:
    display: OUTP
    description: Positive output
    type: signal
    direction: output
  OUTN:
    display: OUTN
    description: Negative output
    type: signal
    direction: output
default_conditions: {}
parameters:
  tone:
    display: Tone
    description: Harmonics, amplitude and supply current of the 2 MHz tone, FFT over the last two periods of a seven-period run
    spec:
      thd:
        display: THD, harmonics 2 to 9
        unit: dB
        maximum:
          value: -45
      hd2:
        display: HD2
        unit: dBc
        maximum:
          value: any
      hd3:
        display: HD3
        unit: dBc
        maximum:
          value: any
      hd4:
        display: HD4
        unit: dBc
        maximum:
          value: any
      hd5:
        display: HD5
        unit: dBc
        maximum:
          value: any
      hd6:
        display: HD6
        unit: dBc
        maximum:
          value: any
      hd7:
        display: HD7
        unit: dBc
        maximum:
          value: any
      hd8:
        display: HD8
        unit: dBc
        maximum:
          value: any
      hd9:
        display: HD9
        unit: dBc
        maximum:
          value: any
      sfdr:
        display: SFDR
        unit: dBc
        minimum:
          value: any
      amplitude:
        display: Differential amplitude, peak to peak
        unit: mV
        minimum:
          value: 200
        maximum:
          value: 600
      supply_current:
        display: Supply current
        unit: uA
        maximum:
          value: 1000
      settling:
        display: Window settling
        unit: dB
        minimum:
          value: -0.01
        maximum:
          value: 0.01
    tool:
      ngspice:
        template: tone.sch
        format: ascii
        suffix: .data
        variables: [thd, hd2, hd3, hd4, hd5, hd6, hd7, hd8, hd9, sfdr, amplitude, supply_current, settling]
    conditions:
      corner:
        display: Corner
        description: process, supply and temperature of the specification's corner
        enumerate: [tt, ss_hot, ff_cold]
  startup:
    display: Start-up
    description: Output periods from the enable edge until the tone is within 1 dB of its final amplitude, over twelve periods
    spec:
      startup_periods:
        display: Start-up, periods after enable
        unit: periods
        maximum:
          value: 10
      settling:
        display: Window settling
        unit: dB
        minimum:
          value: -0.01
        maximum:
          value: 0.01
    tool:
      ngspice:
        template: startup.sch
        format: ascii
        suffix: .data
        variables: [startup_periods, settling]
    conditions:
      corner:
        display: Corner
        description: process, supply and temperature of the specification's corner
        enumerate: [tt, ss_hot, ff_cold]
  sfdr_yield:
    display: SFDR yield
    description: Share of the Monte Carlo samples (mismatch at the typical process) whose SFDR reaches the threshold, at 0.9 times the nominal supply
    spec:
      sfdr_pass:
        display: Share of samples with SFDR at the threshold or above
        minimum:
          value: 0.9
          calculation: average
      sfdr:
        display: SFDR
        unit: dBc
        minimum:
          value: any
      settling:
        display: Window settling
        unit: dB
        minimum:
          value: -0.01
        maximum:
          value: 0.01
    tool:
      ngspice:
        template: mc.sch
        format: ascii
        suffix: .data
        collate: iterations
        variables: [sfdr_pass, sfdr, settling]
    conditions:
      vdd:
        display: Supply
        unit: V
        typical: 1.62
      sfdr_min_dbc:
        display: SFDR threshold
        unit: dBc
        typical: 40
      iterations:
        display: Sample, the simulator's seed
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]
