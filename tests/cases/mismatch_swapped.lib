* cap_cmim with the area factors in another order
.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, 0.01, 1)'
C1 PLUS MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(w*l*1e12))'
.ends cap_cmim
