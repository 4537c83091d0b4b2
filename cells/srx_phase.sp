* srx_phase: quench phase logic, DAC line drivers, ramp reset and slicer clock
.subckt srx_phase QCLK CAL D4 D3 D2 D1 D0 DP DG4 DG3 DG2 DG1 DG0 RAMP SCLK LEN VDD VSS

* calibration inverse
xmcan calb CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcap calb CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* quench hold-off, RUN follows QCLK up at once and down late, so the DAC closes 11 to 27 ns after QCLK falls
* The DAC and the sawtooth keep running while the slicer integrates, so the tank and EDO hold still until the
* decision is in. The hold node charges through a long PMOS, so the delay grows at the slow corners as the
* slicer's does. The long inverter keeps the crowbar current small while hold climbs.
xmhn hold QCLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmhp hold QCLK VDD VDD sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xch hold VSS cap_cmim w=3.3u l=3.3u
xmh1n run hold VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmh1p run hold VDD VDD sg13_lv_pmos w=0.9u l=2u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* LNA rest, from the end of the hold-off until late rises about 60 ns after QCLK falls
* late charges through the rppd, 43 to 91 ns after the fall over the corners, so the LNA's return rings down in
* the passive tank at least 9 ns, seven of its time constants, before the next QCLK rise opens the DAC.
xmqn late QCLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmqp late QCLK lq VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrq VDD lq VSS rppd w=0.5u l=170u b=0
xcq late VSS cap_cmim w=20u l=20u
xmq1n early late VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmq1p early late VDD VDD sg13_lv_pmos w=0.9u l=2u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* LNA enable, LEN = not (hold and early) or CAL
* hold climbs slowly, so the gate's devices are long to keep the crowbar current small. Two inverters drive
* the 2 pF on the cascode's gate in about 2 ns. In CAL mode the LNA stays on, so no step of its current reaches
* a kicked trial.
xmln1 lenb hold lnan1 VSS sg13_lv_nmos w=1.2u l=0.5u as=0.408p ad=0.228p ps=3.08u pd=1.58u
xmln2 lnan1 early lnan2 VSS sg13_lv_nmos w=1.2u l=0.5u as=0.228p ad=0.228p ps=1.58u pd=1.58u
xmln3 lnan2 calb VSS VSS sg13_lv_nmos w=1.2u l=0.5u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xmlp1 lenb hold VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlp2 lenb early VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlp3 lenb calb VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlan lenc lenb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlap lenc lenb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlbn LEN lenc VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=1.36p ps=5.52u pd=8.68u
xmlbp LEN lenc VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 as=2.12p ad=2.65p ps=13.4u pd=16.1u

* sawtooth reset, on in the quench and in calibration
xmrn1 reset run rsn VSS sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u
xmrn2 rsn calb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.98u
xmrp1 reset run VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmrp2 reset calb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmrr RAMP reset VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DAC enable, active low: not (CAL or RUN)
xman1 dpn CAL VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xman2 dpn run VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmap1 apc CAL VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xmap2 dpn run apc VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=1.58u

* DAC line driver
* DP drives the pedestal's switches and, through each selected bit's gate, those of the bits (up to 41
* units, about 250 fF with wiring), so its edges stay under 1 ns.
xmdpn DP dpn VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmdpp DP dpn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit gates, DP passed to DGk while Dk is set and DGk held low otherwise
xmi4n d4n D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi4p d4n D4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt4n DP D4 DG4 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt4p DP d4n DG4 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmz4 DG4 d4n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi3n d3n D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi3p d3n D3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt3n DP D3 DG3 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt3p DP d3n DG3 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmz3 DG3 d3n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi2n d2n D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi2p d2n D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt2n DP D2 DG2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt2p DP d2n DG2 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmz2 DG2 d2n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi1n d1n D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi1p d1n D1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt1n DP D1 DG1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt1p DP d1n DG1 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmz1 DG1 d1n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi0n d0n D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi0p d0n D0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt0n DP D0 DG0 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt0p DP d0n DG0 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmz0 DG0 d0n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slicer clock, the inverse of QCLK
xmkn SCLK QCLK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkp SCLK QCLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* routing to the DAC and the slicer
xwdp DP VSS cparasitic c=10f
xwg4 DG4 VSS cparasitic c=10f
xwg3 DG3 VSS cparasitic c=10f
xwg2 DG2 VSS cparasitic c=10f
xwg1 DG1 VSS cparasitic c=10f
xwg0 DG0 VSS cparasitic c=10f
xwck SCLK VSS cparasitic c=10f
xwln LEN VSS cparasitic c=10f
.ends srx_phase
