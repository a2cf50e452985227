* weights_klayout_bad_width: weights_klayout with a unit line whose width is no number
.SUBCKT weights_klayout_bad_width TOPP BP<0> BPT VSS
C$1 TOPP BP<0> cap_cmim w=2u l=2u A=4p P=8u m=1
C$2 TOPP \$3 cap_cmim w=two l=2u A=4p P=8u m=2
C$3 TOPP BPT cap_cmim w=2u l=2u A=4p P=8u m=1
.ENDS weights_klayout_bad_width
