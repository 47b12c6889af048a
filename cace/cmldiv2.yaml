# CACE datasheet of cmldiv2

# The rows and limits are those of signoff/cmldiv2.limits.toml, which is
# locked. cace/run.py checks each parameter's limits and conditions against it.
name: cmldiv2
description: CML divide-by-2 with I and Q outputs, on IHP SG13G2
PDK: ihp-sg13g2
cace_format: 5.2

# The project names no author, so authorship stays empty
authorship: {}

# Paths from the project root
# CACE netlists xschem/cmldiv2.sch into paths.netlist at every start. The
# benches do not use that copy: they include the netlist condition, which
# make cace sets from CACE_NETLIST.
paths:
  root: ..
  schematic: xschem
  netlist: build/cace/netlist
  templates: cace/templates
  runs: build/cace/runs

pins:
  vdd:
    description: Supply
    type: power
    direction: inout
    Vmin: 1.08
    Vmax: 1.2
  vss:
    description: Ground
    type: ground
    direction: inout
  clk_p:
    description: Clock input, positive side
    type: signal
    direction: input
  clk_n:
    description: Clock input, negative side
    type: signal
    direction: input
  ibias:
    description: Bias reference, 75 uA into the pin
    type: signal
    direction: input
  i_p:
    description: I output, positive side
    type: signal
    direction: output
  i_n:
    description: I output, negative side
    type: signal
    direction: output
  q_p:
    description: Q output, positive side
    type: signal
    direction: output
  q_n:
    description: Q output, negative side
    type: signal
    direction: output

# Conditions
# A corner names one [[corner]] of the locked file. Its include file in
# cace/corners holds the MOS and rppd model sections, vdd and vicm, so that
# no MOS and rppd pair outside the specification is ever run. The
# temperature is a condition of its own, since a row's temperatures replace
# the corner's.
default_conditions:
  netlist:
    description: Netlist under test, from the project root
    enumerate: [build/sch/cmldiv2.spice]
  models:
    description: Folder of the corner files, corners or mismatch
    enumerate: [corners]
  corner:
    description: Corner of the locked specification
    enumerate: [tt_1v08]
  temperature:
    description: Temperature
    unit: °C
    enumerate: [27]
  sample:
    description: Seed of the mismatch draw, used only with the mismatch models
    enumerate: [1]
  ibias:
    description: Bias reference into ibias
    unit: uA
    enumerate: [75]
  frequency:
    description: Clock frequency
    unit: MHz
    enumerate: [2080]
  amplitude:
    description: Differential peak-to-peak sine amplitude of the clock
    unit: mV
    enumerate: [200]
  load:
    description: Load on each of i_p, i_n, q_p and q_n
    unit: fF
    enumerate: [20]

# Parameters
# Each transient of transient.sch writes ratio, swing and supply current,
# measured by benches/meas/divider.tcl through cace/measure.tcl. A row judges
# one of them and keeps the others for reading. iq.sch writes the I/Q phase
# error with the same code.
parameters:
  divides:
    display: Division ratio
    description: >-
      Row 1, divides. Input over output rising crossings in at least 24
      output periods after settling, 0 when the output phase drifts by more
      than 1/8 input period or the run ends early. 1.6, 1.84 and 2.08 GHz at
      200 and 800 mVpp, at 1.08 V at -40, 27 and 85 C.
    spec:
      ratio:
        display: divides
        minimum:
          value: 1.99
        maximum:
          value: 2.01
    tool:
      ngspice:
        template: transient.sch
        format: ascii
        suffix: .data
        variables: [ratio, swing, idd]
    conditions:
      corner:
        enumerate: [tt_1v08, ss_1v08_rlo, ss_1v08_rhi, ff_1v08_rlo, ff_1v08_rhi]
      temperature:
        enumerate: [-40, 27, 85]
      frequency:
        enumerate: [1600, 1840, 2080]
      amplitude:
        enumerate: [200, 800]

  supply_current:
    display: Supply current
    description: >-
      Row 2, supply_current. Mean supply current while dividing 2.08 GHz at
      200 mVpp, bias reference included, at 1.2 V tt 27 C.
    spec:
      idd:
        display: supply_current
        unit: uA
        maximum:
          value: 750
    tool:
      ngspice:
        template: transient.sch
        format: ascii
        suffix: .data
        variables: [ratio, swing, idd]
    conditions:
      corner:
        enumerate: [tt_1v20]
      temperature:
        enumerate: [27]
      frequency:
        enumerate: [2080]
      amplitude:
        enumerate: [200]

  swing:
    display: Output swing
    description: >-
      Row 3, swing. Least differential peak-to-peak swing of I and Q at
      2.08 GHz input, 200 and 800 mVpp, 20 fF on each output node, at 1.08 V
      ss with low-sheet and high-sheet rppd, at -40 and 85 C.
    spec:
      swing:
        display: swing
        unit: mV
        minimum:
          value: 300
    tool:
      ngspice:
        template: transient.sch
        format: ascii
        suffix: .data
        variables: [ratio, swing, idd]
    conditions:
      corner:
        enumerate: [ss_1v08_rlo, ss_1v08_rhi]
      temperature:
        enumerate: [-40, 85]
      frequency:
        enumerate: [2080]
      amplitude:
        enumerate: [200, 800]

  sensitivity:
    display: Input sensitivity
    description: >-
      Row 4, sensitivity. Least differential sine amplitude at 2.08 GHz that
      divides with a locked ratio of 2, found by benches/meas/search.ngs, at
      every corner at -40, 27 and 85 C. 999 mVpp means nothing up to
      800 mVpp divides.
    spec:
      vmin:
        display: sensitivity
        unit: mV
        maximum:
          value: 200
    tool:
      ngspice:
        template: sensitivity.sch
        format: ascii
        suffix: .data
        variables: [vmin]
    conditions:
      corner:
        enumerate: [tt_1v20, tt_1v08, ss_1v08_rlo, ss_1v08_rhi, ff_1v08_rlo, ff_1v08_rhi]
      temperature:
        enumerate: [-40, 27, 85]
      frequency:
        enumerate: [2080]

  mc:
    display: Mismatch
    description: >-
      Row 5, mc_divides and mc_swing. 50 samples with the fixed seeds 1 to
      50, the seeds signoff gives samples = 50, at 1.08 V ss with low-sheet
      rppd and 85 C, 2.08 GHz and 200 mVpp. Every sample divides and meets
      row 3.
    spec:
      ratio:
        display: mc_divides
        minimum:
          value: 1.99
        maximum:
          value: 2.01
      swing:
        display: mc_swing
        unit: mV
        minimum:
          value: 300
    tool:
      ngspice:
        template: transient.sch
        format: ascii
        suffix: .data
        variables: [ratio, swing, idd]
    conditions:
      models:
        enumerate: [mismatch]
      corner:
        enumerate: [ss_1v08_rlo]
      temperature:
        enumerate: [85]
      sample:
        enumerate:
          [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17,
           18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34,
           35, 36, 37, 38, 39, 40, 41, 42, 43, 44, 45, 46, 47, 48, 49, 50]
      frequency:
        enumerate: [2080]
      amplitude:
        enumerate: [200]

  iq_phase:
    display: I/Q phase
    description: >-
      Stretch rows iq_phase_each and iq_phase_3sigma. I/Q phase error of 50
      samples with the fixed seeds 1 to 50 at 1.08 V tt, 27 C, 2.08 GHz and
      200 mVpp: the mean over 24 output periods after settling of
      360 (tQ - tI) / Tout - 90 degrees, measured by benches/meas/divider.tcl
      as signoff's iq bench. 999 degrees when a sample does not divide. Each
      sample lies within -3 to 3 degrees.
    spec:
      err:
        display: iq_phase_each
        unit: deg
        minimum:
          value: -3
        maximum:
          value: 3
    tool:
      ngspice:
        template: iq.sch
        format: ascii
        suffix: .data
        variables: [err]
    conditions:
      models:
        enumerate: [mismatch]
      corner:
        enumerate: [tt_1v08]
      temperature:
        enumerate: [27]
      sample:
        enumerate:
          [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17,
           18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34,
           35, 36, 37, 38, 39, 40, 41, 42, 43, 44, 45, 46, 47, 48, 49, 50]
      frequency:
        enumerate: [2080]
      amplitude:
        enumerate: [200]

# Rows that cace/run.py forms from a parameter's results
# CACE 2.13 judges only the least, greatest, median or mean of a result, so
# cace/run.py forms these rows itself and leaves this section out of the
# datasheet that CACE runs. A 3sigma row is the mean minus and plus three
# sample standard deviations, as signoff forms it: a maximum is judged
# against the mean plus 3 sigma, a minimum against the mean minus 3 sigma.
statistics:
  iq_phase_3sigma:
    display: iq_phase_3sigma
    description: >-
      Stretch row iq_phase_3sigma. The mean plus three sample standard
      deviations of the 50 samples of iq_phase is at most 3 degrees.
    parameter: iq_phase
    result: err
    statistic: 3sigma
    unit: deg
    maximum:
      value: 3

# Rows that CACE does not run
# area is a layout row and DRC and LVS are layout checks, all judged by
# signoff.
