* weights_pair: two bits and a termination a side, written by hand for the weights tests
.subckt weights_pair TOPP TOPN VSS
X0 TOPP bp[0] cap_cmim l=2u w=2u
X1 TOPP bp[1] cap_cmim l=2u w=2u m=2
X2 TOPP bpt cap_cmim l=2u w=3u
Cw0 bp[1] TOPP 0.5f
Cw1 TOPP VSS 5f
Cw2 bp[0] bp[1] 2f
X3 TOPN bn[0] cap_cmim l=2u w=2u
X4 TOPN bn[1] cap_cmim l=2u w=2u
X5 TOPN bn[1] cap_cmim l=2u w=2u
X6 TOPN bnt cap_cmim l=2u w=2u m=2
Cw3 TOPN VSS 3f
.ends weights_pair
