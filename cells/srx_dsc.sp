* srx_dsc: differential to single-ended tank buffer
.subckt srx_dsc OUTP OUTN RFO VBS VDD VSS

* coupling caps, about 10x the input gate
xcp OUTP gp cap_cmim w=8u l=8u
xcn OUTN gn cap_cmim w=8u l=8u

* gate bias at 0.7 VDD, 8 uA, so the tail keeps its headroom at ss_cold
xrb1 VDD vb VSS rppd w=0.5u l=42u b=0
xrb2 vb VSS VSS rppd w=0.5u l=98u b=0
xcb vb VSS cap_cmim w=10u l=10u
xrgp vb gp VSS rppd w=0.5u l=40u b=0
xrgn vb gn VSS rppd w=0.5u l=40u b=0

* input pair, 75 uA a side near weak inversion for gm at low current
xm1 d1 gp src VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm2 RFO gn src VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* mirror load, wide so RFO sits high enough for the detector
xm3 d1 d1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xm4 RFO d1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* tail, 15 times the VBS diode (2u/1u at 10 uA)
xm5 src VBS VSS VSS sg13_lv_nmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

xw1 RFO VSS cparasitic c=5f
xw2 src VSS cparasitic c=3f
.ends srx_dsc
