.subckt gd_sh VDD VSS IN HOLD SHT SHB

* hold capacitor and bottom-plate switch
xch HOLD bottom cap_cmim w=57.7u l=57.7u $ 5.0 pF, 4.5 pF at cap bcs keeps kT/C under 33 uV at 70 C
xmb bottom SHB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 500 ohm in series with the TG, charge fixed by the grounded plate

* track switch
xmn IN track_gate_n HOLD VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ wp/wn of 0.67 held the step flattest with a 30 fF load, spread 0.08 mV with the follower
xmp IN track_gate_p HOLD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ with the nmos, r_on under 4 kohm, tau under 25 ns on C_H

* local drivers
xian track_gate_p SHT VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, the TG gates are a few fF
xiap track_gate_p SHT VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for even edges
xibn track_gate_n track_gate_p VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, the TG gates are a few fF
xibp track_gate_n track_gate_p VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for even edges

.ends gd_sh
