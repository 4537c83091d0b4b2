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
* Four 2u fingers a side, each its own instance with its own mismatch draw, drawn d A B B A B A A B d.
xm1a d1 gp src VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1b d1 gp src VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1c d1 gp src VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1d d1 gp src VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2a RFO gn src VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2b RFO gn src VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2c RFO gn src VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2d RFO gn src VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror load, wide so RFO sits high enough for the detector
* Four 3u fingers a side in the pair's pattern, inside its own NWell with ntap ties at both ends.
xm3a d1 d1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm3b d1 d1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm3c d1 d1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm3d d1 d1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm4a RFO d1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm4b RFO d1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm4c RFO d1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm4d RFO d1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd3 VDD VDD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd4 VDD VDD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* tail, 15 times the VBS diode (2u/1u at 10 uA)
xm5 src VBS VSS VSS sg13_lv_nmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
.ends srx_dsc
