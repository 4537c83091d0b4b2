* srx_aqg: quench sawtooth, its switched transconductance stage, and the DAC's charge balance on VBD
.subckt srx_aqg RAMP TAIL VBA VBD DP D4 D3 D2 D1 D0 VDD VSS

* sawtooth source
* Three VBA units charge RAMP once srx_phase lets it go, and the diode takes the current over as RAMP nears
* the VBD diode's voltage, since both run at 7.5 uA/um of W/L. RAMP therefore ends at VBD and the fingers below
* at a fixed fraction of the DAC, whatever the corner. The MIM sets the slope, so the stage starts about 20 ns
* into the high half at tt (40 ns at ss_cold, where VT is highest).
xmc RAMP VBA VDD VDD sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmd RAMP RAMP VSS VSS sg13_lv_nmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xcr RAMP VSS cap_cmim w=20u l=20u

* stage fingers
* Each is a tenth of its DAC bit in 1u-long units like the DAC's, so the stage adds 9% of I_DAC(D) at the
* strobe. The pedestal's finger is always enabled, the bits' follow D[4:0] through static switches sized as
* the DAC's switches for the same drop.
xfp TAIL RAMP VSS VSS sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xf4 f4 RAMP VSS VSS sg13_lv_nmos w=9.6u l=1u as=3.26p ad=3.26p ps=19.88u pd=19.88u
xs4 TAIL D4 f4 VSS sg13_lv_nmos w=3.2u l=0.13u as=1.09p ad=1.09p ps=7.08u pd=7.08u
xf3 f3 RAMP VSS VSS sg13_lv_nmos w=4.8u l=1u as=1.63p ad=1.63p ps=10.28u pd=10.28u
xs3 TAIL D3 f3 VSS sg13_lv_nmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u
xf2 f2 RAMP VSS VSS sg13_lv_nmos w=2.4u l=1u as=0.82p ad=0.82p ps=5.48u pd=5.48u
xs2 TAIL D2 f2 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xf1 f1 RAMP VSS VSS sg13_lv_nmos w=1.2u l=1u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xs1 TAIL D1 f1 VSS sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xf0 f0 RAMP VSS VSS sg13_lv_nmos w=0.6u l=1u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xs0 TAIL D0 f0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* charge balance on VBD
* A DAC unit leaving triode gives its gate charge back to VBD, which lifted the DAC by about 2.6 LSB at tt
* when it opened. Each unit has a dummy of the same gate area on VBD whose drain is high in the quench and
* pulled low as the DAC opens, so the dummy takes that charge back. They are 6.5 times as long as wide to
* draw only about 1.6 uA a unit in the quench. A bit's dummies switch only when the bit is set.
xmbn dpb DP VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbp dpb DP VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xbp dpb VBD VSS VSS sg13_lv_nmos w=1u l=6.5u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb4 b4 VBD VSS VSS sg13_lv_nmos w=1u l=6.5u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4 dpb D4 b4 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb3 b3 VBD VSS VSS sg13_lv_nmos w=1u l=6.5u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 dpb D3 b3 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb2 b2 VBD VSS VSS sg13_lv_nmos w=1u l=6.5u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 dpb D2 b2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb1 b1 VBD VSS VSS sg13_lv_nmos w=1u l=6.5u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 dpb D1 b1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb0 b0 VBD VSS VSS sg13_lv_nmos w=1u l=6.5u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp0 dpb D0 b0 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* routing
xwr RAMP VSS cparasitic c=5f
xwt TAIL VSS cparasitic c=5f
xwb dpb VSS cparasitic c=5f
.ends srx_aqg
