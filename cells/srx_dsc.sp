* srx_dsc: differential to single-ended tank buffer
.subckt srx_dsc OUTP OUTN RFO VBS VDD VSS

* coupling caps, about 10x the input gate
xcp OUTP gp cap_cmim w=8u l=8u
xcn OUTN gn cap_cmim w=8u l=8u

* gate bias at 0.7 VDD, 8 uA, so the tail keeps its headroom at ss_cold
* The resistors are drawn as bent rppd, l a stripe; b bends keep 42u, 98u and 40u of body.
xrb1 VDD vb VSS rppd w=0.5u l=20.64u b=1
xrb2 vb VSS VSS rppd w=0.5u l=15.73u b=5
xcb vb VSS cap_cmim w=10u l=10u
xrgp vb gp VSS rppd w=0.5u l=19.64u b=1
xrgn vb gn VSS rppd w=0.5u l=19.64u b=1

* input pair, 75 uA a side near weak inversion for gm at low current
* Two units a side, each two 2.5u fingers on one shared drain and its own instance with its own mismatch
* draw, drawn d A B B A d. Shared drains halve the diffusion on d1 and RFO. 2.5u rather than 2u fingers add
* 6% of gain at ss_cold, where the pair leaves weak inversion, and 2% at tt (balance bench, extracted netlist
* with the sizes varied).
xm1a d1 gp src VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xm1b d1 gp src VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xm2a RFO gn src VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xm2b RFO gn src VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmd1 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmd2 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* mirror load, 6u a side: d1's pole sits near the carrier, and a narrower mirror moves it up
* RFO still sits 0.27 V over src at ss_cold (balance bench, extracted). Units in the pair's pattern and form,
* inside their own NWell with ntap ties at both ends.
xm3a d1 d1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xm3b d1 d1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xm4a RFO d1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xm4b RFO d1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmd3 VDD VDD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmd4 VDD VDD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* tail, 15 times the VBS diode (2u/1u at 10 uA)
xm5 src VBS VSS VSS sg13_lv_nmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
.ends srx_dsc
