* array2_inner: array2 with its bottom plates inside the cell, named as Magic names such nets
.subckt array2 TOPP TOPN VSS
X0 VSS VSS cap_cmim l=2u w=2u
X1 TOPP bp[0] cap_cmim l=2u w=2u
X2 TOPP bp[1] cap_cmim l=2u w=2u
X3 TOPP bp[1] cap_cmim l=2u
+ w=2u
X4 TOPP bpt cap_cmim l=2u w=2u
X5 TOPN bn[0] cap_cmim l=2u w=2u
X6 TOPN bn[1] cap_cmim l=2u w=2u
* one unit of bn[1] is 2.2 um wide
X7 TOPN bn[1] cap_cmim l=2u w=2.2u
X8 TOPN bnt cap_cmim l=2u w=2u
Cw0 bp[0] TOPP 0.3f
Cw1 TOPP bp[1] 5e-16
Cw2 bp[1] TOPP 0.2f
Cw3 bpt TOPP 3.0e-16
Cw4 TOPP VSS 2f
Cw5 TOPP untied_substrate 1f $ **FLOATING
Cw6 bp[0] bp[1] 1.5f
Cw7 bn[0] TOPN 0.3f
Cw8 bn[1] TOPN 0.6f
Cw9 bnt TOPN 0.3f
Cw10 TOPN VSS 2f
Rsubstrate untied_substrate 0 1m
.ends array2
