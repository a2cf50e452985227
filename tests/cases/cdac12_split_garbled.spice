* test case: cdac12_split_ideal with no value on the resistor of bit 7's up switch, for the reader
.subckt cdac12_split_ideal top tl vin vrefp vrefn vcm sample topsample up11 up10 up9 up8 up7 up6 upr up5 up4 up3 up2 up1 up0 dn11 dn10 dn9 dn8 dn7 dn6 dnr dn5 dn4 dn3 dn2 dn1 dn0
* upper units on top: R, then bit k with 2^(k-6)
cr_0 top br 1167.8898f
c6_0 top b6 1167.8898f
c7_0 top b7 1167.8898f
c7_1 top b7 1167.8898f
c8_0 top b8 1167.8898f
c8_1 top b8 1167.8898f
c8_2 top b8 1167.8898f
c8_3 top b8 1167.8898f
c9_0 top b9 1167.8898f
c9_1 top b9 1167.8898f
c9_2 top b9 1167.8898f
c9_3 top b9 1167.8898f
c9_4 top b9 1167.8898f
c9_5 top b9 1167.8898f
c9_6 top b9 1167.8898f
c9_7 top b9 1167.8898f
c10_0 top b10 1167.8898f
c10_1 top b10 1167.8898f
c10_2 top b10 1167.8898f
c10_3 top b10 1167.8898f
c10_4 top b10 1167.8898f
c10_5 top b10 1167.8898f
c10_6 top b10 1167.8898f
c10_7 top b10 1167.8898f
c10_8 top b10 1167.8898f
c10_9 top b10 1167.8898f
c10_10 top b10 1167.8898f
c10_11 top b10 1167.8898f
c10_12 top b10 1167.8898f
c10_13 top b10 1167.8898f
c10_14 top b10 1167.8898f
c10_15 top b10 1167.8898f
c11_0 top b11 1167.8898f
c11_1 top b11 1167.8898f
c11_2 top b11 1167.8898f
c11_3 top b11 1167.8898f
c11_4 top b11 1167.8898f
c11_5 top b11 1167.8898f
c11_6 top b11 1167.8898f
c11_7 top b11 1167.8898f
c11_8 top b11 1167.8898f
c11_9 top b11 1167.8898f
c11_10 top b11 1167.8898f
c11_11 top b11 1167.8898f
c11_12 top b11 1167.8898f
c11_13 top b11 1167.8898f
c11_14 top b11 1167.8898f
c11_15 top b11 1167.8898f
c11_16 top b11 1167.8898f
c11_17 top b11 1167.8898f
c11_18 top b11 1167.8898f
c11_19 top b11 1167.8898f
c11_20 top b11 1167.8898f
c11_21 top b11 1167.8898f
c11_22 top b11 1167.8898f
c11_23 top b11 1167.8898f
c11_24 top b11 1167.8898f
c11_25 top b11 1167.8898f
c11_26 top b11 1167.8898f
c11_27 top b11 1167.8898f
c11_28 top b11 1167.8898f
c11_29 top b11 1167.8898f
c11_30 top b11 1167.8898f
c11_31 top b11 1167.8898f
* lower units on tl: bit k with 2^k
c0_0 tl b0 36.5024f
c1_0 tl b1 36.5024f
c1_1 tl b1 36.5024f
c2_0 tl b2 36.5024f
c2_1 tl b2 36.5024f
c2_2 tl b2 36.5024f
c2_3 tl b2 36.5024f
c3_0 tl b3 36.5024f
c3_1 tl b3 36.5024f
c3_2 tl b3 36.5024f
c3_3 tl b3 36.5024f
c3_4 tl b3 36.5024f
c3_5 tl b3 36.5024f
c3_6 tl b3 36.5024f
c3_7 tl b3 36.5024f
c4_0 tl b4 36.5024f
c4_1 tl b4 36.5024f
c4_2 tl b4 36.5024f
c4_3 tl b4 36.5024f
c4_4 tl b4 36.5024f
c4_5 tl b4 36.5024f
c4_6 tl b4 36.5024f
c4_7 tl b4 36.5024f
c4_8 tl b4 36.5024f
c4_9 tl b4 36.5024f
c4_10 tl b4 36.5024f
c4_11 tl b4 36.5024f
c4_12 tl b4 36.5024f
c4_13 tl b4 36.5024f
c4_14 tl b4 36.5024f
c4_15 tl b4 36.5024f
c5_0 tl b5 36.5024f
c5_1 tl b5 36.5024f
c5_2 tl b5 36.5024f
c5_3 tl b5 36.5024f
c5_4 tl b5 36.5024f
c5_5 tl b5 36.5024f
c5_6 tl b5 36.5024f
c5_7 tl b5 36.5024f
c5_8 tl b5 36.5024f
c5_9 tl b5 36.5024f
c5_10 tl b5 36.5024f
c5_11 tl b5 36.5024f
c5_12 tl b5 36.5024f
c5_13 tl b5 36.5024f
c5_14 tl b5 36.5024f
c5_15 tl b5 36.5024f
c5_16 tl b5 36.5024f
c5_17 tl b5 36.5024f
c5_18 tl b5 36.5024f
c5_19 tl b5 36.5024f
c5_20 tl b5 36.5024f
c5_21 tl b5 36.5024f
c5_22 tl b5 36.5024f
c5_23 tl b5 36.5024f
c5_24 tl b5 36.5024f
c5_25 tl b5 36.5024f
c5_26 tl b5 36.5024f
c5_27 tl b5 36.5024f
c5_28 tl b5 36.5024f
c5_29 tl b5 36.5024f
c5_30 tl b5 36.5024f
c5_31 tl b5 36.5024f
* bridge, and the parasitic of tl that the decks replace
cbridge tl top 2318.8927f
cparasitic tl 0 20f
* each switch is a resistor in series with a voltage-controlled switch
rup0 vrefp nup0 54.79
sup0 nup0 b0 0 up0 low
rdn0 vrefn ndn0 54.79
sdn0 ndn0 b0 dn0 0 high
rin0 vin nin0 54.79
sin0 nin0 b0 sample 0 high
rup1 vrefp nup1 27.39
sup1 nup1 b1 0 up1 low
rdn1 vrefn ndn1 27.39
sdn1 ndn1 b1 dn1 0 high
rin1 vin nin1 27.39
sin1 nin1 b1 sample 0 high
rup2 vrefp nup2 13.7
sup2 nup2 b2 0 up2 low
rdn2 vrefn ndn2 13.7
sdn2 ndn2 b2 dn2 0 high
rin2 vin nin2 13.7
sin2 nin2 b2 sample 0 high
rup3 vrefp nup3 6.848
sup3 nup3 b3 0 up3 low
rdn3 vrefn ndn3 6.848
sdn3 ndn3 b3 dn3 0 high
rin3 vin nin3 6.848
sin3 nin3 b3 sample 0 high
rup4 vrefp nup4 3.423
sup4 nup4 b4 0 up4 low
rdn4 vrefn ndn4 3.423
sdn4 ndn4 b4 dn4 0 high
rin4 vin nin4 3.423
sin4 nin4 b4 sample 0 high
rup5 vrefp nup5 1.711
sup5 nup5 b5 0 up5 low
rdn5 vrefn ndn5 1.711
sdn5 ndn5 b5 dn5 0 high
rin5 vin nin5 1.711
sin5 nin5 b5 sample 0 high
rupr vrefp nupr 1.711
supr nupr br 0 upr low
rdnr vrefn ndnr 1.711
sdnr ndnr br dnr 0 high
rinr vin ninr 1.711
sinr ninr br sample 0 high
rup6 vrefp nup6 1.711
sup6 nup6 b6 0 up6 low
rdn6 vrefn ndn6 1.711
sdn6 ndn6 b6 dn6 0 high
rin6 vin nin6 1.711
sin6 nin6 b6 sample 0 high
rup7 vrefp nup7
sup7 nup7 b7 0 up7 low
rdn7 vrefn ndn7 0.8552
sdn7 ndn7 b7 dn7 0 high
rin7 vin nin7 0.8552
sin7 nin7 b7 sample 0 high
rup8 vrefp nup8 0.4271
sup8 nup8 b8 0 up8 low
rdn8 vrefn ndn8 0.4271
sdn8 ndn8 b8 dn8 0 high
rin8 vin nin8 0.4271
sin8 nin8 b8 sample 0 high
rup9 vrefp nup9 0.2131
sup9 nup9 b9 0 up9 low
rdn9 vrefn ndn9 0.2131
sdn9 ndn9 b9 dn9 0 high
rin9 vin nin9 0.2131
sin9 nin9 b9 sample 0 high
rup10 vrefp nup10 0.106
sup10 nup10 b10 0 up10 low
rdn10 vrefn ndn10 0.106
sdn10 ndn10 b10 dn10 0 high
rin10 vin nin10 0.106
sin10 nin10 b10 sample 0 high
rup11 vrefp nup11 0.05252
sup11 nup11 b11 0 up11 low
rdn11 vrefn ndn11 0.05252
sdn11 ndn11 b11 dn11 0 high
rin11 vin nin11 0.05252
sin11 nin11 b11 sample 0 high
rtop vcm ntop 0.02495
stop ntop top topsample 0 high
rtl vcm ntl 0.4302
stl ntl tl topsample 0 high
* high closes above half of 1.2 V, low below it
.model high sw vt=0.6 vh=0 ron=0.001 roff=1e+12
.model low sw vt=-0.6 vh=0 ron=0.001 roff=1e+12
.ends cdac12_split_ideal
