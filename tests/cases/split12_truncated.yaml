# test case: the cdac12 split plan cut off inside its split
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
    tt: {upper_unit: 1010.359, lower_unit: 31.5749, bri
