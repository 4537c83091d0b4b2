* srx_presc: tank prescaler for the tuning mode, divide by 16
.subckt srx_presc OUTP OUTN TUNE FDIV VDD VSS

* tank taps, equal on both sides
* 37.5 fF each, so the gates see most of the tank's swing. The tank still carries little more than the gate side in
* series.
xcp tp gp cap_cmim w=5u l=5u
xcn tn gn cap_cmim w=5u l=5u

* tap switches, open while receiving
* With TUNE low the taps float behind the switches' drains, so the tank no longer sees the gate bias resistors,
* which took 21 to 24 uS of its conductance and 2 MHz of its band. PMOS on the tank side, because the tank sits
* at VDD and the gates near 0.7 V, where an NMOS switch would barely turn on.
xswp tp tuneb OUTP VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=1.36p ps=5.52u pd=8.68u
xswn tn tuneb OUTN VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=1.36p ps=5.52u pd=8.68u
* keepers hold the taps' inner plates at VDD while the switches are open, because a floating plate left the
* operating point of the bank bench at ss_cold without a solution
xkp tp TUNE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkn tn TUNE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtn tuneb TUNE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtp tuneb TUNE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clock pair bias, a diode fed from TUNE
* The clock devices mirror the diode at 4:1, so their overdrive follows the process. A fixed fraction of VDD
* gave ff_cold three times the current of ss_hot, and no one tail width then divided small swings at both.
xrb1 TUNE vb VSS rppd w=0.5u l=35u b=0
xmd vb vb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb vb VSS cap_cmim w=6u l=6u
xrgp vb gp VSS rppd w=0.5u l=38.5u b=0
xrgn vb gn VSS rppd w=0.5u l=38.5u b=0

* first divider, two current-mode latches on one clock pair
* Current mode, because at ss a self-biased inverter near mid-supply runs almost in weak inversion and has no
* gain left at 2.8 GHz. Each clock device feeds one latch's sense pair and the other's hold pair. The 9 kohm
* loads bring the latches' own rate down to the band, where the divider needs the least clock swing.
xmcp ms gp VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcn mh gn VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma1 mn sn ms VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma2 mp sp ms VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma3 mn mp mh VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma4 mp mn mh VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb1 sn mp mh VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2 sp mn mh VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb3 sn sp ms VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb4 sp sn ms VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrmp VDD mp VSS rppd w=1u l=34.6u b=0
xrmn VDD mn VSS rppd w=1u l=34.6u b=0
xrsp VDD sp VSS rppd w=1u l=34.6u b=0
xrsn VDD sn VSS rppd w=1u l=34.6u b=0

* to full swing, pair with mirror load, 46 to 84 uA
* o1 swings nearly rail to rail at half the tank frequency and clocks the next divider directly.
xmpa dm mn s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb o1 mp s1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmla dm dm VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmlb o1 dm VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmt2 s1 TUNE VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down foot of the TSPC dividers
* The resistor holds the foot at VDD while TUNE is low. Left floating, it sent every operating point with TUNE
* low into gmin stepping.
xrv VDD vsp VSS rppd w=0.5u l=192u b=0
xmf vsp TUNE VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* divider 2, TSPC
xm21 a2 q2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm22 x2 o1 a2 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm23 x2 q2 vsp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm24 y2 o1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm25 y2 x2 b2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm26 b2 o1 vsp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm27 q2 y2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm28 q2 o1 c2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm29 c2 y2 vsp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* divider 3, TSPC
xm31 a3 q3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm32 x3 q2 a3 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm33 x3 q3 vsp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm34 y3 q2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm35 y3 x3 b3 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm36 b3 q2 vsp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm37 q3 y3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm38 q3 q2 c3 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm39 c3 y3 vsp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* divider 4, TSPC
xm41 a4 q4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm42 x4 q3 a4 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm43 x4 q4 vsp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm44 y4 q3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm45 y4 x4 b4 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm46 b4 q3 vsp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm47 q4 y4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm48 q4 q3 c4 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm49 c4 y4 vsp VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output, held low while TUNE is low
xmh q4 TUNE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmon FDIV q4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmop FDIV q4 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xwgp gp VSS cparasitic c=1f
xwgn gn VSS cparasitic c=1f
xwmp mp VSS cparasitic c=1.5f
xwmn mn VSS cparasitic c=1.5f
xwsp sp VSS cparasitic c=1.5f
xwsn sn VSS cparasitic c=1.5f
xwo o1 VSS cparasitic c=2f
xwf FDIV VSS cparasitic c=2f
.ends srx_presc
