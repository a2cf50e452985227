array2 bit 1 step, floating top plates
* study deck for the report tests: ideal sources on the bottom plates
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include array2_ext.spice
.options reltol=1e-4 abstol=1e-12 vntol=1e-6

xarray topp topn bp0 bp1 bpt bn0 bn1 bnt vss array2
vvss vss 0 0
vbp1 bp1 0 pwl(0 0 5n 0 6n 1.0)
vbp0 bp0 0 0
vbpt bpt 0 0
vbn1 bn1 0 0
vbn0 bn0 0 0
vbnt bnt 0 0

.ic v(topp)=0 v(topn)=0
.tran 0.1n 30n 0 1n uic

.control
set num_threads=1
set numdgt=10
run
meas tran topp_settled find v(topp) at=20n
let last = length(time) - 1
let step = v(topp)[last] - v(topp)[0]
let bottom = v(bp1)[last] - v(bp1)[0]
let drift = v(topp)[last] - topp_settled
let topn_end = v(topn)[last]
print step bottom drift topn_end
rusage time
.endc

.end
