# test case: a limits file without corners
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "inl_3sigma"
figure = "linearity.inl_max_lsb"
max = 1.0
