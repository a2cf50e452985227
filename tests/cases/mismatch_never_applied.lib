* cap_cmim whose agauss parameter is never applied
.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, 0.01, 1)'
C1 PLUS MINUS cmim_core l=l/sf w=w/sf
.ends cap_cmim
