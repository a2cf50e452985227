# test case: a limits file with a broken table header
kind = "analog"
[[corner
name = "tt"
