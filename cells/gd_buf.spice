.subckt gd_buf VDD VSS EN IB INP INN OUT

* power-down
* EN low pulls IB to VDD, which turns off every pmos source and so every branch, and holds OUT at
* VSS so that the ADC input is defined.
xmeninvn enb EN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, drives only xmpdout
xmeninvp enb EN VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, drives only xmpdout
xmpdib IB EN VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, off it leaks ppm of the 5 uA diode; on it holds the pmos sources off
xmpdout OUT enb VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, empties 7 pF of output and ADC load in about 0.2 us; off it adds under 1 fF to OUT

* bias from the 5 uA sink on IB
xmpb IB IB VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA diode, one 10 um finger, the unit of the pmos sources
xmpbn vbn IB VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA into xmnb
xmnb vbn vbn VSS VSS sg13_hv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 5 uA unit of the folding sinks, vdsat about 0.3 V
xmpbc vcn IB VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA into xmnc
xmnc vcn vcn VSS VSS sg13_hv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak diode, sinks at least 125 mV above vdsat at 1.93 V input
xmnbp vcp vbn VSS VSS sg13_hv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 5 uA, same as xmnb
xmpc vcp vcp VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak diode, vcp 1.8 V below VDD keeps the top sources 0.16 V clear of vdsat

* input pair
xmt tail IB VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 20 uA tail, four units of xmpb, vdsat 0.2 V
xmi1 f1 INP tail tail sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ vsg 0.69 V at 1.93 V input at ss_cold, bulk on the source
xmi2 f2 INN tail tail sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ vsg 0.69 V at 1.93 V input at ss_cold, bulk on the source

* folding sinks and cascodes
xmn5 f1 vbn VSS VSS sg13_hv_nmos w=9u l=4u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u $ 15 uA, ratio 3 to xmnb, long and narrow for low noise
xmn6 f2 vbn VSS VSS sg13_hv_nmos w=9u l=4u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u $ 15 uA, ratio 3 to xmnb, long and narrow for low noise
xmn7 mir vcn f1 VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA cascode, vdsat 0.17 V
xmn8 OUT vcn f2 VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA cascode, in triode below about 0.8 V out, which only tracking from vrefl reaches

* output mirror, low-voltage cascode
xmp9 a1 mir VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA at vdsat 0.5 V, low gm adds little noise
xmp10 a2 mir VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA at vdsat 0.5 V, low gm adds little noise
xmp11 mir vcp a1 VDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA cascode, vdsat 0.17 V
xmp12 OUT vcp a2 VDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA cascode, vdsat 0.17 V

* load of its own
xcomp OUT VSS cap_cmim w=36.5u l=36.5u $ 2 pF keeps 60 deg with the ADC load disconnected
.ends gd_buf
