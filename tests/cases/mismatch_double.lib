* cap_cmim with a deviation of 0.02, so A_C is 2 %um
.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, 0.02, (mm_ok != 1 ? 0 : 1))'
C1 PLUS MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
