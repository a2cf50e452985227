* weights_klayout_no_model: weights_klayout with a unit line that lost its model
.SUBCKT weights_klayout_no_model TOPP BP<0> BPT VSS
C$1 TOPP BP<0> cap_cmim w=2u l=2u A=4p P=8u m=1
C$2 TOPP \$3 w=2u l=2u A=4p P=8u m=2
C$3 TOPP BPT cap_cmim w=2u l=2u A=4p P=8u m=1
.ENDS weights_klayout_no_model
