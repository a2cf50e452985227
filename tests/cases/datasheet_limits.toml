# test case: the linearity rows of cdac10 over 3 samples
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
res = "wcs"
cap = "wcs"
vdd = 1.08
temp = 0

[[corner]]
name = "ff"
process = "ff"
res = "bcs"
cap = "bcs"
vdd = 1.32
temp = 85

[[spec]]
name = "dnl_nominal"
about = "extracted nominal max |DNL|"
figure = "linearity.dnl_max_lsb"
max = 0.25
unit = "LSB"

[[spec]]
name = "inl_nominal"
about = "extracted nominal max |INL|"
figure = "linearity.inl_max_lsb"
max = 0.25
unit = "LSB"

[[spec]]
name = "dnl_3sigma"
about = "3 sigma of max |DNL| over mismatch"
figure = "linearity.dnl_max_lsb"
max = 0.5
unit = "LSB"
samples = 3
statistic = "3sigma"

[[spec]]
name = "inl_3sigma"
about = "3 sigma of max |INL| over mismatch"
figure = "linearity.inl_max_lsb"
max = 1.0
unit = "LSB"
samples = 3
statistic = "3sigma"

[[spec]]
name = "ktc_noise"
about = "differential sampled kT/C noise"
figure = "noise.vn_diff_mv"
max = 0.35
unit = "mV"
