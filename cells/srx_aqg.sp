* srx_aqg: quench ramp and its tail transconductor
.subckt srx_aqg RAMP TAIL VBA VDD VSS

* ramp source, three VBA units (6 uA)
xmc RAMP VBA VDD VDD sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ramp capacitor, 0.43 pF for about 12 mV/ns
xcr RAMP VSS cap_cmim w=17u l=17u

* transconductor
* Short and narrow, so the square law holds it near a fifth of its strobe value while the ramp
* crosses mid-rail. The 1.1 kohm degeneration is light because the tail sits as low as 0.38 V
* at ss_cold.
xmg TAIL RAMP deg VSS sg13_lv_nmos w=0.33u l=0.5u as=0.112p ad=0.112p ps=1.34u pd=1.34u
xrg deg VSS VSS rppd w=0.5u l=2u b=0

* routing
xwr RAMP VSS cparasitic c=5f
xwt TAIL VSS cparasitic c=5f
.ends srx_aqg
