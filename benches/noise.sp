cdac10 noise: sampled kT/C noise of the charge held on each top plate, extracted block

.param tr=1n gap=2n down=40n first=60n state=80n fmax=10t
.param s0=first s1={s0+2*state} s2={s1+2*state} s3={s2+2*state} s4={s3+2*state} s5={s4+2*state}
.param s6={s5+2*state} s7={s6+2*state} s8={s7+2*state} s9={s8+2*state} s10={s9+2*state}
.param tstop={s10+2*state}
.csparam first={first} state={state} tstop={tstop} fmax={fmax}

xdut topp topn vinp vinn vrefp vrefn vcm sample sample_b topsample upp9 upp8 upp7 upp6 upp5 upp4
+ upp3 upp2 upp1 upp0 upn9 upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0 dnp9 dnp8 dnp7 dnp6 dnp5
+ dnp4 dnp3 dnp2 dnp1 dnp0 dnn9 dnn8 dnn7 dnn6 dnn5 dnn4 dnn3 dnn2 dnn1 dnn0 uppt dnpt upnt dnnt vdd
+ 0 cdac10

vvdd vdd 0 {vdd}
vvrefp vrefp 0 {vdd}
vvrefn vrefn 0 0
vvcm vcm 0 {vdd/2} ac 1

* the noise is taken in the sampling phase at time zero, with the input at mid-range;
* the transient after it samples VREFN instead and steps each bit to find its share
vvinp vinp 0 pwl(0 {vdd/2} 5n {vdd/2} {5n+tr} 0)
vvinn vinn 0 pwl(0 {vdd/2} 5n {vdd/2} {5n+tr} 0)
vtopsample topsample 0 pwl(0 {vdd} 20n {vdd} {20n+tr} 0)
vsample sample 0 pwl(0 {vdd} 30n {vdd} {30n+tr} 0)
vsample_b sample_b 0 pwl(0 0 30n 0 {30n+tr} {vdd})

* bit k goes up on both sides at once and back down a state later
vupp0 upp0 0 pwl(0 {vdd} {s0} {vdd} {s0+tr} 0 {s0+state-gap} 0 {s0+state-gap+tr} {vdd})
vdnp0 dnp0 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s0-gap} {vdd} {s0-gap+tr} 0 {s0+state} 0 {s0+state+tr} {vdd})
vupn0 upn0 0 pwl(0 {vdd} {s0} {vdd} {s0+tr} 0 {s0+state-gap} 0 {s0+state-gap+tr} {vdd})
vdnn0 dnn0 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s0-gap} {vdd} {s0-gap+tr} 0 {s0+state} 0 {s0+state+tr} {vdd})
vupp1 upp1 0 pwl(0 {vdd} {s1} {vdd} {s1+tr} 0 {s1+state-gap} 0 {s1+state-gap+tr} {vdd})
vdnp1 dnp1 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s1-gap} {vdd} {s1-gap+tr} 0 {s1+state} 0 {s1+state+tr} {vdd})
vupn1 upn1 0 pwl(0 {vdd} {s1} {vdd} {s1+tr} 0 {s1+state-gap} 0 {s1+state-gap+tr} {vdd})
vdnn1 dnn1 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s1-gap} {vdd} {s1-gap+tr} 0 {s1+state} 0 {s1+state+tr} {vdd})
vupp2 upp2 0 pwl(0 {vdd} {s2} {vdd} {s2+tr} 0 {s2+state-gap} 0 {s2+state-gap+tr} {vdd})
vdnp2 dnp2 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s2-gap} {vdd} {s2-gap+tr} 0 {s2+state} 0 {s2+state+tr} {vdd})
vupn2 upn2 0 pwl(0 {vdd} {s2} {vdd} {s2+tr} 0 {s2+state-gap} 0 {s2+state-gap+tr} {vdd})
vdnn2 dnn2 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s2-gap} {vdd} {s2-gap+tr} 0 {s2+state} 0 {s2+state+tr} {vdd})
vupp3 upp3 0 pwl(0 {vdd} {s3} {vdd} {s3+tr} 0 {s3+state-gap} 0 {s3+state-gap+tr} {vdd})
vdnp3 dnp3 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s3-gap} {vdd} {s3-gap+tr} 0 {s3+state} 0 {s3+state+tr} {vdd})
vupn3 upn3 0 pwl(0 {vdd} {s3} {vdd} {s3+tr} 0 {s3+state-gap} 0 {s3+state-gap+tr} {vdd})
vdnn3 dnn3 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s3-gap} {vdd} {s3-gap+tr} 0 {s3+state} 0 {s3+state+tr} {vdd})
vupp4 upp4 0 pwl(0 {vdd} {s4} {vdd} {s4+tr} 0 {s4+state-gap} 0 {s4+state-gap+tr} {vdd})
vdnp4 dnp4 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s4-gap} {vdd} {s4-gap+tr} 0 {s4+state} 0 {s4+state+tr} {vdd})
vupn4 upn4 0 pwl(0 {vdd} {s4} {vdd} {s4+tr} 0 {s4+state-gap} 0 {s4+state-gap+tr} {vdd})
vdnn4 dnn4 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s4-gap} {vdd} {s4-gap+tr} 0 {s4+state} 0 {s4+state+tr} {vdd})
vupp5 upp5 0 pwl(0 {vdd} {s5} {vdd} {s5+tr} 0 {s5+state-gap} 0 {s5+state-gap+tr} {vdd})
vdnp5 dnp5 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s5-gap} {vdd} {s5-gap+tr} 0 {s5+state} 0 {s5+state+tr} {vdd})
vupn5 upn5 0 pwl(0 {vdd} {s5} {vdd} {s5+tr} 0 {s5+state-gap} 0 {s5+state-gap+tr} {vdd})
vdnn5 dnn5 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s5-gap} {vdd} {s5-gap+tr} 0 {s5+state} 0 {s5+state+tr} {vdd})
vupp6 upp6 0 pwl(0 {vdd} {s6} {vdd} {s6+tr} 0 {s6+state-gap} 0 {s6+state-gap+tr} {vdd})
vdnp6 dnp6 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s6-gap} {vdd} {s6-gap+tr} 0 {s6+state} 0 {s6+state+tr} {vdd})
vupn6 upn6 0 pwl(0 {vdd} {s6} {vdd} {s6+tr} 0 {s6+state-gap} 0 {s6+state-gap+tr} {vdd})
vdnn6 dnn6 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s6-gap} {vdd} {s6-gap+tr} 0 {s6+state} 0 {s6+state+tr} {vdd})
vupp7 upp7 0 pwl(0 {vdd} {s7} {vdd} {s7+tr} 0 {s7+state-gap} 0 {s7+state-gap+tr} {vdd})
vdnp7 dnp7 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s7-gap} {vdd} {s7-gap+tr} 0 {s7+state} 0 {s7+state+tr} {vdd})
vupn7 upn7 0 pwl(0 {vdd} {s7} {vdd} {s7+tr} 0 {s7+state-gap} 0 {s7+state-gap+tr} {vdd})
vdnn7 dnn7 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s7-gap} {vdd} {s7-gap+tr} 0 {s7+state} 0 {s7+state+tr} {vdd})
vupp8 upp8 0 pwl(0 {vdd} {s8} {vdd} {s8+tr} 0 {s8+state-gap} 0 {s8+state-gap+tr} {vdd})
vdnp8 dnp8 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s8-gap} {vdd} {s8-gap+tr} 0 {s8+state} 0 {s8+state+tr} {vdd})
vupn8 upn8 0 pwl(0 {vdd} {s8} {vdd} {s8+tr} 0 {s8+state-gap} 0 {s8+state-gap+tr} {vdd})
vdnn8 dnn8 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s8-gap} {vdd} {s8-gap+tr} 0 {s8+state} 0 {s8+state+tr} {vdd})
vupp9 upp9 0 pwl(0 {vdd} {s9} {vdd} {s9+tr} 0 {s9+state-gap} 0 {s9+state-gap+tr} {vdd})
vdnp9 dnp9 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s9-gap} {vdd} {s9-gap+tr} 0 {s9+state} 0 {s9+state+tr} {vdd})
vupn9 upn9 0 pwl(0 {vdd} {s9} {vdd} {s9+tr} 0 {s9+state-gap} 0 {s9+state-gap+tr} {vdd})
vdnn9 dnn9 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s9-gap} {vdd} {s9-gap+tr} 0 {s9+state} 0 {s9+state+tr} {vdd})
vuppt uppt 0 pwl(0 {vdd} {s10} {vdd} {s10+tr} 0 {s10+state-gap} 0 {s10+state-gap+tr} {vdd})
vdnpt dnpt 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s10-gap} {vdd} {s10-gap+tr} 0 {s10+state} 0 {s10+state+tr} {vdd})
vupnt upnt 0 pwl(0 {vdd} {s10} {vdd} {s10+tr} 0 {s10+state-gap} 0 {s10+state-gap+tr} {vdd})
vdnnt dnnt 0 pwl(0 0 {down} 0 {down+tr} {vdd} {s10-gap} {vdd} {s10-gap+tr} 0 {s10+state} 0 {s10+state+tr} {vdd})

* charge-referred voltage of each side, v(top) - sum(C_k / C_total * v(bottom k)); the shares
* C_k / C_total are set from the transient before the noise analysis
vap0 ap0 0 0
vap1 ap1 0 0
vap2 ap2 0 0
vap3 ap3 0 0
vap4 ap4 0 0
vap5 ap5 0 0
vap6 ap6 0 0
vap7 ap7 0 0
vap8 ap8 0 0
vap9 ap9 0 0
vap10 ap10 0 0
van0 an0 0 0
van1 an1 0 0
van2 an2 0 0
van3 an3 0 0
van4 an4 0 0
van5 an5 0 0
van6 an6 0 0
van7 an7 0 0
van8 an8 0 0
van9 an9 0 0
van10 an10 0 0
bqp qp 0 v = v(topp) - (v(ap0)*v(xdut.bp[0]) + v(ap1)*v(xdut.bp[1]) + v(ap2)*v(xdut.bp[2])
+ + v(ap3)*v(xdut.bp[3]) + v(ap4)*v(xdut.bp[4]) + v(ap5)*v(xdut.bp[5]) + v(ap6)*v(xdut.bp[6])
+ + v(ap7)*v(xdut.bp[7]) + v(ap8)*v(xdut.bp[8]) + v(ap9)*v(xdut.bp[9]) + v(ap10)*v(xdut.bpt))
bqn qn 0 v = v(topn) - (v(an0)*v(xdut.bn[0]) + v(an1)*v(xdut.bn[1]) + v(an2)*v(xdut.bn[2])
+ + v(an3)*v(xdut.bn[3]) + v(an4)*v(xdut.bn[4]) + v(an5)*v(xdut.bn[5]) + v(an6)*v(xdut.bn[6])
+ + v(an7)*v(xdut.bn[7]) + v(an8)*v(xdut.bn[8]) + v(an9)*v(xdut.bn[9]) + v(an10)*v(xdut.bnt))

.options reltol=1e-4 abstol=1e-12 vntol=1e-6

.control
set num_threads=1
set numdgt=10
tran 0.5n $&tstop 0 1n

* each share is the mean of the up and down steps of the floating top plate over VREF,
* read 3 ns before each edge
meas tran vref find v(vrefp) at=$&first
let ap = vector(11)
let an = vector(11)
let j = 0
while j < 11
  let t_low = first + 2*j*state - 3n
  let t_high = t_low + state
  let t_back = t_high + state
  meas tran low_p find v(topp) at=$&t_low
  meas tran high_p find v(topp) at=$&t_high
  meas tran back_p find v(topp) at=$&t_back
  meas tran low_n find v(topn) at=$&t_low
  meas tran high_n find v(topn) at=$&t_high
  meas tran back_n find v(topn) at=$&t_back
  let ap[j] = (2*high_p - low_p - back_p) / (2*vref)
  let an[j] = (2*high_n - low_n - back_n) / (2*vref)
  alter vap$&j dc = ap[j]
  alter van$&j dc = an[j]
  let j = j + 1
end
let share_p = 11*mean(ap)
let share_n = 11*mean(an)
print share_p share_n

* integrated noise from far below the sampling network's poles to fmax, and to twice fmax;
* above about 1 THz the models leave a flat floor near 0.9 pV/sqrt(Hz), so fmax is not set higher
noise v(qp) vvcm dec 20 1k $&fmax
let vn_p_mv = 1e3*onoise_total
print vn_p_mv
noise v(qn) vvcm dec 20 1k $&fmax
let vn_n_mv = 1e3*onoise_total
print vn_n_mv
noise v(qp,qn) vvcm dec 20 1k $&fmax
let vn_band_mv = 1e3*onoise_total
print vn_band_mv
let fwide = 2*fmax
noise v(qp,qn) vvcm dec 20 1k $&fwide
let vn_wide_mv = 1e3*onoise_total
print vn_wide_mv
rusage time
.endc

.end
