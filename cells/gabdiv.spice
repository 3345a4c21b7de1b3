* gabdiv top cell
.subckt gabdiv VDD VSS VREFH VREFL CREF DP DN S1 S2 S3 S4 S5 SHT_P SHT_N SHB_P SHB_N
+ T0 T1 T2 T3 T4 T5 T6 OUTP OUTN EN

* bias
xbias VDD VSS EN ibp ibn gd_bias

* switch network
xsw VDD VSS VREFH VREFL CREF DP DN S1 S2 S3 S4 S5 gd_switches

* sample-and-hold
xshp VDD VSS DP holdp SHT_P SHB_P gd_sh
xshn VDD VSS DN holdn SHT_N SHB_N gd_sh

* output buffers as followers
xbufp VDD VSS EN ibp holdp OUTP OUTP gd_buf
xbufn VDD VSS EN ibn holdn OUTN OUTN gd_buf

* trim
xtrim VDD VSS DP DN T0 T1 T2 T3 T4 T5 T6 gd_trim

* pad protection, 2 kV HBM diodes to each rail
xesdp_vrefh VDD VREFH VSS diodevdd_2kv
xesdn_vrefh VDD VREFH VSS diodevss_2kv
xesdp_vrefl VDD VREFL VSS diodevdd_2kv
xesdn_vrefl VDD VREFL VSS diodevss_2kv
xesdp_cref VDD CREF VSS diodevdd_2kv
xesdn_cref VDD CREF VSS diodevss_2kv
xesdp_dp VDD DP VSS diodevdd_2kv
xesdn_dp VDD DP VSS diodevss_2kv
xesdp_dn VDD DN VSS diodevdd_2kv
xesdn_dn VDD DN VSS diodevss_2kv

* CREF snubber
* With S2 and S4 open, the CREF pin's 0.31 pF and the reference capacitor's 1 nH lead ring at 9 GHz,
* damped only by the capacitor's 0.1 ohm, so every opening rang for tens of ns into VDD through the
* pad diode. The snubber takes the tank's q from about 570 to about 1.
xsnub_r CREF cref_snub VSS rppd w=4u l=0.5u b=0 $ about 50 ohm with its heads, sqrt(L / C) of the damped tank
xsnub_c cref_snub VSS cap_cmim w=25.8u l=25.8u $ 1 pF, three times the pin

* pad estimates, 80 um pad on top metal over the substrate
xcpad_vdd VDD VSS cparasitic c=120f
xcpad_vrefh VREFH VSS cparasitic c=120f
xcpad_vrefl VREFL VSS cparasitic c=120f
xcpad_cref CREF VSS cparasitic c=120f
xcpad_dp DP VSS cparasitic c=120f
xcpad_dn DN VSS cparasitic c=120f

* wire estimates, pad to core and between blocks
* the wiring inside every block comes from its extracted layout
xcw_vdd VDD VSS cparasitic c=60f
xcw_vrefh VREFH VSS cparasitic c=60f
xcw_vrefl VREFL VSS cparasitic c=60f
xcw_cref CREF VSS cparasitic c=60f
xcw_dp DP VSS cparasitic c=70f
xcw_dn DN VSS cparasitic c=70f
xcw_holdp holdp VSS cparasitic c=10f
xcw_holdn holdn VSS cparasitic c=10f
xcw_outp OUTP VSS cparasitic c=60f
xcw_outn OUTN VSS cparasitic c=60f
xcw_ibp ibp VSS cparasitic c=30f
xcw_ibn ibn VSS cparasitic c=30f
.ends gabdiv
