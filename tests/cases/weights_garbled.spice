* weights_garbled: weights_pair with a unit line that lost the value of its width
.subckt weights_garbled TOPP TOPN VSS
X0 TOPP bp[0] cap_cmim l=2u w=2u
X1 TOPP bp[1] cap_cmim l=2u w= m=2
X2 TOPP bpt cap_cmim l=2u w=2u
X3 TOPN bn[0] cap_cmim l=2u w=2u
X4 TOPN bn[1] cap_cmim l=2u w=2u m=2
X5 TOPN bnt cap_cmim l=2u w=2u
.ends weights_garbled
