* srx_aqg: quench ramp and its tail transconductor
.subckt srx_aqg RAMP TAIL VBA VDD VSS

* ramp source, three VBA units (6 uA)
xmc RAMP VBA VDD VDD sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ramp capacitor
* 0.18 pF, about 0.2 pF with its loads, so the ramp crosses the window threshold about 24 ns in.
xcr RAMP VSS cap_cmim w=11u l=11u

* transconductor
* The ramp's own share of the push, a small rising current into TAIL. It is long and narrow because a
* ramp-driven NMOS gives its most current at ff_cold, where the pair's gain per unit of tail current is also
* highest and the zeros' noise already sets the budget; at twice this W/L the zeros at the top of the found
* interval read as ones five times as often there. The 1.1 kohm degeneration is light because the tail sits as
* low as 0.38 V at ss_cold.
xmg TAIL RAMP deg VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrg deg VSS VSS rppd w=0.5u l=2u b=0

* routing
xwr RAMP VSS cparasitic c=5f
xwt TAIL VSS cparasitic c=5f
.ends srx_aqg
