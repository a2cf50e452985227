# test case: the linearity rows of cdac10 over 3 samples, the noise and settling rows, and a stretch row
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
about = "differential sampled kT/C noise, from .noise on the sampling network"
figure = "noise.vn_diff_mv"
max = 0.35
unit = "mV"

[[spec]]
name = "msb_settling"
about = "MSB top-plate settling to 0.25 LSB"
figure = "settling.msb_settle_ns"
max = 40
unit = "ns"

[[spec]]
name = "sfdr"
about = "sampled SFDR near 500 kHz at 1 MS/s"
figure = "sfdr.sfdr_db"
min = 66
unit = "dB"
stretch = true
