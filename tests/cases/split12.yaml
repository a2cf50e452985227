# test case: the cdac12 split plan as cacmatch size --split 6 writes it, without its switches
name: cdac12
cell: cdac12_array
kit: ihp-sg13g2
bits: 12
differential: true
vref: 1.2
unit: {device: cap_cmim, w_um: 25.9, l_um: 25.9}
pitch_um: 27.34
dummy_rings: 1
centroid: 2d
mismatch: {ac_pct_um: 1.0, source: kit, library: ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib}
split:
  lower_bits: 6
  lower_unit: {w_um: 4.535, l_um: 4.535}
  lower_pitch_um: 5.975
  bridge: {w_um: 36.545, l_um: 36.545}
  capacitance_ff:
    tt: {upper_unit: 1010.359, lower_unit: 31.5749, bridge: 2009.1527, parasitic: 20.0}
    ss: {upper_unit: 1110.9805, lower_unit: 34.6599, bridge: 2209.4833, parasitic: 20.0}
    ff: {upper_unit: 909.7375, lower_unit: 28.49, bridge: 1808.8222, parasitic: 20.0}
  parasitic_source: estimated at 20 fF, until the extracted layout gives it
  residual_lsb: {tt: 0.00136, ss: -0.02149, ff: 0.02915}
  decisions: ['11', '10', '9', '8', '7', '6', R, '5', '4', '3', '2', '1', '0']
  digital_weights: [2048, 1024, 512, 256, 128, 64, 64, 32, 16, 8, 4, 2, 1]
  level_shift: {held: '5', released_before: R, lsb: 32}
