* srx_core: cross-coupled NMOS pair, switched MIM bank, tail DAC (written by tools/core_netlist.py)
.subckt srx_core OUTP OUTN TAIL B3 B2 B1 B0 DP DG4 DG3 DG2 DG1 DG0 VBD VSS

* pair
xmp OUTP OUTN TAIL VSS sg13_lv_nmos w=48u l=0.3u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u $ wide, so gm/Id moves little with temperature
xmn OUTN OUTP TAIL VSS sg13_lv_nmos w=48u l=0.3u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u

* gate capacitance of the tank
* Source and drain go to TAIL, not VSS, to keep the oxide under 1.32 V at full swing.
* Against the MIM this holds the band over the cap and oxide corners.
xcgp TAIL OUTP TAIL VSS sg13_lv_nmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ oxide corner offsets the MIM
xcgn TAIL OUTN TAIL VSS sg13_lv_nmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* fixed MIM
xcfix OUTP OUTN cap_cmim w=17.4u l=17.4u

* wiring
xwp OUTP VSS cparasitic c=25f
xwn OUTN VSS cparasitic c=25f
xwt TAIL VSS cparasitic c=20f

* bank bit 3
* Off units float at DC. Only the off pull-downs hold their nodes.
xcb3_0p OUTP bank3_0p cap_cmim w=5.7u l=5.7u
xcb3_0n OUTN bank3_0n cap_cmim w=5.7u l=5.7u
xsb3_0 bank3_0p B3 bank3_0n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 76 ohm on, unit Q near 35
xpb3_0p bank3_0p B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb3_0n bank3_0n B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb3_1p OUTP bank3_1p cap_cmim w=5.7u l=5.7u
xcb3_1n OUTN bank3_1n cap_cmim w=5.7u l=5.7u
xsb3_1 bank3_1p B3 bank3_1n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb3_1p bank3_1p B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb3_1n bank3_1n B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb3_2p OUTP bank3_2p cap_cmim w=5.7u l=5.7u
xcb3_2n OUTN bank3_2n cap_cmim w=5.7u l=5.7u
xsb3_2 bank3_2p B3 bank3_2n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb3_2p bank3_2p B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb3_2n bank3_2n B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb3_3p OUTP bank3_3p cap_cmim w=5.7u l=5.7u
xcb3_3n OUTN bank3_3n cap_cmim w=5.7u l=5.7u
xsb3_3 bank3_3p B3 bank3_3n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb3_3p bank3_3p B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb3_3n bank3_3n B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb3_4p OUTP bank3_4p cap_cmim w=5.7u l=5.7u
xcb3_4n OUTN bank3_4n cap_cmim w=5.7u l=5.7u
xsb3_4 bank3_4p B3 bank3_4n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb3_4p bank3_4p B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb3_4n bank3_4n B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb3_5p OUTP bank3_5p cap_cmim w=5.7u l=5.7u
xcb3_5n OUTN bank3_5n cap_cmim w=5.7u l=5.7u
xsb3_5 bank3_5p B3 bank3_5n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb3_5p bank3_5p B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb3_5n bank3_5n B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb3_6p OUTP bank3_6p cap_cmim w=5.7u l=5.7u
xcb3_6n OUTN bank3_6n cap_cmim w=5.7u l=5.7u
xsb3_6 bank3_6p B3 bank3_6n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb3_6p bank3_6p B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb3_6n bank3_6n B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb3_7p OUTP bank3_7p cap_cmim w=5.7u l=5.7u
xcb3_7n OUTN bank3_7n cap_cmim w=5.7u l=5.7u
xsb3_7 bank3_7p B3 bank3_7n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb3_7p bank3_7p B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb3_7n bank3_7n B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bank bit 2
xcb2_0p OUTP bank2_0p cap_cmim w=5.7u l=5.7u
xcb2_0n OUTN bank2_0n cap_cmim w=5.7u l=5.7u
xsb2_0 bank2_0p B2 bank2_0n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb2_0p bank2_0p B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb2_0n bank2_0n B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb2_1p OUTP bank2_1p cap_cmim w=5.7u l=5.7u
xcb2_1n OUTN bank2_1n cap_cmim w=5.7u l=5.7u
xsb2_1 bank2_1p B2 bank2_1n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb2_1p bank2_1p B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb2_1n bank2_1n B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb2_2p OUTP bank2_2p cap_cmim w=5.7u l=5.7u
xcb2_2n OUTN bank2_2n cap_cmim w=5.7u l=5.7u
xsb2_2 bank2_2p B2 bank2_2n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb2_2p bank2_2p B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb2_2n bank2_2n B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb2_3p OUTP bank2_3p cap_cmim w=5.7u l=5.7u
xcb2_3n OUTN bank2_3n cap_cmim w=5.7u l=5.7u
xsb2_3 bank2_3p B2 bank2_3n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb2_3p bank2_3p B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb2_3n bank2_3n B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bank bit 1
xcb1_0p OUTP bank1_0p cap_cmim w=5.7u l=5.7u
xcb1_0n OUTN bank1_0n cap_cmim w=5.7u l=5.7u
xsb1_0 bank1_0p B1 bank1_0n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb1_0p bank1_0p B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb1_0n bank1_0n B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb1_1p OUTP bank1_1p cap_cmim w=5.7u l=5.7u
xcb1_1n OUTN bank1_1n cap_cmim w=5.7u l=5.7u
xsb1_1 bank1_1p B1 bank1_1n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb1_1p bank1_1p B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb1_1n bank1_1n B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bank bit 0
xcb0_0p OUTP bank0_0p cap_cmim w=5.7u l=5.7u
xcb0_0n OUTN bank0_0n cap_cmim w=5.7u l=5.7u
xsb0_0 bank0_0p B0 bank0_0n VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb0_0p bank0_0p B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb0_0n bank0_0n B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pedestal
xsp TAIL DP dacp VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ 6 unit switches
xdp dacp VBD VSS VSS sg13_lv_nmos w=36u l=1u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u $ 6 unit sources

* DAC bit 4
xsg4_0 TAIL DG4 dac4_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ under 50 mV at ss_cold
xdg4_0 dac4_0 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ six VBD diodes, 6 um2 for DNL
xsg4_1 TAIL DG4 dac4_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg4_1 dac4_1 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg4_2 TAIL DG4 dac4_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg4_2 dac4_2 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg4_3 TAIL DG4 dac4_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg4_3 dac4_3 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg4_4 TAIL DG4 dac4_4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg4_4 dac4_4 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg4_5 TAIL DG4 dac4_5 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg4_5 dac4_5 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg4_6 TAIL DG4 dac4_6 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg4_6 dac4_6 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg4_7 TAIL DG4 dac4_7 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg4_7 dac4_7 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg4_8 TAIL DG4 dac4_8 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg4_8 dac4_8 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg4_9 TAIL DG4 dac4_9 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg4_9 dac4_9 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg4_10 TAIL DG4 dac4_10 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg4_10 dac4_10 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg4_11 TAIL DG4 dac4_11 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg4_11 dac4_11 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg4_12 TAIL DG4 dac4_12 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg4_12 dac4_12 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg4_13 TAIL DG4 dac4_13 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg4_13 dac4_13 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg4_14 TAIL DG4 dac4_14 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg4_14 dac4_14 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg4_15 TAIL DG4 dac4_15 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg4_15 dac4_15 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* DAC bit 3
xsg3_0 TAIL DG3 dac3_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg3_0 dac3_0 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg3_1 TAIL DG3 dac3_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg3_1 dac3_1 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg3_2 TAIL DG3 dac3_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg3_2 dac3_2 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg3_3 TAIL DG3 dac3_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg3_3 dac3_3 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg3_4 TAIL DG3 dac3_4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg3_4 dac3_4 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg3_5 TAIL DG3 dac3_5 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg3_5 dac3_5 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg3_6 TAIL DG3 dac3_6 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg3_6 dac3_6 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg3_7 TAIL DG3 dac3_7 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg3_7 dac3_7 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* DAC bit 2
xsg2_0 TAIL DG2 dac2_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg2_0 dac2_0 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg2_1 TAIL DG2 dac2_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg2_1 dac2_1 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg2_2 TAIL DG2 dac2_2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg2_2 dac2_2 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg2_3 TAIL DG2 dac2_3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg2_3 dac2_3 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* DAC bit 1
xsg1_0 TAIL DG1 dac1_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg1_0 dac1_0 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsg1_1 TAIL DG1 dac1_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg1_1 dac1_1 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* DAC bit 0
xsg0_0 TAIL DG0 dac0_0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdg0_0 dac0_0 VBD VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends srx_core
