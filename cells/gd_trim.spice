.subckt gd_trim VDD VSS DP DN T0 T1 T2 T3 T4 T5 T6

* sign
xisn sign_bar T6 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static logic
xisp sign_bar T6 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for a mid-rail threshold
xibn sign_buffered sign_bar VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static logic
xibp sign_buffered sign_bar VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for a mid-rail threshold

* DP bit 0
xnap0 enable_bar_dp0 T0 series_dp0 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair at twice the inverter nmos
xnbp0 series_dp0 sign_bar VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair at twice the inverter nmos
xpap0 enable_bar_dp0 T0 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pair, static logic
xpbp0 enable_bar_dp0 sign_bar VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pair, static logic
xinp0 enable_dp0 enable_bar_dp0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, static logic
xipp0 enable_dp0 enable_bar_dp0 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for a mid-rail threshold
xsgp0 bottom_dp0 enable_dp0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one finger of 0.3 um per unit of weight, r_on about 4.7 kohm on 0.25 pF
xstnp0 bottom_dp0 enable_bar_dp0 DP VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same width, conducts at the low end of the pin range
xstpp0 bottom_dp0 enable_dp0 DP VDD sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same width, conducts at the high end of the pin range
xcp0_0 DP bottom_dp0 cap_cmim w=12.89u l=12.89u $ 12.89 um square, 0.25 pF less the switch junctions it sheds when active

* DP bit 1
xnap1 enable_bar_dp1 T1 series_dp1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbp1 series_dp1 sign_bar VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpap1 enable_bar_dp1 T1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbp1 enable_bar_dp1 sign_bar VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp1 enable_dp1 enable_bar_dp1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipp1 enable_dp1 enable_bar_dp1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgp1 bottom_dp1 enable_dp1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xstnp1 bottom_dp1 enable_bar_dp1 DP VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xstpp1 bottom_dp1 enable_dp1 DP VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcp1_0 DP bottom_dp1 cap_cmim w=12.89u l=12.89u
xcp1_1 DP bottom_dp1 cap_cmim w=12.89u l=12.89u

* DP bit 2
xnap2 enable_bar_dp2 T2 series_dp2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbp2 series_dp2 sign_bar VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpap2 enable_bar_dp2 T2 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbp2 enable_bar_dp2 sign_bar VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp2 enable_dp2 enable_bar_dp2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipp2 enable_dp2 enable_bar_dp2 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgp2 bottom_dp2 enable_dp2 VSS VSS sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xstnp2 bottom_dp2 enable_bar_dp2 DP VSS sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xstpp2 bottom_dp2 enable_dp2 DP VDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcp2_0 DP bottom_dp2 cap_cmim w=12.89u l=12.89u
xcp2_1 DP bottom_dp2 cap_cmim w=12.89u l=12.89u
xcp2_2 DP bottom_dp2 cap_cmim w=12.89u l=12.89u
xcp2_3 DP bottom_dp2 cap_cmim w=12.89u l=12.89u

* DP bit 3
xnap3 enable_bar_dp3 T3 series_dp3 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbp3 series_dp3 sign_bar VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpap3 enable_bar_dp3 T3 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbp3 enable_bar_dp3 sign_bar VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp3 enable_dp3 enable_bar_dp3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipp3 enable_dp3 enable_bar_dp3 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgp3 bottom_dp3 enable_dp3 VSS VSS sg13_hv_nmos w=2.4u l=0.45u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xstnp3 bottom_dp3 enable_bar_dp3 DP VSS sg13_hv_nmos w=2.4u l=0.45u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xstpp3 bottom_dp3 enable_dp3 DP VDD sg13_hv_pmos w=2.4u l=0.4u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcp3_0 DP bottom_dp3 cap_cmim w=12.89u l=12.89u
xcp3_1 DP bottom_dp3 cap_cmim w=12.89u l=12.89u
xcp3_2 DP bottom_dp3 cap_cmim w=12.89u l=12.89u
xcp3_3 DP bottom_dp3 cap_cmim w=12.89u l=12.89u
xcp3_4 DP bottom_dp3 cap_cmim w=12.89u l=12.89u
xcp3_5 DP bottom_dp3 cap_cmim w=12.89u l=12.89u
xcp3_6 DP bottom_dp3 cap_cmim w=12.89u l=12.89u
xcp3_7 DP bottom_dp3 cap_cmim w=12.89u l=12.89u

* DP bit 4
xnap4 enable_bar_dp4 T4 series_dp4 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbp4 series_dp4 sign_bar VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpap4 enable_bar_dp4 T4 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbp4 enable_bar_dp4 sign_bar VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp4 enable_dp4 enable_bar_dp4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipp4 enable_dp4 enable_bar_dp4 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgp4 bottom_dp4 enable_dp4 VSS VSS sg13_hv_nmos w=4.8u l=0.45u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xstnp4 bottom_dp4 enable_bar_dp4 DP VSS sg13_hv_nmos w=4.8u l=0.45u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xstpp4 bottom_dp4 enable_dp4 DP VDD sg13_hv_pmos w=4.8u l=0.4u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xcp4_0 DP bottom_dp4 cap_cmim w=12.89u l=12.89u
xcp4_1 DP bottom_dp4 cap_cmim w=12.89u l=12.89u
xcp4_2 DP bottom_dp4 cap_cmim w=12.89u l=12.89u
xcp4_3 DP bottom_dp4 cap_cmim w=12.89u l=12.89u
xcp4_4 DP bottom_dp4 cap_cmim w=12.89u l=12.89u
xcp4_5 DP bottom_dp4 cap_cmim w=12.89u l=12.89u
xcp4_6 DP bottom_dp4 cap_cmim w=12.89u l=12.89u
xcp4_7 DP bottom_dp4 cap_cmim w=12.89u l=12.89u
xcp4_8 DP bottom_dp4 cap_cmim w=12.89u l=12.89u
xcp4_9 DP bottom_dp4 cap_cmim w=12.89u l=12.89u
xcp4_10 DP bottom_dp4 cap_cmim w=12.89u l=12.89u
xcp4_11 DP bottom_dp4 cap_cmim w=12.89u l=12.89u
xcp4_12 DP bottom_dp4 cap_cmim w=12.89u l=12.89u
xcp4_13 DP bottom_dp4 cap_cmim w=12.89u l=12.89u
xcp4_14 DP bottom_dp4 cap_cmim w=12.89u l=12.89u
xcp4_15 DP bottom_dp4 cap_cmim w=12.89u l=12.89u

* DP bit 5
xnap5 enable_bar_dp5 T5 series_dp5 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbp5 series_dp5 sign_bar VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpap5 enable_bar_dp5 T5 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbp5 enable_bar_dp5 sign_bar VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp5 enable_dp5 enable_bar_dp5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipp5 enable_dp5 enable_bar_dp5 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgp5 bottom_dp5 enable_dp5 VSS VSS sg13_hv_nmos w=9.6u l=0.45u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xstnp5 bottom_dp5 enable_bar_dp5 DP VSS sg13_hv_nmos w=9.6u l=0.45u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xstpp5 bottom_dp5 enable_dp5 DP VDD sg13_hv_pmos w=9.6u l=0.4u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xcp5_0 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_1 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_2 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_3 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_4 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_5 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_6 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_7 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_8 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_9 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_10 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_11 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_12 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_13 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_14 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_15 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_16 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_17 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_18 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_19 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_20 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_21 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_22 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_23 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_24 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_25 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_26 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_27 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_28 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_29 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_30 DP bottom_dp5 cap_cmim w=12.89u l=12.89u
xcp5_31 DP bottom_dp5 cap_cmim w=12.89u l=12.89u

* DN bit 0
xnan0 enable_bar_dn0 T0 series_dn0 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn0 series_dn0 sign_buffered VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpan0 enable_bar_dn0 T0 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbn0 enable_bar_dn0 sign_buffered VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn0 enable_dn0 enable_bar_dn0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipn0 enable_dn0 enable_bar_dn0 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgn0 bottom_dn0 enable_dn0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstnn0 bottom_dn0 enable_bar_dn0 DN VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstpn0 bottom_dn0 enable_dn0 DN VDD sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcn0_0 DN bottom_dn0 cap_cmim w=12.89u l=12.89u

* DN bit 1
xnan1 enable_bar_dn1 T1 series_dn1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn1 series_dn1 sign_buffered VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpan1 enable_bar_dn1 T1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbn1 enable_bar_dn1 sign_buffered VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn1 enable_dn1 enable_bar_dn1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipn1 enable_dn1 enable_bar_dn1 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgn1 bottom_dn1 enable_dn1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xstnn1 bottom_dn1 enable_bar_dn1 DN VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xstpn1 bottom_dn1 enable_dn1 DN VDD sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcn1_0 DN bottom_dn1 cap_cmim w=12.89u l=12.89u
xcn1_1 DN bottom_dn1 cap_cmim w=12.89u l=12.89u

* DN bit 2
xnan2 enable_bar_dn2 T2 series_dn2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn2 series_dn2 sign_buffered VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpan2 enable_bar_dn2 T2 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbn2 enable_bar_dn2 sign_buffered VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn2 enable_dn2 enable_bar_dn2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipn2 enable_dn2 enable_bar_dn2 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgn2 bottom_dn2 enable_dn2 VSS VSS sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xstnn2 bottom_dn2 enable_bar_dn2 DN VSS sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xstpn2 bottom_dn2 enable_dn2 DN VDD sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcn2_0 DN bottom_dn2 cap_cmim w=12.89u l=12.89u
xcn2_1 DN bottom_dn2 cap_cmim w=12.89u l=12.89u
xcn2_2 DN bottom_dn2 cap_cmim w=12.89u l=12.89u
xcn2_3 DN bottom_dn2 cap_cmim w=12.89u l=12.89u

* DN bit 3
xnan3 enable_bar_dn3 T3 series_dn3 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn3 series_dn3 sign_buffered VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpan3 enable_bar_dn3 T3 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbn3 enable_bar_dn3 sign_buffered VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn3 enable_dn3 enable_bar_dn3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipn3 enable_dn3 enable_bar_dn3 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgn3 bottom_dn3 enable_dn3 VSS VSS sg13_hv_nmos w=2.4u l=0.45u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xstnn3 bottom_dn3 enable_bar_dn3 DN VSS sg13_hv_nmos w=2.4u l=0.45u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xstpn3 bottom_dn3 enable_dn3 DN VDD sg13_hv_pmos w=2.4u l=0.4u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcn3_0 DN bottom_dn3 cap_cmim w=12.89u l=12.89u
xcn3_1 DN bottom_dn3 cap_cmim w=12.89u l=12.89u
xcn3_2 DN bottom_dn3 cap_cmim w=12.89u l=12.89u
xcn3_3 DN bottom_dn3 cap_cmim w=12.89u l=12.89u
xcn3_4 DN bottom_dn3 cap_cmim w=12.89u l=12.89u
xcn3_5 DN bottom_dn3 cap_cmim w=12.89u l=12.89u
xcn3_6 DN bottom_dn3 cap_cmim w=12.89u l=12.89u
xcn3_7 DN bottom_dn3 cap_cmim w=12.89u l=12.89u

* DN bit 4
xnan4 enable_bar_dn4 T4 series_dn4 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn4 series_dn4 sign_buffered VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpan4 enable_bar_dn4 T4 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbn4 enable_bar_dn4 sign_buffered VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn4 enable_dn4 enable_bar_dn4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipn4 enable_dn4 enable_bar_dn4 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgn4 bottom_dn4 enable_dn4 VSS VSS sg13_hv_nmos w=4.8u l=0.45u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xstnn4 bottom_dn4 enable_bar_dn4 DN VSS sg13_hv_nmos w=4.8u l=0.45u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xstpn4 bottom_dn4 enable_dn4 DN VDD sg13_hv_pmos w=4.8u l=0.4u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xcn4_0 DN bottom_dn4 cap_cmim w=12.89u l=12.89u
xcn4_1 DN bottom_dn4 cap_cmim w=12.89u l=12.89u
xcn4_2 DN bottom_dn4 cap_cmim w=12.89u l=12.89u
xcn4_3 DN bottom_dn4 cap_cmim w=12.89u l=12.89u
xcn4_4 DN bottom_dn4 cap_cmim w=12.89u l=12.89u
xcn4_5 DN bottom_dn4 cap_cmim w=12.89u l=12.89u
xcn4_6 DN bottom_dn4 cap_cmim w=12.89u l=12.89u
xcn4_7 DN bottom_dn4 cap_cmim w=12.89u l=12.89u
xcn4_8 DN bottom_dn4 cap_cmim w=12.89u l=12.89u
xcn4_9 DN bottom_dn4 cap_cmim w=12.89u l=12.89u
xcn4_10 DN bottom_dn4 cap_cmim w=12.89u l=12.89u
xcn4_11 DN bottom_dn4 cap_cmim w=12.89u l=12.89u
xcn4_12 DN bottom_dn4 cap_cmim w=12.89u l=12.89u
xcn4_13 DN bottom_dn4 cap_cmim w=12.89u l=12.89u
xcn4_14 DN bottom_dn4 cap_cmim w=12.89u l=12.89u
xcn4_15 DN bottom_dn4 cap_cmim w=12.89u l=12.89u

* DN bit 5
xnan5 enable_bar_dn5 T5 series_dn5 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn5 series_dn5 sign_buffered VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpan5 enable_bar_dn5 T5 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbn5 enable_bar_dn5 sign_buffered VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinn5 enable_dn5 enable_bar_dn5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipn5 enable_dn5 enable_bar_dn5 VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgn5 bottom_dn5 enable_dn5 VSS VSS sg13_hv_nmos w=9.6u l=0.45u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xstnn5 bottom_dn5 enable_bar_dn5 DN VSS sg13_hv_nmos w=9.6u l=0.45u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xstpn5 bottom_dn5 enable_dn5 DN VDD sg13_hv_pmos w=9.6u l=0.4u as=3.264p ad=3.264p ps=19.88u pd=19.88u
xcn5_0 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_1 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_2 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_3 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_4 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_5 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_6 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_7 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_8 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_9 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_10 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_11 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_12 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_13 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_14 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_15 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_16 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_17 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_18 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_19 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_20 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_21 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_22 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_23 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_24 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_25 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_26 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_27 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_28 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_29 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_30 DN bottom_dn5 cap_cmim w=12.89u l=12.89u
xcn5_31 DN bottom_dn5 cap_cmim w=12.89u l=12.89u

.ends gd_trim
