# test case: the configuration of cdac10 that made the fixture run, three corners and no energy bench
include = "signoff/cdac10.limits.toml"

[[cell]]
name = "cdac10"
layout = "build/cdac10.gds"
schematic = "build/cdac10.spice"
parasitics = "c"

[[cell]]
name = "cdac10_array"
layout = "build/cdac10_array.gds"
schematic = "build/cdac10_array.spice"
parasitics = "c"

[[bench]]
name = "linearity"
deck = "benches/cdac10/linearity.sp"
post = "python3 -m cacmatch.post linearity"

[[bench]]
name = "noise"
deck = "benches/cdac10/noise.sp"
post = "python3 -m cacmatch.post noise"

[[bench]]
name = "settling"
deck = "benches/cdac10/settling.sp"
post = "python3 -m cacmatch.post settling"

[[fault]]
name = "msb_unit_at_edge"
patch = "tests/faults/msb_unit_at_edge.patch"
build = "make block"
command = "make centroid"
says = "centroid check failed"

[[fault]]
name = "dummy_ring_deleted"
patch = "tests/faults/dummy_ring_deleted.patch"
build = "make block"
command = "make centroid"
says = "centroid check failed"

[[fault]]
name = "unit_enlarged_lvs"
patch = "tests/faults/unit_enlarged_lvs.patch"
build = "make block"
fails = "lvs"

[[fault]]
name = "unit_enlarged_dnl"
patch = "tests/faults/unit_enlarged_dnl.patch"
build = "make block"
fails = "spec:dnl_nominal"

[[fault]]
name = "msb_branch_long"
patch = "tests/faults/msb_branch_long.patch"
build = "make block"
fails = "spec:inl_nominal"

[[fault]]
name = "ktc_cut"
patch = "tests/faults/ktc_cut.patch"
build = "make block"
fails = "spec:ktc_noise"
