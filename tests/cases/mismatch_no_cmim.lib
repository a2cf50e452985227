* no cap_cmim subcircuit, only cap_rfcmim
.subckt cap_rfcmim PLUS MINUS bn
.param cap_carea_mm='agauss(1, 0.01, 1)'
Cmim PLUS MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_rfcmim
