* array2: the two-bit array with a substrate capacitor marked **FLOATING as Magic writes it
.subckt array2 TOPP TOPN BP<0> BP<1> BPT BN<0> BN<1> BNT VSS
X0 VSS VSS cap_cmim l=2u w=2u
X1 TOPP BP<0> cap_cmim l=2u w=2u
X2 TOPP BP<1> cap_cmim l=2u w=2u
X3 TOPP BP<1> cap_cmim l=2u
+ w=2u
X4 TOPP BPT cap_cmim l=2u w=2u
X5 TOPN BN<0> cap_cmim l=2u w=2u
X6 TOPN BN<1> cap_cmim l=2u w=2u
* one unit of BN<1> is 2.2 um wide
X7 TOPN BN<1> cap_cmim l=2u w=2.2u
X8 TOPN BNT cap_cmim l=2u w=2u
Cw0 BP<0> TOPP 0.3f
Cw1 TOPP BP<1> 5e-16
Cw2 BP<1> TOPP 0.2f
Cw3 BPT TOPP 3.0e-16
Cw4 TOPP VSS 2f
Cw5 TOPP untied_substrate 1f **FLOATING
Cw6 BP<0> BP<1> 1.5f
Cw7 BN<0> TOPN 0.3f
Cw8 BN<1> TOPN 0.6f
Cw9 BNT TOPN 0.3f
Cw10 TOPN VSS 2f
Rsubstrate untied_substrate 0 1m
.ends array2
