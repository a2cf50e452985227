a closed voltage-controlled switch in series with 1 kohm into 1 pF
.model high sw vt=0.6 vh=0 ron=1 roff=1e12
vc c 0 1.2
v1 in 0 0 ac 1
r1 in n1 1k
s1 n1 a c 0 high
c1 a 0 1p
.control
set num_threads=1
ac lin 1 1meg 1meg
let gain = vm(a)
print gain
noise v(a) v1 dec 20 1 1e13
let vn = onoise_total
print vn
.endc
.end
