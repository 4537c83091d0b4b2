* srx_core: cross-coupled NMOS pair, switched MIM bank, tail DAC
.subckt srx_core OUTP OUTN TAIL B3 B2 B1 B0 DP DG4 DG3 DG2 DG1 DG0 VBD VSS

* pair
* Narrow and short for about 0.25 V of overdrive at critical. A code just past critical settles
* near V_ov sqrt(32 e / 3), so a wide pair in moderate inversion left codes that grow fast enough
* to pass 100 mV in 1 us settling below it.
xmp OUTP OUTN TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmn OUTN OUTP TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* gate capacitance of the tank
* Source and drain go to TAIL, not VSS, to keep the oxide under 1.32 V at full swing. Its oxide
* corner runs against the MIM's, which holds the band over the cap corners.
xcgp TAIL OUTP TAIL VSS sg13_lv_nmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
xcgn TAIL OUTN TAIL VSS sg13_lv_nmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* fixed MIM
xcfix OUTP OUTN cap_cmim w=17.2u l=17.2u


* bank bit 3
* Each bit is 2^k unit MIMs a side, 48 fF each, and one switch of 2^k 8u fingers (76 ohm a unit,
* unit Q near 35). The pull-downs hold a bit's nodes at VSS only while it is on, so an off bit
* floats at DC.
xcb3p0 OUTP bank3p cap_cmim w=5.7u l=5.7u
xcb3p1 OUTP bank3p cap_cmim w=5.7u l=5.7u
xcb3p2 OUTP bank3p cap_cmim w=5.7u l=5.7u
xcb3p3 OUTP bank3p cap_cmim w=5.7u l=5.7u
xcb3p4 OUTP bank3p cap_cmim w=5.7u l=5.7u
xcb3p5 OUTP bank3p cap_cmim w=5.7u l=5.7u
xcb3p6 OUTP bank3p cap_cmim w=5.7u l=5.7u
xcb3p7 OUTP bank3p cap_cmim w=5.7u l=5.7u
xcb3n0 OUTN bank3n cap_cmim w=5.7u l=5.7u
xcb3n1 OUTN bank3n cap_cmim w=5.7u l=5.7u
xcb3n2 OUTN bank3n cap_cmim w=5.7u l=5.7u
xcb3n3 OUTN bank3n cap_cmim w=5.7u l=5.7u
xcb3n4 OUTN bank3n cap_cmim w=5.7u l=5.7u
xcb3n5 OUTN bank3n cap_cmim w=5.7u l=5.7u
xcb3n6 OUTN bank3n cap_cmim w=5.7u l=5.7u
xcb3n7 OUTN bank3n cap_cmim w=5.7u l=5.7u
xsb3 bank3p B3 bank3n VSS sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xpb3p bank3p B3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpb3n bank3n B3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bank bit 2
xcb2p0 OUTP bank2p cap_cmim w=5.7u l=5.7u
xcb2p1 OUTP bank2p cap_cmim w=5.7u l=5.7u
xcb2p2 OUTP bank2p cap_cmim w=5.7u l=5.7u
xcb2p3 OUTP bank2p cap_cmim w=5.7u l=5.7u
xcb2n0 OUTN bank2n cap_cmim w=5.7u l=5.7u
xcb2n1 OUTN bank2n cap_cmim w=5.7u l=5.7u
xcb2n2 OUTN bank2n cap_cmim w=5.7u l=5.7u
xcb2n3 OUTN bank2n cap_cmim w=5.7u l=5.7u
xsb2 bank2p B2 bank2n VSS sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xpb2p bank2p B2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb2n bank2n B2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bank bit 1
xcb1p0 OUTP bank1p cap_cmim w=5.7u l=5.7u
xcb1p1 OUTP bank1p cap_cmim w=5.7u l=5.7u
xcb1n0 OUTN bank1n cap_cmim w=5.7u l=5.7u
xcb1n1 OUTN bank1n cap_cmim w=5.7u l=5.7u
xsb1 bank1p B1 bank1n VSS sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xpb1p bank1p B1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb1n bank1n B1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bank bit 0
xcb0p0 OUTP bank0p cap_cmim w=5.7u l=5.7u
xcb0n0 OUTN bank0n cap_cmim w=5.7u l=5.7u
xsb0 bank0p B0 bank0n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb0p bank0p B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb0n bank0n B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DAC
* One source instance a bit with m = 2^k. The kit divides each mismatch draw by sqrt(m w l), so a
* bit spreads as its 2^k units would, and no two bits share a draw. Units are 6u x 1u (6 um2 for
* DNL) and mirror the VBD diode in srx_bias. Switches are 2u a unit, 66 mV at ss_cold with TAIL at
* 0.31 V, where a unit still gives 97% of its current.
xsp TAIL DP dacp VSS sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xdp dacp VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 m=10 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ pedestal, ten units
xsg4 TAIL DG4 dac4 VSS sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xdg4 dac4 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 m=16 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg3 TAIL DG3 dac3 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xdg3 dac3 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 m=8 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg2 TAIL DG2 dac2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xdg2 dac2 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 m=4 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg1 TAIL DG1 dac1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdg1 dac1 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg0 TAIL DG0 dac0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg0 dac0 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends srx_core
