* weights_unknown_model: weights_pair with a unit of a model that the kit does not have
.subckt weights_unknown_model TOPP TOPN VSS
X0 TOPP bp[0] cap_cmim l=2u w=2u
X1 TOPP bp[1] cap_mim l=2u w=2u m=2
X2 TOPP bpt cap_cmim l=2u w=2u
X3 TOPN bn[0] cap_cmim l=2u w=2u
X4 TOPN bn[1] cap_cmim l=2u w=2u m=2
X5 TOPN bnt cap_cmim l=2u w=2u
.ends weights_unknown_model
