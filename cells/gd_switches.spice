.subckt gd_switches VDD VSS VREFH VREFL CREF DP DN S1 S2 S3 S4 S5

* s1, vrefh to cref
xdrive1_n gate_p1 S1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ edges under 1 ns at ss_cold into the S1 pmos
xdrive1_p gate_p1 S1 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ edges under 1 ns at ss_cold into the S1 pmos
xbuffer1_n gate_n1 gate_p1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the drive inverter
xbuffer1_p gate_n1 gate_p1 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the drive inverter
xs1_p CREF gate_p1 VREFH VDD sg13_hv_pmos w=24u l=0.4u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ r_on 373 ohm at 2.5 V, ss at 70 C
xs1_n CREF gate_n1 VREFH VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ helps only while cref is far below vrefh
xdummy1_p CREF gate_n1 CREF VDD sg13_hv_pmos w=12u l=0.4u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ half-size dummy on cref
xdummy1_n CREF gate_p1 CREF VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half-size dummy on cref

* s2, cref to dp
xdrive2_n gate_p2 S2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive2_p gate_p2 S2 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuffer2_n gate_n2 gate_p2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuffer2_p gate_n2 gate_p2 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2_p DP gate_p2 CREF VDD sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ r_on 514 ohm at 1.95 V, ss at 70 C, narrow for the closing charge
xs2_n DP gate_n2 CREF VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ closing charge costs 0.08 mV of tracking, less than a smaller nmos

* s4, cref to dn
xdrive4_n gate_p4 S4 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive4_p gate_p4 S4 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuffer4_n gate_n4 gate_p4 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuffer4_p gate_n4 gate_p4 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs4_p DN gate_p4 CREF VDD sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ r_on 514 ohm at 1.95 V, ss at 70 C, narrow for the closing charge
xs4_n DN gate_n4 CREF VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ closing charge costs 0.08 mV of tracking, less than a smaller nmos

* s3, vrefl to dp
xdrive3_n gate_p3 S3 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive3_p gate_p3 S3 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuffer3_n gate_n3 gate_p3 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuffer3_p gate_n3 gate_p3 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3_n DP gate_n3 VREFL VSS sg13_hv_nmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ r_on 327 ohm at 0.5 V, ff_hot
xs3_p DP gate_p3 VREFL VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ helps only while the pin is far above vrefl
xdummy3_n DP gate_p3 DP VSS sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half-size dummy on dp
xdummy3_p DP gate_n3 DP VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half-size dummy on dp

* s5, vrefl to dn
xdrive5_n gate_p5 S5 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive5_p gate_p5 S5 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuffer5_n gate_n5 gate_p5 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuffer5_p gate_n5 gate_p5 VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs5_n DN gate_n5 VREFL VSS sg13_hv_nmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ r_on 327 ohm at 0.5 V, ff_hot
xs5_p DN gate_p5 VREFL VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ helps only while the pin is far above vrefl
xdummy5_n DN gate_p5 DN VSS sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half-size dummy on dn
xdummy5_p DN gate_n5 DN VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half-size dummy on dn

.ends gd_switches
