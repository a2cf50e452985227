cdac10 linearity: single-ended weights of every bit on both sides, extracted block

.param tr=1n gap=2n first=40n rest=80n
* every state lasts 80 ns, which moves no weight by more than 0.0005 LSB against 240 ns states
* at tt, ss or ff (README, Linearity testbench), and is sampled at 75 % and 95 % of its length
.param l0=80n l1=80n l2=80n l3=80n l4=80n l5=80n l6=80n l7=80n l8=80n l9=80n lt=80n
.param s0=0 s1={s0+l0} s2={s1+l1} s3={s2+l2} s4={s3+l3} s5={s4+l4}
.param s6={s5+l5} s7={s6+l6} s8={s7+l7} s9={s8+l8} st={s9+l9}
.param total={st+lt} start={first+rest} tstop={start+4*total}
.csparam tr={tr} first={first} rest={rest}
.csparam l0={l0} l1={l1} l2={l2} l3={l3} l4={l4} l5={l5} l6={l6} l7={l7} l8={l8} l9={l9} lt={lt}

xdut topp topn vinp vinn vrefp vrefn vcm sample sample_b topsample upp9 upp8 upp7 upp6 upp5 upp4
+ upp3 upp2 upp1 upp0 upn9 upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0 dnp9 dnp8 dnp7 dnp6 dnp5
+ dnp4 dnp3 dnp2 dnp1 dnp0 dnn9 dnn8 dnn7 dnn6 dnn5 dnn4 dnn3 dnn2 dnn1 dnn0 uppt dnpt upnt dnnt vdd
+ 0 cdac10

vvdd vdd 0 {vdd}
vvrefp vrefp 0 {vdd}
vvrefn vrefn 0 0
vvcm vcm 0 {vdd/2}
vvinp vinp 0 0
vvinn vinn 0 0

* every bottom plate samples VREFN through the input switches, the top plates sit at VCM;
* TOPSAMPLE falls first, SAMPLE next, and every down switch turns on at first
vtopsample topsample 0 pwl(0 {vdd} 20n {vdd} {20n+tr} 0)
vsample sample 0 pwl(0 {vdd} 30n {vdd} {30n+tr} 0)
vsample_b sample_b 0 pwl(0 0 30n 0 {30n+tr} {vdd})

* bit k of side P goes up and back down, then the termination, then side N;
* the down switch opens gap before the up switch closes, and the other way round
vupp0 upp0 0 pwl(0 {vdd} {start+2*s0} {vdd} {start+2*s0+tr} 0 {start+2*s0+l0-gap} 0 {start+2*s0+l0-gap+tr} {vdd})
vdnp0 dnp0 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*s0-gap} {vdd} {start+2*s0-gap+tr} 0 {start+2*s0+l0} 0 {start+2*s0+l0+tr} {vdd})
vupp1 upp1 0 pwl(0 {vdd} {start+2*s1} {vdd} {start+2*s1+tr} 0 {start+2*s1+l1-gap} 0 {start+2*s1+l1-gap+tr} {vdd})
vdnp1 dnp1 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*s1-gap} {vdd} {start+2*s1-gap+tr} 0 {start+2*s1+l1} 0 {start+2*s1+l1+tr} {vdd})
vupp2 upp2 0 pwl(0 {vdd} {start+2*s2} {vdd} {start+2*s2+tr} 0 {start+2*s2+l2-gap} 0 {start+2*s2+l2-gap+tr} {vdd})
vdnp2 dnp2 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*s2-gap} {vdd} {start+2*s2-gap+tr} 0 {start+2*s2+l2} 0 {start+2*s2+l2+tr} {vdd})
vupp3 upp3 0 pwl(0 {vdd} {start+2*s3} {vdd} {start+2*s3+tr} 0 {start+2*s3+l3-gap} 0 {start+2*s3+l3-gap+tr} {vdd})
vdnp3 dnp3 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*s3-gap} {vdd} {start+2*s3-gap+tr} 0 {start+2*s3+l3} 0 {start+2*s3+l3+tr} {vdd})
vupp4 upp4 0 pwl(0 {vdd} {start+2*s4} {vdd} {start+2*s4+tr} 0 {start+2*s4+l4-gap} 0 {start+2*s4+l4-gap+tr} {vdd})
vdnp4 dnp4 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*s4-gap} {vdd} {start+2*s4-gap+tr} 0 {start+2*s4+l4} 0 {start+2*s4+l4+tr} {vdd})
vupp5 upp5 0 pwl(0 {vdd} {start+2*s5} {vdd} {start+2*s5+tr} 0 {start+2*s5+l5-gap} 0 {start+2*s5+l5-gap+tr} {vdd})
vdnp5 dnp5 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*s5-gap} {vdd} {start+2*s5-gap+tr} 0 {start+2*s5+l5} 0 {start+2*s5+l5+tr} {vdd})
vupp6 upp6 0 pwl(0 {vdd} {start+2*s6} {vdd} {start+2*s6+tr} 0 {start+2*s6+l6-gap} 0 {start+2*s6+l6-gap+tr} {vdd})
vdnp6 dnp6 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*s6-gap} {vdd} {start+2*s6-gap+tr} 0 {start+2*s6+l6} 0 {start+2*s6+l6+tr} {vdd})
vupp7 upp7 0 pwl(0 {vdd} {start+2*s7} {vdd} {start+2*s7+tr} 0 {start+2*s7+l7-gap} 0 {start+2*s7+l7-gap+tr} {vdd})
vdnp7 dnp7 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*s7-gap} {vdd} {start+2*s7-gap+tr} 0 {start+2*s7+l7} 0 {start+2*s7+l7+tr} {vdd})
vupp8 upp8 0 pwl(0 {vdd} {start+2*s8} {vdd} {start+2*s8+tr} 0 {start+2*s8+l8-gap} 0 {start+2*s8+l8-gap+tr} {vdd})
vdnp8 dnp8 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*s8-gap} {vdd} {start+2*s8-gap+tr} 0 {start+2*s8+l8} 0 {start+2*s8+l8+tr} {vdd})
vupp9 upp9 0 pwl(0 {vdd} {start+2*s9} {vdd} {start+2*s9+tr} 0 {start+2*s9+l9-gap} 0 {start+2*s9+l9-gap+tr} {vdd})
vdnp9 dnp9 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*s9-gap} {vdd} {start+2*s9-gap+tr} 0 {start+2*s9+l9} 0 {start+2*s9+l9+tr} {vdd})
vuppt uppt 0 pwl(0 {vdd} {start+2*st} {vdd} {start+2*st+tr} 0 {start+2*st+lt-gap} 0 {start+2*st+lt-gap+tr} {vdd})
vdnpt dnpt 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*st-gap} {vdd} {start+2*st-gap+tr} 0 {start+2*st+lt} 0 {start+2*st+lt+tr} {vdd})
vupn0 upn0 0 pwl(0 {vdd} {start+2*(total+s0)} {vdd} {start+2*(total+s0)+tr} 0 {start+2*(total+s0)+l0-gap} 0 {start+2*(total+s0)+l0-gap+tr} {vdd})
vdnn0 dnn0 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*(total+s0)-gap} {vdd} {start+2*(total+s0)-gap+tr} 0 {start+2*(total+s0)+l0} 0 {start+2*(total+s0)+l0+tr} {vdd})
vupn1 upn1 0 pwl(0 {vdd} {start+2*(total+s1)} {vdd} {start+2*(total+s1)+tr} 0 {start+2*(total+s1)+l1-gap} 0 {start+2*(total+s1)+l1-gap+tr} {vdd})
vdnn1 dnn1 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*(total+s1)-gap} {vdd} {start+2*(total+s1)-gap+tr} 0 {start+2*(total+s1)+l1} 0 {start+2*(total+s1)+l1+tr} {vdd})
vupn2 upn2 0 pwl(0 {vdd} {start+2*(total+s2)} {vdd} {start+2*(total+s2)+tr} 0 {start+2*(total+s2)+l2-gap} 0 {start+2*(total+s2)+l2-gap+tr} {vdd})
vdnn2 dnn2 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*(total+s2)-gap} {vdd} {start+2*(total+s2)-gap+tr} 0 {start+2*(total+s2)+l2} 0 {start+2*(total+s2)+l2+tr} {vdd})
vupn3 upn3 0 pwl(0 {vdd} {start+2*(total+s3)} {vdd} {start+2*(total+s3)+tr} 0 {start+2*(total+s3)+l3-gap} 0 {start+2*(total+s3)+l3-gap+tr} {vdd})
vdnn3 dnn3 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*(total+s3)-gap} {vdd} {start+2*(total+s3)-gap+tr} 0 {start+2*(total+s3)+l3} 0 {start+2*(total+s3)+l3+tr} {vdd})
vupn4 upn4 0 pwl(0 {vdd} {start+2*(total+s4)} {vdd} {start+2*(total+s4)+tr} 0 {start+2*(total+s4)+l4-gap} 0 {start+2*(total+s4)+l4-gap+tr} {vdd})
vdnn4 dnn4 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*(total+s4)-gap} {vdd} {start+2*(total+s4)-gap+tr} 0 {start+2*(total+s4)+l4} 0 {start+2*(total+s4)+l4+tr} {vdd})
vupn5 upn5 0 pwl(0 {vdd} {start+2*(total+s5)} {vdd} {start+2*(total+s5)+tr} 0 {start+2*(total+s5)+l5-gap} 0 {start+2*(total+s5)+l5-gap+tr} {vdd})
vdnn5 dnn5 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*(total+s5)-gap} {vdd} {start+2*(total+s5)-gap+tr} 0 {start+2*(total+s5)+l5} 0 {start+2*(total+s5)+l5+tr} {vdd})
vupn6 upn6 0 pwl(0 {vdd} {start+2*(total+s6)} {vdd} {start+2*(total+s6)+tr} 0 {start+2*(total+s6)+l6-gap} 0 {start+2*(total+s6)+l6-gap+tr} {vdd})
vdnn6 dnn6 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*(total+s6)-gap} {vdd} {start+2*(total+s6)-gap+tr} 0 {start+2*(total+s6)+l6} 0 {start+2*(total+s6)+l6+tr} {vdd})
vupn7 upn7 0 pwl(0 {vdd} {start+2*(total+s7)} {vdd} {start+2*(total+s7)+tr} 0 {start+2*(total+s7)+l7-gap} 0 {start+2*(total+s7)+l7-gap+tr} {vdd})
vdnn7 dnn7 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*(total+s7)-gap} {vdd} {start+2*(total+s7)-gap+tr} 0 {start+2*(total+s7)+l7} 0 {start+2*(total+s7)+l7+tr} {vdd})
vupn8 upn8 0 pwl(0 {vdd} {start+2*(total+s8)} {vdd} {start+2*(total+s8)+tr} 0 {start+2*(total+s8)+l8-gap} 0 {start+2*(total+s8)+l8-gap+tr} {vdd})
vdnn8 dnn8 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*(total+s8)-gap} {vdd} {start+2*(total+s8)-gap+tr} 0 {start+2*(total+s8)+l8} 0 {start+2*(total+s8)+l8+tr} {vdd})
vupn9 upn9 0 pwl(0 {vdd} {start+2*(total+s9)} {vdd} {start+2*(total+s9)+tr} 0 {start+2*(total+s9)+l9-gap} 0 {start+2*(total+s9)+l9-gap+tr} {vdd})
vdnn9 dnn9 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*(total+s9)-gap} {vdd} {start+2*(total+s9)-gap+tr} 0 {start+2*(total+s9)+l9} 0 {start+2*(total+s9)+l9+tr} {vdd})
vupnt upnt 0 pwl(0 {vdd} {start+2*(total+st)} {vdd} {start+2*(total+st)+tr} 0 {start+2*(total+st)+lt-gap} 0 {start+2*(total+st)+lt-gap+tr} {vdd})
vdnnt dnnt 0 pwl(0 0 {first} 0 {first+tr} {vdd} {start+2*(total+st)-gap} {vdd} {start+2*(total+st)-gap+tr} 0 {start+2*(total+st)+lt} 0 {start+2*(total+st)+lt+tr} {vdd})

.options reltol=1e-4 abstol=1e-12 vntol=1e-6
.tran 0.5n {tstop} 0 1n

.control
set num_threads=1
set numdgt=10
run

* each state's straight line through its two samples is taken to the middle of the edges
* on either side, so leakage drops out
compose lengths values $&l0 $&l1 $&l2 $&l3 $&l4 $&l5 $&l6 $&l7 $&l8 $&l9 $&lt
let edge_at = first
let length = rest
let j = 0
while j < 45
  if j > 0
    let length = lengths[floor((j - 1) / 2) % 11]
  end
  let t_settle = edge_at + 0.75*length
  let t_late = edge_at + 0.95*length
  meas tran a_p find v(topp) at=$&t_settle
  meas tran b_p find v(topp) at=$&t_late
  meas tran a_n find v(topn) at=$&t_settle
  meas tran b_n find v(topn) at=$&t_late
  let slope_p = (b_p - a_p) / (t_late - t_settle)
  let slope_n = (b_n - a_n) / (t_late - t_settle)
  if j > 0
    let edge = edge_at + tr/2
    let step_p$&j = b_p + slope_p*(edge - t_late) - (last_p + last_slope_p*(edge - last_t))
    let step_n$&j = b_n + slope_n*(edge - t_late) - (last_n + last_slope_n*(edge - last_t))
  end
  let last_p = b_p
  let last_n = b_n
  let last_slope_p = slope_p
  let last_slope_n = slope_n
  let last_t = t_late
  let edge_at = edge_at + length
  let j = j + 1
end

* a bit's single-ended step is the mean of its up and down steps
let n = 0
while n < 11
  let up = 2*n + 1
  let down = 2*n + 2
  let p$&n = (step_p$&up - step_p$&down) / 2
  let up = up + 22
  let down = down + 22
  let q$&n = (step_n$&up - step_n$&down) / 2
  let n = n + 1
end
let sp0 = p0
let sp1 = p1
let sp2 = p2
let sp3 = p3
let sp4 = p4
let sp5 = p5
let sp6 = p6
let sp7 = p7
let sp8 = p8
let sp9 = p9
let spt = p10
let sn0 = q0
let sn1 = q1
let sn2 = q2
let sn3 = q3
let sn4 = q4
let sn5 = q5
let sn6 = q6
let sn7 = q7
let sn8 = q8
let sn9 = q9
let snt = q10
print sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 spt
print sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 snt

* differential weight in LSB: the mean of the two sides' shares of their whole step
let total_p = sp0 + sp1 + sp2 + sp3 + sp4 + sp5 + sp6 + sp7 + sp8 + sp9 + spt
let total_n = sn0 + sn1 + sn2 + sn3 + sn4 + sn5 + sn6 + sn7 + sn8 + sn9 + snt
let k = 0
while k < 10
  let w$&k = 512 * (p$&k / total_p + q$&k / total_n)
  let k = k + 1
end
print w0 w1 w2 w3 w4 w5 w6 w7 w8 w9
rusage time
.endc

.end
