* test case: the switches of cdac10 as cacmatch place draws them, without the units
.subckt cdac10 TOPP TOPN VINP VINN VREFP VREFN VCM SAMPLE SAMPLE_B TOPSAMPLE UPP<9> UPP<8> UPP<7> UPP<6> UPP<5> UPP<4> UPP<3> UPP<2> UPP<1> UPP<0> UPN<9> UPN<8> UPN<7> UPN<6> UPN<5> UPN<4> UPN<3> UPN<2> UPN<1> UPN<0> DNP<9> DNP<8> DNP<7> DNP<6> DNP<5> DNP<4> DNP<3> DNP<2> DNP<1> DNP<0> DNN<9> DNN<8> DNN<7> DNN<6> DNN<5> DNN<4> DNN<3> DNN<2> DNN<1> DNN<0> UPPT DNPT UPNT DNNT VDD VSS
XMUPP0 BP<0> UPP<0> VREFP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMDNP0 BP<0> DNP<0> VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNP0 BP<0> SAMPLE VINP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINPP0 BP<0> SAMPLE_B VINP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMUPP1 BP<1> UPP<1> VREFP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMDNP1 BP<1> DNP<1> VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNP1 BP<1> SAMPLE VINP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINPP1 BP<1> SAMPLE_B VINP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMUPP2 BP<2> UPP<2> VREFP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMDNP2 BP<2> DNP<2> VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNP2 BP<2> SAMPLE VINP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINPP2 BP<2> SAMPLE_B VINP VDD sg13_lv_pmos w=0.19u l=0.13u ng=1
XMUPP3 BP<3> UPP<3> VREFP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMDNP3 BP<3> DNP<3> VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNP3 BP<3> SAMPLE VINP VSS sg13_lv_nmos w=0.21u l=0.13u ng=1
XMINPP3 BP<3> SAMPLE_B VINP VDD sg13_lv_pmos w=0.38u l=0.13u ng=1
XMUPP4 BP<4> UPP<4> VREFP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMDNP4 BP<4> DNP<4> VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNP4 BP<4> SAMPLE VINP VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMINPP4 BP<4> SAMPLE_B VINP VDD sg13_lv_pmos w=0.76u l=0.13u ng=1
XMUPP5 BP<5> UPP<5> VREFP VDD sg13_lv_pmos w=0.23u l=0.13u ng=1
XMDNP5 BP<5> DNP<5> VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNP5 BP<5> SAMPLE VINP VSS sg13_lv_nmos w=0.84u l=0.13u ng=1
XMINPP5 BP<5> SAMPLE_B VINP VDD sg13_lv_pmos w=1.51u l=0.13u ng=1
XMUPP6 BP<6> UPP<6> VREFP VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMDNP6 BP<6> DNP<6> VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNP6 BP<6> SAMPLE VINP VSS sg13_lv_nmos w=1.67u l=0.13u ng=1
XMINPP6 BP<6> SAMPLE_B VINP VDD sg13_lv_pmos w=3.01u l=0.13u ng=1
XMUPP7 BP<7> UPP<7> VREFP VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XMDNP7 BP<7> DNP<7> VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMINNP7 BP<7> SAMPLE VINP VSS sg13_lv_nmos w=3.33u l=0.13u ng=1
XMINPP7 BP<7> SAMPLE_B VINP VDD sg13_lv_pmos w=6.02u l=0.13u ng=2
XMUPP8 BP<8> UPP<8> VREFP VDD sg13_lv_pmos w=1.79u l=0.13u ng=1
XMDNP8 BP<8> DNP<8> VREFN VSS sg13_lv_nmos w=0.59u l=0.13u ng=1
XMINNP8 BP<8> SAMPLE VINP VSS sg13_lv_nmos w=6.66u l=0.13u ng=2
XMINPP8 BP<8> SAMPLE_B VINP VDD sg13_lv_pmos w=12.04u l=0.13u ng=4
XMUPP9 BP<9> UPP<9> VREFP VDD sg13_lv_pmos w=3.57u l=0.13u ng=1
XMDNP9 BP<9> DNP<9> VREFN VSS sg13_lv_nmos w=1.17u l=0.13u ng=1
XMINNP9 BP<9> SAMPLE VINP VSS sg13_lv_nmos w=13.32u l=0.13u ng=4
XMINPP9 BP<9> SAMPLE_B VINP VDD sg13_lv_pmos w=24.08u l=0.13u ng=7
XMUPPT BPT UPPT VREFP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMDNPT BPT DNPT VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNPT BPT SAMPLE VINP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINPPT BPT SAMPLE_B VINP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMTOPP TOPP TOPSAMPLE VCM VSS sg13_lv_nmos w=20.82u l=0.13u ng=6
XMUPN0 BN<0> UPN<0> VREFP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMDNN0 BN<0> DNN<0> VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNN0 BN<0> SAMPLE VINN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINPN0 BN<0> SAMPLE_B VINN VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMUPN1 BN<1> UPN<1> VREFP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMDNN1 BN<1> DNN<1> VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNN1 BN<1> SAMPLE VINN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINPN1 BN<1> SAMPLE_B VINN VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMUPN2 BN<2> UPN<2> VREFP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMDNN2 BN<2> DNN<2> VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNN2 BN<2> SAMPLE VINN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINPN2 BN<2> SAMPLE_B VINN VDD sg13_lv_pmos w=0.19u l=0.13u ng=1
XMUPN3 BN<3> UPN<3> VREFP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMDNN3 BN<3> DNN<3> VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNN3 BN<3> SAMPLE VINN VSS sg13_lv_nmos w=0.21u l=0.13u ng=1
XMINPN3 BN<3> SAMPLE_B VINN VDD sg13_lv_pmos w=0.38u l=0.13u ng=1
XMUPN4 BN<4> UPN<4> VREFP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMDNN4 BN<4> DNN<4> VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNN4 BN<4> SAMPLE VINN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMINPN4 BN<4> SAMPLE_B VINN VDD sg13_lv_pmos w=0.76u l=0.13u ng=1
XMUPN5 BN<5> UPN<5> VREFP VDD sg13_lv_pmos w=0.23u l=0.13u ng=1
XMDNN5 BN<5> DNN<5> VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNN5 BN<5> SAMPLE VINN VSS sg13_lv_nmos w=0.84u l=0.13u ng=1
XMINPN5 BN<5> SAMPLE_B VINN VDD sg13_lv_pmos w=1.51u l=0.13u ng=1
XMUPN6 BN<6> UPN<6> VREFP VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMDNN6 BN<6> DNN<6> VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNN6 BN<6> SAMPLE VINN VSS sg13_lv_nmos w=1.67u l=0.13u ng=1
XMINPN6 BN<6> SAMPLE_B VINN VDD sg13_lv_pmos w=3.01u l=0.13u ng=1
XMUPN7 BN<7> UPN<7> VREFP VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XMDNN7 BN<7> DNN<7> VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMINNN7 BN<7> SAMPLE VINN VSS sg13_lv_nmos w=3.33u l=0.13u ng=1
XMINPN7 BN<7> SAMPLE_B VINN VDD sg13_lv_pmos w=6.02u l=0.13u ng=2
XMUPN8 BN<8> UPN<8> VREFP VDD sg13_lv_pmos w=1.79u l=0.13u ng=1
XMDNN8 BN<8> DNN<8> VREFN VSS sg13_lv_nmos w=0.59u l=0.13u ng=1
XMINNN8 BN<8> SAMPLE VINN VSS sg13_lv_nmos w=6.66u l=0.13u ng=2
XMINPN8 BN<8> SAMPLE_B VINN VDD sg13_lv_pmos w=12.04u l=0.13u ng=4
XMUPN9 BN<9> UPN<9> VREFP VDD sg13_lv_pmos w=3.57u l=0.13u ng=1
XMDNN9 BN<9> DNN<9> VREFN VSS sg13_lv_nmos w=1.17u l=0.13u ng=1
XMINNN9 BN<9> SAMPLE VINN VSS sg13_lv_nmos w=13.32u l=0.13u ng=4
XMINPN9 BN<9> SAMPLE_B VINN VDD sg13_lv_pmos w=24.08u l=0.13u ng=7
XMUPNT BNT UPNT VREFP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMDNNT BNT DNNT VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINNNT BNT SAMPLE VINN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINPNT BNT SAMPLE_B VINN VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMTOPN TOPN TOPSAMPLE VCM VSS sg13_lv_nmos w=20.82u l=0.13u ng=6
.ends cdac10
