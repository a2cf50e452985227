# test case: the linearity rows of a limits file without an sfdr row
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

[[spec]]
name = "inl_nominal"
figure = "linearity.inl_max_lsb"
max = 0.25
unit = "LSB"

[[spec]]
name = "dnl_3sigma"
figure = "linearity.dnl_max_lsb"
max = 0.5
unit = "LSB"
samples = 40
statistic = "3sigma"
