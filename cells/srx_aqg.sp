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
* Each finger has the W/L of 9% of its DAC bit but is 0.35u long, so at the strobe the stage adds 13% of
* I_DAC(D) at ss_hot, 12% at tt and 9 to 10% at the cold corners. The short fingers lose more to velocity saturation where
* mobility is high, which gives the hot corner, with the weakest LNA and detector, the larger push. The
* pedestal's finger is always enabled, the bits' follow D[4:0] through static switches sized as the DAC's.
xfp TAIL RAMP VSS VSS sg13_lv_nmos w=5.25u l=0.35u as=1.79p ad=1.79p ps=11.18u pd=11.18u
xf4 f4 RAMP VSS VSS sg13_lv_nmos w=8.4u l=0.35u as=2.86p ad=2.86p ps=17.48u pd=17.48u
xs4 TAIL D4 f4 VSS sg13_lv_nmos w=3.84u l=0.13u as=1.31p ad=1.31p ps=8.36u pd=8.36u
xf3 f3 RAMP VSS VSS sg13_lv_nmos w=4.2u l=0.35u as=1.43p ad=1.43p ps=9.08u pd=9.08u
xs3 TAIL D3 f3 VSS sg13_lv_nmos w=1.92u l=0.13u as=0.653p ad=0.653p ps=4.52u pd=4.52u
xf2 f2 RAMP VSS VSS sg13_lv_nmos w=2.1u l=0.35u as=0.714p ad=0.714p ps=4.88u pd=4.88u
xs2 TAIL D2 f2 VSS sg13_lv_nmos w=0.96u l=0.13u as=0.326p ad=0.326p ps=2.6u pd=2.6u
xf1 f1 RAMP VSS VSS sg13_lv_nmos w=1.05u l=0.35u as=0.357p ad=0.357p ps=2.78u pd=2.78u
xs1 TAIL D1 f1 VSS sg13_lv_nmos w=0.48u l=0.13u as=0.163p ad=0.163p ps=1.64u pd=1.64u
xf0 f0 RAMP VSS VSS sg13_lv_nmos w=0.525u l=0.35u as=0.179p ad=0.179p ps=1.73u pd=1.73u
xs0 TAIL D0 f0 VSS sg13_lv_nmos w=0.36u l=0.13u as=0.122p ad=0.122p ps=1.4u pd=1.4u

* charge balance on VBD
* A DAC unit leaving triode gives its gate charge back to VBD, which lifted the DAC by about 2.6 LSB at tt
* when it opened. Each unit has a dummy of the same gate area on VBD whose drain is high in the quench and
* pulled low as the DAC opens, so the dummy takes that charge back. Their width of 1.75u
* balances overlap against channel charge, so the match holds from ss_hot to ff_cold, and at 3.9u long they
* draw about 3.5 uA a unit in the quench. A bit's dummies switch only when the bit is set.
xmbn dpb DP VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbp dpb DP VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xbp dpb VBD VSS VSS sg13_lv_nmos w=1.75u l=3.9u m=10 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xb4 b4 VBD VSS VSS sg13_lv_nmos w=1.75u l=3.9u m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xp4 dpb D4 b4 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb3 b3 VBD VSS VSS sg13_lv_nmos w=1.75u l=3.9u m=8 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xp3 dpb D3 b3 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb2 b2 VBD VSS VSS sg13_lv_nmos w=1.75u l=3.9u m=4 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xp2 dpb D2 b2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb1 b1 VBD VSS VSS sg13_lv_nmos w=1.75u l=3.9u m=2 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xp1 dpb D1 b1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb0 b0 VBD VSS VSS sg13_lv_nmos w=1.75u l=3.9u m=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xp0 dpb D0 b0 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* routing
xwr RAMP VSS cparasitic c=5f
xwt TAIL VSS cparasitic c=5f
xwb dpb VSS cparasitic c=5f
.ends srx_aqg
