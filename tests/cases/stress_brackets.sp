stress probe with a bracketed inner node
* ngspice's .control parser reads v(xdut.bp[9]) as element 9 of a vector xdut.bp and fails,
* and an unquoted < or > redirects, so inner nodes are named in double quotes: v("xdut.bp[9]")
* bp[9] = 3/4 v(vinp) + 1/4 v(vcm); every waveform is linear between the corners at 1n and 2n

.subckt divider a b
r1 a bp[9] 1k
r2 bp[9] b 3k
c1 a b 1p
.ends

xdut vinp vcm divider
vvinp vinp 0 pwl(0 0 1n 1.2 2n -0.6 3n 0)
vvcm vcm 0 pwl(0 0 1n -0.2 2n 0.6 3n 0)

.tran 10p 3n

.control
set num_threads=1
run
let peak = vecmax(abs(v("xdut.bp[9]")))
print peak
.endc

.end
