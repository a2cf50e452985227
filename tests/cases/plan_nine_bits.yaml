# test case: a variant of the cdac10 plan
name: cdac9
cell: cdac9_array
kit: ihp-sg13g2
bits: 9
differential: true
vref: 1.2
unit:
  device: cap_cmim
  w_um: 2.0
  l_um: 2.0
# side plus the Metal5 enclosure of MIM on both plates and the wide Metal5 space
pitch_um: 3.44
dummy_rings: 2
centroid: 2d
