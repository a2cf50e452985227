# test case: the generated plan with a booster key that is not true or false
name: cdac10
cell: cdac10_array
kit: ihp-sg13g2
bits: 10
differential: true
vref: 1.2
unit: {device: cap_cmim, w_um: 2.0, l_um: 2.0}
pitch_um: 3.44
dummy_rings: 2
centroid: 2d
mismatch: {ac_pct_um: 1.0, source: kit, library: ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib}
switches:
  booster: "yes"
  l_um: 0.13
  bits:
  - {bit: 0, up_w_um: 0.15, down_w_um: 0.15, input_nmos_w_um: 0.15, input_pmos_w_um: 0.15}
  - {bit: 1, up_w_um: 0.15, down_w_um: 0.15, input_nmos_w_um: 0.15, input_pmos_w_um: 0.15}
  - {bit: 2, up_w_um: 0.15, down_w_um: 0.15, input_nmos_w_um: 0.15, input_pmos_w_um: 0.19}
  - {bit: 3, up_w_um: 0.15, down_w_um: 0.15, input_nmos_w_um: 0.21, input_pmos_w_um: 0.38}
  - {bit: 4, up_w_um: 0.15, down_w_um: 0.15, input_nmos_w_um: 0.42, input_pmos_w_um: 0.755}
  - {bit: 5, up_w_um: 0.225, down_w_um: 0.15, input_nmos_w_um: 0.835, input_pmos_w_um: 1.505}
  - {bit: 6, up_w_um: 0.45, down_w_um: 0.15, input_nmos_w_um: 1.665, input_pmos_w_um: 3.01}
  - {bit: 7, up_w_um: 0.895, down_w_um: 0.295, input_nmos_w_um: 3.33, input_pmos_w_um: 6.015}
  - {bit: 8, up_w_um: 1.785, down_w_um: 0.585, input_nmos_w_um: 6.66, input_pmos_w_um: 12.025}
  - {bit: 9, up_w_um: 3.57, down_w_um: 1.17, input_nmos_w_um: 13.32, input_pmos_w_um: 24.045}
  - {bit: T, up_w_um: 0.15, down_w_um: 0.15, input_nmos_w_um: 0.15, input_pmos_w_um: 0.15}
  top_w_um: 20.785
predicted:
  noise_uv_rms: {tt: 35.79, ss: 32.63, ff: 41.09}
  dnl_3sigma_lsb: 0.432
  inl_3sigma_lsb: 0.311
  msb_tau_ns: 2.622
  area_um2: 30673
  energy_pj: 12.407
