* weights_klayout: one side of two bits in the form of the kit's KLayout LVS deck, written by hand with an escaped net and two dummies
.SUBCKT weights_klayout TOPP BP<0> BPT VSS
C$1 TOPP BP<0> cap_cmim w=2u l=2u A=4p P=8u m=1
C$2 TOPP \$3 cap_cmim w=2u l=2u A=4p P=8u m=2
C$3 TOPP BPT cap_cmim w=2u l=2u A=4p P=8u m=1
C$4 \$5 \$6 cap_cmim w=2u l=2u A=4p P=8u m=1
C$5 VSS VSS cap_cmim w=2u l=2u A=4p P=8u m=1
.ENDS weights_klayout
