* srx_phase: quench phase logic, DAC line drivers, ramp reset and slicer clock
.subckt srx_phase QCLK CAL RAMPV D4 D3 D2 D1 D0 DP DG4 DG3 DG2 DG1 DG0 RAMP SCLK VDD VSS

* ramp threshold
* The ramp climbs through mid-rail at about 25 mV/ns, so the first inverter is long and narrow to
* keep its crowbar current near 3 uA. The second one squares the edge up.
xms1n sense RAMPV VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms1p sense RAMPV VDD VDD sg13_lv_pmos w=0.9u l=2u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xms2n window sense VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms2p window sense VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* calibration inverse
xmcan calb CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcap calb CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* quench hold-off, RUN follows QCLK up at once and down 9 to 24 ns late
* The DAC and the ramp keep running while the slicer integrates, so the tank and EDO hold still until the
* decision is in. The hold node charges through a long PMOS, so the delay grows at the slow corners as the
* slicer's does.
xmhn hold QCLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmhp hold QCLK VDD VDD sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xch hold VSS cap_cmim w=4u l=4u
xmh1n runa hold VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmh1p runa hold VDD VDD sg13_lv_pmos w=0.9u l=2u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmh2n runb runa VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmh2p runb runa VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmh3n run runb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmh3p run runb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ramp reset, on in the quench and in calibration
xmrn1 reset run rsn VSS sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u
xmrn2 rsn calb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.98u
xmrp1 reset run VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmrp2 reset calb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmrr RAMP reset VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pedestal enable, active low: not (CAL or (RUN and window))
xman1 dpn CAL VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xman2 dpn run anq VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.98u
xman3 anq window VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u
xmap1 apc CAL VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xmap2 dpn run apc VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=1.58u
xmap3 dpn window apc VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=1.58u

* pedestal driver
* Near minimum size on purpose, since about 20 switch gates (90 fF) already give edges under 1 ns.
xmdpn DP dpn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdpp DP dpn VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* code inverses
xmi4n d4n D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi4p d4n D4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmi3n d3n D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi3p d3n D3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmi2n d2n D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi2p d2n D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmi1n d1n D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi1p d1n D1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmi0n d0n D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi0p d0n D0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bit drivers, NOR of code inverse and pedestal enable
* All five share the DG4 size (16 switch gates). The lighter bits just get faster edges.
xmg4a DG4 d4n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmg4b DG4 dpn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmg4c g4p d4n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=1.58u
xmg4d DG4 dpn g4p VDD sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xmg3a DG3 d3n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmg3b DG3 dpn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmg3c g3p d3n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=1.58u
xmg3d DG3 dpn g3p VDD sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xmg2a DG2 d2n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmg2b DG2 dpn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmg2c g2p d2n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=1.58u
xmg2d DG2 dpn g2p VDD sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xmg1a DG1 d1n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmg1b DG1 dpn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmg1c g1p d1n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=1.58u
xmg1d DG1 dpn g1p VDD sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xmg0a DG0 d0n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmg0b DG0 dpn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmg0c g0p d0n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=1.58u
xmg0d DG0 dpn g0p VDD sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u

* slicer clock, three stages so SCLK is the inverse of QCLK
xmk1n qb QCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk1p qb QCLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmk2n qc qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmk2p qc qb VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmk3n SCLK qc VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk3p SCLK qc VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* routing to the DAC and the slicer
xwdp DP VSS cparasitic c=10f
xwg4 DG4 VSS cparasitic c=10f
xwg3 DG3 VSS cparasitic c=10f
xwg2 DG2 VSS cparasitic c=10f
xwg1 DG1 VSS cparasitic c=10f
xwg0 DG0 VSS cparasitic c=10f
xwck SCLK VSS cparasitic c=10f
.ends srx_phase
