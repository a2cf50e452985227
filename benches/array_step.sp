cdac10_array bit 9 step on the extracted arrays, floating top plates
* study deck: the bottom plates and VSS are driven by ideal voltage sources, the
* arrays themselves are the extracted netlist with the kit's cap_cmim at cap_typ

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cdac10_array_ext.spice

.param vstep=1.2
.options reltol=1e-4 abstol=1e-12 vntol=1e-6

xarray topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpt
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bnt vss cdac10_array

vvss vss 0 0

* side P: bit 9 steps, every other bottom plate held at 0
vbp9 bp9 0 pwl(0 0 5n 0 6n {vstep})
vbp8 bp8 0 0
vbp7 bp7 0 0
vbp6 bp6 0 0
vbp5 bp5 0 0
vbp4 bp4 0 0
vbp3 bp3 0 0
vbp2 bp2 0 0
vbp1 bp1 0 0
vbp0 bp0 0 0
vbpt bpt 0 0

* side N: every bottom plate held at 0
vbn9 bn9 0 0
vbn8 bn8 0 0
vbn7 bn7 0 0
vbn6 bn6 0 0
vbn5 bn5 0 0
vbn4 bn4 0 0
vbn3 bn3 0 0
vbn2 bn2 0 0
vbn1 bn1 0 0
vbn0 bn0 0 0
vbnt bnt 0 0

* the top plates have no DC path, so the run starts from this state (uic)
.ic v(topp)=0 v(topn)=0
.tran 0.1n 30n 0 1n uic

.control
set num_threads=1
set numdgt=10
run
meas tran topp_settled find v(topp) at=20n
let last = length(time) - 1
let step = v(topp)[last] - v(topp)[0]
let bottom = v(bp9)[last] - v(bp9)[0]
let drift = v(topp)[last] - topp_settled
let topn_end = v(topn)[last]
print step bottom drift topn_end
rusage time
.endc

.end
