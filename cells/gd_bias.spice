.subckt gd_bias VDD VSS EN IBP IBN

* power-down
* EN low holds the nmos gates at VSS and the mirror gates at VDD, so the core and every sink carry
* no current, cuts the start-up pull-up and holds su low. EN rising releases them, and the start-up
* fires from that edge.
xmeninvn enb EN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, drives only the gates below
xmeninvp enb EN VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, drives only the gates below
xmpdng ng enb VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, off it leaks ppm of the 2.3 uA branch; on it empties the gates within 0.1 us
xmpdpg pg EN VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, off it leaks ppm of the 2.3 uA branch; on it holds the mirror off
xmpdsu su enb VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds xmstart off while the pull-up is cut, so pg is not pulled against xmpdpg

* beta multiplier core, nmos units of 4/2 um in one common-centroid row about xm1
xm1 ng ng VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2.3 uA branch, long so the outputs at twice its width track it
xm2a pg ng nr VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one of four units, ratio 4 sets the vgs difference across the resistor
xm2b pg ng nr VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one of four units, ratio 4 sets the vgs difference across the resistor
xm2c pg ng nr VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one of four units, ratio 4 sets the vgs difference across the resistor
xm2d pg ng nr VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one of four units, ratio 4 sets the vgs difference across the resistor
xm3 pg pg VDD VDD sg13_hv_pmos w=4u l=2u ng=2 as=0.76p ad=1.36p ps=4.76u pd=9.36u $ 1:1 mirror, long for supply rejection, outer fingers of the abba row
xm4 ng pg VDD VDD sg13_hv_pmos w=4u l=2u ng=2 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ 1:1 mirror, long for supply rejection, inner fingers of the abba row

* resistor, six equal straight segments in series
xr1 nr r1 VSS rppd w=0.5u l=11.7u b=0 $ 6 segments, about 37 kohm in all for 5 uA at the outputs
xr2 r1 r2 VSS rppd w=0.5u l=11.7u b=0 $ 6 segments, about 37 kohm in all for 5 uA at the outputs
xr3 r2 r3 VSS rppd w=0.5u l=11.7u b=0 $ 6 segments, about 37 kohm in all for 5 uA at the outputs
xr4 r3 r4 VSS rppd w=0.5u l=11.7u b=0 $ 6 segments, about 37 kohm in all for 5 uA at the outputs
xr5 r4 r5 VSS rppd w=0.5u l=11.7u b=0 $ 6 segments, about 37 kohm in all for 5 uA at the outputs
xr6 r5 VSS VSS rppd w=0.5u l=11.7u b=0 $ 6 segments, about 37 kohm in all for 5 uA at the outputs

* start-up
* The pull-up keeps su high while the core carries no current, and xmstart then pulls pg
* low. Once the core runs, xmsense holds su near VSS, so start-up does not depend on the
* supply edge rate.
xmpu su enb VDD VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 0.75 uA standing current while EN is high, cut by enb while EN is low
xmsensea su ng VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units sink about 5 uA when running, so su sits near 10 mV
xmsenseb su ng VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units sink about 5 uA when running, so su sits near 10 mV
xmstart pg su VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, opens the mirror, off once su is low

* buffer bias sinks
xmopa IBP ng VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units give 5 uA, ratio 2 to xm1
xmopb IBP ng VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units give 5 uA, ratio 2 to xm1
xmona IBN ng VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units give 5 uA, ratio 2 to xm1
xmonb IBN ng VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units give 5 uA, ratio 2 to xm1
.ends gd_bias
