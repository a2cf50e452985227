# test case: a limits file without the inl_nominal row
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "dnl_nominal"
figure = "linearity.dnl_max_lsb"
max = 0.25
unit = "LSB"
