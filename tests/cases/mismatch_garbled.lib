* cap_cmim whose agauss deviation is not a number
.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, oops, 1)'
C1 PLUS MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
