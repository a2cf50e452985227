* weights_flat: one side of two bits written flat, with no subcircuit
X0 top b0 cap_cmim l=2u w=2u
X1 top b1 cap_cmim l=2u w=2u m=2
X2 top bt cap_cmim l=2u w=2u
C0 top VSS 2f
