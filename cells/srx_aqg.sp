* srx_aqg: quench ramp
.subckt srx_aqg RAMP TAIL VBA VDD VSS

* ramp source, three VBA units (6 uA)
xmc RAMP VBA VDD VDD sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ramp capacitor
* 0.18 pF, about 0.2 pF with its loads, so the ramp crosses the window threshold about 24 ns in.
xcr RAMP VSS cap_cmim w=11u l=11u

* TAIL stays a port of the cell but carries no transconductor. A ramp-driven NMOS gives its most current at
* ff_cold (1.32 V, fast, cold) and its least at ss_hot, the opposite of what the gain budget needs there.

* routing
xwr RAMP VSS cparasitic c=5f
.ends srx_aqg
