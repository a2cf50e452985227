* cap_cmim scaled by 1/sqrt(l*w) in square metres, which is not parsed
.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, 0.01, 1)'
C1 PLUS MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w))'
.ends cap_cmim
