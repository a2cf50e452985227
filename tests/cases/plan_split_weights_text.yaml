# the digital weights are one string
name: cdac12
cell: cdac12_array
kit: ihp-sg13g2
bits: 12
differential: true
vref: 1.2
unit: {device: cap_cmim, w_um: 27.85, l_um: 27.85}
pitch_um: 29.29
dummy_rings: 1
centroid: 2d
split:
  lower_bits: 6
  lower_unit: {w_um: 4.88, l_um: 4.88}
  lower_pitch_um: 6.32
  bridge: {w_um: 39.265, l_um: 39.265}
  capacitance_ff:
    tt: {upper_unit: 1167.8898, lower_unit: 36.5024, bridge: 2318.8927, parasitic: 20.0}
    ss: {upper_unit: 1280.0, lower_unit: 40.0746, bridge: 2550.1538, parasitic: 20.0}
  parasitic_source: estimated at 20 fF, until the extracted layout gives it
  residual_lsb: {tt: -0.00021, ss: -0.02324}
  decisions: ['11', '10', '9', '8', '7', '6', R, '5', '4', '3', '2', '1', '0']
  digital_weights: '2048, 1024, 512, 256, 128, 64, 64, 32, 16, 8, 4, 2, 1'
  level_shift: {held: '5', released_before: R, lsb: 32}
