.subckt gd_bias VDD VSS IBP IBN

* beta multiplier core
xm1 ng ng VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2.3 uA branch, long so the outputs at twice its width track it
xm2 pg ng nr VSS sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 4 fingers of xm1, ratio 4 sets the vgs difference across xr
xm3 pg pg VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1 mirror, long for supply rejection
xm4 ng pg VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1 mirror, long for supply rejection
xr nr VSS VSS rppd w=0.5u l=11.5u b=5 $ 6 segments of 11.5 um, about 37 kohm for 5 uA at the outputs

* start-up
* The pull-up keeps su high while the core carries no current, and xmstart then pulls pg
* low. Once the core runs, xmsense holds su near VSS, so start-up does not depend on the
* supply edge rate.
xmpu su VSS VDD VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 0.75 uA standing current
xmsense su ng VSS VSS sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ sinks about 5 uA when running, so su sits near 10 mV
xmstart pg su VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, opens the mirror, off once su is low

* buffer bias sinks
xmop IBP ng VSS VSS sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 5 uA, ratio 2 to xm1
xmon IBN ng VSS VSS sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 5 uA, ratio 2 to xm1
.ends gd_bias
