cdac10 settling: both top plates after the MSBs switch, extracted block

.param tr=100p gap=1n state=40n t0=140n tstop=340n

xdut topp topn vinp vinn vrefp vrefn vcm sample sample_b topsample upp9 upp8 upp7 upp6 upp5 upp4
+ upp3 upp2 upp1 upp0 upn9 upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0 dnp9 dnp8 dnp7 dnp6 dnp5
+ dnp4 dnp3 dnp2 dnp1 dnp0 dnn9 dnn8 dnn7 dnn6 dnn5 dnn4 dnn3 dnn2 dnn1 dnn0 uppt dnpt upnt dnnt vdd
+ 0 cdac10

vvdd vdd 0 {vdd}
vvrefp vrefp 0 {vdd}
vvrefn vrefn 0 0
vvcm vcm 0 {vdd/2}
vvinp vinp 0 {vdd/2}
vvinn vinn 0 {vdd/2}

* both sides sample mid-range; TOPSAMPLE falls first, then SAMPLE
vtopsample topsample 0 pwl(0 {vdd} 20n {vdd} {20n+tr} 0)
vsample sample 0 pwl(0 {vdd} 30n {vdd} {30n+tr} 0)
vsample_b sample_b 0 pwl(0 0 30n 0 {30n+tr} {vdd})

* at state side P holds bit 8 up and the rest down, side N the complement, so the top plates
* sit near a quarter and three quarters of VREF; at t0 the P-side MSB goes up and the N-side
* MSB down, and each top plate crosses to the other quarter
vupp9 upp9 0 pwl(0 {vdd} {t0-tr/2} {vdd} {t0+tr/2} 0)
vdnp9 dnp9 0 pwl(0 0 {state} 0 {state+tr} {vdd} {t0-gap-tr/2} {vdd} {t0-gap+tr/2} 0)
vupp8 upp8 0 pwl(0 {vdd} {state} {vdd} {state+tr} 0)
vdnp8 dnp8 0 0
vupp7 upp7 0 {vdd}
vdnp7 dnp7 0 pwl(0 0 {state} 0 {state+tr} {vdd})
vupp6 upp6 0 {vdd}
vdnp6 dnp6 0 pwl(0 0 {state} 0 {state+tr} {vdd})
vupp5 upp5 0 {vdd}
vdnp5 dnp5 0 pwl(0 0 {state} 0 {state+tr} {vdd})
vupp4 upp4 0 {vdd}
vdnp4 dnp4 0 pwl(0 0 {state} 0 {state+tr} {vdd})
vupp3 upp3 0 {vdd}
vdnp3 dnp3 0 pwl(0 0 {state} 0 {state+tr} {vdd})
vupp2 upp2 0 {vdd}
vdnp2 dnp2 0 pwl(0 0 {state} 0 {state+tr} {vdd})
vupp1 upp1 0 {vdd}
vdnp1 dnp1 0 pwl(0 0 {state} 0 {state+tr} {vdd})
vupp0 upp0 0 {vdd}
vdnp0 dnp0 0 pwl(0 0 {state} 0 {state+tr} {vdd})
vuppt uppt 0 {vdd}
vdnpt dnpt 0 pwl(0 0 {state} 0 {state+tr} {vdd})
vupn9 upn9 0 pwl(0 {vdd} {state} {vdd} {state+tr} 0 {t0-gap-tr/2} 0 {t0-gap+tr/2} {vdd})
vdnn9 dnn9 0 pwl(0 0 {t0-tr/2} 0 {t0+tr/2} {vdd})
vupn8 upn8 0 {vdd}
vdnn8 dnn8 0 pwl(0 0 {state} 0 {state+tr} {vdd})
vupn7 upn7 0 pwl(0 {vdd} {state} {vdd} {state+tr} 0)
vdnn7 dnn7 0 0
vupn6 upn6 0 pwl(0 {vdd} {state} {vdd} {state+tr} 0)
vdnn6 dnn6 0 0
vupn5 upn5 0 pwl(0 {vdd} {state} {vdd} {state+tr} 0)
vdnn5 dnn5 0 0
vupn4 upn4 0 pwl(0 {vdd} {state} {vdd} {state+tr} 0)
vdnn4 dnn4 0 0
vupn3 upn3 0 pwl(0 {vdd} {state} {vdd} {state+tr} 0)
vdnn3 dnn3 0 0
vupn2 upn2 0 pwl(0 {vdd} {state} {vdd} {state+tr} 0)
vdnn2 dnn2 0 0
vupn1 upn1 0 pwl(0 {vdd} {state} {vdd} {state+tr} 0)
vdnn1 dnn1 0 0
vupn0 upn0 0 pwl(0 {vdd} {state} {vdd} {state+tr} 0)
vdnn0 dnn0 0 0
vupnt upnt 0 pwl(0 {vdd} {state} {vdd} {state+tr} 0)
vdnnt dnnt 0 0

.options reltol=1e-4 abstol=1e-12 vntol=1e-6
.tran 10p {tstop} 0 50p

.control
set num_threads=1
set numdgt=10
run
wrdata settling.txt v(topp) v(topn) v(upp9) v(dnn9) v(vrefp) v(vrefn)
rusage time
.endc

.end
