.subckt gd_trim VDD VSS DP DN T0 T1 T2 T3 T4 T5 T6

* sign
xisn t6b T6 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static logic
xisp t6b T6 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for a mid-rail threshold
xibn t6d t6b VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static logic
xibp t6d t6b VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for a mid-rail threshold

* DP bit 0
xnap0 enbp0 T0 xp0 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair at twice the inverter nmos
xnbp0 xp0 t6b VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair at twice the inverter nmos
xpap0 enbp0 T0 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pair, static logic
xpbp0 enbp0 t6b VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pair, static logic
xinp0 enp0 enbp0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static logic
xipp0 enp0 enbp0 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for a mid-rail threshold
xsgp0 botp0 enp0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one finger of 0.3 um per unit of weight, r_on about 4.7 kohm on 0.25 pF
xstnp0 botp0 enbp0 DP VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same width, conducts at the low end of the pin range
xstpp0 botp0 enp0 DP VDD sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same width, conducts at the high end of the pin range
xcp0_0 DP botp0 cap_cmim w=12.89u l=12.89u $ 12.89 um square, 0.25 pF less the switch junctions it sheds when active

* DP bit 1
xnap1 enbp1 T1 xp1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbp1 xp1 t6b VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpap1 enbp1 T1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbp1 enbp1 t6b VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp1 enp1 enbp1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipp1 enp1 enbp1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgp1 botp1 enp1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xstnp1 botp1 enbp1 DP VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xstpp1 botp1 enp1 DP VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcp1_0 DP botp1 cap_cmim w=12.89u l=12.89u
xcp1_1 DP botp1 cap_cmim w=12.89u l=12.89u

* DP bit 2
xnap2 enbp2 T2 xp2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbp2 xp2 t6b VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpap2 enbp2 T2 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbp2 enbp2 t6b VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp2 enp2 enbp2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipp2 enp2 enbp2 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgp2 botp2 enp2 VSS VSS sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xstnp2 botp2 enbp2 DP VSS sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xstpp2 botp2 enp2 DP VDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcp2_0 DP botp2 cap_cmim w=12.89u l=12.89u
xcp2_1 DP botp2 cap_cmim w=12.89u l=12.89u
xcp2_2 DP botp2 cap_cmim w=12.89u l=12.89u
xcp2_3 DP botp2 cap_cmim w=12.89u l=12.89u

* DP bit 3
xnap3 enbp3 T3 xp3 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbp3 xp3 t6b VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpap3 enbp3 T3 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbp3 enbp3 t6b VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp3 enp3 enbp3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipp3 enp3 enbp3 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgp3 botp3 enp3 VSS VSS sg13_hv_nmos w=2.4u l=0.45u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xstnp3 botp3 enbp3 DP VSS sg13_hv_nmos w=2.4u l=0.45u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xstpp3 botp3 enp3 DP VDD sg13_hv_pmos w=2.4u l=0.4u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcp3_0 DP botp3 cap_cmim w=12.89u l=12.89u
xcp3_1 DP botp3 cap_cmim w=12.89u l=12.89u
xcp3_2 DP botp3 cap_cmim w=12.89u l=12.89u
xcp3_3 DP botp3 cap_cmim w=12.89u l=12.89u
xcp3_4 DP botp3 cap_cmim w=12.89u l=12.89u
xcp3_5 DP botp3 cap_cmim w=12.89u l=12.89u
xcp3_6 DP botp3 cap_cmim w=12.89u l=12.89u
xcp3_7 DP botp3 cap_cmim w=12.89u l=12.89u

* DP bit 4
xnap4 enbp4 T4 xp4 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbp4 xp4 t6b VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpap4 enbp4 T4 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbp4 enbp4 t6b VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp4 enp4 enbp4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipp4 enp4 enbp4 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgp4 botp4 enp4 VSS VSS sg13_hv_nmos w=4.8u l=0.45u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xstnp4 botp4 enbp4 DP VSS sg13_hv_nmos w=4.8u l=0.45u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xstpp4 botp4 enp4 DP VDD sg13_hv_pmos w=4.8u l=0.4u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xcp4_0 DP botp4 cap_cmim w=12.89u l=12.89u
xcp4_1 DP botp4 cap_cmim w=12.89u l=12.89u
xcp4_2 DP botp4 cap_cmim w=12.89u l=12.89u
xcp4_3 DP botp4 cap_cmim w=12.89u l=12.89u
xcp4_4 DP botp4 cap_cmim w=12.89u l=12.89u
xcp4_5 DP botp4 cap_cmim w=12.89u l=12.89u
xcp4_6 DP botp4 cap_cmim w=12.89u l=12.89u
xcp4_7 DP botp4 cap_cmim w=12.89u l=12.89u
xcp4_8 DP botp4 cap_cmim w=12.89u l=12.89u
xcp4_9 DP botp4 cap_cmim w=12.89u l=12.89u
xcp4_10 DP botp4 cap_cmim w=12.89u l=12.89u
xcp4_11 DP botp4 cap_cmim w=12.89u l=12.89u
xcp4_12 DP botp4 cap_cmim w=12.89u l=12.89u
xcp4_13 DP botp4 cap_cmim w=12.89u l=12.89u
xcp4_14 DP botp4 cap_cmim w=12.89u l=12.89u
xcp4_15 DP botp4 cap_cmim w=12.89u l=12.89u

* DP bit 5
xnap5 enbp5 T5 xp5 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbp5 xp5 t6b VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpap5 enbp5 T5 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbp5 enbp5 t6b VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp5 enp5 enbp5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipp5 enp5 enbp5 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgp5 botp5 enp5 VSS VSS sg13_hv_nmos w=9.6u l=0.45u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xstnp5 botp5 enbp5 DP VSS sg13_hv_nmos w=9.6u l=0.45u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xstpp5 botp5 enp5 DP VDD sg13_hv_pmos w=9.6u l=0.4u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xcp5_0 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_1 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_2 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_3 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_4 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_5 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_6 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_7 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_8 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_9 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_10 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_11 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_12 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_13 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_14 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_15 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_16 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_17 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_18 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_19 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_20 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_21 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_22 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_23 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_24 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_25 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_26 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_27 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_28 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_29 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_30 DP botp5 cap_cmim w=12.89u l=12.89u
xcp5_31 DP botp5 cap_cmim w=12.89u l=12.89u

* DN bit 0
xnan0 enbn0 T0 xn0 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn0 xn0 t6d VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpan0 enbn0 T0 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbn0 enbn0 t6d VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn0 enn0 enbn0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipn0 enn0 enbn0 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgn0 botn0 enn0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstnn0 botn0 enbn0 DN VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstpn0 botn0 enn0 DN VDD sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcn0_0 DN botn0 cap_cmim w=12.89u l=12.89u

* DN bit 1
xnan1 enbn1 T1 xn1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn1 xn1 t6d VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpan1 enbn1 T1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbn1 enbn1 t6d VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn1 enn1 enbn1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipn1 enn1 enbn1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgn1 botn1 enn1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xstnn1 botn1 enbn1 DN VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xstpn1 botn1 enn1 DN VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcn1_0 DN botn1 cap_cmim w=12.89u l=12.89u
xcn1_1 DN botn1 cap_cmim w=12.89u l=12.89u

* DN bit 2
xnan2 enbn2 T2 xn2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn2 xn2 t6d VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpan2 enbn2 T2 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbn2 enbn2 t6d VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn2 enn2 enbn2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipn2 enn2 enbn2 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgn2 botn2 enn2 VSS VSS sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xstnn2 botn2 enbn2 DN VSS sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xstpn2 botn2 enn2 DN VDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcn2_0 DN botn2 cap_cmim w=12.89u l=12.89u
xcn2_1 DN botn2 cap_cmim w=12.89u l=12.89u
xcn2_2 DN botn2 cap_cmim w=12.89u l=12.89u
xcn2_3 DN botn2 cap_cmim w=12.89u l=12.89u

* DN bit 3
xnan3 enbn3 T3 xn3 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn3 xn3 t6d VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpan3 enbn3 T3 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbn3 enbn3 t6d VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn3 enn3 enbn3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipn3 enn3 enbn3 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgn3 botn3 enn3 VSS VSS sg13_hv_nmos w=2.4u l=0.45u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xstnn3 botn3 enbn3 DN VSS sg13_hv_nmos w=2.4u l=0.45u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xstpn3 botn3 enn3 DN VDD sg13_hv_pmos w=2.4u l=0.4u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcn3_0 DN botn3 cap_cmim w=12.89u l=12.89u
xcn3_1 DN botn3 cap_cmim w=12.89u l=12.89u
xcn3_2 DN botn3 cap_cmim w=12.89u l=12.89u
xcn3_3 DN botn3 cap_cmim w=12.89u l=12.89u
xcn3_4 DN botn3 cap_cmim w=12.89u l=12.89u
xcn3_5 DN botn3 cap_cmim w=12.89u l=12.89u
xcn3_6 DN botn3 cap_cmim w=12.89u l=12.89u
xcn3_7 DN botn3 cap_cmim w=12.89u l=12.89u

* DN bit 4
xnan4 enbn4 T4 xn4 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn4 xn4 t6d VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpan4 enbn4 T4 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbn4 enbn4 t6d VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn4 enn4 enbn4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipn4 enn4 enbn4 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgn4 botn4 enn4 VSS VSS sg13_hv_nmos w=4.8u l=0.45u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xstnn4 botn4 enbn4 DN VSS sg13_hv_nmos w=4.8u l=0.45u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xstpn4 botn4 enn4 DN VDD sg13_hv_pmos w=4.8u l=0.4u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xcn4_0 DN botn4 cap_cmim w=12.89u l=12.89u
xcn4_1 DN botn4 cap_cmim w=12.89u l=12.89u
xcn4_2 DN botn4 cap_cmim w=12.89u l=12.89u
xcn4_3 DN botn4 cap_cmim w=12.89u l=12.89u
xcn4_4 DN botn4 cap_cmim w=12.89u l=12.89u
xcn4_5 DN botn4 cap_cmim w=12.89u l=12.89u
xcn4_6 DN botn4 cap_cmim w=12.89u l=12.89u
xcn4_7 DN botn4 cap_cmim w=12.89u l=12.89u
xcn4_8 DN botn4 cap_cmim w=12.89u l=12.89u
xcn4_9 DN botn4 cap_cmim w=12.89u l=12.89u
xcn4_10 DN botn4 cap_cmim w=12.89u l=12.89u
xcn4_11 DN botn4 cap_cmim w=12.89u l=12.89u
xcn4_12 DN botn4 cap_cmim w=12.89u l=12.89u
xcn4_13 DN botn4 cap_cmim w=12.89u l=12.89u
xcn4_14 DN botn4 cap_cmim w=12.89u l=12.89u
xcn4_15 DN botn4 cap_cmim w=12.89u l=12.89u

* DN bit 5
xnan5 enbn5 T5 xn5 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn5 xn5 t6d VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpan5 enbn5 T5 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbn5 enbn5 t6d VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn5 enn5 enbn5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipn5 enn5 enbn5 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgn5 botn5 enn5 VSS VSS sg13_hv_nmos w=9.6u l=0.45u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xstnn5 botn5 enbn5 DN VSS sg13_hv_nmos w=9.6u l=0.45u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xstpn5 botn5 enn5 DN VDD sg13_hv_pmos w=9.6u l=0.4u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xcn5_0 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_1 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_2 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_3 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_4 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_5 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_6 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_7 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_8 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_9 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_10 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_11 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_12 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_13 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_14 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_15 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_16 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_17 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_18 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_19 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_20 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_21 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_22 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_23 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_24 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_25 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_26 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_27 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_28 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_29 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_30 DN botn5 cap_cmim w=12.89u l=12.89u
xcn5_31 DN botn5 cap_cmim w=12.89u l=12.89u

.ends gd_trim
