# test case: a variant of the cdac10 plan
- bits: 10
